import pytest

from megrim import seq_tb
from megrim.seq_tb import BenchError

GOOD = """fail at 1187.500 ns: clr_c meets phi2_c
unknown at 288.500 ns: bit is x
checks = 120
failures = 1
unknown_outputs = 1
end of megrim_seq_tb
"""


def test_figures_and_details():
    figures, details = seq_tb.parse_output(GOOD)
    assert figures == {"checks": 120, "failures": 1, "unknown_outputs": 1}
    assert details == ["fail at 1187.500 ns: clr_c meets phi2_c", "unknown at 288.500 ns: bit is x"]


def test_missing_end_marker():
    with pytest.raises(BenchError, match="did not reach"):
        seq_tb.parse_output(GOOD.replace("end of megrim_seq_tb\n", ""))


def test_watchdog_line_is_not_parsed():
    text = "watchdog: the stimulus did not end within 2000000 cycles\n"
    with pytest.raises(BenchError, match="cannot be parsed"):
        seq_tb.parse_output(text)


@pytest.mark.parametrize("line", [
    "failures = -1",
    "failures = 0.5",
    "failure = 0",
    "VCD info: dumpfile megrim_seq_tb.vcd opened for output.",
    "tb/megrim_seq_tb.sv:300: $finish called at 100 (1ps)",
])
def test_unknown_lines(line):
    with pytest.raises(BenchError, match="cannot be parsed"):
        seq_tb.parse_output(line + "\n" + GOOD)


def test_missing_figure():
    with pytest.raises(BenchError, match="no unknown_outputs"):
        seq_tb.parse_output(GOOD.replace("unknown_outputs = 1\n", ""))


def test_repeated_figure():
    with pytest.raises(BenchError, match="repeats failures"):
        seq_tb.parse_output("failures = 0\n" + GOOD)


def test_line_after_end_marker():
    with pytest.raises(BenchError, match="follows the end marker"):
        seq_tb.parse_output(GOOD + "failures = 0\n")


def test_no_checks():
    with pytest.raises(BenchError, match="no check"):
        seq_tb.parse_output(GOOD.replace("checks = 120", "checks = 0"))


def test_compile_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "tb").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb" / "megrim_seq_tb.sv").write_text("module megrim_seq_tb;\n  wire\nendmodule\n")
    (tmp_path / "rtl" / "megrim_seq.sv").write_text("module megrim_seq;\nendmodule\n")
    monkeypatch.chdir(tmp_path)
    assert seq_tb.main([str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out
