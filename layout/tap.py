import argparse
import tomllib
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}


def _um(value):
    return round(value*1000)


def _box(left, bottom, right, top):
    return kdb.Box(_um(left), _um(bottom), _um(right), _um(top))


def build(template, out):
    width = template["tap"]["width_um"]
    height = template["site"]["height_um"]
    rail = template["rail"]["width_in_cell_um"]
    edge = template["wells"]["nwell_edge_um"]
    well_overhang = template["wells"]["nwell_overhang_um"]
    oxide_overhang = template["wells"]["thickgateox_overhang_um"]
    pillar = template["pillar"]["width_um"]
    centre = template["tap"]["tie_offset_um"]

    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ug_tap")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def draw(name, *box):
        cell.shapes(layer[name]).insert(_box(*box))

    def label(name, text, x, y):
        cell.shapes(layer[name]).insert(kdb.Text(text, kdb.Trans(_um(x), _um(y))))

    # rails, half of each shared rail
    for name in ("Metal1", "Metal1.pin"):
        draw(name, 0, 0, width, rail)
        draw(name, 0, height - rail, width, height)
    label("Metal1.pin", "VSS", 0.5*width, 0.5*rail)
    label("Metal1.pin", "VDD", 0.5*width, height - 0.5*rail)

    # wells and oxide, as in every row cell
    draw("NWell", -well_overhang, edge, width + well_overhang, height + well_overhang)
    draw("ThickGateOx", -oxide_overhang, -oxide_overhang, width + oxide_overhang, height + oxide_overhang)

    # NWell tie to the VNW pillar
    tie = 0.2
    draw("Activ", centre - tie, 3.40, centre + tie, 4.20)
    for bottom in (3.52, 3.92):
        draw("Cont", centre - 0.08, bottom, centre + 0.08, bottom + 0.16)
    draw("Metal1", centre - tie, 3.45, centre + tie, 4.25)
    for bottom in (3.55, 3.96):
        draw("Via1", centre - 0.095, bottom, centre + 0.095, bottom + 0.19)
    for name in ("Metal2", "Metal2.pin"):
        draw(name, centre - 0.5*pillar, 0, centre + 0.5*pillar, height)
    label("Metal2.pin", "VNW", centre, 0.5*height)

    # substrate tie to the VSS rail
    draw("Activ", centre - tie, 0.80, centre + tie, 1.60)
    # pSD.c1 enclosure only, so pSD of abutted taps keeps pSD.b apart
    draw("pSD", centre - tie - 0.03, 0.77, centre + tie + 0.03, 1.63)
    for bottom in (0.92, 1.32):
        draw("Cont", centre - 0.08, bottom, centre + 0.08, bottom + 0.16)
    draw("Metal1", centre - tie, 0, centre + tie, 1.60)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--template", default=str(ROOT / "template" / "template.toml"))
    parser.add_argument("--out", default="build/gds/ug_tap.gds")
    args = parser.parse_args(argv)
    with open(args.template, "rb") as handle:
        template = tomllib.load(handle)
    print(build(template, Path(args.out)))


if __name__ == "__main__":
    main()
