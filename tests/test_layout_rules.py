import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from megrim import layout_rules
from megrim.layout_rules import ACTIV, CONT, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL2

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def write_layout(path, boxes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, top_edge) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return str(path)


def run(path, capsys, cell=None):
    code = layout_rules.main([path] + (["--cell", cell] if cell else []))
    text = capsys.readouterr().out
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return code, figures, text


def violations(figures):
    return {name: value for name, value in figures.items() if name.endswith("_violations") and value}


# drawn pieces, in um

def n_active(x, y=0.0):
    return [(ACTIV, (x, y, x + 2.0, y + 1.0))]


def tie(x, y=0.0, contact=True):
    boxes = [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contact:
        boxes += [(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)), (METAL1, (x + 0.35, y + 0.35, x + 0.65, y + 0.65))]
    return boxes


def pair(layer, width, space, run, x=0.0, y=100.0):
    """Two lines of one width side by side, facing each other over run."""
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y, x + 2 * width + space, y + run))]


# clean layout

def test_clean_layout_passes(tmp_path, capsys):
    boxes = n_active(0.0) + tie(7.0)
    boxes += pair(METAL1, 1.0, 0.22, 20.0, x=0.0)
    boxes += [(METAL1, (2.22, 110.0, 12.0, 110.16))]
    boxes += pair(METAL2, 1.0, 0.24, 20.0, x=20.0)
    boxes += pair(METAL3, 12.0, 0.6, 20.0, x=40.0)
    boxes += pair(TOPMETAL2, 6.0, 5.0, 60.0, x=80.0)
    code, figures, text = run(write_layout(tmp_path / "clean.gds", boxes), capsys)
    assert code == 0, text
    assert violations(figures) == {}
    assert figures["lu_b_n_active_areas"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(7.0, abs=0.01)
    assert figures["metal1_wide_lines"] == 2
    assert figures["metal3_wide_10um_lines"] == 2
    assert figures["topmetal2_wide_lines"] == 2


def test_n_active_only_in_nwell_has_nothing_to_judge(tmp_path, capsys):
    boxes = n_active(0.0) + [(NWELL, (-1.0, -1.0, 3.0, 2.0))]
    code, figures, text = run(write_layout(tmp_path / "nwell.gds", boxes), capsys)
    assert code == 0
    assert figures["lu_b_n_active_areas"] == 0
    assert "no N+ active outside NWell" in text
    assert "lu_b_worst_um" not in figures


# LU.b

@pytest.mark.parametrize("gap, count", [(20.0, 0), (20.05, 1), (30.0, 1)])
def test_n_active_beyond_20_um_is_flagged(tmp_path, capsys, gap, count):
    boxes = n_active(0.0) + tie(gap)
    code, figures, text = run(write_layout(tmp_path / "far.gds", boxes), capsys)
    assert code == count
    assert figures["lu_b_violations"] == count
    assert figures["lu_b_worst_um"] == pytest.approx(gap, abs=0.01)
    if count:
        far = f"{min(gap - 20.0, 2.0):.3f}"
        assert f"LU.b violation: N+ active at (0.000, 0.000) to ({far}, 1.000) um" in text


def test_uncontacted_p_active_is_no_tie(tmp_path, capsys):
    boxes = n_active(0.0) + tie(4.0, contact=False)
    code, figures, text = run(write_layout(tmp_path / "open_tie.gds", boxes), capsys)
    assert code == 1
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_worst_um"] == float("inf")
    assert "no substrate tie in the layout" in text


def test_tie_ring_reaches_no_farther_than_20_um(tmp_path, capsys):
    strips = [(-31.0, -31.0, 31.0, -30.0), (-31.0, 30.0, 31.0, 31.0), (-31.0, -30.0, -30.0, 30.0), (30.0, -30.0, 31.0, 30.0)]
    boxes = [(ACTIV, strip) for strip in strips] + [(PSD, strip) for strip in strips]
    boxes += [(CONT, (-30.58, -30.58, -30.42, -30.42)), (METAL1, (-30.65, -30.65, -30.35, -30.35))]
    boxes += n_active(-1.0, -0.5)
    code, figures, text = run(write_layout(tmp_path / "ring.gds", boxes), capsys)
    assert code == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)
    assert "LU.b violation: N+ active at (-1.000, -0.500) to (1.000, 0.500) um" in text


