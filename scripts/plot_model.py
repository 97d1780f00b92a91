#!/usr/bin/env python3
"""Plots the model's final drop against the battery at each corner, with the transistor runs."""
import argparse
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def read_sweep(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"battery_v", "code", "due_code", "final_drop_mv"}:
        raise SystemExit(f"{path}: not a model sweep")
    return (np.array([float(row["battery_v"]) for row in rows]),
            np.array([float(row["final_drop_mv"]) for row in rows]))


def transistor_points(path):
    """Final drops of the search bench from a values.csv, by corner."""
    points = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ("final_drop", "drop_typical") or "sample" in row["where"]:
                continue
            corner, *conditions = row["where"].split()
            battery = [float(item.split("=")[1]) for item in conditions if item.startswith("vdd=")]
            if len(battery) != 1:
                raise SystemExit(f"{path}: no battery in {row['where']!r}")
            points.setdefault(corner, []).append((battery[0], float(row["value"])))
    if not points:
        raise SystemExit(f"{path}: no final_drop rows")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="append", required=True, metavar="CORNER=CSV")
    parser.add_argument("--values", required=True, help="values.csv of the sign-off run")
    parser.add_argument("--run", required=True, help="the runs' names, for the caption")
    parser.add_argument("out")
    arguments = parser.parse_args()

    points = transistor_points(arguments.values)
    figure, axes = plt.subplots(figsize=(7, 4))
    for item in arguments.sweep:
        corner, path = item.split("=", 1)
        battery, drop = read_sweep(path)
        colour = COLOURS.get(corner, "black")
        axes.plot(battery, drop, color=colour, linewidth=0.8, label=f"model, {corner}")
        if corner in points:
            measured = np.array(points[corner])
            axes.plot(measured[:, 0], measured[:, 1], "o", color=colour, markersize=5,
                      markerfacecolor="none", label=f"transistors, {corner}")
    axes.axhspan(200, 400, color="0.92", zorder=0)
    axes.axhline(250, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlim(3.0, 5.0)
    axes.set_ylim(150, 450)
    axes.set_xlabel("Battery (V)")
    axes.set_ylabel("Final drop (mV)")
    axes.set_title("Final drop after the search, 20 mA, 10 uF, 80 mVpp ripple", fontsize=10)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    figure.text(0.01, 0.01, arguments.run, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
