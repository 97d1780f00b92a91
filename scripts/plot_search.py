#!/usr/bin/env python3
"""Plots a search run written by benches/search.sp with waveform=1."""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wave_plots import logic_strips, main, supply_traces

SIGNALS = ["vin", "vout", "load_req", "drop_hi", "done", "code0", "code1", "code2", "code3", "code4",
           "bias_ok", "rst_n", "gate", "tsel0", "tsel1"]


def code_of(wave, threshold=0.9):
    return sum((wave[f"code{bit}"] > threshold).astype(int) << bit for bit in range(5))


def plot(wave, target, title):
    figure, (supply, code, logic) = plt.subplots(3, 1, sharex=True, figsize=(7, 6),
                                                 gridspec_kw={"height_ratios": [3, 2, 2]})
    supply_traces(supply, wave, title)
    code.step(wave["time_ms"], code_of(wave), where="post")
    code.set_ylabel("CODE")
    logic_strips(logic, wave, ["rst_n", "tsel0", "tsel1", "bias_ok", "load_req", "drop_hi", "done"], 1.8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(plot, SIGNALS, "plot_search.py")
