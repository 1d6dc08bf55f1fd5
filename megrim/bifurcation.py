import argparse
import os
import re
import sys

import numpy as np

from megrim import dynamics, measure

CODES = range(16)
ITERATIONS = measure.MAP_ITERATIONS
SHOWN = 300
SEED = 1


class BifurcationError(Exception):
    pass


def run_temperature(directory):
    path = os.path.join(directory, "run.sp")
    try:
        with open(path) as deck:
            found = re.findall(r"^\.temp\s+(\S+)", deck.read(), re.MULTILINE)
    except OSError as error:
        raise BifurcationError(f"{path}: {error.strerror}") from None
    if len(found) != 1:
        raise BifurcationError(f"{path}: expected one .temp line, found {len(found)}")
    return float(found[0])


def code_figures(directory):
    """Orbit tail, exponent and ones fraction of one code's DC map, with the map bench's hold noise."""
    table = measure.read_table(os.path.join(directory, "map.txt"), ["v-sweep", "x", "f", "y", "m3_vsd", "m3_vsd_sat", "vbrk", "vdda"])
    swept = dynamics.SweptMap(table["x"], table["f"])
    vbrk = measure.constant_column(table["vbrk"], "vbrk")
    noise = dynamics.hold_noise_rms(run_temperature(directory), measure.HOLD_CAPACITANCES)
    peak_x = float(table["x"][int(np.argmax(table["f"]))])
    orbit = swept.orbit(peak_x - 0.1, ITERATIONS, noise, SEED)
    return {
        "orbit": orbit[-SHOWN:],
        "lyapunov": dynamics.lyapunov(swept, orbit),
        "ones_fraction": dynamics.ones_fraction(orbit, vbrk),
        "vbrk": vbrk,
    }


def collect(runs, corners):
    results = {}
    for corner in corners:
        for code in CODES:
            directory = os.path.join(runs, f"{corner}_fold_code_{float(code)}")
            if not os.path.isdir(directory):
                raise BifurcationError(f"{directory}: no run of the map bench for code {code} at {corner}")
            try:
                results[corner, code] = code_figures(directory)
            except (measure.MeasureError, dynamics.DynamicsError) as error:
                raise BifurcationError(f"{directory}: {error}") from None
    return results


def table_text(results, corners, command):
    lines = [
        "Bifurcation over the fold code",
        "==============================",
        "",
        f"Each DC map of the extracted loop core at a fold code is iterated {ITERATIONS} times with the map bench's kT/C hold noise (an estimate), "
        f"from runs of the map bench made by ``{command}``. The exponent is the mean of ln abs(f') after 1000 discarded iterations, "
        "and the ones fraction counts x above vbrk. The plot shows the last 300 points of each orbit.",
        "",
        ".. image:: bifurcation.png",
        "",
    ]
    header = ["code"] + [f"{corner} {name}" for corner in corners for name in ("exponent", "ones")]
    rows = [[str(code)] + [text for corner in corners for text in (
        f"{results[corner, code]['lyapunov']:.3f}", f"{results[corner, code]['ones_fraction']:.3f}")] for code in CODES]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines.append(rule)
    lines.append("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    lines.append(rule)
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def plot(results, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(corners), figsize=(3.0 * len(corners), 2.8), sharey=True, dpi=100)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        for code in CODES:
            orbit = results[corner, code]["orbit"]
            axis.plot(np.full(len(orbit), code), orbit, ",", color="black")
            axis.plot([code - 0.4, code + 0.4], [results[corner, code]["vbrk"]] * 2, color="tab:red", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("fold code", fontsize=8)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("x (V), vbrk in red", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.bifurcation")
    parser.add_argument("runs", help="the map bench's run folders, spec/map of a signoff sim")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the table's text")
    parser.add_argument("--table", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        results = collect(args.runs, corners)
    except BifurcationError as error:
        print(f"bifurcation: {error}", file=sys.stderr)
        return 1
    with open(args.table, "w") as table:
        table.write(table_text(results, corners, args.command))
    plot(results, corners, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
