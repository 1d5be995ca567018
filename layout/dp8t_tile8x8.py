#!/usr/bin/env python3
# ==============================================================================
# dp8t_tile8x8.py
# Layout of the 8x8 dual-port tile from the cell and its slices
# ==============================================================================

# Port A's periphery is placed and routed in the tile's own coordinates: its
# column slices below the array, its row slices on the left, its control
# block in the lower left corner. Port B's is placed and routed by the same
# code in a frame turned by 180 degrees about the tile's centre, in which its
# column slices lie below the array as port A's do. In each port's frame:
#
#   x: [bus column] [row slices] [array] [the other port's row slices] [...]
#   y: [column slices and the two lower corners] [array] [...]
#
# The control block sits right of the bus column. Its outputs rise above it
# on met2 and turn on met1, each at its own level: the decoded address and
# WLCK left to the bus column, whose met2 lines run up beside the row slices,
# and the column enables right to a channel beside the column slices, whose
# met2 lines run down to the enables' met1 lines. The supplies of the column
# and row slices end on met2 straps in the lower corners, which met3 straps
# join across the tile.

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

import primitives as draw
import rules
import slices
import stack
from dp8t_array import placement
from dp8t_cell import CELL_NAME, Floorplan
from primitives import LayoutError, nm
from redportsizer import sizing as sizing_file
from redportsizer import tile

TILE_NAME  = tile.TILE
WORDS      = tile.WORDS
BITS       = tile.BITS
LABELS     = (rules.LI_LABEL, rules.MET1_LABEL, rules.MET2_LABEL)

# ------------------------------------------------------------------------------
# Routing pitches in nanometres
# ------------------------------------------------------------------------------

PITCH      = stack.TRACK                    # met2 lines side by side
POWER      = draw.ceil_grid(nm(rules.VIA2_SIZE) / 2 + nm(rules.MET2_ENCLOSE_VIA2) + nm(rules.MET2_SPACE)
                            + nm(rules.MET2_WIDTH) / 2)     # supply straps, which take via2 pads
LEVEL      = stack.SLOT                     # met1 turns one above the other
MARGIN     = stack.TRACK_MARGIN             # a met2 line's centre from a slice's edge
PIN_STEP   = 2 * stack.STUB_REACH + nm(rules.MET1_SPACE)   # the two via columns of the row pins
WIRE       = nm(rules.MET2_WIDTH)
STRAP      = nm(0.80)                       # met3 strap width
VIA2       = nm(rules.VIA2_SIZE)
VIA2_PAD   = VIA2 // 2 + nm(rules.MET2_ENCLOSE_VIA2)
VIA2_COVER = VIA2 // 2 + nm(rules.MET3_ENCLOSE_VIA2)

# the bus column's order keeps pins next to each other in a row off neighbouring lines
ADDRESS    = ("A1T", "A1C", "WLCK", "A0T", "A0C", "A2T", "A2C")
ENABLES    = ("PCHB", "WCK", "SEB", "CKN", "CKP")
SUPPLIES   = ("VSS", "VDD")
INPUTS     = ("CLK", "A0", "A1", "A2", "WE")


@dataclass
class Parts:
    """One port's drawn slices in its own frame: column and control as drawn, the row slice facing right."""
    name:    str
    column:  stack.Drawn
    row:     stack.Drawn
    control: stack.Drawn
    row_fix: kdb.Trans       # the row cell as drawn into its right-facing form


