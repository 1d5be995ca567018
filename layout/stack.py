# ==============================================================================
# stack.py
# Devices stacked at a fixed pitch, routed on met2 tracks
# ==============================================================================

# A slice of the periphery is drawn as one column of diffusion islands, each a
# run of source, drain and gate rows across the slice. Every row sits in its
# own slot of height SLOT with its own met1 stub, which runs across the slice
# to the net's vertical met2 track. Supplies are met1 rails across the whole
# slice, labelled in pieces that the tile joins; buses run across the whole
# slice on met1 as well. The slice is drawn upright; a caller may turn it.

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

import primitives as draw
import rules
from primitives import CONTACT, LayoutError, nm

# ------------------------------------------------------------------------------
# Rule values in nanometres
# ------------------------------------------------------------------------------

HALF_CONTACT   = CONTACT // 2
DIFF_ENCLOSE   = nm(rules.DIFF_ENCLOSE_LICON)
DIFF_END       = nm(rules.DIFF_ENCLOSE_LICON_END)
LICON_SPACE    = nm(rules.LICON_SPACE)
GATE_CAP       = nm(rules.POLY_EXTEND_GATE)
POLY_SPACE     = nm(rules.POLY_SPACE)
CUT_TO_PDIFF   = nm(rules.POLY_LICON_SPACE_PDIFF)
NPC_CUT        = nm(rules.NPC_ENCLOSE_POLY_LICON)
NPC_SPACE      = nm(rules.NPC_SPACE)
IMPLANT        = nm(rules.IMPLANT_ENCLOSE_DIFF)
WELL_PDIFF     = nm(rules.NWELL_ENCLOSE_PDIFF)
WELL_SPACE     = nm(rules.NWELL_SPACE)
LI_END         = nm(rules.LI_ENCLOSE_LICON_END)
MCON           = nm(rules.MCON_SIZE)
MET1_END       = nm(rules.MET1_ENCLOSE_MCON_END)
MET1_SPACE     = nm(rules.MET1_SPACE)
VIA            = nm(rules.VIA_SIZE)
VIA_SIDE       = nm(rules.MET1_ENCLOSE_VIA)
VIA_END        = nm(rules.MET1_ENCLOSE_VIA_END)
MET2_WIDTH     = nm(rules.MET2_WIDTH)
MET2_SPACE     = nm(rules.MET2_SPACE)
MET2_SIDE      = nm(rules.MET2_ENCLOSE_VIA)
MET2_END       = nm(rules.MET2_ENCLOSE_VIA_END)

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

# met1 stub: as tall as a via's pad across it; met2 pad of a via: long along the track
STUB          = VIA + 2 * VIA_SIDE
STUB_REACH    = VIA // 2 + VIA_END
PAD_ACROSS    = VIA // 2 + MET2_SIDE
PAD_ALONG     = VIA // 2 + MET2_END

# A slot holds a stub and the met1 spacing, and a via's met2 pad and the met2
# spacing beside the pad in the next slot on the neighbouring track; a track
# keeps the met2 spacing from a via's pad on its neighbour. No two vias share
# a slot, so pads never sit side by side.
TRACK         = draw.ceil_grid(PAD_ACROSS + MET2_SPACE + MET2_WIDTH / 2)
SLOT          = draw.ceil_grid(max(STUB + MET1_SPACE, 2 * PAD_ALONG + MET2_SPACE))

# left edge of every island's diffusion: its gates' poly ends half the poly
# spacing from the slice's edge, so that a mirrored slice may abut; implants
# reach the edge and merge with the mirrored slice's
DIFF_LEFT     = draw.ceil_grid(POLY_SPACE / 2) + GATE_CAP

# from an island's right edge to the far edge of its gate contacts' nitride cut
GATE_REACH    = CUT_TO_PDIFF + CONTACT + NPC_CUT
EDGE_NPC      = draw.ceil_grid(NPC_SPACE / 2)

# a finger width that folds no device
UNFOLDED      = 10 ** 9

# nearest centre of a track to either edge: its via's met1 pad keeps half the
# met1 spacing from the edge
TRACK_MARGIN  = STUB_REACH + draw.ceil_grid(MET1_SPACE / 2)


def widest_island(pitch):
    """The widest diffusion that a slice of this pitch holds with its gate contacts."""
    return pitch - DIFF_LEFT - GATE_REACH - EDGE_NPC


