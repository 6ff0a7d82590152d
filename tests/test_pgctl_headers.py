import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pgctl import headers
from pgctl.headers import HeaderError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "headers_slow.lib"
FOUR = CASES / "headers_pgctl_four.v"
THREE = CASES / "headers_pgctl_three.v"
NO_RON = CASES / "headers_run_no_ron.txt"
LIMITS = ROOT / "signoff" / "ughvsync.limits.toml"
SWEEP = ROOT / "studies" / "header_sizing" / "sweep.csv"
REAL = {"--liberty": "views/lib/ughvsync_slow_3p00V_125C.lib", "--header": "build/extracted/ug_hdr_x4.spice",
        "--netlist": "block/pgctl/pgctl.v"}
ROW = re.compile(r"(?m)^\| (.+?) \| (.+?) \|$")

# hand calculation from the case Liberty (pJ, pF, V)
CLOCK = 0.0950389 + 0.130967
DATA = (0.0877623 + 0.144143)/2
Q_LOAD = 0.00390455 + 0.005
SHARE = (Q_LOAD - 0.008)/(0.02 - 0.008)
Q = ((0.221648 + SHARE*(0.232441 - 0.221648)) + (0.187148 + SHARE*(0.188859 - 0.187148)))/2
Q_N = (0.185517 + 0.213594)/2
LOAD = 0.1/2*(Q_LOAD + 0.002)*3.0**2
CYCLE = CLOCK + 0.1*(DATA + Q + Q_N) + LOAD
CURRENT = 6*(CYCLE*1e-12*40e6 + 0.359992e-9)/3.0


def variant(tmp_path, source, edit, suffix):
    path = tmp_path / f"case{suffix}"
    path.write_text(edit(source.read_text()))
    return path


def run_main(tmp_path, netlist, liberty=LIBERTY):
    out = tmp_path / "headers.md"
    code = headers.main(["--liberty", str(liberty), "--header", str(ROOT / REAL["--header"]),
                         "--netlist", str(netlist), "--out", str(out), "--limits", str(LIMITS)])
    return code, out


def figures(report):
    return dict(ROW.findall(report))


def value(text):
    return float(text.split()[0])


# energy and current

def test_energy_against_a_hand_calculation():
    flop = headers.read_flop(LIBERTY)
    assert flop.clock_pj == pytest.approx(CLOCK, rel=1e-9)
    assert flop.data_pj == pytest.approx(DATA, rel=1e-9)
    assert flop.q_pj == pytest.approx(Q, rel=1e-9)
    assert flop.q_n_pj == pytest.approx(Q_N, rel=1e-9)
    assert flop.load_pj == pytest.approx(LOAD, rel=1e-9)
    assert flop.cycle_pj == pytest.approx(CYCLE, rel=1e-9)

    # the sums above worked out by hand, to 5 digits
    assert CYCLE == pytest.approx(0.28295, rel=1e-4)


def test_current_against_a_hand_calculation():
    flop = headers.read_flop(LIBERTY)
    assert headers.region_current(flop, 6) == pytest.approx(CURRENT, rel=1e-9)
    assert CURRENT == pytest.approx(22.637e-6, rel=1e-4)


@pytest.mark.parametrize("slew, load, expected", [
    (0.05, 0.002, 0.213652), (2.5, 0.12, 0.397274), (0.4, 0.014, (0.221648 + 0.232441)/2),
    (0.275, 0.008, (0.21797 + 0.221648)/2)])
def test_lookup_inside_the_table(slew, load, expected):
    library = headers.read_liberty(LIBERTY)
    pin = library.get_group("cell", "ug_dfrbp_1").get_group("pin", "Q")
    table = headers.internal_power(pin, "CLK", "case")["rise_power"]
    assert headers.lookup(table, {}, "case", slew, load) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slew, load", [(2.5*1.0001, 0.12), (0.05*0.9999, 0.002), (0.4, 0.12*1.0001),
                                        (0.4, 0.002*0.9999)])
def test_lookup_just_past_the_table(slew, load):
    library = headers.read_liberty(LIBERTY)
    pin = library.get_group("cell", "ug_dfrbp_1").get_group("pin", "Q")
    table = headers.internal_power(pin, "CLK", "case")["rise_power"]
    with pytest.raises(HeaderError, match="outside index"):
        headers.lookup(table, {}, "case", slew, load)


# header count

@pytest.mark.parametrize("drop_mv, expected", [(10.001, 5), (9.999, 4)])
def test_count_just_past_the_limit(drop_mv, expected):
    current = 100e-6
    ron = 4*drop_mv*1e-3/current
    assert headers.header_count(current, ron) == expected


