# ==============================================================================
# test_study.py
# Tests of the accuracy study and the sizer's rows
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import sizing, sizing_table, spec
from redportsizer.surrogate import study

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def pair(name, ngspice, surrogate, figure="write_trip_mv", corner="tt", temp_c=-40):
    return study.Pair(name, figure, corner, temp_c, 1.8, ngspice, surrogate)


GROUP = study.Group("write_trip", "write_trip_mv", (("tt", -40, 1.8), ("tt", 125, 1.8)), "mV")


# ------------------------------------------------------------------------------
# Errors, medians and the largest
# ------------------------------------------------------------------------------

def test_relative_error_and_its_sense():
    assert pair("s", 400.0, 440.0).error == pytest.approx(0.10)
    assert pair("s", 400.0, 360.0).error == pytest.approx(-0.10)


@pytest.mark.parametrize("ngspice, surrogate, expected", [
    (None, None, None), (None, 300.0, float("inf")), (300.0, None, float("inf")),
    (0.0, 0.0, 0.0), (0.0, 4.0, float("inf"))])
def test_error_without_a_figure_on_one_side(ngspice, surrogate, expected):
    assert pair("s", ngspice, surrogate).error == expected


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_median_and_largest_in_either_order(order):
    made = [pair("s00", 400.0, 404.0), pair("s01", 500.0, 400.0, temp_c=125), pair("s02", 300.0, 309.0)]
    found = study.summarise(GROUP, [made[index] for index in order])
    assert found.median == pytest.approx(0.03)
    assert found.largest.sizing == "s01" and found.largest_error == pytest.approx(0.20)
    assert found.count == 3 and found.neither == 0 and found.one_side == 0


def test_no_write_on_both_sides_is_counted_apart():
    made = [pair("s00", 400.0, 404.0), pair("s01", None, None), pair("s02", 300.0, None)]
    found = study.summarise(GROUP, made)
    assert (found.count, found.neither, found.one_side) == (2, 1, 1)
    assert found.largest.sizing == "s02"


def test_group_without_rows_fails():
    with pytest.raises(study.StudyError, match="no reference rows for write_trip"):
        study.summarise(GROUP, [pair("s00", 1.0, 1.0, figure="read_snm_mv")])


# ------------------------------------------------------------------------------
# Targets and the pending list
# ------------------------------------------------------------------------------

def summary_at(median, name="write_trip"):
    group = study.Group(name, "write_trip_mv", (), "mV")
    return study.Summary(group, 30, 0, 0, median, pair("s00", 1.0, 1.0), 1.0)


@pytest.mark.parametrize("median, met", [(0.0999, True), (0.1001, False)])
def test_target_just_under_and_just_past(median, met):
    found, problems = study.verdicts([summary_at(median)],
                                     set() if met else {"redportsizer:accuracy:write_trip"})
    assert found == {"write_trip": met} and problems == []


def test_missed_target_needs_its_pending_row():
    _, problems = study.verdicts([summary_at(0.2)], set())
    assert problems == ["write_trip misses its target and the pending list has no row "
                        "redportsizer:accuracy:write_trip"]


def test_met_target_must_leave_the_pending_list():
    _, problems = study.verdicts([summary_at(0.05)], {"redportsizer:accuracy:write_trip"})
    assert "must be dropped" in problems[0]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(study.StudyError, match="pending: can't be read"):
        study.listed_rows(tmp_path / "pending")


# ------------------------------------------------------------------------------
# Landed cell
# ------------------------------------------------------------------------------

def test_committed_landed_table_is_the_committed_sizing():
    study.check_landed(sizing_table.load(CASES / "sized_sizing.csv"), sizing.load())


def test_stale_landed_table_fails(tmp_path):
    stale = tmp_path / "landed.csv"
    stale.write_text("name,pd_w,pd_l,pu_w,pu_l,ax_w,ax_l\nlanded,1.1,0.15,0.42,0.15,0.42,0.15\n")
    with pytest.raises(study.StudyError, match=r"pd Device\(w=1.1, l=0.15\) is not the committed"):
        study.check_landed(sizing_table.load(stale), sizing.load())


def test_rc_figures_read_rows_and_leave_statistics_out(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "read_snm,sf temp=125,199.6,mV,layout\n"
                      'read_snm_mc_1v4,"tt vdd=1.4, sigma/mean of 40 samples",0.06,,layout\n'
                      "hold_leakage,tt,14.84,pA,layout\n")
    assert study.rc_figures(values) == {("read_snm", "sf", 125, 1.8): 199.6,
                                        ("hold_leakage", "tt", 27, 1.8): 14.84}


@pytest.mark.parametrize("text, message", [
    ("row,where\n", r"values.csv:1: header"),
    ("row,where,value,unit,netlist\nread_snm,sf temp=125,abc,mV,layout\n", r"values.csv:2: value 'abc'"),
    ("row,where,value,unit,netlist\nread_snm,sf cload=1p,1,mV,layout\n", r"values.csv:2: condition 'cload=1p'"),
    ("row,where,value,unit,netlist\nport_coupling,tt,15,mV,layout\n", r"holds none of the rows")])
def test_garbled_rc_figures_fail(tmp_path, text, message):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.rc_figures(values)


def test_missing_rc_figures_fail(tmp_path):
    with pytest.raises(study.StudyError, match="run signoff first"):
        study.rc_figures(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, value, met", [
    ("read_snm", 120.01, True), ("read_snm", 119.99, False),
    ("write_trip", 250.01, True), ("write_trip", 249.99, False),
    ("read_current", 15.01, True), ("read_current", 14.99, False),
    ("hold_leakage", 49.99, True), ("hold_leakage", 50.01, False),
    ("retention_voltage", 599.9, True), ("retention_voltage", 600.1, False),
    ("read_snm_mc_1v4", 0.2499, True), ("read_snm_mc_1v4", 0.2501, False)])
def test_row_limit_just_under_and_just_past(name, value, met):
    assert spec.row(spec.load(), name).meets(value) is met


def test_no_figure_never_meets_a_row():
    row = spec.row(spec.load(), "read_snm")
    assert not row.meets(None) and not row.meets(float("nan"))


def test_rows_carry_their_conditions():
    rows = spec.load()
    assert spec.row(rows, "read_current").conditions == (spec.Condition("ss", -40, 1.8),)
    assert len(spec.row(rows, "write_trip").conditions) == 10
    assert spec.row(rows, "read_snm_mc_1v2").conditions == (spec.Condition("tt", 27, 1.2),)


def test_unknown_row_fails():
    with pytest.raises(spec.SpecError, match="no row 'read_snm_2v0'"):
        spec.row(spec.load(), "read_snm_2v0")


def test_corner_of_an_unknown_process_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\n')
    with pytest.raises(spec.SpecError, match=r"bad.toml:3: corner 'tt' has process 'nokit'"):
        spec.load(config)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text("[[corner]\nname =\n")
    with pytest.raises(spec.SpecError, match=r"bad.toml: not valid TOML"):
        spec.load(config)


@pytest.mark.parametrize("row, message", [
    ("", r"bad.toml:6: row 'read_snm' has neither min nor max"),
    ("min = 120\nat = {cload = 1}\n", r"bad.toml:9: row 'read_snm' sets at.cload")])
def test_bad_row_fails(tmp_path, row, message):
    config = tmp_path / "bad.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n\n[[spec]]\nname = "read_snm"\n'
                      'figure = "butterfly.read_snm_mv"\n' + row)
    with pytest.raises(spec.SpecError, match=message):
        spec.load(config)