def least_pitch(name, items_at, **options):
    """The least pitch on the grid at which a stack holds its islands, folded for that pitch by
    `items_at(widest)`, and routes them; found by halving between a pitch that holds no 0.42 um
    island and the pitch of the unfolded stack."""
    def holds(pitch):
        return Stack(name, items_at(widest_island(pitch)), **options).least_pitch()[0] <= pitch

    high = Stack(name, items_at(UNFOLDED), **options).least_pitch()[0]
    low = DIFF_LEFT + GATE_REACH + EDGE_NPC + nm(0.42) - draw.GRID
    while high - low > draw.GRID:
        middle = draw.floor_grid((low + high) / 2)
        if middle <= low:
            middle = low + draw.GRID
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def track_count(pitch):
    return (pitch - 2 * TRACK_MARGIN) // TRACK + 1


def track_centre(pitch, index):
    return TRACK_MARGIN + index * TRACK


# ------------------------------------------------------------------------------
# Items of a stack
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    kind:   str          # "contact", "node" (no contact) or "gate"
    net:    str
    length: int = 0      # gate length in nm


def contact(net):
    return Row("contact", net)


def node(net):
    return Row("node", net)


def gate(net, length):
    return Row("gate", net, length)


@dataclass(frozen=True)
class Island:
    """One diffusion of one width, its rows upwards; it starts and ends on a contact row."""
    kind:  str           # "n" or "p"
    width: int           # nm
    rows:  tuple
    name:  str = ""

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise LayoutError(f"island {self.name}: kind must be n or p, not {self.kind!r}")
        if len(self.rows) < 3 or len(self.rows) % 2 == 0:
            raise LayoutError(f"island {self.name}: needs source, gate and drain rows by turns, "
                              f"not {len(self.rows)} rows")
        for index, row in enumerate(self.rows):
            if (row.kind == "gate") != (index % 2 == 1):
                raise LayoutError(f"island {self.name}: row {index} ({row.kind} {row.net}) breaks the turns "
                                  f"of source or drain and gate rows")
        if "node" in (self.rows[0].kind, self.rows[-1].kind):
            raise LayoutError(f"island {self.name}: an end row must be contacted")


@dataclass(frozen=True)
class Tap:
    """A one-contact tap on the supply rail: n+ in the n-well (VDD) or p+ in the substrate (VSS)."""
    kind: str            # "n" (well tap) or "p" (substrate tap)
    net:  str


@dataclass(frozen=True)
class Free:
    """Slots left empty, for a caller's own shapes."""
    count: int = 1


@dataclass(frozen=True)
class Edge:
    """One slot of terminals that the caller draws: (net, left, right) of its met1 in nm, or (net, None,
    None) where the caller's met2 covers the net's track there. A supply's edge terminal is tied by a
    track to the nearest rail of the supply."""
    terminals: tuple


class PitchTooSmall(LayoutError):
    """A pitch under the least that a slice needs."""


class NoTrack(LayoutError):
    """A net that finds no free track at the slice's pitch."""


@dataclass
class Terminal:
    slot:  int
    net:   str
    left:  int           # met1 drawn at the terminal, in x; None where the caller's met2 meets the track
    right: int
    rail:  bool = False  # a supply row or bus: met1 across the slice


@dataclass
class Drawn:
    """A drawn stack: its layout and cell, height, slot centres and pins."""
    layout:    kdb.Layout
    cell:      kdb.Cell
    canvas:    draw.Canvas
    width:     int
    height:    int
    slots:     list
    tracks:    dict = field(default_factory=dict)   # net: track index
    pins:      dict = field(default_factory=dict)   # net: [(layer, kdb.Box)]


# ------------------------------------------------------------------------------
# Stack
# ------------------------------------------------------------------------------

