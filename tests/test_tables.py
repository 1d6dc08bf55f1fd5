import pytest

from megrim import tables
from megrim.tables import TableError


def write_run(folder, run, run_log="", post_log=None):
    path = folder / "map" / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(run_log)
    if post_log is not None:
        (path / "post.log").write_text(post_log)
    return path


def test_figures_from_both_logs(tmp_path):
    path = write_run(tmp_path, "tt", "Circuit: map\nfold_span_mv = 512\nnote = high\n",
                     "lyapunov = 0.41\nones_fraction = 4.9e-01\n")
    assert tables.read_figures(path) == {"fold_span_mv": 512.0, "lyapunov": 0.41, "ones_fraction": 0.49}


def test_run_without_logs_fails(tmp_path):
    (tmp_path / "map" / "tt").mkdir(parents=True)
    with pytest.raises(TableError, match="no run.log, post.log or command.log"):
        tables.read_figures(tmp_path / "map" / "tt")


@pytest.mark.parametrize("run, where", [
    ("tt", "tt"),
    ("grid_sf_temp_-40.0_vdd_3.0", "grid_sf, -40.0 C, 3.0 V"),
    ("ss_cold_temp_85", "ss_cold, 85 C"),
    ("ff_hot_vdd_3.6", "ff_hot, 3.6 V"),
])
def test_where_a_run_was_made(run, where):
    assert tables.describe(run) == where


@pytest.mark.parametrize("values", [(0.1, 0.3), (0.3, 0.1)])
def test_misses_in_both_orders(values):
    bounds = [("lyapunov", 0.2, None), ("ones_fraction", 0.45, 0.55)]
    first = {"lyapunov": values[0], "ones_fraction": 0.5}
    second = {"lyapunov": values[1], "ones_fraction": 0.56}
    names = ["lyapunov", "ones_fraction"]
    assert tables.misses(first, names, bounds) == (["lyapunov"] if values[0] < 0.2 else [])
    assert tables.misses(second, names, bounds) == (["lyapunov", "ones_fraction"] if values[1] < 0.2
                                                    else ["ones_fraction"])


def test_missing_figure_is_a_miss(tmp_path):
    write_run(tmp_path, "tt", "", "lyapunov = 0.4\n")
    write_run(tmp_path, "fs", "", "lyapunov = 0.1\nones_fraction = 0.5\n")
    lines, missed = tables.bench_table(tmp_path, "map", ["lyapunov", "ones_fraction"],
                                       [("lyapunov", 0.2, None)])
    assert missed == 2
    text = "\n".join(lines)
    assert "ones_fraction has no value" in text
    assert "     - no value" in text


def test_command_fails_without_runs(tmp_path, capsys):
    assert tables.main([str(tmp_path), "--title", "Grid", "--command", "make map_grid",
                        "--table", "map:lyapunov"]) == 1
    assert "no runs of bench map" in capsys.readouterr().err


def test_bad_bound_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", "", "lyapunov = 0.4\n")
    assert tables.main([str(tmp_path), "--title", "Grid", "--command", "make map_grid",
                        "--table", "map:lyapunov", "--bound", "lyapunov:low"]) == 1
    assert "is not NAME:MIN:MAX" in capsys.readouterr().err
