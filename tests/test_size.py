# ==============================================================================
# test_size.py
# Tests of make size: inputs, points, figures and misses
# ==============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from redportsizer import size, sizing, spec
from redportsizer.surrogate import guard, search

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
GUARDS = ROOT / "spec" / "dp8t_guards.csv"


@pytest.fixture(scope="module")
def targets():
    return search.targets(spec.load(), guard.load(GUARDS), GUARDS)


def target(found, name):
    return next(entry for entry in found if entry.name == name)


def run_size(tmp_path, *extra):
    out = tmp_path / "size"
    status = size.main(["--out", str(out), "--population", "8", "--generations", "1", "--workers", "1", *extra])
    return status, out


def written(out):
    return sorted(path.name for path in out.iterdir()) if out.exists() else []


# ------------------------------------------------------------------------------
# Inputs that stop the run before a search
# ------------------------------------------------------------------------------

def config_copy(tmp_path, old, new, limits=False):
    """A copy of the configuration (or of its locked limits, with the configuration pointing at it)."""
    limits_text = (ROOT / "signoff" / "dp8t.limits.toml").read_text()
    config_text = (ROOT / "signoff" / "dp8t.toml").read_text()
    if limits:
        assert old in limits_text
        limits_text = limits_text.replace(old, new, 1)
    else:
        assert old in config_text
        config_text = config_text.replace(old, new, 1)
    (tmp_path / "limits.toml").write_text(limits_text)
    config_text = config_text.replace('include = "signoff/dp8t.limits.toml"', f'include = "{tmp_path / "limits.toml"}"')
    (tmp_path / "config.toml").write_text(config_text)
    return tmp_path / "config.toml"


def test_wrong_kit_stops_with_file_and_line(tmp_path, capsys):
    config = config_copy(tmp_path, 'kit  = "sky130"', 'kit  = "nokit"', limits=True)
    status, out = run_size(tmp_path, "--config", str(config))
    assert status == 1 and written(out) == []
    assert re.search(r"limits\.toml:7: kit 'nokit' is not the kit", capsys.readouterr().err)


def test_unknown_figure_stops_with_file_and_line(tmp_path, capsys):
    config = config_copy(tmp_path, 'figure  = "butterfly.read_snm_mv"', 'figure  = "butterfly.read_snm_uv"')
    status, out = run_size(tmp_path, "--config", str(config))
    assert status == 1 and written(out) == []
    assert re.search(r"config\.toml:\d+: row 'read_snm_1v2' names figure 'butterfly.read_snm_uv'",
                     capsys.readouterr().err)


def test_corner_without_models_stops_with_the_row(tmp_path, capsys):
    models = tmp_path / "models"
    models.mkdir()
    for path in (ROOT / "build" / "size_models").iterdir():
        if "_ss_" not in path.name:
            (models / path.name).symlink_to(path)
    status, out = run_size(tmp_path, "--models", str(models))
    assert status == 1 and written(out) == []
    assert "at ss, -40 C, which has no model" in capsys.readouterr().err


def test_garbled_guard_table_stops_with_file_and_line(tmp_path, capsys):
    text = GUARDS.read_text().replace("read_snm,mV,120,min,241", "read_snm,mV,120,min,many")
    (tmp_path / "guards.csv").write_text(text)
    status, out = run_size(tmp_path, "--guards", str(tmp_path / "guards.csv"))
    assert status == 1 and written(out) == []
    assert re.search(r"guards\.csv:4: near 'many' is not a number", capsys.readouterr().err)


def test_missing_guard_table_stops(tmp_path, capsys):
    status, out = run_size(tmp_path, "--guards", str(tmp_path / "none.csv"))
    assert status == 1 and written(out) == []
    assert "none.csv: can't be read" in capsys.readouterr().err


def test_bounds_with_no_feasible_point_write_nothing(tmp_path, capsys):
    status, out = run_size(tmp_path, "--bounds", str(CASES / "bounds_infeasible.toml"))
    assert status == 1 and written(out) == []
    assert "no point is feasible after 1 generations of 8" in capsys.readouterr().err


