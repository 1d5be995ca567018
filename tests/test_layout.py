# ==============================================================================
# test_layout.py
# Tests of the bitcell layout and its area function
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from redportsizer import sizing

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "dp8t_cell.py"

sys.path.insert(0, str(ROOT / "layout"))

import dp8t_cell  # noqa: E402
import rules      # noqa: E402

AREA_LIMIT_UM2 = 14
PORTS          = {"BLA", "BLBA", "BLB", "BLBB", "WLA", "WLB", "VDD", "VSS"}


def drawn(path):
    """The top cell of a GDS file, read back with klayout.db."""
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(dp8t_cell.CELL_NAME)


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", [None, "layout_pd_1360.toml", "layout_ax_wide.toml", "layout_pd_wide.toml",
                                  "layout_pd_long.toml", "layout_pu_long.toml", "layout_ax_0625.toml",
                                  "layout_ax_0630.toml"])
def test_area_equals_drawn_bounding_box(tmp_path, case):
    cell = sizing.load(CASES / case) if case else sizing.load()
    path = dp8t_cell.write(cell, tmp_path / "dp8t_cell.gds")
    layout, top = drawn(path)
    box = top.dbbox()
    assert box.width() == pytest.approx(dp8t_cell.width_um(cell), abs=1e-9)
    assert box.height() == pytest.approx(dp8t_cell.height_um(cell), abs=1e-9)
    assert box.width() * box.height() == pytest.approx(dp8t_cell.area_um2(cell), abs=1e-9)


def test_project_sizing_meets_area_limit():
    assert dp8t_cell.area_um2(sizing.load()) <= AREA_LIMIT_UM2


def test_area_just_within_limit():
    assert dp8t_cell.area_um2(sizing.load(CASES / "layout_pd_1355.toml")) <= AREA_LIMIT_UM2


def test_area_just_past_limit():
    assert dp8t_cell.area_um2(sizing.load(CASES / "layout_pd_1360.toml")) > AREA_LIMIT_UM2


def test_larger_of_pd_and_ax_sets_the_width():
    one, other = (sizing.load(CASES / name) for name in ("layout_ax_wide.toml", "layout_pd_wide.toml"))
    assert dp8t_cell.width_um(one) == dp8t_cell.width_um(other)
    assert dp8t_cell.width_um(one) > dp8t_cell.width_um(sizing.load())


def test_longer_of_pd_and_pu_sets_the_height():
    one, other = (sizing.load(CASES / name) for name in ("layout_pd_long.toml", "layout_pu_long.toml"))
    assert dp8t_cell.width_um(one) == dp8t_cell.width_um(other)
    assert dp8t_cell.height_um(one) == dp8t_cell.height_um(other)
    assert dp8t_cell.area_um2(one) > dp8t_cell.area_um2(sizing.load())


def test_widened_ends_stop_at_two_contacts():
    # an access device narrower than two contacts widens its free ends, whose
    # contact rows then keep the poly-to-diffusion space from the wordline
    narrow, wide = (dp8t_cell.Floorplan(sizing.load(CASES / name))
                    for name in ("layout_ax_0625.toml", "layout_ax_0630.toml"))
    two = 2 * rules.DIFF_ENCLOSE_LICON_END + 2 * rules.LICON_SIZE + rules.LICON_SPACE
    assert narrow.end_width == wide.end_width == round(two / rules.DATABASE)
    assert narrow.bitline_row[0] - narrow.word_top == round(
        (rules.POLY_SPACE_DIFF + rules.DIFF_ENCLOSE_LICON) / rules.DATABASE)
    assert wide.bitline_row[0] - wide.word_top == round(rules.LICON_SPACE_GATE / rules.DATABASE)
    assert len(narrow.bla_contacts) == len(wide.bla_contacts) == 2
    assert narrow.height > wide.height and narrow.width == wide.width


