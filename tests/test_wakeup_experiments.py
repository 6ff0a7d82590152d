import math
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from char.corners import load
from char.spice import SimulationError
from wakeup import bench, experiments, plot, report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL = load(ROOT / "signoff" / "ughvsync.limits.toml")[0]
VDD = TYPICAL.vdd

# the stand-in region of tests/cases/wakeup_experiments_region.sp
TRICKLE_OHM = 500.0
MAIN_OHM = 100.0
RAIL_OHM = 2.0
NODE_F = 1e-12
NODES = 3
STATIC_OHM = 100e3
LOAD_OHM = 3.3e3
OFF_OHM = 20e6
DIN_OHM = 10e9


def stand_in(case="wakeup_experiments_region.sp", cells=None):
    return SimpleNamespace(text=(CASES / case).read_text(), netlists=[],
                           cells=cells or {"cell_b": "rail_b", "cell_c": "rail_c"}, vddv_ends=("rail_a", "rail_c"))


def parallel(*resistances):
    return 1/sum(1/value for value in resistances)


def charge_time(share, source_ohm):
    """Time for the far end to reach share of VDD through source_ohm against the static load."""
    steady = VDD*STATIC_OHM/(STATIC_OHM + source_ohm)
    tau = parallel(source_ohm, STATIC_OHM)*NODES*NODE_F
    return tau*math.log(steady/(steady - share*VDD))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wakeup")
    region = stand_in()
    return {name: function(region, TYPICAL, folder / name) for name, function in experiments.EXPERIMENTS.items()}


# figures against hand values

def test_trickle_t95_is_an_rc_charge_through_the_trickle_switch(runs):
    run = runs["trickle"]
    assert run.figures["trickle_t95_ns"] == pytest.approx(charge_time(0.95, TRICKLE_OHM + RAIL_OHM)*1e9, rel=0.02)
    # the plain R C ln 20 lies within 3 % of it, because the static load draws little
    assert run.figures["trickle_t95_ns"] == pytest.approx(TRICKLE_OHM*NODES*NODE_F*math.log(20)*1e9, rel=0.03)
    assert run.where["trickle_t95_ns"] == "cell_c"


def test_peak_current_is_vdd_over_the_trickle_switch(runs):
    for run, name in ((runs["trickle"], "trickle_inrush_ma"), (runs["wakeup"], "inrush_ma"),
                      (runs["reset"], "reset_inrush_ma")):
        assert run.figures[name] == pytest.approx(VDD/TRICKLE_OHM*1e3, rel=0.02)


def test_t99_comes_from_the_trickle_before_the_main_chain(runs):
    assert runs["wakeup"].figures["t99_ns"] == pytest.approx(charge_time(0.99, TRICKLE_OHM + RAIL_OHM)*1e9, rel=0.02)
    assert runs["wakeup"].figures["main_delay_ns"] == pytest.approx(experiments.MAIN_DELAY_NS, abs=0.01)


def test_main_step_is_the_rise_from_the_trickle_level_to_the_level_of_both(runs):
    trickle = VDD*STATIC_OHM/(STATIC_OHM + TRICKLE_OHM + RAIL_OHM)
    both = VDD*STATIC_OHM/(STATIC_OHM + parallel(TRICKLE_OHM, MAIN_OHM) + RAIL_OHM)
    assert runs["wakeup"].figures["main_step_mv"] == pytest.approx((both - trickle)*1e3, rel=0.03)


def test_reset_turns_the_main_chain_on_at_the_second_rising_edge(runs):
    figures = runs["reset"].figures
    assert figures["reset_main_delay_ns"] == pytest.approx(experiments.PERIOD_NS + experiments.RESET_LEAD_NS, abs=0.01)
    assert figures["reset_edge_gap_ns"] == pytest.approx(0, abs=0.01)


def test_droop_is_the_divider_of_the_clocked_load_and_both_chains(runs):
    load_ohm = parallel(LOAD_OHM, STATIC_OHM)
    low = VDD*load_ohm/(load_ohm + parallel(TRICKLE_OHM, MAIN_OHM) + RAIL_OHM)
    assert runs["droop"].figures["droop_mv"] == pytest.approx((VDD - low)*1e3, rel=0.02)
    assert runs["droop"].where["droop_mv"] == "cell_c"
    average = 0.5*low/LOAD_OHM + VDD/STATIC_OHM
    assert runs["droop"].figures["droop_supply_ua"] == pytest.approx(average*1e6, rel=0.02)
    assert runs["droop"].figures["droop_din_toggles"] == 1


