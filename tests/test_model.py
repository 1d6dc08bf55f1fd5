import math

import numpy as np
import pytest

from megrim import dynamics, model
from megrim.model import ModelError


def grid(low=0.0, high=1.0, step=1e-3):
    return np.linspace(low, high, int(round((high - low) / step)) + 1)


def tent(slope):
    x = grid()
    return dynamics.SweptMap(x, slope * np.minimum(x, 1.0 - x))


def write_sweep(path, rows):
    lines = [" v-sweep x f y vbrk"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep_rows(stop=model.SWEEP_STOP):
    level = np.linspace(0.0, stop, int(round(stop / model.SWEEP_STEP)) + 1)
    f = np.where(level < 1.0, 0.85 * level + 0.45, 1.3 - 3.0 * (level - 1.0))
    return np.column_stack([level, level, f, f + 0.7, np.full_like(level, 1.0)])


# iteration

@pytest.mark.parametrize("slope", [1.5, 1.8, 1.95])
def test_tent_exponent_is_log_of_slope(slope):
    orbit = model.iterate(tent(slope), 0.3, 200_000, 1e-5, 0.0, seed=3)
    assert dynamics.lyapunov(tent(slope), orbit) == pytest.approx(math.log(slope), abs=0.01)


def test_output_noise_alone_keeps_the_tent_exponent():
    orbit = model.iterate(tent(1.8), 0.3, 200_000, 0.0, 1e-5, seed=3)
    assert dynamics.lyapunov(tent(1.8), orbit) == pytest.approx(math.log(1.8), abs=0.01)


def test_iteration_is_repeatable_with_its_seed():
    first = model.iterate(tent(1.9), 0.3, 5000, 1e-4, 1e-4, seed=5)
    again = model.iterate(tent(1.9), 0.3, 5000, 1e-4, 1e-4, seed=5)
    other = model.iterate(tent(1.9), 0.3, 5000, 1e-4, 1e-4, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_period_two_is_flagged():
    flipped = dynamics.SweptMap(grid(), 1.0 - grid())
    orbit = model.iterate(flipped, 0.3, 2000, 0.0, 0.0)
    assert dynamics.shortest_period(orbit) == 2
    assert dynamics.shortest_period(model.iterate(tent(1.9), 0.3, 2000, 0.0, 0.0)) == 0


# the sweep file

def test_whole_sweep_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep_rows())
    swept, y, vbrk = model.read_sweep(str(path))
    assert len(swept.x) == 2201
    assert model.orbit_range(swept)[0] == pytest.approx(1.0)


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep_rows(stop=1.5))
    with pytest.raises(ModelError, match="cut short"):
        model.read_sweep(str(path))


def test_sweep_cut_mid_line_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep_rows())
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(ModelError, match="sweep.txt"):
        model.read_sweep(str(path))


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep_rows())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="sweep.txt"):
        model.read_sweep(str(path))


def test_sweep_without_a_column_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep_rows())
    path.write_text(path.read_text().replace(" vbrk", " vbreak", 1))
    with pytest.raises(ModelError, match="vbrk"):
        model.read_sweep(str(path))


