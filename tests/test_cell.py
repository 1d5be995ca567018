# ==============================================================================
# test_cell.py
# Tests of the cell equations of the surrogate
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from redportsizer import bounds, reference, sizing
from redportsizer.surrogate import acm, cell, gidl, lattice, size_gp

from test_transistor import Curved, Flat

ROOT   = Path(__file__).resolve().parent.parent
MODELS = ROOT / "build" / "size_models"
VDD    = 1.8


class StandInCache:
    """Every size gets the lattice of one stand-in model of test_transistor.py."""

    def __init__(self, model=Flat):
        self.model = model

    def lattice(self, device, w_um, l_um, corner, temp_c):
        return lattice.build(self.model(device, temp_c), w_um, l_um)

    def gidl(self, device, corner, temp_c):
        return gidl.GidlModel(device, corner, temp_c, np.log([0.42, 2.0]), np.log([0.15, 0.5]),
                              np.array([0.01, 1.8]), np.full((2, 2, 2), np.log(gidl.FLOOR_A)))


def stand_in(count=1, shifts=None, model=Curved):
    sizes = np.tile([1.0, 0.15, 0.42, 0.15, 0.42, 0.15], (count, 1))
    return cell.Cell.build(StandInCache(model), sizes, "tt", 27, shifts)


@pytest.fixture(scope="module")
def hand_cells():
    """The committed sizing on the real size models, at tt 27 C and ss -40 C."""
    cache = lattice.Cache(MODELS)
    sizes = cell.population([sizing.load()])
    return {(corner, temp): cell.Cell.build(cache, sizes, corner, temp) for corner, temp in (("tt", 27), ("ss", -40))}


# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

def test_node_beside_a_rail_settles_within_the_step_limit():
    model = stand_in()
    on = {port: VDD for port in cell.PORTS}
    found = model.transfer("q", np.zeros(3, dtype=int), np.array([0.0, 0.9, VDD]), VDD, on, on)
    assert found.converged.all() and found.steps <= cell.NEWTON_STEPS
    assert VDD - 1e-4 < found.voltage[0] < VDD
    assert 0.0 < found.voltage[2] < 0.9


def test_unsettled_point_is_no_figure(monkeypatch):
    monkeypatch.setattr(cell, "NEWTON_STEPS", 1)
    model = stand_in()
    assert np.isnan(cell.read_snm(model, VDD)[0])
    assert np.isnan(cell.read_current(model, VDD).current_ua[0])


def test_long_step_out_of_a_rail_tail_is_not_settled():
    """A pull-down linear in v under a fixed current, its slope twice too steep (as the surrogate's
    can be at microvolts of VDS), seen from the solver's nearest start to 0 V. The first Newton step
    lands near 7e-8 V, less than the tolerance from where it began, with the root at 11 mV: the
    point must be left unsettled or settle at the root, never at 7e-8 V."""
    root, steep, span = 0.011, 2.0, 0.39

    def balance(v, index):
        return np.log(root) - np.log(v), -steep / v

    found = cell.solve(balance, np.zeros(1), np.full(1, span), guess=np.full(1, 1e-16))
    assert not found.converged[0] or abs(found.voltage[0] - root) < cell.TOLERANCE_V
    assert found.converged[0] or np.isnan(found.voltage[0])


def test_twin_access_devices_carry_one_current_twice():
    """Both wordlines on: the transfer that takes the two access devices as one equals the one with the
    B device shifted by 1e-12 V, which takes them apart."""
    on = {port: np.full(5, VDD) for port in cell.PORTS}
    members, vin = np.zeros(5, dtype=int), np.linspace(0.0, VDD, 5)
    model, apart = stand_in(), stand_in(shifts={"axb_q": 1e-12})
    assert model.twin_access("q", members, on, on) and not apart.twin_access("q", members, on, on)
    off = {"a": np.full(5, VDD), "b": np.zeros(5)}
    assert not model.twin_access("q", members, off, on)
    together = model.transfer("q", members, vin, VDD, on, on).voltage
    assert np.allclose(together, apart.transfer("q", members, vin, VDD, on, on).voltage, rtol=0, atol=1e-8)


