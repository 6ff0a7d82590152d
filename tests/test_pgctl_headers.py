import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import spice
from pgctl import headers
from pgctl.headers import HeaderError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "headers_slow.lib"
TWO_CHAINS = CASES / "headers_pgctl_two_chains.v"
TWO_TRICKLE = CASES / "headers_pgctl_two_trickle.v"
ONE_MAIN = CASES / "headers_pgctl_one_main.v"
NO_MAIN = CASES / "headers_pgctl_no_main.v"
NO_RON = CASES / "headers_run_no_ron.txt"
LIMITS = ROOT / "signoff" / "ughvsync.limits.toml"
SWEEP = ROOT / "studies" / "header_sizing" / "sweep.csv"
BENCH = ROOT / "benches" / "hdr_dc.sp"
SUPPLY_ON_LINE_TWO = CASES / "headers_bench_supply_on_line_two.sp"
REAL = {"--liberty": "views/lib/ughvsync_slow_3p00V_125C.lib", "--header": "build/extracted/ug_hdr_x4.spice",
        "--main-header": "build/extracted/ug_hdr_x16.spice", "--netlist": "block/pgctl/pgctl.v"}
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


def case_arguments(tmp_path, changes=None):
    """Command line on the case Liberty and netlist and the real header netlists, with changes by option."""
    options = {"--liberty": LIBERTY, "--header": ROOT / REAL["--header"],
               "--main-header": ROOT / REAL["--main-header"], "--netlist": TWO_CHAINS, "--limits": LIMITS,
               "--out": tmp_path / "headers.md", "--work": tmp_path / "run"}
    options.update(changes or {})
    return [str(item) for pair in options.items() for item in pair]


def run_main(tmp_path, netlist, liberty=LIBERTY):
    code = headers.main(case_arguments(tmp_path, {"--netlist": netlist, "--liberty": liberty}))
    return code, tmp_path / "headers.md"


def meeting_current(ron_trickle, ron_main, main):
    """The current whose drop with one ug_hdr_x4 and main ug_hdr_x16 is exactly the limit."""
    return headers.DROP_LIMIT_V*(1/ron_trickle + main/ron_main)


def study_ron(corner):
    with open(SWEEP) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["corner"] == corner and float(row["l_um"]) == pytest.approx(0.40)
                and float(row["w_um"]) == pytest.approx(1.21)]
    assert len(rows) == 1, f"{SWEEP}: {len(rows)} rows for {corner}, L 0.40 um, W 1.21 um"
    return float(rows[0]["ron_ohm"])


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

def test_trickle_count_is_one():
    assert headers.TRICKLE_HEADERS == 1


@pytest.mark.parametrize("main, share, expected", [(2, 0.9999, 2), (2, 1.0001, 3), (5, 0.9999, 5), (5, 1.0001, 6)])
def test_count_just_inside_and_just_past_the_limit(main, share, expected):
    current = share*meeting_current(1500.0, 380.0, main)
    count = headers.main_count(current, 1500.0, 380.0)
    assert count == expected
    assert headers.drop(current, 1500.0, 380.0, 1, count) <= headers.DROP_LIMIT_V
    assert headers.drop(current, 1500.0, 380.0, 1, count - 1) > headers.DROP_LIMIT_V or count == 2


@pytest.mark.parametrize("current", [0.0, 1e-9, 5e-6])
def test_count_never_below_two(current):
    assert headers.main_count(current, 1500.0, 380.0) == 2


@pytest.mark.parametrize("ron_trickle, ron_main, expected", [(25.0, 70.0, 5), (70.0, 25.0, 3), (20.0, 110.0, 6),
                                                             (110.0, 20.0, 2)])
def test_unequal_rons_in_both_orders(ron_trickle, ron_main, expected):
    # 1 mA within 10 mV asks for 100 mS, of which the trickle header gives 1/ron_trickle
    count = headers.main_count(1e-3, ron_trickle, ron_main)
    assert count == expected
    assert count == max(2, math.ceil(ron_main*(0.1 - 1/ron_trickle)))


