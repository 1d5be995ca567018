# ==============================================================================
# test_batch.py
# Tests of the many-cell decks
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from redportsizer import batch, reference, sizing_table

ROOT      = Path(__file__).resolve().parent.parent
SIZINGS   = ROOT / "tests" / "cases" / "accuracy_sizings.csv"
REFERENCE = ROOT / "tests" / "cases" / "accuracy_reference.csv"


# ------------------------------------------------------------------------------
# Against the single-cell benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, corner, temp_c, tolerance", [
    ("butterfly",    "sf", 125, 0.02),
    ("write_trip",   "fs", -40, 2.0),
    ("read_current", "ss", -40, 0.001),
    ("leakage",      "tt", 27,  0.001),
])
def test_batch_matches_single_bench(tmp_path, kind, corner, temp_c, tolerance):
    """Two sizings in one deck give the committed single-cell figures of each (a second simulation)."""
    entries = [entry for entry in sizing_table.load(SIZINGS) if entry.name in ("s01", "s03")]
    rows = reference.load(REFERENCE)
    netlist = batch.sized_netlist(tmp_path / "cells.spice", [(entry.name, entry.sizing) for entry in entries])
    outcomes = batch.run(kind, [batch.subckt_name(entry.name) for entry in entries], [netlist], tmp_path / "run",
                         corner, temp_c, 1.8)
    figure = batch.FIGURES[kind][0]
    for entry, outcome in zip(entries, outcomes):
        expected = reference.value(rows, entry.name, figure, corner, temp_c, 1.8)
        assert outcome.reason == ""
        assert outcome.figures[figure] == pytest.approx(expected, abs=tolerance, rel=0.002)


def test_cells_in_one_deck_differ(tmp_path):
    """Each cell reads its own figure, so two sizings are not given one value."""
    entries = [entry for entry in sizing_table.load(SIZINGS) if entry.name in ("s01", "s03")]
    netlist = batch.sized_netlist(tmp_path / "cells.spice", [(entry.name, entry.sizing) for entry in entries])
    cells = [batch.subckt_name(entries[1].name), batch.subckt_name(entries[0].name)]
    outcomes = batch.run("read_current", cells, [netlist], tmp_path / "run", "ss", -40, 1.8)
    assert outcomes[0].figures["read_current_ua"] > outcomes[1].figures["read_current_ua"] + 10


# ------------------------------------------------------------------------------
# Write trip from waveforms
# ------------------------------------------------------------------------------

def ramp(side_q, flip_at):
    """A ramp from 1.8 V to 0 with Q and QB swapping at the bitline voltage `flip_at`."""
    time = np.linspace(0, batch.T_END, 1041)
    ramped = np.interp(time, [0, batch.TSTART, batch.TSTART + batch.TRAMP], [1.8, 1.8, 0.0])
    high = np.where(ramped > flip_at, 1.8, 0.0)
    return time, ramped, (high, 1.8 - high) if side_q else (1.8 - high, high)


def test_trip_at_the_crossing():
    time, ramped, (q, qb) = ramp(True, 0.45)
    trip, reason = batch.trip_of(time, ramped, q, qb, True)
    assert reason == ""
    assert trip == pytest.approx(0.45, abs=0.004)


def test_trip_of_the_qb_side():
    time, ramped, (q, qb) = ramp(False, 0.30)
    trip, reason = batch.trip_of(time, ramped, q, qb, False)
    assert trip == pytest.approx(0.30, abs=0.004)


def test_trip_of_the_wrong_side_fails():
    """A case read with the wrong stored side does not start in its state, so it gives no trip."""
    time, ramped, (q, qb) = ramp(True, 0.45)
    trip, reason = batch.trip_of(time, ramped, q, qb, False)
    assert trip is None and "before the ramp" in reason


def test_no_flip_gives_no_trip():
    time, ramped, _ = ramp(True, 0.45)
    trip, reason = batch.trip_of(time, ramped, np.full_like(time, 1.8), np.zeros_like(time), True)
    assert trip is None and "after it" in reason


# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(batch.BatchError, match="nokit"):
        batch.deck("butterfly", ["x"], [], "tt", 27, 1.8, kit="nokit")


def test_unknown_kind_and_corner_are_refused():
    with pytest.raises(batch.BatchError, match="kind 'ncurve'"):
        batch.deck("ncurve", ["x"], [], "tt", 27, 1.8)
    with pytest.raises(batch.BatchError, match="corner 'xx'"):
        batch.deck("butterfly", ["x"], [], "xx", 27, 1.8)


def test_deck_size_limit():
    batch.deck("leakage", ["x"] * batch.MOST_CELLS, [], "tt", 27, 1.8)
    with pytest.raises(batch.BatchError, match=f"1 to {batch.MOST_CELLS} cells"):
        batch.deck("leakage", ["x"] * (batch.MOST_CELLS + 1), [], "tt", 27, 1.8)


def test_mismatch_deck_takes_the_mismatch_section():
    text = batch.deck("butterfly", ["x", "x"], [], "tt", 27, 1.4, seed=3)
    assert ".option seed=3" in text
    assert [line.split()[-1] for line in text.splitlines() if line.startswith(".lib ")] == ["tt_mm"]


def test_garbled_output_is_refused(tmp_path):
    (tmp_path / "read_0_0.dat").write_text("supply v(x0.q)\n1.8 abc\n")
    with pytest.raises(batch.BatchError, match=r"read_0_0.dat:2: not a number"):
        batch._read_current(tmp_path, 1)


def test_missing_output_is_refused(tmp_path):
    with pytest.raises(batch.BatchError, match=r"trip_0_0.dat: can't be read"):
        batch._write_trip(tmp_path, 1)


def test_spread_by_hand():
    mean, sigma, ratio = batch.spread([1.0, 2.0, 3.0])
    assert (mean, sigma, ratio) == (2.0, 1.0, 2.0)
    assert batch.spread([1.0, None, 3.0]) is None
    with pytest.raises(batch.BatchError, match="at least two"):
        batch.spread([1.0])


# ------------------------------------------------------------------------------
# Operating points that needed stepping
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, found", [
    ("Note: Starting dynamic gmin stepping", True),
    ("Note: Starting source stepping", True),
    ("Note: Starting true gmin stepping", True),
    ("Note: Dynamic gmin stepping completed", False),
])
def test_stepping_notes(line, found):
    assert bool(batch.STEPPING.search(line)) == found


def test_cells_lost_in_a_stepped_deck_are_run_again_down_to_one(monkeypatch, tmp_path):
    """A cell lost only because its whole deck stepped gets its figure from a smaller deck; a cell lost
    alone is not decided; a cell that held keeps its figure from the first deck."""
    calls = []

    def fake_run(kind, cells, netlists, folder, corner, temp_c, vdd, seed=None, kit=None, reuse=False):
        calls.append(tuple(cells))
        outcomes = [batch.Outcome({}, f"cell {index} does not hold 1")
                    if cell == "bad" or (cell == "crowded" and len(cells) > 2)
                    else batch.Outcome({"read_current_ua": float(len(cells))}) for index, cell in enumerate(cells)]
        return batch._run_lost_again(kind, cells, netlists, folder, corner, temp_c, vdd, seed, kit, reuse, outcomes)

    monkeypatch.setattr(batch, "run", fake_run)
    found = fake_run("read_current", ["held", "crowded", "bad", "held"], [], tmp_path, "ss", -40, 1.8)
    assert found[0].figures == {"read_current_ua": 4.0} and found[3].figures == {"read_current_ua": 4.0}
    assert found[1].figures == {"read_current_ua": 1.0}
    assert found[2].figures == {} and batch.UNDECIDED in found[2].reason
    assert calls == [("held", "crowded", "bad", "held"), ("crowded",), ("bad",)]
