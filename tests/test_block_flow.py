import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from pgctl import checks, merge, tracks
from ughvsync import template as templates

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "pgctl"
TEMPLATE = templates.load(ROOT / "template" / "template.toml")


# make_tracks from the template

def test_tracks_follow_the_template():
    lines = tracks.make_tracks(TEMPLATE)
    assert len(lines) == len(TEMPLATE["tracks"])
    metal2 = next(line for line in lines if line.startswith("make_tracks Metal2 "))
    assert "-x_offset 0.24 -x_pitch 0.48" in metal2
    metal1 = next(line for line in lines if line.startswith("make_tracks Metal1 "))
    assert "-y_offset 0.21 -y_pitch 0.42" in metal1


def test_tracks_need_the_table():
    with pytest.raises(SystemExit, match="no \\[tracks\\] table"):
        tracks.make_tracks({"site": {}})


@pytest.mark.parametrize("track, words", [
    ({"pitch_um": 0.48}, "needs pitch_um and offset_um"),
    ({"pitch_um": "wide", "offset_um": 0.24}, "needs pitch_um and offset_um"),
    ({"pitch_um": 0.48, "offset_um": 0.48}, "pitch 0.48 and offset 0.48"),
    ({"pitch_um": 0.0, "offset_um": 0.0}, "pitch 0.0"),
])
def test_tracks_refuse_a_garbled_layer(track, words):
    with pytest.raises(SystemExit, match=words):
        tracks.make_tracks({"tracks": {"Metal2": track}})


def test_tracks_command_fails_on_a_garbled_template(tmp_path):
    broken = tmp_path / "template.toml"
    broken.write_text("[tracks\nMetal2 = 1\n")
    done = subprocess.run([sys.executable, "-m", "pgctl.tracks", str(broken), str(tmp_path / "out.tcl")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "out.tcl").exists()


# GDS merge

def test_merge_fails_on_a_missing_input(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        merge.merge(tmp_path / "none.def", [], [], tmp_path / "none.map", tmp_path / "out.gds")


# every signal pin of the routed block has a Via1 landing on a Metal2 track (R9)

def lef_pins(path):
    """{pin: [(x0, y0, x1, y1) on Metal1]} of the signal pins, and the macro width."""
    text = path.read_text()
    width = float(re.search(r"SIZE (\S+) BY", text)[1])
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        if "USE SIGNAL" not in body:
            continue
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "Metal1":
                pins.setdefault(name, []).append(tuple(float(word) for word in words[1:5]))
    return pins, width


COMPONENT = re.compile(r"- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;")


def components(path):
    """Every component of the DEF; a line that is not a placed component fails."""
    text = path.read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text)[1])
    count, body = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S).groups()
    found = []
    for line in body.splitlines():
        match = COMPONENT.fullmatch(line.strip())
        assert match, f"{path}: component line not understood: {line.strip()!r}"
        found.append(match.groups())
    assert found and len(found) == int(count), f"{path}: {len(found)} components read, COMPONENTS {count}"
    return [(name, master, int(x)/units, int(y)/units, orient) for name, master, x, y, orient in found]


def metal2_tracks(path):
    match = re.search(r"^make_tracks Metal2 -x_offset (\S+) -x_pitch (\S+)", path.read_text(), re.M)
    assert match, f"{path}: no Metal2 tracks"
    return float(match[1]), float(match[2])


def on_track(low, high, offset, pitch, half):
    """Whether a landing of half-width half fits between low and high centred on a track."""
    first = math.ceil((low + half - offset)/pitch - 1e-9)
    return offset + first*pitch + half <= high + 1e-9


def test_signal_pins_land_on_metal2_tracks():
    definition, tracks_file = BLOCK / "6_final.def", BLOCK / "make_tracks.tcl"
    assert definition.is_file() and tracks_file.is_file(), "make block has not run"
    offset, pitch = metal2_tracks(tracks_file)
    landing, _ = TEMPLATE["pins"]["via1_landing_um"]
    checked = 0
    for name, master, x, y, orient in components(definition):
        pins, width = lef_pins(ROOT / "build" / "lef" / f"{master}.lef")
        for pin, rects in pins.items():
            mirrored = orient in ("FN", "S")
            spans = [(x + width - right, x + width - left) if mirrored else (x + left, x + right)
                     for left, _, right, _ in rects]
            assert any(on_track(low, high, offset, pitch, landing/2) for low, high in spans), \
                f"{name}/{pin} has no Via1 landing on a Metal2 track"
            checked += 1
    # every connection of pgctl.v is a signal pin; taps and fills have none
    netlist = checks.parse_netlist((ROOT / "block" / "pgctl" / "pgctl.v").read_text())
    assert checked == sum(len(inst["pins"]) for inst in netlist["instances"].values()) == 88


def test_components_read_fills_and_refuse_a_garbled_line(tmp_path):
    good = ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 2 ;\n"
            "    - u_awake ug_inv_1 + PLACED ( 40320 8400 ) FS ;\n"
            "    - FILLER_0_0 ug_fill_4 + SOURCE DIST + PLACED ( 2400 4200 ) N ;\nEND COMPONENTS\n")
    path = tmp_path / "block.txt"
    path.write_text(good)
    assert components(path) == [("u_awake", "ug_inv_1", 40.32, 8.4, "FS"), ("FILLER_0_0", "ug_fill_4", 2.4, 4.2, "N")]
    path.write_text(good.replace("+ PLACED ( 40320", "+ UNPLACED ( 40320"))
    with pytest.raises(AssertionError, match="component line not understood"):
        components(path)
    path.write_text(good.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;"))
    with pytest.raises(AssertionError, match="2 components read, COMPONENTS 3"):
        components(path)


def test_on_track_just_past_the_landing():
    assert on_track(0.615, 0.825, 0.24, 0.48, 0.105)
    assert not on_track(0.620, 0.825, 0.24, 0.48, 0.105)
    assert not on_track(0.615, 0.820, 0.24, 0.48, 0.105)


# make without the kit

def make_dry_run(target, unset):
    # a make that runs this test passes its own flags down, which would print the directory lines
    environment = {key: value for key, value in os.environ.items()
                   if key not in unset and key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "-n", target], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("target", ["block", "lib", "gds"])
def test_make_stops_at_once_without_pdk_root(target):
    result = make_dry_run(target, {"PDK_ROOT"})
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert result.stdout == ""


def test_block_merge_takes_the_kit_layer_map():
    result = make_dry_run("block", set())
    assert result.returncode == 0, result.stderr
    maps = re.findall(r"--map (\S+)", result.stdout)
    assert maps == [f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"]
    assert Path(maps[0]).is_file()


@pytest.mark.parametrize("target", ["block", "test"])
def test_make_stops_at_once_without_flow_home(target):
    result = make_dry_run(target, {"FLOW_HOME"})
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert result.stdout == ""


def test_gds_needs_no_flow_home():
    result = make_dry_run("gds", {"FLOW_HOME"})
    assert result.returncode == 0, result.stderr
