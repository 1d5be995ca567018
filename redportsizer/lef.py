# ==============================================================================
# lef.py
# Abstract (LEF) of a drawn cell of the project from its GDS
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from redportsizer import gds

# metal layers of sky130 in the GDS: LEF name, drawing and label (layer, datatype)
METALS = (("li1", (67, 20), (67, 5)),
          ("met1", (68, 20), (68, 5)),
          ("met2", (69, 20), (69, 5)),
          ("met3", (70, 20), (70, 5)),
          ("met4", (71, 20), (71, 5)),
          ("met5", (72, 20), (72, 5)))
BOUNDARY = (235, 4)
DIGITS   = 3


class LefError(ValueError):
    """A GDS, cell or port that can't make an abstract, named in the message."""


# ------------------------------------------------------------------------------
# Abstract of one cell
# ------------------------------------------------------------------------------

@dataclass
class Macro:
    """A cell's size, its pins as rectangles by layer, and the rest of its metal as obstructions.

    Rectangles are (left, bottom, right, top) in um from the lower left corner
    of the cell's boundary."""
    name:   str
    width:  float
    height: float
    pins:   dict = field(default_factory=dict)
    obs:    list = field(default_factory=list)


def _rectangles(region, origin, dbu):
    """A Manhattan region as rectangles in um, in a fixed order."""
    import klayout.db as kdb
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(kdb.Polygon.TD_simple).each():
        if not polygon.is_box():
            raise LefError(f"a shape that is not Manhattan, at {polygon.bbox()}")
        box = polygon.bbox()
        boxes.append(tuple(round((value - shift) * dbu, DIGITS) for value, shift in
                           ((box.left, origin[0]), (box.bottom, origin[1]), (box.right, origin[0]),
                            (box.top, origin[1]))))
    return sorted(boxes, key=lambda box: (box[1], box[0], box[3], box[2]))


def read(gds_path, cell_name, ports):
    """The abstract of `cell_name` in a GDS: each port, by its label on a metal's label layer, is a
    pin on the merged shape of that metal under the label; all other metal is obstruction.

    A port with no label, a label with no shape of its metal under it, a
    missing cell or boundary, or an unreadable file is refused. Labels of
    other names (probes such as Q) are not ports and are left out."""
    import klayout.db as kdb
    path = Path(gds_path)
    layout = gds.open_layout(path, LefError)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell {cell_name}")
    dbu = layout.dbu

    def shapes(layer):
        index = layout.find_layer(*layer)
        return None if index is None else cell.begin_shapes_rec(index)

    boundary = shapes(BOUNDARY)
    outline = kdb.Region() if boundary is None else kdb.Region(boundary)
    if outline.is_empty():
        raise LefError(f"{path}: cell {cell_name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    frame = outline.bbox()
    origin = (frame.left, frame.bottom)
    macro = Macro(cell_name, round(frame.width() * dbu, DIGITS), round(frame.height() * dbu, DIGITS),
                  {name: [] for name in ports})

    for metal, drawing, label in METALS:
        found = shapes(drawing)
        region = kdb.Region() if found is None else kdb.Region(found).merged()
        taken = kdb.Region()
        texts = shapes(label)
        while texts is not None and not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text_string in macro.pins:
                point = texts.trans() * shape.text.trans.disp.to_p()
                under = [polygon for polygon in region.each() if polygon.inside(point)]
                if not under:
                    raise LefError(f"{path}: label {shape.text_string} on {metal} at ({point.x * dbu:g}, "
                                   f"{point.y * dbu:g}) um has no {metal} shape under it")
                pin = kdb.Region(under[0])
                taken += pin
                macro.pins[shape.text_string].append((metal, _rectangles(pin, origin, dbu)))
            texts.next()
        rest = region - taken
        if not rest.is_empty():
            macro.obs.append((metal, _rectangles(rest, origin, dbu)))

    missing = [name for name, found in macro.pins.items() if not found]
    if missing:
        raise LefError(f"{path}: cell {cell_name} has no label of port {', '.join(missing)} on any metal")
    return macro


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def _number(value):
    return f"{value:.{DIGITS}f}"


def _layer_lines(metal, boxes, indent):
    lines = [f"{indent}LAYER {metal} ;"]
    lines += [f"{indent}  RECT {' '.join(_number(value) for value in box)} ;" for box in boxes]
    return lines


def text(macro, generator, power=(), ground=(), inputs=()):
    """LEF of one macro, CLASS BLOCK, each pin in the order of its ports; its first line says what wrote it."""
    lines = [f"# generated by {generator}; do not edit",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "UNITS",
             "  DATABASE MICRONS 1000 ;",
             "END UNITS",
             "",
             f"MACRO {macro.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {macro.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_number(macro.width)} BY {_number(macro.height)} ;",
             "  SYMMETRY X Y ;"]
    for name, shapes in macro.pins.items():
        use = "POWER" if name in power else "GROUND" if name in ground else "SIGNAL"
        lines += [f"  PIN {name}",
                  f"    DIRECTION {'INPUT' if name in inputs else 'INOUT'} ;",
                  f"    USE {use} ;"]
        for metal, boxes in shapes:
            lines += ["    PORT"] + _layer_lines(metal, boxes, "      ") + ["    END"]
        lines.append(f"  END {name}")
    if macro.obs:
        lines.append("  OBS")
        for metal, boxes in macro.obs:
            lines += _layer_lines(metal, boxes, "    ")
        lines.append("  END")
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn cell from its GDS")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="port names, space separated, in their order")
    parser.add_argument("--power", default="", help="power ports, space separated")
    parser.add_argument("--ground", default="", help="ground ports, space separated")
    parser.add_argument("--inputs", default="", help="input ports, space separated; the others are INOUT")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    ports = args.ports.split()
    try:
        macro = read(args.gds, args.cell, ports)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(macro, f"redportsizer/lef.py from {args.gds}", args.power.split(), args.ground.split(),
                        args.inputs.split()))
    print(f"lef: {out} ({macro.name}, {macro.width:g} x {macro.height:g} um, {len(macro.pins)} pins)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
