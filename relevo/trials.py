import argparse
import sys
from itertools import product
from pathlib import Path

import klayout.db as db

from . import layers as L
from . import template as T
from .draw import DBU, nm

TOP = "DR1_TRIALS"
CELLS = ("HVTAP", "HVFILL1", "LSXC_X1")
SPACING = 60.0             # least gap between the bounding boxes of two arrays
COLUMNS = 8

# DEF orientations: N and FN above the shared VSS edge, FS and S below it
UPPER = ("N", "FN")
LOWER = ("FS", "S")
TRANSFORMS = {"N": db.Trans.R0, "FN": db.Trans.M90, "FS": db.Trans.M0, "S": db.Trans.R180}


def sites(name, widths):
    return round(widths[name] / T.SITE_WIDTH)


def row(names, orientation):
    """A row with a tap at each end, every cell in the same orientation."""
    return [(name, orientation) for name in ["HVTAP", *names, "HVTAP"]]


# ARRAYS
def tap_arrays(widths):
    """LSXC_X1 above the VSS edge and HVTAP facing it at every site offset along it."""
    span = sites("LSXC_X1", widths) - sites("HVTAP", widths)
    arrays = []
    for offset, upper, lower in product(range(span + 1), UPPER, LOWER):
        above = row(["LSXC_X1"], upper)
        below = row(["HVFILL1"] * offset + ["HVTAP"] + ["HVFILL1"] * (span - offset), lower)
        arrays.append((f"TAP_OFFSET{offset}_{upper}_{lower}", above, below))
    return arrays


def facing_arrays(offsets=(0, 1, 2)):
    """Two LSXC_X1 across the VSS edge, the lower one shifted right by whole sites."""
    arrays = []
    for offset, upper, lower in product(offsets, UPPER, LOWER):
        above = row(["LSXC_X1"] + ["HVFILL1"] * offset, upper)
        below = row(["HVFILL1"] * offset + ["LSXC_X1"], lower)
        arrays.append((f"FACING_OFFSET{offset}_{upper}_{lower}", above, below))
    return arrays


def side_arrays(gaps=(0, 1)):
    """Two LSXC_X1 side by side in a row and the same pair facing them, each shifter flipped either way."""
    arrays = []
    for gap, left, right, lower_left, lower_right in product(gaps, UPPER, UPPER, LOWER, LOWER):
        above = [("HVTAP", "N"), ("LSXC_X1", left)] + [("HVFILL1", "N")] * gap + [("LSXC_X1", right), ("HVTAP", "N")]
        below = [("HVTAP", "FS"), ("LSXC_X1", lower_left)] + [("HVFILL1", "FS")] * gap
        below += [("LSXC_X1", lower_right), ("HVTAP", "FS")]
        arrays.append((f"SIDE_GAP{gap}_{left}_{right}_{lower_left}_{lower_right}", above, below))
    return arrays


def arrays(widths):
    """(name, upper row, lower row) of every trial array, a row being [(cell, orientation)] from the left."""
    return tap_arrays(widths) + facing_arrays() + side_arrays()


# LAYOUT
def load(gds, layout):
    """Copy each built cell into layout. Returns {name: cell} and {name: width in um}."""
    cells, widths = {}, {}
    for name in CELLS:
        source = db.Layout()
        source.read(str(Path(gds) / f"{name}.gds"))
        if abs(source.dbu - DBU) > 1e-12:
            raise ValueError(f"{name}.gds has a database unit of {source.dbu}, not {DBU}")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        boundary = cell.bbox_per_layer(layout.layer(*L.PRBOUNDARY))
        cells[name], widths[name] = cell, round(boundary.width() * DBU, 3)
    return cells, widths


def place(array, cells, widths, row_cells):
    x = 0.0
    for name, orientation in row_cells:
        width = widths[name]
        shift = width if orientation in ("FN", "S") else 0.0
        transform = db.Trans(TRANSFORMS[orientation], nm(x + shift), 0)
        array.insert(db.CellInstArray(cells[name].cell_index(), transform))
        x = round(x + width, 3)
    return x


def build(gds="build/gds"):
    """The trial layout with one cell per array, each row pair sharing its VSS edge at y = 0 of the array."""
    layout = db.Layout()
    layout.dbu = DBU
    cells, widths = load(gds, layout)
    top = layout.create_cell(TOP)
    placed = []
    for name, above, below in arrays(widths):
        array = layout.create_cell(name)
        lengths = {place(array, cells, widths, above), place(array, cells, widths, below)}
        if len(lengths) != 1:
            raise ValueError(f"{name}: rows of unequal length {sorted(lengths)}")
        placed.append(array)

    # GRID
    width = max(array.bbox().width() for array in placed)
    height = max(array.bbox().height() for array in placed)
    pitch_x, pitch_y = width + nm(SPACING), height + nm(SPACING)
    for n, array in enumerate(placed):
        column, line = n % COLUMNS, n // COLUMNS
        box = array.bbox()
        origin = db.Vector(column * pitch_x - box.left, -line * pitch_y - box.bottom)
        top.insert(db.CellInstArray(array.cell_index(), db.Trans(origin)))
    return layout


def write(gds="build/gds", out="build/trials/dr1.gds"):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = build(gds)
    layout.write(str(out))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.trials")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/trials/dr1.gds")
    args = parser.parse_args(argv)
    out = write(args.gds, args.out)
    layout = db.Layout()
    layout.read(str(out))
    count = len(list(layout.cell(TOP).each_child_cell()))
    print(f"{out}: {count} arrays in {TOP}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
