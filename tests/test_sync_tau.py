import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from char.spice import SimulationError, parse, simulate
from sync_tau import bench, loop, plot, report, tau

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "ug_sync2rbp_1.spice"
LIBERTY = ROOT / "views" / "lib" / "ughvsync_typ_3p30V_25C.lib"
TYPICAL = tau.corners("ug_sync2rbp_1")[0]
VDD = TYPICAL.vdd

NOMINAL = 470e-12
LIMIT = 3.6e-9
OFFSETS = [10.0**(-12 - index/2) for index in range(17)]


def synthetic(tau_s, intercept_s, offsets=OFFSETS, nominal=NOMINAL, limit=LIMIT):
    """Delays on the line, floored at a nominal-like knee and clipped at the next clock edge (None)."""
    points = []
    for offset in offsets:
        delay = intercept_s - tau_s*math.log(offset)
        if delay < 1.5*nominal:
            delay = nominal*(1 + 0.3*(delay/nominal - 1)) if delay > nominal else nominal
        points.append((offset, None if delay >= limit else delay))
    return points


# fit

def test_fit_recovers_a_known_tau_and_leaves_out_nominal_and_clipped_points():
    points = synthetic(70e-12, -1.27e-9)
    points += [(1e-21, LIMIT), (3e-22, LIMIT + 1e-12), (1e-22, None), (1e-11, NOMINAL), (2e-11, 1.02*NOMINAL)]
    found = tau.fit(points, NOMINAL, LIMIT)
    assert found.tau == pytest.approx(70e-12, rel=1e-9)
    assert found.intercept == pytest.approx(-1.27e-9, rel=1e-9)
    assert found.residual < 1e-18
    assert all(2*NOMINAL < delay < LIMIT for _, delay in found.used)
    assert {offset for offset, _ in found.used}.isdisjoint({1e-21, 3e-22, 1e-22, 1e-11, 2e-11})


@pytest.mark.parametrize("delay, kept", [(2*NOMINAL*1.0001, True), (2*NOMINAL*0.9999, False),
                                         (LIMIT*0.9999, True), (LIMIT, False)])
def test_band_edges(delay, kept):
    assert tau.in_band(delay, NOMINAL, LIMIT) is kept


def test_too_few_points_in_the_band_fail_with_a_message():
    points = [(offset, delay) for offset, delay in synthetic(70e-12, -1.27e-9) if delay and delay < 1.3e-9]
    band = [point for point in points if tau.in_band(point[1], NOMINAL, LIMIT)]
    assert len(band) >= tau.MIN_POINTS
    tau.fit(band[:tau.MIN_POINTS], NOMINAL, LIMIT)
    with pytest.raises(tau.TauError, match=rf"only {tau.MIN_POINTS - 1} points lie in the metastable band"):
        tau.fit(band[:tau.MIN_POINTS - 1] + [(1e-11, NOMINAL)], NOMINAL, LIMIT)


def test_residual_is_the_rms_about_the_line():
    offsets = [1e-15, 1e-16, 1e-17, 1e-18]
    error = 2e-12
    points = [(offset, 1.2e-9 + 70e-12*index*math.log(10) + sign*error)
              for index, (offset, sign) in enumerate(zip(offsets, (1, -1, -1, 1)))]
    found = tau.fit(points, NOMINAL, LIMIT)
    assert found.tau == pytest.approx(70e-12, rel=1e-9)
    assert found.residual == pytest.approx(error, rel=1e-6)


@pytest.mark.parametrize("points", [[(0.0, 1e-9)], [(-1e-15, 1e-9)], [(1e-15, float("nan"))], [("1e-15", 1e-9)]])
def test_garbled_points_fail(points):
    with pytest.raises(tau.TauError, match="is not a sweep point"):
        tau.fit(points + synthetic(70e-12, -1.27e-9), NOMINAL, LIMIT)


