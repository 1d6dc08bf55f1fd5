import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from megrim import measure
from megrim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MAP_COLUMNS = ["v-sweep", "x", "f", "y", "m3_vsd", "m3_vsd_sat", "m1_vds", "m1_vds_sat", "m5_vds", "m5_vds_sat", "vbrk",
               "vdda", "vthr"]
SUPPLY_COLUMNS = ["v-sweep", "x", "f", "vdda"]
LOOP_COLUMNS = ["time", "x", "c2", "p1", "p1sw", "p2", "strobe", "m3_drive", "bit", "bit_valid"]
VDD = 3.3
VCORE = 1.2


def tent(x, peak=1.0, height=0.3, rise=0.85, fall=-3.0):
    x = np.asarray(x, dtype=float)
    top = peak + height
    return np.where(x <= peak, top - rise * (peak - x), top + fall * (x - peak))


def tent_sequence(count, start=0.7, offsets=None):
    offsets = np.zeros(count) if offsets is None else np.asarray(offsets)
    values = [start]
    for n in range(count - 1):
        values.append(float(tent(values[-1])) + offsets[n])
    return np.array(values)


def write_table(path, columns, data):
    header = " ".join(f"{name:<15}" for name in columns)
    rows = [" ".join(f"{value:.8e}" for value in row) for row in np.column_stack(data)]
    path.write_text(" " + header + "\n" + "\n".join(" " + row for row in rows) + "\n")


def sweep_grid():
    return np.round(np.arange(0, 2001) * 1e-3, 6)


def write_map(directory, f=None, margin=None, vbrk=1.0, peak_shift=0.004, step=0.15):
    x = sweep_grid()
    f = np.maximum(tent(x), 0.2) if f is None else f
    margin = np.full_like(x, 0.5) if margin is None else margin
    write_table(directory / "map.txt", MAP_COLUMNS,
                [x, x, f, f + 1.0, margin + 0.2, np.full_like(x, 0.2), margin + 0.3, np.full_like(x, 0.3),
                 margin + 0.4, np.full_like(x, 0.4), np.full_like(x, vbrk), np.full_like(x, VDD),
                 np.full_like(x, vbrk + step)])
    write_table(directory / "map_supply.txt", SUPPLY_COLUMNS,
                [x, x, f + peak_shift, np.full_like(x, VDD + 0.1)])


def piecewise(x, points):
    corners, values = zip(*points)
    return np.interp(x, corners, values)


# shortest period

def repeat(pattern, count=60):
    return np.resize(np.asarray(pattern, dtype=float), count)


def test_period_two_is_flagged():
    samples = repeat([0.6, 1.2]) + repeat([0.002, -0.002, 0.0, 0.001])
    assert measure.shortest_period(samples) == 2


def test_period_five_is_flagged():
    assert measure.shortest_period(repeat([0.5, 0.9, 1.25, 0.7, 1.1])) == 5


def test_constant_sequence_has_period_one():
    assert measure.shortest_period(np.full(60, 0.8)) == 1


def test_tent_sequence_is_not_periodic():
    samples = tent_sequence(60)
    assert samples.min() > 0.39 and samples.max() < 1.31
    assert measure.shortest_period(samples) == 60


def test_period_looks_only_at_last_thirty():
    samples = np.concatenate((tent_sequence(30), repeat([0.6, 1.2], 30)))
    assert measure.shortest_period(samples) == 2


def test_period_tolerance_is_five_millivolts():
    inside = repeat([0.6, 1.2])
    inside[45] += 0.004
    assert measure.shortest_period(inside) == 2

    outside = repeat([0.6, 1.2])
    outside[45] += 0.006
    # a pair holding iteration 45 exists inside the last 30 for every even p up to 14
    assert measure.shortest_period(outside) == 16


# fold span

def test_fold_span_of_known_curve():
    x = sweep_grid()
    f = piecewise(x, [(0, 0.45), (1.0004, 1.3004), (1.3, 0.4016), (1.4504, 0.0716), (2, -0.2032)])
    assert 1e3 * measure.fold_span(x, f) == pytest.approx(450, abs=1.0)


def test_fold_span_needs_minus_two():
    x = sweep_grid()
    shallow = piecewise(x, [(0, 0.5), (1.0, 1.3), (1.5, 0.35), (2, 0.3)])
    assert measure.fold_span(x, shallow) == 0.0

    steep = piecewise(x, [(0, 0.5), (1.0, 1.3), (1.3, 0.685), (2, 0.6)])
    assert 1e3 * measure.fold_span(x, steep) == pytest.approx(300, abs=1.0)


