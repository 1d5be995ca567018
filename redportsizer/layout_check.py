# ==============================================================================
# layout_check.py
# DRC, LVS, contacts and implants of sizings across the bounds
# ==============================================================================

import argparse
import csv
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from redportsizer import bounds, gds, layout_study, sizing, sizing_table, tile, views

ROOT      = Path(__file__).resolve().parent.parent
PARETO    = "cells/dp8t/pareto.csv"
CONFIG    = layout_study.CONFIG
SLICES    = "signoff/study_slices.toml"
SLICE_SCRIPT = ROOT / "layout" / "slices.py"
TILE_SCRIPT  = ROOT / "layout" / "dp8t_tile8x8.py"
CHECKS    = ("drc", "lvs")
FRONT     = 3
SECONDS   = 600
REACH     = 5.0      # um, farthest implant edge measured
TOLERANCE = 0.0005   # um, half the database unit


class LayoutCheckError(RuntimeError):
    """A sizing that can't be drawn or checked, or a table that can't be read, named in the message."""


# ------------------------------------------------------------------------------
# Sizings
# ------------------------------------------------------------------------------

def extremes(limits):
    """The sizing with every device at its lower bounds, and the one at its upper bounds."""
    least = [getattr(limits.devices[role], key)[0] for role in sizing.DEVICES for key in ("w", "l")]
    greatest = [getattr(limits.devices[role], key)[1] for role in sizing.DEVICES for key in ("w", "l")]
    return [sizing_table.Entry("bounds_least", sizing.from_values(least, limits.path), 0),
            sizing_table.Entry("bounds_greatest", sizing.from_values(greatest, limits.path), 0)]


def front_points(path, count=FRONT):
    """The first, middle and last of the other front points of a size report's table, by area."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LayoutCheckError(f"{path}: can't be read ({error.strerror})") from None
    body = [(number, line) for number, line in enumerate(lines, start=1) if line and not line.startswith("#")]
    if not body:
        raise LayoutCheckError(f"{path}: holds no header")
    header = next(csv.reader([body[0][1]]))
    wanted = ["point", *sizing_table.COLUMNS, "area_um2"]
    if any(column not in header for column in wanted):
        raise LayoutCheckError(f"{path}:{body[0][0]}: header lacks one of {', '.join(wanted)}")
    found = {}
    for number, line in body[1:]:
        fields = dict(zip(header, next(csv.reader([line]))))
        if not fields.get("point", "").startswith("front_") or fields["point"] in found:
            continue
        try:
            values = [float(fields[column]) for column in sizing_table.COLUMNS]
            area = float(fields["area_um2"])
        except (KeyError, ValueError):
            raise LayoutCheckError(f"{path}:{number}: a size or the area is not a number") from None
        found[fields["point"]] = (area, sizing_table.Entry(fields["point"], sizing.from_values(values, path), number))
    if not found:
        raise LayoutCheckError(f"{path}: holds no front point")
    ordered = [entry for _, entry in sorted(found.values(), key=lambda pair: (pair[0], pair[1].name))]
    places = sorted({0, (len(ordered) - 1) // 2, len(ordered) - 1})[:count]
    return [ordered[place] for place in places]


# ------------------------------------------------------------------------------
# Drawn contacts
# ------------------------------------------------------------------------------

def _top_layers(gds_path):
    """A GDS's path, the layout's rules, its database unit in um, and a function that gives the
    merged shapes of a layer of its one top cell."""
    import klayout.db as kdb
    rules = gds.cell_script().rules
    path = Path(gds_path)
    layout = gds.open_layout(path, LayoutCheckError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path}: {len(tops)} top cells, not one")

    def merged(layer):
        return kdb.Region(tops[0].begin_shapes_rec(layout.layer(*layer))).merged()
    return path, rules, layout.dbu, merged


def drawn_contacts(gds_path):
    """Licons that lie inside each diffusion and tap shape of a GDS's one top cell, as a sorted list."""
    import klayout.db as kdb
    path, rules, _, merged = _top_layers(gds_path)

    licons = merged(rules.LICON)
    counts = [licons.inside(kdb.Region(polygon)).count() for layer in (rules.DIFF, rules.TAP)
              for polygon in merged(layer).each()]
    if not counts:
        raise LayoutCheckError(f"{path}: no diffusion or tap shape")
    return sorted(counts)