def test_sleep_figures_are_the_balance_of_the_off_switches_and_the_leakage(runs):
    figures, where = runs["sleep"].figures, runs["sleep"].where
    off = parallel(OFF_OHM, OFF_OHM)
    assert figures["region_sleep_vdd_na"] == pytest.approx(VDD/(off + STATIC_OHM)*1e9, rel=0.02)
    assert figures["region_sleep_vddv_mv"] == pytest.approx(VDD*STATIC_OHM/(off + STATIC_OHM)*1e3, rel=0.02)
    assert figures["region_sleep_input_pa"] == pytest.approx(VDD/DIN_OHM*1e12, rel=0.02)
    assert where["region_sleep_input_pa"] == "DIN"
    assert abs(figures["region_sleep_vddv_drift_mv"]) < 0.01


def test_sleep_entered_from_the_on_state_settles_at_the_same_balance(runs):
    # the stand-in's time constant asleep is 0.3 us, so both sleep runs have settled after 10 us
    figures = runs["entered"].figures
    off = parallel(OFF_OHM, OFF_OHM)
    assert figures["entered_vddv_mv"] == pytest.approx(VDD*STATIC_OHM/(off + STATIC_OHM)*1e3, rel=0.02)
    assert abs(figures["entered_vddv_drift_mv"]) < 0.01


def test_sleep_entered_starts_from_the_on_state(runs, tmp_path):
    # the same run cut at 20 ns still holds VDDV near VDD, which a start from 0 V would not
    early = experiments.entered(stand_in(), TYPICAL, tmp_path / "early", stop_ns=20.0, drift_ns=10.0)
    assert early.figures["entered_vddv_mv"] > 0.9*VDD*1e3


def test_the_wakeup_run_writes_curves_that_the_plot_reads(runs):
    time, vddv, current = plot.curve(stand_in(), runs["wakeup"])
    assert time[0] < 0 < time[-1]
    assert vddv[-1] == pytest.approx(VDD, rel=0.01)
    # sampled every 0.1 ns, so the peak of a 1.5 ns decay is cut by up to 7 %
    assert current.max() == pytest.approx(VDD/TRICKLE_OHM*1e3, rel=0.1)


# worst of cells

def test_worst_cell_is_the_same_whichever_order_the_cells_come_in(tmp_path):
    for cells in ({"cell_b": "rail_b", "cell_c": "rail_c"}, {"cell_c": "rail_c", "cell_b": "rail_b"}):
        run = experiments.trickle(stand_in(cells=cells), TYPICAL, tmp_path / "_".join(cells))
        assert run.where == {"trickle_t95_ns": "cell_c", "trickle_t99_ns": "cell_c"}


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_greatest_and_least_in_both_orders(values):
    assert experiments.greatest(values) == ("b", 2.0)
    assert experiments.least(values) == ("a", 1.0)


def test_per_cell_follows_each_cells_node():
    region = SimpleNamespace(cells={"x": "N1", "y": "n2", "z": "n1"}, vddv_ends=())
    assert experiments.nodes(region) == {"n1": ["x", "z"], "n2": ["y"]}
    assert experiments.per_cell(region, {"low_0": 3.0, "low_1": 2.9}, "low_") == {"x": 3.0, "z": 3.0, "y": 2.9}
    figures = experiments.droop_figures(region, TYPICAL, {"low_0": 3.0, "low_1": 2.9, "supply": 1e-6, "peak": 1e-3},
                                        "f", [0, 1])
    assert figures.where["droop_mv"] == "y"
    assert figures.figures["droop_mv"] == pytest.approx((VDD - 2.9)*1e3)


def test_main_step_takes_the_larger_excursion_either_way():
    region = SimpleNamespace(cells={"x": "n1"}, vddv_ends=())
    values = {"t_sleep": 5e-9, "t_main": 55e-9, "peak": 1e-3, "t99_0": 7e-9}
    up = experiments.wakeup_figures(region, {**values, "at_0": 3.2, "top_0": 3.25, "low_0": 3.19}, "f")
    down = experiments.wakeup_figures(region, {**values, "at_0": 3.2, "top_0": 3.21, "low_0": 3.15}, "f")
    assert up.figures["main_step_mv"] == pytest.approx(50)
    assert down.figures["main_step_mv"] == pytest.approx(50)


def test_no_cells_fails():
    with pytest.raises(experiments.MeasurementError):
        experiments.nodes(SimpleNamespace(cells={}, vddv_ends=()))
    with pytest.raises(experiments.MeasurementError):
        experiments.greatest({})


# failures

def test_a_node_that_never_charges_fails(tmp_path):
    with pytest.raises(SimulationError, match="t95_|never triggered|no value"):
        experiments.trickle(stand_in("wakeup_experiments_region_stuck.sp"), TYPICAL, tmp_path)


def test_a_garbled_region_fails(tmp_path):
    with pytest.raises(SimulationError):
        experiments.sleep(stand_in("wakeup_experiments_region_garbled.sp"), TYPICAL, tmp_path)


