import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import static
from char.cells import CELLS, supply_lines
from char.corners import SLEWS, load
from char.spice import SimulationError, preset, report, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = {corner.name: corner for corner in load(ROOT / "signoff" / "ughvsync.limits.toml")}
TYP = CORNERS["typ_3p30V_25C"]


def stub_root(tmp_path, case, cell):
    """A root whose build/extracted holds the stub in place of the cell's netlist."""
    folder = tmp_path / "root" / "build" / "extracted"
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / case, folder / f"{cell}.spice")
    return tmp_path / "root"


def job_for(jobs, key, value):
    rows = [job for job, label in jobs if label == value]
    assert len(rows) == 1, f"no single job for {key} {value}"
    return rows[0]


def pin_jobs(make, cell, corner, workdir, root):
    return list(zip(make(cell, corner, workdir, root), cell.inputs))


def state_job(cell, corner, workdir, root, condition):
    conditions = [static.when(cell, state) for state in static.leakage_states(cell)]
    return job_for(list(zip(static.leakage_jobs(cell, corner, workdir, root), conditions)), "state", condition)


def extract(*cells):
    """The extracted netlists of cells, made here from their GDS."""
    assert shutil.which("signoff"), "signoff is not on PATH, so no extracted netlist can be made"
    for cell in cells:
        if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            subprocess.run([sys.executable, "-m", "ughvsync.build", cell], cwd=ROOT, check=True, capture_output=True)
        subprocess.run(["signoff", "extract", "signoff/ughvsync.toml", cell], cwd=ROOT, check=True,
                       capture_output=True)
        assert CELLS[cell].netlist(ROOT).is_file(), f"signoff extract wrote no {CELLS[cell].netlist(ROOT)}"
    return ROOT


@pytest.fixture(scope="module")
def extracted():
    return extract("ug_dfrbp_1", "ug_sync2rbp_1")


# capacitance

def test_capacitance_of_a_known_capacitor(tmp_path):
    cell = CELLS["ug_dfrbp_1"]
    root = stub_root(tmp_path, "char_static_capacitor.spice", cell.name)
    jobs = pin_jobs(static.capacitance_jobs, cell, TYP, tmp_path / "runs", root)

    clock = job_for(jobs, "pin", "CLK")()
    assert clock["pin"] == "CLK"
    assert clock["rise"] == pytest.approx(0.005, rel=0.02)
    assert clock["fall"] == pytest.approx(0.005, rel=0.02)

    # D carries nothing in the stub, so a swapped driver would show here
    data = job_for(jobs, "pin", "D")()
    assert abs(data["rise"]) < 5e-5 and abs(data["fall"]) < 5e-5


# leakage

def test_leakage_of_a_known_resistor(tmp_path):
    cell = CELLS["ug_dfrbp_1"]
    root = stub_root(tmp_path, "char_static_resistor.spice", cell.name)
    row = state_job(cell, TYP, tmp_path / "runs", root, "!CLK & !D & !RESET_B & !IQ")()
    assert row["when"] == "!CLK & !D & !RESET_B & !IQ"
    assert row["power"] == pytest.approx(TYP.vdd**2/1e6*1e9, rel=0.01)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_reset_leakage_against_an_operating_point(extracted, tmp_path, corner):
    corner = CORNERS[corner]
    cell = CELLS["ug_dfrbp_1"]
    row = state_job(cell, corner, tmp_path / "runs", extracted, "!CLK & !D & !RESET_B & !IQ")()

    # the same state held by DC sources, solved as an operating point
    names = ["power", "q_level"]
    body = [*supply_lines(cell), "VCLK clk 0 0", "VD d 0 0", "VRESET_B reset_b 0 0", cell.instance(),
            ".control", "op", *preset(names), f"let power = {static.power_expression(cell)}", "let q_level = v(q)",
            *report(names), ".endc"]
    values = simulate(tmp_path / "op", "reset state of ug_dfrbp_1 as an operating point", cell.netlist(extracted),
                      corner, body, names)
    assert values["q_level"] < 0.1*corner.vdd
    assert row["power"] == pytest.approx(values["power"]*1e9, rel=0.10)


def test_two_stage_state_is_reached(extracted, tmp_path):
    # stage 1 low under stage 2 high needs both loads and the final D move, and the level checks read Q and q1
    cell = CELLS["ug_sync2rbp_1"]
    row = state_job(cell, TYP, tmp_path / "runs", extracted, "CLK & D & RESET_B & IQ2 & !IQ1")()
    assert 0 < row["power"] < 1.0


