"""The model of megrim-fold's map, built from this corner's or sample's block simulations.

    x(n + 1) = F(x(n) + e1(n)) + e2(n),    F(x) = f(x) + r(x)

f is the DC sweep of the loop core with both phases on. r is the residue of the held x(n + 1)
against f(x(n)) in short transients of the closed loop: charge injection of both gates, droop
of both holds and the buffer's settling error, lumped and fitted as a cubic in x (y is itself a
function of x along the map). e1 and e2 are the sampled noise of C1 and C2, the latter through
the buffer's gain, drawn with a fixed seed; their rms is taken from .noise, or from kT/C where
.noise reads below it (an estimate either way, since ngspice's transient is noiseless).
The bit of iteration n is x(n) above the slicer's trip point. The trip search runs megrim_fold as
the loop runs it, its phases through its own level shifters, with C2 forced in place of phase 1
to levels that the clear, the buffer and TG2 turn into x on C1 around vthr, and reads the
comparator's decision on each.

    lyapunov       = mean of ln |F'(x(n))| after 1000 discarded iterations
    ones_fraction  = share of x(n) above the trip point
    min_entropy    = -log2(p + 2.576 sqrt(p (1 - p) / (L - 1))), p the larger share of 0 and 1
                     (NIST SP 800-90B, most-common-value estimate)
    nist_min_entropy = H_original of NIST's non-IID assessment, ea_non_iid, on the same bits

In a mismatch sample (SIGNOFF_SEED set) the model prints the exponent and the noiseless period
without the trip search and the bits' figures, as only the exponent is judged there and the
orbit does not depend on the trip point.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from megrim import dynamics
from megrim.measure import MeasureError, crossings, print_figures, read_table, values_at

ITERATIONS = 1_000_000
SEED = 1
CONFIDENCE = 2.576
ONE_SYMBOL = "Symbol alphabet consists of 1 symbol. No entropy awarded"

SWEEP_STOP = 2.2
SWEEP_STEP = 0.001
NOISE_START = 1e3
NOISE_STOP = 1e11

PERIOD = 1e-6
CYCLE = 125e-9
EDGE = 1e-9
LEAD_IN = 0.5e-6
READ_AFTER_STROBE = 110e-9
RESIDUE_STARTS = 2
FREE_ITERATIONS = 4
RESIDUE_DEGREE = 3
TRIP_LEAD_STROBES = 2
TRIP_PASSES = ((0.003, 0.009), (0.0005, 0.002))
TRIP_MOVES = 14
# the buffer's transfer is taken on linearly beyond the map's rising branch, at most HOLD_REACH, with
# the slope of the branch's last HOLD_FIT of x
HOLD_REACH = 0.3
HOLD_FIT = 0.05
# a comparator strobed on its own trip can decide either way over a fraction of a mV
TRIP_BAND = 0.001

CIRCUIT = "benches/model_circuit.inc"
TRIP_CIRCUIT = "benches/model_trip_circuit.inc"
HOLD_NODES = {"c1": "xfb", "c2": "hold"}
PHASES = ("clear", "bias", "phi2", "strobe_control", "phi1")


class ModelError(Exception):
    pass


# decks

def deck(title, header, netlist, sources, circuit, control):
    return "\n".join([
        title,
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        *sources,
        "",
        f".include {os.path.abspath(circuit)}",
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def hold_capacitors(netlist, node):
    """ngspice names of the capacitors of fold_core on one of its nodes: the MIM units and the extracted wiring."""
    names = []
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = len(fields) > 1 and fields[1] == "fold_core"
            elif keyword == ".ends":
                inside = False
            elif inside and node in fields[1:3]:
                if keyword.startswith("x") and "cap_cmim" in fields:
                    names.append(f"@c.xcore.{keyword}.c1[capacitance]")
                elif keyword.startswith("c"):
                    names.append(f"@c.xcore.{keyword}[capacitance]")
    if not any(".c1[" in name for name in names):
        raise ModelError(f"{netlist}: fold_core has no cap_cmim on {node}")
    return names


def dc_deck(header, netlist):
    sources = [
        "* both phases and the bias held on, clear off, x driven",
        "vclear clear 0 0",
        "vbias bias 0 1",
        "vphi2 phi2 0 1",
        "vstrobe strobe_control 0 0",
        "vphi1 phi1 0 1",
        "vforce force 0 1",
        "vloop loop 0 0",
        "vlevel level 0 dc 0 ac 1",
    ]
    control = [
        "op",
        'set vbrk = "$&v(vbrk)"',
        'echo "vbrk = $vbrk" > levels.txt',
        'echo "vthr = $&v(vthr)" >> levels.txt',
    ]
    for hold, node in HOLD_NODES.items():
        control += [
            f"let {hold}_capacitance = " + " + ".join(hold_capacitors(netlist, node)),
            f'echo "{hold}_capacitance = $&{hold}_capacitance" >> levels.txt',
        ]
    control += [
        "",
        "* noise of each hold at x = vbrk",
        "* .noise runs ahead of the sweep's save, which would leave it no vectors to write",
        "alter vlevel dc = $vbrk",
    ]
    for hold, node in HOLD_NODES.items():
        probe = f"xcore.{node}" if node == "hold" else node
        control += [
            f"noise v({probe}) vlevel dec 10 {NOISE_START:g} {NOISE_STOP:g}",
            "let total = onoise_total",
            f'echo "{hold}_noise = $&total" >> levels.txt',
        ]
    control += [
        "",
        "* DC map",
        "set wr_singlescale",
        "set wr_vecnames",
        "save x xfb xcore.y vbrk",
        f"dc vlevel 0 {SWEEP_STOP:g} {SWEEP_STEP:g}",
        "let f = v(xfb)",
        "let y = v(xcore.y)",
        "wrdata sweep.txt x f y vbrk",
    ]
    return deck("megrim-fold model, DC map, break and hold noise", header, netlist, sources, CIRCUIT, control)


def schedule(starts):
    """A set iteration at each start level, each followed by free iterations of the closed loop."""
    plan = []
    for level in starts:
        plan += [("set", level)] + [("free", level)] * FREE_ITERATIONS
    return plan


def pulse(points, start, stop):
    points += [(start, 0.0), (start + EDGE, 1.0), (stop, 1.0), (stop + EDGE, 0.0)]


def waveform(points):
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"pwl({text})"


def iteration_start(index):
    return LEAD_IN + index * PERIOD


def lead_in_phases():
    """Every phase low, after a lead-in with both holds driven, so that the operating point has no floating node."""
    phases = {name: [(0.0, 0.0)] for name in PHASES}
    for name in ("bias", "phi2", "phi1"):
        phases[name] = [(0.0, 1.0), (LEAD_IN - 2 * CYCLE, 1.0), (LEAD_IN - 2 * CYCLE + EDGE, 0.0)]
    return phases


def window(phases, start):
    """The bias window of the iteration from start, cycles 1 to 3, with the strobe in cycle 2."""
    pulse(phases["bias"], start + CYCLE, start + 4 * CYCLE)
    pulse(phases["strobe_control"], start + 2 * CYCLE, start + 3 * CYCLE)


def phase_sources(phases):
    return [f"v{name.split('_')[0]} {name} 0 {waveform(points)}" for name, points in phases.items()]


def iteration_sources(plan):
    """Sequencer phases for the free iterations; a set iteration drives x in place of the clear and phase 2."""
    phases = lead_in_phases()
    force = [(0.0, 1.0)]
    level = [(0.0, plan[0][1])]

    for index, (kind, value) in enumerate(plan):
        start = iteration_start(index)
        if kind == "set":
            if index > 0:
                force += [(start, 0.0), (start + EDGE, 1.0)]
                change = start - 2 * CYCLE
                level += [(change, level[-1][1]), (change + EDGE, value)]
            force += [(start + 2 * CYCLE, 1.0), (start + 2 * CYCLE + EDGE, 0.0)]
        else:
            pulse(phases["clear"], start, start + CYCLE)
            pulse(phases["phi2"], start + CYCLE, start + 2 * CYCLE)
        window(phases, start)
        pulse(phases["phi1"], start + 3 * CYCLE, start + 4 * CYCLE)

    return phase_sources(phases) + [
        f"vforce force 0 {waveform(force)}",
        "vloop loop 0 1",
        f"vlevel level 0 {waveform(level)}",
    ]


def iteration_deck(header, netlist, plan):
    stop = iteration_start(len(plan) - 1) + 4 * CYCLE + 10 * EDGE
    control = [
        "save x p1 strobe q vbrk vdda",
        f"tran 0.5n {stop:.6e} 0 5n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata iterations.txt x p1 strobe q vbrk vdda",
    ]
    return deck("megrim-fold model, iterations of the loop from forced levels", header, netlist,
                iteration_sources(plan), CIRCUIT, control)


def trip_deck(header, netlist, name, holds):
    """One loop iteration for each level of C2, forced where phase 1 would sample y and released where
    TG1 would open, so that the clear and phase 2 set x on C1 from the buffer and TG2 releases it, as in
    the loop, and x floats on C1 over the decision.

    megrim_fold runs as in the loop, its phases through its own level shifters on the loop's timing
    at 1 MS/s, so that the comparator's kick and the replica's threshold act on the trip as the loop
    has them. The first strobes, at the first level, only bring vbrk and vthr to their periodic
    state and are not read. Both holds are driven in the lead-in, as in the iteration deck."""
    phases = lead_in_phases()
    shown = [holds[0]] * TRIP_LEAD_STROBES + list(holds)
    force, level = [(0.0, 1.0)], [(0.0, shown[0])]
    for index, value in enumerate(shown):
        start = iteration_start(index)
        if index > 0:
            change = start - CYCLE - EDGE
            level += [(change - EDGE, level[-1][1]), (change, value)]
            force += [(start - CYCLE, 0.0), (start - CYCLE + EDGE, 1.0)]
        force += [(start, 1.0), (start + EDGE, 0.0)]
        pulse(phases["clear"], start, start + CYCLE)
        pulse(phases["phi2"], start + CYCLE, start + 2 * CYCLE)
        window(phases, start)
    sources = phase_sources(phases) + [
        f"vforce force 0 {waveform(force)}",
        f"vlevel level 0 {waveform(level)}",
    ]
    stop = iteration_start(len(shown) - 1) + 4 * CYCLE + 10 * EDGE
    control = [
        "save xdut.x xdut.strobe xdut.q vdda",
        f"tran 0.5n {stop:.6e} 0 5n",
        "let x = v(xdut.x)",
        "let strobe = v(xdut.strobe)",
        "let q = v(xdut.q)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt x strobe q vdda",
    ]
    return deck("megrim-fold model, trip search of the slicer against the replica's threshold", header, netlist,
                sources, TRIP_CIRCUIT, control)


def simulate(directory, name, text):
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(directory, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ModelError(f"ngspice ended with code {done.returncode} on {path} (see {name}.log)")


# reading

def read_values(path, names):
    """Lines of 'name = value', kept as text so that a noise figure of nan can be reported as such."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 3 and fields[1] == "=":
                    values[fields[0]] = fields[2]
                elif fields:
                    raise ModelError(f"{path}: line is not 'name = value': '{line.strip()}'")
    except FileNotFoundError:
        raise ModelError(f"{path}: missing file, so the DC deck stopped early") from None
    for name in names:
        if name not in values:
            raise ModelError(f"{path}: no line for '{name}'")
    return values


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ModelError(f"{path}: '{name}' is '{text}', not a number")
    return value


