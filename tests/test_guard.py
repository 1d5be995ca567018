# ==============================================================================
# test_guard.py
# Tests of the guard band derivation
# ==============================================================================

import argparse
import math
from pathlib import Path

import pytest

from redportsizer import near, reference, spec
from redportsizer.surrogate import guard

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """kind = "analog"
kit  = "sky130"

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.8
temp    = 27

[[spec]]
name    = "read_current"
figure  = "read_current.read_current_ua"
min     = 15
unit    = "uA"
corners = ["ss"]
at      = {temp = -40}
"""

HEADER = ",".join(reference.HEADER)


def read_current_row(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return near.study_rows(spec.load(path))[0]


def table(path, rows):
    path.write_text("# test table\n" + HEADER + "\n" + "".join(f"{row}\n" for row in rows))
    return path


def current_rows(values):
    return [f"{name},read_current_ua,ss,-40,1.8,{value},1.0," for name, value in values]


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def test_zero_figure_gets_an_absolute_guard():
    """A reference of exactly 0 mV adds its absolute error, so the guard stays finite."""
    term = guard.surrogate_term([(0.0, 4.0), (100.0, 101.0), (120.0, 118.0)])
    assert math.isfinite(term) and term == pytest.approx(3.6)


def test_pairs_without_a_surrogate_figure_are_left_out():
    assert guard.surrogate_term([(10.0, None), (10.0, 11.0)]) == pytest.approx(1.0)
    with pytest.raises(guard.GuardError, match="no pair"):
        guard.surrogate_term([(10.0, None)])


@pytest.mark.parametrize("losses", [[("a", 0.02), ("b", 0.07)], [("b", 0.07), ("a", 0.02)]])
def test_largest_loss_in_both_orders(losses):
    assert guard.largest_loss(losses) == ("b", 0.07)


def test_rc_better_than_schematic_gives_no_credit():
    assert guard.layout_term(120, -0.03) == 0.0
    assert guard.layout_term(120, 0.05) == pytest.approx(6.0)


def test_loss_sense_of_min_and_max_rows(tmp_path):
    rows = {row.name: row for row in near.study_rows(spec.load())}
    assert guard.loss_of(rows["read_snm"], 200.0, 190.0) == pytest.approx(0.05)
    assert guard.loss_of(rows["retention_voltage"], 400.0, 440.0) == pytest.approx(0.10)
    assert guard.loss_of(rows["retention_voltage"], 400.0, 360.0) == pytest.approx(-0.10)


@pytest.mark.parametrize("name, value, kept", [("read_snm", 59.99, False), ("read_snm", 60.0, True),
                                               ("read_snm", 0.0, False), ("retention_voltage", 1200.0, True),
                                               ("retention_voltage", 1200.01, False)])
def test_drawn_sizings_far_past_the_limit_are_left_out(name, value, kept):
    rows = {row.name: row for row in near.study_rows(spec.load())}
    assert guard.kept_for_loss(rows[name], value) is kept


def test_one_guard_by_hand_from_three_reference_rows(tmp_path):
    """Three sizings at 10, 20 and 25 uA, the surrogate at 11, 18 and 29 uA, a 5 % layout loss.

    By hand: errors 1, 2, 4 uA; 90th percentile 2 + 0.8 * (4 - 2) = 3.6 uA; layout
    0.05 * 15 = 0.75 uA; guard 4.35 uA."""
    row = read_current_row(tmp_path)
    rows = reference.load(table(tmp_path / "reference.csv", current_rows([("a", 10), ("b", 20), ("c", 25)])))
    index = near._index(rows)
    pairs = [(near.row_figure(row, index, name), found) for name, found in (("a", 11.0), ("b", 18.0), ("c", 29.0))]
    assert pairs == [(10.0, 11.0), (20.0, 18.0), (25.0, 29.0)]
    total = guard.surrogate_term(pairs) + guard.layout_term(row.limit, 0.05)
    assert total == pytest.approx(4.35)


# ------------------------------------------------------------------------------
# Derivation
# ------------------------------------------------------------------------------

def arguments(tmp_path, values):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    names = [name for name, _ in values]
    sizings = tmp_path / "sizings.csv"
    sizings.write_text("# test\nname,pd_w,pd_l,pu_w,pu_l,ax_w,ax_l\n"
                       + "".join(f"{name},1.000,0.150,0.420,0.150,0.420,0.150\n" for name in names))
    drawn = tmp_path / "drawn.csv"
    drawn.write_text("# test\nname,pd_w,pd_l,pu_w,pu_l,ax_w,ax_l\nd0,1.000,0.150,0.420,0.150,0.420,0.150\n")
    return argparse.Namespace(
        config=config, bounds=ROOT / "spec" / "dp8t_bounds.toml", sizings=[sizings],
        tables=[table(tmp_path / "reference.csv", current_rows(values))], layout_sizings=drawn,
        layout_schematic=[table(tmp_path / "schematic.csv", current_rows([("d0", 100)]))],
        layout_rc=table(tmp_path / "rc.csv", current_rows([("d0", 95)])),
        layout_mismatch=table(tmp_path / "mismatch.csv", ["d0,write_trip_mc_mean_mv,tt,27,1.4,300,1.0,"]),
        models=tmp_path / "no_models", mismatch=tmp_path / "no_mismatch.toml")


def test_row_short_of_near_limit_sizings_is_refused_with_its_count(tmp_path):
    values = [(f"s{index}", 10.0 + index) for index in range(3)] + [("far", 200.0)]
    found = guard.derive(arguments(tmp_path, values))
    assert len(found) == 1 and found[0].refused
    assert found[0].status == "refused: 3 near-limit sizings of 20"
    assert found[0].guard is None and found[0].layout_loss == pytest.approx(0.05)


def test_missing_reference_is_refused_with_its_file(tmp_path):
    args = arguments(tmp_path, [("a", 10.0)])
    args.tables = [tmp_path / "absent.csv"]
    with pytest.raises(reference.ReferenceTableError, match="absent.csv: can't be read"):
        guard.derive(args)


def test_garbled_reference_is_refused_with_file_and_line(tmp_path):
    args = arguments(tmp_path, [("a", 10.0)])
    args.tables = [table(tmp_path / "garbled.csv", ["a,read_current_ua,ss,-40,1.8,1O.5,1.0,"])]
    with pytest.raises(reference.ReferenceTableError, match=r"garbled.csv:3: value '1O.5' is not a number"):
        guard.derive(args)


def test_drawn_sizing_without_rc_figure_is_refused(tmp_path):
    args = arguments(tmp_path, [("a", 10.0)])
    args.layout_rc = table(tmp_path / "rc_other.csv", current_rows([("other", 95)]))
    with pytest.raises(guard.GuardError, match="rc_other.csv: no RC figure of d0"):
        guard.derive(args)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def sample_guards():
    return [guard.Guard("read_snm", "mV", 120, "min", 25, 20, 4.2, 1, 0.0627, "s28", 5, 11.7, guard.GUARD),
            guard.Guard("read_snm_mc_1v4", "", 0.25, "max", 3, 10, None, 0, 0.1, "s04", 8, None,
                        "refused: 3 near-limit sizings of 10")]


def test_table_reads_back(tmp_path):
    path = tmp_path / "guards.csv"
    path.write_text(guard.text(sample_guards()))
    assert path.read_text().splitlines()[0] == guard.FIRST
    found = guard.load(path)
    assert found["read_snm"].guard == pytest.approx(11.7) and not found["read_snm"].refused
    assert found["read_snm_mc_1v4"].refused and found["read_snm_mc_1v4"].guard is None


def test_garbled_table_is_refused_with_file_and_line(tmp_path):
    path = tmp_path / "guards.csv"
    path.write_text(guard.text(sample_guards()).replace(",11.7,", ",l1.7,"))
    with pytest.raises(guard.GuardError, match=r"guards.csv:4: guard 'l1.7' is not a number"):
        guard.load(path)


def test_guard_without_status_is_refused(tmp_path):
    path = tmp_path / "guards.csv"
    path.write_text(guard.text(sample_guards()).replace(",11.7,guard", ",none,guard"))
    with pytest.raises(guard.GuardError, match=r"guards.csv:4: status 'guard' with guard 'none'"):
        guard.load(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(guard.GuardError, match="absent.csv: can't be read"):
        guard.load(tmp_path / "absent.csv")
