import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from char import __main__ as command
from char import budget, constraints, delay, liberty, static, verilog
from char.cells import CELLS
from char.corners import LOADS, SLEWS, Corner, load
from char.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = load(ROOT / "signoff" / "ughvsync.limits.toml")
TYP = next(corner for corner in CORNERS if corner.process == "tt")
NAND, NOR = CELLS["ug_nand2_1"], CELLS["ug_nor2_1"]
GATES = [NAND, NOR]
NON_CONTROLLING = {"ug_nand2_1": True, "ug_nor2_1": False}
# Y in the states !A & !B, !A & B, A & !B, A & B
TRUTH = {"ug_nand2_1": [True, True, True, False], "ug_nor2_1": [True, False, False, False]}
COMBINATIONAL = [cell for cell in CELLS.values() if cell.kind in ("buffer", "logic")]


def named(cell):
    return cell.name


def swapped(cell):
    """The same gate with its inputs listed in the other order."""
    return dataclasses.replace(cell, inputs=tuple(reversed(cell.inputs)))


def stub_root(tmp_path, case):
    folder = tmp_path / "root" / "build" / "extracted"
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / case, folder / "ug_nand2_1.spice")
    return tmp_path / "root"


# side inputs and arcs

def test_controlling_side_level_moves_nothing():
    assert NAND.output({"A": False, "B": False}) == NAND.output({"A": True, "B": False})
    assert NOR.output({"A": False, "B": True}) == NOR.output({"A": True, "B": True})


@pytest.mark.parametrize("order", ["ports", "swapped"])
@pytest.mark.parametrize("cell", GATES, ids=named)
def test_each_arc_holds_the_other_input_non_controlling(cell, order):
    cell = cell if order == "ports" else swapped(cell)
    level = NON_CONTROLLING[cell.name]
    assert cell.side_levels("A") == {"B": level}
    assert cell.side_levels("B") == {"A": level}
    assert sorted(delay.arcs(cell)) == [("buffer", pin, "Y", "combinational", "negative_unate") for pin in "AB"]


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("cell", GATES, ids=named)
def test_stimulus_moves_its_own_input_only(cell, pin):
    level = NON_CONTROLLING[cell.name]
    other = "B" if pin == "A" else "A"
    waves, events, stop = delay.buffer_stimulus(cell, pin, 0.4, 0.008, 3.3)
    assert waves[other].points == [(0.0, 3.3 if level else 0.0)]
    assert waves[pin].points[0] == (0.0, 0.0) and len(waves[pin].points) == 5
    assert [(event.input_pin, event.input_edge, event.output_edge) for event in events] == \
        [(pin, "rise", "fall"), (pin, "fall", "rise")]
    assert events[-1].stop == stop


def test_side_state_must_be_unique():
    # with B ignored, A moves Y under both levels of B, and B under none
    ignoring = dataclasses.replace(NAND, name="nokit_inv2", function=lambda levels: not levels["A"])
    with pytest.raises(ValueError, match="A moves the output in 2 states"):
        ignoring.side_levels("A")
    with pytest.raises(ValueError, match="B moves the output in 0 states"):
        ignoring.side_levels("B")
    with pytest.raises(ValueError, match="no output function"):
        dataclasses.replace(NAND, function=None).output({"A": True, "B": True})


# static states

@pytest.mark.parametrize("cell", GATES, ids=named)
def test_leakage_states_and_their_outputs(cell):
    states = static.leakage_states(cell)
    assert [static.when(cell, state) for state in states] == ["!A & !B", "!A & B", "A & !B", "A & B"]
    assert [static.expected_nodes(cell, state.levels, state.loads) for state in states] == \
        [{"y": level} for level in TRUTH[cell.name]]


@pytest.mark.parametrize("order", ["ports", "swapped"])
@pytest.mark.parametrize("cell", GATES, ids=named)
def test_capacitance_edges_move_the_output(cell, order):
    cell = cell if order == "ports" else swapped(cell)
    for pin in "AB":
        levels = static.edge_state(cell, pin).levels
        assert levels == {pin: False, "B" if pin == "A" else "A": NON_CONTROLLING[cell.name]}
        assert static.expected_nodes(cell, dict(levels, **{pin: True}), ()) == {"y": False}
        assert static.expected_nodes(cell, levels, ()) == {"y": True}


def expression_value(expression, levels):
    """A Liberty or Verilog expression of !, &, | and parentheses at the given levels."""
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(python, {"__builtins__": {}}, dict(levels)))


@pytest.mark.parametrize("cell", COMBINATIONAL, ids=named)
def test_function_agrees_with_liberty_and_verilog(cell):
    [output] = cell.outputs
    template = (ROOT / "cells" / cell.name / f"{cell.name}.v.in").read_text()
    [assigned] = re.findall(rf"assign\s+{output}\s*=\s*(.+);", template)
    for levels in cell.input_states():
        assert expression_value(liberty.FUNCTIONS[cell.name][output], levels) == cell.output(levels)
        assert expression_value(assigned, levels) == cell.output(levels)


# planned runs

def test_planned_runs_of_the_gates(monkeypatch):
    for cell in GATES:
        assert delay.planned_runs(cell) == 2*len(SLEWS)*len(LOADS)
        assert static.planned_runs(cell) == 2 + 4 + 2*len(SLEWS)
        assert constraints.planned_runs(cell) == 0
    assert budget.planned_runs(GATES, CORNERS) == {"delay": 200, "constraint": 0, "static": 64}
    assert len(command.jobs(NAND, TYP, Path("unused"))) == 2*len(SLEWS)*len(LOADS) + 2 + 4

    # every job measures its own input in its own folder
    calls = []
    monkeypatch.setattr(delay, "point", lambda *args: calls.append((args[8], args[6])))
    for job in delay.arc_jobs(NAND, TYP, Path("runs")):
        job()
    assert len({folder for _, folder in calls}) == len(calls) == delay.planned_runs(NAND)
    for pin in "AB":
        assert {folder.parent.name for related, folder in calls if related == pin} == {f"buffer_{pin}_Y"}


