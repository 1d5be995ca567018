# ==============================================================================
# test_layout_check.py
# Tests of the DRC and LVS run across the bounds
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import bounds, gds, layout_check

ROOT = Path(__file__).resolve().parent.parent

PASSED = """signoff 1.6c: study_layouts-x (analog, sky130); logs in build/signoff/study_layouts-x
PASS  lvs          2 of 2 items passed, 1 s
PASS  drc          1 of 1 items passed, 3 s
        note: antenna rules are not run
SIGNOFF PARTIAL study_layouts-x (not signed off): 2 passed; not run: lock, pex
"""

HEADER = ("point,pd_w,pd_l,pu_w,pu_l,ax_w,ax_l,area_um2,least_margin,row,unit,limit,guard,conditions,surrogate,"
          "ngspice,ngspice_worst,met")


def test_clean_run_passes():
    assert layout_check.verdict("x", PASSED).passed


def test_failed_drc_is_listed_with_its_rule():
    printed = PASSED.replace("PASS  drc          1 of 1 items passed, 3 s",
                             "FAIL  drc          0 of 1 items passed, 3 s\n    dp8t_cell: poly.2 (2 shapes)")
    outcome = layout_check.verdict("x", printed)
    assert not outcome.passed and outcome.lines == ("FAIL  drc          0 of 1 items passed, 3 s",
                                                   "    dp8t_cell: poly.2 (2 shapes)",
                                                   "        note: antenna rules are not run")


def test_missing_check_fails():
    outcome = layout_check.verdict("x", PASSED.replace("PASS  lvs          2 of 2 items passed, 1 s\n", ""))
    assert not outcome.passed and outcome.lines == ("no PASS line for lvs",)


def test_run_with_no_verdict_fails():
    outcome = layout_check.verdict("x", PASSED.rsplit("SIGNOFF", 1)[0])
    assert not outcome.passed and "last line is not a verdict" in outcome.lines[-1]


def test_extremes_of_the_bounds():
    least, greatest = layout_check.extremes(bounds.load())
    assert (least.sizing.pd.w, least.sizing.ax.l) == (0.42, 0.15)
    assert (greatest.sizing.pd.w, greatest.sizing.pu.w, greatest.sizing.ax.l) == (2.0, 1.0, 0.5)


def table(tmp_path, rows):
    path = tmp_path / "pareto.csv"
    path.write_text("# generated\n" + HEADER + "\n" + "".join(row + "\n" for row in rows))
    return path


def row(point, area, width="0.700"):
    return f"{point},0.800,0.150,0.450,0.195,{width},0.290,{area},0.1,read_snm,mV,120,14.6,nominal,150,151,tt,yes"


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_front_points_by_area_in_both_orders(tmp_path, order):
    rows = [row("front_01", "11.0"), row("front_02", "12.0"), row("front_03", "13.0"), row("front_04", "14.0")]
    found = layout_check.front_points(table(tmp_path, [rows[place] for place in order] + [row("pick", "10.0")]))
    assert [entry.name for entry in found] == ["front_01", "front_02", "front_04"]


def test_garbled_front_point_is_refused_with_its_line(tmp_path):
    path = table(tmp_path, [row("front_01", "11.0"), row("front_02", "12.0", width="wide")])
    with pytest.raises(layout_check.LayoutCheckError, match=r"pareto\.csv:4: a size or the area is not a number"):
        layout_check.front_points(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="can't be read"):
        layout_check.front_points(tmp_path / "none.csv")


def test_table_with_no_front_point_is_refused(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="holds no front point"):
        layout_check.front_points(table(tmp_path, [row("pick", "10.0")]))


# ------------------------------------------------------------------------------
# Drawn contacts
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layout():
    return gds.cell_script()


def drawn(layout, values, path):
    from redportsizer import sizing
    cell = sizing.from_values(values, "test")
    layout.write(cell, path)
    return cell


