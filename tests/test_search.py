# ==============================================================================
# test_search.py
# Tests of the cell search: guards, margins, worst conditions, pick and cache
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from redportsizer import bounds, spec
from redportsizer.surrogate import guard, lattice, mismatch, search, spread, study

ROOT   = Path(__file__).resolve().parent.parent
GUARDS = ROOT / "spec" / "dp8t_guards.csv"

# the sizer's pick of a short run, and the same with AX twice as wide
PICK     = (0.725, 0.155, 0.910, 0.290, 0.650, 0.290)
AX_TWICE = (0.725, 0.155, 0.910, 0.290, 1.300, 0.290)
HAND     = (1.000, 0.150, 0.420, 0.150, 0.420, 0.150)


@pytest.fixture(scope="module")
def targets():
    return search.targets(spec.load(), guard.load(GUARDS), GUARDS)


@pytest.fixture(scope="module")
def surrogate():
    limits = bounds.load()
    return lattice.Cache(ROOT / study.MODELS, limits), mismatch.load(ROOT / spread.MISMATCH, limits)


def target(found, name):
    return next(entry for entry in found if entry.name == name)


# ------------------------------------------------------------------------------
# Guards and margins
# ------------------------------------------------------------------------------

def test_guards_come_from_the_committed_table(targets):
    """Every row but area has a target, each with the table's guard or, where refused, its layout term."""
    table = guard.load(GUARDS)
    assert [entry.name for entry in targets] == [row.name for row in spec.load() if row.figure != search.AREA_ROW]
    assert target(targets, "read_snm").guard == pytest.approx(table["read_snm"].guard)
    assert target(targets, "read_current").guard == pytest.approx(0.126 * 15)
    assert target(targets, "read_current").source.startswith("layout term alone")


@pytest.mark.parametrize("step, met", [(1e-6, True), (-1e-6, False)])
def test_guard_just_past_and_just_under_a_lower_limit(targets, step, met):
    read_snm = target(targets, "read_snm")
    value = 120.0 + read_snm.guard + step
    assert (read_snm.margin([value])[0] >= 0) == met


@pytest.mark.parametrize("step, met", [(-1e-9, True), (1e-9, False)])
def test_guard_just_under_and_just_past_an_upper_limit(targets, step, met):
    statistic = target(targets, "read_snm_mc_1v4")
    value = 0.25 - statistic.guard + step
    assert (statistic.margin([value])[0] >= 0) == met


def test_margin_of_an_unsettled_figure_fails(targets):
    assert target(targets, "read_snm").margin([np.nan])[0] == search.UNSETTLED < 0


def test_guard_of_another_sense_is_refused(tmp_path):
    text = GUARDS.read_text().replace("read_snm,mV,120,min", "read_snm,mV,120,max")
    (tmp_path / "guards.csv").write_text(text)
    with pytest.raises(search.SearchError, match="guarded as max 120"):
        search.targets(spec.load(), guard.load(tmp_path / "guards.csv"), tmp_path / "guards.csv")


