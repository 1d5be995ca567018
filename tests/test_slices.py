# ==============================================================================
# test_slices.py
# Tests of the periphery's slices and the stack they are drawn with
# ==============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from redportsizer import sizing, tile

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "slices.py"

sys.path.insert(0, str(ROOT / "layout"))

import dp8t_array  # noqa: E402
import dp8t_cell   # noqa: E402
import gates       # noqa: E402
import rf_column   # noqa: E402
import rf_control  # noqa: E402
import rf_row      # noqa: E402
import rules       # noqa: E402
import slices      # noqa: E402
import stack       # noqa: E402
from primitives import LayoutError  # noqa: E402

# the committed sizing and the greatest of the bounds, PD PU AX as W, L in um
GREATEST = sizing.from_values((2.0, 0.5, 1.0, 0.5, 2.0, 0.5), "greatest")
PITCHES  = {"committed": sizing.load(), "greatest": GREATEST}
SIZES    = tile.load_periphery()


@pytest.fixture(scope="module", params=sorted(PITCHES))
def cell(request, tmp_path_factory):
    """A sizing, its floorplan and its drawn cell's met1 pins and wordline poly."""
    chosen = PITCHES[request.param]
    path = dp8t_cell.write(chosen, tmp_path_factory.mktemp("cell") / "dp8t_cell.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(dp8t_cell.CELL_NAME)
    pins = dp8t_array.cell_pins(layout, top, path)
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*rules.POLY))).merged()
    return dp8t_cell.Floorplan(chosen), pins, poly


def pin_boxes(drawn, net, layer):
    return [box for found, box in drawn.pins.get(net, []) if found == layer]


# ------------------------------------------------------------------------------
# Pins against the cell's pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("port", ["A", "B"])
def test_column_bitlines_meet_the_cells_tracks(cell, port):
    plan, pins, _ = cell
    drawn = rf_column.for_cell(SIZES, plan, port)
    box = drawn.cell.bbox()
    assert (box.left, box.width()) == (0, plan.width)
    true, false = rf_column.PORT_BITLINES[port]
    for net, track in (("BL", true), ("BLN", false)):
        [ours] = pin_boxes(drawn, net, rules.MET1)
        [theirs] = pins[track]
        assert (ours.left, ours.right) == (theirs.left, theirs.right)
        assert ours.top == box.top


def test_column_supply_tracks_meet_the_cells(cell):
    plan, pins, _ = cell
    drawn = rf_column.for_cell(SIZES, plan, "A")
    top = drawn.cell.bbox().top
    met1 = kdb.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*rules.MET1))).merged()
    edge = met1 & kdb.Region(kdb.Box(0, top - 10, plan.width, top))
    spans = sorted((found.bbox().left, found.bbox().right) for found in edge.each())
    cell_spans = sorted((box.left, box.right) for name in ("BLA", "BLBA", "VDD", "VSS") for box in pins[name])
    assert spans == cell_spans


@pytest.mark.parametrize("port, edge", [("A", "right"), ("B", "left")])
def test_row_wordline_meets_the_cells_poly(cell, port, edge):
    plan, pins, poly = cell
    drawn = rf_row.for_cell(SIZES, plan, port)
    box = drawn.cell.bbox()
    assert (box.bottom, box.height()) == (0, plan.height)
    [ours] = pin_boxes(drawn, "WL", rules.POLY)
    assert ours.right == box.right if edge == "right" else ours.left == box.left

    # the cell's poly at its left edge is its two wordlines; a mirrored column shows the same at its right
    lines = [found.bbox() for found in (poly & kdb.Region(kdb.Box(0, 0, 5, plan.height))).each()]
    stub = pins["WLA"][0]
    [wla] = [line for line in lines if line.bottom <= stub.top and line.top >= stub.bottom]
    [wlb] = [line for line in lines if line != wla]
    target = wla if port == "A" else wlb
    assert (ours.bottom, ours.top) == (target.bottom, target.top)


def test_row_slices_of_both_ports_take_the_two_wordlines(cell):
    plan, _, _ = cell
    spans = {port: pin_boxes(rf_row.for_cell(SIZES, plan, port), "WL", rules.POLY)[0] for port in "AB"}
    assert spans["A"].bottom > spans["B"].top


def test_control_inputs_at_the_bottom_and_outputs_at_the_top():
    drawn = rf_control.build(SIZES)
    layout, top = drawn.layout, drawn.cell
    labels = {shape.text.string: shape.text.y for shape in top.shapes(layout.layer(*rules.MET2_LABEL)).each()}
    assert set(labels) == set(rf_control.INPUTS) | set(rf_control.OUTPUTS)
    assert all(labels[net] < stack.SLOT for net in rf_control.INPUTS)
    assert all(labels[net] > drawn.height - stack.SLOT for net in rf_control.OUTPUTS)


