# ==============================================================================
# test_cost.py
# Tests of the surrogate and ngspice cost benchmark
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import bounds, cost, near, sizing, spec
from redportsizer.surrogate import search

ROOT      = Path(__file__).resolve().parent.parent
CANDIDATE = sizing.Sizing(kit=sizing.KIT, pd=sizing.Device(1.0, 0.15), pu=sizing.Device(0.42, 0.15),
                          ax=sizing.Device(0.42, 0.15), path=Path("hand"))


def row(name, figure, low=None, high=None, statistic=None, conditions=None):
    conditions = conditions or (spec.Condition("tt", -40, 1.8), spec.Condition("ss", 125, 1.8))
    return spec.Row(name=name, figure=figure, low=low, high=high, unit="mV", statistic=statistic, stretch=False,
                    conditions=tuple(conditions), source="hand.toml")


def clock(readings):
    values = iter(readings)
    return lambda: next(values)


# ------------------------------------------------------------------------------
# Timing and ratio
# ------------------------------------------------------------------------------

def test_ratio_of_unequal_times():
    assert cost.ratio(450.0, 3.0) == pytest.approx(150.0)
    assert cost.ratio(3.0, 450.0) == pytest.approx(1 / 150)


def test_ratio_refuses_a_zero_surrogate_time():
    with pytest.raises(cost.CostError, match="over 0.0 s"):
        cost.ratio(450.0, 0.0)


def test_timed_reads_both_clocks():
    result, timing = cost.timed(lambda: "done", clock([10.0, 12.5]), clock([1.0, 3.25]))
    assert result == "done"
    assert timing == cost.Timing(2.5, 2.25)


def test_total_of_timings():
    assert cost.total([cost.Timing(2.0, 1.5), cost.Timing(3.0, 2.5)]) == cost.Timing(5.0, 4.0)
    assert cost.total([]) == cost.Timing(0.0, 0.0)


def test_run_plan_times_each_run_one_at_a_time(tmp_path):
    runs = [cost.Run("butterfly", spec.Condition("tt", -40, 1.8), 1, ("read_snm",)),
            cost.Run("write_trip", spec.Condition("tt", 27, 1.4), 40, ("write_trip_mc_1v4",))]
    called = []

    def runner(run, candidate, cell_path, netlist, work):
        called.append(run.label)
        assert Path(cell_path).is_file() and Path(netlist).is_file()
        return {"figure_mv": 1.0}, ""

    # wall 0 -> 2 and 10 -> 15, CPU 0 -> 1.5 and 1.5 -> 5.5
    outcomes = cost.run_plan(runs, CANDIDATE, tmp_path / "work", runner, clock([0.0, 2.0, 10.0, 15.0]),
                             clock([0.0, 1.5, 1.5, 5.5]))
    assert called == ["butterfly_tt_-40C_1.8V", "mc_write_trip_tt_27C_1.4V"]
    assert [outcome.timing for outcome in outcomes] == [cost.Timing(2.0, 1.5), cost.Timing(5.0, 4.0)]
    spent = cost.total(outcome.timing for outcome in outcomes)
    assert spent == cost.Timing(7.0, 5.5)
    assert cost.ratio(spent.cpu, 0.5) == pytest.approx(11.0)


# ------------------------------------------------------------------------------
# Plan of ngspice runs
# ------------------------------------------------------------------------------

def test_plan_covers_every_condition_of_every_row():
    rows = [entry for entry in spec.load() if entry.figure != search.AREA_ROW]
    runs = cost.plan(spec.load())
    assert len(runs) == sum(len(entry.conditions) for entry in rows)

    # every (row, condition) once
    planned = sorted((name, run.condition.corner, run.condition.temp_c, run.condition.vdd)
                     for run in runs for name in run.rows)
    wanted = sorted((entry.name, condition.corner, condition.temp_c, condition.vdd)
                    for entry in rows for condition in entry.conditions)
    assert planned == wanted

    # mismatch rows as decks of 40 samples, the rest single-cell runs
    mismatch = [entry for entry in rows if entry.statistic]
    decks = [run for run in runs if run.samples > 1]
    assert len(decks) == sum(len(entry.conditions) for entry in mismatch) == 4
    assert {run.samples for run in decks} == {near.MC_SAMPLES} == {40}
    assert all(run.samples == 1 for run in runs if run not in decks)
    assert len(runs) == 56


