import argparse
import csv
import os
import sys

import numpy as np

from megrim import measure

CORNERS = ("tt", "ss_cold", "ff_hot")
RATES = {"slow_power": 50e3, "fast_power": 1e6}
SHOWN_ITERATIONS = 8
FIRST_SHOWN = 20e-6


class PlotError(Exception):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def row_value(values_path, row, where):
    with open(values_path, newline="") as handle:
        found = [line["value"] for line in csv.DictReader(handle) if line["row"] == row and line["where"] == where]
    if len(found) != 1:
        raise PlotError(f"{values_path}: expected one value of {row} at {where}, found {len(found)}")
    return measure.parse_number(found[0])


def composite_map(runs, path):
    figure, axis = pyplot().subplots(figsize=(4.0, 3.2), dpi=100)
    for corner in CORNERS:
        table = measure.read_table(os.path.join(runs, "map", corner, "map.txt"), ["v-sweep", "x", "f", "vthr"])
        line, = axis.plot(table["x"], table["f"], label=corner, linewidth=1.0)
        threshold = measure.constant_column(table["vthr"], "vthr")
        axis.axvline(threshold, color=line.get_color(), linewidth=0.6, linestyle=":")
    axis.plot([0, 2.2], [0, 2.2], color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("x (V), the slicer's threshold vthr dotted", fontsize=8)
    axis.set_ylabel("f(x) (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def loop_waveform(runs, path):
    table = measure.read_table(os.path.join(runs, "loop_fast", "tt", "loop.txt"), ["time", "x", "c2", "p1", "p1sw", "p2", "strobe", "m3_drive", "bit", "bit_valid"])
    shown = (table["time"] >= FIRST_SHOWN) & (table["time"] <= FIRST_SHOWN + SHOWN_ITERATIONS * 1e-6)
    if np.count_nonzero(shown) < 10:
        raise PlotError(f"loop_fast at tt holds no waveform from {FIRST_SHOWN * 1e6:g} us")
    time = 1e6 * table["time"][shown]
    figure, axes = pyplot().subplots(2, 1, figsize=(5.0, 3.2), sharex=True, dpi=100, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, table["x"][shown], label="x (C1)", linewidth=0.8)
    axes[0].plot(time, table["c2"][shown], label="C2", linewidth=0.8)
    axes[0].set_ylabel("V", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].plot(time, table["bit"][shown], color="black", linewidth=0.8)
    axes[1].set_ylabel("bit_c", fontsize=8)
    axes[1].set_xlabel("time (us)", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)


def power_rate(runs, path):
    values = os.path.join(runs, "values.csv")
    rates = np.array(list(RATES.values()))
    powers = np.array([row_value(values, row, "tt") for row in RATES])
    figure, axis = pyplot().subplots(figsize=(4.0, 3.0), dpi=100)
    axis.loglog(rates, powers, "o-", color="black", linewidth=0.8)
    for rate, power in zip(rates, powers):
        axis.annotate(f"{power:.3g} uW", (rate, power), textcoords="offset points", xytext=(8, 2), fontsize=7)
    axis.set_xlim(rates.min() / 1.6, rates.max() * 3.0)
    axis.set_xlabel("iteration rate (S/s)", fontsize=8)
    axis.set_ylabel("vdda power at tt (uW)", fontsize=8)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.plots")
    parser.add_argument("runs", help="the spec folder of a whole signoff run of megrim.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        composite_map(args.runs, os.path.join(args.out, "map_corners.png"))
        loop_waveform(args.runs, os.path.join(args.out, "loop_waveform.png"))
        power_rate(args.runs, os.path.join(args.out, "power_rate.png"))
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
