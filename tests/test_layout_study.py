# ==============================================================================
# test_layout_study.py
# Tests of the layout study's choice and losses
# ==============================================================================

import dataclasses
import shutil
from pathlib import Path

import pytest

from redportsizer import bounds, layout_study, reference, sizing, sizing_table, spec

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
LIMITS = bounds.Bounds(kit=sizing.KIT, grid_um=0.005, path=Path("bounds.toml"), devices={
    "pd": bounds.Range(w=(0.42, 2.00), l=(0.15, 0.50)),
    "pu": bounds.Range(w=(0.42, 1.00), l=(0.15, 0.50)),
    "ax": bounds.Range(w=(0.42, 2.00), l=(0.15, 0.50))})

HEADER = ",".join(sizing_table.HEADER)


def entry(name, pd=(1.0, 0.15), pu=(0.5, 0.15), ax=(0.5, 0.15), line=1):
    devices = {role: sizing.Device(*size) for role, size in (("pd", pd), ("pu", pu), ("ax", ax))}
    return sizing_table.Entry(name, sizing.Sizing(kit=sizing.KIT, path=Path("sizings.csv"), **devices), line)


def row(sense, name="row"):
    return spec.Row(name=name, figure="butterfly.read_snm_mv", low=120.0 if sense == "min" else None,
                    high=None if sense == "min" else 50.0, unit="mV", statistic=None, stretch=False,
                    conditions=(), source="dp8t.toml")


def figure(corner, temp_c, value, reason=""):
    return layout_study.Figure(reference.Condition(corner, temp_c, 1.8), value, reason)


def reasons(picks):
    return {pick.entry.name: pick.reason for pick in picks}


LANDED = entry("landed")
SMALL  = entry("small", pd=(0.8, 0.15), pu=(0.6, 0.15), ax=(0.6, 0.15))
LARGE  = entry("large", pd=(1.8, 0.40), pu=(0.9, 0.40), ax=(1.5, 0.40))
NEAR   = entry("near", pd=(1.0, 0.20), pu=(0.7, 0.20), ax=(0.7, 0.20))
FAR    = entry("far", pd=(2.0, 0.30), pu=(0.95, 0.30), ax=(0.65, 0.30))


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def test_gate_area_by_hand():
    assert layout_study.gate_area(SMALL.sizing) == pytest.approx(2 * 0.12 + 2 * 0.09 + 4 * 0.09)


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)])
def test_least_and_greatest_area_in_either_order(order):
    picks = layout_study.choose(LANDED, list(order), LIMITS, count=3)
    assert [pick.entry.name for pick in picks][0] == "landed"
    assert reasons(picks) == {"landed": layout_study.PICK_LANDED, "small": layout_study.PICK_LEAST,
                              "large": layout_study.PICK_GREATEST}


@pytest.mark.parametrize("first, second", [("tie_a", "tie_b"), ("tie_b", "tie_a")])
def test_tie_goes_to_the_first_in_table_order(first, second):
    entries = [entry(first, pd=(1.2, 0.2)), entry(second, pd=(1.2, 0.2)), LARGE]
    picks = layout_study.choose(LANDED, entries, LIMITS, count=3)
    assert reasons(picks)[first] == layout_study.PICK_LEAST
    assert second not in reasons(picks)


def test_narrow_and_long_picks_join_when_different():
    narrow = entry("narrow", pd=(1.0, 0.2), pu=(0.43, 0.2), ax=(0.8, 0.2))
    long = entry("long", pd=(1.0, 0.5), pu=(0.5, 0.16), ax=(0.5, 0.16))
    picks = layout_study.choose(LANDED, [SMALL, narrow, long, LARGE], LIMITS, count=5)
    assert reasons(picks) == {"landed": layout_study.PICK_LANDED, "small": layout_study.PICK_LEAST,
                              "large": layout_study.PICK_GREATEST, "narrow": layout_study.PICK_NARROW,
                              "long": layout_study.PICK_LONG}


def test_extreme_already_chosen_is_not_repeated():
    picks = layout_study.choose(LANDED, [SMALL, LARGE, entry("middle", pd=(1.2, 0.2))], LIMITS, count=3)
    assert [pick.entry.name for pick in picks] == ["landed", "small", "large"]


