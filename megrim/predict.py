"""The model's one-step prediction against the transistor loop at 1 MS/s.

The loop, megrim_fold with the product's level shifters, bias, loop core, replica and slicer, runs
free from power-up with the sequencer's phases from ideal core-level sources. The model's map
F = f + r comes from the same blocks' DC sweep and short loop transients (megrim.model). With
x(n) the held x where TG1 opens in iteration n,

    predict.rms_mv = rms over n of x(n + 1) - F(x(n))

after the first SETTLING iterations. dc_rms_mv is the same figure for f alone.
"""

import os
import sys

import numpy as np

from megrim import dynamics, model
from megrim.measure import print_figures
from megrim.model import CYCLE, PERIOD, ModelError

ITERATIONS = 40
SETTLING = 8
RELEASE = 2e-6
LOOP = "benches/predict_loop.inc"


def iteration_start(index):
    return RELEASE + index * PERIOD


def phase_sources(count):
    """The sequencer's phases at 1 MS/s: clear, phi2, strobe and phi1 one cycle each, bias over the last three."""
    phases = {name: [(0.0, 0.0)] for name in model.PHASES}
    for index in range(count):
        start = iteration_start(index)
        model.pulse(phases["clear"], start, start + CYCLE)
        model.pulse(phases["phi2"], start + CYCLE, start + 2 * CYCLE)
        model.window(phases, start)
        model.pulse(phases["phi1"], start + 3 * CYCLE, start + 4 * CYCLE)
    return model.phase_sources(phases)


def loop_deck(header, netlist, count):
    stop = iteration_start(count - 1) + 4 * CYCLE + 10 * model.EDGE
    control = [
        "save xdut.x xdut.p1 xdut.vbrk vdda",
        f"tran 0.5n {stop:.6e} 0 5n",
        "let x = v(xdut.x)",
        "let p1 = v(xdut.p1)",
        "let vbrk = v(xdut.vbrk)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt x p1 vbrk vdda",
    ]
    return model.deck("megrim-fold running free at 1 MS/s, for the model's one-step prediction", header, netlist,
                      phase_sources(count), LOOP, control)


def prediction_errors(held, transfer):
    """x(n + 1) - F(x(n)) for each iteration after the settling ones."""
    held = np.asarray(held, dtype=float)
    if len(held) < SETTLING + 2:
        raise ModelError(f"{len(held)} held values leave no prediction after {SETTLING} settling iterations")
    kept = held[SETTLING:]
    return kept[1:] - transfer(kept[:-1])


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def predict_figures(directory, header, netlist):
    # the model's map from the block simulations
    model.simulate(directory, "dc", model.dc_deck(header, netlist))
    levels_path = os.path.join(directory, "levels.txt")
    values = model.read_values(levels_path, ["vbrk"])
    vbrk = model.number(levels_path, "vbrk", values["vbrk"])
    swept, _, _ = model.read_sweep(os.path.join(directory, "sweep.txt"))
    _, orbit_low, orbit_high = model.orbit_range(swept)
    residue_of, _ = model.loop_residue(directory, header, netlist, swept, vbrk, orbit_low, orbit_high)

    def f_alone(x):
        return np.interp(x, swept.x, swept.f)

    def transfer(x):
        return f_alone(x) + residue_of(x)

    # the free-running loop on transistors
    model.simulate(directory, "loop", loop_deck(header, netlist, ITERATIONS))
    held, _ = model.read_iterations(os.path.join(directory, "loop.txt"), ITERATIONS)
    errors = prediction_errors(held, transfer)
    period = dynamics.shortest_period(held[SETTLING:], window=len(held) - SETTLING, longest=8)
    return {
        "rms_mv": 1e3 * rms(errors),
        "max_mv": 1e3 * float(np.max(np.abs(errors))),
        "dc_rms_mv": 1e3 * rms(prediction_errors(held, f_alone)),
        "predictions": len(errors),
        "x_min_v": float(np.min(held[SETTLING:])),
        "x_max_v": float(np.max(held[SETTLING:])),
        "loop_period": period,
    }


def main():
    try:
        figures = predict_figures(*model.command_environment(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"], "predict"))
    except (ModelError, dynamics.DynamicsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
