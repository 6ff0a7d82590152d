import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
with open(ROOT / "template" / "template.toml", "rb") as handle:
    TEMPLATE = tomllib.load(handle)
SITE = TEMPLATE["site"]["width_um"]
HEIGHT = TEMPLATE["site"]["height_um"]
RAIL = TEMPLATE["rail"]["width_in_cell_um"]
NWELL_EDGE = TEMPLATE["wells"]["nwell_edge_um"]
DBU = 0.001


GENERATORS = {"ug_dfrbp_1": "generate.py", "ug_tap": "tap.py"}


@pytest.fixture(scope="module", params=sorted(GENERATORS))
def cell(request, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    name = request.param
    target = ["--out", str(out)] if name == "ug_dfrbp_1" else ["--out", str(out / "ug_tap.gds")]
    subprocess.run([sys.executable, str(ROOT / "layout" / GENERATORS[name]), *target], check=True)
    layout = kdb.Layout()
    layout.read(str(out / f"{name}.gds"))
    return layout, layout.top_cell()


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    out = tmp_path_factory.mktemp("flop")
    subprocess.run([sys.executable, str(ROOT / "layout" / "generate.py"), "--out", str(out)], check=True)
    layout = kdb.Layout()
    layout.read(str(out / "ug_dfrbp_1.gds"))
    return layout, layout.top_cell()


def _box(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"no shapes on {layer}/{datatype}"
    return cell.bbox_per_layer(index)


def test_width_whole_sites(cell):
    layout, cell = cell
    metal1 = _box(layout, cell, 8, 0)
    sites = metal1.width()*DBU/SITE
    assert abs(sites - round(sites)) < 1e-6
    assert round(metal1.height()*DBU, 3) == pytest.approx(HEIGHT)


def test_rails(cell):
    layout, cell = cell
    region = kdb.Region(cell.begin_shapes_rec(layout.find_layer(8, 0)))
    width = cell.bbox().width()
    bottom = region & kdb.Region(kdb.Box(0, 0, width, round(RAIL/DBU)))
    top = region & kdb.Region(kdb.Box(0, round((HEIGHT - RAIL)/DBU), width, round(HEIGHT/DBU)))
    metal1 = _box(layout, cell, 8, 0)
    for rail in (bottom, top):
        box = rail.merged().bbox()
        assert box.width() == metal1.width()
        assert box.height() == round(RAIL/DBU)


def test_nwell_edge(cell):
    layout, cell = cell
    assert _box(layout, cell, 31, 0).bottom*DBU == pytest.approx(NWELL_EDGE)


@pytest.mark.xfail(strict=True, reason="listed miss: flexcell places pin columns off the Metal2 tracks (signoff/pending ughvsync:pins_on_tracks)")
def test_signal_pins_on_metal2_tracks(flop):
    layout, cell = flop
    index = layout.find_layer(8, 2)
    for shape in cell.shapes(index).each():
        if shape.is_text() or shape.bbox().height() < 1000 and shape.bbox().width() > 2000:
            continue
        centre = shape.bbox().center().x*DBU
        offset = (centre - 0.24)/SITE
        assert abs(offset - round(offset)) < 1e-6, f"pin at x={centre}"


def test_tap_pillar_reaches_nwell_tie(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "layout" / "tap.py"), "--out", str(tmp_path / "t.gds")], check=True)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "t.gds"))
    cell = layout.top_cell()
    region = {name: kdb.Region(cell.shapes(layout.find_layer(*number)))
              for name, number in {"Activ": (1, 0), "Cont": (6, 0), "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0)}.items()}
    tie = region["Activ"] & region["NWell"]
    assert not tie.is_empty()
    assert not (region["Cont"] & tie).is_empty()
    assert not (region["Via1"] & region["Metal2"]).is_empty()
