# ==============================================================================
# rf_column.py
# Column slice of one port at the cell's width
# ==============================================================================

# The slice lies below the array for port A and, mirrored in y, above it for
# port B; its top edge meets the array's edge. The cell's met1 tracks arrive
# there: the port's bitlines and VDD run on into the slice, both VSS tracks
# are tied on met2 just inside it, and the other port's bitlines end at the
# edge.

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gates
import primitives as draw
import rules
import stack
from primitives import LayoutError

# the array's bitlines of each port's column slice, as the slice's BL and BLN
PORT_BITLINES = {"A": ("BLA", "BLBA"), "B": ("BLB", "BLBB")}
BUSES         = ("PCHB", "WCK", "SEB", "CKN", "CKP")
PORTS         = "BL BLN D Q CKN CKP PCHB WCK SEB VDD VSS"
OPTIONS       = {"buses": BUSES, "bottom": ("D", "Q"), "free_top": 1}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def items(sizes, widest):
    """The slice's islands and taps upwards: output driver, set-reset latch, data latch, sense,
    write driver and precharge, ending on the well tap whose rail meets the cell's VDD track."""
    pre, write, sense, latch_sizes, out = (sizes[name] for name in ("precharge", "write", "sense", "sr_latch",
                                                                    "output"))
    first_n, first_p = gates.inverter("O1", "O1", "QI", out["first_n"], out["first_p"], widest)
    last_n, last_p = gates.inverter("O2", "Q", "O1", out["last_n"], out["last_p"], widest)
    latch_n, latch_p = gates.latch("LD", "D", "DL", "DLN", "CKN", "CKP", sizes["latch"])

    latch_w, latch_l = gates.size(latch_sizes["n"])
    sr_n = stack.Island("n", latch_w, (
        stack.contact("QI"), stack.gate("RST", latch_l), stack.contact("VSS"), stack.gate("SET", latch_l),
        stack.contact("QIN"), stack.gate("QI", latch_l), stack.contact("VSS"), stack.gate("QIN", latch_l),
        stack.contact("QI")), "SRN")
    latch_w, latch_l = gates.size(latch_sizes["p"])
    sr_p = stack.Island("p", latch_w, (
        stack.contact("QI"), stack.gate("RST", latch_l), stack.node("LQ_0"), stack.gate("QIN", latch_l),
        stack.contact("VDD"), stack.gate("QI", latch_l), stack.node("LN_0"), stack.gate("SET", latch_l),
        stack.contact("QIN")), "SRP")

    bit_n, enable_n, bit_p, enable_p = (gates.size(sense[key]) for key in ("bit_n", "enable_n", "bit_p", "enable_p"))
    if bit_n[0] != enable_n[0] or bit_p[0] != enable_p[0]:
        raise LayoutError(f"rf_column: the sense gate's bit and enable devices share one diffusion, so their "
                          f"widths must be equal, not n {bit_n[0]}/{enable_n[0]} and p {bit_p[0]}/{enable_p[0]} nm")
    sense_n = stack.Island("n", bit_n[0], (
        stack.contact("VSS"), stack.gate("BLN", bit_n[1]), stack.contact("SET"), stack.gate("SEB", enable_n[1]),
        stack.contact("VSS"), stack.gate("SEB", enable_n[1]), stack.contact("RST"), stack.gate("BL", bit_n[1]),
        stack.contact("VSS")), "SENSEN")
    sense_p = stack.Island("p", bit_p[0], (
        stack.contact("SET"), stack.gate("BLN", bit_p[1]), stack.node("S_SET"), stack.gate("SEB", enable_p[1]),
        stack.contact("VDD"), stack.gate("SEB", enable_p[1]), stack.node("S_RST"), stack.gate("BL", bit_p[1]),
        stack.contact("RST")), "SENSEP")

    enable, data = gates.size(write["enable_n"]), gates.size(write["data_n"])
    if enable[0] != data[0]:
        raise LayoutError(f"rf_column: the write stacks share one diffusion, so the enable and data widths "
                          f"must be equal, not {enable[0]} and {data[0]} nm")
    write_n = stack.Island("n", enable[0], (
        stack.contact("BL"), stack.gate("WCK", enable[1]), stack.node("WT"), stack.gate("DLN", data[1]),
        stack.contact("VSS"), stack.gate("DL", data[1]), stack.node("WF"), stack.gate("WCK", enable[1]),
        stack.contact("BLN")), "WRITEN")

    pull, equal = gates.size(pre["pull_p"]), gates.size(pre["equal_p"])
    equaliser = stack.Island("p", equal[0], (stack.contact("BL"), stack.gate("PCHB", equal[1]),
                                             stack.contact("BLN")), "EQ")
    pulls = stack.Island("p", pull[0], (stack.contact("BL"), stack.gate("PCHB", pull[1]), stack.contact("VDD"),
                                        stack.gate("PCHB", pull[1]), stack.contact("BLN")), "PRE")

    return gates.arrange([(last_n + first_n, last_p + first_p), ([sr_n], [sr_p]), (latch_n, latch_p),
                          ([sense_n], [sense_p]), ([write_n], []), ([], [equaliser, pulls])])


# ------------------------------------------------------------------------------
# Array edge
# ------------------------------------------------------------------------------

def array_tracks(plan):
    """[(name, left, right)] of the cell's met1 tracks at its edge, in nm from its left edge."""
    turned = {"BLA": "BLBB", "BLB": "BLBA", "VSS": "VSS"}
    found = [(name, *span) for name, span in plan.tracks.items()]
    found += [(turned[name], plan.width - span[1], plan.width - span[0]) for name, span in plan.tracks.items()]
    found.append(("VDD", *plan.vdd_track))
    return sorted(found, key=lambda entry: entry[1])


