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


# ------------------------------------------------------------------------------
# Sessions of several points
# ------------------------------------------------------------------------------

POINTS = [(-40, 1.8), (125, 1.2)]

# per kind: absolute and relative tolerance of the figures
SESSION_TOLERANCES = {
    "butterfly":    (0.05, 0.0),
    "write_trip":   (2.0,  0.0),
    "read_current": (0.0,  0.002),
    "leakage":      (0.0,  0.002),
}


# the butterfly and write trip sessions are held to the committed single-cell figures at both points,
# the operating point kinds to a single-point deck at the point that the reference lacks
COMMITTED = {"butterfly": (0.02, "read_snm_mv"), "write_trip": (2.0, "write_trip_mv")}


@pytest.mark.parametrize("kind", batch.KINDS)
def test_session_matches_single_point_decks(tmp_path, kind):
    """Two sizings at two points of one session give the figures of a single-point run at each point."""
    tolerance, relative = SESSION_TOLERANCES[kind]
    entries = [entry for entry in sizing_table.load(SIZINGS) if entry.name in ("s01", "s03")]
    netlist = batch.sized_netlist(tmp_path / "cells.spice", [(entry.name, entry.sizing) for entry in entries])
    cells = [batch.subckt_name(entry.name) for entry in entries]
    session = batch.run_points(kind, cells, [netlist], tmp_path / "session", "ss", POINTS)
    assert sorted(session) == sorted(POINTS)

    if kind in COMMITTED:
        committed, figure = COMMITTED[kind]
        rows = reference.load(REFERENCE)
        for temp_c, vdd in POINTS:
            for entry, in_session in zip(entries, session[(temp_c, vdd)]):
                expected = reference.value(rows, entry.name, figure, "ss", temp_c, vdd)
                assert in_session.reason == ""
                assert in_session.figures[figure] == pytest.approx(expected, abs=committed, rel=0.002)
    else:
        temp_c, vdd = POINTS[1]
        single = batch.run(kind, cells, [netlist], tmp_path / "single", "ss", temp_c, vdd)
        for in_session, alone in zip(session[(temp_c, vdd)], single):
            assert in_session.reason == alone.reason == ""
            for figure in batch.FIGURES[kind]:
                assert in_session.figures[figure] == pytest.approx(alone.figures[figure], abs=tolerance, rel=relative)
    assert session[POINTS[0]][0].figures != session[POINTS[1]][0].figures


def test_session_sets_the_temperature_after_every_reset():
    """ngspice's reset reloads the deck's .temp line, so a temperature set before it is lost."""
    for kind in batch.KINDS:
        lines = [line.strip() for line in batch.session_deck(kind, ["x"], [], "ss", POINTS).splitlines()]
        resets = [number for number, line in enumerate(lines) if line == "reset"]
        assert resets
        assert all(lines[number + 1].startswith("option temp = ") for number in resets)


@pytest.mark.parametrize("points, named", [
    ([(27, 0)], "supply 0 "),
    ([(27, -1.8)], "supply -1.8 "),
    ([(27, 1.8), ("hot", 1.8)], "temperature 'hot' "),
    ([(float("nan"), 1.8)], "temperature nan "),
    ([(27, True)], "supply True "),
    ([(-300, 1.8)], "temperature -300 "),
    ([(27, 1.8, 0)], r"point \(27, 1.8, 0\) is not a"),
    ([], r"points \[\]"),
    ([(27, 1.8), (27.0, 1.80)], "repeats point"),
])
def test_bad_points_are_refused(tmp_path, points, named):
    with pytest.raises(batch.BatchError, match=named):
        batch.run_points("leakage", ["x"], [], tmp_path / "session", "tt", points)
    assert not (tmp_path / "session").exists()


# ------------------------------------------------------------------------------
# Sessions read from made-up output
# ------------------------------------------------------------------------------

def fake_session(points, written, count=1, ran_at=None, stepped=(), op_logs=True):
    """A stand-in for ngspice.simulate that writes a read current run of `count` cells at each
    point in `written`, echoing each point at its temperature or at `ran_at`; the cells of the
    points in `stepped` lose their state in an op that fell back to gmin stepping."""
    names = " ".join(f"v(x{index}.q) v(x{index}.qb) i(vbla{index}) i(vblba{index}) i(vblb{index}) i(vblbb{index})"
                     for index in range(count))

    def simulate(text, folder, name="run"):
        output = []
        for temp_c, vdd in points:
            point = batch.point_name(temp_c, vdd)
            output += [f"{batch.MARKER} {point}", f"Doing analysis at TEMP = {ran_at or temp_c:f} and TNOM = 27"]
            if (temp_c, vdd) not in written:
                continue
            lost = (temp_c, vdd) in stepped
            for stored in (0, 1):
                q, qb = (0.1, vdd) if stored == 0 else ((vdd / 2, vdd / 2) if lost else (vdd, 0.1))
                currents = "-5e-05 -1e-11 -5e-05 -1e-11" if stored == 0 else "-1e-11 -5e-05 -1e-11 -5e-05"
                row = " ".join([f"{q} {qb} {currents}"] * count)
                (folder / point / f"read_{stored}_0.dat").write_text(f"supply {names}\n{vdd} {row}\n")
                if op_logs:
                    note = "Note: Starting dynamic gmin stepping\n" if lost else ""
                    (folder / point / f"op_{stored}.log").write_text(note)
        (folder / f"{name}.log").write_text("\n".join(output))
        return "\n".join(output)

    return simulate