def test_state_not_reached_fails(tmp_path):
    # the stub holds Q low, where IQ wants it high
    cell = CELLS["ug_dfrbp_1"]
    root = stub_root(tmp_path, "char_static_resistor.spice", cell.name)
    workdir = tmp_path / "runs"
    with pytest.raises(SimulationError, match=r"leakage_05: v\(q\) is at") as error:
        state_job(cell, TYP, workdir, root, "!CLK & !D & RESET_B & IQ")()
    assert str(workdir) in str(error.value)


# internal energy

def test_energy_of_a_known_capacitor(tmp_path):
    cell = CELLS["ug_dfrbp_1"]
    root = stub_root(tmp_path, "char_static_buffer.spice", cell.name)
    workdir = tmp_path / "runs"
    jobs = pin_jobs(static.pin_energy_jobs, cell, TYP, workdir, root)
    swing = 100e-15*TYP.vdd**2*1e12

    # CLK high charges 100 fF from VDD, and CLK low empties it into VSS. Without the leakage taken off, the
    # 1 MOhm would add about 10 % to the rising edge.
    clock = job_for(jobs, "pin", "CLK")()
    assert len(clock["rise_power"]) == len(clock["fall_power"]) == len(SLEWS)
    for rise, fall in zip(clock["rise_power"], clock["fall_power"]):
        assert rise == pytest.approx(swing, rel=0.02)
        assert abs(fall) < 0.01*swing
    assert len(list((workdir / TYP.name / cell.name).glob("energy_CLK_*"))) == len(SLEWS)

    data = job_for(jobs, "pin", "D")()
    assert max(abs(value) for value in data["rise_power"] + data["fall_power"]) < 0.01*swing


# failures

@pytest.mark.parametrize("make, folder", [(static.capacitance_jobs, "capacitance_CLK"),
                                          (static.leakage_jobs, "leakage_00"),
                                          (static.pin_energy_jobs, "energy_CLK_0")])
def test_missing_netlist_fails(tmp_path, make, folder):
    cell = CELLS["ug_dfrbp_1"]
    workdir = tmp_path / "runs"
    with pytest.raises(SimulationError, match="no netlist") as error:
        make(cell, TYP, workdir, tmp_path / "empty")[0]()
    assert str(workdir / TYP.name / cell.name / folder) in str(error.value)


FAKE_OUTPUTS = {
    "garbled": "sed -n 's/^echo \"\\([a-z0-9_]*\\) = .*/\\1 = 4.1e-1x/p' deck.sp",
    "failed": "sed -n 's/^echo \"\\([a-z0-9_]*\\) = .*/\\1 = failed/p' deck.sp",
    "empty": "true",
    "crash": "echo 'Segmentation fault'; exit 139",
}


@pytest.mark.parametrize("output", sorted(FAKE_OUTPUTS))
def test_bad_ngspice_output_fails(tmp_path, monkeypatch, output):
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(f"#!/bin/sh\n{FAKE_OUTPUTS[output]}\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary.parent}:{os.environ['PATH']}")
    cell = CELLS["ug_dfrbp_1"]
    root = stub_root(tmp_path, "char_static_capacitor.spice", cell.name)
    workdir = tmp_path / "runs"
    with pytest.raises(SimulationError) as error:
        static.capacitance_jobs(cell, TYP, workdir, root)[0]()
    assert str(workdir / TYP.name / cell.name / "capacitance_CLK") in str(error.value)


def test_measure_that_never_triggers_fails(tmp_path):
    # the stub has no net q1, so the find on v(xdut.q1) gives no value
    cell = CELLS["ug_sync2rbp_1"]
    root = stub_root(tmp_path, "char_static_sync2_no_q1.spice", cell.name)
    workdir = tmp_path / "runs"
    with pytest.raises(SimulationError, match="never triggered") as error:
        static.capacitance_jobs(cell, TYP, workdir, root)[0]()
    assert str(workdir / TYP.name / cell.name / "capacitance_CLK") in str(error.value)


# level checks

@pytest.mark.parametrize("level", [False, True])
@pytest.mark.parametrize("figure", ["level0_end", "top0_end", "bottom0_end"])
def test_level_margin(level, figure):
    rail = TYP.vdd if level else 0.0
    inward = -1 if level else 1
    inside = {figure: rail + inward*0.099*TYP.vdd}
    past = {figure: rail + inward*0.101*TYP.vdd}
    static.check_levels("folder", TYP, {"q": level}, inside, "end")
    with pytest.raises(SimulationError, match=f"folder: v\\(q\\) is at .* in {figure}"):
        static.check_levels("folder", TYP, {"q": level}, past, "end")


# states and counts

