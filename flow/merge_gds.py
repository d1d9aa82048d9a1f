import argparse
import sys
from pathlib import Path

import klayout.db as db


def merge(def_file, tech_lef, lefs, cell_gds, map_file, out):
    # KLayout merges cells of one name when it reads a second file, so each file is read alone first
    cells, owner = db.Layout(), {}
    for path in cell_gds:
        alone = db.Layout()
        alone.read(str(path))
        for cell in alone.each_cell():
            if cell.name in owner:
                raise SystemExit(f"merge_gds: cell {cell.name} is in both {owner[cell.name]} and {path}")
            owner[cell.name] = path
        cells.read(str(path))

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_file)
    config.lef_files = [str(Path(path).resolve()) for path in [tech_lef, *lefs]]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2       # every macro is taken from its GDS, never drawn from LEF
    config.macro_layouts = [cells]
    config.produce_labels = True
    config.dbu = 0.001

    layout = db.Layout()
    layout.read(str(def_file), options)

    # Every placed macro must have resolved to a drawn cell
    top = layout.top_cell()
    empty = sorted({layout.cell(inst.cell_index).name for inst in top.each_inst()
                    if layout.cell(inst.cell_index).is_empty()})
    if empty:
        raise SystemExit(f"merge_gds: no drawn layout for {' '.join(empty)}")
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    layout.write(str(out), save)
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="merge_gds.py", description="GDS of the routed block, with every cell's own GDS in place of its LEF view")
    parser.add_argument("def_file")
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", default=str(Path(__file__).with_name("sg13g2_block.map")))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    name = merge(args.def_file, args.tech_lef, args.lef, args.gds, args.map, args.out)
    print(f"merge_gds: {name} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
