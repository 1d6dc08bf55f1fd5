import numpy as np
import pytest

from megrim import charge
from megrim.charge import CYCLE, ChargeError


def samples(count, per_cycle):
    return np.arange(count) * CYCLE / per_cycle


def clock_wave(count, per_cycle, high=1.2):
    return np.where(np.arange(count) % per_cycle < per_cycle // 2, high, 0.0)


def clear_wave(count, per_cycle, delay, cycles, high=1.2):
    """clr_c high for one cycle in every iteration, delay samples after a clock edge."""
    return np.where((np.arange(count) - delay) % (cycles * per_cycle) < per_cycle, high, 0.0)


def test_constant_current_fills_every_cycle():
    time = np.linspace(0, 10e-6, 4001)
    current = np.full_like(time, 2e-6)
    charges = charge.cycle_charges(time, current, 1e-6, 9e-6, 0.3e-6, 8)
    assert charges == pytest.approx(np.full(8, 2e-6 * CYCLE * 8))


def test_pulse_lands_in_its_cycle():
    step = CYCLE / 25
    time = np.arange(1201) * step
    index = np.arange(1201) % 200
    current = np.where((index > 50) & (index < 75), 10e-6, 0.0)
    charges = charge.cycle_charges(time, current, 0.0, 1200 * step, 0.0, 8)
    expected = np.zeros(8)
    expected[2] = 6 * 10e-6 * (CYCLE - step)
    assert charges == pytest.approx(expected, rel=1e-9, abs=1e-20)


def test_window_off_the_iteration_grid_keeps_the_whole_charge():
    time = np.linspace(0, 3e-6, 3001)
    current = 1e-6 * (1 + np.sin(time * 7e6))
    charges = charge.cycle_charges(time, current, 0.1e-6, 2.1e-6, 0.35e-6, 8)
    window = (time >= 0.1e-6) & (time <= 2.1e-6)
    assert charges.sum() == pytest.approx(np.trapezoid(current[window], time[window]), rel=1e-9)


def test_idle_cycles_are_summed():
    assert list(charge.by_phase(np.arange(8.0))) == [0, 1, 2, 3, 4 + 5 + 6 + 7]


def test_record_short_of_the_window_fails():
    time = np.linspace(0, 2e-6, 101)
    with pytest.raises(ChargeError, match="not the window"):
        charge.cycle_charges(time, np.ones_like(time), 0.5e-6, 3e-6, 0.0, 8)


def test_iteration_from_clock_and_clear():
    time = samples(48001, 1000)
    origin, cycles = charge.iteration_origin(time, clock_wave(48001, 1000), clear_wave(48001, 1000, 2016, 8),
                                             1e-6, 5e-6)
    assert cycles == 8
    assert origin == pytest.approx(2000 * CYCLE / 1000 + 8 * CYCLE - 0.5 * CYCLE / 1000)


def test_late_clear_fails():
    time = samples(48001, 1000)
    with pytest.raises(ChargeError, match="quarter cycle"):
        charge.iteration_origin(time, clock_wave(48001, 1000), clear_wave(48001, 1000, 2400, 8), 1e-6, 5e-6)


def write_record(folder, time, columns, window=(1e-6, 5e-6)):
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{value:.12e}" for value in [moment] + [columns[name][index] for name in columns]))
    (folder / "charge.txt").write_text("\n".join(lines) + "\n")
    (folder / "window.txt").write_text(f"power_from = {window[0]}\npower_to = {window[1]}\n")


def synthetic_columns(time, per_cycle):
    columns = {name: np.zeros_like(time) for name in charge.COLUMNS if name != "time"}
    delay = 2 * per_cycle + 2
    phase = (np.arange(len(time)) - delay) % (8 * per_cycle)
    window = phase < 4 * per_cycle
    columns["map_cell"] = np.where(window, 30e-6, 0.0)
    columns["map_m3"] = np.where(window, 20e-6, 0.0)
    columns["fold_buffer"] = np.where(window, 5e-6, 0.0)
    columns["strongarm"] = np.where(phase < 3 * per_cycle, 1e-6, 0.0)
    columns["bit_out"] = np.full_like(time, 1e-9)
    columns["supply"] = columns["map_cell"] + columns["fold_buffer"] + columns["strongarm"]
    columns["analog"] = np.full_like(time, 3.3)
    columns["core"] = np.full_like(time, 1.2)
    columns["clock"] = clock_wave(len(time), per_cycle)
    columns["clear"] = clear_wave(len(time), per_cycle, delay, 8)
    return columns


def test_rows_add_up_to_the_supply(tmp_path):
    time = samples(48001, 1000)
    write_record(tmp_path, time, synthetic_columns(time, 1000))
    table = charge.rate_table(str(tmp_path))
    assert table["iterations"] == 4 and table["cycles"] == 8
    blocks = dict(table["blocks"])
    total = sum(blocks.values())
    assert total == pytest.approx(table["supply"], rel=1e-9, abs=1e-18)
    assert blocks["map_cell"].sum() == pytest.approx(30e-6 * 4 * CYCLE, rel=1e-3)
    parts = dict(dict(table["parts"])["map_cell"])
    assert parts["M3"].sum() == pytest.approx(20e-6 * 4 * CYCLE, rel=1e-3)
    assert sum(parts.values()) == pytest.approx(blocks["map_cell"], rel=1e-9, abs=1e-18)
    assert table["energy"].sum() == pytest.approx(3.3 * table["supply"].sum(), rel=1e-9)


def test_missing_record_names_the_file(tmp_path):
    with pytest.raises(ChargeError) as error:
        charge.rate_table(str(tmp_path))
    assert str(error.value) == f"{tmp_path / 'charge.txt'}: missing"


def test_truncated_record_names_the_file(tmp_path):
    time = samples(4801, 100)
    write_record(tmp_path, time, synthetic_columns(time, 100))
    path = tmp_path / "charge.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ChargeError) as error:
        charge.rate_table(str(tmp_path))
    message = str(error.value)
    assert message.startswith(f"{path}: ") and "\n" not in message


def test_record_that_stops_early_names_the_file(tmp_path):
    time = samples(2401, 100)
    write_record(tmp_path, time, synthetic_columns(time, 100))
    with pytest.raises(ChargeError, match="charge.txt: "):
        charge.rate_table(str(tmp_path))


def test_missing_column_names_the_file(tmp_path):
    (tmp_path / "charge.txt").write_text("time supply\n0 0\n")
    with pytest.raises(ChargeError, match=r"charge.txt: no column"):
        charge.read_record(str(tmp_path / "charge.txt"))


def test_window_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text("power_from = 2.2E-05\npower_to 0.000162\n")
    with pytest.raises(ChargeError, match="line 2 is not 'name = value'"):
        charge.read_values(str(path), ["power_from", "power_to"])