def test_copies_carry_shifts_of_their_own():
    """Two copies of two sizings, the second copy with the pull-down shifted: the first copy reads as
    the cell, the second as the cell built with the shift."""
    base = stand_in(count=2)
    copies = base.copies(2).shifted({"pd_q": np.array([0.0, 0.0, 0.05, 0.05])})
    assert copies.count == 4
    found = cell.read_snm(copies, VDD)
    assert found[:2] == pytest.approx(cell.read_snm(base, VDD), rel=1e-12)
    assert found[2:] == pytest.approx(cell.read_snm(stand_in(count=2, shifts={"pd_q": 0.05}), VDD), rel=1e-12)
    assert found[2] != pytest.approx(found[0], rel=1e-3)


def test_cell_over_conditions_gives_each_condition_s_figures():
    """The committed sizing and the pick of a short run at tt 27 C and ss -40 C in one cell: point
    c * 2 + k reads as sizing k in the cell of condition c alone, and hold leakage is refused."""
    cache = lattice.Cache(MODELS)
    sizes = np.vstack([cell.population([sizing.load()]), [[0.725, 0.155, 0.910, 0.290, 0.650, 0.290]]])
    conditions = [("tt", 27), ("ss", -40)]
    both = cell.Cell.over_conditions(cache, sizes, conditions)
    assert both.count == 4 and both.corner is None
    for figure in (lambda model: cell.read_snm(model, VDD), lambda model: cell.write_trip(model, VDD).trip_mv):
        found = figure(both)
        for place, (corner, temp) in enumerate(conditions):
            alone = figure(cell.Cell.build(cache, sizes, corner, temp))
            assert np.array_equal(found[2 * place:2 * place + 2], alone)
    with pytest.raises(cell.CellError, match="one corner and temperature"):
        cell.hold_leakage(both, VDD)


# ------------------------------------------------------------------------------
# Picks over ports, sides and stored values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a_q", "b_qb"), ("b_qb", "a_q")])
def test_least_and_greatest_pick_per_sizing_in_either_order(order):
    values = {"a_q": np.array([1.0, 5.0]), "b_qb": np.array([2.0, 3.0])}
    cases = {name: values[name] for name in order}
    assert cell.least(cases)[0].tolist() == [1.0, 3.0]
    assert cell.least(cases)[1] == ["a_q", "b_qb"]
    assert cell.greatest(cases)[0].tolist() == [2.0, 5.0]
    assert cell.greatest(cases)[1] == ["b_qb", "a_q"]


def test_least_of_an_unsettled_case_is_no_figure():
    value, _ = cell.least({"a_q": np.array([np.nan, 1.0]), "b_q": np.array([0.5, 2.0])})
    assert np.isnan(value[0]) and value[1] == 1.0


@pytest.mark.parametrize("weak", ["axa_q", "axb_qb"])
def test_read_current_picks_the_weaker_access_device(weak):
    found = cell.read_current(stand_in(shifts={weak: 0.1}), VDD)
    expected = f"{weak[2]}_{weak.split('_')[1]}"
    assert found.case == [expected]
    others = [value[0] for name, value in found.cases.items() if name != expected]
    assert found.current_ua[0] < min(others)


@pytest.mark.parametrize("weak", ["axa_q", "axb_qb"])
def test_write_trip_picks_the_weaker_access_device(weak):
    found = cell.write_trip(stand_in(shifts={weak: 0.05}), VDD)
    expected = f"{weak[2]}_{weak.split('_')[1]}"
    assert found.case == [expected]
    assert all(found.wrote[name][0] for name in found.wrote)
    others = [value[0] for name, value in found.cases.items() if name != expected]
    assert found.trip_mv[0] < min(others)


@pytest.mark.parametrize("leaky, state", [("pu_q", "q_low"), ("pu_qb", "qb_low")])
def test_hold_leakage_picks_the_leakier_stored_value(leaky, state):
    total, names, cases = cell.hold_leakage(stand_in(shifts={leaky: -0.1}), VDD)
    assert names == [state]
    assert total[0] == max(value[0] for value in cases.values())
    assert total[0] > 2 * min(value[0] for value in cases.values())


