#!/usr/bin/env python3
"""Plots a short run written by benches/short.sp with waveform=1."""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wave_plots import logic_strips, main, supply_traces

SIGNALS = ["vin", "vout", "gate", "pass_current", "ilim", "done"]


def plot(wave, target, title):
    figure, (supply, current, logic) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5),
                                                    gridspec_kw={"height_ratios": [3, 2, 1]})
    supply_traces(supply, wave, title)
    current.plot(wave["time_ms"], wave["pass_current"] * 1e3, linewidth=0.8)
    current.set_ylabel("pass current (mA)")
    logic_strips(logic, wave, ["ilim", "done"], max(wave["done"].max(), 1e-9))
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(plot, SIGNALS, "plot_short.py")
