import argparse
import os
import sys
import warnings

import numpy as np

from megrim import dynamics

STEEP_SLOPE = -2.0
SLOPE_GUARD = 0.050
PERIOD_TOLERANCE = 0.005
PERIOD_WINDOW = 30
LONGEST_PERIOD = 20
NO_PERIOD = 60
DEFAULT_ITERATIONS = 60
FLAT_SLOPE = 0.5
FOLD_REACH = 0.45
IMAGE_REACH = 0.050
CHORD = 0.010
MAP_ITERATIONS = 1_000_000
MAP_SEED = 1
HOLD_CAPACITANCES = (1.5e-12, 0.25e-12)


class MeasureError(Exception):
    pass


# reading

def read_lines(path, header_only=False):
    """Numbered, split, non-blank lines of a text file."""
    lines = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if fields:
                    lines.append((number, fields))
                    if header_only:
                        break
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    return lines


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if np.isfinite(value) else None


def check_rows(path, header, rows):
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        for name, text in zip(header, fields):
            if parse_number(text) is None:
                raise MeasureError(f"{path}: line {number}, column '{name}': '{text}' is not a number")
    return np.array([[parse_number(text) for text in fields] for _, fields in rows]).reshape(
        len(rows), len(header))


def read_table(path, columns, min_rows=2):
    """Columns of a wrdata file by name, the first column being a strictly increasing scale."""
    lines = read_lines(path, header_only=True)
    header_number, header = lines[0]

    for column in columns:
        if header.count(column) != 1:
            found = "no" if column not in header else "a repeated"
            raise MeasureError(f"{path}: {found} column '{column}' in header '{' '.join(header)}'")

    # numpy's parser is fast but its messages give no line, so any failure is parsed again
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=header_number, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        data = check_rows(path, header, read_lines(path)[1:])

    if len(data) < min_rows:
        raise MeasureError(f"{path}: {len(data)} data rows, at least {min_rows} needed")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}: scale '{header[0]}' does not increase at data row {row + 1} "
            f"({data[row - 1, 0]:.8g} then {data[row, 0]:.8g})")

    return {column: data[:, header.index(column)] for column in columns}


def read_levels(path, names):
    """Lines of the form 'name = value'."""
    levels = {}
    for number, fields in read_lines(path):
        value = parse_number(fields[2]) if len(fields) == 3 and fields[1] == "=" else None
        if value is None:
            raise MeasureError(f"{path}: line {number} is not 'name = value': '{' '.join(fields)}'")
        levels[fields[0]] = value
    for name in names:
        if name not in levels:
            raise MeasureError(f"{path}: no line for '{name}'")
    return levels


# signals

def crossings(time, signal, level, direction):
    """Interpolated times at which signal crosses level, rising or falling."""
    before, after = signal[:-1], signal[1:]
    if direction == "rising":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif direction == "falling":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"direction must be rising or falling, not {direction}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def values_at(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError(f"instants outside the record {time[0]:g} to {time[-1]:g}")
    return np.interp(instants, time, signal)


def pulse_middles(time, signal, level):
    """Middle of every complete high pulse of signal."""
    rises = crossings(time, signal, level, "rising")
    falls = crossings(time, signal, level, "falling")
    following = np.searchsorted(falls, rises, side="right")
    complete = following < len(falls)
    return (rises[complete] + falls[following[complete]]) / 2


def one_per_iteration(events, bounds, what):
    """The single event inside each interval [bounds[n], bounds[n + 1])."""
    first = np.searchsorted(events, bounds[:-1], side="left")
    last = np.searchsorted(events, bounds[1:], side="left")
    for iteration, count in enumerate(last - first):
        if count != 1:
            raise MeasureError(f"iteration {iteration} has {count} {what}, expected 1")
    return events[first]


def changes(time, signal, starts, ends):
    return values_at(time, signal, ends) - values_at(time, signal, starts)