def test_leakage_states():
    conditions = {name: [static.when(CELLS[name], state) for state in static.leakage_states(CELLS[name])]
                  for name in CELLS}
    assert {name: len(rows) for name, rows in conditions.items()} == \
        {"ug_tap": 0, "ug_dfrbp_1": 9, "ug_sync2rbp_1": 17, "ug_rstsync_1": 7, "ug_hdr_x4": 2,
             "ug_inv_1": 2, "ug_buf_2": 2, "ug_tiehi": 1, "ug_tielo": 1, "ug_fill_1": 0, "ug_fill_4": 0, "ug_hdr_x16": 2,
             "ug_nand2_1": 4, "ug_nor2_1": 4}
    assert all(len(set(rows)) == len(rows) for rows in conditions.values())
    assert conditions["ug_dfrbp_1"][0] == "!CLK & !D & !RESET_B & !IQ"
    assert "CLK & !D & RESET_B & IQ2 & IQ1" in conditions["ug_sync2rbp_1"]
    assert "!CLK & D & RESET_B & IQ2 & !IQ1" in conditions["ug_sync2rbp_1"]
    assert conditions["ug_hdr_x4"] == conditions["ug_hdr_x16"] == ["!SLEEP", "SLEEP"]
    # stage 1 of ug_rstsync_1 loads ones only, so stage 2 is never high under a low stage 1
    assert not [row for row in conditions["ug_rstsync_1"] if row.endswith("& IQ2 & !IQ1")]


def test_planned_runs():
    assert {name: static.planned_runs(cell) for name, cell in CELLS.items()} == \
        {"ug_tap": 0, "ug_dfrbp_1": 27, "ug_sync2rbp_1": 35, "ug_rstsync_1": 19, "ug_hdr_x4": 8,
             "ug_inv_1": 8, "ug_buf_2": 8, "ug_tiehi": 1, "ug_tielo": 1, "ug_fill_1": 0, "ug_fill_4": 0, "ug_hdr_x16": 8,
             "ug_nand2_1": 16, "ug_nor2_1": 16}
    for cell in CELLS.values():
        makers = (static.capacitance_jobs, static.leakage_jobs, static.pin_energy_jobs)
        jobs = [make(cell, TYP, "runs") for make in makers]
        assert static.planned_runs(cell) == len(jobs[0]) + len(jobs[1]) + len(jobs[2])*len(SLEWS)


# cell leakage

@pytest.mark.parametrize("powers", [(1.0, 4.0), (4.0, 1.0)])
def test_cell_leakage_is_the_mean(powers):
    assert static.cell_leakage([{"when": "A", "power": power} for power in powers]) == pytest.approx(2.5)


@pytest.mark.parametrize("rows", [[], [{"when": "A"}], [{"when": "A", "power": None}],
                                  [{"when": "A", "power": float("nan")}], [{"when": "A", "power": "1.0"}]])
def test_cell_leakage_of_bad_rows_fails(rows):
    with pytest.raises(ValueError):
        static.cell_leakage(rows)


def test_leakage_in_the_noise_reads_as_the_floor():
    assert static.leakage_figure(-0.5*static.LEAKAGE_FLOOR_NW, "run") == static.LEAKAGE_FLOOR_NW
    assert static.leakage_figure(0.5*static.LEAKAGE_FLOOR_NW, "run") == static.LEAKAGE_FLOOR_NW
    assert static.leakage_figure(0.25, "run") == 0.25


def test_leakage_clearly_into_the_supplies_fails():
    with pytest.raises(SimulationError, match="flows into the supplies"):
        static.leakage_figure(-1.01*static.LEAKAGE_FLOOR_NW, "run")


def test_command_line_on_two_small_cells(tmp_path):
    extract("ug_tiehi", "ug_inv_1")
    out = tmp_path / "static.json"
    done = subprocess.run([sys.executable, "-m", "char.static", str(out), "--cells", "ug_tiehi", "ug_inv_1"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = json.loads(out.read_text())
    assert figures["units"] == {"capacitance": "pF", "leakage": "nW", "energy": "pJ"}
    assert set(figures["corners"]) == {"typ_3p30V_25C", "slow_3p00V_125C"}
    for corner in figures["corners"].values():
        assert set(corner) == {"ug_tiehi", "ug_inv_1"}
        assert len(corner["ug_tiehi"]["leakage"]) == 1 and "capacitance" not in corner["ug_tiehi"]
        [capacitance] = corner["ug_inv_1"]["capacitance"]
        assert capacitance["pin"] == "A" and 0.001 < capacitance["rise"] < 0.02
        assert len(corner["ug_inv_1"]["leakage"]) == 2 and len(corner["ug_inv_1"]["energy"]) == 1


def test_command_line_refuses_an_unknown_cell(tmp_path):
    done = subprocess.run([sys.executable, "-m", "char.static", str(tmp_path / "static.json"), "--cells", "nokit_inv"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "no cell description for nokit_inv" in done.stderr
    assert not (tmp_path / "static.json").exists()