def contact_outcome(name, gds_path, expected):
    """Whether every diffusion of a drawn GDS holds the contacts that the layout's rule gives it."""
    found = drawn_contacts(gds_path)
    if found == sorted(expected):
        return Outcome(name, True, ())
    return Outcome(name, False, (f"contacts per diffusion and tap {found}, the layout's rule gives "
                                 f"{sorted(expected)}",))


# ------------------------------------------------------------------------------
# Implant enclosure
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Enclosure:
    shape:   str
    implant: str
    side:    str
    figure:  float


def _side(edge):
    """The side of a shape that an edge of its clockwise hull lies on."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    if dx == 0:
        return "left" if dy > 0 else "right"
    if dy == 0:
        return "top" if dx > 0 else "bottom"
    return "slanted"


def _named(kind, polygon, dbu):
    box = polygon.bbox()
    return f"{kind} ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def implant_enclosures(gds_path):
    """The least enclosure of each side of every diffusion and tap of a GDS's one top cell by its
    implant, in um. A diffusion in the n-well and a tap outside it take psdm, the others nsdm; a
    side that butts a tap or diffusion of the other kind is not measured, and a side whose implant
    edge lies past REACH is not listed."""
    import klayout.db as kdb
    path, rules, dbu, merged = _top_layers(gds_path)

    well = merged(rules.NWELL)
    shapes = {"diffusion": merged(rules.DIFF), "tap": merged(rules.TAP)}
    implants = {"nsdm": merged(rules.NSDM), "psdm": merged(rules.PSDM)}
    if shapes["diffusion"].is_empty() and shapes["tap"].is_empty():
        raise LayoutCheckError(f"{path}: no diffusion or tap shape")
    if implants["nsdm"].is_empty() and implants["psdm"].is_empty():
        raise LayoutCheckError(f"{path}: no implant shape (nsdm or psdm)")
    reach = round(REACH / dbu)

    found = []
    for kind, other in (("diffusion", "tap"), ("tap", "diffusion")):
        butting = shapes[other].edges()
        for polygon in shapes[kind].each():
            name = _named(kind, polygon, dbu)
            single = kdb.Region(polygon)
            if single.inside(well).count():
                implant = "psdm" if kind == "diffusion" else "nsdm"
            elif single.outside(well).count():
                implant = "nsdm" if kind == "diffusion" else "psdm"
            else:
                raise LayoutCheckError(f"{path}: {name} crosses the n-well's edge")
            if not (single - implants[implant]).is_empty():
                raise LayoutCheckError(f"{path}: {name} is not wholly inside its implant {implant}")
            least = {}
            pairs = implants[implant].enclosing_check(single, reach, False, kdb.Metrics.Projection)
            for pair in pairs.each():
                if (kdb.Edges([pair.second]) - butting).is_empty():
                    continue
                side = _side(pair.second)
                least[side] = min(least.get(side, pair.distance()), pair.distance())
            found += [Enclosure(name, implant, side, figure * dbu) for side, figure in sorted(least.items())]
    return found


def implant_outcome(name, gds_path, rule):
    """Whether every diffusion and tap of a drawn GDS is enclosed by its implant by the rule at
    least, with each side under it named."""
    short = [enclosure for enclosure in implant_enclosures(gds_path) if enclosure.figure < rule - TOLERANCE]
    lines = tuple(f"{item.shape}: {item.implant} encloses its {item.side} side by {item.figure:.3f} um, "
                  f"under the rule's {rule:.3f} um" for item in short)
    return Outcome(name, not short, lines)


def least_enclosures(enclosures):
    """The least enclosure that each implant gives, in um."""
    least = {}
    for item in enclosures:
        least[item.implant] = min(least.get(item.implant, item.figure), item.figure)
    return least


# ------------------------------------------------------------------------------
# Rules that neither deck checks
# ------------------------------------------------------------------------------

def unchecked_rules(gds_path):
    """Shapes of a GDS's one top cell that break a rule of the layout which neither the kit's
    KLayout deck nor Magic's full rules check, one line each: licon.1 (a licon exactly the
    contact's size), licon.15 (npc around every poly licon) and difftap.11 (a tap outside the
    n-well kept off it)."""
    import klayout.db as kdb
    path, rules, dbu, merged = _top_layers(gds_path)

    licons = merged(rules.LICON)
    if licons.is_empty():
        raise LayoutCheckError(f"{path}: no licon shape")
    lines = []
    size = round(rules.LICON_SIZE / dbu)
    for polygon in licons.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != size or box.height() != size:
            lines.append(f"{_named('licon', polygon, dbu)}: not a {rules.LICON_SIZE:.3f} um square (licon.1)")

    poly_licons = licons.interacting(merged(rules.POLY)).not_interacting(merged(rules.DIFF) + merged(rules.TAP))
    npc = merged(rules.NPC)
    reach = round(rules.NPC_ENCLOSE_POLY_LICON / dbu)
    for polygon in poly_licons.each():
        single = kdb.Region(polygon)
        short = npc.enclosing_check(single, reach, False, kdb.Metrics.Projection)
        if not (single - npc).is_empty():
            lines.append(f"{_named('poly licon', polygon, dbu)}: not wholly inside npc (licon.15)")
        elif not short.is_empty():
            least = min(pair.distance() for pair in short.each()) * dbu
            lines.append(f"{_named('poly licon', polygon, dbu)}: npc encloses it by {least:.3f} um, under the "
                         f"rule's {rules.NPC_ENCLOSE_POLY_LICON:.3f} um (licon.15)")

    well = merged(rules.NWELL)
    reach = round(rules.NWELL_SPACE_PTAP / dbu)
    for polygon in merged(rules.TAP).outside(well).each():
        near = kdb.Region(polygon).separation_check(well, reach, False, kdb.Metrics.Euclidian)
        touching = kdb.Region(polygon).interacting(well)
        if not near.is_empty() or not touching.is_empty():
            least = 0.0 if near.is_empty() else min(pair.distance() for pair in near.each()) * dbu
            lines.append(f"{_named('tap', polygon, dbu)}: {least:.3f} um from the n-well, under the rule's "
                         f"{rules.NWELL_SPACE_PTAP:.3f} um (difftap.11)")
    return lines


def rules_outcome(name, gds_path):
    lines = tuple(unchecked_rules(gds_path))
    return Outcome(name, not lines, lines)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    name:    str
    passed:  bool
    lines:   tuple


def verdict(name, printed):
    """Whether signoff's printed run passed DRC and LVS, with the lines of every check that did not."""
    lines = printed.splitlines()
    passed = {check: any(line.split()[:2] == ["PASS", check] for line in lines if line.strip()) for check in CHECKS}
    failed, keep = [], False
    for line in lines:
        if line[:5] in ("FAIL ", "ERROR"):
            keep = True
        elif not line.startswith(" "):
            keep = False
        if keep:
            failed.append(line)
    last = lines[-1] if lines else ""
    ended = last.startswith("SIGNOFF PARTIAL") or last.startswith("SIGNOFF PASS")
    if not ended:
        failed.append(f"last line is not a verdict: {last!r}")
    missing = [check for check in CHECKS if not passed[check]]
    if missing and not failed:
        failed.append(f"no PASS line for {', '.join(missing)}")
    return Outcome(name, ended and not missing and not failed, tuple(failed))


