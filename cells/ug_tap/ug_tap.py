from pathlib import Path

from ughvsync import template as templates
from ughvsync.build import generator_main
from ughvsync.draw import Canvas, nm
from ughvsync.rules import Rules

def column(low, high, size, space, enclosure, snap_down):
    """Cuts of one size in a column from low to high, centred, as many as fit."""
    room = high - low - 2*enclosure
    count = (room + space)//(size + space)
    if count < 1:
        raise SystemExit(f"ug_tap: no {size} nm cut fits between {low} and {high} nm")
    start = snap_down(low + (high - low - count*size - (count - 1)*space)//2)
    return [start + index*(size + space) for index in range(count)]


def geometry(template, rules):
    """Every edge of the tap in nm, from the template and the kit's rules."""
    grid = nm(template["row"]["grid_um"])

    def snap_up(value):
        return -(-value//grid)*grid

    def snap_down(value):
        return value//grid*grid

    height = nm(templates.height_um(template))
    width = nm(template["tap"]["width_um"])
    rail = nm(template["rail"]["width_in_cell_um"])
    edge = nm(template["wells"]["nwell_edge_um"])
    pillar = nm(template["pillar"]["width_um"])
    centre = nm(template["tap"]["tie_offset_um"])
    cont, cont_space, cont_in_activ = nm(rules["Cnt.a"]), nm(rules["Cnt.b"]), nm(rules["Cnt.c"])
    via, via_space, via_end = nm(rules["V1.a"]), nm(rules["V1.b"]), nm(rules["V1.c1"])

    # tie Activ as narrow as one contact allows, so implants of the neighbours stay clear
    half_tie = snap_up(cont + 2*cont_in_activ)//2
    x = (centre - half_tie, centre + half_tie)

    # NWell tie: NW.e1 inside the NWell edge, M1.b below the VDD rail
    nwell_tie = (snap_up(edge + nm(rules["NW.e1"])), snap_down(height - rail - nm(rules["M1.b"])))

    # substrate tie: NW.d1 below the NWell, its pSD half of pSD.b inside the cell edge
    psd_bottom = snap_up(nm(rules["pSD.b"])//2)
    substrate_tie = (psd_bottom + nm(rules["pSD.c1"]), snap_down(edge - nm(rules["NW.d1"])))

    # pSD band from pSD.d1 above the NWell tie to the VDD edge. The flexcell cells' pSD crosses that edge,
    # and without the band two taps diagonally adjacent in flipped rows leave a pSD neck below pSD.a.
    psd_band = (0, snap_up(nwell_tie[1] + nm(rules["pSD.d1"])), width, height)

    # pillar M2.b / 2 short of each row edge, so taps stacked in a column keep M2.b between their pillars
    pillar_end = snap_up(nm(rules["M2.b"])//2)

    # Via1 cuts across the pillar, one row, centred on the NWell tie
    cuts = template["pillar"]["cuts_per_via"]["Via1"]
    across = column(centre - pillar//2, centre + pillar//2, via, via_space, via_end, snap_down)[:cuts]
    middle = (nwell_tie[0] + nwell_tie[1])//2
    via_row = snap_down(middle - via//2)

    return {
        "height": height, "width": width, "rail": rail, "edge": edge,
        "nwell_overhang": nm(template["wells"]["nwell_overhang_um"]),
        "oxide_overhang": nm(template["wells"]["thickgateox_overhang_um"]),
        "pillar": (centre - pillar//2, centre + pillar//2), "pillar_end": pillar_end, "centre": centre, "x": x,
        "nwell_tie": nwell_tie, "substrate_tie": substrate_tie,
        "psd": (x[0] - nm(rules["pSD.c1"]), psd_bottom, x[1] + nm(rules["pSD.c1"]), substrate_tie[1] + nm(rules["pSD.c1"])),
        "psd_band": psd_band,
        "nwell_conts": column(*nwell_tie, cont, cont_space, cont_in_activ, snap_down),
        "substrate_conts": column(*substrate_tie, cont, cont_space, cont_in_activ, snap_down),
        "cont": cont, "via": via, "vias": [(left, via_row) for left in across],
    }


def build(template, out_dir, rules=None):
    shape = geometry(template, rules or Rules())
    canvas = Canvas("ug_tap")
    um = 0.001

    def draw(layer, left, bottom, right, top):
        canvas.draw(layer, left*um, bottom*um, right*um, top*um)

    height, width, rail = shape["height"], shape["width"], shape["rail"]
    left, right = shape["x"]
    cont = shape["cont"]
    cont_left = shape["centre"] - cont//2

    # rails
    for layer in ("Metal1", "Metal1.pin"):
        draw(layer, 0, 0, width, rail)
        draw(layer, 0, height - rail, width, height)
    canvas.label("Metal1.pin", "VSS", width*um/2, rail*um/2)
    canvas.label("Metal1.pin", "VDD", width*um/2, (height - rail/2)*um)

    # wells and oxide
    well, oxide = shape["nwell_overhang"], shape["oxide_overhang"]
    draw("NWell", -well, shape["edge"], width + well, height + well)
    draw("ThickGateOx", -oxide, -oxide, width + oxide, height + oxide)
    draw("pSD", *shape["psd_band"])

    # NWell tie up to the VNW pillar
    bottom, top = shape["nwell_tie"]
    draw("Activ", left, bottom, right, top)
    for y in shape["nwell_conts"]:
        draw("Cont", cont_left, y, cont_left + cont, y + cont)
    draw("Metal1", *shape["pillar"][:1], bottom, *shape["pillar"][1:], top)
    for x, y in shape["vias"]:
        draw("Via1", x, y, x + shape["via"], y + shape["via"])
    for layer in ("Metal2", "Metal2.pin"):
        draw(layer, shape["pillar"][0], shape["pillar_end"], shape["pillar"][1], height - shape["pillar_end"])
    canvas.label("Metal2.pin", "VNW", shape["centre"]*um, height*um/2)

    # substrate tie down to the VSS rail
    bottom, top = shape["substrate_tie"]
    draw("Activ", left, bottom, right, top)
    draw("pSD", *shape["psd"])
    for y in shape["substrate_conts"]:
        draw("Cont", cont_left, y, cont_left + cont, y + cont)
    draw("Metal1", left, 0, right, top)

    return canvas.write(Path(out_dir) / "ug_tap.gds")


if __name__ == "__main__":
    generator_main(build, "ug_tap")