def test_maximin_takes_the_farthest_then_the_next():
    picks = layout_study.choose(LANDED, [SMALL, NEAR, FAR, LARGE], LIMITS, count=5)
    assert [pick.entry.name for pick in picks][-2:] == ["far", "near"]
    assert reasons(picks)["far"] == layout_study.PICK_MAXIMIN


def test_excluded_sizing_is_replaced_by_the_next_maximin_pick():
    picks = layout_study.choose(LANDED, [SMALL, NEAR, FAR, LARGE], LIMITS, count=4, excluded=("far",))
    assert [pick.entry.name for pick in picks] == ["landed", "small", "large", "near"]


def test_landed_can_not_be_excluded_and_unknown_names_fail():
    with pytest.raises(layout_study.LayoutStudyError, match="can't be excluded"):
        layout_study.choose(LANDED, [SMALL, LARGE], LIMITS, excluded=("landed",))
    with pytest.raises(layout_study.LayoutStudyError, match="excluded sizing s99 is not one"):
        layout_study.choose(LANDED, [SMALL, LARGE], LIMITS, excluded=("s99",))


def test_too_few_sizings_fail():
    with pytest.raises(layout_study.LayoutStudyError, match="only 3 sizings can be chosen, 8 are needed"):
        layout_study.choose(LANDED, [SMALL, LARGE], LIMITS)


def test_choice_table_reads_back(tmp_path):
    picks = layout_study.choose(LANDED, [SMALL, LARGE], LIMITS, count=3)
    path = tmp_path / "chosen.csv"
    path.write_text(layout_study.choice_text(picks, "hand"))
    assert path.read_text().startswith("# generated by hand\n")
    assert [found.name for found in sizing_table.load(path)] == ["landed", "small", "large"]
    assert sizing_table.load(path)[2].sizing.pd == sizing.Device(1.8, 0.4)


