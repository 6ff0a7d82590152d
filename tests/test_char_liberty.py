from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from char import liberty as writer
from char.cells import CELLS
from char.corners import CONSTRAINT_SLEWS, LOADS, SLEWS, Corner

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"typ_3p30V_25C": ROOT / "views" / "lib" / "ughvsync_typ_3p30V_25C.lib",
        "slow_3p00V_125C": ROOT / "views" / "lib" / "ughvsync_slow_3p00V_125C.lib"}


def read(path):
    assert path.is_file(), f"{path} is missing: run make lib and make views"
    return parse_liberty(path.read_text())


def name(value):
    return str(value).strip('"')


def cells(library):
    return {name(cell.args[0]): cell for cell in library.get_groups("cell")}


def values(table):
    return numpy.array(table.get_array("values"), dtype=float)


@pytest.fixture(scope="module", params=sorted(LIBS))
def library(request):
    return request.param, read(LIBS[request.param])


def test_every_cell_with_its_lef_area(library):
    _, lib = library
    found = cells(lib)
    assert sorted(found) == sorted(CELLS)
    for cell, group in found.items():
        assert float(group["area"]) == pytest.approx(writer.lef_area(cell, ROOT / "views" / "lef"))


def test_delay_tables_grow_with_load(library):
    _, lib = library
    for cell in cells(lib).values():
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for group in timing.get_groups(table):
                        grid = values(group)
                        assert grid.shape == (len(SLEWS), len(LOADS))
                        assert (numpy.diff(grid, axis=1) > 0).all(), f"{name(cell.args[0])} {table}"


def test_constraint_tables_are_3x3(library):
    _, lib = library
    kinds = set()
    for cell in cells(lib).values():
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = str(timing["timing_type"])
                if kind.startswith(("setup", "hold", "recovery", "removal")):
                    kinds.add((name(cell.args[0]), name(pin.args[0]), kind))
                    for table in ("rise_constraint", "fall_constraint"):
                        for group in timing.get_groups(table):
                            assert values(group).shape == (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    for cell in ("ug_dfrbp_1", "ug_sync2rbp_1"):
        for kind in ("setup_rising", "hold_rising"):
            assert (cell, "D", kind) in kinds
    for cell in ("ug_dfrbp_1", "ug_sync2rbp_1", "ug_rstsync_1"):
        for kind in ("recovery_rising", "removal_rising"):
            assert (cell, "RESET_B", kind) in kinds


def test_pins_leakage_and_pulse_widths(library):
    _, lib = library
    for cell_name, cell in cells(lib).items():
        description = CELLS[cell_name]
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) == "input":
                assert 0.0005 < float(pin["capacitance"]) < 0.05
        if description.kind in ("tap", "fill"):
            assert not cell.get_groups("leakage_power")
            continue
        states = cell.get_groups("leakage_power")
        if description.kind == "tie":
            # one state, given as cell_leakage_power alone
            assert not states and float(cell["cell_leakage_power"]) > 0
            continue
        assert len(states) >= 2 and all(float(state["value"]) > 0 for state in states)
        if description.kind == "flop":
            clock = next(pin for pin in cell.get_groups("pin") if name(pin.args[0]) == "CLK")
            [pulse] = [timing for timing in clock.get_groups("timing")
                       if str(timing["timing_type"]) == "min_pulse_width"]
            for table in ("rise_constraint", "fall_constraint"):
                assert float(values(pulse.get_groups(table)[0]).ravel()[0]) > 0


def test_slow_corner_is_slower():
    typical, slow = (cells(read(LIBS[corner])) for corner in ("typ_3p30V_25C", "slow_3p00V_125C"))
    for cell in ("ug_dfrbp_1", "ug_hdr_x4"):
        def delays(group):
            return numpy.concatenate([values(table).ravel() for pin in group.get_groups("pin")
                                      for timing in pin.get_groups("timing")
                                      for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall")])
        assert (delays(slow[cell]) > delays(typical[cell])).all()


def test_writer_reads_back(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "ug_hdr_x4.lef").write_text("MACRO ug_hdr_x4\n  SIZE 6.720 BY 4.200 ;\nEND ug_hdr_x4\n")
    grid = [[0.1*row + 0.01*column for column in range(len(LOADS))] for row in range(len(SLEWS))]
    arc = {"pin": "SLEEPOUT", "related": "SLEEP", "type": "combinational", "sense": "positive_unate",
           "cell_rise": grid, "rise_transition": grid, "rise_power": grid,
           "cell_fall": grid, "fall_transition": grid, "fall_power": grid}
    data = {"arcs": [arc], "constraints": [], "pulses": {}, "capacitance": {"SLEEP": {"rise": 0.003, "fall": 0.004}},
            "leakage": [{"when": "SLEEP", "power": 2.0}, {"when": "!SLEEP", "power": 4.0}], "pin_energy": {}}
    corner = Corner("typ_3p30V_25C", "tt", 3.3, 25)
    path = writer.write(tmp_path / "case.lib", "case", corner, [CELLS["ug_hdr_x4"]], {"ug_hdr_x4": data},
                        tmp_path / "lef")
    cell = cells(read(path))["ug_hdr_x4"]
    assert float(cell["area"]) == pytest.approx(28.224)
    assert float(cell["cell_leakage_power"]) == pytest.approx(3.0)
    pin = next(pin for pin in cell.get_groups("pin") if name(pin.args[0]) == "SLEEP")
    assert float(pin["capacitance"]) == pytest.approx(0.0035)
    out = next(pin for pin in cell.get_groups("pin") if name(pin.args[0]) == "SLEEPOUT")
    table = out.get_groups("timing")[0].get_groups("cell_rise")[0]
    assert values(table)[4][1] == pytest.approx(0.41)


def test_writer_marks_clk_alone_as_a_clock(tmp_path):
    (tmp_path / "lef").mkdir()
    for cell in ("ug_dfrbp_1", "ug_inv_1"):
        (tmp_path / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 2.880 BY 4.200 ;\nEND {cell}\n")

    def data(pins):
        return {"arcs": [], "constraints": [], "pulses": {}, "leakage": [], "pin_energy": {},
                "capacitance": {pin: {"rise": 0.002, "fall": 0.003} for pin in pins}}

    corner = Corner("typ_3p30V_25C", "tt", 3.3, 25)
    chosen = [CELLS["ug_dfrbp_1"], CELLS["ug_inv_1"]]
    path = writer.write(tmp_path / "case.lib", "case", corner, chosen,
                        {cell.name: data(cell.inputs) for cell in chosen}, tmp_path / "lef")
    found = cells(read(path))
    clocks = {(cell, name(pin.args[0])): pin.get("clock") for cell in found for pin in found[cell].get_groups("pin")
              if str(pin["direction"]) == "input"}
    assert clocks == {("ug_dfrbp_1", "CLK"): "true", ("ug_dfrbp_1", "D"): None, ("ug_dfrbp_1", "RESET_B"): None,
                      ("ug_inv_1", "A"): None}
    assert path.read_text().count("clock : true;") == 1


def test_missing_lef_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read the cell size"):
        writer.lef_area("ug_hdr_x4", tmp_path)
    (tmp_path / "ug_hdr_x4.lef").write_text("MACRO ug_hdr_x4\nEND ug_hdr_x4\n")
    with pytest.raises(SystemExit, match="no SIZE"):
        writer.lef_area("ug_hdr_x4", tmp_path)