def test_garbled_or_missing_curves_fail(tmp_path):
    with pytest.raises(experiments.MeasurementError, match="garbled|names"):
        plot.read_waves(CASES / "wakeup_experiments_waves_garbled.txt")
    with pytest.raises(experiments.MeasurementError, match="cannot be read"):
        plot.read_waves(tmp_path / "waves.txt")


def test_a_figure_given_twice_fails():
    first = experiments.Run("a", Path("a"), {"droop_mv": 1.0})
    with pytest.raises(experiments.MeasurementError):
        experiments.merge([first, experiments.Run("b", Path("b"), {"droop_mv": 2.0})])


# stimulus

def test_din_pattern_is_fixed_and_toggles_at_the_stated_activity():
    cycles = experiments.SETTLE_CYCLES + experiments.DROOP_CYCLES
    levels = experiments.din_pattern(cycles)
    assert levels == experiments.din_pattern(cycles)
    toggles = [cycle for cycle in range(cycles) if levels[cycle] != ([0] + levels)[cycle]]
    assert len(toggles) == round(experiments.ACTIVITY*experiments.DROOP_CYCLES)
    assert all(cycle >= experiments.SETTLE_CYCLES for cycle in toggles)


def test_reset_trickle_leads_a_rising_edge_and_the_main_follows_two_edges_later():
    trickle_ns, main_ns = experiments.reset_times()
    edges = [experiments.FIRST_EDGE_NS + index*experiments.PERIOD_NS for index in range(6)]
    after = [edge for edge in edges if edge > trickle_ns]
    assert after[0] - trickle_ns == pytest.approx(experiments.RESET_LEAD_NS)
    assert main_ns == pytest.approx(after[1])


# limits and the choice of Nt

HEADERS = report.Headers(0.101, 0.404, 2)
SUPPLIES = {report.TYPICAL: 3.3, report.SLOW: 3.0, report.FAST: 3.6}


@pytest.mark.parametrize("figure, corner, bound", [
    ("trickle_t95_ns", report.TYPICAL, 25.0), ("trickle_t95_ns", report.SLOW, 25.0), ("trickle_t95_ns", report.FAST, None),
    ("inrush_ma", report.TYPICAL, 2.0), ("inrush_ma", report.SLOW, None), ("inrush_ma", report.FAST, None),
    ("reset_inrush_ma", report.TYPICAL, 2.0), ("reset_inrush_ma", report.SLOW, None),
    ("droop_mv", report.SLOW, 150.0), ("droop_mv", report.TYPICAL, None),
    ("region_sleep_vdd_na", report.SLOW, 2*(0.101 + 2*0.404)), ("region_sleep_vdd_na", report.TYPICAL, None),
    ("region_sleep_input_pa", report.TYPICAL, 1000.0), ("region_sleep_input_pa", report.SLOW, 1000.0),
    ("t99_ns", report.TYPICAL, None), ("main_step_mv", report.SLOW, None), ("region_sleep_vddv_mv", report.SLOW, None)])
def test_limits_and_a_value_just_past_each(figure, corner, bound):
    found = report.limit(figure, corner, SUPPLIES[corner], 1, HEADERS)
    assert found == (None if bound is None else pytest.approx(bound))
    if bound is not None:
        assert report.meets(bound, found)
        assert not report.meets(bound*1.001, found)


def test_sleep_current_limit_grows_with_the_trickle_count():
    assert report.limit("region_sleep_vdd_na", report.SLOW, 3.0, 3, HEADERS) == pytest.approx(2*(3*0.101 + 2*0.404))


def sweep(rows):
    """{nt: {corner: figures}} from (t95 typ, t95 slow, in-rush typ, reset in-rush typ) a count."""
    table = {}
    for trickle, (typical, slow, inrush, reset) in rows.items():
        table[trickle] = {report.TYPICAL: {"trickle_t95_ns": typical, "inrush_ma": inrush, "reset_inrush_ma": reset},
                          report.SLOW: {"trickle_t95_ns": slow, "inrush_ma": 9.0, "reset_inrush_ma": 9.0},
                          report.FAST: {"trickle_t95_ns": 99.0, "inrush_ma": 9.0, "reset_inrush_ma": 9.0}}
    return table


def choose(rows):
    return report.choose(sweep(rows), SUPPLIES, HEADERS)


def test_choice_is_the_least_count_that_meets_every_judged_limit():
    rows = {1: (20.0, 25.01, 1.0, 1.0), 2: (15.0, 24.0, 1.9, 1.9), 3: (10.0, 18.0, 2.5, 2.5)}
    assert choose(rows) == 2
    assert choose(dict(reversed(rows.items()))) == 2
    assert choose({**rows, 1: (20.0, 25.0, 1.0, 1.0)}) == 1
    assert choose({**rows, 2: (15.0, 24.0, 2.001, 1.9)}) is None
    assert choose({**rows, 2: (15.0, 24.0, 1.9, 2.001)}) is None


