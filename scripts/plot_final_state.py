#!/usr/bin/env python3
"""Plots the curves that the final-state benches write with waveform=1.

    plot_final_state.py psrr TARGET.png TITLE psrr_wave.txt [psrr_wave.txt ...]
    plot_final_state.py loop TARGET.png TITLE loop_wave.txt
    plot_final_state.py load_step TARGET.png TITLE load_step_wave.txt

Each wave file is read beside the run.log of its signoff run, whose echoed figures (code,
pin drop, battery and the bench's own figure) label the plot, so a legend cannot name
another case than the one simulated.
"""
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FIGSIZE = (7, 4)
DPI = 100
RIPPLE_HZ = 20e3
STEP_WINDOW_US = (-50, 200)


def read_wave(path, names):
    """wrdata columns come in pairs, the scale then the vector, one pair per vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    wave = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        wave[name] = data[:, 2 * index + 1]
    return wave


def read_figures(wave_path):
    """The 'name = value' lines that the deck echoed or measured into run.log beside the
    wave file (a meas line adds its from=, to= or at= after the value)."""
    log = pathlib.Path(wave_path).with_name("run.log")
    if not log.exists():
        raise SystemExit(f"{log}: no run log beside the wave file")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"([a-z_]+)\s+=\s+(\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    for name in ("code", "drop_mv", "battery_v"):
        if name not in figures:
            raise SystemExit(f"{log}: no '{name} = ' line")
    return figures


def state_label(figures):
    return (f"code {figures['code']:.0f}, battery {figures['battery_v']:.3f} V, "
            f"drop {figures['drop_mv']:.0f} mV")


def plot_psrr(target, title, paths):
    figure, axes = plt.subplots(figsize=FIGSIZE)
    for path in paths:
        wave = read_wave(path, ["rejection_db"])
        figures = read_figures(path)
        line, = axes.semilogx(wave["scale"], wave["rejection_db"], label=state_label(figures))
        if "psrr_db" in figures:
            axes.plot([RIPPLE_HZ], [figures["psrr_db"]], "o", color=line.get_color(), markersize=4)
            axes.annotate(f"{figures['psrr_db']:.1f} dB", (RIPPLE_HZ, figures["psrr_db"]),
                          textcoords="offset points", xytext=(6, 4), fontsize=8,
                          color=line.get_color())
    axes.axvline(RIPPLE_HZ, color="grey", linewidth=0.6, linestyle="--")
    axes.text(RIPPLE_HZ, axes.get_ylim()[0], " 20 kHz ripple", fontsize=7, color="grey",
              va="bottom")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("ripple rejection, VIN pin to VOUT (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def plot_loop(target, title, path):
    wave = read_wave(path, ["loop_db", "loop_phase"])
    figures = read_figures(path)
    frequency = wave["scale"]
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE)
    gain.semilogx(frequency, wave["loop_db"], linewidth=1)
    gain.axhline(0, color="grey", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title(title, fontsize=10)
    phase.semilogx(frequency, wave["loop_phase"], linewidth=1, color="C1")
    phase.axhline(-180, color="grey", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    if "ugf_khz" in figures and "pm_deg" in figures:
        unity_hz = figures["ugf_khz"] * 1e3
        for axes in (gain, phase):
            axes.axvline(unity_hz, color="grey", linewidth=0.6, linestyle="--")
        phase.annotate(f"phase margin {figures['pm_deg']:.1f} deg\nat {figures['ugf_khz']:.0f} kHz",
                       (unity_hz, figures["pm_deg"] - 180), textcoords="offset points",
                       xytext=(-8, -4), ha="right", va="top", fontsize=8)
    gain.text(0.99, 0.95, state_label(figures), transform=gain.transAxes, ha="right", va="top",
              fontsize=8)
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def plot_load_step(target, title, path):
    wave = read_wave(path, ["vout", "load_ma"])
    figures = read_figures(path)
    load = wave["load_ma"]
    # the step starts where the load last leaves its low level
    low = load.min()
    rising = np.flatnonzero((load[:-1] <= low + 1e-9) & (load[1:] > low + 1e-9))
    if len(rising) == 0:
        raise SystemExit(f"{path}: no load step found")
    time_us = (wave["scale"] - wave["scale"][rising[-1]]) * 1e6
    shown = (time_us >= STEP_WINDOW_US[0]) & (time_us <= STEP_WINDOW_US[1])
    figure, (vout, current) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE,
                                           gridspec_kw={"height_ratios": [3, 1]})
    vout.plot(time_us[shown], wave["vout"][shown] * 1e3, linewidth=0.8)
    vout.set_ylabel("VOUT (mV)")
    vout.set_title(title, fontsize=10)
    if "vout_before" in figures and "dip_mv" in figures:
        for level in (figures["vout_before"], figures["vout_before"] - figures["dip_mv"] / 1e3):
            vout.axhline(level * 1e3, color="grey", linewidth=0.6, linestyle="--")
    note = state_label(figures)
    if "dip_mv" in figures:
        note += (f"\ndip {figures['dip_mv']:.1f} mV: the lowest VOUT after the step"
                 "\nunder its mean over the 50 us before it")
    vout.text(0.99, 0.5, note, transform=vout.transAxes, ha="right", va="center", fontsize=8)
    vout.ticklabel_format(axis="y", useOffset=False)
    current.plot(time_us[shown], load[shown], linewidth=0.8, color="C1")
    current.set_ylabel("load (mA)")
    current.set_xlabel("time from the start of the step (us)")
    for axes in (vout, current):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] not in ("psrr", "loop", "load_step"):
        raise SystemExit(__doc__)
    kind, target, title, paths = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    if kind == "psrr":
        plot_psrr(target, title, paths)
    elif len(paths) != 1:
        raise SystemExit(f"{kind} takes one wave file")
    elif kind == "loop":
        plot_loop(target, title, paths[0])
    else:
        plot_load_step(target, title, paths[0])