# ------------------------------------------------------------------------------
# Least pitch
# ------------------------------------------------------------------------------

def mirrored_edge(pitch):
    """The met1 tracks of a cell of width `pitch` drawn as dp8t_cell draws them: three tracks at 140 nm
    spacing from each side, turned about the middle, and VDD in the middle."""
    middle = pitch // 2 // 5 * 5
    left = [("BLA", 70, 300), ("VSS", 440, 670), ("BLB", 810, 1040)]
    turned = {"BLA": "BLBB", "VSS": "VSS", "BLB": "BLBA"}
    return (left + [("VDD", middle - 115, middle + 115)]
            + [(turned[name], pitch - right, pitch - low) for name, low, right in left])


def test_column_builds_at_its_least_pitch_and_not_one_grid_step_below():
    least = rf_column.least_pitch(SIZES)
    assert rf_column.build(SIZES, least, mirrored_edge(least), "A").width == least
    with pytest.raises(stack.PitchTooSmall, match=rf"pitch of {(least - 5) / 1000:.3f} um is under"):
        rf_column.build(SIZES, least - 5, mirrored_edge(least - 5), "A")


def test_row_builds_at_its_least_pitch_and_not_one_grid_step_below():
    least = rf_row.least_pitch(SIZES)
    word = (least // 2 - 130, least // 2 + 130)
    assert rf_row.build(SIZES, least, word, "A").cell.bbox().height() == least
    with pytest.raises(stack.PitchTooSmall, match=rf"pitch of {(least - 5) / 1000:.3f} um is under"):
        rf_row.build(SIZES, least - 5, word, "A")


def test_committed_cell_is_above_both_least_pitches():
    plan = dp8t_cell.Floorplan(sizing.load())
    assert rf_column.least_pitch(SIZES) <= plan.width
    assert rf_row.least_pitch(SIZES) <= plan.height


def test_least_pitch_names_the_widest_island():
    island = stack.Island("n", 2000, (stack.contact("A"), stack.gate("G", 150), stack.contact("VSS")), "WIDE")
    pins = {"bottom": ("A", "G")}
    least, reason = stack.Stack("probe", [island], **pins).least_pitch()
    assert least == stack.DIFF_LEFT + 2000 + stack.GATE_REACH + stack.EDGE_NPC
    assert "WIDE is 2.000 um wide" in reason


def test_least_pitch_of_many_tracks_names_the_tracks():
    islands = [stack.Island("n", 420, (stack.contact(f"S{index}"), stack.gate(f"G{index}", 150),
                                       stack.contact("VSS")), f"I{index}") for index in range(12)]
    pins = [f"S{index}" for index in range(12)] + [f"G{index}" for index in range(12)]
    least, reason = stack.Stack("probe", islands, top=pins).least_pitch()
    assert reason == "24 met2 tracks"
    assert least == 2 * stack.TRACK_MARGIN + 23 * stack.TRACK


# ------------------------------------------------------------------------------
# Bad edges and sizes
# ------------------------------------------------------------------------------

def test_column_refuses_a_port_other_than_a_or_b():
    plan = dp8t_cell.Floorplan(sizing.load())
    with pytest.raises(LayoutError, match="port must be A or B, not 'C'"):
        rf_column.for_cell(SIZES, plan, "C")


def test_column_refuses_an_edge_without_its_bitline():
    plan = dp8t_cell.Floorplan(sizing.load())
    edge = [entry for entry in rf_column.array_tracks(plan) if entry[0] != "BLBA"]
    with pytest.raises(LayoutError, match="has no met1 track BLBA"):
        rf_column.build(SIZES, plan.width, edge, "A")


def test_column_refuses_a_track_past_its_pitch():
    plan = dp8t_cell.Floorplan(sizing.load())
    edge = rf_column.array_tracks(plan) + [("BLBB", plan.width - 100, plan.width + 130)]
    with pytest.raises(LayoutError, match=rf"BLBB at {plan.width - 100}\.\.{plan.width + 130} nm lies outside"):
        rf_column.build(SIZES, plan.width, edge, "A")


def test_row_refuses_a_wordline_outside_its_pitch():
    with pytest.raises(LayoutError, match="wordline at 2800..3060 nm lies outside a pitch of 2905 nm"):
        rf_row.build(SIZES, 2905, (2800, 3060), "A")


@pytest.mark.parametrize("block, device, value, message", [
    ("write", "data_n", [1.5, 0.15], "enable and data widths must be equal, not 2000 and 1500 nm"),
    ("sense", "enable_n", [0.84, 0.15], "widths must be equal, not n 420/840"),
    ("latch", "keep_n", [0.64, 0.15], r"widths must be equal, not \[420, 640\] nm"),
])
def test_column_refuses_unequal_widths_on_one_diffusion(block, device, value, message):
    sizes = {name: dict(entries) for name, entries in SIZES.items()}
    sizes[block][device] = value
    plan = dp8t_cell.Floorplan(sizing.load())
    with pytest.raises(LayoutError, match=message):
        rf_column.for_cell(sizes, plan, "A")


def test_series_stack_wider_than_the_pitch_is_refused_with_its_width():
    sizes = {name: dict(entries) for name, entries in SIZES.items()}
    sizes["decoder"]["n"] = [2.5, 0.15]
    with pytest.raises(stack.PitchTooSmall, match="island DECN is 2.500 um wide"):
        rf_row.build(sizes, 2905, (1985, 2245), "A")


# ------------------------------------------------------------------------------
# Stack
# ------------------------------------------------------------------------------

def test_nets_share_a_track_only_where_their_slots_do_not_meet():
    spans = {"A": (1, 4), "B": (5, 9), "C": (3, 6)}
    assert stack.assign_tracks("probe", spans, 3, {}) == {"A": 0, "B": 0, "C": 1}
    assert stack.assign_tracks("probe", {"A": (1, 4), "B": (4, 9)}, 3, {}) == {"A": 0, "B": 1}


def test_track_choice_does_not_depend_on_the_order_given():
    forward = {"A": (1, 4), "C": (3, 6), "B": (5, 9)}
    backward = dict(reversed(list(forward.items())))
    assert stack.assign_tracks("probe", forward, 3, {}) == stack.assign_tracks("probe", backward, 3, {})


def test_fixed_track_is_kept_and_others_avoid_it():
    tracks = stack.assign_tracks("probe", {"A": (1, 4), "B": (2, 3)}, 3, {"B": 0})
    assert tracks == {"A": 1, "B": 0}


def test_no_free_track_raises_with_the_net():
    with pytest.raises(stack.NoTrack, match="net B .slots 2 to 3. finds no free track of 1"):
        stack.assign_tracks("probe", {"A": (1, 4), "B": (2, 3)}, 1, {})


def test_fixed_track_past_the_count_raises():
    with pytest.raises(LayoutError, match="net A is given track 3 of only 3"):
        stack.assign_tracks("probe", {"A": (1, 4)}, 3, {"A": 3})


@pytest.mark.parametrize("width, count", [(290, 1), (629, 1), (630, 2), (1000, 3), (2000, 6)])
def test_contacts_in_a_row_fill_it_at_the_licon_pitch(width, count):
    lefts = stack.spread(0, width)
    assert len(lefts) == count
    assert lefts[0] >= stack.DIFF_END and lefts[-1] + stack.CONTACT + stack.DIFF_END <= width
    assert all(later - earlier >= stack.CONTACT + stack.LICON_SPACE for earlier, later in zip(lefts, lefts[1:]))


def test_row_too_narrow_for_a_contact_raises():
    with pytest.raises(LayoutError, match="diffusion 285 nm wide holds no contact"):
        stack.spread(0, 285)


@pytest.mark.parametrize("rows, message", [
    ((stack.contact("A"), stack.gate("G", 150)), "needs source, gate and drain rows"),
    ((stack.contact("A"), stack.contact("B"), stack.contact("C")), "row 1 .contact B. breaks the turns"),
    ((stack.node("A"), stack.gate("G", 150), stack.contact("C")), "an end row must be contacted"),
])
def test_island_refuses_broken_rows(rows, message):
    with pytest.raises(LayoutError, match=message):
        stack.Island("n", 420, rows, "BROKEN")


def test_net_with_one_row_and_no_pin_raises():
    island = stack.Island("n", 420, (stack.contact("LONE"), stack.gate("G", 150), stack.contact("VSS")), "I")
    with pytest.raises(LayoutError, match="net LONE has one row and no pin"):
        stack.Stack("probe", [island], bottom=("G",))


def test_missing_bus_and_pin_raise():
    island = stack.Island("n", 420, (stack.contact("A"), stack.gate("G", 150), stack.contact("VSS")), "I")
    with pytest.raises(LayoutError, match="bus CLK has no row"):
        stack.Stack("probe", [island], buses=("CLK",), bottom=("A", "G"))
    with pytest.raises(LayoutError, match="pin D has no row"):
        stack.Stack("probe", [island], bottom=("A", "G", "D"))


def test_wells_closer_than_their_spacing_raise():
    def pfet(name):
        return stack.Island("p", 420, (stack.contact("A"), stack.gate("G", 150), stack.contact("VDD")), name)
    probe = stack.Stack("probe", [pfet("P0"), stack.Tap("p", "VSS"), pfet("P1")], pitch=3650, bottom=("A", "G"))
    with pytest.raises(LayoutError, match="two n-wells lie 1.230 um apart, under the 1.27 um spacing"):
        probe.draw()


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, widest, expected", [(3000, 2030, (2, 1500)), (2000, 2000, (1, 2000)),
                                                     (4000, 1300, (4, 1000)), (1005, 1000, (3, 335))])
