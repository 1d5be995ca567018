# ==============================================================================
# rf_row.py
# Row slice of one port at the cell's height
# ==============================================================================

# The slice is drawn as an upright stack as wide as the cell is high, then
# turned so that its top edge meets the array: on the array's left for port
# A, on its right for port B. The wordline leaves the driver on its track,
# drops to poly in the last slot and meets the cell's wordline poly at the
# edge, as wide as the cell draws it.

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gates
import primitives as draw
import rules
import stack
from primitives import CONTACT, LayoutError

PORTS  = "P0 P1 P2 WLCK WL VDD VSS"
INPUTS = ("P0", "P1", "P2", "WLCK")
OPTIONS = {"bottom": INPUTS, "free_top": 1}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def items(sizes, widest):
    """The decoder's NAND3 and inverter, the wordline gate's NAND2 and the driver, upwards."""
    decoder, word = sizes["decoder"], sizes["wordline"]
    return gates.arrange([
        gates.nand("DEC", "DECB", ["P0", "P1", "P2"], decoder["n"], decoder["p"], widest),
        gates.inverter("SEL", "SEL", "DECB", decoder["invert_n"], decoder["invert_p"], widest),
        gates.nand("GATE", "WLB", ["SEL", "WLCK"], word["gate_n"], word["gate_p"], widest),
        gates.inverter("DRV", "WL", "WLB", word["drive_n"], word["drive_p"], widest),
    ])


def wordline(plan, port):
    """The cell's wordline poly of `port` as (bottom, top) in nm from the cell's lower edge."""
    if port == "A":
        low, high = plan.word_bottom, plan.word_top
    elif port == "B":
        low, high = -plan.word_top, -plan.word_bottom
    else:
        raise LayoutError(f"rf_row: port must be A or B, not {port!r}")
    return low - plan.bottom, high - plan.bottom


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

def build(sizes, pitch, word, port):
    """The row slice of `port` at `pitch` in nm, turned into place, as a stack.Drawn; `word` is the
    cell's wordline poly of the port as (bottom, top) in nm from the cell's lower edge."""
    if port not in ("A", "B"):
        raise LayoutError(f"rf_row: port must be A or B, not {port!r}")
    name = f"rf_row_{port.lower()}"
    low, high = word
    if not 0 <= low < high <= pitch:
        raise LayoutError(f"{name}: the wordline at {low}..{high} nm lies outside a pitch of {pitch} nm")

    # the upright stack's x runs down the cell for port A and up it for port B
    span = (pitch - high, pitch - low) if port == "A" else (low, high)
    contact_left = draw.centred(*span, CONTACT)
    edge = stack.Edge((("WL", contact_left - stack.MET1_END, contact_left + CONTACT + stack.MET1_END),))
    row = stack.Stack(name, items(sizes, stack.widest_island(pitch)) + [edge], pitch=pitch, **OPTIONS)
    y = row.centre(row.placed[-1][1])
    drawn = row.draw()
    canvas = drawn.canvas

    # wordline: met1 to poly in the last slot, poly on to the edge
    bottom = y - CONTACT // 2
    draw.poly_contact(canvas, contact_left, bottom, poly_along="y", li_along="x")
    draw.metal_contact(canvas, contact_left, bottom, metal_along="x")
    canvas.box(rules.POLY, span[0], y, span[1], drawn.height)
    draw.pin(canvas, "WL", contact_left, bottom, contact_left + CONTACT, bottom + CONTACT)
    drawn.pins["WL"] = [(rules.MET1, kdb.Box(contact_left, bottom, contact_left + CONTACT, bottom + CONTACT)),
                        (rules.POLY, kdb.Box(span[0], drawn.height - stack.SLOT, span[1], drawn.height))]

    # turned so that the stack's top meets the array and its x runs along the cell
    if port == "A":
        trans = kdb.Trans(kdb.Trans.R270, 0, pitch)
    else:
        trans = kdb.Trans(kdb.Trans.R90, drawn.height, 0)
    return stack.turn(drawn, trans)


def least_pitch(sizes):
    """The least height in nm that the row slice can be drawn at, its wordline anywhere on its edge."""
    edge = stack.Edge((("WL", 0, 0),))
    return stack.least_pitch("rf_row", lambda widest: items(sizes, widest) + [edge], **OPTIONS)


def for_cell(sizes, plan, port):
    """The row slice of `port` at the height of the cell of floorplan `plan`."""
    return build(sizes, plan.height, wordline(plan, port), port)