def lead_times(gate_falls, switch_falls):
    """Time from each gate turn-off to the switch turn-off nearest to it."""
    # the nearest switch edge is taken, not the next one, so that a switch turning off
    # before its gate shows as a negative lead instead of a lead of a whole iteration
    if len(switch_falls) == 0:
        raise MeasureError("the switch gate never turns off")
    distance = switch_falls[np.newaxis, :] - np.asarray(gate_falls)[:, np.newaxis]
    nearest = np.argmin(np.abs(distance), axis=1)
    return distance[np.arange(len(nearest)), nearest]


# map figures

def require_increasing(x, name):
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} does not increase along the sweep")


def interpolate(x, f, value):
    if value < x[0] or value > x[-1]:
        raise MeasureError(f"x = {value:.6g} V lies outside the sweep {x[0]:.6g} to {x[-1]:.6g} V")
    return float(np.interp(value, x, f))


def fold_span(x, f):
    """Longest contiguous span of x over which df/dx <= -2.0, in V."""
    steep = np.diff(f) / np.diff(x) <= STEEP_SLOPE
    edges = np.diff(np.concatenate(([0], steep.astype(int), [0])))
    starts = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0]
    if len(starts) == 0:
        return 0.0
    return float(np.max(x[ends] - x[starts]))


def mean_slope(x, f, start, end):
    if end <= start:
        raise MeasureError(f"empty slope interval {start:.6g} to {end:.6g} V")
    return (interpolate(x, f, end) - interpolate(x, f, start)) / (end - start)


def smallest_between(x, values, low, high):
    inside = (x >= low) & (x <= high)
    if not np.any(inside):
        raise MeasureError(f"no sweep point between {low:.6g} and {high:.6g} V")
    return float(np.min(values[inside]))


def flat_top(x, f, top):
    """Edges of the x range around the peak over which |df/dx| stays under 0.5, in V."""
    flat = np.abs(np.diff(f) / np.diff(x)) < FLAT_SLOPE
    left = right = min(top, len(flat) - 1)
    if not flat[left]:
        return float(x[top]), float(x[top])
    while left > 0 and flat[left - 1]:
        left -= 1
    while right < len(flat) - 1 and flat[right + 1]:
        right += 1
    return float(x[left]), float(x[right + 1])


def steep_onset(x, f, top):
    """First x past the peak where the map falls at -2 or steeper, the end of the rounded top's shoulder."""
    steep = np.nonzero(np.diff(f[top:]) / np.diff(x[top:]) <= STEEP_SLOPE)[0]
    if len(steep) == 0:
        raise MeasureError("the map never falls at -2 or steeper past its peak")
    return float(x[top + steep[0]])


def shallowest_fall(x, f, start, end):
    """Largest slope over 10 mV chords from start to end, the shallowest part of the falling branch."""
    chords = np.arange(start, end - CHORD + 1e-12, CHORD / 2)
    if len(chords) == 0:
        raise MeasureError(f"no 10 mV chord fits between {start:.6g} and {end:.6g} V")
    return max(mean_slope(x, f, low, low + CHORD) for low in chords)


def map_figures(x, f, y, margins):
    """Shape of the DC map; margins holds each probed device's saturation margin along the sweep, in V."""
    require_increasing(x, "x")
    top = int(np.argmax(f))
    peak_x, peak_f = float(x[top]), float(f[top])
    orbit_low = interpolate(x, f, peak_f)
    floor = float(np.min(f))
    below = x < peak_x
    if not np.any(below):
        raise MeasureError(f"the peak lies at the start of the sweep, {peak_x:.6g} V")
    top_left, top_right = flat_top(x, f, top)
    top_width = top_right - top_left
    rise = mean_slope(x, f, orbit_low, peak_x - SLOPE_GUARD)
    fall = mean_slope(x, f, peak_x + SLOPE_GUARD, peak_f)
    image_end = min(peak_f + IMAGE_REACH, float(x[-1]))
    third = interpolate(x, f, orbit_low)
    figures = {
        "fold_span_mv": 1e3 * fold_span(x, f),
        "peak_x_v": peak_x,
        "peak_f_v": peak_f,
        "peak_height_mv": 1e3 * (peak_f - peak_x),
        "orbit_low_v": orbit_low,
        "floor_v": floor,
        "orbit_margin_mv": 1e3 * (orbit_low - floor),
        "peak_y_v": float(y[top]),
    }
    for name, margin in margins.items():
        figures[f"{name}_margin_min_mv"] = 1e3 * smallest_between(x, margin, orbit_low, peak_f)
    figures.update({
        "rise_slope": rise,
        "fall_slope_orbit": fall,
        "fold_product": rise * (-fall - 1),
        "fall_slope_worst": shallowest_fall(x, f, peak_x + SLOPE_GUARD, peak_x + FOLD_REACH),
        "fall_slope_image": shallowest_fall(x, f, steep_onset(x, f, top), image_end),
        "rise_margin_min_mv": 1e3 * float(np.min(f[below] - x[below])),
        "top_width_mv": 1e3 * top_width,
        "third_below_peak_mv": 1e3 * (peak_x - third),
        "third_below_peak_widths": (peak_x - third) / max(top_width, float(np.max(np.diff(x)))),
    })
    return figures