def test_a_delay_that_shrinks_toward_balance_fails():
    points = [(offset, 2e-9 + 70e-12*math.log(offset/1e-20)) for offset in (1e-16, 1e-17, 1e-18, 1e-19)]
    with pytest.raises(tau.TauError, match="does not grow"):
        tau.fit(points, NOMINAL, LIMIT)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_the_larger_tau_of_the_two_edges_is_reported(order):
    fits = {"rise": tau.fit(synthetic(68e-12, -1.27e-9), NOMINAL, LIMIT),
            "fall": tau.fit(synthetic(72e-12, -1.52e-9), NOMINAL, LIMIT)}
    label, found = tau.worst({edge: fits[edge] for edge in order})
    assert label == "fall" and found.tau == pytest.approx(72e-12, rel=1e-9)
    swapped = {"rise": fits["fall"], "fall": fits["rise"]}
    label, found = tau.worst({edge: swapped[edge] for edge in order})
    assert label == "rise" and found.tau == pytest.approx(72e-12, rel=1e-9)


@pytest.mark.parametrize("residual, chosen", [(0.0999, "fall"), (0.1001, "rise")])
def test_a_fit_that_is_not_a_straight_line_is_never_chosen(residual, chosen):
    rise = tau.Fit(68e-12, -1.27e-9, 1e-12, (), NOMINAL, LIMIT)
    fall = tau.Fit(72e-12, -1.5e-9, residual*72e-12, (), NOMINAL, LIMIT)
    assert tau.worst({"rise": rise, "fall": fall})[0] == chosen
    assert tau.worst({"fall": fall, "rise": rise})[0] == chosen


def test_no_straight_fit_fails():
    bent = tau.Fit(72e-12, -1.5e-9, 20e-12, (), NOMINAL, LIMIT)
    with pytest.raises(tau.TauError, match="none of 1 fits"):
        tau.worst({"fall": bent})


def test_no_fit_to_choose_from_fails():
    with pytest.raises(tau.TauError):
        tau.worst({})


# T0 and MTBF against a hand calculation

def test_t0_and_mtbf_by_hand():
    found = tau.Fit(50e-12, -1e-9, 0.0, (), NOMINAL, LIMIT)
    # window: 2 exp(-1 ns / 50 ps) = 2 exp(-20) = 4.1223e-9 s
    assert found.t0 == pytest.approx(4.1223e-9, rel=1e-4)
    # 100 ns / (50 ps ln 10) = 868.589, less log10(4.1223e-9 s * 1e7 * 1e6) = 4.6151
    assert tau.log10_mtbf(found.tau, found.t0, 1e7, 1e6, 100e-9) == pytest.approx(863.974, abs=1e-3)
    # the fitted line gives back its own intercept and slope
    assert found.delay(1.0) == pytest.approx(-1e-9)
    assert found.delay(1e-18) - found.delay(1e-17) == pytest.approx(50e-12*math.log(10))


@pytest.mark.parametrize("arguments", [(0.0, 1e-9, 1e7, 1e6, 1e-7), (5e-11, 0.0, 1e7, 1e6, 1e-7),
                                       (5e-11, 1e-9, 1e7, -1e6, 1e-7)])
def test_mtbf_refuses_what_is_not_positive(arguments):
    with pytest.raises(tau.TauError):
        tau.log10_mtbf(*arguments)


# sweep points and their runs

def test_offsets_must_stay_ten_bisection_steps_from_balance():
    width = 2.0**-73
    assert len(tau.sweep_dts(-80e-12, width, [10*width], ["captured"])) == 1
    with pytest.raises(tau.TauError, match="within ten bisection steps"):
        tau.sweep_dts(-80e-12, width, [9.99*width], ["captured"])
    (_, _, early), (_, _, late) = tau.sweep_dts(-80e-12, 1e-22, [1e-15], tau.SIDES)
    assert early < -80e-12 < late


def values(**changes):
    found = {"t_clk": 5e-9, "t_out": 5.47e-9, "delay": 0.47e-9, "t_low": 5.2e-9, "t_high": 5.6e-9, "q_before": 0.0,
             "q_clip": VDD, "q_max": VDD, "q_min": 0.0}
    return found | changes


def test_judge_reads_the_state_at_the_next_clock_edge():
    flop = tau.sync2(EXTRACTED)
    assert tau.judge(flop, TYPICAL, "rise", 0.0, values(), "run").state == "new"
    assert tau.judge(flop, TYPICAL, "rise", 0.0, values(q_clip=0.099*VDD, t_out=None, delay=None), "run").state == "old"
    assert tau.judge(flop, TYPICAL, "rise", 0.0, values(q_clip=0.101*VDD), "run").state == "unresolved"
    assert tau.judge(flop, TYPICAL, "rise", 0.0, values(q_clip=0.899*VDD), "run").state == "unresolved"
    assert tau.judge(flop, TYPICAL, "fall", 0.0, values(q_before=VDD, q_clip=0.0), "run").state == "new"
    # the kit's net1 holds the complement of D
    kit = tau.kit_dfrbp(Path("sg13g2_stdcell.spice"))
    kit_corner = tau.corners("sg13g2_dfrbp_1")[0]
    assert tau.judge(kit, kit_corner, "rise", 0.0, values(q_before=1.2, q_clip=0.0), "run").state == "new"


