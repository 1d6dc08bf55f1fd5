"""The loop benches: megrim_fold at one rate, its sequencer co-simulated, against the DC map of its corner.

Two ngspice runs at the corner or sample that signoff gives. The loop deck runs megrim_fold from
power-up with the sequencer in Icarus under d_cosim and records x, the phases and the bits; the map
deck sweeps an open-loop copy of the extracted core for the corner's f. d_cosim serves one analysis
in an ngspice run, so the sweep has a run of its own, where the loop decks once carried the copy
through the whole transient on a staircase. megrim.measure reads both records:

    track_mv = max over n of |x(n + 1) - f(x(n))|

with the bits, the periods, the floating holds and the switch leads over the iterations, and
power_uw, the mean power that vdda delivers, from the loop deck.

With --model-trip, at a corner (not in a mismatch sample), the model's trip search (megrim.model) runs in a folder of
its own, and the loop's bits are read against it: after the first SETTLING iterations, x(n) read 0
reach up to loop_read_0_to and x(n) read 1 start at loop_read_1_from, so that

    model_trip_outside_mv = max(0, loop_read_0_to - trip, trip - loop_read_1_from)

is how far the trip that the model counts its bits against lies outside the loop's own.
"""

import argparse
import os
import sys

import numpy as np

from megrim import measure, model
from megrim.measure import MeasureError, print_figures
from megrim.model import ModelError

CIRCUIT = "benches/loop_circuit.inc"
RECORD = "benches/loop_record.inc"
COPY = "benches/open_loop_copy.inc"
COSIM = "build/cosim"
COSIM_LINK = "cosim"
PROGRAM = "megrim_seq_cosim.vvp"
TRIP_FOLDER = "model_trip"
# iterations after the reset release in which vbrk and vthr come to their periodic state
SETTLING = 4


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


def trip_bracket(samples, bits, settling=SETTLING):
    """The highest x(n) that the loop read 0 and the lowest that it read 1, after the settling iterations."""
    samples = np.asarray(samples, dtype=float)[settling:]
    bits = np.asarray(bits, dtype=int)[settling:]
    if not np.any(bits == 0) or not np.any(bits == 1):
        raise MeasureError(f"the loop read {int(np.sum(bits))} ones of {len(bits)} bits after its first {settling}, "
                           "so its bits bound no trip")
    return float(np.max(samples[bits == 0])), float(np.min(samples[bits == 1]))


def trip_outside(trip, read_0_to, read_1_from):
    """How far trip lies outside the loop's bracket, 0 inside it."""
    return max(0.0, read_0_to - trip, trip - read_1_from)


def model_trip_figures(directory, header, netlist, samples, bits):
    """The model's trip point, from its own decks in a folder of their own, against the loop's bits."""
    folder = os.path.join(directory, TRIP_FOLDER)
    os.makedirs(folder, exist_ok=True)
    model.simulate(folder, "dc", model.dc_deck(header, netlist))
    levels_path = os.path.join(folder, "levels.txt")
    values = model.read_values(levels_path, ["vbrk", "vthr"])
    vbrk = model.number(levels_path, "vbrk", values["vbrk"])
    vthr = model.number(levels_path, "vthr", values["vthr"])
    swept, y, _ = model.read_sweep(os.path.join(folder, "sweep.txt"))
    trip = model.trip_search(folder, header, netlist, vthr, model.hold_for_x(swept, y))
    read_0_to, read_1_from = trip_bracket(samples, bits)
    kept = np.asarray(samples, dtype=float)[SETTLING:]
    misreads = np.count_nonzero((kept > trip) != (np.asarray(bits)[SETTLING:] == 1))
    return {
        "model_trip_minus_vbrk_mv": 1e3 * (trip - vbrk),
        "loop_read_0_to_mv": 1e3 * (read_0_to - vbrk),
        "loop_read_1_from_mv": 1e3 * (read_1_from - vbrk),
        "model_trip_outside_mv": 1e3 * trip_outside(trip, read_0_to, read_1_from),
        "model_trip_misreads": int(misreads),
    }


def loop_figures(directory, header, netlist, rate, iterations, start, model_trip=False):
    link_cosim(directory)
    model.simulate(directory, "map", map_deck(header, netlist))
    model.simulate(directory, "loop", loop_deck(header, netlist, rate))
    figures, rows = measure.measure_loop(directory, iterations, start)
    levels = measure.read_levels(os.path.join(directory, "levels.txt"), ["power_uw"])
    figures["power_uw"] = levels["power_uw"]
    if model_trip:
        figures.update(model_trip_figures(directory, header, netlist, rows["x_n"], rows["bit"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.loop")
    parser.add_argument("rate", help="the rate's part of the loop deck, such as benches/loop_fast.inc")
    parser.add_argument("--iterations", type=int, default=measure.DEFAULT_ITERATIONS)
    parser.add_argument("--start", type=float, default=0.0, help="the reset release, in seconds")
    parser.add_argument("--model-trip", action="store_true",
                        help="read the bits against the model's trip point as well, except in a mismatch sample")
    arguments = parser.parse_args(argv)
    try:
        if arguments.iterations < 2:
            raise MeasureError(f"--iterations must be at least 2, not {arguments.iterations}")
        if not os.path.isfile(arguments.rate):
            raise MeasureError(f"{arguments.rate}: no such file")
        directory, header, netlist = model.command_environment(
            ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"], "the loop")
        model_trip = arguments.model_trip and not os.environ.get("SIGNOFF_SEED")
        figures = loop_figures(directory, header, netlist, arguments.rate, arguments.iterations, arguments.start,
                               model_trip)
    except (ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