def chaos_figures(x, f, threshold, noise_rms, iterations=MAP_ITERATIONS, seed=MAP_SEED, slicer_threshold=None):
    """The DC map iterated with seeded hold noise, against the break, against the peak and,
    when given, against the slicer's threshold."""
    swept = dynamics.SweptMap(x, f)
    peak_x = float(x[int(np.argmax(f))])
    orbit = swept.orbit(peak_x - 0.1, iterations, noise_rms, seed)
    noiseless = swept.orbit(peak_x - 0.1, 4 * dynamics.PERIOD_WINDOW + dynamics.DISCARDED)
    figures = {
        "lyapunov": dynamics.lyapunov(swept, orbit),
        "ones_fraction": dynamics.ones_fraction(orbit, threshold),
        "ones_fraction_peak": dynamics.ones_fraction(orbit, peak_x),
        "noiseless_period": dynamics.shortest_period(noiseless),
        "noise_estimate_uv": 1e6 * noise_rms,
    }
    if slicer_threshold is not None:
        figures["ones_fraction_vthr"] = dynamics.ones_fraction(orbit, slicer_threshold)
    return figures


def constant_column(values, name, tolerance=1e-4):
    if np.ptp(values) > tolerance:
        raise MeasureError(f"{name} moves by {np.ptp(values):.3g} V along the sweep, where it should hold")
    return float(np.mean(values))


def measure_map(directory, temperature):
    path = os.path.join(directory, "map.txt")
    supply_path = os.path.join(directory, "map_supply.txt")
    table = read_table(path, ["v-sweep", "x", "f", "y", "m3_vsd", "m3_vsd_sat", "m1_vds", "m1_vds_sat", "m5_vds",
                              "m5_vds_sat", "vbrk", "vdda", "vthr"])
    supply = read_table(supply_path, ["v-sweep", "x", "f", "vdda"])
    margins = {device: table[f"{device}_{drop}"] - table[f"{device}_{drop}_sat"]
               for device, drop in (("m1", "vds"), ("m3", "vsd"), ("m5", "vds"))}
    try:
        figures = map_figures(table["x"], table["f"], table["y"], margins)
        vbrk = constant_column(table["vbrk"], "vbrk")
        vthr = constant_column(table["vthr"], "vthr")
        noise = dynamics.hold_noise_rms(temperature, HOLD_CAPACITANCES)
        figures.update(chaos_figures(table["x"], table["f"], vbrk, noise, slicer_threshold=vthr))
    except (MeasureError, dynamics.DynamicsError) as error:
        raise MeasureError(f"{path}: {error}") from None
    try:
        require_increasing(supply["x"], "x")
        step = constant_column(supply["vdda"], "vdda") - constant_column(table["vdda"], "vdda")
        if not step > 0:
            raise MeasureError(f"vdda is not raised against {path}")
        high_peak = float(np.max(supply["f"]))
    except MeasureError as error:
        raise MeasureError(f"{supply_path}: {error}") from None
    figures["vbrk_v"] = vbrk
    figures["vbrk_minus_peak_mv"] = 1e3 * (vbrk - figures["peak_x_v"])
    figures["vthr_minus_vbrk_mv"] = 1e3 * (vthr - vbrk)
    figures["peak_per_vdda"] = (high_peak - figures["peak_f_v"]) / step
    return figures