def test_the_latch_settles_at_its_last_rail_crossing():
    flop = tau.sync2(EXTRACTED)
    assert tau.judge(flop, TYPICAL, "rise", 0.0, values(), "run").settle == pytest.approx(0.6e-9)
    assert tau.judge(flop, TYPICAL, "rise", 0.0, values(t_low=5.7e-9), "run").settle == pytest.approx(0.7e-9)
    assert tau.judge(flop, TYPICAL, "rise", 0.0, values(t_low=None, t_high=None), "run").settle is None
    hung = tau.judge(flop, TYPICAL, "rise", 0.0, values(q_clip=0.5*VDD), "run")
    assert hung.value("latch") is None and hung.value("output") is None
    done = tau.judge(flop, TYPICAL, "rise", 0.0, values(), "run")
    assert done.value("output") == pytest.approx(0.47e-9) and done.value("latch") == pytest.approx(0.6e-9)


@pytest.mark.parametrize("changes, message", [
    ({"q_before": 0.5*VDD}, "not at the old value"),
    ({"t_out": None, "delay": None}, "without crossing 50 %"),
    ({"delay": -1e-12}, "outside the measured CLK pulse"),
])
def test_judge_refuses_a_run_that_makes_no_sense(changes, message):
    with pytest.raises(SimulationError, match=message):
        tau.judge(tau.sync2(EXTRACTED), TYPICAL, "rise", 0.0, values(**changes), "run")


def test_point_status():
    run = tau.Run(0.0, None, VDD/2, VDD/2, "unresolved")
    assert tau.Point("captured", 1e-20, run).status == "clipped"
    assert tau.Point("kept", 1e-15, tau.Run(0.0, None, 0.0, 0.3, "old")).status == "no crossing"
    assert tau.Point("kept", 1e-15, tau.Run(0.0, 1e-9, VDD, VDD, "old")).status == "resolved"


def sweep_of(points):
    case = tau.Case(tau.sync2(EXTRACTED), TYPICAL, Path("run"))
    return tau.Sweep(case, "rise", tau.Balance(-80e-12, 1e-22, 45), NOMINAL,
                     [tau.Point(side, offset, tau.Run(0.0, delay, VDD, VDD, "new" if delay else "old"))
                      for side, offset, delay in points])


def test_a_kept_side_without_crossings_gives_no_fit_but_the_captured_side_must():
    lines = [("captured", offset, delay) for offset, delay in synthetic(70e-12, -1.27e-9, limit=tau.limit())]
    sweep = sweep_of(lines + [("kept", offset, None) for offset in OFFSETS])
    assert tau.side_fit(sweep, "kept") is None
    assert tau.side_fit(sweep, "captured").tau == pytest.approx(70e-12, rel=1e-9)
    with pytest.raises(tau.TauError, match="captured"):
        tau.side_fit(sweep_of([("captured", 1e-15, 1.1e-9)]), "captured")


def test_a_kept_side_fits_only_with_enough_points_in_the_band():
    band = [(offset, delay) for offset, delay in synthetic(75e-12, -1.3e-9, limit=tau.limit())
            if tau.in_band(delay, NOMINAL, tau.limit())]
    few = band[:tau.MIN_POINTS - 1] + [(1e-12, NOMINAL)]
    assert tau.fit_side("kept", few, NOMINAL, "case") is None
    assert tau.fit_side("kept", band[:tau.MIN_POINTS], NOMINAL, "case").tau == pytest.approx(75e-12, rel=1e-9)
    with pytest.raises(tau.TauError, match="case, captured side: only 3 points"):
        tau.fit_side("captured", few, NOMINAL, "case")


# measure, on a stand-in for ngspice