def run_checks(entry, config):
    """Sign-off's DRC and LVS of one sizing's layouts in `config`, as an Outcome."""
    command = ["signoff", "run", config, "-D", f"sizing={entry.name}", "--only", ",".join(CHECKS)]
    try:
        ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError:
        raise LayoutCheckError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutCheckError(f"{entry.name}: signoff run {config} ran past {SECONDS} s") from None
    return verdict(entry.name, ran.stdout + ran.stderr)


def check(entry, config=CONFIG):
    layout_study.draw(entry)
    return run_checks(entry, config)


# ------------------------------------------------------------------------------
# Periphery slices
# ------------------------------------------------------------------------------

class SliceError(ValueError):
    """Slices that can't be drawn for a sizing, with the reason."""


def _draw(entry, command, prefix):
    """Run a drawing script; SliceError with its last error line where it failed."""
    try:
        drawn = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True,
                               timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise LayoutCheckError(f"{entry.name}: {Path(command[0]).name} ran past {SECONDS} s") from None
    if drawn.returncode != 0:
        reason = (drawn.stderr.strip().splitlines() or ["no message"])[-1]
        raise SliceError(reason.removeprefix(prefix))


def draw_slices(entry, periphery=tile.PERIPHERY):
    """Every slice and the tile drawn for one sizing beside its cell, with their schematics; the tile
    script's line on the tile's size. A sizing whose tile can't be drawn raises SliceError with the reason."""
    folder = layout_study.folder_of(entry.name)
    out = folder / "slices"
    sizing_path = str(folder / "sizing.toml")
    _draw(entry, [str(SLICE_SCRIPT), "--sizing", sizing_path, "--periphery", str(periphery), "--out", str(out)],
          "slices: ")
    _draw(entry, [str(TILE_SCRIPT), "--cell", str(folder / "gds" / f"{views.CELL}.gds"), "--sizing", sizing_path,
                  "--periphery", str(periphery), "--out", str(out / f"{tile.TILE}.gds")], f"{tile.TILE}: ")
    assembled = gds.open_layout(out / f"{tile.TILE}.gds", LayoutCheckError)
    box = assembled.top_cell().dbbox()
    try:
        for name in tile.SLICES:
            (out / f"{name}.spice").write_text(tile.slice_netlist(name, periphery))
        (out / f"{tile.TILE}.spice").write_text(tile.netlist(periphery, folder / "xschem" / f"{views.CELL}.spice"))
    except tile.TileError as error:
        raise SliceError(str(error)) from None
    return f"tile {box.width():.3f} by {box.height():.3f} um, {box.width() * box.height():.0f} um2"


