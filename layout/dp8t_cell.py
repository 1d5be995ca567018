#!/usr/bin/env python3
# ==============================================================================
# dp8t_cell.py
# Layout of the dual-port 8T bitcell from its sizing
# ==============================================================================

# Only the Q half (PD1, PU1, AXA1, AXB1) is drawn device by device. Turned
# by 180 degrees about the cell centre it gives the QB half, with WLA and
# WLB, BLA and BLBB, BLB and BLBA exchanged. Taps, wells, implants, met1
# tracks and labels are drawn once for the whole cell.

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

import primitives as draw
import rules
from primitives import CONTACT, centred, nm
from redportsizer import sizing as sizing_file
from redportsizer import views

CELL_NAME = views.CELL

# ------------------------------------------------------------------------------
# Rule values in nanometres
# ------------------------------------------------------------------------------

HALF_CONTACT  = CONTACT // 2
GATE_SPACE    = nm(rules.LICON_SPACE_GATE)
LICON_SPACE   = nm(rules.LICON_SPACE)
DIFF_ENCLOSE  = nm(rules.DIFF_ENCLOSE_LICON)
DIFF_END      = nm(rules.DIFF_ENCLOSE_LICON_END)
DIFF_SPACE    = nm(rules.DIFF_SPACE)
POLY_SPACE    = nm(rules.POLY_SPACE)
POLY_DIFF     = nm(rules.POLY_SPACE_DIFF)
POLY_TAP      = nm(rules.POLY_SPACE_TAP)
GATE_REACH    = nm(rules.DIFF_EXTEND_GATE)
GATE_CAP      = nm(rules.POLY_EXTEND_GATE)
CUT_TO_DIFF   = nm(rules.POLY_LICON_SPACE_DIFF)
CUT_TO_PDIFF  = nm(rules.POLY_LICON_SPACE_PDIFF)
WELL_PDIFF    = nm(rules.NWELL_ENCLOSE_PDIFF)
WELL_NDIFF    = nm(rules.NWELL_SPACE_NDIFF)
WELL_NTAP     = nm(rules.NWELL_ENCLOSE_NTAP)
WELL_PTAP     = nm(rules.NWELL_SPACE_PTAP)
WELL_WIDTH    = nm(rules.NWELL_WIDTH)
IMPLANT       = nm(rules.IMPLANT_ENCLOSE_DIFF)
LI_WIDTH      = nm(rules.LI_WIDTH)
LI_SPACE      = nm(rules.LI_SPACE)
LI_END        = nm(rules.LI_ENCLOSE_LICON_END)
MCON          = nm(rules.MCON_SIZE)
MET1_ENCLOSE  = nm(rules.MET1_ENCLOSE_MCON)
MET1_END      = nm(rules.MET1_ENCLOSE_MCON_END)
MET1_SPACE    = nm(rules.MET1_SPACE)
MCON_SPACE    = nm(rules.MCON_SPACE)
TRACK         = MCON + 2 * MET1_ENCLOSE
TWO_CONTACTS  = 2 * DIFF_END + 2 * CONTACT + LICON_SPACE
TRACK_PITCH   = TRACK + MET1_SPACE

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

