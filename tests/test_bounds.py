# ==============================================================================
# test_bounds.py
# Tests of the sizing bounds reader
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import bounds

CASES = Path(__file__).resolve().parent / "cases"

BASE = """kit     = "sky130A"
grid_um = {grid}

[pd]
w_um = [{pd_w_low}, 2.00]
l_um = [0.15, 0.50]

[pu]
w_um = [0.42, {pu_w_high}]
l_um = [0.15, 0.50]
{ax}"""

AX = """
[ax]
w_um = [0.42, 2.00]
l_um = [{ax_l_low}, 0.50]
"""


def write(tmp_path, grid="0.005", pd_w_low="0.42", pu_w_high="1.00", ax_l_low="0.15", ax=AX, extra=""):
    path = tmp_path / "bounds.toml"
    path.write_text(BASE.format(grid=grid, pd_w_low=pd_w_low, pu_w_high=pu_w_high,
                                ax=ax.format(ax_l_low=ax_l_low)) + extra)
    return path


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

def test_project_bounds_load():
    limits = bounds.load()
    assert limits.devices["pu"].w == (0.42, 1.0)
    assert limits.devices["pd"].l == (0.15, 0.5)
    assert limits.model_range("sky130_fd_pr__nfet_01v8").w == (0.42, 2.0)
    assert limits.model_range("sky130_fd_pr__pfet_01v8").w == (0.42, 1.0)


def test_bounds_at_kit_minimum_load(tmp_path):
    limits = bounds.load(write(tmp_path, pd_w_low="0.42", ax_l_low="0.15"))
    assert limits.devices["pd"].w[0] == 0.42


def test_equal_bounds_load(tmp_path):
    limits = bounds.load(write(tmp_path, pu_w_high="0.42"))
    assert limits.devices["pu"].w == (0.42, 0.42)


def test_model_range_spans_both_nfets(tmp_path):
    text = AX.replace("w_um = [0.42, 2.00]", "w_um = [0.42, 2.50]")
    limits = bounds.load(write(tmp_path, pd_w_low="0.60", ax=text))
    assert limits.model_range("sky130_fd_pr__nfet_01v8").w == (0.42, 2.5)


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

BAD_FILES = [
    ("width_under_kit_minimum",  {"pd_w_low": "0.415"},
     r"bounds.toml:5: \[pd\] w_um lower bound 0.415 um is under"),
    ("length_under_kit_minimum", {"ax_l_low": "0.145"},
     r"bounds.toml:14: \[ax\] l_um lower bound 0.145 um is under"),
    ("bound_off_grid",           {"pu_w_high": "1.002"},
     r"bounds.toml:9: \[pu\] w_um bound 1.002 is off the 0.005 um grid"),
    ("grid_off_layout_grid",     {"grid": "0.007"},
     r"bounds.toml:2: grid_um = 0.007 is not a multiple"),
    ("lower_above_upper",        {"pu_w_high": "0.415"},
     r"bounds.toml:9: \[pu\] w_um lower bound 0.42 um is above"),
    ("missing_device",           {"ax": ""},
     r"bounds.toml: needs a \[ax\] table"),
    ("unknown_key",              {"extra": "w_max = 2.0\n"},
     r"bounds.toml:15: unknown key 'w_max' in \[ax\]"),
    ("unknown_device",           {"extra": "\n[xx]\nw_um = [0.42, 1.0]\n"},
     r"bounds.toml:16: unknown key 'xx'"),
    ("bound_not_a_pair",         {"ax": AX.replace("w_um = [0.42, 2.00]", "w_um = 0.42")},
     r"\[ax\] w_um must be \[lower, upper\]"),
]


@pytest.mark.parametrize("changes, message", [case[1:] for case in BAD_FILES],
                         ids=[case[0] for case in BAD_FILES])
def test_bad_file_fails(tmp_path, changes, message):
    with pytest.raises(bounds.BoundsError, match=message):
        bounds.load(write(tmp_path, **changes))


def test_kit_not_on_machine_fails():
    with pytest.raises(bounds.BoundsError, match=r"bounds_nokit.toml:6: kit 'nokit' is not supported"):
        bounds.load(CASES / "bounds_nokit.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bounds.toml"
    path.write_text("kit = \n[pd\n")
    with pytest.raises(bounds.BoundsError, match=r"bounds.toml: not valid TOML"):
        bounds.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bounds.BoundsError, match=r"can't be read"):
        bounds.load(tmp_path / "absent.toml")