def check_slices(entry, enclosure, periphery=tile.PERIPHERY, config=SLICES):
    """DRC, LVS, the implant enclosure and the rules that neither deck checks, of every slice and the tile
    of one sizing; the outcome and the tile's size, or None where the tile can't be drawn."""
    try:
        outline = draw_slices(entry, periphery)
    except SliceError as error:
        return Outcome(entry.name, False, (f"the tile can't be drawn: {error}",)), None
    parts = [run_checks(entry, config)]
    for name in (*tile.SLICES, tile.TILE):
        drawn = layout_study.folder_of(entry.name) / "slices" / f"{name}.gds"
        parts += [implant_outcome(name, drawn, enclosure), rules_outcome(name, drawn)]
    lines = tuple(line for part in parts for line in part.lines)
    return Outcome(entry.name, all(part.passed for part in parts), lines), outline


def main(argv=None):
    parser = argparse.ArgumentParser(description="DRC, LVS, contacts and implants of sizings across the bounds")
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--pareto", default=PARETO)
    args = parser.parse_args(argv)
    try:
        entries = extremes(bounds.load(args.bounds)) + front_points(args.pareto)
        script = gds.cell_script()
        outcomes = []
        for entry in entries:
            checked = check(entry)
            drawn = layout_study.folder_of(entry.name) / "gds" / f"{views.CELL}.gds"
            counted = contact_outcome(entry.name, drawn, script.contact_counts(entry.sizing))
            implanted = implant_outcome(entry.name, drawn, script.rules.IMPLANT_ENCLOSE_DIFF)
            periphery, outline = check_slices(entry, script.rules.IMPLANT_ENCLOSE_DIFF)
            parts = (checked, counted, implanted, rules_outcome(entry.name, drawn), periphery)
            outcome = Outcome(entry.name, all(part.passed for part in parts),
                              tuple(line for part in parts for line in part.lines))
            outcomes.append(outcome)
            cell = entry.sizing
            sizes = "  ".join(f"{role.upper()} {cell.device(role).w:.3f}/{cell.device(role).l:.3f}"
                              for role in sizing.DEVICES)
            least = least_enclosures(implant_enclosures(drawn))
            enclosed = "  ".join(f"{implant} {figure:.3f}" for implant, figure in sorted(least.items()))
            print(f"layout_check: {entry.name:<16} {sizes}  least implant enclosure {enclosed}  "
                  f"{'clean' if outcome.passed else 'FAILED'}")
            print(f"    {outline if outline else 'the tile can not be drawn'}")
            for line in outcome.lines:
                print(f"    {line}")
    except (LayoutCheckError, layout_study.LayoutStudyError, bounds.BoundsError) as error:
        print(f"layout_check: {error}", file=sys.stderr)
        return 1
    failed = [outcome.name for outcome in outcomes if not outcome.passed]
    print(f"layout_check: {len(outcomes) - len(failed)} of {len(outcomes)} sizings clean in DRC, LVS and "
          f"the count of contacts, the implant enclosure of every diffusion and tap, and licon.1, "
          f"licon.15 and difftap.11, for the cell, every slice of the periphery and the tile"
          + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