def read_sweep(path):
    try:
        table = read_table(path, ["v-sweep", "x", "f", "y", "vbrk"], min_rows=3)
        swept = dynamics.SweptMap(table["x"], table["f"])
    except (MeasureError, dynamics.DynamicsError) as error:
        raise ModelError(f"{path}: {error}") from None
    rows = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
    level = table["v-sweep"]
    if len(level) != rows or abs(level[0]) > SWEEP_STEP / 2 or abs(level[-1] - SWEEP_STOP) > SWEEP_STEP / 2:
        raise ModelError(f"{path}: the sweep holds {len(level)} levels from {level[0]:.4g} to {level[-1]:.4g} V, "
                         f"where the DC deck sweeps {rows} from 0 to {SWEEP_STOP:g} V, so it is cut short")
    return swept, table["y"], table["vbrk"]


# pieces

def orbit_range(swept):
    """The peak c and the interval from f(f(c)) to f(c) that a chaotic orbit stays in."""
    top = int(np.argmax(swept.f))
    peak_x, peak_f = float(swept.x[top]), float(swept.f[top])
    return peak_x, float(np.interp(peak_f, swept.x, swept.f)), peak_f


def buffer_gain(swept, y, low, high):
    inside = (swept.x >= low) & (swept.x <= high)
    return float(np.polyfit(y[inside], swept.f[inside], 1)[0])


