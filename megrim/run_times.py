"""Run time of each bench and fault of a signoff run, from the times of the files in its run folders,
and the CPU time of a CI run from the lines of bash's times.

The time of one run is the span from its first file written to its last, which is the wall time of its
simulations; each runs one thread, so on a machine that is not oversubscribed it is also their CPU time.
"""

import argparse
import os
import re
import sys

TIMES_FIELD = re.compile(r"(\d+)m(\d+(?:\.\d*)?)s")


class RunTimesError(Exception):
    pass


def file_times(folder):
    times = []
    for base, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(base, name)
            if not os.path.islink(path):
                times.append(os.stat(path).st_mtime)
    return times


def span(folder):
    times = file_times(folder)
    if len(times) < 2:
        raise RunTimesError(f"{folder}: {len(times)} files, so the run has no span")
    return max(times) - min(times)


def subfolders(folder):
    return sorted(entry.path for entry in os.scandir(folder) if entry.is_dir(follow_symlinks=False))


def bench_times(results):
    """Runs, summed seconds and longest seconds of each bench under results/spec."""
    spec = os.path.join(results, "spec")
    if not os.path.isdir(spec):
        raise RunTimesError(f"{results}: no spec folder, so signoff ran no bench there")
    times = {}
    for bench in subfolders(spec):
        runs = [span(run) for run in subfolders(bench)]
        if not runs:
            raise RunTimesError(f"{bench}: no run folder")
        times[os.path.basename(bench)] = (len(runs), sum(runs), max(runs))
    return times


def fault_times(results):
    faults = os.path.join(results, "faults")
    if not os.path.isdir(faults):
        return {}
    return {os.path.basename(fault): span(fault) for fault in subfolders(faults)}


def report(results):
    lines = [f"run times of {results}, each run from its first file to its last",
             f"{'bench':<32} {'runs':>5} {'seconds':>9} {'longest':>9}"]
    benches = bench_times(results)
    for name, (runs, total, longest) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"{name:<32} {runs:>5} {total:>9.0f} {longest:>9.0f}")
    lines.append(f"{'all benches':<32} {sum(runs for runs, _, _ in benches.values()):>5} "
                 f"{sum(total for _, total, _ in benches.values()):>9.0f}")
    for name, total in sorted(fault_times(results).items()):
        lines.append(f"{'fault ' + name:<32} {'':>5} {total:>9.0f}")
    return lines


def seconds(field):
    match = TIMES_FIELD.fullmatch(field)
    if not match:
        raise RunTimesError(f"'{field}' is not a time of the form 1m2.345s")
    return 60 * int(match.group(1)) + float(match.group(2))


def cpu_times(text):
    """The shell's and its children's user and system seconds from the two lines that bash's times prints."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise RunTimesError(f"times printed {len(lines)} lines, where bash's gives two of two fields each")
    (shell_user, shell_system), (user, system) = [[seconds(field) for field in fields] for fields in lines]
    return {"shell_user": shell_user, "shell_system": shell_system, "user": user, "system": system}


def cpu_line(text):
    times = cpu_times(text)
    total = sum(times.values())
    return (f"{total:.0f} s (children's user {times['user']:.0f} s and system {times['system']:.0f} s, "
            f"the shell's own {times['shell_user'] + times['shell_system']:.0f} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.run_times")
    parser.add_argument("results", nargs="+", help="output folders of signoff run, such as build/signoff/megrim, "
                        "or with --cpu the file that bash's times wrote")
    parser.add_argument("--cpu", action="store_true", help="print the CPU time from the output of bash's times")
    arguments = parser.parse_args(argv)
    try:
        if arguments.cpu:
            if len(arguments.results) != 1:
                raise RunTimesError("--cpu reads one file")
            with open(arguments.results[0]) as handle:
                print(cpu_line(handle.read()))
            return 0
        for results in arguments.results:
            print("\n".join(report(results)))
    except (RunTimesError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
