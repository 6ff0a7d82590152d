import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ughvsync import template as templates
from ughvsync.draw import Canvas
from ughvsync.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = templates.load(ROOT / "template" / "template.toml")
CDL = """.SUBCKT ug_case A VDD VNW VSS
*.PININFO A:I VDD:B VNW:B VSS:B
.ENDS ug_case
"""


def case_cell(tmp_path, cdl=CDL):
    height = templates.height_um(TEMPLATE)
    canvas = Canvas("ug_case")
    for layer in ("Metal1", "Metal1.pin"):
        canvas.draw(layer, 0, 0, 1.92, 0.5)
        canvas.draw(layer, 0, height - 0.5, 1.92, height)
        canvas.draw(layer, 0.2, 1.0, 0.4, 3.0)
    canvas.label("Metal1.pin", "VSS", 0.96, 0.25)
    canvas.label("Metal1.pin", "VDD", 0.96, height - 0.25)
    canvas.label("Metal1.pin", "A", 0.3, 2.0)

    # an L of inner wiring, which OBS must follow and not cover with its bounding box
    canvas.cell.shapes(canvas.index["Metal1"]).insert(kdb.Polygon([
        kdb.Point(800, 1000), kdb.Point(1600, 1000), kdb.Point(1600, 1200),
        kdb.Point(1000, 1200), kdb.Point(1000, 3000), kdb.Point(800, 3000)]))
    gds = canvas.write(tmp_path / "ug_case.gds")
    (tmp_path / "ug_case.cdl").write_text(cdl)
    return gds, tmp_path / "ug_case.cdl"


def rects(text, section):
    body = text.split(section, 1)[1].split("END", 1)[0]
    return [tuple(round(float(value)*1000) for value in match)
            for match in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body)]


def test_obstruction_follows_the_wire(tmp_path):
    gds, cdl = case_cell(tmp_path)
    write_lef(gds, tmp_path / "ug_case.lef", cdl, TEMPLATE)
    text = (tmp_path / "ug_case.lef").read_text()
    covered = kdb.Region([kdb.Box(*box) for box in rects(text, "  OBS")]).merged()
    assert covered.area() == 800*200 + 200*1800
    assert covered.bbox() == kdb.Box(800, 1000, 1600, 3000)


def test_pin_direction_and_size(tmp_path):
    gds, cdl = case_cell(tmp_path)
    write_lef(gds, tmp_path / "ug_case.lef", cdl, TEMPLATE)
    text = (tmp_path / "ug_case.lef").read_text()
    assert re.search(r"PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;", text)
    assert f"SIZE 1.920 BY {templates.height_um(TEMPLATE):.3f} ;" in text
    assert f"SITE {TEMPLATE['site']['name']} ;" in text
    assert re.search(r"PIN VNW\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VNW", text)


def test_port_without_direction_fails(tmp_path):
    gds, cdl = case_cell(tmp_path, CDL.replace("A:I ", ""))
    with pytest.raises(SystemExit, match="no PININFO direction for A"):
        write_lef(gds, tmp_path / "ug_case.lef", cdl, TEMPLATE)


def test_unlabelled_port_fails(tmp_path):
    gds, cdl = case_cell(tmp_path, CDL.replace("A VDD", "A B VDD").replace("A:I", "A:I B:I"))
    with pytest.raises(SystemExit, match="ports B have no labelled pin shape"):
        write_lef(gds, tmp_path / "ug_case.lef", cdl, TEMPLATE)


def test_metal2_wiring_is_obstruction(tmp_path):
    gds, cdl = case_cell(tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    cell.shapes(layout.layer(10, 0)).insert(kdb.Box(300, 2800, 1700, 3000))
    layout.write(str(gds))
    write_lef(gds, tmp_path / "ug_case.lef", cdl, TEMPLATE)
    text = (tmp_path / "ug_case.lef").read_text()
    obstruction = text.split("  OBS", 1)[1]
    assert "LAYER Metal2" in obstruction
    assert rects(obstruction, "LAYER Metal2") == [(300, 2800, 1700, 3000)]
    assert "Metal2" not in text.split("  OBS", 1)[0]


def test_bare_subckt_line_is_passed_over(tmp_path):
    from ughvsync.lef import subckt_ports

    cdl = tmp_path / "ug_case.cdl"
    cdl.write_text(".SUBCKT\n" + CDL)
    assert [name for name, _ in subckt_ports(cdl, "ug_case")] == ["A", "VDD", "VNW", "VSS"]


@pytest.mark.parametrize("ports, activ, expected", [
    ("A VDD VNW VSS", False, "CORE"),
    ("VDD VNW VSS", True, "CORE WELLTAP"),
    ("VDD VNW VSS", False, "CORE SPACER"),
])
def test_class_follows_pins_and_diffusion(tmp_path, ports, activ, expected):
    gds, _ = case_cell(tmp_path)
    cdl = tmp_path / "ug_case.cdl"
    info = " ".join(f"{port}:{'I' if port == 'A' else 'B'}" for port in ports.split())
    cdl.write_text(f".SUBCKT ug_case {ports}\n*.PININFO {info}\n.ENDS ug_case\n")
    if activ:
        layout = kdb.Layout()
        layout.read(str(gds))
        layout.top_cell().shapes(layout.layer(1, 0)).insert(kdb.Box(300, 1500, 600, 1800))
        layout.write(str(gds))
    out = tmp_path / "ug_case.lef"
    write_lef(gds, out, cdl, TEMPLATE)
    assert f"  CLASS {expected} ;" in out.read_text().splitlines()
