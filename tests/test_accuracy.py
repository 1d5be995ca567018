# ==============================================================================
# test_accuracy.py
# Tests of the device-model error figures
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from redportsizer.surrogate import accuracy, devices

NAMES = [name for name, _, _, _ in accuracy.TARGETS]


class FixedModel:
    """A model that predicts VT, n and IS given to it, whatever the size."""

    def __init__(self, vt, current):
        self.vt, self.current = vt, current

    def evaluate(self, w_um, l_um, vgs, vds, vsb):
        return {"vt": np.full(np.shape(vgs), self.vt), "id": self.current(w_um, l_um, np.asarray(vgs))}


def sweep(w_um, l_um, kind, vgs, current, vth=0.6):
    count = len(vgs)
    return devices.Sweep(path=Path("nfet_tt_27.npz"), device="nfet", corner="tt", temp_c=27,
                         w_um=np.array(w_um), l_um=np.array(l_um), kind=np.array(kind),
                         vgs=np.array(vgs), vds=np.full(count, 0.9), vsb=np.zeros(count),
                         data={"id": np.array(current), "vth": np.full((len(w_um), count), vth)})


def row(**figures):
    values = {name: 0.5 * limit for name, limit, _, _ in accuracy.TARGETS}
    values.update(figures)
    return accuracy.Row("nfet", "tt", 27, values)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_size_errors_match_hand_values():
    # VT 0.61 V against 0.60 V is 10 mV; 1.1 uA against 1.0 uA is 10 %
    data = sweep([0.6], [0.2], ["check"], [0.3, 0.9], [[1e-6, 1e-6]])
    model = FixedModel(0.61, lambda w, l, vgs: np.full(vgs.shape, 1.1e-6))
    vt_error, id_error, below = accuracy.size_errors(model, data, 0)
    assert vt_error == pytest.approx([10.0, 10.0])
    assert id_error == pytest.approx([0.1, 0.1])
    assert below.tolist() == [True, False]


def test_summary_matches_hand_values():
    # below VT: 1, 2, 3, 10 % -> median 2.5 %, p95 = 3 + 0.85 * 7 = 8.95 %
    # above VT: 4, 6 %        -> median 5 %,   p95 = 4 + 0.95 * 2 = 5.9 %
    figures = accuracy.summarise([1.0, 2.0, 9.0, 4.0, 5.0, 6.0],
                                 [0.01, 0.02, 0.03, 0.10, 0.04, 0.06],
                                 [True, True, True, True, False, False])
    assert figures["vt_median_mv"] == pytest.approx(4.5)
    assert figures["id_median_below"] == pytest.approx(0.025)
    assert figures["id_p95_below"] == pytest.approx(0.0895)
    assert figures["id_median_above"] == pytest.approx(0.05)
    assert figures["id_p95_above"] == pytest.approx(0.059)


def test_region_without_points_fails():
    with pytest.raises(accuracy.AccuracyError, match=r"no point above VT"):
        accuracy.summarise([1.0, 2.0], [0.01, 0.02], [True, True])


def test_non_finite_error_fails():
    with pytest.raises(accuracy.AccuracyError, match=r"not finite"):
        accuracy.summarise([1.0, 2.0], [0.01, np.nan], [True, False])


def test_no_check_size_fails():
    data = sweep([0.6], [0.2], ["lattice"], [0.3, 0.9], [[1e-6, 1e-6]])
    with pytest.raises(accuracy.AccuracyError, match=r"no size of kind 'check'"):
        accuracy.condition_row(FixedModel(0.6, lambda w, l, v: np.full(v.shape, 1e-6)), data)


# ------------------------------------------------------------------------------
# Limits and worst rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_error_just_past_limit_is_a_miss(name):
    found = accuracy.misses([row(), row(**{name: 1.001 * accuracy.LIMITS[name]})])
    assert [(miss[0], miss[2]) for miss in found] == [(name, 1.001 * accuracy.LIMITS[name])]


@pytest.mark.parametrize("name", NAMES)
def test_error_just_under_limit_is_met(name):
    assert accuracy.misses([row(), row(**{name: 0.999 * accuracy.LIMITS[name]})]) == []


@pytest.mark.parametrize("name", NAMES)
def test_worst_row_in_both_orders(name):
    small, large = row(**{name: 0.2}), row(**{name: 0.3})
    large.corner = "ss"
    assert accuracy.worst([small, large], name).corner == "ss"
    assert accuracy.worst([large, small], name).corner == "ss"


def test_worst_of_nothing_fails():
    with pytest.raises(accuracy.AccuracyError, match=r"no rows"):
        accuracy.worst([], "vt_median_mv")


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def test_pending_row_is_found(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"redportsizer:surrogate:gp_models  x\n{accuracy.PENDING_ROW}  best 18 %\n")
    assert accuracy.pending_lists(path)
    path.write_text("redportsizer:surrogate:device_accuracy_other  x\n")
    assert not accuracy.pending_lists(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match=r"pending: can't be read"):
        accuracy.pending_lists(tmp_path / "pending")


def test_pending_verdicts():
    miss = [("id_p95_below", row(), 0.2, 0.1)]
    assert "has no row" in accuracy.pending_verdict(miss, listed=False)
    assert accuracy.pending_verdict([], listed=True) is None
    assert accuracy.pending_verdict(miss, listed=True) is None
    assert accuracy.pending_verdict([], listed=False) is None


# ------------------------------------------------------------------------------
# Bin edges
# ------------------------------------------------------------------------------

def test_edge_step_is_told_from_the_slope():
    # currents 1.00, 1.01, 1.03, 1.04 uA: steps 1 %, 1.98 %, 0.97 %, jump 1.98 - (1 + 0.97) / 2
    widths = [0.535, 0.545, 0.555, 0.565]
    currents = [[c, c] for c in (1.00e-6, 1.01e-6, 1.03e-6, 1.04e-6)]
    data = sweep(widths, [0.15] * 4, ["edge"] * 4, [0.1, 1.8], currents)
    model = FixedModel(0.6, lambda w, l, vgs: np.full(vgs.shape, 1.0e-6))
    (found,) = accuracy.edge_rows(model, data)
    jump = (1.03 / 1.01 - 1) - 0.5 * ((1.01 - 1) + (1.04 / 1.03 - 1))
    assert found["step_strong"] == pytest.approx(abs(jump))
    assert found["step_weak"] == pytest.approx(abs(jump))
    assert found["sizes"] == "0.535/0.15, 0.545/0.15, 0.555/0.15, 0.565/0.15"