def test_measure_files_balance_nominal_and_sweep_under_their_own_case_and_edge(tmp_path, monkeypatch):
    slow = tau.corners("ug_sync2rbp_1")[1]
    balances = {(TYPICAL.name, "rise"): -310e-12, (TYPICAL.name, "fall"): -170e-12, (slow.name, "fall"): -90e-12}
    nominals = {(TYPICAL.name, "rise"): 470e-12, (TYPICAL.name, "fall"): 520e-12, (slow.name, "fall"): 610e-12}
    runs = []

    def point(flop, corner, edge, dt, folder, numerics=tau.BASE, header=None):
        runs.append(Path(folder))
        key = (corner.name, edge)
        offset = balances[key] - dt
        if offset <= 0:
            return tau.Run(dt, None, 0.0, 0.3, "old")
        # 1 ns ahead of balance gives the nominal delay, 70 ps a neper slower toward it
        return tau.Run(dt, nominals[key] + 70e-12*math.log(1e-9/offset), VDD, VDD, "new")

    monkeypatch.setattr(tau, "simulate_point", point)
    flop = tau.sync2(Path("ug_sync2rbp_1.spice"))
    offsets = (1e-11, 1e-12)
    typical = tau.Case(flop, TYPICAL, tmp_path / "typ", steps=20, offsets=offsets)
    late = tau.Case(flop, slow, tmp_path / "slow", edges=("fall",), steps=20, offsets=offsets)
    found = tau.measure([typical, late], lambda jobs: [job() for job in jobs])

    assert [[(sweep.case, sweep.edge) for sweep in sweeps] for sweeps in found] == \
        [[(typical, "rise"), (typical, "fall")], [(late, "fall")]]
    for sweep in (sweep for sweeps in found for sweep in sweeps):
        key = (sweep.case.corner.name, sweep.edge)
        assert isinstance(sweep.balance, tau.Balance)
        assert sweep.balance.runs == 22
        assert sweep.balance.width == pytest.approx(1e-9/2**20)
        assert abs(sweep.balance.dt0 - balances[key]) < sweep.balance.width
        assert isinstance(sweep.nominal, float)
        assert sweep.nominal == pytest.approx(nominals[key], rel=1e-5)
        assert [(item.side, item.offset) for item in sweep.points] == [
            ("captured", 1e-11), ("captured", 1e-12), ("kept", 1e-11), ("kept", 1e-12)]
        for item in sweep.points:
            sign = -1 if item.side == "captured" else 1
            assert item.run.dt == pytest.approx(sweep.balance.dt0 + sign*item.offset, abs=1e-18)
        assert [item.status for item in sweep.points] == ["resolved", "resolved", "no crossing", "no crossing"]
    assert len(runs) == 3*(22 + 1 + 4)
    assert sum(folder.name == "nominal" for folder in runs) == 3


# ngspice output

def test_a_plain_run_parses():
    text = (CASES / "sync_tau_run_ok.txt").read_text()
    found = tau.judge(tau.sync2(EXTRACTED), TYPICAL, "rise", -0.8e-9, parse("run", text, list(tau.NAMES), tau.OPTIONAL),
                      "run")
    assert found.delay == pytest.approx(467.872e-12) and found.state == "new"


@pytest.mark.parametrize("case, message", [("sync_tau_run_garbled.txt", "unparsable value for delay"),
                                           ("sync_tau_run_cut.txt", "no value for q_clip")])
