import argparse
import sys
from pathlib import Path

import klayout.db as kdb


def merge(def_path, lefs, gds_files, layer_map, out):
    """The routed DEF with every cell's drawn GDS in place of its LEF abstract."""
    for path in [def_path, *lefs, *gds_files, layer_map]:
        if not Path(path).is_file():
            raise SystemExit(f"merge: {path} is missing")

    cells = []
    for path in gds_files:
        layout = kdb.Layout()
        layout.read(str(path))
        cells.append(layout)

    config = kdb.LEFDEFReaderConfiguration()
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    # macros come from the drawn layouts given here, never from their LEF abstracts
    config.macro_resolution_mode = 2
    config.macro_layouts = cells

    options = kdb.LoadLayoutOptions()
    options.lefdef_config = config
    layout = kdb.Layout()
    layout.read(str(def_path), options)

    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"merge: {def_path} gave {len(tops)} top cells")
    missing = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell() or
               (cell is not tops[0] and cell.bbox().empty())]
    if missing:
        raise SystemExit(f"merge: no drawn layout for {', '.join(sorted(missing))}")
    layout.write(str(out))
    return tops[0].name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge a routed DEF with the cells' GDS.")
    parser.add_argument("def_path")
    parser.add_argument("out")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True)
    args = parser.parse_args(argv)
    top = merge(args.def_path, args.lef, args.gds, args.map, args.out)
    print(f"merge: {top} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