# ------------------------------------------------------------------------------
# Devices and labels in the GDS
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def project_gds(tmp_path_factory):
    cell = sizing.load()
    path = tmp_path_factory.mktemp("layout") / "dp8t_cell.gds"
    completed = run_script("--sizing", str(sizing.DEFAULT_PATH), "--out", str(path))
    assert completed.returncode == 0, completed.stderr
    return cell, path


def gates(layout, top):
    """(kind, w, l) in um of every poly-over-diffusion gate."""
    diffusion = region(layout, top, rules.DIFF)
    well = region(layout, top, rules.NWELL)
    found = []
    for gate in (region(layout, top, rules.POLY) & diffusion).each():
        box = gate.bbox().to_dtype(layout.dbu)
        kind = "pfet" if not (kdb.Region(gate) & well).is_empty() else "nfet"
        found.append((kind, round(box.width(), 3), round(box.height(), 3)))
    return sorted(found)


def test_eight_devices_drawn_at_their_sizes(project_gds):
    cell, path = project_gds
    layout, top = drawn(path)
    expected = sorted([("nfet", cell.pd.w, cell.pd.l)] * 2 + [("pfet", cell.pu.w, cell.pu.l)] * 2
                      + [("nfet", cell.ax.w, cell.ax.l)] * 4)
    assert gates(layout, top) == expected


def test_ports_labelled_on_met1_pins(project_gds):
    _, path = project_gds
    layout, top = drawn(path)
    metal = region(layout, top, rules.MET1)
    pins = region(layout, top, rules.MET1_PIN)
    names = set()
    for shape in top.shapes(layout.layer(*rules.MET1_LABEL)).each():
        point = kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
        assert not (metal & kdb.Region(point)).is_empty(), shape.text.string
        assert not (pins & kdb.Region(point)).is_empty(), shape.text.string
        names.add(shape.text.string)
    assert names == PORTS


def test_storage_nodes_labelled_on_li1(project_gds):
    _, path = project_gds
    layout, top = drawn(path)
    li = region(layout, top, rules.LI)
    names = set()
    for shape in top.shapes(layout.layer(*rules.LI_LABEL)).each():
        point = kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
        assert not (li & kdb.Region(point)).is_empty(), shape.text.string
        names.add(shape.text.string)
    assert names == {"Q", "QB"}


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_wrong_kit_fails(tmp_path):
    completed = run_script("--sizing", str(CASES / "layout_nokit.toml"), "--out", str(tmp_path / "x.gds"))
    assert completed.returncode != 0
    assert "layout_nokit.toml:6: kit 'nokit' is not supported" in completed.stderr
    assert not (tmp_path / "x.gds").exists()


def test_missing_sizing_fails(tmp_path):
    completed = run_script("--sizing", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "x.gds"))
    assert completed.returncode != 0
    assert "absent.toml: can't be read" in completed.stderr


def test_garbled_sizing_fails(tmp_path):
    completed = run_script("--sizing", str(CASES / "layout_garbled.toml"), "--out", str(tmp_path / "x.gds"))
    assert completed.returncode != 0
    assert "layout_garbled.toml: not valid TOML" in completed.stderr


# ------------------------------------------------------------------------------
# Edges shared with mirrored neighbours
# ------------------------------------------------------------------------------

def test_nwell_reaches_bottom_edge(project_gds):
    # rows are mirrored in y, so the wells of two rows merge at their bottom edges
    _, path = project_gds
    layout, top = drawn(path)
    assert region(layout, top, rules.NWELL).bbox().bottom == top.bbox().bottom


def test_vss_tracks_are_two_pieces(project_gds):
    # the two VSS tracks are joined by the level above, each with its own pin
    _, path = project_gds
    layout, top = drawn(path)
    pins = [shape.text for shape in top.shapes(layout.layer(*rules.MET1_LABEL)).each()
            if shape.text.string == "VSS"]
    metal = region(layout, top, rules.MET1).merged()
    pieces = {index for pin in pins for index, piece in enumerate(metal.each())
              if piece.inside(pin.trans.disp)}
    assert len(pins) == 2 and len(pieces) == 2
