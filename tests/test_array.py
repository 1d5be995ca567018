# ==============================================================================
# test_array.py
# Tests of the dp8t_cell array placement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from redportsizer import sizing

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "dp8t_array.py"

sys.path.insert(0, str(ROOT / "layout"))

import dp8t_array  # noqa: E402
import dp8t_cell   # noqa: E402


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    return dp8t_cell.write(sizing.load(), tmp_path_factory.mktemp("cell") / "dp8t_cell.gds")


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def instances(layout):
    top = layout.cell(dp8t_array.ARRAY_NAME)
    return sorted((inst.trans.disp.x, inst.trans.disp.y, inst.trans.rot, inst.trans.is_mirror())
                  for inst in top.each_inst())


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("columns, rows, flipped", [
    ("step",   "step",   []),
    ("step",   "mirror", [(0, 1), (1, 1)]),
    ("mirror", "step",   [(1, 0), (1, 1)]),
    ("mirror", "mirror", [(1, 0), (0, 1), (1, 1)]),
])
def test_odd_columns_and_rows_are_flipped(columns, rows, flipped):
    width, height = 4000, 3000
    for column in range(2):
        for row in range(2):
            trans = dp8t_array.placement(column, row, width, height, columns, rows)
            box = kdb.Box(0, 0, width, height).transformed(trans)
            assert box == kdb.Box(column * width, row * height, (column + 1) * width, (row + 1) * height)
            assert (trans != kdb.Trans(column * width, row * height)) == ((column, row) in flipped)


def test_array_fills_its_grid(cell_gds):
    layout = dp8t_array.build(cell_gds, 3, 2, columns="mirror", rows="mirror")
    plan = dp8t_cell.Floorplan(sizing.load())
    box = layout.cell(dp8t_array.ARRAY_NAME).bbox()
    assert (box.left, box.bottom, box.width(), box.height()) == (0, 0, 3 * plan.width, 2 * plan.height)
    assert len(instances(layout)) == 6


def test_script_writes_array(tmp_path, cell_gds):
    completed = run_script("--cell", str(cell_gds), "--size", "2x2", "--out", str(tmp_path / "a.gds"))
    assert completed.returncode == 0, completed.stderr
    layout = kdb.Layout()
    layout.read(str(tmp_path / "a.gds"))
    assert len(instances(layout)) == 4


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_unknown_placement_fails():
    with pytest.raises(dp8t_array.ArrayError, match=r"rows placement must be one of step, mirror, not 'turn'"):
        dp8t_array.placement(0, 0, 10, 10, "step", "turn")


def test_empty_array_fails(cell_gds):
    with pytest.raises(dp8t_array.ArrayError, match=r"at least one column and one row, not 0 x 8"):
        dp8t_array.build(cell_gds, 0, 8)


def test_gds_without_cell_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(dp8t_array.ArrayError, match=r"other.gds: holds no cell dp8t_cell"):
        dp8t_array.build(tmp_path / "other.gds", 2, 2)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_text("not a layout\n")
    completed = run_script("--cell", str(tmp_path / "bad.gds"), "--out", str(tmp_path / "a.gds"))
    assert completed.returncode != 0
    assert "bad.gds: can't be read as GDS" in completed.stderr
    assert not (tmp_path / "a.gds").exists()


def test_garbled_size_fails(tmp_path, cell_gds):
    completed = run_script("--cell", str(cell_gds), "--size", "8by8", "--out", str(tmp_path / "a.gds"))
    assert completed.returncode != 0
    assert "size must be COLUMNSxROWS, not '8by8'" in completed.stderr