def test_row_with_no_guard_is_refused(tmp_path):
    lines = [line for line in GUARDS.read_text().splitlines() if not line.startswith("hold_leakage,")]
    (tmp_path / "guards.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(search.SearchError, match="no guard for row 'hold_leakage'"):
        search.targets(spec.load(), guard.load(tmp_path / "guards.csv"), tmp_path / "guards.csv")


# ------------------------------------------------------------------------------
# Worst condition
# ------------------------------------------------------------------------------

def test_worst_corner_changes_with_the_sizing(targets, surrogate):
    """Read SNM at 1.2 V is worst at sf, -40 C for the pick and at sf, 125 C with AX twice as wide."""
    row = target(targets, "read_snm_1v2")
    found = search.evaluate([row], np.array([PICK, AX_TWICE]), *surrogate)
    assert [(c.corner, c.temp_c) for c in found.worst[row.name]] == [("sf", -40), ("sf", 125)]
    table = found.each[row.name]
    assert found.figures[row.name][0] == pytest.approx(np.min(table[:, 0]))
    assert found.figures[row.name][1] == pytest.approx(np.min(table[:, 1]))


def test_worst_of_an_upper_row_is_the_greatest(targets, surrogate):
    row = target(targets, "retention_voltage")
    found = search.evaluate([row], np.array([HAND]), *surrogate)
    assert found.figures[row.name][0] in (0.0, 1.0)


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_smallest_area_outside_the_share(order):
    areas, margins = np.array([10.0, 12.0])[list(order)], np.array([0.1, 0.5])[list(order)]
    assert areas[search.pick(areas, margins)] == 10.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_largest_margin_inside_the_share(order):
    areas, margins = np.array([10.0, 10.19])[list(order)], np.array([0.1, 0.5])[list(order)]
    assert margins[search.pick(areas, margins)] == 0.5


def test_pick_share_edge():
    """10.2 is exactly 2 % over 10.0 and inside; 10.2001 is just outside."""
    assert search.pick([10.0, 10.2], [0.1, 0.5]) == 1
    assert search.pick([10.0, 10.2001], [0.1, 0.5]) == 0


def test_pick_tie_in_margin_goes_to_the_smaller_area():
    assert search.pick([10.1, 10.0], [0.3, 0.3]) == 1


def test_pick_of_nothing_is_refused():
    with pytest.raises(search.SearchError, match="no point is feasible"):
        search.pick([], [])


# ------------------------------------------------------------------------------
# Lattice cache
# ------------------------------------------------------------------------------

def test_cache_never_holds_more_than_its_bound():
    cache = lattice.Cache(ROOT / study.MODELS, bounds.load(), most=3)
    widths = (0.42, 0.5, 0.6, 0.7, 0.8, 0.5, 0.9)          # 0.5 is dropped before its second use
    for width in widths:
        cache.lattice("nfet", width, 0.15, "tt", 27)
        assert len(cache.lattices) <= 3
    assert cache.built == 7 and cache.reused == 0 and cache.dropped == 4


def test_cache_keeps_the_most_recently_used():
    cache = lattice.Cache(ROOT / study.MODELS, bounds.load(), most=2)
    for width in (0.42, 0.5, 0.42, 0.6):
        cache.lattice("nfet", width, 0.15, "tt", 27)
    assert {key[1] for key in cache.lattices} == {0.42, 0.6}


def test_cache_bound_of_none_is_refused():
    with pytest.raises(lattice.LatticeError, match="holds none"):
        lattice.Cache(ROOT / study.MODELS, bounds.load(), most=0)


# ------------------------------------------------------------------------------
# Judge and search
# ------------------------------------------------------------------------------

def test_screened_sizing_is_infeasible_with_no_mean_sigma(targets, surrogate):
    """A sizing that misses read SNM gets no mean/sigma run, and its mean/sigma constraints read 0."""
    limit = search.area_limit(spec.load())
    judge = search.Judge(targets, limit, *surrogate)
    bad, good = judge(np.array([PAST_SNM, PICK]))
    assert bad.screened and not bad.feasible(limit) and np.isnan(bad.figures["read_snm_mc_1v4"])
    constraints = dict(zip([t.name for t in targets], bad.constraints(targets, limit)))
    assert constraints["read_snm_mc_1v4"] == 0.0 and constraints["read_snm"] > 0
    assert not good.screened and good.feasible(limit)
    assert good.least == pytest.approx(min(value for name, value in good.margins.items()
                                           if name != "retention_voltage"))


# sizings whose first missed row, in the judge's order, is missed by less than its guard (write trip
# at 1.2 V, 259.9 mV against 250 mV and 277.7 after its guard) and by more (hold leakage 126.5 pA
# against 50 pA; read SNM 97.9 mV against 120 mV), and one over the area limit; figures of the
# surrogate at 9c40988, read off a full evaluation of 300 drawn sizings (seed 5)
WITHIN_GUARD = (0.720, 0.320, 0.620, 0.310, 0.435, 0.385)
PAST_LIMIT   = (0.525, 0.430, 0.915, 0.155, 0.585, 0.170)
PAST_SNM     = (0.485, 0.215, 0.530, 0.285, 0.665, 0.430)
OVER_AREA    = (2.000, 0.500, 1.000, 0.500, 2.000, 0.500)


def test_row_by_row_judge_keeps_the_full_evaluation_s_feasible_set_and_signs(targets, surrogate):
    """Against every row judged on every sizing: the same feasible sizings, the same margin on every
    row that the judge took, and a screened sizing always fails a row or the area."""
    limit = search.area_limit(spec.load())
    sizes = np.array([PICK, WITHIN_GUARD, PAST_LIMIT, PAST_SNM, AX_TWICE, OVER_AREA])
    scores = search.Judge(targets, limit, *surrogate)(sizes)
    full = search.margins(targets, search.evaluate(targets, sizes, *surrogate))
    areas = search.Area()(sizes)
    for index, score in enumerate(scores):
        feasible = areas[index] <= limit and all(full[t.name][index] >= 0 for t in targets)
        assert score.feasible(limit) == feasible
        for name, margin in score.margins.items():
            assert margin == pytest.approx(full[name][index], rel=1e-9, abs=1e-12)
        if score.screened:
            assert max(score.constraints(targets, limit)) > 0
    within, past, snm, over = scores[1:4] + scores[5:]
    assert within.screened and "write_trip_1v2" in within.margins and "read_snm_1v2" in within.margins
    assert within.margins["write_trip_1v2"] < 0 and "read_snm_mc_1v4" not in within.margins
    assert past.margins["hold_leakage"] < 0 and "write_trip" not in past.margins
    assert snm.margins["read_snm"] < 0 and "retention_voltage" not in snm.margins
    assert over.margins == {} and over.least_row == search.NO_ROW
    assert not scores[0].screened and scores[0].feasible(limit)


def test_same_seed_gives_the_same_search_and_pick():
    limits = bounds.load()
    rows = spec.load()
    found = search.targets(rows, guard.load(GUARDS), GUARDS)
    limit = search.area_limit(rows)
    results = []
    for _ in range(2):
        pool = search.Pool(found, limit, ROOT / study.MODELS, ROOT / spread.MISMATCH, limits.path, 1, 512)
        try:
            result = search.run(search.Grid(limits), pool, found, limit, "hold_leakage", population=8,
                                generations=2, seed=3)
        finally:
            pool.close()
        front = result.front
        chosen = front[search.pick([s.area for s in front], [s.least for s in front])].sizes if front else None
        results.append(([score.sizes for score in result.population], chosen,
                        [g.hypervolume for g in result.generations]))
    assert results[0] == results[1]
    volumes = results[0][2]
    assert all(later >= earlier for earlier, later in zip(volumes, volumes[1:]))


def test_grid_round_trip():
    grid = search.Grid(bounds.load())
    assert tuple(grid.sizes(grid.indices(np.array(PICK)))) == PICK
    assert tuple(grid.sizes(np.zeros(6))) == (0.42, 0.15, 0.42, 0.15, 0.42, 0.15)


# ------------------------------------------------------------------------------
# Stage profile
# ------------------------------------------------------------------------------

def generation(number, stages, wall=1.0, judged=64):
    return search.Generation(number, 64, judged, wall, stages)


def test_stage_totals_add_up_over_generations():
    found = search.stage_totals([generation(1, {"write walks": 1.5, "lattice builds": 0.5}),
                                 generation(2, {"write walks": 2.0})])
    assert found["write walks"] == pytest.approx(3.5) and found["lattice builds"] == pytest.approx(0.5)
    assert set(found) == set(search.STAGES) and found["leakage"] == 0.0


def test_profile_shares_of_the_first_and_last_generation():
    """The share of a stage is its CPU time over the column's whole; here 3 of 4 s and then 1 of 4 s."""
    lines = search.profile_lines([generation(1, {"transfer curves": 3.0, "lattice builds": 1.0}),
                                  generation(2, {"transfer curves": 1.0, "lattice builds": 3.0}, judged=60)])
    row = next(line for line in lines if line.strip().startswith("transfer curves")).split()
    assert row[2:] == ["3.00", "s", "75.0", "%", "1.00", "s", "25.0", "%", "4.00", "s", "50.0", "%"]
    judged = next(line for line in lines if line.strip().startswith("sizings judged")).split()
    assert judged[2:] == ["64", "60", "124"]


def test_stage_outside_the_list_is_refused():
    with pytest.raises(search.SearchError, match="stage 'solver'"):
        search.stage_totals([generation(3, {"solver": 1.0})])


def test_profile_of_no_generation_is_refused():
    with pytest.raises(search.SearchError, match="no generation"):
        search.profile_lines([])


# ------------------------------------------------------------------------------
# Hypervolume and convergence
# ------------------------------------------------------------------------------

REFERENCE = np.array([4.0, 4.0, 4.0])
THREE = np.array([[1.0, 2.0, 3.0], [2.0, 1.0, 3.0], [3.0, 3.0, 1.0]])


def test_hypervolume_of_three_points_by_hand():
    """Boxes to (4, 4, 4) of 6, 6 and 3; pairs overlap by 4, 1 and 1, all three by 1: 6 + 6 + 3 - 6 + 1 = 10."""
    assert search.hypervolume(THREE, REFERENCE) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("first", [True, False])
def test_dominated_point_adds_nothing_in_either_order(first):
    dominated = np.array([[2.5, 2.5, 3.5]])
    points = np.vstack([dominated, THREE] if first else [THREE, dominated])
    assert search.hypervolume(points, REFERENCE) == pytest.approx(10.0, rel=1e-12)


def test_point_on_the_reference_adds_nothing():
    """A point just inside the reference adds its small box; one on it adds nothing."""
    assert search.hypervolume(np.array([[3.999, 0.0, 0.0]]), REFERENCE) == pytest.approx(0.001 * 16, rel=1e-9)
    assert search.hypervolume(np.array([[4.0, 0.0, 0.0]]), REFERENCE) == 0.0
    assert search.hypervolume(np.zeros((0, 3)), REFERENCE) == 0.0


def test_garbled_points_are_refused():
    with pytest.raises(search.SearchError, match="finite"):
        search.hypervolume(np.array([[1.0, np.nan, 1.0]]), REFERENCE)
    with pytest.raises(search.SearchError, match="shape"):
        search.hypervolume(np.array([1.0, 2.0]), REFERENCE)


def test_reference_point_is_the_limits(targets):
    limit = search.area_limit(spec.load())
    assert list(search.reference_point(targets, limit, "hold_leakage")) == [14.0, 50.0, 0.0]
    with pytest.raises(search.SearchError, match="no row 'leak'"):
        search.reference_point(targets, limit, "leak")


@pytest.mark.parametrize("gain, settled", [(0.0049, 1), (0.0051, None)])
def test_settled_just_under_and_just_past_the_share(gain, settled):
    """Eleven generations each `gain` above the last: the one window gains 10 times that."""
    volumes = [1.0 + gain / 10 * step for step in range(11)]
    assert search.settled_after(volumes) == settled


def test_settled_after_the_last_gain():
    """A gain of 10 % at generation 6 and nothing after: the window from generation 5 holds the gain,
    every window from generation 6 on holds none."""
    volumes = [1.0] * 5 + [1.1] * 20
    assert search.settled_after(volumes) == 6
    assert search.settled_after(volumes[:10]) is None


def test_missing_hypervolume_is_refused():
    with pytest.raises(search.SearchError, match="no hypervolume"):
        search.settled_after([1.0, None, 1.0])