# stand-in runs

@pytest.mark.parametrize("case, delays", [("char_gates_nand2_slow_b.spice", {"A": 0.1, "B": 0.3}),
                                          ("char_gates_nand2_slow_a.spice", {"A": 0.3, "B": 0.1})])
def test_each_arc_is_measured_on_its_own_input(tmp_path, case, delays):
    # each input reaches Y through its own line, so each arc's delay is exactly its line's
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    root = stub_root(tmp_path, case)
    for pin, expected in delays.items():
        events = delay.point(NAND, TYP, "buffer", "Y", 0.4, 0.008, tmp_path / f"run_{pin}", root, pin)
        assert [events[name][3] for name in ("up", "down")] == ["fall", "rise"]
        for name in ("up", "down"):
            measured, slew, _, _ = events[name]
            assert measured == pytest.approx(expected, abs=0.002), f"{pin} {name}"
            assert slew == pytest.approx(0.4, abs=0.002)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match=str(tmp_path / "run")):
        delay.point(NAND, TYP, "buffer", "Y", 0.4, 0.008, tmp_path / "run", tmp_path, "B")
    with pytest.raises(SimulationError, match="no netlist"):
        static.capacitance_jobs(NAND, TYP, tmp_path / "runs", tmp_path)[1]()


def test_garbled_netlist_fails(tmp_path):
    root = stub_root(tmp_path, "char_gates_nand2_garbled.spice")
    with pytest.raises(SimulationError, match="ngspice exited with"):
        delay.point(NAND, TYP, "buffer", "Y", 0.4, 0.008, tmp_path / "run", root, "A")
    with pytest.raises(SimulationError, match="ngspice exited with"):
        static.leakage_jobs(NAND, TYP, tmp_path / "runs", root)[3]()


def test_command_line_refuses_a_missing_netlist(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copyfile(ROOT / "signoff" / "ughvsync.limits.toml", tmp_path / "signoff" / "ughvsync.limits.toml")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="ug_nor2_1.spice: missing; run signoff extract first"):
        command.main(["ug_nor2_1", "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert not (tmp_path / "lib").exists()


# Liberty of a gate

def gate_library(tmp_path, cell):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / f"{cell.name}.lef").write_text(f"MACRO {cell.name}\n  SIZE 2.400 BY 4.200 ;\nEND {cell.name}\n")
    arcs = []
    for index, pin in enumerate("AB"):
        grid = [[0.1*row + 0.01*column + index for column in range(len(LOADS))] for row in range(len(SLEWS))]
        tables = {name: grid for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                          "rise_power", "fall_power")}
        arcs.append({"pin": "Y", "related": pin, "type": "combinational", "sense": "negative_unate", **tables})
    leakage = [{"when": static.when(cell, state), "power": float(index + 1)}
               for index, state in enumerate(static.leakage_states(cell))]
    data = {"arcs": arcs, "constraints": [], "pulses": {}, "leakage": leakage, "pin_energy": {},
            "capacitance": {"A": {"rise": 0.005, "fall": 0.006}, "B": {"rise": 0.007, "fall": 0.008}}}
    corner = Corner("typ_3p30V_25C", "tt", 3.3, 25)
    return liberty.write(tmp_path / "case.lib", "case", corner, [cell], {cell.name: data}, tmp_path / "lef")


@pytest.mark.parametrize("cell, function", [(NAND, "!(A & B)"), (NOR, "!(A | B)")], ids=["nand", "nor"])
def test_gate_reads_back(tmp_path, cell, function):
    path = gate_library(tmp_path, cell)
    [group] = parse_liberty(path.read_text()).get_groups("cell")
    assert float(group["cell_leakage_power"]) == pytest.approx(2.5)
    assert [str(state["when"]).strip('"') for state in group.get_groups("leakage_power")] == \
        ["!A & !B", "!A & B", "A & !B", "A & B"]
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    assert float(pins["B"]["capacitance"]) == pytest.approx(0.0075)
    assert str(pins["Y"]["function"]).strip('"') == function
    timings = pins["Y"].get_groups("timing")
    assert [str(timing["related_pin"]).strip('"') for timing in timings] == ["A", "B"]
    assert all("when" not in timing for timing in timings)
    assert len(pins["Y"].get_groups("internal_power")) == 2

    # the specify block takes the middle entry of each arc
    library = verilog.read(path)
    assert verilog.specify_lines(library, library.get_groups("cell")[0], 1) == \
        ["(A => Y) = (0.22, 0.22);", "(B => Y) = (1.22, 1.22);"]


@pytest.mark.parametrize("cell, printed", [(NAND, "!(A*B)"), (NOR, "!(A+B)")], ids=["nand", "nor"])
def test_opensta_and_yosys_read_the_gate(tmp_path, cell, printed):
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = gate_library(tmp_path, cell)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell case/{cell.name}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    printout = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"Error|Warning", printout), printout
    assert f"Y output function={printed}" in done.stdout
    assert re.search(r"A -> Y\s+combinational", done.stdout) and re.search(r"B -> Y\s+combinational", done.stdout)
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty {path}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
