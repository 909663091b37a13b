#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py    Victim eye at the receive pad from a lane run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="victim eye at the receive pad from a lane run's folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--ui-ps", type=float, default=125.0)
    arguments = parser.parse_args()

    time, vectors = measure.read_wrdata(arguments.folder / "lane.txt", lane.lane_vectors())
    ui = arguments.ui_ps * 1e-12
    frames = lane.WARM_FRAMES + lane.COUNTED_FRAMES
    edges = measure.pilot_edges(time, vectors["pad"], arguments.vdd / 2, 10 * ui, frames, lane.FIRST_EDGE_S)
    edges = edges[lane.WARM_FRAMES:]

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    for edge in edges:
        for slot in range(10):
            start = edge + (slot - 0.5) * ui
            inside = (time >= start) & (time <= start + 2 * ui)
            axes.plot(1e12 * (time[inside] - start), 1e3 * vectors["pad"][inside], color="tab:blue", lw=0.4, alpha=0.4)
    axes.axvline(1e12 * ui, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("time from slot start less half a UI (ps)")
    axes.set_ylabel("receive pad (mV)")
    axes.set_title(arguments.title, fontsize=9)
    axes.set_xlim(0, 2e12 * ui)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