# loop figures

def map_values(sweep_x, sweep_f, samples):
    return np.array([interpolate(sweep_x, sweep_f, value) for value in samples])


def track_errors(samples, sweep_x, sweep_f):
    """x(n + 1) - f(x(n)) for every n."""
    return samples[1:] - map_values(sweep_x, sweep_f, samples[:-1])


def shortest_period(samples):
    """Shortest p for which the last iterations repeat within 5 mV, or 60 when none does."""
    window = np.asarray(samples[-PERIOD_WINDOW:])
    for period in range(1, min(LONGEST_PERIOD, len(window) - 1) + 1):
        if np.all(np.abs(window[period:] - window[:-period]) < PERIOD_TOLERANCE):
            return period
    return NO_PERIOD


def sample_bits(time, bit, instants, threshold):
    return (values_at(time, bit, instants) > threshold).astype(int)


def count_bits(bits):
    ones = int(np.sum(bits))
    return ones, len(bits) - ones


def loop_figures(table, sweep_x, sweep_f, vdd, vcore, iterations):
    time = table["time"]
    gate = vdd / 2

    # iterations start where TG1 opens
    p1_falls = crossings(time, table["p1"], gate, "falling")
    if len(p1_falls) < iterations:
        raise MeasureError(
            f"{len(p1_falls)} falling crossings of p1, {iterations} iterations needed")
    starts = p1_falls[:iterations]
    end = p1_falls[iterations] if len(p1_falls) > iterations else time[-1]
    bounds = np.append(starts, end)

    samples = values_at(time, table["x"], starts)
    errors = track_errors(samples, sweep_x, sweep_f)

    # bits
    middles = pulse_middles(time, table["bit_valid"], vcore / 2)
    middles = one_per_iteration(middles, bounds, "bit_valid pulses")
    bits = sample_bits(time, table["bit"], middles, vcore / 2)
    ones, zeros = count_bits(bits)

    # floating holds
    p2_falls = crossings(time, table["p2"], gate, "falling")
    p2_falls = one_per_iteration(p2_falls, bounds, "falling crossings of p2")
    c2_float = changes(time, table["c2"], starts, p2_falls)
    c1_float = changes(time, table["x"], p2_falls[:-1], starts[1:])

    # switch order
    tg1_leads = lead_times(starts, crossings(time, table["p1sw"], gate, "falling"))
    # the comparator's tail kicks C1 as its clock rises, which TG2 must have opened before
    tg2_leads = lead_times(p2_falls, crossings(time, table["strobe"], gate, "rising"))
    m3_off = crossings(time, table["m3_drive"], np.max(table["m3_drive"]) / 2, "falling")
    vfold_leads = lead_times(starts, m3_off)

    figures = {
        "track_mv": 1e3 * float(np.max(np.abs(errors))),
        "min_period": shortest_period(samples),
        "bit_period": shortest_period(bits),
        "ones": ones,
        "zeros": zeros,
        "c1_float_max_mv": 1e3 * float(np.max(np.abs(c1_float))),
        "c2_float_max_mv": 1e3 * float(np.max(np.abs(c2_float))),
        "tg1_lead_min_ns": 1e9 * float(np.min(tg1_leads)),
        "tg2_lead_min_ns": 1e9 * float(np.min(tg2_leads)),
        "vfold_lead_min_ns": 1e9 * float(np.min(vfold_leads)),
    }
    rows = {
        "x_n": samples,
        "f_of_x_n_prev": np.concatenate(([np.nan], map_values(sweep_x, sweep_f, samples[:-1]))),
        "error_mv": np.concatenate(([np.nan], 1e3 * errors)),
        "bit": bits,
        "c1_float_mv": np.concatenate(([np.nan], 1e3 * c1_float)),
        "c2_float_mv": 1e3 * c2_float,
        "tg1_lead_ns": 1e9 * tg1_leads,
        "tg2_lead_ns": 1e9 * tg2_leads,
        "vfold_lead_ns": 1e9 * vfold_leads,
    }
    return figures, rows


