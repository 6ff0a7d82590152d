import re
from pathlib import Path

import pytest

from pgctl import antenna
from ughvsync import template as templates
from ughvsync.build import build_cell, library_cells
from ughvsync.draw import Canvas
from ughvsync.lef import POWER, subckt_ports, write_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
TEMPLATE = templates.load(ROOT / "template" / "template.toml")
CELLS = library_cells(ROOT / "signoff" / "ughvsync.toml")
ANTENNA = re.compile(r"    ANTENNA(?:GATE|DIFF)AREA|    ANTENNAMODEL|      ANTENNAGATEAREA")


@pytest.fixture(scope="module")
def lefs(tmp_path_factory):
    out = tmp_path_factory.mktemp("antenna")
    written = {}
    for cell in CELLS:
        gds = build_cell(cell, TEMPLATE, out / "gds", ROOT)
        written[cell] = out / f"{cell}.lef"
        write_lef(gds, written[cell], ROOT / "cells" / cell / f"{cell}.cdl", TEMPLATE)
    return written


def pin_block(text, name):
    return re.search(rf"  PIN {name}\n(.*?)  END {name}\n", text, re.DOTALL).group(1)


def areas(text, name):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of one pin, None where the pin has no statement."""
    block = pin_block(text, name)
    gate = re.search(r"ANTENNAGATEAREA ([\d.]+) LAYER", block)
    diffusion = re.search(r"ANTENNADIFFAREA ([\d.]+) LAYER", block)
    return (float(gate.group(1)) if gate else None, float(diffusion.group(1)) if diffusion else None)


def cdl_gate_areas(cdl, cell):
    """W times L in um2 summed over the transistors on each gate net of the hand netlist."""
    found, inside = {}, False
    for line in Path(cdl).read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
        elif words[:1] == [".ENDS"]:
            inside = False
        elif inside and words and words[0].upper().startswith("M"):
            values = dict(word.split("=") for word in words[6:])
            width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
            found[words[2]] = found.get(words[2], 0) + width*length*int(values.get("ng", "1"))
    return found


# hand values from the CDL
def test_inverter_input_gate_area(lefs):
    # MN and MP, each w=1.21u l=0.45u
    assert areas(lefs["ug_inv_1"].read_text(), "A")[0] == pytest.approx(2*1.21*0.45, abs=5e-5)


def test_flop_pins_gate_area(lefs):
    text = lefs["ug_dfrbp_1"].read_text()
    # D drives the input inverter only, MN_DIN and MP_DIN at w=0.76u l=0.45u
    assert areas(text, "D")[0] == pytest.approx(2*0.76*0.45, abs=5e-5)
    # Q drives the slave keeper and the Q_N inverter, all four at w=0.76u
    assert areas(text, "Q")[0] == pytest.approx(4*0.76*0.45, abs=5e-5)


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell not in ("ug_fill_1", "ug_fill_4", "ug_tap")])
def test_every_pin_matches_its_cdl(lefs, cell):
    text = lefs[cell].read_text()
    expected = cdl_gate_areas(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    for name, _ in subckt_ports(ROOT / "cells" / cell / f"{cell}.cdl", cell):
        if name in POWER:
            continue
        gate = areas(text, name)[0]
        if name in expected:
            assert gate == pytest.approx(expected[name], abs=5e-5), name
        else:
            assert gate is None, name


# hand value from the drawn Activ
def test_inverter_output_diffusion(lefs):
    # two drains, each 0.34 um from the gate edge at x 0.895 to the Activ edge at x 1.235, 1.21 um tall
    assert areas(lefs["ug_inv_1"].read_text(), "Y")[1] == pytest.approx(2*0.34*1.21, abs=5e-5)


def test_pins_without_gate_or_diffusion(lefs):
    for cell, name in (("ug_inv_1", "Y"), ("ug_dfrbp_1", "Q_N"), ("ug_buf_2", "X")):
        block = pin_block(lefs[cell].read_text(), name)
        assert "ANTENNAGATEAREA" not in block and "ANTENNAMODEL" not in block, (cell, name)
    for cell, name in (("ug_inv_1", "A"), ("ug_dfrbp_1", "D"), ("ug_hdr_x4", "SLEEP")):
        assert "ANTENNADIFFAREA" not in pin_block(lefs[cell].read_text(), name), (cell, name)


def test_tie_output_has_both(lefs):
    # L_HI also holds the gate of the NMOS that keeps the driver's gate at VSS
    gate, diffusion = areas(lefs["ug_tiehi"].read_text(), "L_HI")
    assert gate == pytest.approx(1.21*0.45, abs=5e-5)
    assert diffusion > 0


def test_power_pins_have_none(lefs):
    for cell, path in lefs.items():
        text = path.read_text()
        for name in POWER:
            if f"  PIN {name}\n" in text:
                assert not ANTENNA.search(pin_block(text, name)), (cell, name)


def statements(block):
    """The antenna lines of a pin with the numbers taken out, beside the lines around them."""
    lines = [line for line in block.splitlines() if not line.lstrip().startswith(("RECT", "NETEXPR", "SHAPE"))]
    return [re.sub(r"ANTENNA(GATE|DIFF)AREA [\d.]+ ", r"ANTENNA\1AREA # ", line) for line in lines]


def test_statements_in_the_kit_form(lefs):
    kit = (FIXTURES / "lef_antenna_kit_inv_1.lef").read_text()
    ours = lefs["ug_inv_1"].read_text()
    for name in ("A", "Y"):
        assert statements(pin_block(ours, name)) == statements(pin_block(kit, name)), name
    for value in re.findall(r"ANTENNA(?:GATE|DIFF)AREA (\S+) ", ours):
        assert re.fullmatch(r"\d+(\.\d{0,3}[1-9])?", value), value


# drawn cases
def transistor_cell(tmp_path, length=0.4, width=0.8, drawn_pin=True):
    """One NMOS: gate under A through a poly head and Cont, drain under Y, source tied to VSS."""
    height = templates.height_um(TEMPLATE)
    canvas = Canvas("ug_case")
    drain = 1.0 + length
    middle = 1.0 + width/2
    pins = [(0, 0, 2.4, 0.5), (0, height - 0.5, 2.4, height), (drain + 0.1, 1.0, drain + 0.3, 2.0),
            (0.2, 2.5, 0.6, 2.9)]
    for index, shape in enumerate(pins):
        canvas.draw("Metal1.pin", *shape)
        if drawn_pin or index != 3:
            canvas.draw("Metal1", *shape)
    canvas.draw("Metal1", 0.7, 0.4, 0.9, middle + 0.13)
    canvas.draw("Activ", 0.6, 1.0, drain + 0.4, 1.0 + width)
    canvas.draw("GatPoly", 1.0, 0.8, drain, 2.6)
    canvas.draw("GatPoly", 0.2, 2.5, drain, 2.9)
    for left in (0.32, 0.72, drain + 0.12):
        bottom = 2.62 if left == 0.32 else middle - 0.08
        canvas.draw("Cont", left, bottom, left + 0.16, bottom + 0.16)
    canvas.label("Metal1.pin", "VSS", 1.2, 0.25)
    canvas.label("Metal1.pin", "VDD", 1.2, height - 0.25)
    canvas.label("Metal1.pin", "Y", drain + 0.2, 1.5)
    canvas.label("Metal1.pin", "A", 0.4, 2.7)
    gds = canvas.write(tmp_path / "ug_case.gds")
    cdl = tmp_path / "ug_case.cdl"
    cdl.write_text(".SUBCKT ug_case A Y VDD VNW VSS\n*.PININFO A:I Y:O VDD:B VNW:B VSS:B\n.ENDS ug_case\n")
    lef = tmp_path / "ug_case.lef"
    write_lef(gds, lef, cdl, TEMPLATE)
    return lef.read_text()


def test_drawn_transistor(tmp_path):
    text = transistor_cell(tmp_path)
    # gate 0.4 by 0.8 um, drain Activ 0.4 um from the gate edge to the Activ edge, 0.8 um tall
    assert areas(text, "A") == (pytest.approx(0.32), None)
    assert areas(text, "Y") == (None, pytest.approx(0.32))


def test_smallest_gate_is_written(tmp_path):
    # 0.01 by 0.01 um, the smallest area the four decimals show
    assert areas(transistor_cell(tmp_path, 0.01, 0.01), "A")[0] == pytest.approx(0.0001)


def test_label_off_drawn_metal_fails(tmp_path):
    with pytest.raises(SystemExit, match="label A is on no drawn Metal1"):
        transistor_cell(tmp_path, drawn_pin=False)


# the kit's antenna deck
def test_deck_clean_report_passes():
    assert antenna.check(CASES / "lef_antenna_deck_clean.lyrdb", CASES / "lef_antenna_deck_counts.txt") == {}


def test_deck_violations_fail():
    with pytest.raises(SystemExit, match=r"Ant\.b_Metal1 1, Ant\.b_Metal2 1, .*Ant\.b_TopMetal2 1"):
        antenna.check(CASES / "lef_antenna_deck_violations.lyrdb", CASES / "lef_antenna_deck_counts.txt")


def test_deck_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="no antenna report"):
        antenna.check(tmp_path / "absent.lyrdb", CASES / "lef_antenna_deck_counts.txt")
    text = (CASES / "lef_antenna_deck_clean.lyrdb").read_text()
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(text[:len(text)//2])
    with pytest.raises(SystemExit, match="no antenna report"):
        antenna.check(cut, CASES / "lef_antenna_deck_counts.txt")
    short = tmp_path / "short.lyrdb"
    short.write_text(text.replace("<name>Ant.g</name>", "<name>Ant.x</name>"))
    with pytest.raises(SystemExit, match="rules missing: Ant.g"):
        antenna.check(short, CASES / "lef_antenna_deck_counts.txt")


def test_deck_item_of_unknown_rule_fails(tmp_path):
    text = (CASES / "lef_antenna_deck_violations.lyrdb").read_text()
    odd = tmp_path / "odd.lyrdb"
    odd.write_text(text.replace("<category>'Ant.b_Metal1'</category>", "<category>'Ant.z'</category>"))
    with pytest.raises(SystemExit, match="unknown rule 'Ant.z'"):
        antenna.violations(odd)


def test_deck_log_gate_counts(tmp_path):
    text = (CASES / "lef_antenna_deck_counts.txt").read_text()
    log = tmp_path / "deck.log"
    # one GatPoly polygon is just past none
    log.write_text(re.sub(r"gatpoly_drw has \d+ polygons", "gatpoly_drw has 1 polygons", text))
    assert antenna.check(CASES / "lef_antenna_deck_clean.lyrdb", log) == {}
    log.write_text(re.sub(r"gatpoly_drw has \d+ polygons", "gatpoly_drw has 0 polygons", text))
    with pytest.raises(SystemExit, match="no gatpoly_drw polygons"):
        antenna.check(CASES / "lef_antenna_deck_clean.lyrdb", log)
    log.write_text(re.sub(r".*activ_drw has.*\n", "", text))
    with pytest.raises(SystemExit, match="0 polygon counts of activ_drw"):
        antenna.check(CASES / "lef_antenna_deck_clean.lyrdb", log)
    with pytest.raises(SystemExit, match="no antenna log"):
        antenna.check(CASES / "lef_antenna_deck_clean.lyrdb", tmp_path / "absent.log")
