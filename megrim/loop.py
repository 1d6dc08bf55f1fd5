"""The loop benches: megrim_fold at one rate, its sequencer co-simulated, against the DC map of its corner.

Two ngspice runs at the corner or sample that signoff gives. The loop deck runs megrim_fold from
power-up with the sequencer in Icarus under d_cosim and records x, the phases and the bits; the map
deck sweeps an open-loop copy of the extracted core for the corner's f. d_cosim serves one analysis
in an ngspice run, so the sweep has a run of its own, where the loop decks once carried the copy
through the whole transient on a staircase. megrim.measure reads both records:

    track_mv = max over n of |x(n + 1) - f(x(n))|

with the bits, the periods, the floating holds and the switch leads over the iterations, and
power_uw, the mean power that vdda delivers, from the loop deck.
"""

import argparse
import os
import sys

from megrim import measure, model
from megrim.measure import MeasureError, print_figures
from megrim.model import ModelError

CIRCUIT = "benches/loop_circuit.inc"
RECORD = "benches/loop_record.inc"
COPY = "benches/open_loop_copy.inc"
COSIM = "build/cosim"
COSIM_LINK = "cosim"
PROGRAM = "megrim_seq_cosim.vvp"


def includes(*paths):
    return [f".include {os.path.abspath(path)}" for path in paths]


def loop_deck(header, netlist, rate):
    """The loop at one rate; rate is the file with its release, rate select and record times."""
    return "\n".join([
        f"megrim-fold loop, {os.path.basename(rate)}",
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        "* the sequencer's co-simulation through a link in the run's folder, as ngspice lowercases the path",
        f'.model seq_cosim d_cosim simulation="ivlng" sim_args=["{COSIM_LINK}/{PROGRAM}"]',
        *includes(CIRCUIT, rate, RECORD),
        ".end",
        "",
    ])


def map_deck(header, netlist):
    return "\n".join([
        "megrim-fold loop, DC map of the open-loop copy",
        "",
        f".include {header}",
        f".include {netlist}",
        *includes("benches/bench_sources.inc", COPY),
        ".end",
        "",
    ])


def link_cosim(directory):
    program = os.path.abspath(os.path.join(COSIM, PROGRAM))
    if not os.path.isfile(program):
        raise ModelError(f"{program}: missing; make cosim builds the sequencer's co-simulation")
    link = os.path.join(directory, COSIM_LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.dirname(program), link)


def loop_figures(directory, header, netlist, rate, iterations, start):
    link_cosim(directory)
    model.simulate(directory, "map", map_deck(header, netlist))
    model.simulate(directory, "loop", loop_deck(header, netlist, rate))
    figures = measure.measure_loop(directory, iterations, start)
    levels = measure.read_levels(os.path.join(directory, "levels.txt"), ["power_uw"])
    figures["power_uw"] = levels["power_uw"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.loop")
    parser.add_argument("rate", help="the rate's part of the loop deck, such as benches/loop_fast.inc")
    parser.add_argument("--iterations", type=int, default=measure.DEFAULT_ITERATIONS)
    parser.add_argument("--start", type=float, default=0.0, help="the reset release, in seconds")
    arguments = parser.parse_args(argv)
    try:
        if arguments.iterations < 2:
            raise MeasureError(f"--iterations must be at least 2, not {arguments.iterations}")
        if not os.path.isfile(arguments.rate):
            raise MeasureError(f"{arguments.rate}: no such file")
        directory, header, netlist = model.command_environment(
            ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"], "the loop")
        figures = loop_figures(directory, header, netlist, arguments.rate, arguments.iterations, arguments.start)
    except (ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