class Floorplan:
    """Every coordinate of the cell in nm, before the final shift.

    Columns, rightwards: PD1 with AXA1 on top of it and AXB1 below, a gap
    with the poly contact of gate Q, the pfet column (PU1 over PU2), then
    the turned half. y = 0 is the middle of the supply contacts; the turned
    half maps (x, y) to (width - x, -y).
    """

    def __init__(self, cell):
        pd, pu, ax = (self._device(cell.pd), self._device(cell.pu), self._device(cell.ax))
        self.pd, self.pu, self.ax = pd, pu, ax

        # rows of the Q half, upwards
        self.supply_row    = (-HALF_CONTACT, HALF_CONTACT)
        self.gate_bottom   = HALF_CONTACT + GATE_SPACE
        longest            = max(pd[1], pu[1])
        self.storage_row   = self._span(self.gate_bottom + longest + GATE_SPACE)
        self.core_top      = self.storage_row[1] + DIFF_ENCLOSE
        self.core_bottom   = self.supply_row[0] - DIFF_ENCLOSE
        self.axb1_top      = self.core_bottom - DIFF_SPACE
        self.axb1_row      = self._span(self.axb1_top - DIFF_ENCLOSE - CONTACT)

        # An access device narrower than two contacts widens its diffusion
        # beside the contact rows of its free ends, clear of the wordline, so
        # that each bitline and the AXB1 drain take two contacts.
        self.end_width     = max(ax[0], TWO_CONTACTS)
        end_gap            = GATE_SPACE if ax[0] >= TWO_CONTACTS else POLY_DIFF + DIFF_ENCLOSE
        self.word_bottom   = max(self.core_top + POLY_DIFF,
                                 -self.axb1_row[0] + end_gap,
                                 -self.axb1_top + GATE_REACH)
        self.word_top      = self.word_bottom + ax[1]
        self.bitline_row   = self._span(self.word_top + end_gap)
        self.diff_top      = self.bitline_row[1] + DIFF_ENCLOSE
        self.axa1_bottom   = self.gate_bottom + longest + POLY_DIFF
        self.word_contact  = self._span(max(self.storage_row[1] + LI_SPACE, self.word_bottom))
        self.nwell_top     = self.core_top + WELL_PDIFF
        self.ptap_row      = self._span(max(self.word_top + POLY_TAP, self.nwell_top + WELL_PTAP))
        self.ntap_row      = (-self.ptap_row[1], -self.ptap_row[0])
        well_bottom        = self.ntap_row[0] - WELL_NTAP
        # the rail's mcons keep half their spacing from the top edge, so that a
        # row mirrored above may abut, and hang below the rail by the rest
        edge               = max(MET1_END, draw.ceil_grid(MCON_SPACE / 2))
        hang               = MCON + edge - LI_WIDTH
        rail_bottom        = max(self.bitline_row[1] + hang, self.ptap_row[1], self.word_contact[1]) + LI_SPACE
        self.rail          = (rail_bottom, rail_bottom + LI_WIDTH)
        self.rail_mcon     = (self.rail[1] - edge - MCON, self.rail[1] - edge)
        self.top           = self.rail[1]
        self.bottom        = min(well_bottom, -self.diff_top - DIFF_SPACE // 2)

        # the n-well reaches the bottom edge, where it merges with the well
        # of the row mirrored below
        self.nwell_bottom  = self.bottom

        # columns of the Q half, rightwards
        self.column_left   = GATE_CAP + POLY_SPACE // 2
        track_span         = 3 * TRACK + 2 * MET1_SPACE + MET1_SPACE // 2
        track_column       = track_span - self.column_left - (CUT_TO_DIFF - MET1_ENCLOSE - MET1_SPACE)
        self.column        = max(pd[0], ax[0], track_column)
        column_right       = self.column_left + self.column
        nwell_reach        = max(WELL_PDIFF, draw.ceil_grid((WELL_WIDTH - pu[0]) / 2))
        self.gap           = max(CUT_TO_DIFF + CONTACT + CUT_TO_PDIFF, WELL_NDIFF + nwell_reach)
        self.gap_contact   = self._span(column_right + CUT_TO_DIFF)
        self.pfet_left     = column_right + self.gap
        self.width         = 2 * self.pfet_left + pu[0]
        self.nwell_reach   = nwell_reach

        # met1 tracks: BLA, VSS, BLB on the left (and turned on the right), so
        # that a supply track lies between the bitlines of the two ports
        word_stub          = (self.gap_contact[0] - MET1_ENCLOSE, self.gap_contact[1] + MET1_ENCLOSE)
        blb_right          = word_stub[0] - MET1_SPACE
        self.tracks        = {"BLB": (blb_right - TRACK, blb_right)}
        self.tracks["VSS"] = self._shifted(self.tracks["BLB"], -TRACK_PITCH)
        self.tracks["BLA"] = self._shifted(self.tracks["VSS"], -TRACK_PITCH)
        stub_height        = draw.ceil_grid(rules.MET1_AREA / rules.DATABASE ** 2 / TRACK + 1)
        stub_reach         = draw.ceil_grid((stub_height - CONTACT) / 2)
        self.word_stub     = (word_stub[0], self.word_contact[0] - stub_reach,
                              word_stub[1], self.word_contact[1] + stub_reach)

        # contacts in x; the source and drain rows of PD1 take as many
        # contacts as its width holds, to keep the pull-down's series resistance low
        self.pd1_contacts  = self._spread(self.column_left, pd[0])
        self.pd1_contact   = self.pd1_contacts[-1]
        self.axb1_left     = column_right - ax[0]
        self.axa1_end      = (self.column_left, self.column_left + self.end_width)
        self.axb1_end      = (column_right - self.end_width, column_right)
        self.bla_contacts  = self._spread(self.column_left, self.end_width)
        self.blb_contacts  = self._spread(self.axb1_end[0], self.end_width)
        self.pu1_contact   = centred(self.pfet_left, self.pfet_left + pu[0], CONTACT)
        self.vdd_track     = (self.pu1_contact - MET1_ENCLOSE, self.pu1_contact + CONTACT + MET1_ENCLOSE)

    # ---- helpers

    @staticmethod
    def _device(device):
        return nm(device.w), nm(device.l)

    @staticmethod
    def _span(low):
        return low, low + CONTACT

    @staticmethod
    def _spread(left, width):
        """Left edges of the licons that fit in a row of diffusion, evenly spaced."""
        first = left + DIFF_END
        last = left + width - DIFF_END - CONTACT
        count = (last - first) // (CONTACT + LICON_SPACE) + 1
        if count == 1:
            return [last]
        step = draw.floor_grid((last - first) / (count - 1))
        return [first + index * step for index in range(count - 1)] + [last]

    @staticmethod
    def _shifted(span, offset):
        return span[0] + offset, span[1] + offset

    @staticmethod
    def _centre(span):
        return (span[0] + span[1]) // 2

    def turned_x(self, x):
        return self.width - x

    # ---- size

    @property
    def height(self):
        return self.top - self.bottom


PER_UM = round(1 / rules.DATABASE)


def width_um(cell):
    """Cell width in um for a sizing, without drawing."""
    return Floorplan(cell).width / PER_UM


def height_um(cell):
    """Cell height in um for a sizing, without drawing."""
    return Floorplan(cell).height / PER_UM


def area_um2(cell):
    """Cell area in um2 (bounding box) for a sizing, without drawing."""
    plan = Floorplan(cell)
    return plan.width * plan.height / PER_UM ** 2


def contact_counts(cell):
    """Diffusion contacts that the layout draws on each diffusion and tap, by its own contact rule,
    as a sorted list. Each half's PD strip, with the access device above it, takes on its source
    and on its drain as many contacts as the pull-down's width holds at the licon pitch, and on
    the bitline end as many as that end holds, two at least; each half's AXB strip takes the
    bitline end's count on each of its two ends; the pfet column one on each drain and the shared
    VDD contact; each tap one."""
    plan = Floorplan(cell)
    half = [2 * len(plan.pd1_contacts) + len(plan.bla_contacts), 2 * len(plan.blb_contacts)]
    return sorted(2 * half + [3, 1, 1])


# ------------------------------------------------------------------------------
# Q half (PD1, PU1, AXA1, AXB1 and the QB cross-coupling)
# ------------------------------------------------------------------------------

def draw_half(canvas, plan):
    pd, pu, ax = plan.pd, plan.pu, plan.ax
    left = plan.column_left
    gate_bottom = plan.gate_bottom

    # PD1: VSS below gate QB, Q above
    draw.nfet(canvas, left, gate_bottom, pd[0], pd[1],
              below=gate_bottom - plan.core_bottom,
              above=plan.core_top - gate_bottom - pd[1],
              contacts=[(x, row, along) for x in plan.pd1_contacts
                        for row, along in ((plan.supply_row[0], "y"), (plan.storage_row[0], "x"))])

    # AXA1: BLA over WLA, sharing Q with PD1
    draw.nfet(canvas, left, plan.word_bottom, ax[0], ax[1],
              below=plan.word_bottom - plan.axa1_bottom,
              above=plan.diff_top - plan.word_top)
    draw_end(canvas, plan.axa1_end, plan.bitline_row[0], plan.bla_contacts)

    # AXB1: own diffusion under PD1, gate on WLB
    draw.nfet(canvas, plan.axb1_left, -plan.word_top, ax[0], ax[1],
              below=plan.diff_top - plan.word_top,
              above=plan.axb1_top + plan.word_top - ax[1])
    draw_end(canvas, plan.axb1_end, -plan.bitline_row[1], plan.blb_contacts)
    draw_end(canvas, plan.axb1_end, plan.axb1_row[0], plan.blb_contacts)

    # PU1: VDD below gate QB, Q above; the VDD contact is drawn once for both
    draw.pfet(canvas, plan.pfet_left, gate_bottom, pu[0], pu[1],
              below=gate_bottom - plan.core_bottom,
              above=plan.core_top - gate_bottom - pu[1],
              contacts=[(plan.pu1_contact, plan.storage_row[0], "x")])

    # gate QB: PD1, PU1 and the poly contact in the far gap
    far_contact = plan.turned_x(plan.gap_contact[1])
    split = plan.pfet_left - draw.floor_grid(plan.gap / 2)
    canvas.box(rules.POLY, left - GATE_CAP, gate_bottom, split, gate_bottom + pd[1])
    canvas.box(rules.POLY, split, gate_bottom, far_contact + CONTACT, gate_bottom + pu[1])
    draw.poly_contact(canvas, far_contact, gate_bottom - (CONTACT - nm(rules.POLY_WIDTH)) // 2,
                      poly_along="x", li_along="y")

    # WLA across the cell, with its contact and met1 stub in the near gap
    canvas.box(rules.POLY, 0, plan.word_bottom, plan.width, plan.word_top)
    draw.poly_contact(canvas, plan.gap_contact[0], plan.word_contact[0], poly_along="x", li_along="x")
    draw.metal_contact(canvas, plan.gap_contact[0], plan.word_contact[0])
    canvas.box(rules.MET1, *plan.word_stub)

    # li1: Q row, AXB1 drain, QB column in the far gap; the AXB1 drain and
    # the column are as wide as their neighbours allow, because they carry
    # the read current of the access device that shares no diffusion with PD
    row_right = contact_pad(plan.pu1_contact, plan.storage_row[0], "x")[2]
    source_bottom = contact_pad(plan.pd1_contact, plan.supply_row[0], "y")[1]
    canvas.box(rules.LI, plan.pd1_contacts[0] - LI_END, plan.storage_row[0], row_right, plan.storage_row[1])
    canvas.box(rules.LI, plan.blb_contacts[0] - LI_END, plan.axb1_row[0],
               plan.gap_contact[1], source_bottom - LI_SPACE)
    canvas.box(rules.LI, row_right + LI_SPACE, -plan.storage_row[1], far_contact + CONTACT, -plan.axb1_row[0])

    # li1 and mcon to the tracks: BLA, BLB, VSS
    bla = plan.tracks["BLA"][0] + MET1_ENCLOSE
    blb = plan.tracks["BLB"][0] + MET1_ENCLOSE
    vss = plan.tracks["VSS"][0] + MET1_ENCLOSE
    li_pad(canvas, plan.bla_contacts, bla, plan.bitline_row[0], grow=-1)
    li_pad(canvas, plan.blb_contacts, blb, -plan.bitline_row[1], grow=1)
    canvas.box(rules.LI, min(plan.pd1_contacts[0] - LI_END, vss), plan.supply_row[0],
               max(plan.pd1_contact + CONTACT + LI_END, vss + CONTACT), plan.supply_row[1])
    draw.metal_contact(canvas, bla, plan.bitline_row[0])
    draw.metal_contact(canvas, blb, -plan.bitline_row[1])
    draw.metal_contact(canvas, vss, plan.supply_row[0])


def contact_pad(left, bottom, along):
    """The li1 pad that a diffusion contact at (left, bottom) draws."""
    pad = draw.enclosure(left, bottom, CONTACT, 0, LI_END, along)
    return draw.grown_to_area(pad, rules.LI_AREA, along)


def draw_end(canvas, span, bottom, contacts):
    """Diffusion of an access device's free end across `span`, with its row of contacts."""
    canvas.box(rules.DIFF, span[0], bottom - DIFF_ENCLOSE, span[1], bottom + CONTACT + DIFF_ENCLOSE)
    for contact in contacts:
        draw.diff_contact(canvas, contact, bottom, li_along="x")


def li_pad(canvas, contacts, mcon, bottom, grow):
    """Li1 joining a row of contacts and an mcon, grown away from the rail for area."""
    left = min(contacts[0] - LI_END, mcon)
    right = max(contacts[-1] + CONTACT + LI_END, mcon + CONTACT)
    height = draw.ceil_grid(rules.LI_AREA / rules.DATABASE ** 2 / (right - left) + 1)
    extra = max(0, height - CONTACT)
    low, high = (bottom - extra, bottom + CONTACT) if grow < 0 else (bottom, bottom + CONTACT + extra)
    canvas.box(rules.LI, left, low, right, high)


# ------------------------------------------------------------------------------
# Shared parts: supplies, taps, wells, implants, tracks
# ------------------------------------------------------------------------------

def draw_shared(canvas, plan):
    pu = plan.pu
    contact = plan.pu1_contact

    # VDD contact between PU1 and PU2, well tap under the cell, substrate tap on top
    draw.diff_contact(canvas, contact, plan.supply_row[0], li_along="y")
    draw.metal_contact(canvas, contact, plan.supply_row[0])
    ntap = draw.ntap(canvas, contact, plan.ntap_row[0], li_along="y", well="up")
    draw.metal_contact(canvas, contact, plan.ntap_row[0])
    ptap = draw.ptap(canvas, contact, plan.ptap_row[0], li_along="y")
    canvas.box(rules.LI, contact, plan.ptap_row[0], contact + CONTACT, plan.rail[1])

    # n-well over the pfet column and the well tap
    reach = plan.nwell_reach
    canvas.box(rules.NWELL, min(plan.pfet_left - reach, ntap[0] - WELL_NTAP), plan.nwell_bottom,
               max(plan.pfet_left + pu[0] + reach, ntap[2] + WELL_NTAP), plan.nwell_top)

    # p+ over the pfet column and substrate tap, n+ elsewhere
    implant = kdb.Box(min(plan.pfet_left, ptap[0]) - IMPLANT, -plan.core_top - IMPLANT,
                      max(plan.pfet_left + pu[0], ptap[2]) + IMPLANT, plan.top)
    outline = kdb.Box(0, plan.bottom, plan.width, plan.top)
    canvas.box(rules.PSDM, implant.left, implant.bottom, implant.right, implant.top)
    for polygon in (kdb.Region(outline) - kdb.Region(implant)).each():
        canvas.shapes(rules.NSDM).insert(polygon)

    # VSS rail on li1 from the substrate tap to the left VSS track
    canvas.box(rules.LI, 0, plan.rail[0], contact + CONTACT, plan.rail[1])
    bottom, top = plan.rail_mcon
    vss = plan.tracks["VSS"][0] + MET1_ENCLOSE
    canvas.box(rules.MCON, vss, bottom, vss + MCON, top)
    canvas.box(rules.LI, vss, bottom, vss + MCON, plan.rail[1])

    # met1 tracks, full height
    for span in plan.tracks.values():
        canvas.box(rules.MET1, span[0], plan.bottom, span[1], plan.top)
        canvas.box(rules.MET1, plan.turned_x(span[1]), plan.bottom, plan.turned_x(span[0]), plan.top)
    canvas.box(rules.MET1, plan.vdd_track[0], plan.bottom, plan.vdd_track[1], plan.top)

    canvas.box(rules.BOUNDARY, 0, plan.bottom, plan.width, plan.top)


def draw_ports(canvas, plan):
    turned = {"BLA": "BLBB", "BLB": "BLBA", "VSS": "VSS"}
    for name, span in plan.tracks.items():
        draw.pin(canvas, name, span[0], plan.bottom, span[1], plan.top)
        draw.pin(canvas, turned[name], plan.turned_x(span[1]), plan.bottom, plan.turned_x(span[0]), plan.top)
    draw.pin(canvas, "VDD", plan.vdd_track[0], plan.bottom, plan.vdd_track[1], plan.top)
    stub = plan.word_stub
    draw.pin(canvas, "WLA", *stub)
    draw.pin(canvas, "WLB", plan.turned_x(stub[2]), -stub[3], plan.turned_x(stub[0]), -stub[1])

    x = Floorplan._centre(plan.gap_contact)
    y = Floorplan._centre(plan.storage_row)
    draw.label(canvas, "Q", rules.LI_LABEL, x, y)
    draw.label(canvas, "QB", rules.LI_LABEL, plan.turned_x(x), -y)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(cell):
    """The drawn cell as a klayout.db.Layout, origin at its lower left corner."""
    plan = Floorplan(cell)
    layout = kdb.Layout()
    layout.dbu = rules.DATABASE
    top = layout.create_cell(CELL_NAME)
    half = layout.create_cell(f"{CELL_NAME}_half")

    draw_half(draw.Canvas(layout, half), plan)
    canvas = draw.Canvas(layout, top)
    turn = kdb.Trans(kdb.Trans.R180, plan.width, 0)
    for layer in rules.DRAWN:
        index = layout.layer(*layer)
        top.shapes(index).insert(half.shapes(index))
        top.shapes(index).insert(half.shapes(index), turn)
    layout.delete_cell(half.cell_index())

    draw_shared(canvas, plan)
    for layer in rules.DRAWN:
        shapes = canvas.shapes(layer)
        merged = kdb.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)
    draw_ports(canvas, plan)

    shift = kdb.Trans(0, -plan.bottom)
    for index in layout.layer_indexes():
        top.shapes(index).transform(shift)
    return layout


def write(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    build(cell).write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw dp8t_cell from its sizing")
    parser.add_argument("--sizing", required=True, help="sizing TOML file")
    parser.add_argument("--out", required=True, help="GDS file to write")
    arguments = parser.parse_args(argv)
    try:
        cell = sizing_file.load(arguments.sizing)
        path = write(cell, arguments.out)
    except (sizing_file.SizingError, draw.LayoutError) as error:
        print(f"dp8t_cell: {error}", file=sys.stderr)
        return 1
    print(f"dp8t_cell: {path} ({area_um2(cell):.3f} um2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
