# ==============================================================================
# test_near.py
# Tests of the near-limit draws
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import near, reference, spec

ROOT = Path(__file__).resolve().parent.parent


def rows_by_name():
    return {row.name: row for row in near.study_rows(spec.load())}


def index_of(entries):
    """Reference index from (sizing, figure, corner, temp, vdd, value) tuples."""
    return {(name, figure, corner, temp, round(vdd, 6)): value for name, figure, corner, temp, vdd, value in entries}


def every_condition(row, name, figure, value, **changed):
    """Index entries of one sizing at each of the row's conditions, some changed by corner_temp keys."""
    found = []
    for condition in row.row.conditions:
        key = f"{condition.corner}_{condition.temp_c}"
        found.append((name, figure, condition.corner, condition.temp_c, condition.vdd, changed.get(key, value)))
    return found


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

def test_rows_of_the_configuration():
    rows = rows_by_name()
    assert "cell_area" not in rows and "port_coupling" not in rows
    assert rows["read_current"].kind == "read_current" and rows["retention_voltage"].kind is None
    assert rows["write_trip_mc_1v2"].statistic and rows["write_trip_mc_1v2"].needed == near.NEEDED_MC
    assert rows["read_snm_1v2"].limit == 120 and len(rows["read_snm_1v2"].row.conditions) == 10


# ------------------------------------------------------------------------------
# Row figure: worst over conditions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(100.0, 90.0), (90.0, 100.0)])
def test_min_row_takes_the_least(first, second):
    row = rows_by_name()["read_snm"]
    index = index_of(every_condition(row, "a", "read_snm_mv", 200.0, sf_125=first, fs_125=second))
    assert near.row_figure(row, index, "a") == 90.0


@pytest.mark.parametrize("first, second", [(400.0, 430.0), (430.0, 400.0)])
def test_max_row_takes_the_greatest(first, second):
    row = rows_by_name()["retention_voltage"]
    index = index_of(every_condition(row, "a", "drv_mv", 200.0, sf_125=first, fs_125=second))
    assert near.row_figure(row, index, "a") == 430.0


def test_none_at_one_condition_gives_none():
    row = rows_by_name()["write_trip"]
    index = index_of(every_condition(row, "a", "write_trip_mv", 500.0, fs_125=None))
    assert near.row_figure(row, index, "a") is None


def test_a_condition_not_run_is_missing():
    row = rows_by_name()["write_trip"]
    index = index_of(every_condition(row, "a", "write_trip_mv", 500.0)[1:])
    assert near.row_figure(row, index, "a") == "missing"


def test_statistic_row_is_sigma_over_mean():
    row = rows_by_name()["write_trip_mc_1v4"]
    index = index_of([("a", "write_trip_mc_mean_mv", "tt", 27, 1.4, 300.0),
                      ("a", "write_trip_mc_sigma_mv", "tt", 27, 1.4, 60.0)])
    assert near.row_figure(row, index, "a") == pytest.approx(0.2)
    assert row.near(0.2)


# ------------------------------------------------------------------------------
# Near band, just inside and just past each end
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, inside", [(59.99, False), (60.0, True), (240.0, True), (240.01, False),
                                           (None, False)])
def test_near_band_of_a_min_row(value, inside):
    assert rows_by_name()["read_snm"].near(value) is inside


@pytest.mark.parametrize("value, inside", [(0.1249, False), (0.125, True), (0.5, True), (0.5001, False)])
def test_near_band_of_a_statistic_row(value, inside):
    """sigma/mean of 0.125 to 0.5 is mean/sigma of 2 to 8."""
    assert rows_by_name()["read_snm_mc_1v4"].near(value) is inside


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_decks_are_cut_to_size(tmp_path):
    row = rows_by_name()["read_current"]
    names = [f"n{index}" for index in range(300)]
    made = near.decks("read_current", row.row.conditions, names, tmp_path)
    assert [len(deck.names) for deck in made] == [128, 128, 44]
    assert len({deck.folder for deck in made}) == 3


def test_mismatch_decks_hold_whole_samples(tmp_path):
    row = rows_by_name()["read_snm_mc_1v4"]
    made = near.decks("butterfly", row.row.conditions, ["a", "b", "c"], tmp_path, near.MC_SAMPLES)
    assert all(len(deck.names) * near.MC_SAMPLES <= max(near.MC_SAMPLES, near.DECK_CELLS["butterfly"])
               for deck in made)
    assert sum(len(deck.names) for deck in made) == 3


def test_committed_tables_read():
    """The committed near-limit tables load with the mismatch figures known."""
    rows = reference.load(ROOT / near.OUT_TABLE, near.KNOWN)
    assert any(row.figure == "write_trip_mc_sigma_mv" for row in rows)
    with pytest.raises(reference.ReferenceTableError, match="not one of the benches' figures"):
        reference.load(ROOT / near.OUT_TABLE)


