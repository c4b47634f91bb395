#!/usr/bin/env python3
"""Plots of the datasheet, from the run folders that signoff run leaves under build/signoff/karso."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import readings  # noqa: E402
import snm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
READ_TRACES = [("v(clk)", "CLK"), ("v(xk.xcore.wlf15)", "WL15 far"), ("v(xk.xcore.xarray.sae_f)", "SAE far"),
               ("v(xk.xcore.dl7)", "DL7"), ("v(xk.xcore.dlb7)", "DLB7"), ("v(q7)", "Q7")]


class PlotError(Exception):
    pass


def read_table(path):
    """A wrdata file with one time column and vector names: time and a column per name."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
        except ValueError as error:
            raise PlotError(f"{path}: garbled line ({error})")
    if not names or names[0] != "time" or not rows or any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path}: expected a time column and {len(names) - 1} vectors in every row")
    data = np.array(rows)
    return {name: (data[:, 0], data[:, index]) for index, name in enumerate(names) if index}


def read_plot(run, out):
    # gated read of word 30 in slot 6 of read_path
    table = read_table(os.path.join(run, "spec", "read_path", "tt", "read_waves.txt"))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    edge = 130.0
    for name, label in READ_TRACES:
        if name not in table:
            raise PlotError(f"read_waves.txt: no {name}")
        time, value = table[name]
        window = (time > (edge - 1) * 1e-9) & (time < (edge + 6) * 1e-9)
        axis.plot(time[window] * 1e9 - edge, value[window], label=label, linewidth=1)
    axis.set_xlabel("time after rising edge 0 (ns)")
    axis.set_ylabel("V")
    axis.set_title("gated read of word 30, far column, tt, extracted column", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="center right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def butterfly_plot(run, out):
    figure, axis = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    for bench, prefix, corner, color in [("read_snm", "read", "tt", "tab:blue"), ("hold_snm", "hold", "tt", "tab:red"),
                                         ("read_snm", "read", "sf_hot", "tab:cyan"),
                                         ("hold_snm", "hold", "ss_cold", "tab:orange")]:
        folder = os.path.join(run, "spec", bench, f"{corner}_sample_1")
        try:
            q_forced, qb_read = snm.read_curve(os.path.join(folder, f"{prefix}_right.txt"))
            qb_forced, q_read = snm.read_curve(os.path.join(folder, f"{prefix}_left.txt"))
        except snm.CurveError as error:
            raise PlotError(str(error))
        label = f"{prefix}, {corner}"
        axis.plot(q_forced, qb_read, color=color, linewidth=1, label=label)
        axis.plot(q_read, qb_forced, color=color, linewidth=1)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title("butterfly of a gated cell, sample 1", fontsize=9)
    axis.legend(fontsize=7)
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def leakage_plot(run, out):
    ungated = []
    gated = []
    for corner in CORNERS:
        values = readings.read_values(os.path.join(run, "spec", "hold_leakage", corner, "post.log"), PlotError)
        for name, store in (("leak_ungated_per_cell_pa", ungated), ("leak_gated_per_cell_pa", gated)):
            if name not in values:
                raise PlotError(f"hold_leakage {corner}: no {name}")
            store.append(values[name] * 128)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    place = np.arange(len(CORNERS))
    axis.bar(place - 0.2, ungated, 0.4, label="ungated half, 128 cells")
    axis.bar(place + 0.2, gated, 0.4, label="gated half, footer off")
    axis.set_yscale("log")
    axis.set_xticks(place, CORNERS)
    axis.set_ylabel("hold leakage (pA)")
    axis.set_title("hold leakage per half, schematic", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


SLEEP_BLOCKS = [("array_pa", "array, footer off"), ("row_decoder_pa", "row decoder"),
                ("control_drivers_pa", "control drivers"), ("amplifiers_pa", "sense amplifiers"),
                ("write_drivers_pa", "write drivers"), ("precharge_mux_pa", "precharge and mux"),
                ("controller_pa", "controller")]


def sleep_plot(run, out):
    currents = {name: [] for name, _ in SLEEP_BLOCKS}
    for corner in CORNERS:
        values = readings.read_values(os.path.join(run, "spec", "standby", corner, "post.log"), PlotError)
        for name, _ in SLEEP_BLOCKS:
            if name not in values:
                raise PlotError(f"standby {corner}: no {name}")
            currents[name].append(values[name])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    place = np.arange(len(CORNERS))
    width = 0.8 / len(SLEEP_BLOCKS)
    for index, (name, label) in enumerate(SLEEP_BLOCKS):
        axis.bar(place - 0.4 + (index + 0.5) * width, currents[name], width, label=label)
    # a block below the floor, or drawing slightly less than nothing, has no bar
    axis.set_yscale("log")
    axis.set_ylim(bottom=0.01)
    axis.set_xticks(place, CORNERS)
    axis.set_ylabel("sleep current (pA)")
    axis.set_title("macro in sleep by block, schematic", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/karso", help="output folder of signoff run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    try:
        read_plot(args.run, os.path.join(args.out, "read.png"))
        butterfly_plot(args.run, os.path.join(args.out, "butterfly.png"))
        leakage_plot(args.run, os.path.join(args.out, "leakage.png"))
        sleep_plot(args.run, os.path.join(args.out, "sleep.png"))
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