# ------------------------------------------------------------------------------
# Worst condition
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_min_row_is_the_least(reverse):
    figures = [figure("tt", -40, 210.0), figure("sf", 125, 150.0), figure("fs", 125, 180.0)]
    chosen = layout_study.worst(figures[::-1] if reverse else figures, "min")
    assert (chosen.condition.corner, chosen.value) == ("sf", 150.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_max_row_is_the_greatest(reverse):
    figures = [figure("tt", -40, 310.0), figure("fs", 125, 400.0), figure("ss", 125, 220.0)]
    chosen = layout_study.worst(figures[::-1] if reverse else figures, "max")
    assert (chosen.condition.corner, chosen.value) == ("fs", 400.0)


@pytest.mark.parametrize("sense", ["min", "max"])
def test_none_is_worst_of_all(sense):
    figures = [figure("tt", -40, 0.0), figure("sf", 125, None, "no flip"), figure("fs", 125, 900.0)]
    chosen = layout_study.worst(figures, sense)
    assert chosen.value is None and chosen.reason == "no flip"


def test_tie_goes_to_the_first_condition():
    figures = [figure("fs", 125, 400.0), figure("tt", 125, 400.0)]
    assert layout_study.worst(figures, "max").condition.corner == "tt"


def test_none_and_zero_rows_are_skipped_with_the_reason(tmp_path):
    rows = [reference.Row("small", "read_snm_mv", "tt", -40, 1.8, 0.0, 5.0, "", 3),
            reference.Row("small", "read_snm_mv", "sf", 125, 1.8, None, 5.0, "no flip", 4)]
    conditions = tuple(spec.Condition(corner, temp, 1.8) for corner, temp in (("tt", -40), ("sf", 125)))
    snm = dataclasses.replace(row("min", "read_snm"), conditions=conditions)
    planned = layout_study.targets([layout_study.Pick(SMALL, "hand")], [snm], [(tmp_path / "t.csv", rows)])
    assert planned[0].skip == "no figure on the schematic (no flip)"
    snm = dataclasses.replace(snm, conditions=conditions[:1])
    planned = layout_study.targets([layout_study.Pick(SMALL, "hand")], [snm], [(tmp_path / "t.csv", rows[:1])])
    assert planned[0].skip == "schematic figure 0 mV, so no relative loss"


# ------------------------------------------------------------------------------
# Loss
# ------------------------------------------------------------------------------

def test_loss_of_a_min_row_by_hand():
    assert layout_study.loss("min", 200.0, 185.0) == pytest.approx(0.075)
    assert layout_study.loss("min", 200.0, 210.0) == pytest.approx(-0.05)


def test_loss_of_a_max_row_by_hand():
    assert layout_study.loss("max", 14.84, 16.0) == pytest.approx(1.16 / 14.84)
    assert layout_study.loss("max", 400.0, 390.0) == pytest.approx(-0.025)


def test_loss_of_nothing_fails():
    with pytest.raises(layout_study.LayoutStudyError, match="undefined"):
        layout_study.loss("min", 0.0, 0.0)
    with pytest.raises(layout_study.LayoutStudyError, match="two figures"):
        layout_study.loss("max", 10.0, None)


def test_rows_of_the_configuration_and_their_sense():
    rows = {found.name: found for found in layout_study.study_rows()}
    assert set(rows) == {"read_snm", "write_trip", "read_current", "hold_leakage", "retention_voltage",
                         "read_snm_1v2", "write_trip_1v2"}
    assert layout_study.sense(rows["read_current"]) == "min"
    assert layout_study.sense(rows["retention_voltage"]) == "max"
    assert len(rows["read_snm_1v2"].conditions) == 10 and len(rows["hold_leakage"].conditions) == 1


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def inputs(tmp_path, **changes):
    paths = {}
    for key, name in (("sizings", "accuracy_sizings.csv"), ("sizings_table", "accuracy_reference.csv"),
                      ("landed_sizing", "landed_sizing.csv"), ("landed_table", "landed_reference.csv")):
        paths[key] = tmp_path / name
        shutil.copy(CASES / name, paths[key])
    for key, (line, text) in changes.items():
        lines = paths[key].read_text().splitlines()
        lines[line - 1] = text
        paths[key].write_text("\n".join(lines) + "\n")
    return paths


def test_garbled_sizing_is_refused_with_file_and_line(tmp_path):
    paths = inputs(tmp_path, sizings=(5, "s02,0.775,0.415,0.73O,0.495,1.485,0.395"))
    with pytest.raises(sizing_table.TableError, match=r"accuracy_sizings.csv:5: pu_w '0.73O' is not a number"):
        layout_study.load_inputs(**paths)


def test_garbled_reference_is_refused_with_file_and_line(tmp_path):
    paths = inputs(tmp_path, landed_table=(4, "landed,read_snm_mv,tt,-40,1.2,261.55 mV,4.74,"))
    with pytest.raises(reference.ReferenceTableError, match=r"landed_reference.csv:4: value '261.55 mV'"):
        layout_study.load_inputs(**paths)


def test_missing_reference_is_refused_with_its_file(tmp_path):
    paths = inputs(tmp_path)
    paths["landed_table"].unlink()
    with pytest.raises(reference.ReferenceTableError, match=r"landed_reference.csv: can't be read"):
        layout_study.load_inputs(**paths)


def test_missing_row_is_refused_with_the_files(tmp_path):
    paths = inputs(tmp_path, landed_table=(12, "# row taken out"))
    limits, entries, landed, tables = layout_study.load_inputs(**paths)
    picks = layout_study.choose(landed, entries, limits)
    with pytest.raises(layout_study.LayoutStudyError,
                       match=r"landed_reference.csv: no row for landed read_snm_mv at tt, 125 C, 1.8 V"):
        layout_study.targets(picks, layout_study.study_rows(), tables)


def test_command_line_names_the_file_and_writes_nothing(tmp_path, capsys):
    paths = inputs(tmp_path, sizings=(5, "s02,0.775,0.415,0.73O,0.495,1.485,0.395"))
    chosen, out = tmp_path / "chosen.csv", tmp_path / "out.csv"
    assert layout_study.main(["--sizings", str(paths["sizings"]), "--chosen", str(chosen),
                              "--out", str(out)]) == 1
    assert "accuracy_sizings.csv:5: pu_w" in capsys.readouterr().err
    assert not chosen.exists() and not out.exists()


# ------------------------------------------------------------------------------
# Failures stop the study
# ------------------------------------------------------------------------------

def test_failed_extraction_names_the_sizing_and_writes_nothing(tmp_path, monkeypatch, capsys):
    def refused(found, config):
        raise layout_study.LayoutStudyError(f"{found.name}: signoff extract failed: FAIL  dp8t_cell: "
                                            f"the layout does not match the schematic")
    monkeypatch.setattr(layout_study, "build", refused)
    chosen, out = tmp_path / "chosen.csv", tmp_path / "out.csv"
    assert layout_study.main(["--chosen", str(chosen), "--out", str(out)]) == 1
    assert "layout_study: landed: signoff extract failed" in capsys.readouterr().err
    assert not chosen.exists() and not out.exists()


def test_run_without_a_figure_names_the_sizing(monkeypatch):
    def no_figure(job, cell, folder):
        return reference.Result(job, {name: None for name in job.bench.figures}, 1.0,
                                "write_trip.sp: a ramp did not start in its state or did not flip")
    monkeypatch.setattr(reference, "run_job", no_figure)
    job = reference.Job(SMALL, reference.bench("write_trip"), reference.Condition("fs", -40, 1.2))
    with pytest.raises(layout_study.LayoutStudyError,
                       match=r"small: write_trip printed no figure on the RC netlist at fs, -40 C, 1.2 V"):
        layout_study.run_benches([job], workers=1)


# ------------------------------------------------------------------------------
# Committed tables
# ------------------------------------------------------------------------------

def committed_plan():
    limits, entries, landed, tables = layout_study.load_inputs(
        CASES / "accuracy_sizings.csv", CASES / "accuracy_reference.csv",
        CASES / "landed_sizing.csv", CASES / "landed_reference.csv")
    return limits, entries, landed, tables


def excluded_of(path):
    for line in path.read_text().splitlines():
        if line.startswith("# excluded after a failed draw or LVS: "):
            return tuple(line.split(": ", 1)[1].split())
    return ()


def test_committed_choice_is_the_rule_on_the_committed_inputs():
    limits, entries, landed, _ = committed_plan()
    path = CASES / "layout_sizings.csv"
    picks = layout_study.choose(landed, entries, limits, excluded=excluded_of(path))
    drawn = sizing_table.load(path)
    assert [found.name for found in drawn] == [pick.entry.name for pick in picks]
    assert [found.sizing.pd for found in drawn] == [pick.entry.sizing.pd for pick in picks]
    assert path.read_text().startswith("# generated by redportsizer/layout_study.py ")


def test_committed_rc_table_holds_every_measured_row():
    limits, entries, landed, tables = committed_plan()
    picks = layout_study.choose(landed, entries, limits, excluded=excluded_of(CASES / "layout_sizings.csv"))
    rc = reference.load(CASES / "layout_reference.csv")
    for target in layout_study.targets(picks, layout_study.study_rows(), tables):
        if target.skip:
            continue
        condition = target.worst.condition
        found = reference.value(rc, target.entry.name, layout_study.figure_name(target.row), condition.corner,
                                condition.temp_c, condition.vdd)
        assert found is not None


# ------------------------------------------------------------------------------
# Drawn and extracted (slow)
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("signoff") is None or shutil.which("ngspice") is None,
                    reason="signoff and ngspice are needed to draw, extract and bench")
def test_landed_cell_extracted_again_reads_the_committed_figure():
    _, _, landed, _ = committed_plan()

    # Its own folder under build/layout_study, so the study's landed netlist stays as it is.
    again = sizing_table.Entry("pytest_landed", landed.sizing, landed.line)
    folder = layout_study.folder_of(again.name)
    try:
        netlist = layout_study.build(again)
        job = reference.Job(again, reference.bench("read_current"), reference.Condition("ss", -40, 1.8))
        result = reference.run_job(job, netlist, folder / "runs" / job.folder.name)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    committed = reference.value(reference.load(CASES / "layout_reference.csv"), "landed", "read_current_ua",
                                "ss", -40, 1.8)
    assert float(result.printed["read_current_ua"]) == pytest.approx(committed, rel=1e-3)
