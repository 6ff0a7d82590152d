import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("clk_to_q", ROOT / "studies" / "clk_to_q" / "run.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

CDL = (ROOT / "cells" / "ug_dfrbp_1" / "ug_dfrbp_1.cdl").read_text()


def _output(values):
    return "\n".join(f"clkq {edge} {name} {value}" for (name, edge), value in values.items())


def test_parse_reads_every_value():
    values = {("a", "rise"): 4.1e-10, ("a", "fall"): 3.2e-10, ("b", "rise"): 5.0e-10, ("b", "fall"): 3.6e-10}
    assert study.parse("noise\n" + _output(values), ["a", "b"]) == {"a": (4.1e-10, 3.2e-10), "b": (5.0e-10, 3.6e-10)}


def test_parse_refuses_a_missing_edge():
    with pytest.raises(SystemExit, match="no delay for b fall"):
        study.parse(_output({("a", "rise"): 1e-10, ("a", "fall"): 1e-10, ("b", "rise"): 1e-10}), ["a", "b"])


def test_parse_refuses_a_failed_measure():
    # a failed measure leaves no vector, so echo prints nothing after the name
    with pytest.raises(SystemExit, match="no rise delay for a, its measure failed"):
        study.parse("clkq rise a \nclkq fall a 1e-10", ["a"])
    with pytest.raises(SystemExit, match="no fall delay for a"):
        study.parse("clkq rise a 1e-10\nclkq fall a 1.2.3e-10", ["a"])


def test_parse_refuses_a_doubled_or_unknown_line():
    with pytest.raises(SystemExit, match="two rise delays"):
        study.parse("clkq rise a 1e-10\nclkq rise a 2e-10\nclkq fall a 1e-10", ["a"])
    with pytest.raises(SystemExit, match="unreadable"):
        study.parse("clkq rise c 1e-10", ["a"])


def test_parse_window_limits():
    inside = study.WINDOW*0.999
    assert study.parse(f"clkq rise a {inside}\nclkq fall a 1e-10", ["a"])["a"][0] == inside
    for value in (study.WINDOW*1.001, 0.0, -1e-12):
        with pytest.raises(SystemExit, match="outside"):
            study.parse(f"clkq rise a {value}\nclkq fall a 1e-10", ["a"])


def test_subcircuit_refuses_unknown_ports_and_shapes():
    with pytest.raises(SystemExit, match="ports the bench does not know: CK"):
        study.subcircuit(CDL.replace(".SUBCKT ug_dfrbp_1 CLK", ".SUBCKT ug_dfrbp_1 CK"), "x")
    with pytest.raises(SystemExit, match="expected one .subckt, found 2"):
        study.subcircuit(CDL + CDL, "x")
    with pytest.raises(SystemExit, match="expected one .subckt, found 0"):
        study.subcircuit("* empty\n", "x")
    with pytest.raises(SystemExit, match="no .ends"):
        study.subcircuit(CDL.replace(".ENDS", "* ENDS"), "x")


def test_deck_connects_pins_by_name(tmp_path):
    c4m = ".subckt dffnr_x1 vdd vss i clk q nrst\n.ends dffnr_x1\n"
    body, ports = study.subcircuit(c4m, "ref")
    assert body.startswith(".subckt ref ") and ".ends ref" in body
    _, ours = study.subcircuit(CDL, "cdl")
    text = study.deck(tmp_path, {"ref": ports, "cdl": ours})
    assert "Xref vdd 0 d clk q_ref reset_b ref" in text
    assert "Xcdl clk d reset_b q_cdl q_n_cdl vdd vdd 0 cdl" in text
    assert "CLOAD_ref q_ref 0 1e-14" in text and "CLOAD_cdl q_cdl 0 1e-14" in text
    assert len(re.findall(r"(?m)^\.include ", text)) == 2


def test_cdl_card_becomes_instance():
    body, _ = study.subcircuit(CDL, "cdl")
    assert re.search(r"(?m)^XMN_CLKN clk_n CLK VSS VSS sg13_hv_nmos", body)
    assert not re.search(r"(?m)^M", body)


def test_run_against_the_issue_figures(tmp_path):
    # c4m's schematic as measured in the issue that asked for this bench: 418 ps rise, 317 ps fall
    delays = study.simulate(tmp_path, {"c4m": study.c4m_netlist(), "cdl": CDL})
    assert delays["c4m"][0] == pytest.approx(418e-12, abs=1e-12)
    assert delays["c4m"][1] == pytest.approx(317e-12, abs=1e-12)
    assert all(0 < value < study.WINDOW for value in delays["cdl"])


def test_flop_that_never_loads_its_slave_fails(tmp_path):
    # deliberate test bug: the slave transfer gate is held off, so Q never follows D and no figure may be read
    text = re.sub(r"(?m)^(MN_S1 y) clk_buf ", r"\1 VSS ", CDL)
    text = re.sub(r"(?m)^(MP_S1 y) clk_n ", r"\1 VDD ", text)
    assert text.count("MN_S1 y VSS") == 1 and text.count("MP_S1 y VDD") == 1
    with pytest.raises(SystemExit, match="no (rise|fall) delay for cdl, its measure failed"):
        study.simulate(tmp_path, {"cdl": text})
