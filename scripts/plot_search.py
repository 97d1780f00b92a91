#!/usr/bin/env python3
"""Plots a search run written by benches/search.sp with waveform=1."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIGNALS = ["vin", "vout", "load_req", "drop_hi", "done", "code0", "code1", "code2", "code3", "code4",
           "bias_ok", "rst_n", "gate", "tsel0", "tsel1"]


def read_wave(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise SystemExit(f"{path}: expected {2 * len(SIGNALS)} columns, found {data.shape}")
    wave = {"time_ms": data[:, 0] * 1e3}
    for index, name in enumerate(SIGNALS):
        wave[name] = data[:, 2 * index + 1]
    return wave


def code_of(wave, threshold=0.9):
    return sum((wave[f"code{bit}"] > threshold).astype(int) << bit for bit in range(5))


def plot(wave, target, title):
    figure, (supply, code, logic) = plt.subplots(3, 1, sharex=True, figsize=(7, 6),
                                                 gridspec_kw={"height_ratios": [3, 2, 2]})
    supply.plot(wave["time_ms"], wave["vin"], label="VIN", linewidth=0.8)
    supply.plot(wave["time_ms"], wave["vout"], label="VOUT", linewidth=0.8)
    supply.plot(wave["time_ms"], wave["gate"], label="pass gate", linewidth=0.8)
    supply.set_ylabel("V")
    supply.legend(loc="lower right")
    supply.set_title(title)
    code.step(wave["time_ms"], code_of(wave), where="post")
    code.set_ylabel("CODE")
    for offset, name in enumerate(["rst_n", "tsel0", "tsel1", "bias_ok", "load_req", "drop_hi", "done"]):
        logic.plot(wave["time_ms"], wave[name] / 1.8 * 0.8 + 1.1 * offset, linewidth=0.8)
        logic.text(-0.05, 1.1 * offset + 0.3, name.upper(), ha="right", fontsize=7)
    logic.set_yticks([])
    logic.set_xlabel("time after power-up (ms)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_search.py WAVE.txt TARGET.png TITLE")
    plot(read_wave(sys.argv[1]), sys.argv[2], sys.argv[3])
