#!/usr/bin/env python3
# ==============================================================================
# plot_margin.py    Margin scan from a margin bench run
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="errors against data-to-pilot delay from a margin run's folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()

    found = json.loads((arguments.folder / "margin_scan.json").read_text())
    ui = found["ui_s"]
    model = [(1e12 * delay, errors) for delay, errors in found["model"]]
    runs = [entry for entry in found["runs"] if entry["counted"]]
    if not model or not runs:
        raise SystemExit(f"{arguments.folder}: the scan holds no model curve or no runs")

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=80)
    axes.plot([delay for delay, _ in model], [max(errors, 0.5) for _, errors in model], color="tab:blue", lw=1.2,
              label="model, 128 bits of the pattern")
    for entry in runs:
        whole = "pattern" in entry["group"]
        delay = entry["pad_delay_s"] if entry["pad_delay_s"] is not None else entry["delay_s"]
        axes.plot(1e12 * delay, max(entry["errors"], 0.5), "o" if whole else "s",
                  color="tab:green" if entry["errors"] == 0 else "tab:red", ms=6, mfc="none" if not whole else None)
    axes.plot([], [], "o", color="tab:green", label="transistors, whole pattern, no error")
    axes.plot([], [], "o", color="tab:red", label="transistors, whole pattern, errors")
    axes.plot([], [], "s", color="tab:red", mfc="none", label="transistors, probe, errors")
    axes.plot([], [], "s", color="tab:green", mfc="none", label="transistors, probe, no error")
    axes.set_yscale("log")
    axes.set_ylim(0.4, 200)
    axes.set_xlim(-0.6e12 * ui, 0.6e12 * ui)
    axes.set_xlabel("data-to-pilot delay at the receive pad (ps)")
    axes.set_ylabel("bit errors (0 drawn at 0.5)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