def test_drop_is_the_current_over_both_chains():
    assert headers.drop(1e-3, 100.0, 40.0, 1, 2) == pytest.approx(1e-3/(1/100 + 2/40), rel=1e-12)
    assert headers.drop(1e-3, 100.0, 40.0, 0, 0) == math.inf


@pytest.mark.parametrize("current, ron_trickle, ron_main", [
    (1e-5, 0.0, 380.0), (1e-5, -100.0, 380.0), (1e-5, math.nan, 380.0), (1e-5, 1500.0, 0.0),
    (1e-5, 1500.0, -100.0), (1e-5, 1500.0, math.inf), (-1e-5, 1500.0, 380.0), (math.inf, 1500.0, 380.0),
    (math.nan, 1500.0, 380.0)])
def test_count_refuses_bad_figures(current, ron_trickle, ron_main):
    with pytest.raises(HeaderError):
        headers.main_count(current, ron_trickle, ron_main)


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

def test_output_without_ron_x16_fails():
    assert "ron_x4_ohm = 1497.15" in NO_RON.read_text()
    with pytest.raises(HeaderError, match="no value for ron_x16_ohm"):
        headers.rons_from_output(NO_RON.read_text(), "case")


def test_output_without_ron_x4_fails():
    output = NO_RON.read_text().replace("ron_x4_ohm = 1497.15\n", "") + "ron_x16_ohm = 378.41\n"
    with pytest.raises(HeaderError, match="no value for ron_x4_ohm"):
        headers.rons_from_output(output, "case")


@pytest.mark.parametrize("line, message", [
    ("ron_x16_ohm = ", "no value"), ("ron_x16_ohm = failed", "no value"), ("ron_x16_ohm = -12.5", "not positive"),
    ("ron_x16_ohm = 0", "ron_x16_ohm is 0.0, not positive"), ("ron_x16_ohm = 1e3x", "unparsable"),
    ("ron_x16_ohm = 378.41\nron_x16_ohm = 378.41", "printed twice"), ("ron_x16_ohm = nan", "value for ron_x16_ohm")])
def test_output_with_a_bad_ron_x16_fails(line, message):
    with pytest.raises(HeaderError, match=message):
        headers.rons_from_output(NO_RON.read_text() + line + "\n", "case")


@pytest.mark.parametrize("figure, message", [("-1497.15", "ron_x4_ohm is -1497.15, not positive"),
                                             ("0", "ron_x4_ohm is 0.0, not positive")])
def test_output_with_a_bad_ron_x4_fails(figure, message):
    output = NO_RON.read_text().replace("ron_x4_ohm = 1497.15", f"ron_x4_ohm = {figure}")
    with pytest.raises(HeaderError, match=message):
        headers.rons_from_output(output + "ron_x16_ohm = 378.41\n", "case")


def test_output_with_both_rons_is_read():
    assert headers.rons_from_output(NO_RON.read_text() + "ron_x16_ohm = 378.41\n", "case") == (1497.15, 378.41)


def test_header_netlists_without_their_subcircuits_fail(tmp_path):
    trickle, main = ROOT / REAL["--header"], ROOT / REAL["--main-header"]
    tap = tmp_path / "cell.spice"
    tap.write_text("* no header here\n.subckt ug_tap VDD VNW VSS\n.ends\n")
    both = tmp_path / "both.spice"
    both.write_text(trickle.read_text() + main.read_text())
    corner = headers.slow_corner(LIMITS)
    for netlists, message in [((tap, main), r"cell.spice: no \.subckt ug_hdr_x4"),
                              ((trickle, tap), r"cell.spice: no \.subckt ug_hdr_x16"),
                              ((trickle, trickle), r"no \.subckt ug_hdr_x16"),
                              ((both, main), r"2 \.subckt ug_hdr_x16, expected one"),
                              ((tmp_path / "none.spice", main), "none.spice: cannot be read"),
                              ((trickle, tmp_path / "none.spice"), "none.spice: cannot be read")]:
        with pytest.raises(HeaderError, match=message):
            headers.header_rons(*netlists, corner, BENCH, tmp_path / "run")
    assert not (tmp_path / "run").exists()