@pytest.mark.parametrize("long_first", [True, False])
def test_fold_span_takes_longest_run(long_first):
    x = sweep_grid()
    runs = [(0.2, 0.4), (1.0, 0.15)] if long_first else [(0.2, 0.15), (1.0, 0.4)]
    points = []
    level = 2.0
    for start, length in runs:
        points += [(start, level), (start + length, level - 2.5 * length)]
        level -= 2.5 * length
    points.append((2.0, level))
    assert 1e3 * measure.fold_span(x, piecewise(x, points)) == pytest.approx(400, abs=1.0)


def test_fold_span_is_contiguous():
    x = sweep_grid()
    f = piecewise(x, [(0, 2.0), (0.3, 1.5), (0.5, 1.0), (0.505, 0.9925), (0.705, 0.4925), (2, 0.4)])
    assert 1e3 * measure.fold_span(x, f) == pytest.approx(200, abs=1.0)


# map figures

def test_map_figures_of_known_tent():
    x = sweep_grid()
    f = np.maximum(tent(x), 0.2)
    figures = measure.map_figures(x, f, f + 1.0, {"m3": np.full_like(x, 0.5)})
    assert figures["fold_span_mv"] == pytest.approx(366.7, abs=1.0)
    assert figures["peak_x_v"] == pytest.approx(1.0)
    assert figures["peak_f_v"] == pytest.approx(1.3)
    assert figures["peak_height_mv"] == pytest.approx(300)
    assert figures["orbit_low_v"] == pytest.approx(0.4)
    assert figures["floor_v"] == pytest.approx(0.2)
    assert figures["orbit_margin_mv"] == pytest.approx(200)
    assert figures["peak_y_v"] == pytest.approx(2.3)
    assert figures["rise_slope"] == pytest.approx(0.85)
    assert figures["fall_slope_orbit"] == pytest.approx(-3.0)
    assert figures["fold_product"] == pytest.approx(1.7)
    assert figures["fall_slope_image"] == pytest.approx(-3.0)
    # third iterate c - h(a(b - 1) - 1), and a sharp top counted as one sweep step wide
    assert figures["third_below_peak_mv"] == pytest.approx(210, abs=1e-3)
    assert figures["third_below_peak_widths"] == pytest.approx(210, rel=1e-3)


def test_flat_place_past_the_image():
    x = sweep_grid()
    f = piecewise(x, [(0, 0.45), (1.0, 1.3), (1.25, 0.55), (1.33, 0.5), (2, -1.5)])
    figures = measure.map_figures(x, f, f, {"m3": np.full_like(x, 0.5)})
    assert figures["fall_slope_image"] == pytest.approx(-0.625, abs=1e-6)
    assert figures["fall_slope_worst"] == pytest.approx(-0.625, abs=1e-6)


@pytest.mark.parametrize("lowest", [0.41, 1.29])
def test_m3_margin_only_over_orbit(lowest):
    x = sweep_grid()
    margin = 0.2 + 0.1 * np.abs(x - lowest)
    margin[(x < 0.3995) | (x > 1.3005)] = 0.01
    figures = measure.map_figures(x, np.maximum(tent(x), 0.2), x, {"m1": margin, "m3": margin + 0.1})
    assert figures["m1_margin_min_mv"] == pytest.approx(200)
    assert figures["m3_margin_min_mv"] == pytest.approx(300)


def test_slopes_use_their_own_intervals():
    x = sweep_grid()
    # rising branch bends 30 mV below the peak, inside the 50 mV guard
    f = piecewise(x, [(0, 0.515), (0.97, 1.291), (1.0, 1.3), (1.02, 1.25), (1.3, 0.41), (2, 0.3)])
    figures = measure.map_figures(x, f, f, {"m3": np.full_like(x, 0.5)})
    assert figures["rise_slope"] == pytest.approx(0.8)
    assert figures["fall_slope_orbit"] == pytest.approx(-3.0)


# track error

def test_track_error_of_known_offset():
    x = sweep_grid()
    samples = tent_sequence(20, offsets=np.full(19, 0.003))
    errors = measure.track_errors(samples, x, tent(x))
    assert errors == pytest.approx(np.full(19, 0.003), abs=1e-9)

    samples = tent_sequence(20, offsets=np.full(19, -0.004))
    errors = measure.track_errors(samples, x, tent(x))
    assert errors == pytest.approx(np.full(19, -0.004), abs=1e-9)