@pytest.mark.parametrize("weak, lobe", [("pd_q", "q"), ("pd_qb", "qb")])
def test_read_snm_is_the_smaller_lobe(weak, lobe):
    sound = cell.read_snm(stand_in(), VDD)[0]
    weakened = cell.read_snm(stand_in(shifts={weak: 0.05}), VDD)[0]
    assert weakened < sound - 5


# ------------------------------------------------------------------------------
# Hand checks on the real models
# ------------------------------------------------------------------------------

def test_read_current_matches_the_hand_solution(hand_cells):
    """Read current at ss, -40 C from the node equation written out with the ACM equations.

    At the low node Q, with QB at the supply and both wordlines on:
        ID(PD; VGS = VDD, VDS = V) + ID(PU) = ID(AX-A) + ID(AX-B),
        ID = IS (if - ir),   i = q^2 + 2 q,   q + ln q = (VP - V) / phi_t + 1,
    with VT, n and log IS of each device read off its lattice at its own bias."""
    model = hand_cells[("ss", -40)]
    phi = acm.thermal_voltage(-40)

    def acm_current(role, vgs, vds, vsb):
        values, _ = model.stacks[role].parameters(np.array([vgs]), np.array([vds]), np.array([vsb]),
                                                  members=np.array([0]))
        vt, n, log_is = (value[0] for value in values)
        forward = acm.charge((vgs - vt) / (n * phi))
        reverse = acm.charge((vgs - vt - n * vds) / (n * phi))
        return np.exp(log_is) * (forward * (forward + 2) - reverse * (reverse + 2))

    def node(v):
        pull_down = acm_current("pd", VDD, v, 0.0)
        pull_up = acm_current("pu", 0.0, VDD - v, 0.0)
        access = acm_current("ax", VDD - v, VDD - v, v)
        return pull_up + 2 * access - pull_down

    low = optimize.brentq(node, 1e-6, 0.9, xtol=1e-9)
    hand_ua = 1e6 * acm_current("ax", VDD - low, VDD - low, low)
    found = cell.read_current(model, VDD)
    assert found.nodes["q"][0][0] == pytest.approx(low, abs=2e-4)
    assert found.current_ua[0] == pytest.approx(hand_ua, rel=2e-3)
    assert 50 < hand_ua < 200


def test_hold_curves_of_one_crossing_give_no_retention(hand_cells):
    model = hand_cells[("tt", 27)]
    assert cell.holds(model, 0.05)[0] == 0.0
    assert cell.holds(model, 0.6)[0] == 1.0
    found = cell.retention_voltage(model, 0.6)[0] / 1e3
    assert cell.holds(model, found)[0] == 1.0
    assert cell.holds(model, round(found - cell.RETENTION_V, 6))[0] == 0.0


# ------------------------------------------------------------------------------
# Inputs refused
# ------------------------------------------------------------------------------

def test_missing_model_file_is_named(tmp_path):
    cache = lattice.Cache(tmp_path)
    with pytest.raises(size_gp.SizeModelError, match=r"nfet_tt_27"):
        cell.Cell.build(cache, cell.population([sizing.load()]), "tt", 27)


def test_sizing_off_the_grid_is_refused():
    with pytest.raises(cell.CellError, match=r"sizing 0: pu_l 0.152 um is off the 0.005 um grid"):
        cell.population([[1.0, 0.15, 0.42, 0.152, 0.42, 0.15]])


def test_sizing_out_of_bounds_is_refused():
    limits = bounds.load()
    with pytest.raises(cell.CellError, match=r"sizing 1: ax_w 2.005 um is outside 0.42 to 2 um of .*dp8t_bounds.toml"):
        cell.population([[1.0, 0.15, 0.42, 0.15, 0.42, 0.15], [1.0, 0.15, 0.42, 0.15, 2.005, 0.15]], limits)


def test_sizing_of_the_wrong_length_is_refused():
    with pytest.raises(cell.CellError, match=r"sizing 0: 5 values where the cell has 6"):
        cell.population([[1.0, 0.15, 0.42, 0.15, 0.42]])


