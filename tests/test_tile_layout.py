# ==============================================================================
# test_tile_layout.py
# Tests of the tile's layout: outline, placement and pins
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from redportsizer import sizing, tile

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "dp8t_tile8x8.py"

sys.path.insert(0, str(ROOT / "layout"))

import dp8t_cell     # noqa: E402
import dp8t_tile8x8  # noqa: E402
import rules         # noqa: E402
from primitives import LayoutError  # noqa: E402


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    cell_gds = dp8t_cell.write(sizing.load(), folder / "dp8t_cell.gds")
    layout, plan = dp8t_tile8x8.build(cell_gds, sizing.load())
    return layout, layout.cell(tile.TILE), plan


def labels(layout, top):
    """{label: [point]} of the top cell's met2 labels."""
    found = {}
    for shape in top.shapes(layout.layer(*rules.MET2_LABEL)).each():
        found.setdefault(shape.text.string, []).append(kdb.Point(shape.text.x, shape.text.y))
    return found


def test_outline_is_the_array_with_its_periphery(drawn):
    layout, top, plan = drawn
    cell = dp8t_cell.Floorplan(sizing.load())
    box = top.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == 2 * plan.corner + 8 * cell.width
    assert box.height() == 2 * plan.column_height + 8 * cell.height


def test_array_placed_with_rows_mirrored_in_y_and_columns_in_x(drawn):
    layout, top, plan = drawn
    cell = dp8t_cell.Floorplan(sizing.load())
    bits = [inst for inst in top.each_inst() if inst.cell.name == dp8t_cell.CELL_NAME]
    assert len(bits) == 64
    for inst in bits:
        column = (inst.bbox().left - plan.corner) // cell.width
        row = (inst.bbox().bottom - plan.column_height) // cell.height
        trans = inst.trans
        assert trans.is_mirror() == ((column + row) % 2 == 1 and not (column % 2 == 1 and row % 2 == 1))


def test_every_port_of_the_netlist_is_labelled_on_met2(drawn):
    layout, top, _ = drawn
    assert set(labels(layout, top)) == set(tile.tile_ports())


@pytest.mark.parametrize("port, edge", [("A", "bottom"), ("B", "top")])
def test_port_pins_lie_on_its_edge(drawn, port, edge):
    layout, top, plan = drawn
    found = labels(layout, top)
    names = [name for name in tile.tile_ports() if name not in ("VDD", "VSS")]
    ours = [name for name in names if (name.endswith("B") or name[:2] in ("AB", "DB", "QB") or name == "CLKB")
            == (port == "B")]
    for name in ours:
        for point in found[name]:
            assert (point.y < dp8t_tile8x8.LEVEL) if edge == "bottom" else (point.y > plan.height - dp8t_tile8x8.LEVEL)


@pytest.mark.parametrize("prefix", ["D", "Q", "DB", "QB"])
def test_each_bit_pin_lies_under_or_over_its_column(drawn, prefix):
    layout, top, plan = drawn
    cell = dp8t_cell.Floorplan(sizing.load())
    found = labels(layout, top)
    for bit in range(8):
        [point] = found[f"{prefix}{bit}"]
        assert plan.corner + bit * cell.width < point.x < plan.corner + (bit + 1) * cell.width


def test_supplies_are_pinned_at_both_ends(drawn):
    layout, top, plan = drawn
    found = labels(layout, top)
    for net in ("VDD", "VSS"):
        heights = sorted(point.y for point in found[net])
        assert heights[0] < dp8t_tile8x8.LEVEL and heights[-1] > plan.height - dp8t_tile8x8.LEVEL


def test_wordlines_meet_the_array_on_poly_at_both_sides(drawn):
    layout, top, plan = drawn
    cell = dp8t_cell.Floorplan(sizing.load())
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*rules.POLY))).merged()
    for x in (plan.corner, plan.corner + 8 * cell.width):
        across = poly & kdb.Region(kdb.Box(x - 100, plan.column_height, x + 100, plan.column_height + 8 * cell.height))
        # each row's two wordlines end at the array's edge; the port's own one runs on into its row slice
        reaching = [piece for piece in across.each() if piece.bbox().width() == 200]
        assert len(reaching) == 8


def test_cell_gds_without_the_cell_is_refused(tmp_path):
    empty = kdb.Layout()
    empty.create_cell("other")
    empty.write(str(tmp_path / "other.gds"))
    with pytest.raises(LayoutError, match="holds no cell dp8t_cell"):
        dp8t_tile8x8.build(tmp_path / "other.gds", sizing.load())


def test_script_fails_on_a_garbled_periphery(tmp_path):
    cell_gds = dp8t_cell.write(sizing.load(), tmp_path / "dp8t_cell.gds")
    garbled = tmp_path / "periphery.toml"
    garbled.write_text("[clock\n")
    completed = subprocess.run([sys.executable, str(SCRIPT), "--cell", str(cell_gds), "--sizing",
                                str(sizing.DEFAULT_PATH), "--periphery", str(garbled), "--out",
                                str(tmp_path / "t.gds")], capture_output=True, text=True)
    assert completed.returncode == 1 and "not valid TOML" in completed.stderr


def plan_of(control_height, column_height=56120):
    return dp8t_tile8x8.Plan(3650, 2905, 27140, column_height, (26860, control_height), 230, 2610, 32190)


def test_output_turns_keep_a_level_from_the_enables_lines():
    found = dp8t_tile8x8.levels(plan_of(40000), [41000], 4)
    level = dp8t_tile8x8.LEVEL
    assert found[0] == 40000 + level
    assert all(abs(y - 41000) >= level for y in found)
    assert all(later - earlier >= level for earlier, later in zip(found, found[1:]))


def test_control_block_too_tall_for_its_outputs_turns_is_refused():
    with pytest.raises(LayoutError, match="leaves room for 8 of its 12 outputs' turns"):
        dp8t_tile8x8.levels(plan_of(51000), [], 12)