@pytest.mark.parametrize("worst", [0, 18])
def test_track_error_finds_worst(worst):
    x = sweep_grid()
    offsets = np.full(19, 0.001)
    offsets[worst] = -0.007
    errors = measure.track_errors(tent_sequence(20, offsets=offsets), x, tent(x))
    assert np.max(np.abs(errors)) == pytest.approx(0.007, abs=1e-9)
    assert int(np.argmax(np.abs(errors))) == worst


def test_track_error_outside_sweep_fails():
    x = sweep_grid()
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.track_errors(np.array([0.5, 2.5, 1.0]), x, tent(x))


# signals

def test_falling_crossing_skips_rising_edge():
    time = np.array([0, 10, 11, 20, 22, 30]) * 1e-9
    signal = np.array([0, 0, 3.3, 3.3, 0, 0])
    falls = measure.crossings(time, signal, 1.1, "falling")
    rises = measure.crossings(time, signal, 1.1, "rising")
    assert falls == pytest.approx([(20 + 2 * 2.2 / 3.3) * 1e-9], abs=1e-15)
    assert rises == pytest.approx([(10 + 1.1 / 3.3) * 1e-9], abs=1e-15)
    assert len(measure.crossings(time[:3], signal[:3], 1.1, "falling")) == 0


def test_values_at_interpolates_and_checks_range():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 3.0])
    assert measure.values_at(time, signal, [0.5, 1.5]) == pytest.approx([0.5, 2.0])
    with pytest.raises(MeasureError, match="outside the record"):
        measure.values_at(time, signal, [2.5])


def test_changes_between_instants():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([1.0, 1.002, 0.995, 0.995])
    assert measure.changes(time, signal, [0.0, 1.0], [1.0, 3.0]) == pytest.approx([0.002, -0.007])


def pulse_train(bits, high=VCORE, glitch=False):
    time, valid, bit = [0.0], [0.0], [0.0]
    for n, value in enumerate(bits):
        start = 100.0 * n + 20
        level = high if value else 0.0
        other = 0.0 if value else high
        for t, v, b in [(start, 0, other if glitch else level), (start + 1, high, level),
                        (start + 40, high, level), (start + 41, 0, level)]:
            time.append(t)
            valid.append(v)
            bit.append(b)
    time.append(100.0 * len(bits))
    valid.append(0.0)
    bit.append(bit[-1])
    return np.array(time) * 1e-9, np.array(valid), np.array(bit)


@pytest.mark.parametrize("pattern", [[1, 0, 1, 1, 0, 0, 0, 1], [1, 1, 1, 1, 1], [0, 0, 1]])
def test_bits_counted_at_pulse_middles(pattern):
    time, valid, bit = pulse_train(pattern, glitch=True)
    middles = measure.pulse_middles(time, valid, VCORE / 2)
    assert len(middles) == len(pattern)
    bits = measure.sample_bits(time, bit, middles, VCORE / 2)
    assert list(bits) == pattern
    assert measure.count_bits(bits) == (sum(pattern), len(pattern) - sum(pattern))


def test_bit_threshold_is_half_vcore():
    time, valid, bit = pulse_train([1, 1])
    bit[bit > 0] = 0.55
    middles = measure.pulse_middles(time, valid, VCORE / 2)
    assert measure.count_bits(measure.sample_bits(time, bit, middles, VCORE / 2)) == (0, 2)
    bit[bit > 0] = 0.65
    assert measure.count_bits(measure.sample_bits(time, bit, middles, VCORE / 2)) == (2, 0)


def test_one_pulse_per_iteration():
    bounds = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.one_per_iteration(np.array([0.5, 1.5, 2.5]), bounds, "pulses") == pytest.approx(
        [0.5, 1.5, 2.5])
    with pytest.raises(MeasureError, match="iteration 1 has 0 pulses"):
        measure.one_per_iteration(np.array([0.5, 2.5]), bounds, "pulses")
    with pytest.raises(MeasureError, match="iteration 2 has 2 pulses"):
        measure.one_per_iteration(np.array([0.5, 1.5, 2.2, 2.5]), bounds, "pulses")


@pytest.mark.parametrize("shortest", [0, 2])
def test_lead_times_of_known_delay(shortest):
    gates = np.array([375.5, 1375.5, 2375.5]) * 1e-9
    delays = np.array([3.0, 3.5, 4.0]) * 1e-9
    delays[shortest] = 2.5e-9
    leads = measure.lead_times(gates, gates + delays)
    assert leads == pytest.approx(delays, abs=1e-15)
    assert np.min(leads) == pytest.approx(2.5e-9, abs=1e-15)