class Stack:
    """Items upwards from the bottom edge, one free slot after each island or tap and at the bottom.

    rails:    nets drawn as met1 rails across the slice at every use
    buses:    nets whose lowest row runs across the slice on met1, as its pin
    bottom:   nets whose track reaches the bottom edge, as their met2 pin
    top:      nets whose track reaches the top edge
    fixed:    {net: track index} chosen by the caller
    free_top: empty slots above the last item
    pitch:    the slice's width in nm; None takes the least
    """

    def __init__(self, name, items, pitch=None, rails=("VDD", "VSS"), buses=(), bottom=(), top=(),
                 fixed=None, free_top=0):
        self.name = name
        self.items = list(items)
        self.rails = set(rails)
        self.buses = list(buses)
        self.bottom = list(bottom)
        self.top = list(top)
        self.fixed = dict(fixed or {})
        self.free_top = free_top
        self.placed, self.slots = self.place()
        least, reason = self.least_pitch()
        if pitch is not None and pitch < least:
            raise PitchTooSmall(f"{name}: a pitch of {pitch / 1000:.3f} um is under the least "
                                f"{least / 1000:.3f} um that the slice needs ({reason})")
        self.pitch = least if pitch is None else pitch

    # ---- placement and terminals

    def place(self):
        """[(item, first slot)] and the count of slots."""
        placed, slot = [], 1
        for item in self.items:
            placed.append((item, slot))
            if isinstance(item, Island):
                slot += len(item.rows) + 1
            elif isinstance(item, Free):
                slot += item.count
            else:
                slot += 1 if isinstance(item, Edge) else 2
        return placed, slot + self.free_top

    @staticmethod
    def centre(slot):
        return slot * SLOT + SLOT // 2

    def terminals(self):
        """Every terminal of the stack: each contacted row, gate row, tap and edge terminal."""
        found = []
        for item, first in self.placed:
            if isinstance(item, Island):
                contact_x = spread(DIFF_LEFT, item.width)[-1]
                gate_x = DIFF_LEFT + item.width + CUT_TO_PDIFF
                for offset, row in enumerate(item.rows):
                    if row.kind != "node":
                        found.append(self._terminal(first + offset, row.net, gate_x if row.kind == "gate" else contact_x))
            elif isinstance(item, Tap):
                found.append(self._terminal(first, item.net, tap_contact()))
            elif isinstance(item, Edge):
                found += [Terminal(first, net, left, right, False) for net, left, right in item.terminals]
        for net in self.buses:
            ours = [terminal for terminal in found if terminal.net == net]
            if not ours:
                raise LayoutError(f"{self.name}: bus {net} has no row in the slice")
            ours[0].rail = True
        return found

    def _terminal(self, slot, net, left):
        return Terminal(slot, net, left - MET1_END, left + CONTACT + MET1_END, net in self.rails)

    def spans(self, terminals):
        """{net: (first slot, last slot)} of every net that needs a track; -1 and the slot count
        stand for the bottom and top edges."""
        by_net = {}
        for terminal in terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
        for net in (*self.bottom, *self.top):
            if net not in by_net:
                raise LayoutError(f"{self.name}: pin {net} has no row in the slice")
        spans = {}
        for net, group in by_net.items():
            if net in self.rails:
                edges = [terminal.slot for terminal in group if not terminal.rail]
                rails = [terminal.slot for terminal in group if terminal.rail]
                if edges and rails:
                    nearest = min(rails, key=lambda slot: abs(slot - edges[0]))
                    spans[net] = (min(nearest, *edges), max(nearest, *edges))
                continue
            tapped = [terminal.slot for terminal in group if not (terminal.rail and len(group) == 1)]
            tapped += [-1] if net in self.bottom else []
            tapped += [self.slots] if net in self.top else []
            if not tapped:
                continue
            if len(tapped) < 2:
                raise LayoutError(f"{self.name}: net {net} has one row and no pin, so it leads nowhere")
            spans[net] = (min(tapped), max(tapped))
        return spans

    def least_pitch(self):
        """The least pitch in nm that holds the widest island and the tracks, with the reason."""
        islands = [item for item, _ in self.placed if isinstance(item, Island)]
        widest = max(islands, key=lambda island: island.width)
        by_width = DIFF_LEFT + widest.width + GATE_REACH + EDGE_NPC
        spans = self.spans(self.terminals())
        needed = len(set(assign_tracks(self.name, spans, len(spans), {}).values()))
        by_tracks = 2 * TRACK_MARGIN + (needed - 1) * TRACK
        if by_width >= by_tracks:
            return by_width, f"island {widest.name} is {widest.width / 1000:.3f} um wide"
        return by_tracks, f"{needed} met2 tracks"

    # ---- drawing

    def draw(self, labels=True):
        """The drawn stack; without `labels` it carries no pins, for a block that holds it."""
        layout = kdb.Layout()
        layout.dbu = rules.DATABASE
        cell = layout.create_cell(self.name)
        canvas = draw.Canvas(layout, cell)
        height = self.slots * SLOT
        for item, slot in self.placed:
            if isinstance(item, Island):
                self._island(canvas, item, slot)
            elif isinstance(item, Tap):
                self._tap(canvas, item, slot)
        terminals = self.terminals()
        for terminal in terminals:
            if terminal.right is not None and terminal.right > self.pitch - TRACK_MARGIN + STUB_REACH:
                raise PitchTooSmall(f"{self.name}: terminal {terminal.net} reaches x {terminal.right} nm, past "
                                    f"a pitch of {self.pitch / 1000:.3f} um")
        self._wells(canvas)
        tracks = self._route(canvas, terminals, height)
        self._finish(canvas, height)
        drawn = Drawn(layout, cell, canvas, self.pitch, height, [self.centre(slot) for slot in range(self.slots)],
                      tracks)
        if labels:
            self._pins(canvas, drawn, terminals)
        return drawn

    def _island(self, canvas, island, first):
        width = island.width
        right = DIFF_LEFT + width
        rows = island.rows
        low = self.centre(first) - HALF_CONTACT - DIFF_ENCLOSE
        high = self.centre(first + len(rows) - 1) + HALF_CONTACT + DIFF_ENCLOSE
        canvas.box(rules.DIFF, DIFF_LEFT, low, right, high)
        implant = rules.NSDM if island.kind == "n" else rules.PSDM
        canvas.box(implant, 0, low - IMPLANT, right + IMPLANT, high + IMPLANT)

        contacts = spread(DIFF_LEFT, width)
        gate_contact = right + CUT_TO_PDIFF
        for offset, row in enumerate(rows):
            y = self.centre(first + offset)
            bottom = y - HALF_CONTACT
            if row.kind == "contact":
                for x in contacts:
                    draw.diff_contact(canvas, x, bottom, li_along="x")
                canvas.box(rules.LI, contacts[0] - LI_END, bottom, contacts[-1] + CONTACT + LI_END, bottom + CONTACT)
                draw.metal_contact(canvas, contacts[-1], bottom, metal_along="x")
            elif row.kind == "gate":
                half = row.length // 2
                if row.length % (2 * draw.GRID):
                    raise LayoutError(f"{self.name}: gate {row.net} of island {island.name} is {row.length} nm "
                                      f"long, not an even count of grid steps")
                canvas.box(rules.POLY, DIFF_LEFT - GATE_CAP, y - half, gate_contact, y + half)
                draw.poly_contact(canvas, gate_contact, bottom, poly_along="x", li_along="x")
                draw.metal_contact(canvas, gate_contact, bottom, metal_along="x")

    def _tap(self, canvas, tap, slot):
        if tap.kind not in ("n", "p"):
            raise LayoutError(f"{self.name}: tap kind must be n or p, not {tap.kind!r}")
        bottom = self.centre(slot) - HALF_CONTACT
        left = tap_contact()
        right = DIFF_LEFT + draw.tap_width()
        canvas.box(rules.TAP, DIFF_LEFT, bottom, right, bottom + CONTACT)
        canvas.box(rules.NSDM if tap.kind == "n" else rules.PSDM, 0, bottom - IMPLANT, right + IMPLANT,
                   bottom + CONTACT + IMPLANT)
        draw.diff_contact(canvas, left, bottom, li_along="x")
        draw.metal_contact(canvas, left, bottom, metal_along="x")

    def _wells(self, canvas):
        """One n-well across the slice over each run of pfet islands and well taps."""
        runs, current = [], None
        for item, slot in self.placed:
            inside = isinstance(item, Island) and item.kind == "p" or isinstance(item, Tap) and item.kind == "n"
            if inside:
                last = slot + (len(item.rows) if isinstance(item, Island) else 1) - 1
                current = (current[0] if current else slot, last)
                continue
            if current:
                runs.append(current)
            current = None
        if current:
            runs.append(current)
        reach = HALF_CONTACT + DIFF_ENCLOSE + WELL_PDIFF
        least = nm(rules.NWELL_WIDTH)
        previous = None
        for first, last in runs:
            bottom, top = self.centre(first) - reach, self.centre(last) + reach
            short = max(0, least - (top - bottom))
            bottom, top = bottom - draw.ceil_grid(short / 2), top + draw.ceil_grid(short / 2)
            if previous is not None and bottom - previous < WELL_SPACE:
                raise LayoutError(f"{self.name}: two n-wells lie {(bottom - previous) / 1000:.3f} um apart, "
                                  f"under the {WELL_SPACE / 1000:.2f} um spacing (nwell.2a)")
            canvas.box(rules.NWELL, 0, bottom, self.pitch, top)
            previous = top

    # ---- routing

    def _route(self, canvas, terminals, height):
        """Rails and buses across the slice; every other net on its own met2 track."""
        spans = self.spans(terminals)
        tracks = assign_tracks(self.name, spans, track_count(self.pitch), self.fixed)
        for net, (first, last) in spans.items():
            x = track_centre(self.pitch, tracks[net])
            low = 0 if first < 0 else self.centre(first) - PAD_ALONG
            high = height if last >= self.slots else self.centre(last) + PAD_ALONG
            canvas.box(rules.MET2, x - MET2_WIDTH // 2, low, x + MET2_WIDTH // 2, high)

        for terminal in terminals:
            y = self.centre(terminal.slot)
            if terminal.rail:
                canvas.box(rules.MET1, 0, y - STUB // 2, self.pitch, y + STUB // 2)
            if terminal.net in self.rails and terminal.rail and terminal.slot not in spans.get(terminal.net, ()):
                continue
            if terminal.net in spans and terminal.left is not None:
                x = track_centre(self.pitch, tracks[terminal.net])
                left, right = min(terminal.left, x - STUB_REACH), max(terminal.right, x + STUB_REACH)
                canvas.box(rules.MET1, left, y - STUB // 2, right, y + STUB // 2)
                via(canvas, x, y)
        return tracks

    def _finish(self, canvas, height):
        # nitride cuts closer than their spacing are merged
        close = draw.ceil_grid(NPC_SPACE / 2)
        npc = kdb.Region(canvas.shapes(rules.NPC)).merged().sized(close).sized(-close)
        canvas.shapes(rules.NPC).clear()
        canvas.shapes(rules.NPC).insert(npc)
        for layer in rules.DRAWN:
            shapes = canvas.shapes(layer)
            merged = kdb.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
        canvas.box(rules.BOUNDARY, 0, 0, self.pitch, height)

    def _pins(self, canvas, drawn, terminals):
        """Rails and buses labelled on met1 at their middle, edge pins on met2 at their edge."""
        for terminal in terminals:
            if terminal.rail:
                y = self.centre(terminal.slot)
                box = kdb.Box(0, y - STUB // 2, self.pitch, y + STUB // 2)
                draw.pin(canvas, terminal.net, box.left, box.bottom, box.right, box.top)
                drawn.pins.setdefault(terminal.net, []).append((rules.MET1, box))
        for net, edge in [(net, "bottom") for net in self.bottom] + [(net, "top") for net in self.top]:
            x = track_centre(self.pitch, drawn.tracks[net])
            low, high = (0, SLOT) if edge == "bottom" else (drawn.height - SLOT, drawn.height)
            box = kdb.Box(x - MET2_WIDTH // 2, low, x + MET2_WIDTH // 2, high)
            canvas.box(rules.MET2_PIN, box.left, box.bottom, box.right, box.top)
            canvas.text(rules.MET2_LABEL, net, box.center().x, box.center().y)
            drawn.pins.setdefault(net, []).append((rules.MET2, box))


# ------------------------------------------------------------------------------
# Block of stacks
# ------------------------------------------------------------------------------

# Two met2 straps of each stack's supplies lie in every gap between stacks,
# those of the left stack beside it and those of the right beside that one,
# so that rails of the two stacks in one slot never meet.
STRAPS = ("VDD", "VSS")
GAP    = max(WELL_SPACE, 2 * (TRACK_MARGIN + (len(STRAPS) - 1) * TRACK + STUB_REACH) + MET1_SPACE)


class Block:
    """Stacks side by side, each at its least pitch, with a channel above them.

    Each net that more than one stack uses, and each output, leaves its stacks at
    their top edge on met2; a net of several stacks is joined by a met1 line of the
    channel, and an output goes on to the block's top edge. An input leaves at the
    bottom edge of the first stack that uses it.
    """

    def __init__(self, name, chunks, inputs, outputs):
        self.name = name
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        bare = [Stack(f"{name}_{index}", items) for index, items in enumerate(chunks)]
        uses = [{terminal.net for terminal in stack.terminals()} - set(STRAPS) for stack in bare]
        for net in (*self.inputs, *self.outputs):
            if not any(net in used for used in uses):
                raise LayoutError(f"{name}: pin {net} has no row in the block")
        self.shared = sorted({net for index, used in enumerate(uses) for net in used
                              if any(net in other for other in uses[index + 1:])})
        first = {net: next(index for index, used in enumerate(uses) if net in used) for net in self.inputs}
        self.stacks = [Stack(f"{name}_{index}", items,
                             bottom=[net for net in self.inputs if first[net] == index],
                             top=sorted(net for net in used if net in self.shared or net in self.outputs))
                       for index, (items, used) in enumerate(zip(chunks, uses))]

    def draw(self):
        layout = kdb.Layout()
        layout.dbu = rules.DATABASE
        cell = layout.create_cell(self.name)
        canvas = draw.Canvas(layout, cell)
        parts = [stack.draw(labels=False) for stack in self.stacks]
        lefts, left = [], 0
        for part in parts:
            lefts.append(left)
            left += part.width + GAP
        width = left - GAP
        tallest = max(part.height for part in parts)

        # channel lines: supplies, then the shared nets
        lines = list(STRAPS) + self.shared
        line_y = {net: tallest + SLOT // 2 + index * SLOT for index, net in enumerate(lines)}
        height = tallest + (len(lines) + 1) * SLOT
        spans = {net: [] for net in lines}
        pins = {}

        for stack, part, x0 in zip(self.stacks, parts, lefts):
            paste(canvas, part, x0)
            for net in stack.top:
                x = x0 + track_centre(part.width, part.tracks[net])
                going_on = net in self.outputs and not spans.get(net)
                high = height if going_on or net not in line_y else line_y[net] + PAD_ALONG
                canvas.box(rules.MET2, x - MET2_WIDTH // 2, part.height, x + MET2_WIDTH // 2, high)
                if net in line_y:
                    via(canvas, x, line_y[net])
                    spans[net].append(x)
                if going_on:
                    pins.setdefault(net, []).append(pin_box(canvas, net, x, height - SLOT, height))
            for net in stack.bottom:
                x = x0 + track_centre(part.width, part.tracks[net])
                pins.setdefault(net, []).append(pin_box(canvas, net, x, 0, SLOT))

        # supply straps in each gap, joined by the channel's supply lines
        reach = TRACK_MARGIN + (len(STRAPS) - 1) * TRACK + STUB_REACH
        for index, (stack, part, x0) in enumerate(zip(self.stacks, parts, lefts)):
            rails = [terminal for terminal in stack.terminals() if terminal.net in STRAPS]
            sides = [(x0 + part.width, 1)] if index < len(parts) - 1 else []
            sides += [(x0, -1)] if index > 0 else []
            for near, sense in sides:
                for rail in rails:
                    y = stack.centre(rail.slot)
                    canvas.box(rules.MET1, min(near, near + sense * reach), y - STUB // 2,
                               max(near, near + sense * reach), y + STUB // 2)
                for order, net in enumerate(STRAPS):
                    x = near + sense * (TRACK_MARGIN + order * TRACK)
                    ours = [stack.centre(rail.slot) for rail in rails if rail.net == net]
                    if not ours:
                        raise LayoutError(f"{stack.name}: no {net} rail to strap")
                    for y in ours:
                        via(canvas, x, y)
                    canvas.box(rules.MET2, x - MET2_WIDTH // 2, min(ours) - PAD_ALONG, x + MET2_WIDTH // 2,
                               line_y[net] + PAD_ALONG)
                    via(canvas, x, line_y[net])
                    spans[net].append(x)

        for net, xs in spans.items():
            if len(xs) < 2 and net not in STRAPS:
                raise LayoutError(f"{self.name}: channel net {net} reaches {len(xs)} stack")
            if xs:
                y = line_y[net]
                canvas.box(rules.MET1, min(xs) - STUB_REACH, y - STUB // 2, max(xs) + STUB_REACH, y + STUB // 2)
        for net in STRAPS:
            xs = spans[net] or [width // 2]
            box = kdb.Box(min(xs) - STUB_REACH, line_y[net] - STUB // 2, max(xs) + STUB_REACH, line_y[net] + STUB // 2)
            draw.pin(canvas, net, box.left, box.bottom, box.right, box.top)
            pins[net] = [(rules.MET1, box)]
        canvas.box(rules.BOUNDARY, 0, 0, width, height)
        return Drawn(layout, cell, canvas, width, height, [], {}, pins)


def paste(canvas, part, dx):
    """Every shape of a drawn stack, moved right by dx, into the canvas's cell."""
    shift = kdb.Trans(dx, 0)
    for index in part.layout.layer_indexes():
        info = part.layout.get_info(index)
        if (info.layer, info.datatype) == rules.BOUNDARY:
            continue
        canvas.shapes((info.layer, info.datatype)).insert(part.cell.shapes(index), shift)


def pin_box(canvas, net, x, low, high):
    """A met2 pin on a vertical track centred at x, as (layer, box)."""
    canvas.box(rules.MET2_PIN, x - MET2_WIDTH // 2, low, x + MET2_WIDTH // 2, high)
    canvas.text(rules.MET2_LABEL, net, x, (low + high) // 2)
    return rules.MET2, kdb.Box(x - MET2_WIDTH // 2, low, x + MET2_WIDTH // 2, high)


# ------------------------------------------------------------------------------
# Shared drawing helpers
# ------------------------------------------------------------------------------

def turn(drawn, trans):
    """The drawn stack moved by `trans`, its pins with it, so that its lower left corner stays at the origin."""
    for index in drawn.layout.layer_indexes():
        drawn.cell.shapes(index).transform(trans)
    for net, boxes in drawn.pins.items():
        drawn.pins[net] = [(layer, box.transformed(trans)) for layer, box in boxes]
    return drawn


def save(drawn, path):
    """Write a drawn slice as GDS with no timestamps."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawn.layout.write(str(path), options)
    return path


def spread(left, width):
    """Left edges of the licons that a row of diffusion holds, evenly spaced."""
    first = left + DIFF_END
    last = left + width - DIFF_END - CONTACT
    if last < first:
        raise LayoutError(f"diffusion {width} nm wide holds no contact (licon.5c)")
    count = (last - first) // (CONTACT + LICON_SPACE) + 1
    if count == 1:
        return [first + draw.floor_grid((last - first) / 2)]
    step = draw.floor_grid((last - first) / (count - 1))
    return [first + index * step for index in range(count - 1)] + [last]


def tap_contact():
    """Left edge of a tap's contact: the tap's left edge lies on the islands' left edge."""
    return DIFF_LEFT + (draw.tap_width() - CONTACT) // 2


def via(canvas, x, y):
    """Via from met1 to met2 centred at (x, y), the met2 pad long in y and the met1 pad long in x."""
    half = VIA // 2
    canvas.box(rules.VIA, x - half, y - half, x + half, y + half)
    canvas.box(rules.MET1, x - STUB_REACH, y - STUB // 2, x + STUB_REACH, y + STUB // 2)
    canvas.box(rules.MET2, x - PAD_ACROSS, y - PAD_ALONG, x + PAD_ACROSS, y + PAD_ALONG)


def assign_tracks(name, spans, count, fixed):
    """Track index of every net: the caller's choice, then the lowest free track by the left-edge rule.

    Two nets share a track only where their spans of slots don't meet.
    """
    taken = {index: [] for index in range(count)}
    tracks = {}
    for net, index in fixed.items():
        if net not in spans:
            continue
        if not 0 <= index < count:
            raise LayoutError(f"{name}: net {net} is given track {index} of only {count}")
        taken[index].append(spans[net])
        tracks[net] = index
    for net, (first, last) in sorted(spans.items(), key=lambda entry: (entry[1], entry[0])):
        if net in tracks:
            continue
        for index in range(count):
            if all(last < low or first > high for low, high in taken[index]):
                taken[index].append((first, last))
                tracks[net] = index
                break
        else:
            raise NoTrack(f"{name}: net {net} (slots {first} to {last}) finds no free track of {count}; "
                              f"the pitch is too small for the slice")
    return tracks
