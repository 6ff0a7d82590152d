import shutil
from pathlib import Path

import pytest

from char.corners import Corner, load, ramp
from char.spice import SENTINEL, SimulationError, parse, preset, report, simulate

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/char/typ/ug_case/run7")


def test_parse_reads_each_name_once():
    text = "noise\nt_in = 2.05e-09\n  t_out = 2.5e-09\n"
    assert parse(FOLDER, text, ["t_in", "t_out"]) == {"t_in": 2.05e-09, "t_out": 2.5e-09}


@pytest.mark.parametrize("text, message", [
    ("t_in = 2.05e-09\n", "no value for t_out"),
    ("t_in = 2.05e-09\nt_out = \n", "no value for t_out"),
    ("t_in = 2.05e-09\nt_out = 2.5e-0.9\n", "unparsable value for t_out"),
    ("t_in = 2.05e-09\nt_out = nan\n", "value for t_out is nan"),
    (f"t_in = 2.05e-09\nt_out = {SENTINEL}\n", "t_out never triggered"),
    ("t_in = 2.05e-09\nt_in = 2.06e-09\nt_out = 1\n", "t_in printed twice"),
])
def test_garbled_or_missing_output_names_the_folder(text, message):
    with pytest.raises(SimulationError, match=message) as error:
        parse(FOLDER, text, ["t_in", "t_out"])
    assert str(FOLDER) in str(error.value)


def test_optional_measure_reads_none():
    values = parse(FOLDER, f"t_in = 1e-09\nt_out = {SENTINEL}\n", ["t_in", "t_out"], optional=["t_out"])
    assert values == {"t_in": 1e-09, "t_out": None}


def test_control_lines():
    assert preset(["a"]) == [f"let a = {SENTINEL}"]
    assert report(["a"]) == ['echo "a = $&a"']


def test_ramp_is_the_full_swing_of_a_20_to_80_slew():
    assert ramp(0.6) == pytest.approx(1.0)


def test_corners_are_the_locked_ones(tmp_path):
    corners = load(ROOT / "signoff" / "ughvsync.limits.toml")
    assert {(corner.process, corner.vdd, corner.temp) for corner in corners} == {("tt", 3.3, 25), ("ss", 3.0, 125)}
    (tmp_path / "limits.toml").write_text('kit = "nokit"\n')
    with pytest.raises(SystemExit, match="no corners"):
        load(tmp_path / "limits.toml")


def test_missing_netlist_fails_with_the_folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = Corner("typ", "tt", 3.3, 25)
    body = ["V1 a 0 1", "R1 a 0 1k", ".control", "op", *preset(["x"]), "let x = v(a)", *report(["x"]), ".endc"]
    with pytest.raises(SimulationError, match=str(tmp_path / "missing")):
        simulate(tmp_path / "missing", "missing netlist", tmp_path / "none.sp", corner, body, ["x"])


def test_a_plain_run_reads_its_figure(tmp_path):
    netlist = tmp_path / "empty.sp"
    netlist.write_text("* nothing\n")
    corner = Corner("typ", "tt", 3.3, 25)
    body = ["V1 a 0 {vdd}", "R1 a b 1k", "R2 b 0 2k", ".control", "op", *preset(["x"]), "let x = v(b)",
            *report(["x"]), ".endc"]
    assert simulate(tmp_path / "run", "divider", netlist, corner, body, ["x"]) == {"x": pytest.approx(2.2)}
    assert (tmp_path / "run" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
