"""Shared parts of the datasheet's waveform plots."""
import sys

import numpy as np


def read_wave(path, signals):
    """A wrdata file of the signals in order, each written as a time and a value column."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(signals):
        raise SystemExit(f"{path}: expected {2 * len(signals)} columns, found {data.shape}")
    wave = {"time_ms": data[:, 0] * 1e3}
    for index, name in enumerate(signals):
        wave[name] = data[:, 2 * index + 1]
    return wave


def supply_traces(axis, wave, title):
    """VIN, VOUT and the pass gate on one axis."""
    axis.plot(wave["time_ms"], wave["vin"], label="VIN", linewidth=0.8)
    axis.plot(wave["time_ms"], wave["vout"], label="VOUT", linewidth=0.8)
    axis.plot(wave["time_ms"], wave["gate"], label="pass gate", linewidth=0.8)
    axis.set_ylabel("V")
    axis.legend(loc="lower right")
    axis.set_title(title)


def logic_strips(axis, wave, names, high):
    """Each logic signal scaled to its high level and stacked, labelled on the left."""
    for offset, name in enumerate(names):
        axis.plot(wave["time_ms"], wave[name] / high * 0.8 + 1.1 * offset, linewidth=0.8)
        axis.text(-0.05, 1.1 * offset + 0.3, name.upper(), ha="right", fontsize=7)
    axis.set_yticks([])
    axis.set_xlabel("time after power-up (ms)")


def main(plot, signals, script):
    if len(sys.argv) != 4:
        raise SystemExit(f"usage: {script} WAVE.txt TARGET.png TITLE")
    plot(read_wave(sys.argv[1], signals), sys.argv[2], sys.argv[3])
