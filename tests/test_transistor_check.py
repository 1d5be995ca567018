# ==============================================================================
# test_transistor_check.py
# Tests of the transistor check against ngspice
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from redportsizer import spot_check
from redportsizer.surrogate import accuracy, lattice, transistor, transistor_check

from test_transistor import Flat

ROOT   = Path(__file__).resolve().parent.parent
MODELS = ROOT / "build" / "size_models"


def row(device="nfet", corner="tt", temp_c=27, **figures):
    values = {"id_median": 0.01, "id_p95": 0.05, "gmid_median": 0.02}
    values.update(figures)
    return accuracy.Row(device, corner, temp_c, values)


class FlatCache:
    """Every size gets the lattice of the stand-in model of test_transistor.py."""

    def lattice(self, device, w_um, l_um, corner, temp_c):
        return lattice.build(Flat(device, temp_c), w_um, l_um)


def points(current, gm):
    """Two points at VGS 0.9 V, VDS 0.1 V, VSB 0 with the given ngspice id and gm."""
    ones = np.ones(2)
    return spot_check.Points(path=Path("nfet_tt_27.npz"), device="nfet", model="m", corner="tt", temp_c=27,
                             w_um=np.array([0.6, 1.2]), l_um=0.2 * ones, vgs=0.9 * ones, vds=0.1 * ones,
                             vsb=0.0 * ones, data={"id": np.asarray(current), "gm": np.asarray(gm)})


# ------------------------------------------------------------------------------
# Errors against hand values
# ------------------------------------------------------------------------------

# The stand-in gives 20 uA at VGS 0.9 V, VDS 0.1 V (test_acm.py), and
#   gm = IS * 2 (q_f - q_r) / (n phi_t)
#      = 0.398702 uA * 2 * (8.17758 - 4.83654) / (1.25 * 0.0258649) = 82.402 uS
#   gm/ID = 4.1201 per V
GM_HAND = 82.402e-6


def test_model_gm_matches_the_hand_value():
    current, slopes = transistor.channel(lattice.build(Flat(), 0.6, 0.2), 0.9, 0.1, 0.0)
    assert current[0] == pytest.approx(20e-6, rel=1e-5)
    assert slopes[0, 0] == pytest.approx(GM_HAND, rel=1e-4)


def test_errors_against_hand_values():
    # ngspice 10 % high in id, and gm/ID 5 % low: |20/22 - 1| = 0.090909, |4.1201/3.91410 - 1| = 0.052632
    id_error, gmid_error = transistor_check.errors(FlatCache(), points([22e-6, 20e-6],
                                                                      [22e-6 * 0.95 * 4.1201, GM_HAND]))
    assert id_error == pytest.approx([0.090909, 0.0], abs=2e-5)
    assert gmid_error == pytest.approx([0.052632, 0.0], abs=3e-5)


def test_summary_of_hand_errors():
    # p95 of (0.01, 0.02, 0.05): 0.02 + 0.9 * (0.05 - 0.02) = 0.047
    found = transistor_check.summarise([0.05, 0.01, 0.02], [0.03, 0.01, 0.02])
    assert found == pytest.approx({"id_median": 0.02, "id_p95": 0.047, "gmid_median": 0.02})


@pytest.mark.parametrize("id_error, gmid_error, text", [
    ([], [], "can't be summarised"),
    ([0.1, np.nan], [0.1, 0.1], "not finite"),
    ([0.1, 0.1], [np.inf, 0.1], "not finite"),
])
def test_summary_refuses_empty_or_non_finite_errors(id_error, gmid_error, text):
    with pytest.raises(transistor_check.CheckError, match=text):
        transistor_check.summarise(id_error, gmid_error)


def test_a_zero_current_fails_with_its_file():
    with pytest.raises(transistor_check.CheckError, match=r"nfet_tt_27.npz: an error is not finite"):
        transistor_check.condition_row(FlatCache(), points([20e-6, 0.0], [GM_HAND, 0.0]))