@pytest.mark.parametrize("total_mv, expected", [(5.0, 2), (0.0, 2), (25.0, 3), (19.999, 2), (20.001, 3)])
def test_count_never_below_two(total_mv, expected):
    assert headers.header_count(total_mv*1e-3, 1.0) == expected


@pytest.mark.parametrize("current, ron", [(1e-5, 0.0), (1e-5, -100.0), (1e-5, math.nan), (-1e-5, 100.0),
                                          (math.inf, 100.0)])
def test_count_refuses_bad_figures(current, ron):
    with pytest.raises(HeaderError):
        headers.header_count(current, ron)


# liberty faults

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(HeaderError, match="cannot be read"):
        headers.read_flop(tmp_path / "none.lib")


def test_garbled_liberty_fails():
    with pytest.raises(HeaderError, match="liberty-parser refused it"):
        headers.read_flop(CASES / "headers_garbled.lib")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cell (ug_dfrbp_1)", "cell (ug_dfrbp_2)"), r"0 cell \(ug_dfrbp_1\) groups"),
    (lambda text: text.replace('related_pin : "CLK";', 'related_pin : "D";'),
     "pin Q: 0 groups of internal_power related to CLK"),
    (lambda text: text.replace("rise_power (energy_5x5)", "cell_rise (energy_5x5)", 1),
     "pin Q: 0 rise_power tables"),
    (lambda text: text.replace("pin (D)", "pin (DX)"), r"0 pin \(D\) groups"),
    (lambda text: text.replace("cell_leakage_power : 0.359992;", ""), "0 cell_leakage_power"),
    (lambda text: text.replace("0.0950389", "0.09x0389"), "is not a number"),
    (lambda text: text.replace('"0.185517, 0.184567,', '"0.185517,'), "values do not match"),
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "time_unit is 1ps"),
    (lambda text: text.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)"),
     "capacitive_load_unit"),
    (lambda text: text.replace("default_operating_conditions : slow_3p00V_125C",
                               "default_operating_conditions : typ_3p30V_25C"), "not slow_3p00V_125C"),
])
def test_liberty_without_a_figure_fails(tmp_path, edit, message):
    path = variant(tmp_path, LIBERTY, edit, ".lib")
    assert path.read_text() != LIBERTY.read_text()
    with pytest.raises(HeaderError, match=message):
        headers.read_flop(path)


# header run faults

def test_output_without_ron_fails():
    with pytest.raises(HeaderError, match="no value for ron_ohm"):
        headers.ron_from_output(NO_RON.read_text(), "case")


@pytest.mark.parametrize("line, message", [("ron_ohm = ", "no value"), ("ron_ohm = failed", "no value"),
                                           ("ron_ohm = -12.5", "not positive"), ("ron_ohm = 1e3x", "unparsable"),
                                           ("ron_ohm = 1497.15\nron_ohm = 1497.15", "printed twice")])
def test_output_with_a_bad_ron_fails(line, message):
    with pytest.raises(HeaderError, match=message):
        headers.ron_from_output(NO_RON.read_text() + line + "\n", "case")


def test_output_with_ron_is_read():
    assert headers.ron_from_output(NO_RON.read_text() + "ron_ohm = 1497.15\n", "case") == 1497.15


def test_header_without_its_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* no header here\n.subckt ug_tap VDD VNW VSS\n.ends\n")
    corner = headers.slow_corner(LIMITS)
    with pytest.raises(HeaderError, match=r"no \.subckt ug_hdr_x4"):
        headers.header_ron(netlist, corner, ROOT / "benches" / "hdr_dc.sp", tmp_path / "run")
    with pytest.raises(HeaderError, match="cannot be read"):
        headers.header_ron(tmp_path / "none.spice", corner, ROOT / "benches" / "hdr_dc.sp", tmp_path / "run")


# netlist