def test_unknown_shift_is_refused():
    with pytest.raises(cell.CellError, match=r"shift of 'pd_x'"):
        stand_in(shifts={"pd_x": 0.1})


def test_hold_curves_of_finding_7_give_zero_snm():
    """fs, 125 C, 0.30 V: the hold curves cross once, where the rotation alone reads +4 mV."""
    cache = lattice.Cache(MODELS)
    model = cell.Cell.build(cache, cell.population([sizing.load()]), "fs", 125)
    assert cell.hold_snm(model, 0.30)[0] == 0.0
    assert cell.hold_snm(model, 0.45)[0] > 10.0


# ------------------------------------------------------------------------------
# End of the held state on a write walk
# ------------------------------------------------------------------------------

HIGH = np.array([1.6, 1.4, 1.2, 1.0, 0.8])
LOW  = np.array([0.1, 0.2, 0.3, 0.5, 0.9])


def test_fold_is_the_vertex_of_the_parabola():
    # 0.5 (x - 1.1)^2 + 0.3 at the walk's points: the vertex is 0.3 V
    walk = 0.5 * (HIGH - 1.1) ** 2 + 0.3
    trips, wrote = cell.trip_of(HIGH, walk[None], LOW[None])
    assert trips[0] == pytest.approx(0.3) and wrote[0]


def test_crossing_is_interpolated_where_the_nodes_meet():
    # Q - QB is 0.5 at 1.0 V and -0.1 at 0.8 V, so they meet 5/6 of the way
    walk = np.array([1.5, 1.2, 0.9, 0.6, 0.3])
    trips, wrote = cell.trip_of(HIGH, walk[None], LOW[None])
    assert trips[0] == pytest.approx(0.6 - 5 / 6 * 0.3) and wrote[0]


def test_bitline_below_ground_first_is_no_write():
    walk = np.array([1.5, 1.0, 0.5, -np.inf, 0.2])
    trips, wrote = cell.trip_of(HIGH, walk[None], LOW[None])
    assert trips[0] == 0.0 and not wrote[0]


def test_points_above_the_supply_at_the_top_are_passed_over():
    walk = np.array([np.inf, 1.2, 0.9, 0.6, 0.3])
    trips, _ = cell.trip_of(HIGH, walk[None], LOW[None])
    assert trips[0] == pytest.approx(0.35)


def test_unsettled_walk_is_no_figure():
    walk = np.array([1.5, np.nan, 0.9, 0.6, 0.3])
    trips, wrote = cell.trip_of(HIGH, walk[None], LOW[None])
    assert np.isnan(trips[0]) and not wrote[0]


# ------------------------------------------------------------------------------
# Figures against the committed ngspice reference of the landed cell
# ------------------------------------------------------------------------------

def landed_reference(figure, corner, temp_c, vdd=1.8):
    rows = reference.load(ROOT / "tests" / "cases" / "sized_reference.csv")
    return reference.value(rows, "landed", figure, corner, temp_c, vdd)


def test_write_trip_matches_the_bench_at_its_worst_corner():
    cache = lattice.Cache(MODELS)
    model = cell.Cell.build(cache, cell.population([sizing.load()]), "fs", 125)
    found = cell.write_trip(model, VDD)
    assert found.trip_mv[0] == pytest.approx(landed_reference("write_trip_mv", "fs", 125), rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: the sized cell's surrogate hold leakage at tt, 27 C is 4.39 pA "
                                       "against ngspice's 5.11 pA, 14 % low (doc/benches.rst Section 8)")
def test_hold_leakage_matches_the_bench(hand_cells):
    total, _, _ = cell.hold_leakage(hand_cells[("tt", 27)], VDD)
    assert total[0] == pytest.approx(landed_reference("hold_leakage_pa", "tt", 27), rel=0.05)


def test_strided_retention_scan_gives_the_full_scan(hand_cells):
    model = hand_cells[("tt", 27)]
    full = cell.retention_voltage(model, 0.6)
    assert cell.retention_voltage(model, 0.6, stride=7)[0] == full[0]
    assert cell.retention_voltage(model, 0.6, stride=100)[0] == full[0]
