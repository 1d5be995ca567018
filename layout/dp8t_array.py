#!/usr/bin/env python3
# ==============================================================================
# dp8t_array.py
# Array of dp8t_cell in a chosen placement
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rules
from dp8t_cell import CELL_NAME

ARRAY_NAME = "dp8t_array"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Each way of placing the columns (x) or the rows (y): "step" repeats the cell,
# "mirror" flips every odd column about its vertical axis, or every odd row
# about its horizontal axis, so that neighbours share their facing edge.
PLACEMENTS = ("step", "mirror")


class ArrayError(ValueError):
    """An array that can't be placed, with the offending value in the message."""


def placement(column, row, width, height, columns, rows):
    """The transformation of the cell at (column, row), origin at the array's lower left."""
    for name, value in (("columns", columns), ("rows", rows)):
        if value not in PLACEMENTS:
            raise ArrayError(f"{name} placement must be one of {', '.join(PLACEMENTS)}, not {value!r}")
    flip_x = columns == "mirror" and column % 2 == 1
    flip_y = rows == "mirror" and row % 2 == 1
    x = column * width + (width if flip_x else 0)
    y = row * height + (height if flip_y else 0)
    if flip_x and flip_y:
        return kdb.Trans(kdb.Trans.R180, x, y)
    if flip_x:
        return kdb.Trans(kdb.Trans.M90, x, y)
    if flip_y:
        return kdb.Trans(kdb.Trans.M0, x, y)
    return kdb.Trans(x, y)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def build(cell_gds, count_x, count_y, columns="step", rows="mirror"):
    """count_x by count_y cells from `cell_gds` as a klayout.db.Layout with top cell dp8t_array."""
    if count_x < 1 or count_y < 1:
        raise ArrayError(f"an array needs at least one column and one row, not {count_x} x {count_y}")
    layout = kdb.Layout()
    try:
        layout.read(str(cell_gds))
    except RuntimeError as error:
        raise ArrayError(f"{cell_gds}: can't be read as GDS ({error})") from None
    cell = layout.cell(CELL_NAME)
    if cell is None:
        raise ArrayError(f"{cell_gds}: holds no cell {CELL_NAME}")
    outline = cell.bbox_per_layer(layout.layer(*rules.BOUNDARY))
    if outline.empty():
        raise ArrayError(f"{cell_gds}: {CELL_NAME} has no boundary on layer {rules.BOUNDARY}")

    top = layout.create_cell(ARRAY_NAME)
    for column in range(count_x):
        for row in range(count_y):
            trans = placement(column, row, outline.width(), outline.height(), columns, rows)
            top.insert(kdb.CellInstArray(cell.cell_index(), trans * kdb.Trans(-outline.left, -outline.bottom)))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place an array of dp8t_cell")
    parser.add_argument("--cell", required=True, help="GDS file holding dp8t_cell")
    parser.add_argument("--size", default="8x8", help="columns x rows, such as 8x8")
    parser.add_argument("--columns", default="step", choices=PLACEMENTS, help="placement in x")
    parser.add_argument("--rows", default="mirror", choices=PLACEMENTS, help="placement in y")
    parser.add_argument("--out", required=True, help="GDS file to write")
    arguments = parser.parse_args(argv)
    try:
        count_x, count_y = (int(part) for part in arguments.size.lower().split("x"))
    except ValueError:
        print(f"dp8t_array: size must be COLUMNSxROWS, not {arguments.size!r}", file=sys.stderr)
        return 1
    try:
        layout = build(arguments.cell, count_x, count_y, arguments.columns, arguments.rows)
    except ArrayError as error:
        print(f"dp8t_array: {error}", file=sys.stderr)
        return 1
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    print(f"dp8t_array: {path} ({count_x} x {count_y}, columns {arguments.columns}, rows {arguments.rows})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