@pytest.mark.parametrize("values", [(0.785, 0.15, 0.42, 0.18, 0.64, 0.26), (2.0, 0.5, 1.0, 0.5, 2.0, 0.5)])
def test_drawn_contacts_follow_the_layout_s_rule(layout, tmp_path, values):
    """The committed sizing (6 contacts on each PD strip) and the bounds' greatest (18 on each)."""
    cell = drawn(layout, values, tmp_path / "cell.gds")
    assert layout_check.contact_outcome("x", tmp_path / "cell.gds", layout.contact_counts(cell)).passed


def test_one_contact_deleted_fails_the_count(layout, tmp_path):
    """The random layout fault of seed 9120: one contact of a pull-down strip deleted."""
    import klayout.db as kdb
    cell = drawn(layout, (0.785, 0.15, 0.42, 0.18, 0.64, 0.26), tmp_path / "cell.gds")
    gds = kdb.Layout()
    gds.read(str(tmp_path / "cell.gds"))
    top = gds.top_cell()
    strip = max(kdb.Region(top.shapes(gds.layer(65, 20))).merged().each(), key=lambda polygon: polygon.area())
    licons = top.shapes(gds.layer(66, 44))
    victim = next(shape for shape in licons.each() if strip.inside(shape.polygon.bbox().center()))
    licons.erase(victim)
    gds.write(str(tmp_path / "cut.gds"))
    outcome = layout_check.contact_outcome("x", tmp_path / "cut.gds", layout.contact_counts(cell))
    assert not outcome.passed and "the layout's rule gives [1, 1, 3, 4, 4, 6, 6]" in outcome.lines[0]