def test_one_run_takes_both_cdl_headers_as_x_instances(tmp_path, monkeypatch):
    runs = []

    def run(folder, title, netlist, corner, body, names):
        runs.append(Path(netlist).read_text())
        return {"ron_x4_ohm": 1500.0, "ron_x16_ohm": 380.0}

    monkeypatch.setattr(headers.spice, "simulate", run)
    cdl = [ROOT / "cells" / cell / f"{cell}.cdl" for cell in ("ug_hdr_x4", "ug_hdr_x16")]
    assert headers.header_rons(*cdl, headers.slow_corner(LIMITS), BENCH, tmp_path / "run") == (1500.0, 380.0)
    assert len(runs) == 1
    assert re.findall(r"(?im)^\.subckt (\S+)", runs[0]) == ["ug_hdr_x4", "ug_hdr_x16"]
    assert not re.search(r"(?m)^M", runs[0])
    assert len(re.findall(r"(?m)^XMP_H\d+ ", runs[0])) == 4 + 16


def test_only_the_title_line_of_the_bench_is_left_out(tmp_path, monkeypatch):
    decks = []

    def run(folder, title, netlist, corner, body, names):
        decks.append(spice.write_deck(folder, title, netlist, corner, body).read_text().splitlines())
        return {"ron_x4_ohm": 1500.0, "ron_x16_ohm": 380.0}

    monkeypatch.setattr(headers.spice, "simulate", run)
    cdl = [ROOT / "cells" / cell / f"{cell}.cdl" for cell in ("ug_hdr_x4", "ug_hdr_x16")]
    headers.header_rons(*cdl, headers.slow_corner(LIMITS), SUPPLY_ON_LINE_TWO, tmp_path / "run")
    [deck] = decks
    bench = SUPPLY_ON_LINE_TWO.read_text().splitlines()
    assert deck[0] == bench[0]
    assert deck.count("VVDD vdd 0 {vdd}") == 1
    # the deck writer adds the models, corner and netlist after the title, then the bench's cards follow in order
    assert deck[-(len(bench) - 1):] == bench[1:]


# netlist

@pytest.mark.parametrize("netlist, expected", [(TWO_CHAINS, (1, 2, 6)), (TWO_TRICKLE, (2, 2, 6)),
                                               (ONE_MAIN, (1, 1, 6)), (NO_MAIN, (1, 0, 6))])
def test_census_of_the_case_netlists(netlist, expected):
    assert headers.census(headers.read_netlist(netlist), netlist) == expected


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("endmodule", ""), "0 complete modules"),
    (lambda text: text + "module extra (A);\n  input A;\nendmodule\n", "2 complete modules"),
    (lambda text: text.replace(".SLEEP(sleep), .SLEEPOUT(trickle_off)", "sleep, trickle_off"),
     "connections of u_hdr_t0"),
    (lambda text: text.replace(".Q(rst_b));", ".Q(rst_b))"), "not understood"),
    (lambda text: text.replace("endmodule", "  assign DOUT = DIN;\nendmodule"), "statement 'assign"),
    (lambda text: text.replace("u_hdr_m0 ", "sw_hdr_m0 "), "sw_hdr_m0, which are neither"),
    (lambda text: text.replace(" sw_reg_", " reg_"), "no ug_dfrbp_1 in the switched region"),
    (lambda text: text.replace("u_hdr_m1", "u_hdr_m0"), "used twice: u_hdr_m0"),
    (lambda text: "garbage\n" + text, "text outside the module"),
])
def test_netlist_that_cannot_be_read_fails(tmp_path, edit, message):
    path = variant(tmp_path, TWO_CHAINS, edit, ".v")
    assert path.read_text() != TWO_CHAINS.read_text()
    with pytest.raises(HeaderError, match=message):
        headers.census(headers.read_netlist(path), path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HeaderError, match="cannot be read"):
        headers.read_netlist(tmp_path / "none.v")