def write_iterations(path, rows):
    lines = [" ".join(f"{name:>15}" for name in ["n", *rows])]
    for n in range(len(rows["x_n"])):
        values = [f"{rows[name][n]:>15}" if name == "bit" else f"{rows[name][n]:15.8e}" for name in rows]
        lines.append(f"{n:>15} " + " ".join(values))
    write_lines(path, lines)


def write_lines(path, lines):
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"{path}: cannot be written ({error.strerror})") from None


def since(table, start):
    """The rows from start on, so that power-up glitches before the reset release are not taken as iterations."""
    keep = table["time"] >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the record ends before {start:g} s")
    return {name: values[keep] for name, values in table.items()}


def measure_loop(directory, iterations, start=0.0):
    path = os.path.join(directory, "loop.txt")
    sweep_path = os.path.join(directory, "sweep.txt")
    levels = read_levels(os.path.join(directory, "levels.txt"), ["vdd", "vcore"])
    sweep = read_table(sweep_path, ["v-sweep", "x", "f"])
    try:
        require_increasing(sweep["x"], "x")
    except MeasureError as error:
        raise MeasureError(f"{sweep_path}: {error}") from None
    table = read_table(
        path, ["time", "x", "c2", "p1", "p1sw", "p2", "strobe", "m3_drive", "bit", "bit_valid"])
    try:
        table = since(table, start)
        figures, rows = loop_figures(
            table, sweep["x"], sweep["f"], levels["vdd"], levels["vcore"], iterations)
    except MeasureError as error:
        raise MeasureError(f"{path} against {sweep_path}: {error}") from None
    write_iterations(os.path.join(directory, "iterations.txt"), rows)
    return figures, rows


def escape_iteration(samples, breaks):
    """1-based index of the first x(n) above the break, or one past the record when there is none."""
    beyond = np.flatnonzero(samples > breaks)
    return int(beyond[0]) + 1 if len(beyond) else len(samples) + 1


def measure_startup(directory, start=0.0):
    path = os.path.join(directory, "loop.txt")
    levels = read_levels(os.path.join(directory, "levels.txt"), ["vdd", "vcore"])
    table = read_table(path, ["time", "x", "vbrk", "p1", "bit", "bit_valid"])
    try:
        table = since(table, start)
        time = table["time"]
        opens = crossings(time, table["p1"], levels["vdd"] / 2, "falling")
        if len(opens) < 2:
            raise MeasureError(f"{len(opens)} falling crossings of p1, at least 2 needed")
        samples = values_at(time, table["x"], opens)
        breaks = values_at(time, table["vbrk"], opens)
        bits = sample_bits(time, table["bit"], pulse_middles(time, table["bit_valid"], levels["vcore"] / 2),
                           levels["vcore"] / 2)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    ones = np.flatnonzero(bits)
    return {
        "escape_iterations": escape_iteration(samples, breaks),
        "first_one_bit": int(ones[0]) + 1 if len(ones) else len(bits) + 1,
    }


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value) + 0.0:.6g}"


def print_figures(figures):
    """Each figure as 'name = value', as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")


def main(argv=None):
    parser = Parser(prog="python3 -m megrim.measure")
    benches = parser.add_subparsers(dest="bench", required=True)
    for bench in ("map", "loop", "startup"):
        command = benches.add_parser(bench)
        command.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
        if bench == "loop":
            command.add_argument("--iterations", type=int, default=DEFAULT_ITERATIONS)
        if bench in ("loop", "startup"):
            command.add_argument("--start", type=float, default=0.0)
        if bench == "map":
            command.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))

    try:
        arguments = parser.parse_args(argv)
        if not arguments.directory:
            raise MeasureError("no directory given and SIGNOFF_DIR is not set")
        if arguments.bench == "map":
            if arguments.temp is None:
                raise MeasureError("no --temp given and SIGNOFF_TEMP is not set")
            figures = measure_map(arguments.directory, arguments.temp)
        elif arguments.bench == "startup":
            figures = measure_startup(arguments.directory, arguments.start)
        else:
            if arguments.iterations < 2:
                raise MeasureError(f"--iterations must be at least 2, not {arguments.iterations}")
            figures, _ = measure_loop(arguments.directory, arguments.iterations, arguments.start)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