def then(simulate, change):
    """The stand-in `simulate`, with `change(folder)` applied to its output files after it."""
    def changed(text, folder, name="run"):
        output = simulate(text, folder, name)
        change(folder)
        return output

    return changed


def test_missing_point_output_fails_with_its_name(monkeypatch, tmp_path):
    monkeypatch.setattr(batch.ngspice, "simulate", fake_session(POINTS, written=POINTS[:1]))
    with pytest.raises(batch.BatchError, match=r"point point_125c_1.2v: .*point_125c_1.2v/read_0_0.dat: can't be read"):
        batch.run_points("read_current", ["x"], [], tmp_path / "session", "ss", POINTS)


def test_missing_op_log_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(batch.ngspice, "simulate", fake_session(POINTS, written=POINTS, op_logs=False))
    with pytest.raises(batch.BatchError, match=r"point point_-40c_1.8v: .*op_0.log: can't be read"):
        batch.run_points("read_current", ["x"], [], tmp_path / "session", "ss", POINTS)


def test_op_error_fails_with_its_line(monkeypatch, tmp_path):
    """An op's messages go to its own log, not to the session's, so its errors are looked for there."""
    def failed_op(folder):
        (folder / batch.point_name(*POINTS[1]) / "op_1.log").write_text("\nError: no convergence in op\n")

    monkeypatch.setattr(batch.ngspice, "simulate", then(fake_session(POINTS, written=POINTS), failed_op))
    with pytest.raises(batch.BatchError, match=r"point point_125c_1.2v: .*op_1.log:2: Error: no convergence"):
        batch.run_points("read_current", ["x"], [], tmp_path / "session", "ss", POINTS)


def test_point_run_at_another_temperature_fails(monkeypatch, tmp_path):
    """A temperature lost to a reset shows in the log, so the point is not read as if it held."""
    monkeypatch.setattr(batch.ngspice, "simulate", fake_session(POINTS, written=POINTS, ran_at=27))
    with pytest.raises(batch.BatchError, match=r"point point_-40c_1.8v: .*ran at 27 C, not -40 C"):
        batch.run_points("read_current", ["x"], [], tmp_path / "session", "ss", POINTS)


def test_point_at_another_supply_fails(monkeypatch, tmp_path):
    def other_supply(folder):
        path = folder / batch.point_name(*POINTS[1]) / "read_0_0.dat"
        path.write_text(path.read_text().replace("\n1.2 ", "\n1.8 "))

    monkeypatch.setattr(batch.ngspice, "simulate", then(fake_session(POINTS, written=POINTS), other_supply))
    with pytest.raises(batch.BatchError, match=r"point point_125c_1.2v: .*supply 1.8 V, not 1.2 V"):
        batch.run_points("read_current", ["x"], [], tmp_path / "session", "ss", POINTS)


def test_stepping_is_told_per_point(monkeypatch, tmp_path):
    """Only the point whose op stepped runs its lost cells again, in a single-point deck at that point."""
    monkeypatch.setattr(batch.ngspice, "simulate", fake_session(POINTS, written=POINTS, count=2,
                                                                    stepped=POINTS[1:]))
    calls = []

    def fake_run(kind, cells, netlists, folder, corner, temp_c, vdd, seed=None, kit=None, reuse=False):
        calls.append((tuple(cells), Path(folder).relative_to(tmp_path), temp_c, vdd))
        return [batch.Outcome({"read_current_ua": 7.0}) for _ in cells]

    monkeypatch.setattr(batch, "run", fake_run)
    found = batch.run_points("read_current", ["x", "y"], [], tmp_path / "session", "ss", POINTS)
    assert found[POINTS[0]][0].figures["read_current_ua"] == pytest.approx(50.0)
    assert found[POINTS[1]][0].figures == {"read_current_ua": 7.0}
    assert calls == [(("x",), Path("session/point_125c_1.2v/part_0"), 125.0, 1.2),
                     (("y",), Path("session/point_125c_1.2v/part_1"), 125.0, 1.2)]


def test_long_sessions_are_cut():
    points = [(temp_c, vdd) for temp_c in (-40, 27, 125) for vdd in (1.8, 1.2, 1.0)]
    groups = batch.session_groups("butterfly", batch.MOST_CELLS, points)
    assert [point for group in groups for point in group] == points
    assert all(len(group) * batch.MOST_CELLS <= batch.SESSION_CELL_POINTS["butterfly"] for group in groups)
    assert batch.session_groups("leakage", 2, points) == [points]
    assert len(batch.session_groups("write_trip", batch.MOST_CELLS, points)) == len(points)
