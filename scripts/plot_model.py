#!/usr/bin/env python3
"""Plots the model's final drop against the battery at each corner, with the transistor runs,
in one panel for each DSEL setting given."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import headroom  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
# the comparator's threshold in mV at each DSEL setting
THRESHOLDS = {setting: round(1e3 * volts) for setting, volts in headroom.THRESHOLDS.items()}


def read_sweep(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"battery_v", "code", "due_code", "final_drop_mv"}:
        raise SystemExit(f"{path}: not a model sweep")
    return (np.array([float(row["battery_v"]) for row in rows]),
            np.array([float(row["final_drop_mv"]) for row in rows]))


def transistor_rows(setting):
    """The rows of the search bench's final drop at a DSEL setting."""
    return ("final_drop", "drop_typical") if setting == 0 else (f"search_drop_{THRESHOLDS[setting]}",)


def transistor_points(path, setting=0):
    """Final drops of the search bench from a values.csv, by corner."""
    points = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in transistor_rows(setting) or "sample" in row["where"]:
                continue
            corner, *conditions = row["where"].split()
            battery = [float(item.split("=")[1]) for item in conditions if item.startswith("vdd=")]
            if len(battery) != 1:
                raise SystemExit(f"{path}: no battery in {row['where']!r}")
            points.setdefault(corner, []).append((battery[0], float(row["value"])))
    if not points:
        raise SystemExit(f"{path}: no rows {', '.join(transistor_rows(setting))}")
    return points


def parse_sweep(item):
    """SETTING:CORNER=CSV, or CORNER=CSV for DSEL 00."""
    where, path = item.split("=", 1)
    setting, _, corner = where.rpartition(":")
    if setting and (not setting.isdigit() or int(setting) not in THRESHOLDS):
        raise SystemExit(f"{item}: no DSEL setting {setting}")
    return int(setting or 0), corner, path


def draw(axes, setting, sweeps, points, single):
    threshold = THRESHOLDS[setting]
    for corner, path in sweeps:
        battery, drop = read_sweep(path)
        colour = COLOURS.get(corner, "black")
        axes.plot(battery, drop, color=colour, linewidth=0.8, label=f"model, {corner}")
        if corner in points:
            measured = np.array(points[corner])
            axes.plot(measured[:, 0], measured[:, 1], "o", color=colour, markersize=5,
                      markerfacecolor="none", label=f"transistors, {corner}")
    axes.axhspan(threshold - 50, threshold + 150, color="0.92", zorder=0)
    axes.axhline(threshold, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlim(3.0, 5.0)
    axes.set_ylim(threshold - 100, threshold + 200)
    axes.set_xlabel("Battery (V)")
    axes.set_ylabel("Final drop (mV)")
    if single:
        axes.set_title("Final drop after the search, 20 mA, 10 uF, 80 mVpp ripple", fontsize=10)
        axes.legend(fontsize=7, ncol=3, loc="upper center")
    else:
        axes.set_title(f"DSEL {setting:02b}, threshold {threshold} mV", fontsize=9)
        axes.legend(fontsize=6, ncol=3, loc="upper center")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="append", required=True, metavar="[SETTING:]CORNER=CSV")
    parser.add_argument("--values", required=True, help="values.csv of the sign-off run")
    parser.add_argument("--run", required=True, help="the runs' names, for the caption")
    parser.add_argument("out")
    arguments = parser.parse_args()

    settings = {}
    for item in arguments.sweep:
        setting, corner, path = parse_sweep(item)
        settings.setdefault(setting, []).append((corner, path))

    if len(settings) == 1:
        figure, axes = plt.subplots(figsize=(7, 4))
        panels = [axes]
    else:
        rows = (len(settings) + 1) // 2
        figure, grid = plt.subplots(rows, 2, figsize=(9, 3.3 * rows), squeeze=False)
        panels = list(grid.flat)
        for axes in panels[len(settings):]:
            axes.set_visible(False)
    for axes, setting in zip(panels, sorted(settings)):
        points = transistor_points(arguments.values, setting)
        draw(axes, setting, settings[setting], points, len(settings) == 1)
    if len(settings) > 1:
        figure.suptitle("Final drop after the search at each DSEL setting, 20 mA, 10 uF, 80 mVpp ripple",
                        fontsize=10)
    figure.text(0.01, 0.01, arguments.run, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