def test_plan_runs_retention_from_the_top_supply():
    runs = [run for run in cost.plan(spec.load()) if run.bench == "retention"]
    assert len(runs) == 10 and {run.condition.vdd for run in runs} == {1.8}


def test_plan_shares_a_run_between_rows_of_one_condition():
    rows = [row("first", "butterfly.read_snm_mv", low=120), row("second", "butterfly.read_snm_mv", low=150)]
    runs = cost.plan(rows)
    assert len(runs) == 2 and all(run.rows == ("first", "second") for run in runs)


def test_plan_refuses_an_unknown_statistic():
    with pytest.raises(cost.CostError, match=r"hand.toml: row 'spread' has statistic 'sigma'"):
        cost.plan([row("spread", "butterfly.read_snm_mv", high=0.25, statistic="sigma")])


def test_plan_refuses_a_mismatch_row_without_a_deck():
    with pytest.raises(cost.CostError, match="retention', which has no mismatch deck"):
        cost.plan([row("drv_spread", "retention.drv_mv", high=0.25, statistic="sigma/mean")])


# ------------------------------------------------------------------------------
# ngspice figures of a row
# ------------------------------------------------------------------------------

def outcome(bench, condition, values, samples=1):
    return cost.Outcome(cost.Run(bench, condition, samples, ()), values, "", cost.Timing(1.0, 1.0))


def test_ngspice_figure_is_the_worst_condition():
    cold, hot = spec.Condition("tt", -40, 1.8), spec.Condition("ss", 125, 1.8)
    outcomes = [outcome("butterfly", cold, {"read_snm_mv": 300.0}), outcome("butterfly", hot, {"read_snm_mv": 250.0})]
    low = cost.ngspice_figure(row("read_snm", "butterfly.read_snm_mv", low=120), outcomes)
    assert low.each == (300.0, 250.0) and low.worst == 250.0 and low.where == hot

    outcomes = [outcome("retention", cold, {"drv_mv": 410.0}), outcome("retention", hot, {"drv_mv": 120.0})]
    high = cost.ngspice_figure(row("retention", "retention.drv_mv", high=600), outcomes)
    assert high.worst == 410.0 and high.where == cold


def test_ngspice_figure_of_a_mismatch_row_is_sigma_over_mean():
    condition = spec.Condition("tt", 27, 1.4)
    values = {"read_snm_mc_mean_mv": 200.0, "read_snm_mc_sigma_mv": 20.0}
    found = cost.ngspice_figure(row("mc", "butterfly.read_snm_mv", high=0.25, statistic="sigma/mean",
                                    conditions=(condition,)), [outcome("butterfly", condition, values, 40)])
    assert found.worst == pytest.approx(0.1)


def test_ngspice_figure_none_where_a_condition_has_none():
    cold, hot = spec.Condition("tt", -40, 1.8), spec.Condition("ss", 125, 1.8)
    outcomes = [outcome("write_trip", cold, {"write_trip_mv": 400.0}),
                outcome("write_trip", hot, {"write_trip_mv": None})]
    found = cost.ngspice_figure(row("write_trip", "write_trip.write_trip_mv", low=250), outcomes)
    assert found.each == (400.0, None) and found.worst is None


def test_ngspice_figure_refuses_a_condition_not_run():
    cold = spec.Condition("tt", -40, 1.8)
    with pytest.raises(cost.CostError, match=r"row 'read_snm' at ss, 125 C, 1.8 V has 0 ngspice runs"):
        cost.ngspice_figure(row("read_snm", "butterfly.read_snm_mv", low=120),
                            [outcome("butterfly", cold, {"read_snm_mv": 300.0})])


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_sizing_is_refused_with_its_path(tmp_path, capsys):
    missing = tmp_path / "absent.toml"
    assert cost.main(["--sizing", str(missing), "--work", str(tmp_path / "work"),
                      "--report", str(tmp_path / "cost.txt")]) == 1
    assert f"{missing}: can't be read" in capsys.readouterr().err
    assert not (tmp_path / "cost.txt").exists()


def test_sizing_outside_the_bounds_is_refused_with_its_file(tmp_path):
    path = tmp_path / "wide.toml"
    path.write_text('kit = "sky130A"\n[pd]\nw = 5.0\nl = 0.15\n[pu]\nw = 0.42\nl = 0.15\n[ax]\nw = 0.42\nl = 0.15\n')
    with pytest.raises(cost.CostError, match=rf"{path}: .*pd_w 5"):
        cost.load_candidate(path, bounds.load())
