import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORES = 2
FLOW_VARIABLES = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE",
                  "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
SLACK_LINE = re.compile(r"^slack (\w+) (max|min) (\S+)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION_ENTRY = re.compile(r"^\s*violation type:")


class FlowError(Exception):
    pass


def flow_environment():
    environment = dict(os.environ)
    # Yosys's abc can hang where TERM is unset and TMPDIR is long, so the flow gets a short one
    environment["TMPDIR"] = "/tmp"
    return environment


def flow_make(work, targets, log):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=flow_environment(),
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed with exit code {result.returncode}, see {log}")


def flow_variables(work):
    log = work / "variables.log"
    flow_make(work, [f"print-{name}" for name in FLOW_VARIABLES], log)
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow did not give {', '.join(missing)}")
    return values


def parse_slacks(text, corners):
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        key = (corner, check)
        if key in slacks:
            raise FlowError(f"slack of {corner} {check} printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"no constrained path for {corner} {check}: {value}")
        slacks[key] = slack
    expected = {(corner, check) for corner in corners for check in ("max", "min")}
    if set(slacks) != expected:
        missing = sorted(expected - set(slacks))
        raise FlowError(f"slack missing for {missing}")
    return slacks


def parse_violations(route_log, drc_report):
    counts = VIOLATIONS_LINE.findall(route_log)
    if "[INFO DRT-0198] Complete detail routing." not in route_log or not counts:
        raise FlowError("the detailed router's log has no final violation count")
    listed = sum(1 for line in drc_report.splitlines() if VIOLATION_ENTRY.match(line))
    if listed != int(counts[-1]):
        raise FlowError(f"the router's report lists {listed} violations and its log counts {counts[-1]}")
    return listed


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    start = time.monotonic()

    # synthesis to the final database
    # make lvs is left out because it fails on ihp-sg13g2 as installed
    flow_make(work, ["finish"], work / "flow.log")
    variables = flow_variables(work)
    corners = variables["CORNERS"].split()

    # both corners on the routed parasitics
    timing_log = work / "final_timing.log"
    environment = flow_environment()
    environment.update(variables)
    with open(timing_log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES),
                                 "-exit", str(FLOW / "final_timing.tcl")],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"final timing failed with exit code {result.returncode}, see {timing_log}")
    slacks = parse_slacks(timing_log.read_text(), corners)

    violations = parse_violations(read_file(Path(variables["LOG_DIR"]) / "5_2_route.log"),
                                  read_file(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))

    for corner in corners:
        print(f"{corner}: setup slack {slacks[corner, 'max']:.4f} ns, "
              f"hold slack {slacks[corner, 'min']:.4f} ns")
    print(f"flow and timing took {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {min(slacks[corner, 'max'] for corner in corners):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'min'] for corner in corners):.4f}")
    print(f"route_violations = {violations}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_flow").resolve()
    try:
        run(work)
    except (FlowError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
