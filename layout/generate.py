import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canvas import Dff, make_canvas, make_library  # noqa: E402


def build(out_dir, tracks, rail_width, nwell_edge):
    from pdkmaster.io.klayout import export2db, merge
    from c4m.pdk.ihpsg13g2 import gds_layers

    canvas = make_canvas(tracks, rail_width, nwell_edge)
    lib, fab = make_library(canvas)
    fab.getcreate_cell(name="ug_dfrbp_1", cell_class=Dff, drive=1)
    for cell in lib.cells:
        cell.layout
    merge(lib)
    layout = export2db(lib, gds_layers=gds_layers, merge=False, add_pin_label=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in layout.each_cell():
        path = out_dir / f"{cell.name}.gds"
        cell.write(str(path))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--tracks", type=int, default=12)
    parser.add_argument("--rail", type=float, default=0.35)
    parser.add_argument("--nwell-edge", type=float, default=2.52)
    args = parser.parse_args(argv)
    for path in build(Path(args.out), args.tracks, args.rail, args.nwell_edge):
        print(path)


if __name__ == "__main__":
    main()
