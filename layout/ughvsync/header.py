import math
import tomllib
from pathlib import Path

import klayout.db as kdb

from . import template as templates
from .draw import Canvas, add_pin_landings, nm

CHOICE = Path("studies") / "header_sizing" / "choice.toml"

# SLEEP buffer devices, in nm
BUFFER_LENGTH = 450
BUFFER_NMOS_WIDTH = 800
BUFFER_PMOS_WIDTH = 450


def load_choice(path=CHOICE):
    """Finger L and W in nm from the header sizing study."""
    try:
        with Path(path).open("rb") as handle:
            choice = tomllib.load(handle)
        return nm(choice["l_um"]), nm(choice["w_um"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: no finger l_um and w_um ({error})") from None


def contact_column(low, high, rules, grid):
    """Bottom edges of the contacts that fit between low and high, centred, in nm."""
    size, space = nm(rules["Cnt.a"]), nm(rules["Cnt.b"])
    count = (high - low + space)//(size + space)
    if count < 1:
        raise SystemExit(f"no contact fits between {low} and {high} nm")
    used = count*size + (count - 1)*space
    start = low + (high - low - used)//2//grid*grid
    return [start + index*(size + space) for index in range(count)]


class Header:
    """Edges of a one-row sleep header in nm: SLEEP buffer, finger array with the pillar, NWell tie."""

    def __init__(self, fingers, template, rules, length, width):
        if fingers < 2 or fingers % 4:
            raise SystemExit(f"{fingers} fingers: the pillar needs a source column in the middle of the array")
        self.fingers, self.length, self.width = fingers, length, width
        self.rules, self.template = rules, template
        r = {name: nm(rules[name]) for name in (
            "Act.b", "Cnt.a", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Gat.b", "Gat.c", "Gat.d", "M1.a", "M1.b",
            "M1.c1", "M1.e", "M2.b", "NW.c1", "NW.d1", "NW.e1", "pSD.c", "pSD.d1", "pSD.i1", "V1.a", "V1.b",
            "V1.c1")}
        r["M1.d"] = round(rules["M1.d"]*1e6)
        self.r = r
        self.grid = nm(template["row"]["grid_um"])
        self.height = nm(templates.height_um(template))
        self.rail = nm(template["rail"]["width_in_cell_um"])
        self.edge = nm(template["wells"]["nwell_edge_um"])
        self.site = nm(template["site"]["width_um"])
        self.pillar_width = nm(template["pillar"]["width_um"])
        self.cuts = template["pillar"]["cuts_per_via"]["Via1"]
        self._rows()
        self._columns()

    def snap_up(self, value):
        return -(-value//self.grid)*self.grid

    def _rows(self):
        r, height = self.r, self.height
        self.p_bottom = self.edge + r["NW.c1"]
        self.p_top = self.p_bottom + self.width
        if self.p_top + r["Gat.c"] > height - r["Gat.b"]//2:
            raise SystemExit(f"a {self.width} nm finger puts its gate end past Gat.b / 2 from the row edge")
        # source metal stays M1.b below the VDDV rail
        self.metal_top = height - self.rail - r["M1.b"]
        self.n_top = self.edge - r["NW.d1"]
        self.n_bottom = self.n_top - BUFFER_NMOS_WIDTH
        if self.n_bottom + r["Cnt.c"] - r["M1.c1"] < self.rail + r["M1.b"]:
            raise SystemExit("the buffer NMOS drain metal comes closer than M1.b to the VSS rail")
        self.bp_top = self.p_bottom + BUFFER_PMOS_WIDTH

        # contacts of each kind of column
        grid = self.grid
        self.n_contacts = contact_column(self.n_bottom + r["Cnt.c"], self.n_top - r["Cnt.c"], self.rules, grid)
        self.bp_contacts = contact_column(self.p_bottom + r["Cnt.c"], self.bp_top - r["Cnt.c"], self.rules, grid)
        self.drain_contacts = contact_column(self.p_bottom + r["Cnt.c"], self.p_top - r["Cnt.c"], self.rules, grid)
        self.source_contacts = contact_column(self.p_bottom + r["Cnt.c"], self.metal_top - r["M1.c1"],
                                              self.rules, grid)

        # VDD wire from the buffer's PMOS source to the array, M1.e under the rail for its long run
        top = height - self.rail - r["M1.e"]
        self.channel = (top - r["M1.a"], top)
        if self.bp_contacts[-1] + r["Cnt.a"] + r["M1.c1"] + r["M1.b"] > self.channel[0]:
            raise SystemExit("the buffer PMOS drain metal reaches the VDD wire under the rail")

        # source bus under the fingers, M1.b below the drain metal, tall enough for the pillar's Via1 cuts
        drain_metal_bottom = self.drain_contacts[0] - r["M1.c1"]
        self.bus = (drain_metal_bottom - r["M1.b"] - 2*r["M1.a"] - r["M1.c1"], drain_metal_bottom - r["M1.b"])
        if self.bus[1] - self.bus[0] < r["V1.a"] + 2*r["V1.c1"]:
            raise SystemExit("the source bus cannot hold a Via1 cut")

        # poly bus joining the gates, Gat.d below the Activ, its contact Cnt.e below the Activ
        contact_top = self.p_bottom - r["Cnt.e"]
        self.gate_contact = (contact_top - r["Cnt.a"], contact_top)
        self.poly_bus = (self.gate_contact[0] - r["Cnt.d"], min(contact_top + r["Cnt.d"], self.p_bottom - r["Gat.d"]))

        # n1 wire from the first inverter's drain to the second gate, M1.b clear of the SLEEP landing
        self.n1 = (self.gate_contact[0], self.gate_contact[1])

    def _columns(self):
        r = self.r
        contact, gap = r["Cnt.a"], r["Cnt.f"]
        x = self.snap_up(max(r["Act.b"]//2, r["pSD.c"]))

        # buffer: D1 G1 S G2 D2, sources in the middle
        self.buffer_activ = (x, None)
        self.d1 = x + r["Cnt.c"]
        self.g1 = self.d1 + contact + gap
        self.sb = self.g1 + BUFFER_LENGTH + gap
        self.g2 = self.sb + contact + gap
        self.d2 = self.g2 + BUFFER_LENGTH + gap
        self.buffer_activ = (x, self.d2 + contact + r["Cnt.c"])

        # array: source, then gate and contact column per finger
        x = self.buffer_activ[1] + r["Act.b"]
        self.array_activ = [x, None]
        self.array_columns = [x + r["Cnt.c"]]
        self.gates = []
        for _ in range(self.fingers):
            gate = self.array_columns[-1] + contact + gap
            self.gates.append(gate)
            self.array_columns.append(gate + self.length + gap)
        self.array_activ[1] = self.array_columns[-1] + contact + r["Cnt.c"]
        self.sources = self.array_columns[0::2]
        self.drains = self.array_columns[1::2]
        self.middle = self.array_columns[self.fingers//2] + contact//2

        # gate contact of the poly bus, Gat.b right of G2 and Cnt.e left of the array
        self.poly_left = self.g2 + BUFFER_LENGTH + r["Gat.b"]
        self.gate_contact_x = self.poly_left + r["Cnt.d"]
        if self.gate_contact_x + contact + r["Cnt.e"] > self.array_activ[0]:
            raise SystemExit("the gate contact of the poly bus comes closer than Cnt.e to the array")

        # NWell tie past the array's pSD
        self.tie_activ = (self.array_activ[1] + r["pSD.c"] + r["pSD.d1"], None)
        self.tie_activ = (self.tie_activ[0], self.tie_activ[0] + contact + 2*r["Cnt.c"])
        self.tie_column = self.tie_activ[0] + r["Cnt.c"]

        # every cell of the library is a whole even number of sites
        self.sites = 2*math.ceil((self.tie_activ[1] + r["Act.b"]//2)/(2*self.site))
        self.cell_width = self.sites*self.site

    def pillar(self):
        half = self.pillar_width//2
        return (self.middle - half, self.middle + half)

    def pillar_cuts(self):
        """Lower left corners of the Via1 cuts in the source bus under the pillar."""
        cut, space = self.r["V1.a"], self.r["V1.b"]
        row = self.cuts*cut + (self.cuts - 1)*space
        left = self.middle - row//2
        bottom = (self.bus[0] + self.bus[1])//2 - cut//2
        return [(left + index*(cut + space), bottom) for index in range(self.cuts)]


def draw(name, header, canvas):
    h, r = header, header.r
    height, width, rail, contact = h.height, h.cell_width, h.rail, r["Cnt.a"]
    um = 0.001

    def box(layer, left, bottom, right, top):
        canvas.draw(layer, left*um, bottom*um, right*um, top*um)

    def contacts(x, ys):
        for y in ys:
            box("Cont", x, y, x + contact, y + contact)

    def column(x, bottom, top, layer="Metal1"):
        box(layer, x, bottom, x + contact, top)

    # rails
    for layer in ("Metal1", "Metal1.pin"):
        box(layer, 0, 0, width, rail)
        box(layer, 0, height - rail, width, height)
    canvas.label("Metal1.pin", "VSS", width*um/2, rail*um/2)
    canvas.label("Metal1.pin", "VDDV", width*um/2, (height - rail/2)*um)

    # wells, oxide and implant
    well = nm(h.template["wells"]["nwell_overhang_um"])
    oxide = nm(h.template["wells"]["thickgateox_overhang_um"])
    box("NWell", -well, h.edge, width + well, height + well)
    box("ThickGateOx", -oxide, -oxide, width + oxide, height + oxide)
    tie_top = h.source_contacts[-1] + contact + r["Cnt.c"]
    # pSD.i1 takes the implant past the row edge over the finger ends, as flexcell's PMOS do
    psd_top = max(height, h.p_top + r["pSD.i1"])
    box("pSD", 0, h.p_bottom - r["pSD.i1"], h.array_activ[1] + r["pSD.c"], psd_top)
    box("pSD", 0, tie_top + r["pSD.d1"], width, psd_top)

    # SLEEP buffer
    left, right = h.buffer_activ
    box("Activ", left, h.n_bottom, right, h.n_top)
    box("Activ", left, h.p_bottom, right, h.bp_top)
    for gate in (h.g1, h.g2):
        box("GatPoly", gate, h.n_bottom - r["Gat.c"], gate + BUFFER_LENGTH, h.bp_top + r["Gat.c"])
    drain_bottom = h.n_contacts[0] - r["M1.c1"]
    drain_top = h.bp_contacts[-1] + contact + r["M1.c1"]
    for x in (h.d1, h.sb, h.d2):
        contacts(x, h.n_contacts)
        contacts(x, h.bp_contacts)
    column(h.d1, drain_bottom, drain_top)
    column(h.sb, rail, h.n_contacts[-1] + contact + r["M1.c1"])
    column(h.sb, h.bp_contacts[0] - r["M1.c1"], h.metal_top)

    # SLEEP pin on G1, its landing centred on a Metal2 track
    pins = h.template["pins"]
    pitch, offset = nm(pins["track_pitch_um"]), nm(pins["track_offset_um"])
    landing_width, landing_height = (nm(value) for value in pins["via1_landing_um"])
    track = min((offset + k*pitch for k in range(width//pitch)),
                key=lambda x: abs(x - (h.g1 + BUFFER_LENGTH//2)))
    cut_x = min(max(track - contact//2, h.g1 + r["Cnt.d"]), h.g1 + BUFFER_LENGTH - r["Cnt.d"] - contact)
    cut_y = h.snap_up(h.n_top + r["Cnt.e"] + (landing_height - contact)//2)
    box("Cont", cut_x, cut_y, cut_x + contact, cut_y + contact)
    landing_bottom = cut_y - (landing_height - contact)//2
    # the pad is an island, so it grows upwards to M1.d
    pad_top = max(landing_bottom + landing_height, h.snap_up(landing_bottom + math.ceil(r["M1.d"]/landing_width)))
    for layer in ("Metal1", "Metal1.pin"):
        box(layer, track - landing_width//2, landing_bottom, track + landing_width//2, pad_top)
    canvas.label("Metal1.pin", "SLEEP", track*um, (landing_bottom + landing_height//2)*um)

    # sleep_n from D1 to G2
    g2_cut = h.g2 + (BUFFER_LENGTH - contact)//2
    box("Cont", g2_cut, h.n1[0], g2_cut + contact, h.n1[1])
    box("Metal1", h.d1, h.n1[0], g2_cut + contact + r["M1.c1"], h.n1[1])

    # SLEEPOUT: D2 column, and its stub to the poly bus contact
    for layer in ("Metal1", "Metal1.pin"):
        column(h.d2, drain_bottom, drain_top, layer)
    canvas.label("Metal1.pin", "SLEEPOUT", (h.d2 + contact//2)*um, ((h.n_contacts[0] + h.n_contacts[-1])//2 + contact//2)*um)
    x = h.gate_contact_x
    box("Cont", x, h.gate_contact[0], x + contact, h.gate_contact[1])
    box("Metal1", h.d2, h.gate_contact[0] - r["M1.c1"], x + contact, h.gate_contact[1] + r["M1.c1"])

    # fingers, their gates joined by the poly bus
    left, right = h.array_activ
    box("Activ", left, h.p_bottom, right, h.p_top)
    for gate in h.gates:
        box("GatPoly", gate, h.poly_bus[0], gate + h.length, h.p_top + r["Gat.c"])
    box("GatPoly", h.poly_left, h.poly_bus[0], h.gates[-1] + h.length, h.poly_bus[1])
    for x in h.drains:
        contacts(x, h.drain_contacts)
        column(x, h.drain_contacts[0] - r["M1.c1"], height - rail)
    for x in h.sources:
        contacts(x, h.source_contacts)
        column(x, h.bus[0], h.source_contacts[-1] + contact + r["M1.c1"])

    # source bus, the buffer's VDD wire and the NWell tie
    left, right = h.tie_activ
    box("Activ", left, h.source_contacts[0] - r["Cnt.c"], right, tie_top)
    contacts(h.tie_column, h.source_contacts)
    column(h.tie_column, h.bus[0], h.source_contacts[-1] + contact + r["M1.c1"])
    box("Metal1", h.sources[0], h.bus[0], h.tie_column + contact, h.bus[1])
    box("Metal1", h.sb, h.channel[0], h.sources[0] + contact, h.channel[1])

    # VDD pillar from the source bus to Metal2
    pillar = h.pillar()
    for x, y in h.pillar_cuts():
        box("Via1", x, y, x + r["V1.a"], y + r["V1.a"])
    # M2.b short of the row edges, so a tap pillar in the next row can sit across from it
    for layer in ("Metal2", "Metal2.pin"):
        box(layer, pillar[0], r["M2.b"], pillar[1], height - r["M2.b"])
    canvas.label("Metal2.pin", "VDD", h.middle*um, height*um/2)


def build_header(name, fingers, template, out_dir, rules, choice=CHOICE):
    length, width = load_choice(choice)
    header = Header(fingers, template, rules, length, width)
    canvas = Canvas(name)
    draw(name, header, canvas)
    add_pin_landings(canvas.layout, canvas.cell, template, rules, names={"SLEEPOUT"})
    return canvas.write(Path(out_dir) / f"{name}.gds")