def test_garbled_or_cut_ngspice_output_fails(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(SimulationError, match=message):
        parse("run", text, list(tau.NAMES), tau.OPTIONAL)


def test_a_netlist_without_the_cell_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(SimulationError):
        tau.simulate_point(tau.sync2(empty), TYPICAL, "rise", -0.8e-9, tmp_path / "run")


def test_loop_of_a_symmetric_pair_is_c_over_gm_less_gds():
    gm, gds, capacitance = 2e-4, 2e-5, 10e-15
    pair = loop.Loop(("a", "b"), (1.6, 1.6), numpy.array([[gds, gm], [gm, gds]]), numpy.diag([capacitance]*2))
    # 10 fF / (200 uS - 20 uS) = 55.56 ps
    assert pair.tau == pytest.approx(55.56e-12, rel=1e-3)
    stable = loop.Loop(("a", "b"), (1.6, 1.6), numpy.array([[gm, gds], [gds, gm]]), numpy.diag([capacitance]*2))
    with pytest.raises(tau.TauError, match="0 growing real roots"):
        stable.tau


def test_a_node_behind_a_conductance_folds_in_as_its_capacitance():
    gm, gds, capacitance, wire, load = 2e-4, 2e-5, 10e-15, 1e-3, 5e-15
    conductance = numpy.array([[gds, gm, 0.0], [gm, gds + wire, -wire], [0.0, -wire, wire]])
    capacitances = numpy.diag([capacitance, capacitance, load])
    folded_conductance, folded_capacitance = loop.fold(conductance, capacitances, 2)
    assert folded_conductance == pytest.approx(numpy.array([[gds, gm], [gm, gds]]))
    assert folded_capacitance == pytest.approx(numpy.diag([capacitance, capacitance + load]))
    three = loop.Loop(("a", "b", "c"), (1.6,)*3, conductance, capacitances)
    # det((gds + s c1)(gds + s c2) - gm^2) = 0 with c1 = 10 fF and c2 = 15 fF
    first, second = capacitance, capacitance + load
    rate = (-gds*(first + second) + math.sqrt((gds*(first + second))**2 - 4*first*second*(gds**2 - gm**2)))/(2*first*second)
    assert three.pair_tau == pytest.approx(1/rate, rel=1e-6)
    assert 55.56e-12 < three.tau < three.pair_tau


def test_loop_sources_must_idle_at_balance():
    loop.check_idle("run", ("a", "b"), [0.99e-6, -0.99e-6], -1e-3)
    with pytest.raises(SimulationError, match="source on b"):
        loop.check_idle("run", ("a", "b"), [0.0, 1.01e-6], -1e-3)


# study files

def test_study_csv_must_say_what_generated_it(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("study,flop\nbase,ug_sync2rbp_1\n")
    with pytest.raises(ValueError, match="what generated it"):
        report.read(path)
    path.write_text("# generated by hand: runs=1\nstudy,flop\n")
    with pytest.raises(ValueError, match="no rows"):
        report.read(path)


def test_a_garbled_sweep_row_fails():
    rows, _ = report.read(report.SWEEP_CSV)
    broken = [dict(row) for row in rows if row["study"] == "base" and row["corner"] == TYPICAL.name]
    broken[1]["delay_s"] = "1.2e-0.9"
    with pytest.raises(ValueError, match="garbled row"):
        report.group(broken)
    missing = [{key: value for key, value in row.items() if key != "dt0_s"} for row in broken]
    with pytest.raises(ValueError, match="garbled row"):
        report.group(missing)


# report and plot

def test_the_committed_report_and_plot_follow_from_the_csv_files(tmp_path):
    report.main(out=tmp_path)
    assert (tmp_path / "report.md").read_text() == report.REPORT.read_text()
    assert (tmp_path / "fit.svg").read_bytes() == report.PLOT.read_bytes()


def test_the_plot_is_the_same_on_a_rerun_and_holds_six_fits(tmp_path):
    rows, _ = report.read(report.SWEEP_CSV)
    edges = report.group(rows)
    for name in ("first.svg", "second.svg"):
        report.figure(edges, tmp_path / name)
    text = (tmp_path / "first.svg").read_text()
    assert (tmp_path / "second.svg").read_text() == text
    assert text.count('id="points_') == 6 and text.count('id="fit_') == 6
    assert "generated by studies/sync_tau/report.py (make study-tau) from sweep.csv" in text
    assert "abs(dt - dt0) (s)" in text and "from CLK at 50 % (ps)" in text


def test_a_missing_csv_fails_and_writes_nothing(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        report.main(sweep_csv=tmp_path / "sweep.csv", out=tmp_path)
    with pytest.raises(ValueError, match="cannot be read"):
        report.main(loop_csv=tmp_path / "loop.csv", out=tmp_path)
    assert not list(tmp_path.iterdir())


def first_delay(text):
    """The delay field of the first data row of the committed sweep, as written."""
    row = next(line for line in text.splitlines() if line.startswith(("tight,", "base,")))
    return f",{row.split(',')[12]},"


@pytest.mark.parametrize("old, new, message", [(first_delay, lambda value: value.replace("e-", "x0e-", 1), "garbled row"),
                                               (",base/sg13g2_dfrbp_1/fast_1p32V_m40C/fall/kept_20.0\n", "\n",
                                                "one value under each column")])
def test_a_garbled_csv_fails_and_writes_nothing(tmp_path, old, new, message):
    text = report.SWEEP_CSV.read_text()
    if callable(old):
        old = old(text)
        new = new(old)
    assert old in text
    (tmp_path / "sweep.csv").write_text(text.replace(old, new, 1))
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(ValueError, match=message):
        report.main(sweep_csv=tmp_path / "sweep.csv", out=out)
    assert not list(out.iterdir())


@pytest.mark.parametrize("series", [[], [("empty", [], None)], [("at balance", [(0.0, 500.0), (1e-15, 900.0)], None)],
                                    [("not finite", [(1e-15, math.nan)], None)]])
def test_the_plot_refuses_what_it_cannot_draw(tmp_path, series):
    with pytest.raises(ValueError):
        plot.chart(tmp_path / "fit.svg", "title", "x", "y", series, ())
    assert not (tmp_path / "fit.svg").exists()


def committed_edge(edge):
    rows, _ = report.read(report.SWEEP_CSV)
    edges = report.group(rows)
    return edges[("base", "ug_sync2rbp_1", TYPICAL.name, edge)]


def constraint(kind, edge):
    """The Liberty setup or hold of D at 0.4 ns on both pins, in seconds."""
    library = parse_liberty(LIBERTY.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "ug_sync2rbp_1")
    pin = next(group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "D")
    timing = next(group for group in pin.get_groups("timing") if str(group["timing_type"]).strip('"') == f"{kind}_rising")
    table = timing.get_groups(f"{edge}_constraint")[0]
    grid = numpy.array(table.get_array("values"), dtype=float)
    return grid[1][1]*1e-9


@pytest.mark.parametrize("edge", tau.EDGES)
def test_balance_lies_between_the_characterised_setup_and_hold(edge):
    found = committed_edge(edge)
    assert -constraint("setup", edge) < found.dt0 < constraint("hold", edge)


# simulations

def test_delay_and_sense_against_the_waveform(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run signoff extract"
    flop = tau.sync2(EXTRACTED)
    lines = tau.body(flop, TYPICAL, "rise", -0.8e-9, tau.BASE)
    lines.insert(lines.index(".endc"), "wrdata wave.txt v(clk) v(xdut.q1)")
    found = simulate(tmp_path / "early", "early D", EXTRACTED, TYPICAL, lines, list(tau.NAMES), tau.OPTIONAL)
    early = tau.judge(flop, TYPICAL, "rise", -0.8e-9, found, tmp_path)
    data = numpy.loadtxt(tmp_path / "early" / "wave.txt")
    time, clock, output = data[:, 0], data[:, 1], data[:, 3]

    def crossings(wave):
        above = wave > VDD/2
        index = numpy.flatnonzero(above[1:] != above[:-1])
        return time[index] + (VDD/2 - wave[index])*(time[index + 1] - time[index])/(wave[index + 1] - wave[index])

    start = tau.times()[0]
    edge = [moment for moment in crossings(clock) if moment > start][0]
    settled = [moment for moment in crossings(output) if moment > start][-1]
    assert early.state == "new"
    assert early.delay == pytest.approx(settled - edge, abs=1e-12)
    assert 0.2e-9 < early.delay < 1e-9

    late = tau.simulate_point(flop, TYPICAL, "rise", 0.2e-9, tmp_path / "late")
    assert late.state == "old" and late.delay is None


def test_fitted_tau_against_the_small_signal_loop(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run signoff extract"
    output, latch = (max(committed_edge(edge).fits[(measure, "captured")].tau for edge in tau.EDGES)
                     for measure in tau.MEASURES)
    found = loop.linearise(tau.sync2(EXTRACTED), TYPICAL, tmp_path)
    assert 1/1.5 < output/found.tau < 1.5
    assert 1/1.1 < latch/found.tau < 1.1
    # the pair alone folds in the slave node and q1 at full capacitance, so it is slower
    assert found.pair_tau > found.tau


# signoff bench

def test_bench_needs_the_signoff_settings(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "NETLIST", "HEADER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER is not set"):
        bench.main()


def test_bench_exits_nonzero_when_a_simulation_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench sync2_tau\n")
    (tmp_path / "header.spice").write_text("* typ\n.temp 25\n")
    environment = dict(os.environ, SIGNOFF_CORNER=TYPICAL.name, SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3",
                       SIGNOFF_TEMP="25", SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    result = subprocess.run([sys.executable, "-m", "sync_tau.bench"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "tau_ps" not in result.stdout
