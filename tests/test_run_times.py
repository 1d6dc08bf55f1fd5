import os

import pytest

from megrim import run_times
from megrim.run_times import RunTimesError


def write(path, mtime):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("x\n")
    os.utime(path, (mtime, mtime))


def test_bench_times_sum_the_spans_of_the_runs(tmp_path):
    write(tmp_path / "spec/loop_fast/tt/loop.sp", 1000.0)
    write(tmp_path / "spec/loop_fast/tt/loop.log", 1300.0)
    write(tmp_path / "spec/loop_fast/ff_hot/loop.sp", 2000.0)
    write(tmp_path / "spec/loop_fast/ff_hot/sub/loop.log", 2100.0)
    write(tmp_path / "spec/map/tt/map.sp", 50.0)
    write(tmp_path / "spec/map/tt/sweep.txt", 60.0)
    times = run_times.bench_times(str(tmp_path))
    assert times == {"loop_fast": (2, 400.0, 300.0), "map": (1, 10.0, 10.0)}


def test_report_orders_benches_by_time_and_adds_faults(tmp_path):
    write(tmp_path / "spec/map/tt/a", 0.0)
    write(tmp_path / "spec/map/tt/b", 5.0)
    write(tmp_path / "spec/slicer/tt/a", 0.0)
    write(tmp_path / "spec/slicer/tt/b", 50.0)
    write(tmp_path / "faults/seq_slow_last/a", 0.0)
    write(tmp_path / "faults/seq_slow_last/b", 7.0)
    lines = run_times.report(str(tmp_path))
    assert lines[2].split() == ["slicer", "1", "50", "50"]
    assert lines[3].split() == ["map", "1", "5", "5"]
    assert lines[4].split() == ["all", "benches", "2", "55"]
    assert lines[5].split() == ["fault", "seq_slow_last", "7"]


def test_a_results_folder_without_benches_fails(tmp_path):
    with pytest.raises(RunTimesError, match="no spec folder"):
        run_times.bench_times(str(tmp_path))


def test_a_run_with_one_file_has_no_span(tmp_path):
    write(tmp_path / "spec/map/tt/a", 0.0)
    with pytest.raises(RunTimesError, match="no span"):
        run_times.bench_times(str(tmp_path))


def test_a_bench_without_runs_fails(tmp_path):
    os.makedirs(tmp_path / "spec/map")
    with pytest.raises(RunTimesError, match="no run folder"):
        run_times.bench_times(str(tmp_path))


def test_cpu_times_read_bash_times():
    times = run_times.cpu_times("0m1.500s 0m0.250s\n62m3.125s 1m0.000s\n")
    assert times == {"shell_user": 1.5, "shell_system": 0.25, "user": 3723.125, "system": 60.0}
    assert run_times.cpu_line("0m1.500s 0m0.250s\n62m3.125s 1m0.000s\n").startswith("3785 s ")


@pytest.mark.parametrize("text", ["", "0m1.5s 0m0.2s\n", "0m1.5s 0m0.2s\n1m2s 3.4\n", "a b\nc d\n"])
def test_garbled_times_fail(text):
    with pytest.raises(RunTimesError):
        run_times.cpu_times(text)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert run_times.main([str(tmp_path / "none")]) == 1
    assert "error:" in capsys.readouterr().err