def test_lead_time_of_early_switch_is_negative():
    gates = np.array([375.5, 1375.5]) * 1e-9
    leads = measure.lead_times(gates, gates + np.array([3e-9, -1e-9]))
    assert leads == pytest.approx([3e-9, -1e-9], abs=1e-15)


# reading

def test_read_table_by_name(tmp_path):
    path = tmp_path / "sweep.txt"
    write_table(path, ["v-sweep", "x", "f"], [[0, 0.5, 1.0], [0, 0.5, 1.0], [0, 0.25, 0.5]])
    table = measure.read_table(path, ["f", "x"])
    assert table["f"] == pytest.approx([0, 0.25, 0.5])
    assert table["x"] == pytest.approx([0, 0.5, 1.0])


def test_read_ngspice_example(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text(
        " v-sweep         x               f              \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 5.00000000e-01  5.00000000e-01  2.50000000e-01 \n"
        " 1.00000000e+00  1.00000000e+00  5.00000000e-01 \n")
    assert measure.read_table(path, ["v-sweep", "f"])["f"] == pytest.approx([0, 0.25, 0.5])


GOOD = " v-sweep x f\n 0.0e+00 0.0e+00 1.0e+00\n 1.0e-03 1.0e-03 9.9e-01\n 2.0e-03 2.0e-03 9.8e-01\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("  \n\n", "empty file"),
    (GOOD.replace(" 9.8e-01\n", "\n"), "line 4 has 2 fields, the header has 3"),
    (GOOD.replace("9.9e-01", "9.9e-0x"), "line 3, column 'f': '9.9e-0x' is not a number"),
    (GOOD.replace("9.9e-01", "nan"), "line 3, column 'f': 'nan' is not a number"),
    (GOOD.replace(" x f", " x g"), "no column 'f'"),
    (GOOD.split("\n")[0] + "\n" + GOOD.split("\n")[1] + "\n", "1 data rows, at least 2 needed"),
    (GOOD.replace(" 2.0e-03 2.0e-03", " 1.0e-03 2.0e-03"), "'v-sweep' does not increase at data row 3"),
])
def test_read_table_failures_name_the_file(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasureError) as failure:
        measure.read_table(path, ["v-sweep", "x", "f"])
    assert str(failure.value).startswith(f"{path}: ")
    assert message in str(failure.value)


def test_missing_file_names_the_file(tmp_path):
    path = tmp_path / "map.txt"
    with pytest.raises(MeasureError, match="missing file") as failure:
        measure.read_table(path, ["x"])
    assert str(path) in str(failure.value)


