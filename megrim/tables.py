import argparse
import os
import re
import subprocess
import sys

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")


class TableError(Exception):
    pass


def read_figures(folder):
    """Every 'name = number' line that a run's deck and post script, or its command, printed."""
    figures = {}
    found = False
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    if not found:
        raise TableError(f"{folder}: no run.log, post.log or command.log")
    return figures


def describe(run):
    """tt_temp_-40_vdd_3.0 reads as 'tt, -40 C, 3.0 V'."""
    corner, *rest = run.split("_temp_") if "_temp_" in run else (run,)
    parts = [corner]
    if rest:
        temp, _, supply = rest[0].partition("_vdd_")
        parts.append(f"{temp} C")
        if supply:
            parts.append(f"{supply} V")
    elif "_vdd_" in run:
        corner, _, supply = run.partition("_vdd_")
        parts = [corner, f"{supply} V"]
    return ", ".join(parts)


def parse_bound(text):
    name, low, high = (text.split(":") + ["", ""])[:3]
    if not name:
        raise TableError(f"bound '{text}' has no figure name")
    try:
        return name, float(low) if low else None, float(high) if high else None
    except ValueError:
        raise TableError(f"bound '{text}' is not NAME:MIN:MAX") from None


def misses(figures, names, bounds):
    found = []
    for name in names:
        if name not in figures:
            found.append(f"{name} has no value")
    for name, low, high in bounds:
        value = figures.get(name)
        if value is None:
            if name not in names:
                found.append(f"{name} has no value")
        elif (low is not None and value < low) or (high is not None and value > high):
            found.append(name)
    return found


def format_value(value):
    return "no value" if value is None else f"{value:.4g}"


def bench_table(folder, bench, names, bounds):
    bench_folder = os.path.join(folder, bench)
    if not os.path.isdir(bench_folder):
        raise TableError(f"{bench_folder}: no runs of bench {bench}")
    runs = sorted(os.listdir(bench_folder))
    if not runs:
        raise TableError(f"{bench_folder}: no runs of bench {bench}")
    header = ["Where", *names, "Misses"]
    rows = []
    for run in runs:
        figures = read_figures(os.path.join(bench_folder, run))
        missed = misses(figures, names, bounds)
        rows.append([describe(run), *(format_value(figures.get(name)) for name in names),
                     ", ".join(missed) if missed else "none"])
    lines = [f"Bench {bench}", "-" * len(f"Bench {bench}"), "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines, sum(row[-1] != "none" for row in rows)


def source_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.tables")
    parser.add_argument("folder", help="the spec folder of a signoff sim run")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--text", default="", help="a paragraph under the title")
    parser.add_argument("--table", action="append", required=True, metavar="BENCH:FIGURE,FIGURE")
    parser.add_argument("--bound", action="append", default=[], metavar="FIGURE:MIN:MAX")
    arguments = parser.parse_args(argv)

    try:
        bounds = [parse_bound(text) for text in arguments.bound]
        lines = [arguments.title, "=" * len(arguments.title), ""]
        if arguments.text:
            lines += [arguments.text, ""]
        lines += [f"The figures below are from transistors, with the loop core extracted from its drawing and every other "
                  f"block from its schematic, made by ``{arguments.command}`` on "
                  f"{source_state()}. This file is written by megrim/tables.py from that run's logs.", ""]
        total = 0
        for table in arguments.table:
            bench, _, names = table.partition(":")
            names = [name for name in names.split(",") if name]
            if not names:
                raise TableError(f"table '{table}' names no figure")
            table_lines, missed = bench_table(arguments.folder, bench, names,
                                              [bound for bound in bounds if bound[0] in names])
            lines += table_lines + [""]
            total += missed
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("\n".join(lines))
    print(f"{total} runs with misses", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
