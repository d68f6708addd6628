#!/usr/bin/env python3
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post

PLOTTED_FWD = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]


def rows(run, values):
    for fwd in PLOTTED_FWD:
        index = np.flatnonzero(np.abs(run["fwd_axis"] - fwd) < post.GRID_TOLERANCE)
        if len(index) != 1:
            raise post.StudyError(f"{run['corner']} {run['mode']}: no forward bias {fwd} V")
        yield fwd, values[index[0]]


def main(root, target):
    runs = post.load_all(root)
    figure = plt.figure(figsize=(16, 10), constrained_layout=True)
    grid = figure.add_gridspec(3, len(post.CORNERS))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(PLOTTED_FWD)))

    # GM AGAINST VDD
    for column, corner in enumerate(post.CORNERS):
        for row, (mode, name, label) in enumerate((("n", "gm_n", "Gm_NMOS"),
                                                   ("p", "gm_p", "Gm_PMOS"))):
            axes = figure.add_subplot(grid[row, column])
            run = runs[corner, mode]
            for colour, (fwd, values) in zip(colours, rows(run, run[name])):
                if mode == "n":
                    legend = f"VB2 = {fwd:.1f} V"
                else:
                    legend = f"VB1 = VDD - {fwd:.1f} V"
                axes.plot(run["vdd_axis"], 1e3 * values, "o-", color=colour, markersize=3,
                          label=legend)
            axes.set_title(f"{label}, {corner} ({run['temp']:g} °C)", fontsize=10)
            axes.set_xlabel("VDD (V)")
            axes.set_ylabel(f"{label} (mS)")
            axes.grid(alpha=0.3)
            if column == 0:
                axes.legend(fontsize=7)

    # JUNCTION CURRENT
    axes = figure.add_subplot(grid[2, :3])
    for key, name, vdd, style, label in (
            (("ss_hot", "n"), "body_n", 1.08, "o-", "p-well (VB2), ss, 125 °C, 1.08 V"),
            (("ss_hot", "p"), "body_p", 1.08, "s-", "n-well (VB1), ss, 125 °C, 1.08 V"),
            (("tt_hot", "n"), "body_n", 1.2, "o--", "p-well (VB2), tt, 125 °C, 1.2 V"),
            (("tt_hot", "p"), "body_p", 1.2, "s--", "n-well (VB1), tt, 125 °C, 1.2 V"),
            (("ss_hot", "n"), "body_n_iso", 1.08, "x:", "of it isolbox, ss, 125 °C")):
        run = runs[key]
        values = [post.at(run, name, vdd, fwd) for fwd in run["fwd_axis"]]
        axes.semilogy(run["fwd_axis"], np.abs(values), style, markersize=4, label=label)
    axes.axvline(post.FORWARD, color="grey", linewidth=0.8)
    axes.set_title("Body current against forward bias, magnitude "
                   "(no parasitic bipolar in any model, a lower bound)", fontsize=10)
    axes.set_xlabel("forward bias (V)")
    axes.set_ylabel("|current| (A)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)

    # CURRENT RATIO
    axes = figure.add_subplot(grid[2, 3:])
    for corner, vdd, label in (("ss_hot", 1.08, "ss_hot, 1.08 V"), ("tt", 1.2, "tt, 1.2 V"),
                               ("ff_cold", 1.32, "ff_cold, 1.32 V"),
                               ("low", 0.6, "tt, 0.6 V (paper supply)")):
        run = runs[corner, "both"]
        zero = post.at(run, "current", vdd, 0.0)
        values = [post.at(run, "current", vdd, fwd) / zero for fwd in run["fwd_axis"]]
        axes.plot(run["fwd_axis"], values, "o-", markersize=3, label=label)
    axes.axvline(post.FORWARD, color="grey", linewidth=0.8)
    axes.set_title("Core current over its zero-bias value, both pairs biased", fontsize=10)
    axes.set_xlabel("forward bias (V)")
    axes.set_ylabel("current ratio")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)

    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("error: usage: plot.py RUN_ROOT OUT.png", file=sys.stderr)
        sys.exit(1)
    try:
        main(sys.argv[1], sys.argv[2])
    except post.StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
