import json
import math
import os
from pathlib import Path

from ughvsync import template as templates
from ughvsync.rules import Rules

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "template" / "template.toml"
PCELL_TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# two single-gate inverters, each 0.45 + 2 x (Cnt.f + Cnt.a + Cnt.c) + Act.b = 1.34 um, in 3 sites
BUFFER_SITES = 6
FINGERS = {"ug_hdr_x4": 4, "ug_hdr_x16": 16}
SWEEP_WIDTHS_UM = (0.45, 0.60, 0.75, 0.90, 1.00)


def nm(value):
    return round(value*1000)


def um(value):
    return value/1000


def pcell_minimum_width(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SystemExit("PDK_ROOT is not set, so the kit's pcell limits cannot be read")
        path = Path(root) / PCELL_TECH
    try:
        text = json.loads(Path(path).read_text())["techParams"]["pmosHV_minW"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: cannot read pmosHV_minW ({error})") from None
    if not isinstance(text, str) or not text.endswith("u"):
        raise SystemExit(f"{path}: pmosHV_minW is {text!r}, expected a value in u")
    return float(text[:-1])


class HeaderRow:
    """Finger array, pillar and SLEEP buffer of a one-row header, in um."""

    def __init__(self, template=None, rules=None, minimum_width=None):
        self.template = templates.load(TEMPLATE) if template is None else template
        self.rules = Rules() if rules is None else rules
        self.minimum_width = pcell_minimum_width() if minimum_width is None else minimum_width
        self.site = self.template["site"]["width_um"]
        self.height = self.template["site"]["height_um"]
        self.grid = self.template["row"]["grid_um"]
        self.nwell_edge = self.template["wells"]["nwell_edge_um"]
        self.rail = self.template["rail"]["width_in_cell_um"]
        self.pillar = self.template["pillar"]["width_um"]

    def rule(self, name):
        return self.rules[name]

    def minimum_length(self):
        return self.rule("Gat.a4")

    def activ_bottom(self):
        return um(nm(self.nwell_edge) + nm(self.rule("NW.c1")))

    def activ_top(self):
        # the gate end cap sets the top rather than Act.b, because poly must end Gat.b / 2 short of the row edge
        by_poly = nm(self.height) - nm(self.rule("Gat.b"))//2 - nm(self.rule("Gat.c"))
        by_activ = nm(self.height) - nm(self.rule("Act.b"))//2
        return um(min(by_poly, by_activ))

    def maximum_width(self):
        span = nm(self.activ_top()) - nm(self.activ_bottom())
        grid = nm(self.grid)
        return um(span//grid*grid)

    def sweep_widths(self):
        widest = self.maximum_width()
        if not self.minimum_width < SWEEP_WIDTHS_UM[0] or not SWEEP_WIDTHS_UM[-1] < widest:
            raise SystemExit(f"fixed widths {SWEEP_WIDTHS_UM} do not lie between the kit minimum "
                             f"{self.minimum_width} um and the row's widest finger {widest} um")
        return (self.minimum_width, *SWEEP_WIDTHS_UM, widest)

    def finger_pitch(self, length):
        contact_pitch = nm(length) + 2*nm(self.rule("Cnt.f")) + nm(self.rule("Cnt.a"))
        metal_pitch = self.via1_landing() + nm(self.rule("M1.b"))
        return um(max(contact_pitch, metal_pitch))

    def via1_landing(self):
        return nm(self.template["pins"]["via1_landing_um"][0])

    def array_width(self, fingers, length):
        end = nm(self.rule("Cnt.a")) + 2*nm(self.rule("Cnt.c")) + nm(self.rule("Act.b"))
        return um(fingers*nm(self.finger_pitch(length)) + end)

    def pillar_width(self):
        return um(nm(self.pillar) + nm(self.rule("M1.b")))

    def sites(self, fingers, length):
        array = nm(self.array_width(fingers, length)) + nm(self.pillar_width())
        return math.ceil(array/nm(self.site)) + BUFFER_SITES

    def cell_width(self, fingers, length):
        return um(self.sites(fingers, length)*nm(self.site))

    def cell_area(self, fingers, length):
        return round(self.cell_width(fingers, length)*self.height, 6)

    def ion_per_area(self, fingers, length, ion_per_finger):
        """Ion of the cell over its area, in uA/um2."""
        if not ion_per_finger > 0:
            raise ValueError(f"Ion per finger {ion_per_finger!r} is not a positive current")
        return fingers*ion_per_finger*1e6/self.cell_area(fingers, length)

    def terms(self):
        r = self.rule
        return [
            ("row height", self.height, "template, 10 tracks"),
            ("site", self.site, "template"),
            ("NWell edge", self.nwell_edge, "template, the same as every row cell"),
            ("PMOS Activ bottom", self.activ_bottom(), f"NWell edge + NW.c1 ({r('NW.c1')})"),
            ("PMOS Activ top", self.activ_top(),
             f"row height - Gat.b / 2 ({r('Gat.b')}) - Gat.c ({r('Gat.c')})"),
            ("widest finger", self.maximum_width(), "Activ top - Activ bottom, on the grid"),
            ("narrowest finger", self.minimum_width, "pmosHV_minW of the kit's pcell"),
            ("finger pitch", f"L + {um(2*nm(r('Cnt.f')) + nm(r('Cnt.a')))}",
             f"L + 2 x Cnt.f ({r('Cnt.f')}) + Cnt.a ({r('Cnt.a')}), above the Metal1 pitch "
             f"(Via1 landing {um(self.via1_landing())} + M1.b {r('M1.b')})"),
            ("array ends", um(nm(r("Cnt.a")) + 2*nm(r("Cnt.c")) + nm(r("Act.b"))),
             f"Cnt.a + 2 x Cnt.c ({r('Cnt.c')}) + Act.b ({r('Act.b')}), half of Act.b at each end"),
            ("pillar", self.pillar_width(), f"pillar ({self.pillar}, template) + M1.b"),
            ("SLEEP buffer", um(BUFFER_SITES*nm(self.site)),
             f"{BUFFER_SITES} sites, two inverters of Gat.a3 ({r('Gat.a3')}) + 2 x (Cnt.f + Cnt.a + Cnt.c) "
             f"+ Act.b in 3 sites each"),
        ]