def clear(span, others):
    """Whether a met1 span keeps the met1 spacing from every other span."""
    return all(span[1] + stack.MET1_SPACE <= low or high + stack.MET1_SPACE <= span[0] for low, high in others)


def bitline_tracks(name, pitch, pieces, passing):
    """Track of BL and BLN whose stub at the edge's via slot clears the other met1 passing there."""
    chosen, stubs = {}, []
    for net, (left, right) in pieces.items():
        middle = (left + right) // 2
        order = sorted(range(stack.track_count(pitch)), key=lambda index: abs(stack.track_centre(pitch, index) - middle))
        for index in order:
            x = stack.track_centre(pitch, index)
            stub = (min(left, x - stack.STUB_REACH), max(right, x + stack.STUB_REACH))
            others = [span for other, span in pieces.items() if other != net] + passing + stubs
            if clear(stub, others):
                chosen[net] = index
                stubs.append(stub)
                break
        else:
            raise LayoutError(f"{name}: no track reaches {net} at x {left}..{right} nm with the met1 spacing")
    return chosen


def vss_pad(name, span, passing):
    """A via pad on a VSS track, widened to the side where no met1 passes."""
    width = 2 * stack.PAD_ACROSS
    for pad in ((span[0], span[0] + width), (span[1] - width, span[1])):
        if clear(pad, passing):
            return pad
    raise LayoutError(f"{name}: the VSS track at x {span[0]}..{span[1]} nm has no room for its via")


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

def build(sizes, pitch, edge, port):
    """The column slice of `port` at `pitch` in nm, as a stack.Drawn; `edge` holds the array's met1
    tracks at its edge as [(name, left, right)] in nm."""
    if port not in PORT_BITLINES:
        raise LayoutError(f"rf_column: port must be A or B, not {port!r}")
    name = f"rf_column_{port.lower()}"
    true, false = PORT_BITLINES[port]
    named = {}
    for track, left, right in edge:
        named.setdefault(track, []).append((left, right))
    for track in (true, false, "VDD", "VSS"):
        if track not in named:
            raise LayoutError(f"{name}: the array's edge has no met1 track {track}")
    pieces = {"BL": named[true][0], "BLN": named[false][0]}
    vdd, vss = named["VDD"][0], named["VSS"]

    for track, left, right in edge:
        if left < 0 or right > pitch:
            raise LayoutError(f"{name}: the array's met1 track {track} at {left}..{right} nm lies outside "
                              f"a pitch of {pitch} nm")

    edge_slot = stack.Edge(tuple((net, *span) for net, span in pieces.items()))
    column = stack.Stack(name, items(sizes, stack.widest_island(pitch)) + [edge_slot, stack.Edge((("VSS", None, None),))],
                         pitch=pitch, **OPTIONS)
    column.fixed = bitline_tracks(name, pitch, pieces, [vdd])
    well_slot, bitline_slot, vss_slot = (slot for _, slot in column.placed[-3:])

    # both VSS tracks are tied on met2 in the top slot, and a track of its own takes them down to a rail
    passing = [vdd, *pieces.values()]
    pads = [vss_pad(name, span, passing) for span in vss]
    centres = [(pad[0] + pad[1]) // 2 for pad in pads]
    inside = [index for index in range(stack.track_count(pitch)) if index not in column.fixed.values()
              and min(centres) <= stack.track_centre(pitch, index) <= max(centres)]
    if not inside:
        raise LayoutError(f"{name}: no free track lies between the VSS tracks at {min(centres)} and "
                          f"{max(centres)} nm")
    column.fixed["VSS"] = inside[0]
    top = column.slots * stack.SLOT
    drawn = column.draw()
    canvas = drawn.canvas

    # bitlines and VDD run from the edge to their via slot and the well tap's rail
    for net, (left, right) in pieces.items():
        canvas.box(rules.MET1, left, column.centre(bitline_slot) - stack.STUB // 2, right, top)
        draw.pin(canvas, net, left, top - stack.SLOT, right, top)
        drawn.pins.setdefault(net, []).append((rules.MET1, kdb.Box(left, top - stack.SLOT, right, top)))
    canvas.box(rules.MET1, vdd[0], column.centre(well_slot), vdd[1], top)
    draw.pin(canvas, "VDD", vdd[0], top - stack.SLOT, vdd[1], top)

    # both VSS tracks tied on met2
    y = column.centre(vss_slot)
    for span, pad, x in zip(vss, pads, centres):
        canvas.box(rules.MET1, span[0], y - stack.PAD_ALONG, span[1], top)
        canvas.box(rules.MET1, pad[0], y - stack.PAD_ALONG, pad[1], y + stack.PAD_ALONG)
        canvas.box(rules.VIA, x - stack.VIA // 2, y - stack.VIA // 2, x + stack.VIA // 2, y + stack.VIA // 2)
        draw.pin(canvas, "VSS", span[0], top - stack.SLOT, span[1], top)
    canvas.box(rules.MET2, min(centres) - stack.PAD_ACROSS, y - stack.PAD_ALONG,
               max(centres) + stack.PAD_ACROSS, y + stack.PAD_ALONG)
    return drawn


def least_pitch(sizes):
    """The least width in nm that the column slice can be drawn at, its bitlines anywhere on its edge."""
    edges = [stack.Edge((("BL", 0, 0), ("BLN", 0, 0))), stack.Edge((("VSS", None, None),))]
    return stack.least_pitch("rf_column", lambda widest: items(sizes, widest) + edges, **OPTIONS)


def for_cell(sizes, plan, port):
    """The column slice of `port` at the width of the cell of floorplan `plan`."""
    return build(sizes, plan.width, array_tracks(plan), port)