def hold_noise(hold, noise_text, capacitance, temperature):
    """rms noise of a hold from .noise, or kT/C of its capacitance when .noise reads below it or gives no number."""
    ktc = dynamics.hold_noise_rms(temperature, [capacitance])
    try:
        noise = float(noise_text)
    except ValueError:
        noise = math.nan
    if math.isfinite(noise) and noise >= ktc:
        return noise, None
    note = (f"note: .noise gave {noise_text} V rms on {hold.upper()}, under kT/C of its {capacitance * 1e12:.3f} pF "
            f"({ktc * 1e6:.1f} uV), as a fully-on switch's negative thermal noise can make it; kT/C is taken")
    return ktc, note


def trip_outside(decisions):
    """+1 when the decision at the top level is high (the trip lies above the levels), -1 when the one at
    the bottom level is low, else 0.

    A comparator strobed near its trip can decide either way, so an end decision on the wrong side
    places the trip beyond that end even where the decisions inside are mixed."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions[-1] and not decisions[0]:
        raise ModelError("the decisions are low at the bottom level and high at the top one")
    if decisions[-1]:
        return 1
    if not decisions[0]:
        return -1
    return 0


def trip_point(levels, decisions):
    """Middle of the band of forced levels over which the decision changes, the decision being high below it.

    The band runs from the midpoint of the first change to that of the last, and may hold mixed
    decisions where it is at most TRIP_BAND wide."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if np.any(np.diff(levels) <= 0):
        raise ModelError("the trip levels do not increase")
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    shown = " ".join(f"{level:.4f}:{int(decision)}" for level, decision in zip(levels, decisions))
    if not decisions[0] or decisions[-1]:
        raise ModelError(f"the decisions are not high below one trip and low above it ({shown})")
    low = (levels[changes[0]] + levels[changes[0] + 1]) / 2
    high = (levels[changes[-1]] + levels[changes[-1] + 1]) / 2
    if high - low > TRIP_BAND:
        raise ModelError(f"the decisions are not high below one trip and low above it ({shown})")
    return float((low + high) / 2)