class Frame:
    """Shapes of one port's frame, written into the tile's top cell through the frame's transformation."""

    def __init__(self, canvas, trans):
        self.canvas = canvas
        self.trans = trans

    def box(self, layer, left, bottom, right, top):
        box = kdb.Box(left, bottom, right, top).transformed(self.trans)
        self.canvas.box(layer, box.left, box.bottom, box.right, box.top)

    def via(self, x, y):
        """Via from met1 to met2 with pads long along x on met1 and along y on met2."""
        half = stack.VIA // 2
        self.box(rules.VIA, x - half, y - half, x + half, y + half)
        self.box(rules.MET1, x - stack.STUB_REACH, y - stack.STUB // 2, x + stack.STUB_REACH, y + stack.STUB // 2)
        self.box(rules.MET2, x - stack.PAD_ACROSS, y - stack.PAD_ALONG, x + stack.PAD_ACROSS, y + stack.PAD_ALONG)

    def via_across(self, x, y):
        """Via from met1 to met2 with pads long along x on both, for a met2 line running in x."""
        half = stack.VIA // 2
        self.box(rules.VIA, x - half, y - half, x + half, y + half)
        self.box(rules.MET1, x - stack.STUB_REACH, y - stack.STUB // 2, x + stack.STUB_REACH, y + stack.STUB // 2)
        self.box(rules.MET2, x - stack.PAD_ALONG, y - stack.PAD_ACROSS, x + stack.PAD_ALONG, y + stack.PAD_ACROSS)

    def via2(self, x, y):
        self.box(rules.VIA2, x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        self.box(rules.MET2, x - VIA2_PAD, y - VIA2_PAD, x + VIA2_PAD, y + VIA2_PAD)
        self.box(rules.MET3, x - VIA2_COVER, y - VIA2_COVER, x + VIA2_COVER, y + VIA2_COVER)

    def vertical(self, x, low, high):
        self.box(rules.MET2, x - WIRE // 2, min(low, high), x + WIRE // 2, max(low, high))

    def horizontal(self, y, left, right, height=stack.STUB):
        self.box(rules.MET1, min(left, right), y - height // 2, max(left, right), y + height // 2)

    def pin(self, net, x, low, high):
        """A met2 pin and its label on a vertical line at x from low to high."""
        box = kdb.Box(x - WIRE // 2, low, x + WIRE // 2, high).transformed(self.trans)
        self.canvas.box(rules.MET2_PIN, box.left, box.bottom, box.right, box.top)
        self.canvas.text(rules.MET2_LABEL, net, box.center().x, box.center().y)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """The tile's outline and the places of its parts, in nm, the same in both ports' frames."""
    cell_width:   int
    cell_height:  int
    row_width:    int
    column_height: int
    control:      tuple     # (width, height)
    bus_left:     int       # centre of the bus column's first line
    control_left: int
    corner:       int       # the array's left edge

    @property
    def width(self):
        return 2 * self.corner + BITS * self.cell_width

    @property
    def height(self):
        return 2 * self.column_height + WORDS * self.cell_height

    @property
    def row_left(self):
        return self.corner - self.row_width

    def row_pin_x(self, index):
        """The two via columns of a row's pins, left of the row slices."""
        return self.row_left - MARGIN - (index % 2) * PIN_STEP

    def channel_x(self, index):
        """Line `index` of the channel beside the column slices: the two supplies, then the enables."""
        if index < len(SUPPLIES):
            return self.corner - MARGIN - index * POWER
        return self.corner - MARGIN - len(SUPPLIES) * POWER - (index - len(SUPPLIES)) * PITCH

    def far_x(self, index):
        """Supply strap `index` right of the column slices."""
        return self.corner + BITS * self.cell_width + MARGIN + index * POWER


def floorplan(cell, parts):
    """The tile's plan from the cell's floorplan and port A's drawn slices."""
    row_width = parts.row.cell.bbox().width()
    column_height = parts.column.cell.bbox().height()
    control = (parts.control.cell.bbox().width(), parts.control.cell.bbox().height())
    bus_left = MARGIN
    bus_right = bus_left + (len(ADDRESS) - 1) * PITCH
    control_left = draw.ceil_grid(bus_right + PITCH)
    channel = len(SUPPLIES) * POWER + len(ENABLES) * PITCH
    corner = max(bus_right + 2 * PIN_STEP + 2 * MARGIN + row_width,
                 control_left + control[0] + MARGIN + channel)
    return Plan(cell.width, cell.height, row_width, column_height, control, bus_left, control_left,
                draw.ceil_grid(corner))


# ------------------------------------------------------------------------------
# Cells and instances
# ------------------------------------------------------------------------------

def copy_cell(layout, drawn, name):
    """A drawn slice copied into the tile's layout under `name`, without its labels."""
    target = layout.create_cell(name)
    target.copy_tree(drawn.cell)
    for layer in LABELS:
        target.shapes(layout.layer(*layer)).clear()
    return target


def read_cell(layout, path):
    """The drawn cell read from its GDS into the tile's layout, without its labels."""
    source = kdb.Layout()
    source.read(str(path))
    found = source.cell(CELL_NAME)
    if found is None:
        raise LayoutError(f"{path}: holds no cell {CELL_NAME}")
    target = layout.create_cell(CELL_NAME)
    target.copy_tree(found)
    for layer in LABELS:
        target.shapes(layout.layer(*layer)).clear()
    return target


def column_trans(plan, column):
    """Column slice of frame column `column`: odd ones mirrored in x, as the array's columns."""
    flip = column % 2 == 1
    x = plan.corner + column * plan.cell_width + (plan.cell_width if flip else 0)
    return kdb.Trans(kdb.Trans.M90 if flip else kdb.Trans.R0, x, 0)


def row_trans(plan, word):
    """Row slice of frame row `word`: odd ones mirrored in y, as the array's rows."""
    flip = word % 2 == 1
    y = plan.column_height + word * plan.cell_height + (plan.cell_height if flip else 0)
    return kdb.Trans(kdb.Trans.M0 if flip else kdb.Trans.R0, plan.row_left, y)


# ------------------------------------------------------------------------------
# One port
# ------------------------------------------------------------------------------

def place_port(top, cells, parts, plan, frame):
    for column in range(BITS):
        top.insert(kdb.CellInstArray(cells["column"].cell_index(), frame * column_trans(plan, column)))
    for word in range(WORDS):
        top.insert(kdb.CellInstArray(cells["row"].cell_index(), frame * row_trans(plan, word) * parts.row_fix))
    top.insert(kdb.CellInstArray(cells["control"].cell_index(), frame * kdb.Trans(plan.control_left, 0)))


def pin_centre(drawn, net, index=0):
    return drawn.pins[net][index][1].center()


def levels(plan, taken, count):
    """`count` heights above the control block for the outputs' met1 turns, a level apart, none
    within a level of the enables' lines, which reach into the channel at heights `taken`, and all
    under the supply lines at the corner's top."""
    found, y = [], plan.control[1] + LEVEL
    ceiling = plan.column_height - (len(SUPPLIES) + 1) * LEVEL
    while len(found) < count:
        if y > ceiling:
            raise LayoutError(f"{TILE_NAME}: the control block, {plan.control[1] / 1000:.3f} um high, leaves "
                              f"room for {len(found)} of its {count} outputs' turns under a column slice "
                              f"{plan.column_height / 1000:.3f} um high")
        if all(abs(y - other) >= LEVEL for other in taken):
            found.append(y)
        y += LEVEL
    return found


def route_port(canvas, parts, other_row, plan, frame, names, flipped):
    """The wiring of one port in its frame; `other_row` is the other port's row slice as it lies on the
    right of this frame; `flipped` numbers the frame's words and bits from the far end, as port B's frame does."""
    out = Frame(canvas, frame)
    control, column, row = parts.control, parts.column, parts.row
    top = plan.control[1]
    bus_x = {net: plan.bus_left + index * PITCH for index, net in enumerate(ADDRESS)}
    channel = {net: plan.channel_x(index) for index, net in enumerate(SUPPLIES + ENABLES)}
    rows_top = plan.column_height + WORDS * plan.cell_height

    # control outputs: up to a level each, then along it on met1
    outputs = sorted(ADDRESS + ENABLES, key=lambda net: pin_centre(control, net).x)
    level = dict(zip(outputs, levels(plan, [line.center().y for net in ENABLES for _, line in column.pins[net]],
                                      len(outputs))))
    for net in outputs:
        x = plan.control_left + pin_centre(control, net).x
        y = level[net]
        target = bus_x.get(net, channel.get(net))
        out.vertical(x, top, y + stack.PAD_ALONG)
        out.via(x, y)
        out.horizontal(y, x, target)
        out.via(target, y)

    # bus column: up beside the row slices
    for net in ADDRESS:
        out.vertical(bus_x[net], level[net] - stack.PAD_ALONG, rows_top)

    # row pins: met2 left out of the slice, down to met1 in one of two via columns, on to the bus line
    for place in range(WORDS):
        word = WORDS - 1 - place if flipped else place
        trans = row_trans(plan, place) * parts.row_fix
        found = sorted(((box.transformed(trans).center().y, net)
                        for net in ("P0", "P1", "P2", "WLCK") for _, box in row.pins[net]))
        for index, (y, net) in enumerate(found):
            target = "WLCK" if net == "WLCK" else f"A{net[1]}{'T' if word >> int(net[1]) & 1 else 'C'}"
            x = plan.row_pin_x(index)
            out.box(rules.MET2, x - stack.PAD_ALONG, y - WIRE // 2, plan.row_left, y + WIRE // 2)
            out.via_across(x, y)
            out.horizontal(y, bus_x[target], x, height=WIRE)
            out.via(bus_x[target], y)

    # enables: from the channel to the column slices' met1 lines
    for net in ENABLES:
        [(_, line)] = column.pins[net]
        y = line.center().y
        out.horizontal(y, channel[net], plan.corner)
        out.via(channel[net], y)
        out.vertical(channel[net], y, level[net])

    # supplies: column rails at both ends, row rails at their lower end, the control's own lines
    # The strap nearer the column slices (VSS) ends higher, so that the other's line never crosses it.
    power_y = {net: plan.column_height - (index + 1) * LEVEL for index, net in enumerate(SUPPLIES)}
    rails = {net: sorted(box.center().y for _, box in column.pins[net]) for net in SUPPLIES}
    far = {net: plan.far_x(index) for index, net in enumerate(SUPPLIES)}
    for net in SUPPLIES:
        for y in rails[net]:
            out.horizontal(y, channel[net], plan.corner)
            out.via(channel[net], y)
            out.horizontal(y, plan.corner + BITS * plan.cell_width, far[net])
            out.via(far[net], y)
        out.vertical(channel[net], rails[net][0] - stack.PAD_ALONG, power_y[net] + stack.PAD_ACROSS)
        out.vertical(far[net], 0, power_y[net] + stack.PAD_ACROSS)
        out.pin(names[net], far[net], 0, LEVEL)

        line = control.pins[net][0][1]
        y = line.center().y
        out.horizontal(y, plan.control_left + line.right, channel[net])
        out.via(channel[net], y)

        for side, drawn, left, x_end in ((0, row, plan.row_left, channel[net]),
                                         (1, other_row, plan.corner + BITS * plan.cell_width, far[net])):
            xs = [left + box.center().x for _, box in drawn.pins[net]]
            for x in xs:
                out.box(rules.MET1, x - stack.STUB // 2, power_y[net] - stack.PAD_ACROSS, x + stack.STUB // 2,
                        plan.column_height)
                out.via_across(x, power_y[net])
            out.box(rules.MET2, min(xs + [x_end]) - stack.PAD_ALONG, power_y[net] - WIRE // 2,
                    max(xs + [x_end]) + stack.PAD_ACROSS, power_y[net] + WIRE // 2)

    # met3 straps joining the two lower corners' supplies
    for index, net in enumerate(SUPPLIES):
        y = draw.ceil_grid(plan.column_height * (index + 1) / 3)
        out.box(rules.MET3, channel[net] - VIA2_PAD, y - STRAP // 2, far[net] + VIA2_PAD, y + STRAP // 2)
        for x in (channel[net], far[net]):
            out.via2(x, y)

    # pins on the frame's lower edge: the control's inputs and the columns' D and Q
    for net in INPUTS:
        x = plan.control_left + pin_centre(control, net).x
        out.pin(names[net], x, 0, LEVEL)
    for place in range(BITS):
        bit = BITS - 1 - place if flipped else place
        for net in ("D", "Q"):
            x = (column_trans(plan, place) * pin_centre(column, net)).x
            out.pin(names[net].format(bit=bit), x, 0, LEVEL)


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

def port_parts(sizes, cell):
    """Each port's drawn slices in its own frame."""
    row_a = slices.rf_row.for_cell(sizes, cell, "A")
    row_b = slices.rf_row.for_cell(sizes, cell, "B")
    width = row_b.cell.bbox().width()
    facing = stack.turn(slices.rf_row.for_cell(sizes, cell, "B"), kdb.Trans(kdb.Trans.M90, width, 0))
    control = slices.rf_control.build(sizes)
    return {"A": Parts("A", slices.rf_column.for_cell(sizes, cell, "A"), row_a, control, kdb.Trans()),
            "B": Parts("B", slices.rf_column.for_cell(sizes, cell, "B"), facing, control,
                       kdb.Trans(kdb.Trans.M90, width, 0))}, {"A": row_a, "B": row_b}


def port_names(port):
    suffix = "" if port == "A" else "B"
    names = {"CLK": f"CLK{suffix}", "WE": f"WE{suffix}", "D": f"D{suffix}{{bit}}", "Q": f"Q{suffix}{{bit}}",
             "VDD": "VDD", "VSS": "VSS"}
    names.update({f"A{bit}": f"A{suffix}{bit}" for bit in range(tile.ADDRESS)})
    return names


def build(cell_gds, cell_sizing, periphery=tile.PERIPHERY):
    """The tile as a klayout.db.Layout, origin at its lower left corner."""
    sizes = tile.load_periphery(periphery)
    cell = Floorplan(cell_sizing)
    parts, drawn_rows = port_parts(sizes, cell)
    plan = floorplan(cell, parts["A"])

    layout = kdb.Layout()
    layout.dbu = rules.DATABASE
    top = layout.create_cell(TILE_NAME)
    canvas = draw.Canvas(layout, top)
    bit = read_cell(layout, cell_gds)
    for column in range(BITS):
        for word in range(WORDS):
            trans = placement(column, word, cell.width, cell.height, "mirror", "mirror")
            top.insert(kdb.CellInstArray(bit.cell_index(), kdb.Trans(plan.corner, plan.column_height) * trans))

    control = copy_cell(layout, parts["A"].control, "rf_control")
    frames = {"A": kdb.Trans(), "B": kdb.Trans(kdb.Trans.R180, plan.width, plan.height)}
    for port, other in (("A", "B"), ("B", "A")):
        cells = {"column": copy_cell(layout, parts[port].column, f"rf_column_{port.lower()}"),
                 "row": copy_cell(layout, drawn_rows[port], f"rf_row_{port.lower()}"),
                 "control": control}
        place_port(top, cells, parts[port], plan, frames[port])
        route_port(canvas, parts[port], on_the_right(parts[other].row), plan, frames[port], port_names(port),
                   port == "B")
    canvas.box(rules.BOUNDARY, 0, 0, plan.width, plan.height)
    return layout, plan


def on_the_right(row):
    """The other port's row slice as it lies on the right of this port's frame: its pins mirrored in x."""
    mirrored = stack.Drawn(row.layout, row.cell, row.canvas, row.width, row.height, row.slots, row.tracks, {})
    width = row.cell.bbox().width()
    for net, boxes in row.pins.items():
        mirrored.pins[net] = [(layer, box.transformed(kdb.Trans(kdb.Trans.M90, width, 0))) for layer, box in boxes]
    return mirrored


def write(cell_gds, cell_sizing, path, periphery=tile.PERIPHERY):
    layout, plan = build(cell_gds, cell_sizing, periphery)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path, plan


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the 8x8 dual-port tile")
    parser.add_argument("--cell", required=True, help="the cell's GDS")
    parser.add_argument("--sizing", required=True, help="the cell's sizing TOML file")
    parser.add_argument("--periphery", default=str(tile.PERIPHERY), help="the periphery's sizing file")
    parser.add_argument("--out", required=True, help="GDS file to write")
    arguments = parser.parse_args(argv)
    try:
        path, plan = write(arguments.cell, sizing_file.load(arguments.sizing), arguments.out, arguments.periphery)
    except (sizing_file.SizingError, tile.TileError, LayoutError) as error:
        print(f"{TILE_NAME}: {error}", file=sys.stderr)
        return 1
    print(f"{TILE_NAME}: {path} ({plan.width / 1000:.3f} by {plan.height / 1000:.3f} um, "
          f"{plan.width * plan.height / 1e6:.0f} um2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