def test_levels_file_needs_every_value(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("vbrk = 1.1\nc1_capacitance = 1.4e-12\n")
    with pytest.raises(ModelError, match="c2_capacitance"):
        model.read_values(str(path), ["vbrk", "c1_capacitance", "c2_capacitance"])
    path.write_text("vbrk = 1.1\nstray text\n")
    with pytest.raises(ModelError, match="stray text"):
        model.read_values(str(path), ["vbrk"])
    with pytest.raises(ModelError, match="missing file"):
        model.read_values(str(tmp_path / "none.txt"), ["vbrk"])
    with pytest.raises(ModelError, match="not a number"):
        model.number(str(path), "vbrk", "nan")


# bits

@pytest.mark.parametrize("ones", [0.3, 0.7])
def test_known_bias_gives_its_ones_fraction_and_estimate(ones):
    bits = np.random.default_rng(2).random(1_000_000) < ones
    orbit = np.where(bits, 1.0, 0.0)
    fraction = dynamics.ones_fraction(orbit, 0.5, discarded=0)
    assert fraction == pytest.approx(ones, abs=0.002)
    upper = 0.7 + 2.576 * math.sqrt(0.7 * 0.3 / (len(bits) - 1))
    assert model.most_common_value(bits) == pytest.approx(-math.log2(upper), abs=0.004)


def test_most_common_value_takes_the_larger_count_in_both_orders():
    mostly_ones = np.array([1] * 700 + [0] * 300)
    mostly_zeros = 1 - mostly_ones
    assert model.most_common_value(mostly_ones) == model.most_common_value(mostly_zeros)
    assert model.most_common_value(mostly_ones) < -math.log2(0.7)
    assert model.most_common_value(np.ones(100)) == 0.0
    with pytest.raises(ModelError):
        model.most_common_value([1])


def test_unbiased_bits_score_near_one_bit():
    bits = np.random.default_rng(4).random(1_000_000) < 0.5
    assert 0.99 < model.most_common_value(bits) <= 1.0


# peak, trip and residue

@pytest.mark.parametrize("peak", [0.4, 0.6])
def test_peak_is_the_largest_value_on_either_side(peak):
    x = grid()
    swept = dynamics.SweptMap(x, 0.9 - 2.0 * np.abs(x - peak))
    peak_x, low, high = model.orbit_range(swept)
    assert peak_x == pytest.approx(peak)
    assert high == pytest.approx(0.9)
    assert low == pytest.approx(0.9 - 2.0 * abs(0.9 - peak), abs=1e-6)


def test_trip_is_the_midpoint_of_the_change():
    levels = [1.00, 1.01, 1.02, 1.03]
    assert model.trip_point(levels, [1, 1, 0, 0]) == pytest.approx(1.015)
    assert model.trip_point(levels, [1, 0, 0, 0]) == pytest.approx(1.005)


@pytest.mark.parametrize("decisions", [[0, 0, 1, 1], [1, 0, 1, 0], [1, 1, 1, 1], [0, 0, 0, 0]])
def test_trip_fails_without_one_falling_change(decisions):
    with pytest.raises(ModelError, match="decisions"):
        model.trip_point([1.00, 1.01, 1.02, 1.03], decisions)


def test_trip_is_the_middle_of_a_narrow_mixed_band():
    levels = [1.7750, 1.7752, 1.7754, 1.7756, 1.7758, 1.7760, 1.7762]
    assert model.trip_point(levels, [1, 1, 1, 1, 0, 1, 0]) == pytest.approx(1.7759)
    assert model.trip_point(levels, [1, 1, 0, 1, 0, 0, 0]) == pytest.approx(1.7755)


def test_trip_fails_on_a_mixed_band_wider_than_a_millivolt():
    levels = [1.7750, 1.7752, 1.7754, 1.7756, 1.7758, 1.7760, 1.7762, 1.7764]
    with pytest.raises(ModelError, match="decisions"):
        model.trip_point(levels, [1, 0, 1, 1, 1, 1, 1, 0])


@pytest.mark.parametrize("decisions, side", [([1, 1, 1], 1), ([0, 0, 0], -1), ([1, 0, 0], 0), ([1, 1, 0, 1, 0], 0),
                                             ([0, 1, 0], -1), ([1, 0, 1], 1)])
def test_trip_outside_the_levels_names_its_side(decisions, side):
    assert model.trip_outside(decisions) == side


def strobed_at(trip, log):
    """A slicer whose decision is high below trip, recording the windows it was run on."""
    def run_pass(label, levels):
        log.append((label, float(levels[0]), float(levels[-1])))
        return levels, levels < trip, f"{label}.txt"
    return run_pass


def test_a_fine_pass_moves_its_window_to_the_trip():
    # the trip lies 5 mV above the start, beyond the pass's reach of 3 mV
    log = []
    trip = model.trip_in_window(strobed_at(1.8385, log), 1.8332, 0.001, 0.003, "trip2")
    assert trip == pytest.approx(1.8385, abs=0.0006)
    assert [entry[0] for entry in log] == ["trip2", "trip2_move1"]
    # the moved window starts on the last level of the first
    assert log[1][1] == pytest.approx(log[0][2])


def test_a_pass_moves_down_as_well():
    log = []
    trip = model.trip_in_window(strobed_at(1.8205, log), 1.8332, 0.001, 0.003, "trip2")
    assert trip == pytest.approx(1.8205, abs=0.0006)
    assert len(log) == 3


def test_a_trip_between_two_windows_is_found():
    # a trip between the top level of one window and the bottom level of the next
    log = []
    trip = model.trip_in_window(strobed_at(1.83665, log), 1.8332, 0.001, 0.003, "trip2")
    assert trip == pytest.approx(1.8367, abs=0.0006)
    assert len(log) == 2


def test_a_trip_beyond_every_move_fails():
    with pytest.raises(model.ModelError, match="trip2"):
        model.trip_in_window(strobed_at(2.5, []), 1.8332, 0.001, 0.003, "trip2", moves=3)


def test_trip_outside_fails_on_decisions_that_rise():
    with pytest.raises(ModelError, match="bottom level"):
        model.trip_outside([0, 0, 1, 1])


def test_a_trip_just_under_the_window_with_a_stray_high_moves_it_down():
    def run_pass(label, levels):
        decisions = levels < 1.8360
        if label == "trip3":
            decisions[1] = True
        return levels, decisions, f"{label}.txt"
    trip = model.trip_in_window(run_pass, 1.8367, 0.0002, 0.0006, "trip3")
    assert trip == pytest.approx(1.8360, abs=0.00015)


def map_with_buffer():
    """A map that rises to its peak at 1.0 V and falls after it, whose buffer puts f at y - 0.7."""
    x = grid(0.0, 2.0)
    f = np.where(x < 1.0, 0.5 + 0.8 * x, 1.3 - 2.0 * (x - 1.0))
    return dynamics.SweptMap(x, f), f + 0.7


def test_hold_levels_invert_the_buffer_on_the_rising_branch():
    swept, y = map_with_buffer()
    hold_of = model.hold_for_x(swept, y)
    assert hold_of([0.9, 1.1, 1.25]) == pytest.approx([1.6, 1.8, 1.95])


def test_hold_levels_go_on_along_the_buffer_beyond_the_branch():
    swept, y = map_with_buffer()
    assert model.hold_for_x(swept, y)([1.35, 1.5, 0.45]) == pytest.approx([2.05, 2.2, 1.15])


def test_hold_levels_far_beyond_the_buffer_fail():
    swept, y = map_with_buffer()
    with pytest.raises(ModelError, match="beyond the buffer"):
        model.hold_for_x(swept, y, reach=0.1)([1.2, 1.45])


def test_a_buffer_that_falls_with_its_input_fails():
    swept, y = map_with_buffer()
    with pytest.raises(ModelError, match="does not rise"):
        model.hold_for_x(swept, 3.0 - y)


def test_trip_levels_must_increase():
    with pytest.raises(ModelError, match="increase"):
        model.trip_point([1.00, 1.02, 1.01], [1, 0, 0])


def test_residue_fit_recovers_a_cubic_and_holds_its_ends():
    x = np.linspace(0.2, 1.6, 8)
    residue = 1e-3 * (1 + x - 0.5 * x ** 3)
    residue_of, misfit = model.fit_residue(x, residue)
    assert misfit < 1e-9
    assert residue_of(np.array([0.9]))[0] == pytest.approx(1e-3 * (1 + 0.9 - 0.5 * 0.9 ** 3))
    assert residue_of(np.array([3.0]))[0] == pytest.approx(residue[-1])
    with pytest.raises(ModelError):
        model.fit_residue(x[:4], residue[:4])


# noise

def test_noise_below_ktc_falls_back_to_ktc():
    ktc = dynamics.hold_noise_rms(27, [1e-12])
    assert model.hold_noise("c1", "2e-4", 1e-12, 27) == (2e-4, None)
    for text in ["1e-6", "nan", "-3e-5"]:
        noise, note = model.hold_noise("c1", text, 1e-12, 27)
        assert noise == ktc
        assert note.startswith("note:") and "C1" in note


# NIST's assessment

def test_assessment_is_read_from_its_one_line():
    assert model.parse_assessment("H_bitstring: 0.2\nH_original: 0.173051\n") == pytest.approx(0.173051)


@pytest.mark.parametrize("text", ["", "H_original: 0.2\nH_original: 0.3\n", "H_original: none\n", "H_original: 1.5\n"])
def test_unread_assessment_fails(text):
    with pytest.raises(ModelError, match="H_original"):
        model.parse_assessment(text)


def test_constant_bits_are_given_no_entropy(tmp_path):
    # ea_non_iid refuses a record of one symbol with an exit code of 255; the model reads that as zero
    assert model.assess(str(tmp_path), np.ones(5000, dtype=bool)) == 0.0
    assert (tmp_path / "ea_non_iid.log").read_text().strip()


# corner or mismatch sample
@pytest.mark.parametrize("seed, bits_figures", [("", True), ("7", False)])
def test_bits_figures_only_at_corners(monkeypatch, tmp_path, capsys, seed, bits_figures):
    calls = []

    def figures(directory, header, netlist, temperature, bits_figures=True):
        calls.append(bits_figures)
        return {"lyapunov": 0.3}, []

    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_SEED", seed)]:
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model, "model_figures", figures)
    assert model.main() == 0
    assert calls == [bits_figures]
    assert ("mismatch sample" in capsys.readouterr().out) != bits_figures
