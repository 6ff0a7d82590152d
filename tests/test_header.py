import copy
import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ughvsync import template as templates
from ughvsync.draw import LAYERS
from ughvsync.header import Header, build_header, load_choice
from ughvsync.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = templates.load(ROOT / "template" / "template.toml")
CHOICE = ROOT / "studies" / "header_sizing" / "choice.toml"
CDL = ROOT / "cells" / "ug_hdr_x4" / "ug_hdr_x4.cdl"
DBU = 0.001
HEADERS = {4: "ug_hdr_x4", 16: "ug_hdr_x16"}


@pytest.fixture(scope="module", params=sorted(HEADERS), ids=lambda count: HEADERS[count])
def drawn(request, tmp_path_factory):
    count = request.param
    gds = build_header(HEADERS[count], count, TEMPLATE, tmp_path_factory.mktemp("header"), Rules(), CHOICE)
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    layers = {name: kdb.Region(cell.shapes(layout.find_layer(*number))).merged()
              for name, number in LAYERS.items() if layout.find_layer(*number) is not None}
    return count, layers, cell.bbox()


@pytest.fixture
def header(drawn):
    return drawn[1]


def fingers(cdl):
    sizes = []
    for line in cdl.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("MP_H"):
            assert words[1:5] == ["VDDV", "SLEEPOUT", "VDD", "VDD"], line
            values = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            sizes.append((round(float(values["w"])*1000), round(float(values["l"])*1000)))
    return sizes


@pytest.mark.parametrize("count", sorted(HEADERS))
def test_cdl_fingers_follow_the_study(count):
    length, width = load_choice(CHOICE)
    cdl = ROOT / "cells" / HEADERS[count] / f"{HEADERS[count]}.cdl"
    assert fingers(cdl) == [(width, length)]*count


def test_drawn_gates_follow_the_study(drawn):
    count, header, _ = drawn
    length, width = load_choice(CHOICE)
    gates = header["GatPoly"] & header["Activ"] & (header["pSD"] & header["NWell"])
    sizes = sorted((box.height(), box.width()) for box in (gate.bbox() for gate in gates.each()))
    buffer_gates = [size for size in sizes if size != (width, length)]
    assert sizes.count((width, length)) == count
    assert len(buffer_gates) == 2


def test_width_is_an_even_count_of_sites(drawn):
    count, header, _ = drawn
    site = round(TEMPLATE["site"]["width_um"]/DBU)
    width = header["Metal1.pin"].bbox().width()
    assert width % (2*site) == 0
    # the x4 needs 14 sites as drawn, and the x16's array 33, which rounds up to 34
    assert width//site == {4: 14, 16: 34}[count]


def test_pillar_over_the_middle_source_column(drawn):
    count, header, _ = drawn
    pillar = header["Metal2"].bbox()
    sources = header["Via1"].bbox()
    assert sources.center().x == pillar.center().x
    # half the finger columns stand on either side of the pillar
    gates = header["GatPoly"] & header["Activ"] & header["NWell"] & header["pSD"]
    fingers = [gate.bbox() for gate in gates.each() if gate.bbox().height() > 1000]
    assert len(fingers) == count
    assert sum(1 for gate in fingers if gate.center().x < pillar.center().x) == count//2


def test_pillar_width_and_cuts(header):
    pillar = header["Metal2"]
    assert pillar.count() == 1
    assert pillar.bbox().width()*DBU == pytest.approx(TEMPLATE["pillar"]["width_um"])
    cuts = header["Via1"] & pillar
    assert cuts.count() == TEMPLATE["pillar"]["cuts_per_via"]["Via1"]
    assert (header["Via1"] - pillar).is_empty()


def test_pillar_clear_of_the_row_edges(header):
    # a tap pillar in the next row reaches its own edge, so the header stops M2.b short of it
    space = round(Rules()["M2.b"]/DBU)
    box = header["Metal2"].bbox()
    height = round(templates.height_um(TEMPLATE)/DBU)
    assert box.bottom >= space and box.top <= height - space


def test_nwell_tie_inside_the_header(header):
    ties = (header["Activ"] & header["NWell"]) - header["pSD"]
    assert ties.count() == 1
    assert not (header["Cont"] & ties).is_empty()


def test_width_and_fingers_checked():
    rules = Rules()
    length, width = load_choice(CHOICE)
    with pytest.raises(SystemExit, match="middle of the array"):
        Header(6, TEMPLATE, rules, length, width)
    with pytest.raises(SystemExit, match="Gat.b / 2"):
        Header(4, TEMPLATE, rules, length, width + 5)
    assert Header(4, TEMPLATE, rules, length, width).width == width


def test_choice_missing_or_garbled(tmp_path):
    with pytest.raises(SystemExit, match="no finger l_um"):
        load_choice(tmp_path / "absent.toml")
    (tmp_path / "choice.toml").write_text("l_um = 0.4\n")
    with pytest.raises(SystemExit, match="no finger l_um"):
        load_choice(tmp_path / "choice.toml")
    (tmp_path / "choice.toml").write_text("l_um = = 0.4\n")
    with pytest.raises(SystemExit, match="no finger l_um"):
        load_choice(tmp_path / "choice.toml")


def pin_section(text, name):
    return text.split(f"  PIN {name}\n", 1)[1].split(f"  END {name}\n", 1)[0]


def test_lef_pillar_and_rails(tmp_path):
    from ughvsync.lef import write_lef

    gds = build_header("ug_hdr_x4", 4, TEMPLATE, tmp_path, Rules(), CHOICE)
    write_lef(gds, tmp_path / "ug_hdr_x4.lef", CDL, TEMPLATE)
    text = (tmp_path / "ug_hdr_x4.lef").read_text()
    vdd = pin_section(text, "VDD")
    assert "USE POWER" in vdd and "LAYER Metal2" in vdd
    assert "ABUTMENT" not in vdd and "Metal1" not in vdd
    for rail in ("VDDV", "VSS"):
        section = pin_section(text, rail)
        assert "SHAPE ABUTMENT" in section and "LAYER Metal1" in section and "Metal2" not in section


def sleep_pad(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    pins = cell.shapes(layout.find_layer(*LAYERS["Metal1.pin"]))
    [label] = [shape.text_pos for shape in pins.each() if shape.is_text() and shape.text_string == "SLEEP"]
    [pad] = [shape.box for shape in pins.each() if shape.is_box() and shape.box.contains(label)]
    return pad


@pytest.mark.parametrize("height", [0.29, 0.45])
def test_sleep_pad_holds_its_landing_and_meets_m1d(tmp_path, height):
    # at 0.29 um the pad grows to M1.d; at 0.45 um the landing alone is larger than M1.d needs
    template = copy.deepcopy(TEMPLATE)
    template["pins"]["via1_landing_um"] = [0.21, height]
    rules = Rules()
    pad = sleep_pad(build_header("ug_hdr_x4", 4, template, tmp_path, rules, CHOICE))
    assert pad.width() == 210
    needed = max(round(height*1000), math.ceil(rules["M1.d"]/0.21*1000/5)*5)
    assert pad.height() == needed
    assert pad.area()*DBU*DBU >= rules["M1.d"] - 1e-9
