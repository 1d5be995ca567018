# ==============================================================================
# test_sizing.py
# Tests of the sizing file reader
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import sizing

CASES = Path(__file__).resolve().parent / "cases"

BASE = """kit = "sky130A"

[pd]
w = 1.00
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = {ax_w}
l = 0.15
"""


def write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

def test_project_sizing_loads():
    cell = sizing.load()
    assert cell.kit == "sky130A"
    assert (cell.pd.w, cell.pd.l) == (0.785, 0.15)
    assert cell.ax.w >= sizing.W_MIN_UM


def test_width_at_bin_edge_loads(tmp_path):
    cell = sizing.load(write(tmp_path, BASE.format(ax_w="0.42")))
    assert cell.ax.w == 0.42


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def test_width_just_under_bin_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"sizing.toml:12: \[ax\] w = 0.415 um is under"):
        sizing.load(write(tmp_path, BASE.format(ax_w="0.415")))


def test_width_off_grid_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"off the 0.005 um grid"):
        sizing.load(write(tmp_path, BASE.format(ax_w="0.423")))


def test_wrong_kit_fails():
    with pytest.raises(sizing.SizingError, match=r"sizing_nokit.toml:6: kit 'nokit' is not supported"):
        sizing.load(CASES / "sizing_nokit.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"can't be read"):
        sizing.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"not valid TOML"):
        sizing.load(write(tmp_path, BASE.format(ax_w="0.42").replace("[pu]", "[pu")))


def test_missing_device_fails(tmp_path):
    text = BASE.format(ax_w="0.42").split("[ax]")[0]
    with pytest.raises(sizing.SizingError, match=r"needs a \[ax\] table"):
        sizing.load(write(tmp_path, text))


def test_text_width_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"must be a number"):
        sizing.load(write(tmp_path, BASE.format(ax_w='"wide"')))


def test_unknown_key_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"sizing.toml:2: unknown key 'corner'"):
        sizing.load(write(tmp_path, BASE.format(ax_w="0.42").replace("\n", '\ncorner = "tt"\n', 1)))