# ------------------------------------------------------------------------------
# Limits and worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [name for name, _, _ in transistor_check.TARGETS])
def test_each_limit_just_past_and_just_under(name):
    limit = transistor_check.LIMITS[name]
    past = transistor_check.misses([row(**{name: 1.001 * limit})])
    under = transistor_check.misses([row(**{name: 0.999 * limit})])
    assert [miss[0] for miss in past] == [name] and under == []


@pytest.mark.parametrize("order", [0, 1])
def test_worst_condition_in_both_orders(order):
    rows = [row(corner="ss", id_p95=0.20), row(corner="ff", id_p95=0.12)]
    if order:
        rows.reverse()
    (miss,) = transistor_check.misses(rows)
    assert miss[1].corner == "ss" and miss[2] == 0.20


def test_pending_verdicts():
    miss = [("id_p95", row(), 0.2, 0.1)]
    assert "2 targets missed" in transistor_check.pending_verdict(miss, ["id_p95_below"], listed=False)
    assert "1 targets missed" in transistor_check.pending_verdict([], ["id_p95_below"], listed=False)
    assert "drop" in transistor_check.pending_verdict([], [], listed=True)
    assert transistor_check.pending_verdict(miss, [], listed=True) is None
    assert transistor_check.pending_verdict([], ["id_p95_below"], listed=True) is None
    assert transistor_check.pending_verdict([], [], listed=False) is None


def test_grid_misses_are_read(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("id_median_below 0.19 0.03 nfet ss -40 C\n")
    assert transistor_check.grid_misses(path) == ["id_median_below"]
    path.write_text("")
    assert transistor_check.grid_misses(path) == []


def test_missing_or_garbled_grid_misses_fail(tmp_path):
    with pytest.raises(transistor_check.CheckError, match=r"misses.txt: can't be read"):
        transistor_check.grid_misses(tmp_path / "misses.txt")
    (tmp_path / "misses.txt").write_text("id_median_sideways 0.2 0.03 nfet tt 27 C\n")
    with pytest.raises(transistor_check.CheckError, match=r"unknown target 'id_median_sideways'"):
        transistor_check.grid_misses(tmp_path / "misses.txt")


# ------------------------------------------------------------------------------
# One operating point against ngspice
# ------------------------------------------------------------------------------

# At W 0.6 um, L 0.2 um, tt, 27 C, VGS 1.2 V, VDS 0.4 V, VSB 0.3 V the size
# models of `make fit` read id 2.1 % low and gm 8.6 % low (nfet), and id 0.5 %
# high and gm 5.8 % low (pfet), so 15 % holds them and a factor of 2 or
# exchanged gate and drain falls far outside. The models must be built first.
BIAS      = (1.2, 0.4, 0.3)
TOLERANCE = 0.15


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_id_and_gm_against_an_ngspice_operating_point(tmp_path, device):
    cache = lattice.Cache(MODELS)
    model = cache.lattice(device, 0.6, 0.2, "tt", 27)
    measured_id, measured_gm, _, _ = transistor_check.operating_point(device, 0.6, 0.2, *BIAS, "tt", 27, tmp_path)
    sign = transistor.SIGN[device]
    vgs, vds, vsb = BIAS
    bulk = 0.0 if device == "nfet" else 1.8
    source = bulk + sign * vsb

    found = transistor.drain_current(model, vd=source + sign * vds, vg=source + sign * vgs, vs=source, vb=bulk)
    assert sign * found.id[0] == pytest.approx(measured_id, rel=TOLERANCE)
    assert found.d_vg[0] == pytest.approx(measured_gm, rel=TOLERANCE)

    exchanged = transistor.drain_current(model, vd=source + sign * vgs, vg=source + sign * vds, vs=source,
                                         vb=bulk)
    assert abs(exchanged.id[0] / found.id[0] - 1.0) > 0.5
