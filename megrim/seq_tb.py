import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["tb/megrim_seq_tb.sv", "rtl/megrim_seq.sv"]
FIGURES = ("checks", "failures", "unknown_outputs")
END_MARKER = "end of megrim_seq_tb"
FIGURE_LINE = re.compile(r"(\w+) = (\d+)")
DETAIL_LINE = re.compile(r"(fail|unknown) at \d+\.\d{3} ns: \S.*")


class BenchError(Exception):
    pass


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} cannot be run ({error})") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log_path}")
    return result.stdout


def parse_output(text):
    """Figures of the bench's printout, and its failure and unknown-output lines."""
    figures = {}
    details = []
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if ended:
            raise BenchError(f"line {number} follows the end marker: '{line}'")
        if line == END_MARKER:
            ended = True
            continue
        figure = FIGURE_LINE.fullmatch(line)
        if figure and figure.group(1) in FIGURES:
            name = figure.group(1)
            if name in figures:
                raise BenchError(f"line {number} repeats {name}")
            figures[name] = int(figure.group(2))
        elif DETAIL_LINE.fullmatch(line):
            details.append(line)
        else:
            raise BenchError(f"line {number} cannot be parsed: '{line}'")

    if not ended:
        raise BenchError(f"the simulation did not reach '{END_MARKER}'")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} printed")
    if figures["checks"] == 0:
        raise BenchError("the bench made no check")
    return figures, details


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.seq_tb")
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.directory:
            raise BenchError("no directory given and SIGNOFF_DIR is not set")
        directory = Path(arguments.directory)
        directory.mkdir(parents=True, exist_ok=True)
        image = directory / "megrim_seq_tb.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-o", str(image), *SOURCES], directory / "compile.log")
        output = run(["vvp", "-n", str(image)], directory / "simulation.log")
        figures, details = parse_output(output)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # detail lines go to stderr, so that nothing but the figures reads as name = number
    for line in details:
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
