import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from ughvsync import template as templates
from ughvsync.build import build_cell, library_cells
from ughvsync.draw import LAYERS
from ughvsync.lef import POWER, subckt_ports
from ughvsync.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = templates.load(ROOT / "template" / "template.toml")
SITE = TEMPLATE["site"]["width_um"]
HEIGHT = TEMPLATE["site"]["height_um"]
RAIL = TEMPLATE["rail"]["width_in_cell_um"]
NWELL_EDGE = TEMPLATE["wells"]["nwell_edge_um"]
TRACK_OFFSET = TEMPLATE["pins"]["track_offset_um"]
GRID = round(TEMPLATE["row"]["grid_um"]/0.001)
DBU = 0.001

_spec = importlib.util.spec_from_file_location("template_derive", ROOT / "template" / "derive.py")
derive = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(derive)


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    assert index is not None, f"no shapes on {name}"
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module", params=library_cells(ROOT / "signoff" / "ughvsync.toml"))
def cell(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param)
    return read(build_cell(request.param, TEMPLATE, out, ROOT))


def test_width_whole_sites(cell):
    layout, cell = cell
    metal1 = region(layout, cell, "Metal1").bbox()
    sites = metal1.width()*DBU/SITE
    assert abs(sites - round(sites)) < 1e-6
    assert round(metal1.height()*DBU, 3) == pytest.approx(HEIGHT)


def test_rails(cell):
    layout, cell = cell
    metal1 = region(layout, cell, "Metal1")
    width = metal1.bbox().width()
    bottom = metal1 & kdb.Region(kdb.Box(0, 0, width, round(RAIL/DBU)))
    top = metal1 & kdb.Region(kdb.Box(0, round((HEIGHT - RAIL)/DBU), width, round(HEIGHT/DBU)))
    for rail in (bottom, top):
        box = rail.bbox()
        assert box.width() == width
        assert box.height() == round(RAIL/DBU)


def test_nwell_edge(cell):
    layout, cell = cell
    assert region(layout, cell, "NWell").bbox().bottom*DBU == pytest.approx(NWELL_EDGE)


def signal_pin_columns(layout, cell):
    pins = region(layout, cell, "Metal1.pin")
    index = layout.find_layer(*LAYERS["Metal1.pin"])
    columns = {}
    for shape in cell.shapes(index).each():
        if shape.is_text() and shape.text_string not in POWER:
            point = kdb.Region(kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
            columns[shape.text_string] = pins.interacting(point)
    return columns


def test_signal_pins_on_metal2_tracks(cell):
    layout, cell = cell
    landing = TEMPLATE["pins"]["via1_landing_um"]
    columns = signal_pin_columns(layout, cell)
    ports = subckt_ports(ROOT / "cells" / cell.name / f"{cell.name}.cdl", cell.name)
    assert sorted(columns) == sorted(name for name, direction in ports if direction != "INOUT")
    missing = []
    for name, pin in columns.items():
        # a Via1 landing centred on some Metal2 track must fit inside the pin's metal
        right = pin.bbox().right*DBU
        tracks = [TRACK_OFFSET + index*SITE for index in range(int(right/SITE) + 1)]
        fits = False
        for x in tracks:
            for y in range(pin.bbox().bottom, pin.bbox().top, GRID):
                land = kdb.Box(round((x - landing[0]/2)/DBU), y, round((x + landing[0]/2)/DBU), y + round(landing[1]/DBU))
                if (kdb.Region(land) - pin).is_empty():
                    fits = True
                    break
            if fits:
                break
        if not fits:
            missing.append(name)
    assert not missing, f"pins with no Via1 landing on a Metal2 track: {missing}"


def test_labels_inside_their_pins(cell):
    # a label on a shape's edge may be read on the abutting cell's shape, so it must sit a grid step inside
    layout, cell = cell
    for layer in ("Metal1.pin", "Metal2.pin"):
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        pins = kdb.Region(cell.shapes(index)).merged()
        for shape in cell.shapes(index).each():
            if shape.is_text():
                around = kdb.Box(shape.text_pos, shape.text_pos).enlarged(GRID, GRID)
                assert (kdb.Region(around) - pins).is_empty(), f"{shape.text_string} on {layer} at {shape.text_pos}"


# tap geometry at the chosen row and at 13 tracks

@pytest.fixture(scope="module", params=[TEMPLATE["row"]["tracks"], 13])
def tap(request, tmp_path_factory):
    kit = (derive.kit_path(derive.RULES), derive.kit_path(derive.TECH_LEF))
    template = derive.derive_at(*kit, request.param, False)
    layout, cell = read(build_cell("ug_tap", template, tmp_path_factory.mktemp("tap"), ROOT))
    return template, layout, cell


def ties(layout, cell):
    activ = region(layout, cell, "Activ")
    nwell = region(layout, cell, "NWell")
    return (activ & nwell).bbox(), (activ - nwell).bbox()


def test_tap_ties_against_rules(tap):
    template, layout, cell = tap
    rules = Rules()
    height = templates.height_um(template)
    rail = template["rail"]["width_in_cell_um"]
    edge = template["wells"]["nwell_edge_um"]
    nwell_tie, substrate_tie = ties(layout, cell)

    # NWell tie: NW.e1 inside the well, M1.b below the VDD rail
    assert nwell_tie.bottom*DBU - edge >= rules["NW.e1"] - 1e-9
    metal1 = region(layout, cell, "Metal1")
    tie_metal = metal1.interacting(kdb.Region(nwell_tie)).bbox()
    assert (height - rail) - tie_metal.top*DBU >= rules["M1.b"] - 1e-9

    # substrate tie: NW.d1 from the well, pSD.c1 enclosure, its Metal1 on the VSS rail
    assert edge - substrate_tie.top*DBU >= rules["NW.d1"] - 1e-9
    psd = region(layout, cell, "pSD").interacting(kdb.Region(substrate_tie)).bbox()
    enclosure = round(rules["pSD.c1"]/DBU)
    assert (psd & substrate_tie.enlarged(enclosure, enclosure)) == substrate_tie.enlarged(enclosure, enclosure)
    assert metal1.interacting(kdb.Region(substrate_tie)).bbox().bottom == 0


def test_tap_psd_encloses_every_substrate_tie(tap):
    _, layout, cell = tap
    rules = Rules()
    enclosure = round(rules["pSD.c1"]/DBU)
    psd = region(layout, cell, "pSD")
    substrate_ties = region(layout, cell, "Activ") - region(layout, cell, "NWell")
    assert substrate_ties.count() >= 1
    for tie in substrate_ties.each():
        assert (kdb.Region(tie.bbox().enlarged(enclosure, enclosure)) - psd).is_empty()


def test_tap_pillar(tap):
    template, layout, cell = tap
    pillar = region(layout, cell, "Metal2").bbox()
    assert pillar.width()*DBU == pytest.approx(template["pillar"]["width_um"])
    # M2.b / 2 short of each row edge, so pillars of taps stacked in a column keep M2.b apart
    end = Rules()["M2.b"]/2
    assert pillar.bottom*DBU == pytest.approx(end)
    assert pillar.top*DBU == pytest.approx(templates.height_um(template) - end)
    nwell_tie, _ = ties(layout, cell)
    conts = region(layout, cell, "Cont") & kdb.Region(nwell_tie)
    vias = region(layout, cell, "Via1")
    assert conts.count() >= 1
    assert vias.count() == template["pillar"]["cuts_per_via"]["Via1"]
    assert (vias - kdb.Region(pillar)).is_empty()
