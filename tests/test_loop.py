import os

import pytest

from megrim import loop, model
from megrim.model import ModelError


def test_loop_deck_includes_the_corner_then_the_circuit_rate_and_record():
    text = loop.loop_deck("/run/header.spice", "/run/cells.spice", "benches/loop_fast.inc")
    lines = text.splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert [os.path.relpath(path) for path in includes[2:]] == [
        "benches/loop_circuit.inc", "benches/loop_fast.inc", "benches/loop_record.inc"]
    model_line = next(line for line in lines if line.startswith(".model seq_cosim"))
    # ngspice lowercases the deck, so the program is reached through a lowercase link in the run's folder
    assert '["cosim/megrim_seq_cosim.vvp"]' in model_line
    assert model_line == model_line.lower()
    assert text.endswith("\n.end\n")


def test_map_deck_holds_the_copy_and_no_sequencer():
    text = loop.map_deck("/run/header.spice", "/run/cells.spice")
    assert "d_cosim" not in text
    includes = [os.path.relpath(line.split()[1]) for line in text.splitlines() if line.startswith(".include")][2:]
    assert includes == ["benches/bench_sources.inc", "benches/open_loop_copy.inc"]


def test_the_rate_files_name_their_record_times():
    for rate in ("benches/loop_fast.inc", "benches/loop_slow.inc"):
        with open(rate) as handle:
            names = {line.split("=")[0].split()[-1] for line in handle if line.startswith(".csparam")}
        assert names == {"power_from", "power_to", "record_stop", "level_time"}


def test_link_cosim_fails_without_the_program(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "COSIM", str(tmp_path / "no_cosim"))
    with pytest.raises(ModelError, match="make cosim"):
        loop.link_cosim(str(tmp_path))


def test_link_cosim_replaces_an_old_link(tmp_path, monkeypatch):
    cosim = tmp_path / "cosim_build"
    cosim.mkdir()
    (cosim / loop.PROGRAM).write_text("")
    monkeypatch.setattr(loop, "COSIM", str(cosim))
    run = tmp_path / "run"
    run.mkdir()
    os.symlink(str(tmp_path), run / loop.COSIM_LINK)
    loop.link_cosim(str(run))
    assert os.path.realpath(run / loop.COSIM_LINK) == str(cosim)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["benches/loop_fast.inc"]) == 1
    assert "signoff command bench" in capsys.readouterr().err


def test_main_fails_on_a_missing_rate_or_too_few_iterations(capsys):
    assert loop.main(["benches/no_rate.inc"]) == 1
    assert "no such file" in capsys.readouterr().err
    assert loop.main(["benches/loop_fast.inc", "--iterations", "1"]) == 1
    assert "at least 2" in capsys.readouterr().err


def test_a_failed_simulation_stops_the_bench(tmp_path, monkeypatch):
    def failing(directory, name, text):
        raise ModelError(f"ngspice ended with code 1 on {name}.sp")
    monkeypatch.setattr(model, "simulate", failing)
    monkeypatch.setattr(loop, "link_cosim", lambda directory: None)
    with pytest.raises(ModelError, match="map.sp"):
        loop.loop_figures(str(tmp_path), "h", "n", "benches/loop_fast.inc", 60, 2e-6)


def test_the_trip_bracket_skips_the_settling_iterations():
    # the first iterations read against a threshold still coming up from the operating point
    samples = [1.30, 1.10, 1.20, 1.25, 1.21, 1.35, 1.19, 1.26, 1.40]
    bits = [0, 1, 1, 1, 0, 1, 0, 1, 1]
    assert loop.trip_bracket(samples, bits, settling=4) == (pytest.approx(1.21), pytest.approx(1.26))


def test_a_trip_bracket_needs_both_bits():
    with pytest.raises(loop.MeasureError, match="bound no trip"):
        loop.trip_bracket([1.2, 1.3, 1.4, 1.5, 1.6, 1.7], [0, 0, 1, 1, 1, 1], settling=2)


@pytest.mark.parametrize("trip, outside", [(1.23, 0.0), (1.20, 0.01), (1.29, 0.03), (1.21, 0.0), (1.26, 0.0)])
def test_a_trip_outside_the_bracket_counts_its_distance(trip, outside):
    assert loop.trip_outside(trip, 1.21, 1.26) == pytest.approx(outside)


def test_the_model_trip_runs_only_when_asked(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(model, "simulate", lambda directory, name, text: None)
    monkeypatch.setattr(loop, "link_cosim", lambda directory: None)
    monkeypatch.setattr(loop.measure, "measure_loop",
                        lambda directory, iterations, start: ({"ones": 1}, {"x_n": [1.2], "bit": [1]}))
    monkeypatch.setattr(loop.measure, "read_levels", lambda path, names: {"power_uw": 99.0})
    monkeypatch.setattr(loop, "model_trip_figures", lambda *arguments: asked.append(arguments) or {"trip": 1})
    assert "trip" not in loop.loop_figures(str(tmp_path), "h", "n", "benches/loop_fast.inc", 60, 2e-6)
    assert loop.loop_figures(str(tmp_path), "h", "n", "benches/loop_fast.inc", 60, 2e-6, model_trip=True)["trip"] == 1
    assert len(asked) == 1


def test_a_mismatch_sample_skips_the_model_trip(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setattr(loop, "loop_figures", lambda *arguments: seen.append(arguments[-1]) or {"ones": 1})
    assert loop.main(["benches/loop_fast.inc", "--model-trip"]) == 0
    monkeypatch.delenv("SIGNOFF_SEED")
    assert loop.main(["benches/loop_fast.inc", "--model-trip"]) == 0
    assert seen == [False, True]
