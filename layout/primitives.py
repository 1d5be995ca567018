# ==============================================================================
# primitives.py
# Own SKY130 devices, contacts, taps and pins
# ==============================================================================

# Every primitive works in integer nanometres on the database grid and takes
# its size from the caller and its margins from rules.py.

import math

import klayout.db as kdb

import rules

# ------------------------------------------------------------------------------
# Units and grid
# ------------------------------------------------------------------------------

def nm(value_um):
    """A length in um as whole nanometres."""
    return round(value_um / rules.DATABASE)


GRID    = nm(rules.GRID)
CONTACT = nm(rules.LICON_SIZE)


def floor_grid(value):
    return math.floor(value / GRID) * GRID


def ceil_grid(value):
    return math.ceil(value / GRID) * GRID


def centred(low, high, size):
    """Lower edge of a `size` span centred in low..high, on the grid."""
    return low + floor_grid((high - low - size) / 2)


class LayoutError(ValueError):
    """A shape that breaks a rule the primitive guarantees."""


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    """One cell of a layout with the rule layers made."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.cell.shapes(self.layers[layer])

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"empty box on layer {layer}: ({left}, {bottom}, {right}, {top}) nm")
        for value in (left, bottom, right, top):
            if value % GRID:
                raise LayoutError(f"box edge {value} nm on layer {layer} is off the {GRID} nm grid")
        self.shapes(layer).insert(kdb.Box(left, bottom, right, top))

    def text(self, layer, name, x, y):
        self.shapes(layer).insert(kdb.Text(name, kdb.Trans(x, y)))


# ------------------------------------------------------------------------------
# Pads around a cut
# ------------------------------------------------------------------------------

def enclosure(left, bottom, size, side, end, along):
    """A pad around a square cut: `end` on the two edges across `along`, `side` on the others."""
    if along == "x":
        return left - end, bottom - side, left + size + end, bottom + size + side
    if along == "y":
        return left - side, bottom - end, left + size + side, bottom + size + end
    raise LayoutError(f"pad direction must be 'x' or 'y', not {along!r}")


def grown_to_area(box, area_um2, along):
    """Stretch a pad along `along` until its area passes `area_um2`."""
    left, bottom, right, top = box
    least = area_um2 / rules.DATABASE ** 2
    if along == "x":
        length = ceil_grid(least / (top - bottom) + 1)
        grow = max(0, length - (right - left))
        return left - floor_grid(grow / 2), bottom, right + ceil_grid(grow / 2), top
    length = ceil_grid(least / (right - left) + 1)
    grow = max(0, length - (top - bottom))
    return left, bottom - floor_grid(grow / 2), right, top + ceil_grid(grow / 2)


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def diff_contact(canvas, left, bottom, li_along="x"):
    """Licon on diffusion or tap with its li1 pad."""
    canvas.box(rules.LICON, left, bottom, left + CONTACT, bottom + CONTACT)
    pad = enclosure(left, bottom, CONTACT, 0, nm(rules.LI_ENCLOSE_LICON_END), li_along)
    canvas.box(rules.LI, *grown_to_area(pad, rules.LI_AREA, li_along))


def poly_contact(canvas, left, bottom, poly_along="x", li_along="x"):
    """Licon on poly with its poly pad, nitride cut and li1 pad."""
    canvas.box(rules.LICON, left, bottom, left + CONTACT, bottom + CONTACT)
    canvas.box(rules.POLY, *enclosure(left, bottom, CONTACT, nm(rules.POLY_ENCLOSE_LICON),
                                      nm(rules.POLY_ENCLOSE_LICON_END), poly_along))
    cut = nm(rules.NPC_ENCLOSE_POLY_LICON)
    canvas.box(rules.NPC, left - cut, bottom - cut, left + CONTACT + cut, bottom + CONTACT + cut)
    pad = enclosure(left, bottom, CONTACT, 0, nm(rules.LI_ENCLOSE_LICON_END), li_along)
    canvas.box(rules.LI, *grown_to_area(pad, rules.LI_AREA, li_along))


def metal_contact(canvas, left, bottom, metal_along="y"):
    """Mcon from li1 to met1, with both pads."""
    size = nm(rules.MCON_SIZE)
    canvas.box(rules.MCON, left, bottom, left + size, bottom + size)
    canvas.box(rules.LI, left, bottom, left + size, bottom + size)
    pad = enclosure(left, bottom, size, nm(rules.MET1_ENCLOSE_MCON),
                    nm(rules.MET1_ENCLOSE_MCON_END), metal_along)
    canvas.box(rules.MET1, *grown_to_area(pad, rules.MET1_AREA, metal_along))


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def _check_contacts(kind, diffusion, gate, contacts):
    left, bottom, right, top = diffusion
    enclose = nm(rules.DIFF_ENCLOSE_LICON)
    end = nm(rules.DIFF_ENCLOSE_LICON_END)
    space = nm(rules.LICON_SPACE_GATE)
    for x, y, _ in contacts:
        inside = [x - left, right - x - CONTACT, y - bottom, top - y - CONTACT]
        if min(inside) < enclose or max(min(inside[:2]), min(inside[2:])) < end:
            raise LayoutError(f"{kind} contact at ({x}, {y}) nm lacks diffusion enclosure (licon.5a, licon.5c)")
        if y < gate[3] + space and y + CONTACT > gate[1] - space:
            raise LayoutError(f"{kind} contact at ({x}, {y}) nm is within {space} nm of its gate (licon.11)")


def mosfet(canvas, kind, left, gate_bottom, width, length, below, above, contacts=()):
    """One transistor with a horizontal gate.

    The diffusion spans `width` from `left`, reaching `below` under and
    `above` over the gate; `contacts` holds (left, bottom, li direction) of
    each source or drain licon.
    """
    if kind not in ("nfet", "pfet"):
        raise LayoutError(f"transistor kind must be nfet or pfet, not {kind!r}")
    least_width = nm(rules.DIFF_WIDTH)
    least_length = nm(rules.POLY_WIDTH)
    reach = nm(rules.DIFF_EXTEND_GATE)
    if width < least_width or length < least_length:
        raise LayoutError(f"{kind} {width}/{length} nm is under the diffusion or poly width (difftap.1, poly.1a)")
    if below < reach or above < reach:
        raise LayoutError(f"{kind} diffusion reaches {below}/{above} nm past its gate, under {reach} nm (poly.7)")

    diffusion = (left, gate_bottom - below, left + width, gate_bottom + length + above)
    cap = nm(rules.POLY_EXTEND_GATE)
    gate = (left - cap, gate_bottom, left + width + cap, gate_bottom + length)
    _check_contacts(kind, diffusion, gate, contacts)

    canvas.box(rules.DIFF, *diffusion)
    canvas.box(rules.POLY, *gate)
    implant = nm(rules.IMPLANT_ENCLOSE_DIFF)
    canvas.box(rules.NSDM if kind == "nfet" else rules.PSDM,
               diffusion[0] - implant, diffusion[1] - implant, diffusion[2] + implant, diffusion[3] + implant)
    if kind == "pfet":
        nwell(canvas, diffusion, nm(rules.NWELL_ENCLOSE_PDIFF))
    for x, y, li_along in contacts:
        diff_contact(canvas, x, y, li_along)
    return diffusion


def nfet(canvas, left, gate_bottom, width, length, below, above, contacts=()):
    return mosfet(canvas, "nfet", left, gate_bottom, width, length, below, above, contacts)


def pfet(canvas, left, gate_bottom, width, length, below, above, contacts=()):
    return mosfet(canvas, "pfet", left, gate_bottom, width, length, below, above, contacts)


def nwell(canvas, inner, margin, grow="both"):
    """N-well around `inner` by `margin`, widened to the least well width.

    A short well grows upwards, downwards or both ways, as `grow` says.
    """
    left, bottom, right, top = inner
    least = nm(rules.NWELL_WIDTH)
    grow_x = max(margin, ceil_grid((least - (right - left)) / 2))
    short = max(0, least - (top - bottom) - 2 * margin)
    if grow not in ("up", "down", "both"):
        raise LayoutError(f"well growth must be up, down or both, not {grow!r}")
    up = {"up": short, "down": 0, "both": ceil_grid(short / 2)}[grow]
    canvas.box(rules.NWELL, left - grow_x, bottom - margin - (short - up), right + grow_x, top + margin + up)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap_width():
    """Width of a one-contact tap that meets licon.7 and the tap area."""
    return max(CONTACT + 2 * nm(rules.TAP_ENCLOSE_LICON_END),
               2 * ceil_grid(rules.TAP_AREA / rules.LICON_SIZE / rules.DATABASE / 2))


def _tap(canvas, contact_left, bottom, li_along):
    width = tap_width()
    left = contact_left - (width - CONTACT) // 2
    canvas.box(rules.TAP, left, bottom, left + width, bottom + CONTACT)
    diff_contact(canvas, contact_left, bottom, li_along)
    return left, bottom, left + width, bottom + CONTACT


def ptap(canvas, contact_left, bottom, li_along="y"):
    """Substrate tap (p+ in the p-substrate) with one contact."""
    tap = _tap(canvas, contact_left, bottom, li_along)
    implant = nm(rules.IMPLANT_ENCLOSE_DIFF)
    canvas.box(rules.PSDM, tap[0] - implant, tap[1] - implant, tap[2] + implant, tap[3] + implant)
    return tap


def ntap(canvas, contact_left, bottom, li_along="y", well="both"):
    """Well tap (n+ in the n-well) with one contact; `well` is the way its well grows."""
    tap = _tap(canvas, contact_left, bottom, li_along)
    implant = nm(rules.IMPLANT_ENCLOSE_DIFF)
    canvas.box(rules.NSDM, tap[0] - implant, tap[1] - implant, tap[2] + implant, tap[3] + implant)
    nwell(canvas, tap, nm(rules.NWELL_ENCLOSE_NTAP), well)
    return tap


# ------------------------------------------------------------------------------
# Pins and labels
# ------------------------------------------------------------------------------

def pin(canvas, name, left, bottom, right, top):
    """Port on met1: pin shape and label at its centre."""
    canvas.box(rules.MET1_PIN, left, bottom, right, top)
    canvas.text(rules.MET1_LABEL, name, (left + right) // 2, (bottom + top) // 2)


def label(canvas, name, layer, x, y):
    """Net name on a drawn layer, for probes."""
    canvas.text(layer, name, x, y)