def test_fingers_are_equal_and_on_the_grid(width, widest, expected):
    assert gates.fingers(width, widest, "probe") == expected


def test_folded_inverter_keeps_its_source_at_both_ends():
    [island] = gates.inverter("DRV", "WL", "WLB", [1.0, 0.15], [3.0, 0.15], 2030)[1]
    assert [row.net for row in island.rows] == ["VDD", "WLB", "WL", "WLB", "VDD"]
    assert island.width == 1500


def test_nand_stack_has_the_first_input_next_to_the_output():
    [n_island], [p_island] = gates.nand("DEC", "DECB", ["P0", "P1", "P2"], [0.84, 0.15], [0.42, 0.15])
    assert [row.net for row in n_island.rows] == ["DECB", "P0", "DECN_0", "P1", "DECN_1", "P2", "VSS"]
    assert [row.net for row in p_island.rows] == ["DECB", "P0", "VDD", "P1", "DECB", "P2", "VDD"]


def test_arrange_takes_the_kinds_by_turns_and_ends_each_run_on_its_tap():
    def island(kind, name):
        return stack.Island(kind, 420, (stack.contact("A"), stack.gate("G", 150), stack.contact("B")), name)
    items = gates.arrange([([island("n", "N0")], [island("p", "P0")]), ([island("n", "N1")], [island("p", "P1")])])
    assert [getattr(item, "name", item.kind + "tap") for item in items] == ["N0", "ptap", "P0", "P1", "ntap", "N1",
                                                                            "ptap"]