def fit_residue(x, residue, degree=RESIDUE_DEGREE):
    """Least-squares polynomial r(x), held at its end values outside the fitted span."""
    x = np.asarray(x, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if len(x) <= degree + 1:
        raise ModelError(f"{len(x)} residue points cannot fit a polynomial of degree {degree} with a check")
    coefficients = np.polyfit(x, residue, degree)
    low, high = float(np.min(x)), float(np.max(x))

    def residue_of(values):
        return np.polyval(coefficients, np.clip(values, low, high))

    misfit = float(np.sqrt(np.mean((residue_of(x) - residue) ** 2)))
    return residue_of, misfit


# iteration

def iterate(model, start, count, input_rms, output_rms, seed=SEED):
    """x(0) = start, x(n + 1) = F(x(n) + e1(n)) + e2(n), with F = f + r tabulated and e1, e2 seeded normal."""
    return model.orbit(start, count, input_rms, seed, output_rms=output_rms)


def most_common_value(bits):
    """NIST SP 800-90B most-common-value estimate, bits of min-entropy per bit."""
    bits = np.asarray(bits)
    length = len(bits)
    if length < 2:
        raise ModelError(f"{length} bits are too few for a most-common-value estimate")
    ones = int(np.count_nonzero(bits))
    p = max(ones, length - ones) / length
    upper = min(1.0, p + CONFIDENCE * math.sqrt(p * (1 - p) / (length - 1)))
    return -math.log2(upper)


def parse_assessment(text):
    found = re.findall(r"^H_original:\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"ea_non_iid printed {len(found)} lines of 'H_original: value', one expected")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not 0 <= value <= 1:
        raise ModelError(f"ea_non_iid printed H_original: {found[0]}, not an estimate between 0 and 1")
    return value


def assess(directory, bits):
    """NIST's non-IID assessment of the bits, one bit per byte, as ea_non_iid's H_original."""
    if shutil.which("ea_non_iid") is None:
        raise ModelError("ea_non_iid is not installed (Debian package sp800-90b-entropy-assessment)")
    np.asarray(bits, dtype=np.uint8).tofile(os.path.join(directory, "bits.bin"))
    done = subprocess.run(["ea_non_iid", "bits.bin", "1"], cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, "ea_non_iid.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if ONE_SYMBOL in done.stdout + done.stderr and len(np.unique(bits)) == 1:
        # the tool's own verdict on a constant record, which it reports with an exit code of 255
        return 0.0
    if done.returncode != 0:
        raise ModelError(f"ea_non_iid ended with code {done.returncode} (see ea_non_iid.log)")
    return parse_assessment(done.stdout)


# the forced iterations

def read_iterations(path, count):
    """x where TG1 opens in each iteration after the lead-in, and vbrk at the start."""
    table = read_table(path, ["time", "x", "p1", "vbrk", "vdda"])
    time = table["time"]
    try:
        opens = crossings(time, table["p1"] - table["vdda"] / 2, 0.0, "falling")
        opens = opens[opens > LEAD_IN]
        if len(opens) != count:
            raise MeasureError(f"{len(opens)} openings of TG1, {count} expected")
        held = values_at(time, table["x"], opens)
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None
    return held, float(table["vbrk"][0])


def residues(plan, held, swept):
    """x(n) and x(n + 1) - f(x(n)) for every free iteration, x being read where TG1 opens."""
    points, errors = [], []
    for index, (kind, _) in enumerate(plan):
        if kind == "free":
            points.append(held[index - 1])
            errors.append(held[index] - float(np.interp(held[index - 1], swept.x, swept.f)))
    return np.array(points), np.array(errors)


def read_decisions(path, count):
    """x just ahead of each read strobe and the decision after it; the lead-in strobes are left out."""
    table = read_table(path, ["time", "x", "strobe", "q", "vdda"])
    time = table["time"]
    try:
        strobes = crossings(time, table["strobe"] - table["vdda"] / 2, 0.0, "rising")
        if len(strobes) != count + TRIP_LEAD_STROBES:
            raise MeasureError(f"{len(strobes)} strobes, {count + TRIP_LEAD_STROBES} expected")
        strobes = strobes[TRIP_LEAD_STROBES:]
        sliced = values_at(time, table["x"], strobes - EDGE)
        decisions = values_at(time, table["q"] / table["vdda"], strobes + READ_AFTER_STROBE) > 0.5
        return sliced, decisions
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def loop_residue(directory, header, netlist, swept, vbrk, orbit_low, orbit_high):
    """r(x), the held x(n + 1) less f(x(n)), fitted over the orbit from iterations of the closed loop."""
    plan = schedule(np.linspace(orbit_low, orbit_high, RESIDUE_STARTS + 2)[1:-1])
    simulate(directory, "iterations", iteration_deck(header, netlist, plan))
    iterations_path = os.path.join(directory, "iterations.txt")
    held, first_vbrk = read_iterations(iterations_path, len(plan))
    if abs(first_vbrk - vbrk) > 5e-5:
        raise ModelError(f"{iterations_path}: vbrk starts at {first_vbrk:.6f} V against {vbrk:.6f} V in the DC deck, "
                         "so the two decks did not simulate one sample")
    points, errors = residues(plan, held, swept)
    return fit_residue(points, errors)


# the command

def trip_in_window(run_pass, centre, step, reach, name, moves=TRIP_MOVES):
    """The trip point from one pass of levels step apart, within reach of centre.

    run_pass(label, levels) strobes the slicer on the levels and returns x at each strobe, the
    decisions and the record's path. Where the decision at an end of the window lies on the wrong side
    (trip_outside), the window moves by its own span towards the trip, at most moves times, because the
    trip can shift by more than a finer pass's reach from one deck to the next. Each window starts on the last level of the one before,
    so that a trip between the two cannot escape both."""
    for move in range(moves + 1):
        label = name if move == 0 else f"{name}_move{move}"
        levels = centre + np.arange(-reach, reach + step / 2, step)
        sliced, decisions, path = run_pass(label, levels)
        try:
            side = trip_outside(decisions)
            if side == 0:
                return trip_point(sliced, decisions)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None
        centre += side * 2 * reach
    raise ModelError(f"{name}: the trip point lies more than {1e3 * (moves + 1) * 2 * reach:.0f} mV "
                     f"from where the pass started")


def hold_for_x(swept, y, reach=HOLD_REACH):
    """The level of C2 that the buffer turns into each x on C1: f against y along the DC sweep's rising
    branch, up to the peak, inverted, and beyond the branch's ends at most reach on along the slope
    of its last HOLD_FIT of x, since C2 can be forced where the map's y never goes."""
    top = int(np.argmax(swept.f))
    made = np.asarray(swept.f[:top + 1], dtype=float)
    held = np.asarray(y[:top + 1], dtype=float)
    rising = np.concatenate([[True], made[1:] > np.maximum.accumulate(made)[:-1]])
    made, held = made[rising], held[rising]
    if len(made) < 3 or np.any(np.diff(held) <= 0):
        raise ModelError("the buffer's output does not rise with its input along the DC sweep's rising branch")
    low_end = made <= made[0] + HOLD_FIT
    high_end = made >= made[-1] - HOLD_FIT
    low_gain = np.polyfit(held[low_end], made[low_end], 1)[0] if np.count_nonzero(low_end) > 1 else 0.0
    high_gain = np.polyfit(held[high_end], made[high_end], 1)[0] if np.count_nonzero(high_end) > 1 else 0.0
    if not (low_gain > 0 and high_gain > 0):
        raise ModelError("the buffer's gain at an end of the DC sweep's rising branch is not positive")

    def hold_of(levels):
        levels = np.asarray(levels, dtype=float)
        if np.min(levels) < made[0] - reach or np.max(levels) > made[-1] + reach:
            raise ModelError(f"x from {np.min(levels):.4f} to {np.max(levels):.4f} V lies more than "
                             f"{1e3 * reach:.0f} mV beyond the buffer's {made[0]:.4f} to {made[-1]:.4f} V "
                             "along the DC sweep's rising branch")
        inside = np.interp(levels, made, held)
        below = held[0] + (levels - made[0]) / low_gain
        above = held[-1] + (levels - made[-1]) / high_gain
        return np.where(levels < made[0], below, np.where(levels > made[-1], above, inside))

    return hold_of


def trip_search(directory, header, netlist, vthr, hold_of):
    """The slicer's trip point against the replica's DC threshold, in the passes of TRIP_PASSES, each finer than the last.

    A pass's levels are levels of x, which hold_of turns into the levels of C2 that the deck forces;
    the trip is read from x on C1 at each strobe. x on C1 lies a few mV from the buffer's DC output,
    after the buffer's settling and TG2's charge, so each deck asks for its levels less the median
    offset that the deck before it read."""
    offset = 0.0

    def run_pass(label, levels):
        nonlocal offset
        asked = np.asarray(levels, dtype=float) - offset
        simulate(directory, label, trip_deck(header, netlist, label, hold_of(asked)))
        path = os.path.join(directory, f"{label}.txt")
        sliced, decisions = read_decisions(path, len(levels))
        offset = float(np.median(sliced - asked))
        return sliced, decisions, path

    trip = vthr
    for number_of_pass, (step, reach) in enumerate(TRIP_PASSES, start=1):
        trip = trip_in_window(run_pass, trip, step, reach, f"trip{number_of_pass}")
    return trip


def bit_figures(directory, header, netlist, orbit, vbrk, vthr, hold_of):
    """The slicer's trip point and the bits of the orbit against it."""
    trip = trip_search(directory, header, netlist, vthr, hold_of)
    bits = dynamics.settled(orbit, dynamics.DISCARDED) > trip
    return {
        "trip_v": trip,
        "trip_minus_vbrk_mv": 1e3 * (trip - vbrk),
        "trip_minus_vthr_mv": 1e3 * (trip - vthr),
        "ones_fraction": dynamics.ones_fraction(orbit, trip),
        "min_entropy": most_common_value(bits),
        "nist_min_entropy": assess(directory, bits),
    }


def model_figures(directory, header, netlist, temperature, bits_figures=True):
    figures = {}
    notes = []

    # DC map, break and hold noise
    simulate(directory, "dc", dc_deck(header, netlist))
    levels_path = os.path.join(directory, "levels.txt")
    values = read_values(levels_path, ["vbrk", "vthr", "c1_capacitance", "c2_capacitance", "c1_noise", "c2_noise"])
    vbrk = number(levels_path, "vbrk", values["vbrk"])
    vthr = number(levels_path, "vthr", values["vthr"])
    sweep_path = os.path.join(directory, "sweep.txt")
    swept, y, swept_vbrk = read_sweep(sweep_path)
    if np.ptp(swept_vbrk) > 1e-4:
        raise ModelError(f"{sweep_path}: vbrk moves by {np.ptp(swept_vbrk) * 1e3:.3g} mV along the sweep, where it should hold")
    peak_x, orbit_low, orbit_high = orbit_range(swept)
    figures["vbrk_v"] = vbrk
    figures["vthr_v"] = vthr
    figures["vthr_minus_vbrk_mv"] = 1e3 * (vthr - vbrk)

    noise = {}
    for hold in HOLD_NODES:
        capacitance = number(levels_path, f"{hold}_capacitance", values[f"{hold}_capacitance"])
        noise[hold], note = hold_noise(hold, values[f"{hold}_noise"], capacitance, temperature)
        if note:
            notes.append(note)
        figures[f"{hold}_capacitance_pf"] = 1e12 * capacitance
        figures[f"{hold}_ktc_uv"] = 1e6 * dynamics.hold_noise_rms(temperature, [capacitance])
        figures[f"{hold}_noise_estimate_uv"] = 1e6 * noise[hold]

    # residue of the held x against f, from iterations of the loop
    residue_of, misfit = loop_residue(directory, header, netlist, swept, vbrk, orbit_low, orbit_high)
    span = np.linspace(orbit_low, orbit_high, 200)
    figures["residue_min_mv"] = 1e3 * float(np.min(residue_of(span)))
    figures["residue_max_mv"] = 1e3 * float(np.max(residue_of(span)))
    figures["residue_fit_rms_mv"] = 1e3 * misfit

    # x(n + 1) = f(x(n) + e1) + r(x(n)) + e2
    model = dynamics.SweptMap(swept.x, swept.f + residue_of(swept.x))
    gain = buffer_gain(swept, y, orbit_low, orbit_high)
    start = peak_x - 0.1
    orbit = iterate(model, start, ITERATIONS + dynamics.DISCARDED, noise["c1"], gain * noise["c2"])
    noiseless = iterate(model, start, 4 * dynamics.PERIOD_WINDOW + dynamics.DISCARDED, 0.0, 0.0)
    figures["buffer_gain"] = gain
    figures["lyapunov"] = dynamics.lyapunov(model, orbit)
    figures["noiseless_period"] = dynamics.shortest_period(noiseless)
    if bits_figures:
        figures.update(bit_figures(directory, header, netlist, orbit, vbrk, vthr, hold_for_x(swept, y)))
    return figures, notes


def command_environment(names, subject):
    """The values of signoff's variables for a command bench, in the order named."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}; {subject} runs as a signoff command bench")
    return [os.environ[name] for name in names]


def main():
    try:
        directory, header, netlist, temperature = command_environment(
            ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"], "the model")
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        figures, notes = model_figures(directory, header, netlist, float(temperature), bits_figures=not sample)
        if sample:
            notes.append("note: a mismatch sample, judged on its exponent alone; the trip search and the bits' "
                         "figures run at the corners")
    except (ModelError, dynamics.DynamicsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