def test_garbled_or_missing_gds_is_refused(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="no such file"):
        layout_check.drawn_contacts(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(layout_check.LayoutCheckError, match="not a readable GDS"):
        layout_check.drawn_contacts(tmp_path / "bad.gds")


# ------------------------------------------------------------------------------
# Implant enclosure
# ------------------------------------------------------------------------------

RULE = 0.125


def shifted_psdm(source, target, dx_nm):
    """A copy of a GDS with every psdm shape moved in x."""
    import klayout.db as kdb
    rules = gds.cell_script().rules
    drawn = kdb.Layout()
    drawn.read(str(source))
    shapes = drawn.top_cell().shapes(drawn.layer(*rules.PSDM))
    shapes.transform(kdb.Trans(dx_nm, 0))
    drawn.write(str(target))


def box_gds(path, boxes):
    """A GDS of one top cell holding the given boxes, in nm, by layer name of the layout's rules."""
    import klayout.db as kdb
    rules = gds.cell_script().rules
    drawn = kdb.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("box")
    for name, box in boxes:
        top.shapes(drawn.layer(*getattr(rules, name))).insert(kdb.Box(*box))
    drawn.write(str(path))
    return path


def test_committed_cell_meets_the_implant_rule_exactly(layout, tmp_path):
    """The pull-ups' psdm is drawn at the rule's 0.125 um, which passes."""
    drawn(layout, (0.785, 0.15, 0.42, 0.18, 0.64, 0.26), tmp_path / "cell.gds")
    enclosures = layout_check.implant_enclosures(tmp_path / "cell.gds")
    assert layout_check.least_enclosures(enclosures)["psdm"] == pytest.approx(RULE)
    assert layout_check.implant_outcome("x", tmp_path / "cell.gds", RULE).passed


@pytest.mark.parametrize("dx_nm, figure", [(50, "0.075"), (5, "0.120")])
def test_psdm_moved_in_x_fails(layout, tmp_path, dx_nm, figure):
    """The random layout fault of seed 6203 (50 nm), and 5 nm, just under the rule."""
    drawn(layout, (0.785, 0.15, 0.42, 0.18, 0.64, 0.26), tmp_path / "cell.gds")
    shifted_psdm(tmp_path / "cell.gds", tmp_path / "moved.gds", dx_nm)
    outcome = layout_check.implant_outcome("x", tmp_path / "moved.gds", RULE)
    assert not outcome.passed
    assert any(f"psdm encloses its left side by {figure} um" in line for line in outcome.lines)
    assert all("left side" in line for line in outcome.lines)


@pytest.mark.parametrize("left, right", [(200, 300), (300, 200)])
def test_unequal_sides_report_the_smaller(tmp_path, left, right):
    path = box_gds(tmp_path / "two.gds", [("DIFF", (1000, 1000, 1500, 1500)),
                                          ("NSDM", (1000 - left, 500, 1500 + right, 2000))])
    enclosures = layout_check.implant_enclosures(path)
    assert layout_check.least_enclosures(enclosures) == {"nsdm": pytest.approx(0.2)}
    outcome = layout_check.implant_outcome("x", path, 0.25)
    assert len(outcome.lines) == 1
    assert f"its {'left' if left < right else 'right'} side by 0.200 um" in outcome.lines[0]


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_least_enclosure_of_an_implant_in_both_orders(first, second):
    found = [layout_check.Enclosure("a", "nsdm", "left", first), layout_check.Enclosure("b", "nsdm", "top", second)]
    assert layout_check.least_enclosures(found) == {"nsdm": 0.2}


def test_gds_with_no_implant_fails_with_its_name(tmp_path):
    path = box_gds(tmp_path / "bare.gds", [("DIFF", (1000, 1000, 1500, 1500))])
    with pytest.raises(layout_check.LayoutCheckError, match="bare.gds: no implant shape"):
        layout_check.implant_enclosures(path)


def test_diffusion_outside_every_implant_fails_with_its_name(tmp_path):
    path = box_gds(tmp_path / "outside.gds", [("DIFF", (1000, 1000, 1500, 1500)),
                                              ("DIFF", (5000, 1000, 5500, 1500)),
                                              ("NSDM", (800, 800, 1700, 1700))])
    with pytest.raises(layout_check.LayoutCheckError,
                       match=r"outside.gds: diffusion \(5.000, 1.000\) to \(5.500, 1.500\) is not wholly inside"):
        layout_check.implant_enclosures(path)


def test_garbled_gds_fails_the_implant_check_with_its_name(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(layout_check.LayoutCheckError, match="bad.gds: not a readable GDS"):
        layout_check.implant_enclosures(tmp_path / "bad.gds")


def test_butting_edge_of_a_tap_is_not_measured(tmp_path):
    """A diffusion butted by a tap: the shared edge lies on the implants' boundary by design."""
    path = box_gds(tmp_path / "butted.gds", [("DIFF", (1000, 1000, 1500, 1500)),
                                             ("TAP", (1500, 1000, 1800, 1500)),
                                             ("NSDM", (800, 800, 1500, 1700)),
                                             ("PSDM", (1500, 800, 2000, 1700))])
    sides = {(item.shape.split()[0], item.side): item.figure for item in layout_check.implant_enclosures(path)}
    assert ("diffusion", "right") not in sides and ("tap", "left") not in sides
    assert sides[("diffusion", "left")] == pytest.approx(0.2) and sides[("tap", "right")] == pytest.approx(0.2)


def test_diffusion_across_the_well_edge_fails_with_its_name(tmp_path):
    path = box_gds(tmp_path / "across.gds", [("DIFF", (1000, 1000, 1500, 1500)),
                                             ("NWELL", (1200, 0, 3000, 3000)),
                                             ("PSDM", (800, 800, 1700, 1700))])
    with pytest.raises(layout_check.LayoutCheckError, match=r"across.gds: diffusion .* crosses the n-well's edge"):
        layout_check.implant_enclosures(path)


# ------------------------------------------------------------------------------
# Rules that neither deck checks
# ------------------------------------------------------------------------------

def test_committed_cell_breaks_no_unchecked_rule(layout, tmp_path):
    drawn(layout, (0.785, 0.15, 0.42, 0.18, 0.64, 0.26), tmp_path / "cell.gds")
    assert layout_check.unchecked_rules(tmp_path / "cell.gds") == []


@pytest.mark.parametrize("height, broken", [(170, False), (175, True)])
def test_licon_of_other_than_the_contact_size_is_named(tmp_path, height, broken):
    path = box_gds(tmp_path / "licon.gds", [("LICON", (0, 0, 170, height))])
    lines = layout_check.unchecked_rules(path)
    assert bool(lines) == broken and all("(licon.1)" in line for line in lines)


@pytest.mark.parametrize("margin, broken", [(100, False), (95, True)])
def test_npc_just_under_its_enclosure_of_a_poly_licon_fails(tmp_path, margin, broken):
    path = box_gds(tmp_path / "npc.gds", [("POLY", (-200, -200, 370, 370)), ("LICON", (0, 0, 170, 170)),
                                          ("NPC", (-margin, -100, 270, 270))])
    lines = layout_check.unchecked_rules(path)
    assert bool(lines) == broken
    if broken:
        assert "npc encloses it by 0.095 um" in lines[0] and "(licon.15)" in lines[0]


@pytest.mark.parametrize("gap, broken", [(130, False), (125, True), (0, True)])
def test_p_tap_just_inside_its_spacing_to_the_n_well_fails(tmp_path, gap, broken):
    path = box_gds(tmp_path / "tap.gds", [("TAP", (0, 0, 420, 170)), ("LICON", (125, 0, 295, 170)),
                                          ("NWELL", (420 + gap, -500, 2000, 700))])
    lines = layout_check.unchecked_rules(path)
    assert bool(lines) == broken
    if broken:
        assert f"{gap / 1000:.3f} um from the n-well" in lines[0] and "(difftap.11)" in lines[0]


def test_gds_with_no_licon_fails_the_unchecked_rules_with_its_name(tmp_path):
    path = box_gds(tmp_path / "bare.gds", [("DIFF", (0, 0, 500, 500))])
    with pytest.raises(layout_check.LayoutCheckError, match="bare.gds: no licon shape"):
        layout_check.unchecked_rules(path)


# ------------------------------------------------------------------------------
# Periphery slices
# ------------------------------------------------------------------------------

@pytest.fixture
def drawn_sizing(tmp_path, monkeypatch):
    """The committed sizing as layout-check writes it, in a folder of the test's own."""
    from redportsizer import sizing, sizing_table
    monkeypatch.setattr(layout_check.layout_study, "folder_of", lambda name: tmp_path / name)
    entry = sizing_table.Entry("probe", sizing.load(), 0)
    folder = tmp_path / "probe"
    (folder / "xschem").mkdir(parents=True)
    (folder / "sizing.toml").write_text(sizing.DEFAULT_PATH.read_text())
    gds.cell_script().write(sizing.load(), folder / "gds" / "dp8t_cell.gds")
    (folder / "xschem" / "dp8t_cell.spice").write_text(layout_check.tile.CELL_SPICE.read_text())
    return entry


def test_slices_and_tile_drawn_for_a_sizing_with_their_schematics(drawn_sizing, tmp_path):
    outline = layout_check.draw_slices(drawn_sizing)
    assert outline == "tile 93.580 by 135.480 um, 12678 um2"
    names = [*layout_check.tile.SLICES, layout_check.tile.TILE]
    assert sorted(path.name for path in (tmp_path / "probe" / "slices").iterdir()) == sorted(
        [f"{name}.gds" for name in names] + [f"{name}.spice" for name in names])


def test_sizing_whose_tile_cannot_be_drawn_is_named_with_the_reason(drawn_sizing, tmp_path):
    periphery = tmp_path / "periphery.toml"
    text = layout_check.tile.PERIPHERY.read_text()
    periphery.write_text(text.replace("n        = [0.84, 0.15]\np        = [0.42, 0.15]",
                                      "n        = [3.00, 0.15]\np        = [0.42, 0.15]"))
    outcome, outline = layout_check.check_slices(drawn_sizing, 0.125, periphery)
    assert not outcome.passed and outline is None
    assert outcome.lines == ("the tile can't be drawn: rf_row_a: a pitch of 2.905 um is under the least 3.875 um "
                             "that the slice needs (island DECN is 3.000 um wide)",)


def test_garbled_periphery_fails_the_slices(drawn_sizing, tmp_path):
    periphery = tmp_path / "periphery.toml"
    periphery.write_text("[decoder\n")
    outcome, _ = layout_check.check_slices(drawn_sizing, 0.125, periphery)
    assert not outcome.passed and "not valid TOML" in outcome.lines[0]
