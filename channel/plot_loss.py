#!/usr/bin/env python3
# ==============================================================================
# plot_loss.py    Interposer insertion loss and crosstalk plot
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import s21_pulse

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "channel_loss.png"
MARK_HZ = 4e9


def decibels(wave):
    return 20 * np.log10(np.maximum(np.abs(wave), 1e-12))


def plot(frequency, waves, output):
    ghz = frequency / 1e9
    loss = -decibels(waves["s21"])
    mark = np.argmin(np.abs(frequency - MARK_HZ))

    figure, left = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    left.plot(ghz, loss, color="tab:blue", label="insertion loss")
    left.plot(ghz[mark], loss[mark], "o", color="tab:blue")
    left.annotate(f"{loss[mark]:.2f} dB at {MARK_HZ / 1e9:g} GHz", (ghz[mark], loss[mark]),
                  textcoords="offset points", xytext=(8, -14), fontsize=8)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("insertion loss (dB)")
    left.set_xlim(0, ghz[-1])
    left.set_ylim(0, np.ceil(loss.max()) + 0.5)
    left.grid(alpha=0.3)

    right = left.twinx()
    shown = frequency > 0
    right.plot(ghz[shown], decibels(waves["next"])[shown], color="tab:red", lw=1, label="near-end crosstalk")
    right.plot(ghz[shown], decibels(waves["fext"])[shown], color="tab:orange", lw=1, label="far-end crosstalk")
    right.set_ylabel("crosstalk from one neighbour (dB)")
    right.set_ylim(-80, 0)

    lines = left.get_lines()[:1] + right.get_lines()
    left.legend(lines, [line.get_label() for line in lines], loc="center right", fontsize=8)
    left.set_title("2 mm interposer, schematic model (channel/interposer.sp)\n"
                   "s21_pulse.py .ac deck, 50 ohm at every end", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the interposer loss and crosstalk")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    frequency, waves = s21_pulse.sweep(f_step=50e6, f_stop=10e9)
    plot(frequency, waves, args.output)


if __name__ == "__main__":
    main()