# ------------------------------------------------------------------------------
# Surrogate screen
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row_name", ["read_current", "write_trip_mc_1v4"])
def test_screen_window_edges(row_name):
    """Figures just inside each edge of 0.4 to 2.5 times the limit are kept, just outside and none are not."""
    row = rows_by_name()[row_name]
    low, high = near.MC_WINDOW[0] * row.limit, near.MC_WINDOW[1] * row.limit
    values = [low * 0.999, low * 1.001, high * 0.999, high * 1.001, None]
    assert near.in_window(row, ["a", "b", "c", "d", "e"], values) == ["b", "c"]


def test_screen_with_a_figure_short_fails():
    with pytest.raises(near.NearError, match="1 surrogate figures for 2 sizings"):
        near.in_window(rows_by_name()["read_current"], ["a", "b"], [1.0])


# ------------------------------------------------------------------------------
# Committed tables against ngspice
# ------------------------------------------------------------------------------

def committed_value(rows, name, figure, corner, temp_c, vdd):
    found = [row.value for row in rows if (row.sizing, row.figure, row.corner, int(row.temp_c), round(row.vdd, 6))
             == (name, figure, corner, temp_c, round(vdd, 6))]
    assert len(found) == 1, f"{name} {figure} {corner} {temp_c} C {vdd} V is in the table {len(found)} times"
    return found[0]


@pytest.mark.parametrize("held", [True, False], ids=["figure", "state_lost"])
def test_committed_batch_row_against_the_single_cell_bench(tmp_path, held):
    """The read current of the first further sizing with a figure, and of the first with none, from their
    batch decks, is the single-cell bench's figure, or none there too."""
    from redportsizer import bounds, ngspice, sizing_table

    rows = reference.load(ROOT / near.OUT_TABLE, near.KNOWN)
    for entry in sizing_table.load(ROOT / near.OUT_SIZING, bounds.load()):
        committed = committed_value(rows, entry.name, "read_current_ua", "ss", -40, 1.8)
        if (committed is not None) == held:
            break
    job = reference.Job(entry, reference.bench("read_current"), reference.Condition("ss", -40, 1.8))
    cell = tmp_path / reference.CELL
    cell.write_text(ngspice.cell_netlist(entry.sizing))
    result = reference.run_job(job, cell, tmp_path / "run")
    if held:
        assert float(result.printed["read_current_ua"]) == pytest.approx(committed, rel=0.002)
    else:
        assert result.printed["read_current_ua"] is None and "does not hold" in result.reason, entry.name


def test_committed_mismatch_row_is_rerun(tmp_path):
    """The 40 samples of read SNM of study sizing s00 at tt, 27 C, 1.4 V give the committed mean and sigma."""
    from redportsizer import batch, bounds, sizing_table

    entry = next(entry for entry in sizing_table.load(ROOT / near.SIZINGS, bounds.load()) if entry.name == "s00")
    netlist = batch.sized_netlist(tmp_path / "cells.spice", [(entry.name, entry.sizing)])
    deck = near.Deck("butterfly", "tt", 27, 1.4, (entry.name,), near.MC_SAMPLES, tmp_path / "run")
    rerun = {fields[1]: float(fields[5]) for fields in near.run_deck(deck, netlist)}
    rows = reference.load(ROOT / near.OUT_TABLE, near.KNOWN)
    for figure in near.MC_FIGURES["butterfly"]:
        assert rerun[figure] == pytest.approx(committed_value(rows, "s00", figure, "tt", 27, 1.4), rel=1e-4)


@pytest.mark.xfail(strict=True, reason="listed miss: the surrogate's read current assumes the stored state holds "
                                       "with both wordlines on (doc/accuracy.rst Section 5.3)")
def test_surrogate_gives_no_read_current_where_ngspice_loses_the_state():
    """The first three screened sizings whose ngspice read current is none, because the cell does not hold
    its state with both wordlines on at ss, -40 C, must have no surrogate read current either."""
    from redportsizer import bounds, sizing_table
    from redportsizer.surrogate import lattice, mismatch, spread, study

    limits = bounds.load()
    rows = reference.load(ROOT / near.OUT_TABLE, near.KNOWN)
    lost = [row.sizing for row in rows if row.figure == "read_current_ua" and row.value is None
            and "does not hold" in row.reason and len(row.sizing.split("_")[1]) == 4][:3]
    assert len(lost) == 3
    entries = {entry.name: entry for entry in sizing_table.load(ROOT / near.OUT_SIZING, limits)}
    study_row = rows_by_name()["read_current"]
    found = study.row_figures(study_row, [entries[name].sizing for name in lost],
                               lattice.Cache(ROOT / study.MODELS, limits),
                               mismatch.load(ROOT / spread.MISMATCH, limits))
    assert found == [None, None, None], f"{lost}: surrogate read current {found} uA"