# ------------------------------------------------------------------------------
# Netlists and outline
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, devices", [("rf_column_a", 37), ("rf_column_b", 37), ("rf_row_a", 14),
                                           ("rf_row_b", 14), ("rf_control", 86)])
def test_each_slice_netlist_is_named_as_its_layout(name, devices):
    text = tile.slice_netlist(name)
    assert f".subckt {name} " in text
    assert tile.device_count(text, name) == devices


def test_unknown_slice_is_refused():
    with pytest.raises(tile.TileError, match="no slice 'rf_column_c'"):
        tile.slice_netlist("rf_column_c")


def test_slice_ports_match_the_signoff_cells():
    config = tomllib.loads((ROOT / "signoff" / "dp8t.toml").read_text())
    ports = {entry["name"]: entry["ports"] for entry in config["cell"]}
    for name in tile.SLICES:
        header = next(line for line in tile.slice_netlist(name).splitlines() if line.startswith(f".subckt {name} "))
        assert header.split()[2:] == ports[name].split()


def test_tile_outline_against_a_hand_sum():
    plan = dp8t_cell.Floorplan(sizing.load())
    drawn = slices.draw_all(SIZES, plan)
    outline = slices.footprint(plan, drawn)
    row = drawn["rf_row_a"].cell.bbox().width()
    column = drawn["rf_column_a"].cell.bbox().height()
    assert outline.width == 8 * 3650 + 2 * row
    assert outline.height == 8 * 2905 + 2 * column
    assert outline.control_fits


def test_script_writes_every_slice(tmp_path):
    completed = subprocess.run([sys.executable, str(SCRIPT), "--sizing", str(sizing.DEFAULT_PATH), "--out",
                                str(tmp_path)], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(slices.NAMES)
    assert "control block fits its corner" in completed.stdout


def test_script_fails_on_a_garbled_periphery(tmp_path):
    garbled = tmp_path / "periphery.toml"
    garbled.write_text("[latch\npass_n = ")
    completed = subprocess.run([sys.executable, str(SCRIPT), "--sizing", str(sizing.DEFAULT_PATH), "--periphery",
                                str(garbled), "--out", str(tmp_path)], capture_output=True, text=True)
    assert completed.returncode == 1
    assert "not valid TOML" in completed.stderr
