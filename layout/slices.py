#!/usr/bin/env python3
# ==============================================================================
# slices.py
# The periphery's slices drawn for one sizing of the cell
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rf_column
import rf_control
import rf_row
import stack
from dp8t_cell import Floorplan
from primitives import LayoutError
from redportsizer import sizing as sizing_file
from redportsizer import tile

NAMES = ("rf_column_a", "rf_column_b", "rf_row_a", "rf_row_b", "rf_control")
WORDS = tile.WORDS
BITS  = tile.BITS


@dataclass(frozen=True)
class Footprint:
    """The tile's outline from its parts, in nm: the array, a row slice each side, a column slice
    above and below, and the control blocks in two corners."""
    width:        int
    height:       int
    array:        tuple
    corner:       tuple
    control:      tuple

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    @property
    def control_fits(self):
        return self.control[0] <= self.corner[0] and self.control[1] <= self.corner[1]


def draw_all(sizes, plan):
    """{name: stack.Drawn} of every slice for the cell of floorplan `plan`."""
    return {"rf_column_a": rf_column.for_cell(sizes, plan, "A"),
            "rf_column_b": rf_column.for_cell(sizes, plan, "B"),
            "rf_row_a":    rf_row.for_cell(sizes, plan, "A"),
            "rf_row_b":    rf_row.for_cell(sizes, plan, "B"),
            "rf_control":  rf_control.build(sizes)}


def size(drawn):
    """(width, height) in nm of a drawn slice's outline."""
    box = drawn.cell.bbox()
    return box.width(), box.height()


def footprint(plan, drawn):
    """The tile's outline for the cell of floorplan `plan` and its drawn slices."""
    array = (BITS * plan.width, WORDS * plan.height)
    rows = [size(drawn[name]) for name in ("rf_row_a", "rf_row_b")]
    columns = [size(drawn[name]) for name in ("rf_column_a", "rf_column_b")]
    control = size(drawn["rf_control"])
    corner = (min(width for width, _ in rows), min(height for _, height in columns))
    width = array[0] + sum(max(width, control[0]) for width, _ in rows)
    height = array[1] + sum(max(height, control[1]) for _, height in columns)
    return Footprint(width, height, array, corner, control)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the periphery's slices for one sizing")
    parser.add_argument("--sizing", required=True, help="the cell's sizing TOML file")
    parser.add_argument("--periphery", default=str(tile.PERIPHERY), help="the periphery's sizing file")
    parser.add_argument("--out", required=True, help="folder for the slices' GDS")
    arguments = parser.parse_args(argv)
    try:
        plan = Floorplan(sizing_file.load(arguments.sizing))
        sizes = tile.load_periphery(arguments.periphery)
        drawn = draw_all(sizes, plan)
        least = {"column": rf_column.least_pitch(sizes), "row": rf_row.least_pitch(sizes)}
    except (sizing_file.SizingError, tile.TileError, LayoutError) as error:
        print(f"slices: {error}", file=sys.stderr)
        return 1
    for name, part in drawn.items():
        path = stack.save(part, Path(arguments.out) / f"{name}.gds")
        width, height = size(part)
        print(f"slices: {path}  {width / 1000:.3f} by {height / 1000:.3f} um  {width * height / 1e6:.1f} um2")
    outline = footprint(plan, drawn)
    print(f"slices: least pitch of the column slice {least['column'] / 1000:.3f} um (cell width "
          f"{plan.width / 1000:.3f} um), of the row slice {least['row'] / 1000:.3f} um (cell height "
          f"{plan.height / 1000:.3f} um)")
    print(f"slices: tile {outline.width / 1000:.3f} by {outline.height / 1000:.3f} um, {outline.area_um2:.0f} um2; "
          f"array {outline.array[0] / 1000:.3f} by {outline.array[1] / 1000:.3f} um; control block "
          f"{'fits' if outline.control_fits else 'does not fit'} its corner of {outline.corner[0] / 1000:.3f} by "
          f"{outline.corner[1] / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
