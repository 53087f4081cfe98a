"""andor4 block GDS from the routed DEF and the cell GDS"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


def read_def(def_path, lefs, layer_map):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(p).resolve()) for p in lefs]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def merge(def_path, lefs, gds_files, layer_map, top, out):
    layout = read_def(def_path, lefs, layer_map)
    top_cell = layout.cell(top)
    if top_cell is None:
        raise SystemExit(f"merge_gds: no cell {top} in {def_path}")

    # Empty every cell that the LEF abstracts made, keeping the vias that the DEF itself defines
    masters = set()
    for cell in layout.each_cell():
        if cell.cell_index() != top_cell.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
            masters.add(cell.name)

    # Read the real layouts over the emptied masters
    for path in gds_files:
        layout.read(str(path))

    # Keep the block's own tree only
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(top_cell)
    empty = sorted(c.name for c in result.each_cell() if c.is_empty() and c.name in masters)
    if empty:
        raise SystemExit(f"merge_gds: no layout for {', '.join(empty)}")
    result.write(str(out))
    print(f"merge_gds: wrote {out} with {len(masters)} masters from {len(gds_files)} GDS files")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_gds")
    parser.add_argument("--def", dest="def_path", required=True, type=Path)
    parser.add_argument("--lef", action="append", required=True, type=Path)
    parser.add_argument("--gds", action="append", required=True, type=Path)
    parser.add_argument("--map", required=True, type=Path)
    parser.add_argument("--top", default="andor4")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    for path in [args.def_path, args.map] + args.lef + args.gds:
        if not path.is_file():
            raise SystemExit(f"merge_gds: missing {path}")
    merge(args.def_path, args.lef, args.gds, args.map, args.top, args.out)


if __name__ == "__main__":
    sys.exit(main())