def test_levels(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("vdd = 3.3\nvcore = 1.2\n")
    assert measure.read_levels(path, ["vdd", "vcore"]) == {"vdd": 3.3, "vcore": 1.2}
    path.write_text("vdd = 3.3\n")
    with pytest.raises(MeasureError, match="no line for 'vcore'"):
        measure.read_levels(path, ["vdd", "vcore"])
    path.write_text("vdd = 3.3\nvcore = high\n")
    with pytest.raises(MeasureError, match="line 2 is not 'name = value'"):
        measure.read_levels(path, ["vdd", "vcore"])


# command line

def run(*arguments, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "megrim.measure", *arguments],
        capture_output=True, text=True, env=environment, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures[name] = float(value)
    return figures


def test_map_command(tmp_path):
    write_map(tmp_path, vbrk=0.98)
    result = run("map", str(tmp_path), "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = figures_of(result.stdout)
    assert list(figures) == [
        "fold_span_mv", "peak_x_v", "peak_f_v", "peak_height_mv", "orbit_low_v", "floor_v",
        "orbit_margin_mv", "peak_y_v", "m1_margin_min_mv", "m3_margin_min_mv", "m5_margin_min_mv", "rise_slope",
        "fall_slope_orbit", "fold_product", "fall_slope_worst", "fall_slope_image", "rise_margin_min_mv",
        "top_width_mv", "third_below_peak_mv", "third_below_peak_widths", "lyapunov", "ones_fraction",
        "ones_fraction_peak", "noiseless_period", "noise_estimate_uv", "ones_fraction_vthr", "vbrk_v",
        "vbrk_minus_peak_mv", "vthr_minus_vbrk_mv", "peak_per_vdda"]
    assert figures["vbrk_minus_peak_mv"] == pytest.approx(-20, abs=1e-3)
    assert figures["peak_per_vdda"] == pytest.approx(0.04, abs=1e-6)
    assert figures["noiseless_period"] == 0
    assert figures["ones_fraction"] > figures["ones_fraction_peak"]
    # the threshold 150 mV above the break counts fewer ones than the break
    assert figures["vthr_minus_vbrk_mv"] == pytest.approx(150, abs=1e-3)
    assert figures["ones_fraction_vthr"] < figures["ones_fraction"]
    # the tent reaches its 0.2 V floor 367 mV beyond the peak, short of 450 mV
    assert figures["fall_slope_worst"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fold_span_mv"] == pytest.approx(366.7, abs=1.0)
    assert figures["peak_height_mv"] == pytest.approx(300, abs=1e-3)
    assert figures["orbit_margin_mv"] == pytest.approx(200, abs=1e-3)
    assert figures["m3_margin_min_mv"] == pytest.approx(500, abs=1e-3)
    assert figures["fall_slope_orbit"] == pytest.approx(-3.0, abs=1e-4)


def test_map_command_takes_signoff_dir(tmp_path, capsys, monkeypatch):
    write_map(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["map"]) == 0
    assert figures_of(capsys.readouterr().out)["peak_x_v"] == pytest.approx(1.0)


def test_map_command_errors(tmp_path):
    result = run("map", str(tmp_path), "--temp", "27")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr == f"error: {tmp_path / 'map.txt'}: missing file\n"

    result = run("map")
    assert result.returncode != 0
    assert result.stderr == "error: no directory given and SIGNOFF_DIR is not set\n"


@pytest.mark.parametrize("arguments", [["spectrum"], ["loop", ".", "--iterations", "many"], []])
def test_bad_arguments_give_one_line(arguments, capsys):
    assert measure.main(arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
    assert captured.err.count("\n") == 1


def test_map_peak_outside_sweep_fails(tmp_path, capsys):
    x = sweep_grid()
    write_map(tmp_path, f=piecewise(x, [(0, 0.5), (1.5, 2.4), (2, 0.9)]))
    assert measure.main(["map", str(tmp_path), "--temp", "27"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "map.txt: x = 2.4 V lies outside the sweep" in captured.err


def write_loop(directory, samples, bits, c1_drift, c2_drift, tg1_leads, tg2_leads, vfold_leads=None, count=None,
               glitch=False):
    """A 1 MS/s record of len(samples) - 1 iterations with known figures, times in ns."""
    count = len(samples) - 1 if count is None else count
    vfold_leads = np.full(count, 4.5) if vfold_leads is None else vfold_leads
    signals = {name: [(0.0, 0.0)] for name in LOOP_COLUMNS[1:]}
    signals["x"] = [(0.0, samples[0]), (575.5, samples[0])]
    if glitch:
        signals["p1"] += [(50.0, 0.0), (51.0, VDD), (80.0, VDD), (81.0, 0.0)]

    def add(name, *points):
        signals[name].extend(points)

    base = 200.0
    for n in range(count):
        start = base + 1000.0 * n
        level = VCORE if bits[n] else 0.0
        add("p1", (start + 250, 0), (start + 251, VDD), (start + 375, VDD), (start + 376, 0))
        switch_off = start + 375 + tg1_leads[n]
        add("p1sw", (start + 250, 0), (start + 251, VDD), (switch_off, VDD), (switch_off + 1, 0))
        add("bit", (start + 377, bits[n - 1] * VCORE if n else 0.0), (start + 378, level))
        add("bit_valid", (start + 378, 0), (start + 379, VCORE), (start + 500, VCORE), (start + 501, 0))
        add("p2", (start + 500, 0), (start + 501, VDD), (start + 625, VDD), (start + 626, 0))
        strobe_on = start + 625 + tg2_leads[n]
        add("strobe", (strobe_on, 0), (strobe_on + 1, VDD), (start + 750, VDD), (start + 751, 0))
        bias_off = start + 375 + vfold_leads[n]
        add("m3_drive", (start + 100, 0), (start + 101, 1.1), (bias_off, 1.1), (bias_off + 1, 0))
        held = samples[n + 1] - c1_drift[n]
        add("x", (start + 380, samples[n]), (start + 390, 0.0),
            (start + 501, 0.0), (start + 600, held), (start + 625.5, held), (start + 1375.5, samples[n + 1]))
        add("c2", (start + 250, 2.0), (start + 375.5, 2.0), (start + 625.5, 2.0 + c2_drift[n]),
            (start + 1200, 2.0 + c2_drift[n]))

    stop = base + 1000.0 * count + 400
    time = sorted({t for points in signals.values() for t, _ in points} | {stop})
    data = [np.array(time) * 1e-9]
    for name in LOOP_COLUMNS[1:]:
        points = signals[name] + [(stop, signals[name][-1][1])]
        corners, values = zip(*points)
        data.append(np.interp(time, corners, values))
    write_table(directory / "loop.txt", LOOP_COLUMNS, data)

    x = sweep_grid()
    write_table(directory / "sweep.txt", ["v-sweep", "x", "f"], [x, x, tent(x)])
    (directory / "levels.txt").write_text(f"vdd = {VDD}\nvcore = {VCORE}\n")


def loop_case(count=60, worst_last=False):
    offsets = 0.001 * np.sin(np.arange(count))
    offsets[count - 2 if worst_last else 0] = -0.006
    samples = tent_sequence(count + 1, offsets=offsets)
    bits = [int(value > 1.0) for value in samples[:count]]
    c1_drift = np.full(count, 0.0005)
    c2_drift = np.full(count, -0.0004)
    tg1_leads = np.full(count, 3.0)
    tg2_leads = np.full(count, 4.0)
    worst = count - 1 if worst_last else 0
    c1_drift[worst - 1 if worst_last else worst] = -0.0021
    c2_drift[worst] = 0.0013
    tg1_leads[worst] = 2.2
    tg2_leads[worst] = -0.5
    vfold_leads = np.full(count, 4.5)
    vfold_leads[count // 2] = 2.6
    vfold_leads[count // 2 + 1] = 3.1
    return samples, bits, c1_drift, c2_drift, tg1_leads, tg2_leads, vfold_leads


@pytest.mark.parametrize("worst_last", [False, True])
def test_loop_command(tmp_path, worst_last):
    samples, bits, *rest = loop_case(worst_last=worst_last)
    write_loop(tmp_path, samples, bits, *rest)
    result = run("loop", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = figures_of(result.stdout)
    assert list(figures) == [
        "track_mv", "min_period", "bit_period", "ones", "zeros", "c1_float_max_mv", "c2_float_max_mv",
        "tg1_lead_min_ns", "tg2_lead_min_ns", "vfold_lead_min_ns"]
    assert figures["track_mv"] == pytest.approx(6, abs=1e-3)
    assert figures["min_period"] == 60
    assert figures["bit_period"] == 60
    assert figures["ones"] == sum(bits[:60])
    assert figures["zeros"] == 60 - sum(bits[:60])
    assert 15 < figures["ones"] < 45
    assert figures["c1_float_max_mv"] == pytest.approx(2.1, abs=1e-3)
    assert figures["c2_float_max_mv"] == pytest.approx(1.3, abs=1e-3)
    assert figures["tg1_lead_min_ns"] == pytest.approx(2.2, abs=1e-3)
    assert figures["tg2_lead_min_ns"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["vfold_lead_min_ns"] == pytest.approx(2.6, abs=1e-3)

    lines = (tmp_path / "iterations.txt").read_text().splitlines()
    assert lines[0].split() == ["n", "x_n", "f_of_x_n_prev", "error_mv", "bit", "c1_float_mv", "c2_float_mv",
                                "tg1_lead_ns", "tg2_lead_ns", "vfold_lead_ns"]
    assert lines[1].split()[5] == "nan"
    assert max(abs(float(line.split()[5])) for line in lines[2:]) == pytest.approx(2.1, abs=1e-3)
    assert max(abs(float(line.split()[6])) for line in lines[1:]) == pytest.approx(1.3, abs=1e-3)
    assert min(float(line.split()[7]) for line in lines[1:]) == pytest.approx(2.2, abs=1e-3)
    assert min(float(line.split()[8]) for line in lines[1:]) == pytest.approx(-0.5, abs=1e-3)
    assert len(lines) == 61
    row = lines[1 + 1].split()
    assert int(row[0]) == 1
    assert float(row[1]) == pytest.approx(samples[1], abs=1e-6)
    assert float(row[2]) == pytest.approx(float(tent(samples[0])), abs=1e-6)
    assert float(row[3]) == pytest.approx(1e3 * (samples[1] - tent(samples[0])), abs=1e-3)
    assert float(lines[-1].split()[3]) == pytest.approx(1e3 * (samples[59] - tent(samples[58])), abs=1e-3)
    assert [int(line.split()[4]) for line in lines[1:]] == bits[:60]


@pytest.mark.parametrize("pattern, period", [([1, 0], 2), ([1, 0, 0], 3)])
def test_loop_bits_in_bands_are_periodic(tmp_path, pattern, period):
    # x has no period, but it alternates between bands that lie on either side of the slicer
    samples, _, *rest = loop_case()
    bits = list(np.resize(pattern, 60))
    write_loop(tmp_path, samples, bits, *rest)
    result = run("loop", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["min_period"] == 60
    assert figures["bit_period"] == period


def test_loop_iteration_count(tmp_path, capsys):
    samples, bits, *rest = loop_case(count=10)
    write_loop(tmp_path, samples, bits, *rest)
    assert measure.main(["loop", str(tmp_path), "--iterations", "8"]) == 0
    assert figures_of(capsys.readouterr().out)["ones"] == sum(bits[:8])
    assert len((tmp_path / "iterations.txt").read_text().splitlines()) == 9

    assert measure.main(["loop", str(tmp_path), "--iterations", "12"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "10 falling crossings of p1, 12 iterations needed" in captured.err
    assert captured.err.count("\n") == 1


def test_loop_missing_pulse_fails(tmp_path, capsys):
    samples, bits, *rest = loop_case(count=10)
    write_loop(tmp_path, samples, bits, *rest)
    text = (tmp_path / "loop.txt").read_text().splitlines()
    header = text[0].split()
    column = header.index("bit_valid")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if 3.2e-6 < float(row[0]) < 4.0e-6:
            row[column] = "0.00000000e+00"
    (tmp_path / "loop.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    assert measure.main(["loop", str(tmp_path), "--iterations", "8"]) != 0
    assert "iteration 3 has 0 bit_valid pulses, expected 1" in capsys.readouterr().err


def test_loop_garbled_levels_fail(tmp_path, capsys):
    samples, bits, *rest = loop_case(count=4)
    write_loop(tmp_path, samples, bits, *rest)
    (tmp_path / "levels.txt").write_text("vdd = 3.3\n")
    assert measure.main(["loop", str(tmp_path), "--iterations", "4"]) != 0
    assert f"{tmp_path / 'levels.txt'}: no line for 'vcore'" in capsys.readouterr().err


# start-up

def test_escape_is_first_sample_above_the_break():
    breaks = np.full(6, 1.0)
    assert measure.escape_iteration(np.array([0.2, 0.5, 0.9, 1.1, 0.3, 1.4]), breaks) == 4
    assert measure.escape_iteration(np.array([1.2, 0.5, 0.9, 0.95, 0.3, 0.4]), breaks) == 1


def test_escape_that_never_happens_counts_past_the_record():
    assert measure.escape_iteration(np.zeros(8), np.ones(8)) == 9


def test_escape_follows_a_moving_break():
    samples = np.array([0.8, 0.9, 1.0])
    assert measure.escape_iteration(samples, np.array([0.7, 1.0, 1.1])) == 1
    assert measure.escape_iteration(samples, np.array([0.85, 0.95, 0.9])) == 3


def test_loop_ignores_a_power_up_glitch_before_start(tmp_path):
    samples, bits, *rest = loop_case()
    write_loop(tmp_path, samples, bits, *rest)
    clean = run("loop", str(tmp_path))
    write_loop(tmp_path, samples, bits, *rest, glitch=True)
    glitched = run("loop", str(tmp_path))
    assert glitched.returncode == 1 and "bit_valid" in glitched.stderr
    started = run("loop", str(tmp_path), "--start", "150e-9")
    assert started.returncode == 0, started.stderr
    assert started.stdout == clean.stdout


def test_start_after_the_record_fails(tmp_path):
    samples, bits, *rest = loop_case(count=10)
    write_loop(tmp_path, samples, bits, *rest)
    result = run("loop", str(tmp_path), "--iterations", "8", "--start", "1")
    assert result.returncode == 1
    assert "the record ends before 1 s" in result.stderr


def write_startup(directory, samples, breaks, glitch=False):
    """Start-up record, times in ns: TG1 opens at 1375 + 1000 n, x and vbrk held from 1300 + 1000 n."""
    rows = [(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)]
    if glitch:
        rows += [(t, 0.0, 0.0, level, 0.0, 0.0) for t, level in ((50, 0), (51, VDD), (80, VDD), (81, 0))]
    bit = 0.0
    for n, (sample, level) in enumerate(zip(samples, breaks)):
        start = 1000.0 + 1000.0 * n
        rows += [(start + 300, sample, level, 0.0, bit, 0.0), (start + 301, sample, level, VDD, bit, 0.0),
                 (start + 375, sample, level, VDD, bit, 0.0), (start + 376, sample, level, 0.0, bit, 0.0)]
        bit = VCORE if sample > level else 0.0
        rows += [(start + 377, sample, level, 0.0, bit, VCORE), (start + 500, sample, level, 0.0, bit, VCORE),
                 (start + 501, sample, level, 0.0, bit, 0.0)]
    time, x, vbrk, p1, bits, valid = (np.array(column) for column in zip(*rows))
    write_table(directory / "loop.txt", ["time", "x", "vbrk", "p1", "bit", "bit_valid"],
                [time * 1e-9, x, vbrk, p1, bits, valid])
    (directory / "levels.txt").write_text(f"vdd = {VDD}\nvcore = {VCORE}\n")


def test_startup_command_counts_to_the_first_x_above_the_break(tmp_path):
    write_startup(tmp_path, [0.0, 0.6, 0.9, 1.3, 0.4], [1.1, 1.1, 1.0, 1.1, 1.1])
    result = run("startup", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"escape_iterations": 4, "first_one_bit": 4}


def test_startup_command_ignores_a_glitch_before_start(tmp_path):
    write_startup(tmp_path, [0.0, 1.3, 0.4], [1.1, 1.1, 1.1], glitch=True)
    assert figures_of(run("startup", str(tmp_path)).stdout)["escape_iterations"] == 3
    started = run("startup", str(tmp_path), "--start", "500e-9")
    assert figures_of(started.stdout) == {"escape_iterations": 2, "first_one_bit": 2}


# map shape and dynamics

@pytest.mark.parametrize("slopes", [(-3.0, -1.5), (-1.5, -3.0)])
def test_shallowest_fall_in_both_orders(slopes):
    x = sweep_grid()
    f = piecewise(x, [(0, 2.0), (1.0, 2.0), (1.2, 2.0 + 0.2 * slopes[0]), (1.4, 2.0 + 0.2 * sum(slopes))])
    assert measure.shallowest_fall(x, f, 1.0, 1.4) == pytest.approx(-1.5, abs=1e-6)


def test_flat_top_edges():
    x = sweep_grid()
    rounded = piecewise(x, [(0, 0.3), (0.99, 1.09), (1.0, 1.093), (1.02, 1.095), (1.03, 1.092), (1.5, -0.3)])
    assert measure.flat_top(x, rounded, int(np.argmax(rounded))) == pytest.approx((0.99, 1.03), abs=1e-6)
    sharp = np.maximum(tent(x), 0.2)
    assert measure.flat_top(x, sharp, int(np.argmax(sharp))) == pytest.approx((1.0, 1.0))


def test_map_of_rising_supply(tmp_path):
    write_map(tmp_path, peak_shift=-0.01)
    assert measure.measure_map(tmp_path, 27)["peak_per_vdda"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("name, text", [
    ("map.txt", None),
    ("map_supply.txt", None),
    ("map.txt", "truncated"),
    ("map_supply.txt", "garbled"),
])
def test_broken_map_files_fail(tmp_path, name, text):
    write_map(tmp_path)
    path = tmp_path / name
    if text is None:
        path.unlink()
    elif text == "truncated":
        path.write_text(path.read_text()[:-40])
    else:
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-01", "e-0l", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=name):
        measure.measure_map(tmp_path, 27)


def test_map_with_moving_vbrk_fails(tmp_path):
    write_map(tmp_path)
    table = (tmp_path / "map.txt").read_text().splitlines()
    table[10] = " ".join(table[10].split()[:-3] + ["1.20000000e+00", "3.30000000e+00", "1.15000000e+00"])
    (tmp_path / "map.txt").write_text("\n".join(table) + "\n")
    with pytest.raises(MeasureError, match="vbrk moves"):
        measure.measure_map(tmp_path, 27)


def test_map_with_moving_vthr_fails(tmp_path):
    write_map(tmp_path)
    table = (tmp_path / "map.txt").read_text().splitlines()
    table[10] = " ".join(table[10].split()[:-1] + ["1.30000000e+00"])
    (tmp_path / "map.txt").write_text("\n".join(table) + "\n")
    with pytest.raises(MeasureError, match="vthr moves"):
        measure.measure_map(tmp_path, 27)


def test_map_without_steep_fall_fails():
    x = sweep_grid()
    f = piecewise(x, [(0, 0.45), (1.0, 1.3), (2, 0.0)])
    with pytest.raises(measure.MeasureError, match="never falls at -2"):
        measure.map_figures(x, f, f, {"m3": np.full_like(x, 0.5)})