def test_when_no_count_passes_the_report_names_the_remedy():
    slow = {1: (30.0, 40.0, 1.5, 1.5), 2: (26.0, 30.0, 2.5, 2.5)}
    assert choose(slow) is None
    remedies = report.shortfall(sweep(slow), SUPPLIES, HEADERS)
    assert len(remedies) == 1 and "longer trickle phase" in remedies[0] and "80 ns" in remedies[0]
    strong = {1: (10.0, 12.0, 2.2, 1.5), 2: (8.0, 9.0, 3.0, 3.0)}
    assert choose(strong) is None
    remedies = report.shortfall(sweep(strong), SUPPLIES, HEADERS)
    assert len(remedies) == 1 and "weaker trickle header" in remedies[0]


def test_a_missing_judged_figure_fails():
    table = sweep({1: (20.0, 20.0, 1.0, 1.0)})
    del table[1][report.SLOW]["trickle_t95_ns"]
    with pytest.raises(report.ReportError, match="trickle_t95_ns"):
        report.choose(table, SUPPLIES, HEADERS)


# kit figures and the sweep file

def test_ioff_comes_from_the_header_datasheets():
    found = report.headers(2)
    assert (found.ioff_trickle_na, found.ioff_main_na) == (0.101, 0.404)
    assert found.summed_na(1) == pytest.approx(0.909)


@pytest.mark.parametrize("case", ["wakeup_experiments_readme_no_ioff.md", "wakeup_experiments_readme_ioff_ua.md",
                                  "wakeup_experiments_missing.md"])
def test_a_dc_table_without_ioff_in_na_fails(case):
    with pytest.raises(report.ReportError):
        report.ioff_na(CASES / case)


def test_a_garbled_or_unsigned_sweep_fails(tmp_path):
    unsigned = tmp_path / "unsigned.csv"
    unsigned.write_text(",".join(report.COLUMNS) + "\n1,typ_3p30V_25C,tt,3.3,25,droop_mv,1,mV,,run\n")
    with pytest.raises(report.ReportError, match="generated"):
        report.read(unsigned)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# generated by test: runs=1\n" + ",".join(report.COLUMNS)
                       + "\none,typ_3p30V_25C,tt,3.3,25,droop_mv,1,mV,,run\n")
    rows, _ = report.read(garbled)
    with pytest.raises(report.ReportError, match="garbled"):
        report.tables(rows, garbled)
    short = tmp_path / "short.csv"
    short.write_text("# generated by test: runs=1\n" + ",".join(report.COLUMNS)
                     + "\n1,typ_3p30V_25C,tt,3.3,25,droop_mv,1,mV,,run\n")
    rows, _ = report.read(short)
    with pytest.raises(report.ReportError, match="lacks"):
        report.tables(rows, short)


def test_plots_are_byte_identical_on_a_rerun(tmp_path):
    time = numpy.linspace(-5, 120, 50)
    series = {report.TYPICAL: {1: (time, numpy.tanh(time), time*0.01), 2: (time, numpy.tanh(2*time), time*0.02)}}
    for name in ("first.svg", "second.svg"):
        plot.draw(tmp_path / name, series, "VDDV (V)", 1, "test")
    assert (tmp_path / "first.svg").read_bytes() == (tmp_path / "second.svg").read_bytes()


def test_bench_without_its_corner_fails(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER"):
        bench.main()


@pytest.mark.parametrize("text, message", [
    (None, "No such file"), (".subckt ug_hdr_x16 SLEEP SLEEPOUT VDD VDDV VSS\n.ends\n", "holds no .subckt ug_hdr_x4")])
def test_bench_without_the_trickle_netlist_fails(monkeypatch, tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    for name, value in (("CORNER", "typ_3p30V_25C"), ("PROCESS", "tt"), ("VDD", "3.3"), ("TEMP", "25"),
                        ("DIR", str(tmp_path)), ("NETLIST", str(netlist))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(SystemExit, match=message):
        bench.main()



def test_the_netlist_and_the_header_count_take_the_studys_choice():
    from pgctl import headers

    rows, facts = report.read()
    table, _, vdd, _ = report.tables(rows)
    chosen = report.choose(table, vdd, report.headers(int(facts["main"])))
    trickle, main, _ = headers.census(headers.read_netlist(ROOT / "block" / "pgctl" / "pgctl.v"), "pgctl.v")
    assert chosen == headers.TRICKLE_HEADERS == trickle
    assert int(facts["main"]) == main