# wide-metal spacing

@pytest.mark.parametrize("figure, layer, width, space, run_um", [
    ("metal1_wide_space_violations", METAL1, 1.0, 0.2, 5.0),
    ("metal2_wide_space_violations", METAL2, 1.0, 0.22, 5.0),
    ("metal4_wide_space_violations", METAL4, 0.4, 0.23, 5.0),
    ("metal1_wide_10um_space_violations", METAL1, 12.0, 0.5, 12.0),
    ("metal5_wide_10um_space_violations", METAL5, 10.01, 0.59, 10.01),
    ("topmetal2_wide_space_violations", TOPMETAL2, 6.0, 4.0, 60.0),
])
def test_wide_line_space_is_flagged(tmp_path, capsys, figure, layer, width, space, run_um):
    boxes = n_active(0.0) + tie(4.0) + pair(layer, width, space, run_um)
    code, figures, text = run(write_layout(tmp_path / "wide.gds", boxes), capsys)
    assert code == 1
    assert violations(figures) == {figure: 1}
    assert f"space {space:.3f} um at ({width:.3f}, 100.000) to ({width + space:.3f}, {100.0 + run_um:.3f}) um" in text


@pytest.mark.parametrize("layer, width, space, run_um", [
    (METAL1, 0.3, 0.2, 5.0),
    (METAL2, 0.39, 0.22, 5.0),
    (METAL1, 12.0, 0.5, 10.0),
    (TOPMETAL2, 5.0, 4.0, 60.0),
    (TOPMETAL2, 6.0, 4.0, 50.0),
])
def test_lines_on_the_bound_are_not_flagged(tmp_path, capsys, layer, width, space, run_um):
    boxes = n_active(0.0) + tie(4.0) + pair(layer, width, space, run_um)
    code, figures, text = run(write_layout(tmp_path / "bound.gds", boxes), capsys)
    assert code == 0, text
    assert violations(figures) == {}


@pytest.mark.parametrize("run_um, count", [(1.0, 0), (1.1, 1)])
def test_parallel_run_beside_a_wide_line(tmp_path, capsys, run_um, count):
    boxes = n_active(0.0) + tie(4.0)
    boxes += [(METAL1, (0.0, 100.0, 1.0, 110.0)), (METAL1, (1.2, 104.0, 1.36, 104.0 + run_um))]
    code, figures, text = run(write_layout(tmp_path / "stub.gds", boxes), capsys)
    assert code == count
    assert figures["metal1_wide_space_violations"] == count


def test_topmetal2_inside_inductor_is_left_out(tmp_path, capsys):
    boxes = n_active(0.0) + tie(4.0) + pair(TOPMETAL2, 6.0, 4.0, 60.0)
    boxes += [(IND, (-1.0, 99.0, 17.0, 161.0))]
    code, figures, text = run(write_layout(tmp_path / "inductor.gds", boxes), capsys)
    assert code == 0
    assert figures["topmetal2_wide_lines"] == 0


# unreadable input

def test_missing_file(tmp_path, capsys):
    code, figures, text = run(str(tmp_path / "absent.gds"), capsys)
    assert code == 2
    assert figures == {}


def test_missing_top_cell(tmp_path, capsys):
    path = write_layout(tmp_path / "named.gds", n_active(0.0) + tie(4.0), cell="fold_core")
    assert run(path, capsys, cell="other")[0] == 2
    assert run(path, capsys, cell="fold_core")[0] == 0


def test_empty_cell(tmp_path, capsys):
    assert run(write_layout(tmp_path / "empty.gds", []), capsys)[0] == 2


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert run(path, capsys)[0] == 2
    assert run(path, capsys, cell="second")[0] == 0


def test_garbled_file_from_the_command_line(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    clean = write_layout(tmp_path / "clean.gds", n_active(0.0) + tie(4.0))
    command = [sys.executable, "-m", "megrim.layout_rules"]
    result = subprocess.run(command + [str(garbled)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr
    result = subprocess.run(command + [clean], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "lu_b_violations = 0" in result.stdout