# command line

@pytest.fixture
def case_rons(monkeypatch):
    # 1600 and 400 ohm give 6.8 mV at the case current with one ug_hdr_x16 beside the ug_hdr_x4
    monkeypatch.setattr(headers, "header_rons", lambda *arguments: (1600.0, 400.0))
    assert headers.main_count(CURRENT, 1600.0, 400.0) == 2


@pytest.fixture
def case_rons_three(monkeypatch):
    # 4000 and 1100 ohm give 10.95 mV with two ug_hdr_x16 and 7.6 mV with three
    monkeypatch.setattr(headers, "header_rons", lambda *arguments: (4000.0, 1100.0))
    assert headers.main_count(CURRENT, 4000.0, 1100.0) == 3


def test_main_passes_when_the_netlist_has_both_counts(tmp_path, case_rons, capsys):
    code, out = run_main(tmp_path, TWO_CHAINS)
    assert code == 0, capsys.readouterr().err
    report = out.read_text()
    assert report.splitlines()[0] == (f"<!-- generated by pgctl.headers from {LIBERTY}, {ROOT / REAL['--header']}, "
                                      f"{ROOT / REAL['--main-header']}, {headers.BENCH}, {TWO_CHAINS}, {LIMITS} -->")
    rows = figures(report)
    assert rows["trickle count Nt"] == "1"
    assert rows["main count Nm"] == "2"
    assert rows["ug_hdr_x4 in the netlist"] == "1"
    assert rows["ug_hdr_x16 in the netlist"] == "2"
    assert value(rows["trickle header Ron (ug_hdr_x4)"]) == 1600
    assert value(rows["main header Ron (ug_hdr_x16)"]) == 400
    assert value(rows["parallel resistance at 1 ug_hdr_x4 and 2 ug_hdr_x16"]) == pytest.approx(1/(1/1600 + 2/400),
                                                                                              rel=1e-3)
    assert value(rows["drop at 1 ug_hdr_x4 and 1 ug_hdr_x16"]) == pytest.approx(CURRENT/(1/1600 + 1/400)*1e3, rel=1e-3)
    assert value(rows["drop at 1 ug_hdr_x4 and 2 ug_hdr_x16"]) == pytest.approx(CURRENT/(1/1600 + 2/400)*1e3, rel=1e-3)
    assert "1 ug_hdr_x4 and 2 ug_hdr_x16" in capsys.readouterr().out


def test_main_fails_with_one_trickle_header_too_many(tmp_path, case_rons, capsys):
    code, out = run_main(tmp_path, TWO_TRICKLE)
    assert code == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert "has 2 ug_hdr_x4, but the trickle chain takes 1" in err
    assert "ug_hdr_x16" not in err
    assert figures(out.read_text())["ug_hdr_x4 in the netlist"] == "2"


@pytest.mark.parametrize("netlist, rons, found, wanted", [
    (ONE_MAIN, "case_rons", 1, 2), (TWO_CHAINS, "case_rons_three", 2, 3), (NO_MAIN, "case_rons", 0, 2)])
def test_main_fails_with_too_few_main_headers(tmp_path, capsys, request, netlist, rons, found, wanted):
    request.getfixturevalue(rons)
    code, _ = run_main(tmp_path, netlist)
    assert code == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert f"has {found} ug_hdr_x16, but the drop limit asks for {wanted}" in err
    assert "ug_hdr_x4," not in err


def test_main_names_both_faults_on_one_line(tmp_path, case_rons, capsys):
    netlist = variant(tmp_path, TWO_TRICKLE, lambda text: text.replace(
        "  ug_hdr_x16 u_hdr_m1 (.SLEEP(main_0), .SLEEPOUT(main_off));\n", ""), ".v")
    code, _ = run_main(tmp_path, netlist)
    assert code == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert "has 2 ug_hdr_x4, but the trickle chain takes 1 and 1 ug_hdr_x16, but the drop limit asks for 2" in err


