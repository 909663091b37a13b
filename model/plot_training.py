#!/usr/bin/env python3
# ==============================================================================
# plot_training.py    Training picture of the link model
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import LANES, Link, Parameters  # noqa: E402

CODES = range(64)
SWEEP = 8
SWEEP_CODES = 2 * SWEEP + 1


def read_trace(path):
    """word_clock, tx_code, rx_code and phase_code columns, one row each time a code changes. A trace
    written before the sampling phase existed has no phase_code, and reads as the middle code."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = {"word_clock", "tx_code", "rx_code"}
    if not rows or not needed <= set(rows[0]):
        raise SystemExit(f"{path} needs the columns {', '.join(sorted(needed))}")
    try:
        return [(int(row["word_clock"]), int(row["tx_code"]), int(row["rx_code"]), int(row.get("phase_code") or 8))
                for row in rows]
    except (TypeError, ValueError) as error:
        raise SystemExit(f"{path} has a row that is not a whole number: {error}") from None


def sweep_codes(ring_code):
    """The receive sweep's 17 distinct codes, slid inside 0 to 63 near an end."""
    first = min(max(ring_code - SWEEP, 0), len(CODES) - SWEEP_CODES)
    return list(range(first, first + SWEEP_CODES))


def main():
    parser = argparse.ArgumentParser(description="training picture of the link model")
    parser.add_argument("output", type=Path)
    parser.add_argument("--parameters", type=Path, help="parameter file of a characterisation run; typical if unset")
    parser.add_argument("--trace", type=Path, help="CSV of codes against word clocks from a training case")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    parameters = Parameters.load(arguments.parameters) if arguments.parameters else Parameters.typical()
    link = Link(parameters, seed=arguments.seed)
    target = 10 * parameters.ui_s

    # ring half period against code
    panels = 3 if arguments.trace else 2
    figure, axes = plt.subplots(1, panels, figsize=(5 * panels, 4))
    for die, colour in (("tx", "tab:blue"), ("rx", "tab:orange")):
        axes[0].plot(CODES, [1e12 * link.ring_half_period_s(die, code) for code in CODES], color=colour, label=die)
    axes[0].axhline(1e12 * target, color="grey", linestyle=":")
    axes[0].set(xlabel="code", ylabel="ring half period (ps)", title=f"Replica rings, {parameters.corner}")
    axes[0].legend()

    # sampling window of every lane against the receive code
    tx_code = min(CODES, key=lambda code: abs(link.unit_delay_s("tx", code) - parameters.ui_s))
    rx_centre = min(CODES, key=lambda code: abs(link.unit_delay_s("rx", code) - parameters.ui_s))
    sweep = sweep_codes(rx_centre)
    for lane in range(LANES):
        windows = [link.window_s(lane, tx_code, code) for code in sweep]
        axes[1].plot(sweep, [1e12 * min(early, late) for early, late in windows], color="tab:green", alpha=0.4)
    axes[1].axhline(0, color="grey", linestyle=":")
    axes[1].set(xlabel="receive code", ylabel="smaller side of the window (ps)",
                title=f"Window of 17 lanes, transmit code {tx_code}")

    # codes during training
    if arguments.trace:
        trace = read_trace(arguments.trace)
        clocks = [row[0] for row in trace]
        axes[2].step(clocks, [row[1] for row in trace], where="post", label="tx")
        axes[2].step(clocks, [row[2] for row in trace], where="post", label="rx")
        axes[2].step(clocks, [4 * row[3] for row in trace], where="post", label="phase x 4")
        axes[2].set(xlabel="word clock", ylabel="code", title="Codes during training")
        axes[2].legend()

    figure.suptitle(f"Link model at {parameters.corner}, seed {arguments.seed}; assumed random jitter "
                    f"{1e12 * parameters.random_sigma_s:g} ps rms, periodic {1e12 * parameters.periodic_pp_s:g} ps "
                    f"pp, noise {1e3 * parameters.noise_v:g} mV rms", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=120)


if __name__ == "__main__":
    main()
