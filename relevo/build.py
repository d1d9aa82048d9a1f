import argparse
import sys
from pathlib import Path

from . import lef
from . import template as T
from .cells import hv, lsca, shifters
from .schematic import read

CELLS = {
    "HVINV_X1": lambda: hv.hvinv("cells/HVINV_X1.spice"),
    "HVINV_X4": lambda: hv.hvinv("cells/HVINV_X4.spice", "HVINV_X4", 9),
    "HVBUF_X2": lambda: hv.hvbuf("cells/HVBUF_X2.spice"),
    "HVTIEHI": lambda: hv.hvtie("cells/HVTIEHI.spice", high=True),
    "HVTIELO": lambda: hv.hvtie("cells/HVTIELO.spice", high=False),
    "HVTAP": lambda: hv.hvtap(),
    "HVFILL1": lambda: hv.hvfill(1),
    "HVFILL2": lambda: hv.hvfill(2),
    "HVFILL4": lambda: hv.hvfill(4),
    "LSXC_X1": lambda: shifters.lsxc(SCHEMATIC.get("LSXC_X1", "cells/LSXC_X1.spice")),
    "LSCA_X1": lambda: lsca.lsca(SCHEMATIC.get("LSCA_X1", "cells/LSCA_X1.spice")),
}
SCHEMATIC = {}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    if unknown := [name for name in names if name not in CELLS]:
        for name in unknown:
            print(f"unknown cell {name}", file=sys.stderr)
        return 2

    out = Path(args.out)
    for folder in ("gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / "relevo_site.lef").write_text(lef.site_lef())
    for name in names:
        cell = CELLS[name]()
        cell.write(out / "gds" / f"{name}.gds")
        ports, _ = read(f"cells/{name}.spice", name)
        if lacking := lef.track_access(cell.layout, cell.top, ports):
            print(f"{name}: pins {' '.join(lacking)} hold no Via1 at a track crossing", file=sys.stderr)
            return 1
        notes = getattr(cell, "lef_notes", ())
        (out / "lef" / f"{name}.lef").write_text(lef.cell_lef(cell.layout, cell.top, ports, notes))
        print(f"{name}: {cell.width:g} um wide, {cell.width * T.ROW_HEIGHT:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