def test_census_of_the_case_netlists():
    assert headers.census(headers.read_netlist(FOUR), FOUR) == (4, 6)
    assert headers.census(headers.read_netlist(THREE), THREE) == (3, 6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("endmodule", ""), "0 complete modules"),
    (lambda text: text + "module extra (A);\n  input A;\nendmodule\n", "2 complete modules"),
    (lambda text: text.replace(".SLEEP(sleep), .SLEEPOUT(sleep_0)", "sleep, sleep_0"), "connections of u_hdr_0"),
    (lambda text: text.replace(".Q(rst_b));", ".Q(rst_b))"), "not understood"),
    (lambda text: text.replace("endmodule", "  assign DOUT = DIN;\nendmodule"), "statement 'assign"),
    (lambda text: text.replace("u_hdr_0", "sw_hdr_0"), "sw_hdr_0, which are neither"),
    (lambda text: text.replace(" sw_reg_", " reg_"), "no ug_dfrbp_1 in the switched region"),
    (lambda text: text.replace("u_hdr_1", "u_hdr_0"), "used twice: u_hdr_0"),
    (lambda text: "garbage\n" + text, "text outside the module"),
])
def test_netlist_that_cannot_be_read_fails(tmp_path, edit, message):
    path = variant(tmp_path, FOUR, edit, ".v")
    with pytest.raises(HeaderError, match=message):
        headers.census(headers.read_netlist(path), path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HeaderError, match="cannot be read"):
        headers.read_netlist(tmp_path / "none.v")


# command line

@pytest.fixture
def case_ron(monkeypatch):
    # 1600 ohm at the case current gives 36.2 mV over one header, so four are needed
    monkeypatch.setattr(headers, "header_ron", lambda *arguments: 1600.0)
    assert headers.header_count(CURRENT, 1600.0) == 4


def test_main_passes_when_the_netlist_has_the_count(tmp_path, case_ron, capsys):
    code, out = run_main(tmp_path, FOUR)
    assert code == 0, capsys.readouterr().err
    report = out.read_text()
    assert report.splitlines()[0].startswith(f"<!-- generated by pgctl.headers from {LIBERTY}")
    rows = figures(report)
    assert rows["header count N"] == "4"
    assert value(rows["drop at 3 headers"]) == pytest.approx(CURRENT*1600/3*1e3, rel=1e-3)
    assert value(rows["drop at 4 headers"]) == pytest.approx(CURRENT*1600/4*1e3, rel=1e-3)


def test_main_fails_when_the_netlist_count_differs(tmp_path, case_ron, capsys):
    code, _ = run_main(tmp_path, THREE)
    assert code == 1
    assert "has 3 ug_hdr_x4, but the drop limit asks for 4" in capsys.readouterr().err


@pytest.mark.parametrize("liberty, netlist, message", [
    ("none.lib", FOUR, "cannot be read"), (CASES / "headers_garbled.lib", FOUR, "liberty-parser refused it"),
    (LIBERTY, "none.v", "cannot be read")])
def test_main_fails_on_a_bad_input(tmp_path, case_ron, capsys, liberty, netlist, message):
    liberty = tmp_path / liberty if isinstance(liberty, str) else liberty
    netlist = tmp_path / netlist if isinstance(netlist, str) else netlist
    code, out = run_main(tmp_path, netlist, liberty)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# the real files, one ngspice run

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    folder = tmp_path_factory.mktemp("headers")
    arguments = [item for pair in REAL.items() for item in pair]
    result = subprocess.run([sys.executable, "-m", "pgctl.headers", *arguments, "--out", str(folder / "headers.md"),
                             "--work", str(folder / "run")], cwd=ROOT, capture_output=True, text=True)
    assert (folder / "headers.md").is_file(), result.stderr
    return result, (folder / "headers.md").read_text()


def test_real_figures_hang_together(real):
    _, report = real
    assert report.splitlines()[0] == ("<!-- generated by pgctl.headers from views/lib/ughvsync_slow_3p00V_125C.lib, "
                                      "build/extracted/ug_hdr_x4.spice, benches/hdr_dc.sp, block/pgctl/pgctl.v -->")
    rows = figures(report)
    count = int(rows["header count N"])
    current, ron = value(rows["region current"])*1e-6, value(rows["header Ron"])
    assert value(rows[f"drop at {count} headers"]) <= 10
    assert count == 2 or value(rows[f"drop at {count - 1} headers"]) > 10
    assert value(rows[f"drop at {count} headers"]) == pytest.approx(current*ron/count*1e3, rel=2e-3)

    # four study fingers at ss in parallel; the pillar and rails add a few ohm
    with open(SWEEP) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["corner"] == "ss" and float(row["l_um"]) == pytest.approx(0.40)
                and float(row["w_um"]) == pytest.approx(1.21)]
    assert len(rows) == 1
    assert ron == pytest.approx(float(rows[0]["ron_ohm"])/4, rel=0.10)


def test_pgctl_has_the_header_count_it_needs(real):
    result, _ = real
    assert result.returncode == 0, result.stderr
