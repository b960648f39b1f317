#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_wake.py  Wake transient plot for the datasheet
# ---------------------------------------------------------------------------
"""Plot the wake bench's wake_waveforms.txt (written by its wrdata line)."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIGNALS = ["VDDA", "DONE", "SUPOK", "CAL", "RST_CMP", "TRIM", "VREF", "VALID"]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise SystemExit(f"{path}: expected {2 * len(SIGNALS)} columns from wake.sp, found {data.shape}")
    time_us = data[:, 0] * 1e6
    return time_us, {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def plot(time_us, waves, title, target):
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7.5, 7.0), height_ratios=[1, 1.2, 1, 1.6])

    axes[0].plot(time_us, waves["VDDA"], color="black")
    axes[0].set_ylabel("VDDA (V)")

    # READY is DONE and SUPOK as the FSM sees it before its two-flop synchroniser
    waves = dict(waves, READY=np.minimum(waves["DONE"], waves["SUPOK"]))
    names = ["DONE", "SUPOK", "READY", "CAL", "VALID"]
    for offset, name in enumerate(names):
        level = 1.1 * (len(names) - 1 - offset)
        axes[1].plot(time_us, waves[name] / 1.8 * 0.8 + level, label=name)
        axes[1].text(time_us[-1] * 1.01, level + 0.3, name, fontsize=8)
    axes[1].set_yticks([])
    axes[1].set_ylabel("logic")

    axes[2].step(time_us, waves["TRIM"], where="post", color="tab:purple")
    axes[2].set_ylabel("TRIM code")
    axes[2].set_ylim(-2, 66)

    axes[3].plot(time_us, waves["VREF"], color="tab:red")
    final = np.mean(waves["VREF"][time_us > time_us[-1] - 5])
    axes[3].axhspan(final - 1e-3, final + 1e-3, color="tab:green", alpha=0.3, label="final +/- 1 mV")
    axes[3].set_ylim(final - 0.3, final + 0.3)
    axes[3].set_ylabel("VREF (V)")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="lower right", fontsize=8)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--title", default="Hantrim wake, tt, core leaves extracted")
    arguments = parser.parse_args()
    plot(*load(arguments.waveforms), arguments.title, arguments.output)