@pytest.mark.parametrize("liberty, netlist, message", [
    ("none.lib", TWO_CHAINS, "cannot be read"),
    (CASES / "headers_garbled.lib", TWO_CHAINS, "liberty-parser refused it"), (LIBERTY, "none.v", "cannot be read")])
def test_main_fails_on_a_bad_input(tmp_path, case_rons, capsys, liberty, netlist, message):
    liberty = tmp_path / liberty if isinstance(liberty, str) else liberty
    netlist = tmp_path / netlist if isinstance(netlist, str) else netlist
    code, out = run_main(tmp_path, netlist, liberty)
    assert code == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and message in err
    assert not out.exists()


@pytest.mark.parametrize("option", ["--header", "--main-header"])
def test_main_fails_on_a_missing_header_netlist(tmp_path, capsys, option):
    assert headers.main(case_arguments(tmp_path, {option: tmp_path / "none.spice"})) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "none.spice: cannot be read" in err
    assert not (tmp_path / "headers.md").exists()


def test_main_fails_on_a_run_without_ron_x16(tmp_path, monkeypatch, capsys):
    def run(folder, title, netlist, corner, body, names):
        return spice.parse(folder, NO_RON.read_text(), names)

    monkeypatch.setattr(headers.spice, "simulate", run)
    assert headers.main(case_arguments(tmp_path)) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "no value for ron_x16_ohm" in err
    assert not (tmp_path / "headers.md").exists()


# the real files, one ngspice run

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    folder = tmp_path_factory.mktemp("headers")
    arguments = [item for pair in REAL.items() for item in pair]
    result = subprocess.run([sys.executable, "-m", "pgctl.headers", *arguments, "--out", str(folder / "headers.md"),
                             "--work", str(folder / "run")], cwd=ROOT, capture_output=True, text=True)
    assert (folder / "headers.md").is_file(), result.stderr
    assert len(list((folder / "run").glob("*.log"))) == 1
    return result, (folder / "headers.md").read_text()


def test_real_figures_hang_together(real):
    _, report = real
    assert report.splitlines()[0] == ("<!-- generated by pgctl.headers from views/lib/ughvsync_slow_3p00V_125C.lib, "
                                      "build/extracted/ug_hdr_x4.spice, build/extracted/ug_hdr_x16.spice, "
                                      "benches/hdr_dc.sp, block/pgctl/pgctl.v, signoff/ughvsync.limits.toml -->")
    rows = figures(report)
    trickle, main = int(rows["trickle count Nt"]), int(rows["main count Nm"])
    assert trickle == 1 and main >= 2
    current = value(rows["region current"])*1e-6
    ron_trickle, ron_main = value(rows["trickle header Ron (ug_hdr_x4)"]), value(rows["main header Ron (ug_hdr_x16)"])
    assert value(rows[f"drop at {trickle} ug_hdr_x4 and {main} ug_hdr_x16"]) <= 10
    assert main == 2 or value(rows[f"drop at {trickle} ug_hdr_x4 and {main - 1} ug_hdr_x16"]) > 10
    parallel = 1/(trickle/ron_trickle + main/ron_main)
    assert value(rows[f"parallel resistance at {trickle} ug_hdr_x4 and {main} ug_hdr_x16"]) == pytest.approx(parallel,
                                                                                                           rel=2e-3)
    assert value(rows[f"drop at {trickle} ug_hdr_x4 and {main} ug_hdr_x16"]) == pytest.approx(current*parallel*1e3,
                                                                                            rel=2e-3)

    # study fingers at ss in parallel; the pillar and rails add a few ohm
    finger = study_ron("ss")
    assert ron_trickle == pytest.approx(finger/4, rel=0.10)
    assert ron_main == pytest.approx(finger/16, rel=0.10)


def test_pgctl_has_the_header_counts_it_needs(real):
    result, _ = real
    assert result.returncode == 0, result.stderr