def test_size_has_no_prerequisite_on_the_study_or_the_guards():
    """make size reads the committed guard table; neither the accuracy study nor the guard derivation runs."""
    printed = subprocess.run(["make", "-n", "-B", "size"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "redportsizer.size" in printed
    for other in ("redportsizer.surrogate.guard", "redportsizer.surrogate.study", "redportsizer.near",
                  "build/guard", "build/accuracy"):
        assert other not in printed


# ------------------------------------------------------------------------------
# Points and conditions
# ------------------------------------------------------------------------------

class Point:
    def __init__(self, area):
        self.area, self.sizes = area, (area,)


def test_others_spread_along_area():
    front = [Point(area) for area in np.linspace(10.0, 13.0, 31)]
    others = size.spread_along_area(front, front[0], count=11)
    assert len(others) == 11 and front[0] not in others
    assert others[0].area == pytest.approx(10.1) and others[-1].area == pytest.approx(13.0)


def test_few_others_are_all_taken():
    front = [Point(area) for area in (11.0, 10.0, 12.0)]
    assert [p.area for p in size.spread_along_area(front, front[1])] == [11.0, 12.0]


def test_nominal_conditions(targets):
    assert size.nominal(target(targets, "read_snm").row) == [spec.Condition("tt", 27, 1.8)]
    assert size.nominal(target(targets, "read_current").row) == [spec.Condition("ss", -40, 1.8)]


def test_binding_rows_are_those_of_no_stretch(targets):
    assert [t.name for t in targets if size.binding(t)] == [
        "read_snm", "write_trip", "read_current", "read_snm_mc_1v4", "write_trip_mc_1v4", "read_snm_1v2",
        "write_trip_1v2"]


# ------------------------------------------------------------------------------
# ngspice figures and misses
# ------------------------------------------------------------------------------

def runs_of(values, figure="read_snm_mv"):
    runs = size.Runs()
    for (corner, temp_c, vdd), value in values.items():
        runs.index[(size.PICK, figure, corner, temp_c, vdd)] = value
    return runs


@pytest.mark.parametrize("first, second", [(150.0, 130.0), (130.0, 150.0)])
def test_worst_of_a_lower_row_in_both_orders(targets, first, second):
    row = target(targets, "read_snm")
    conditions = row.row.conditions[:2]
    runs = runs_of({(c.corner, c.temp_c, c.vdd): value for c, value in zip(conditions, (first, second))})
    value, condition = size.ngspice_figure(row, runs, size.PICK, conditions)
    assert value == 130.0 and condition == conditions[(first, second).index(130.0)]


@pytest.mark.parametrize("first, second", [(300.0, 450.0), (450.0, 300.0)])
def test_worst_of_an_upper_row_in_both_orders(targets, first, second):
    row = target(targets, "retention_voltage")
    conditions = row.row.conditions[:2]
    runs = size.Runs(retention={conditions[0]: first, conditions[1]: second})
    value, condition = size.ngspice_figure(row, runs, size.PICK, conditions)
    assert value == 450.0 and condition == conditions[(first, second).index(450.0)]


def test_condition_not_run_and_figure_none(targets):
    row = target(targets, "read_snm")
    first, second = row.row.conditions[:2]
    assert size.ngspice_figure(row, runs_of({}), size.PICK, [first]) == ("not run", None)
    runs = runs_of({(first.corner, first.temp_c, first.vdd): 150.0, (second.corner, second.temp_c, second.vdd): None})
    assert size.ngspice_figure(row, runs, size.PICK, [first, second]) == (None, second)


def test_sigma_over_mean_of_the_samples(targets):
    row = target(targets, "write_trip_mc_1v4")
    runs = size.Runs()
    runs.index[(size.PICK, "write_trip_mc_mean_mv", "tt", 27, 1.4)] = 400.0
    runs.index[(size.PICK, "write_trip_mc_sigma_mv", "tt", 27, 1.4)] = 50.0
    assert size.ngspice_figure(row, runs, size.PICK)[0] == pytest.approx(0.125)


def test_first_miss_skips_stretch_rows(targets):
    condition = spec.Condition("tt", 27, 1.8)
    figures = {t.name: (t.limit * (2.0 if t.low else 0.5), condition) for t in targets}
    figures["hold_leakage"] = (80.0, condition)
    assert size._first_miss(targets, figures) is None
    figures["write_trip_1v2"] = (249.9, condition)
    figures["read_current"] = (14.99, condition)
    miss = size._first_miss(targets, figures)
    assert miss[0].name == "read_current" and miss[1] == 14.99


def test_first_miss_of_a_row_not_run(targets):
    condition = spec.Condition("tt", 27, 1.8)
    figures = {t.name: (t.limit * (2.0 if t.low else 0.5), condition) for t in targets}
    figures["read_snm"] = ("not run", None)
    assert size._first_miss(targets, figures)[0].name == "read_snm"


def test_plan_runs_the_pick_everywhere_and_the_others_at_nominal(targets):
    plain, samples = size.plan(targets, ["front_01"], size.low_supply(targets))
    pick_points = {key for key, names in plain.items() if size.PICK in names}
    every = {(size.KIND_OF[t.row.figure], c) for t in targets if not t.row.statistic and t.row.figure in size.KIND_OF
             for c in t.row.conditions}
    assert every <= pick_points
    assert {key for key, names in plain.items() if "front_01" in names} == {
        ("butterfly", spec.Condition("tt", 27, 1.8)), ("butterfly", spec.Condition("tt", 27, 1.2)),
        ("write_trip", spec.Condition("tt", 27, 1.8)), ("write_trip", spec.Condition("tt", 27, 1.2)),
        ("read_current", spec.Condition("ss", -40, 1.8))}
    assert sorted(samples, key=str) == sorted([("butterfly", spec.Condition("tt", 27, 1.4)),
                                               ("write_trip", spec.Condition("tt", 27, 1.4)),
                                               ("butterfly", spec.Condition("tt", 27, 1.2)),
                                               ("write_trip", spec.Condition("tt", 27, 1.2))], key=str)
    assert len([key for key in pick_points if key[1].vdd == size.LOW_VDD]) == 20


def test_variants_of_the_pick():
    pick = sizing.from_values((0.725, 0.155, 0.91, 0.29, 0.65, 0.29), "pick")
    found = size.variants(pick)
    assert (found[size.PD_MIN].pd.w, found[size.PD_MIN].pd.l) == (sizing.W_MIN_UM, sizing.L_MIN_UM)
    assert found[size.AX_TWICE].ax.w == 1.3 and found[size.AX_TWICE].pd == pick.pd


def test_sizing_file_of_the_pick_reads_back(tmp_path):

    class Score:
        area, least = 11.1564, 0.1475

    pick = sizing.from_values((0.805, 0.150, 0.455, 0.195, 0.705, 0.290), "pick")
    path = tmp_path / "sizing.toml"
    path.write_text(size.sizing_text(pick, Score, "population 64"))
    assert path.read_text().splitlines()[0].startswith("# generated by make size")
    found = sizing.load(path)
    assert (found.pd, found.pu, found.ax) == (pick.pd, pick.pu, pick.ax)
