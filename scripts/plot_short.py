#!/usr/bin/env python3
"""Plots a short run written by benches/short.sp with waveform=1."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIGNALS = ["vin", "vout", "gate", "pass_current", "ilim", "done"]


def read_wave(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise SystemExit(f"{path}: expected {2 * len(SIGNALS)} columns, found {data.shape}")
    wave = {"time_ms": data[:, 0] * 1e3}
    for index, name in enumerate(SIGNALS):
        wave[name] = data[:, 2 * index + 1]
    return wave


def plot(wave, target, title):
    figure, (supply, current, logic) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5),
                                                    gridspec_kw={"height_ratios": [3, 2, 1]})
    supply.plot(wave["time_ms"], wave["vin"], label="VIN", linewidth=0.8)
    supply.plot(wave["time_ms"], wave["vout"], label="VOUT", linewidth=0.8)
    supply.plot(wave["time_ms"], wave["gate"], label="pass gate", linewidth=0.8)
    supply.set_ylabel("V")
    supply.legend(loc="lower right")
    supply.set_title(title)
    current.plot(wave["time_ms"], wave["pass_current"] * 1e3, linewidth=0.8)
    current.set_ylabel("pass current (mA)")
    for offset, name in enumerate(["ilim", "done"]):
        logic.plot(wave["time_ms"], wave[name] / max(wave[name].max(), 1e-9) * 0.8 + 1.1 * offset, linewidth=0.8)
        logic.text(-0.05, 1.1 * offset + 0.3, name.upper(), ha="right", fontsize=7)
    logic.set_yticks([])
    logic.set_xlabel("time after power-up (ms)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_short.py WAVE.txt TARGET.png TITLE")
    plot(read_wave(sys.argv[1]), sys.argv[2], sys.argv[3])
