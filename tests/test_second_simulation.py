import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy
import pytest

import second_simulation as second
from second_simulation import CONSTRAINT_TOLERANCE, ENERGY_TOLERANCE, LEAKAGE_TOLERANCE, LIBERTY, ROOT, Race

CELLS = ("ug_sync2rbp_1", "ug_rstsync_1")
WORKERS = 3


@dataclass(frozen=True)
class Point:
    """One constraint table point, with the table whose values a swap puts in its place."""
    race: Race
    clock_slew: float
    pin_slew: float
    row: int
    column: int
    partner: tuple

    @property
    def name(self):
        return f"{self.race.cell}-{self.race.kind}-{self.race.pin}-{self.race.edge}"

    def table(self):
        return (self.race.pin, f"{self.race.kind}_rising", f"{self.race.edge}_constraint")


# Setup is taken at CLK 0.05 ns and D 0.4 ns, where the setup time of a falling D is about twice that of a
# rising one. Hold is taken at a D slew of 2.5 ns, the only column where both edges lie far enough from zero
# for a 10 % band to be wider than the search's resolution. Recovery is taken at RESET_B 2.5 ns, where removal
# is a tenth of it, and removal at CLK 0.4 ns and RESET_B 0.05 ns, where recovery is near zero. The swap
# tests check on the committed Liberty that each pair still lies apart by more than the tolerance.
def setup_hold(kind, level, clock_slew, pin_slew, row, column):
    other = "fall" if level else "rise"
    return Point(Race("ug_sync2rbp_1", kind, "D", level), clock_slew, pin_slew, row, column,
                 ("D", f"{kind}_rising", f"{other}_constraint"))


def reset_race(cell, kind, clock_slew, pin_slew, row, column):
    other = "removal" if kind == "recovery" else "recovery"
    return Point(Race(cell, kind, "RESET_B", 1), clock_slew, pin_slew, row, column,
                 ("RESET_B", f"{other}_rising", "rise_constraint"))


POINTS = [
    setup_hold("setup", 1, 0.05, 0.4, 0, 1),
    setup_hold("setup", 0, 0.05, 0.4, 0, 1),
    setup_hold("hold", 1, 0.05, 2.5, 0, 2),
    setup_hold("hold", 0, 0.05, 2.5, 0, 2),
    *(reset_race(cell, "recovery", 0.05, 2.5, 0, 2) for cell in CELLS),
    *(reset_race(cell, "removal", 0.4, 0.05, 1, 0) for cell in CELLS),
]
IDS = [point.name for point in POINTS]

# Q rising on CLK at the middle slew and load, where the load's CV2 is about two thirds of the internal
# energy, so a figure that kept it would miss by far; the swap puts Q's falling energy on RESET_B in its place
ENERGY_CELL = "ug_rstsync_1"
ENERGY_SLEW = 0.4
ENERGY_LOAD = 0.02
ENERGY_ROW = ENERGY_COLUMN = 2

LEAKAGE_CELL = "ug_sync2rbp_1"
# the VDD part of a state's leakage against the drain currents of its off devices
HAND_BAND = 0.25

# Q_N falling on CLK at the least slew and load, where Q_N is the edge of a small inverter on Q with
# nothing but 2 fF to drive; the swap puts Q_N's rising transition of the same arc in its place
TRANSITION_CELL = "ug_dfrbp_1"
TRANSITION_SLEW = 0.05
TRANSITION_LOAD = 0.002
TRANSITION_ROW = TRANSITION_COLUMN = 0
# the figure that a largest step of 20 ps gave this point
COARSE_TRANSITION = 0.04743
EXTRACTED = (*CELLS, TRANSITION_CELL)


@pytest.fixture(scope="module")
def extracted():
    assert shutil.which("signoff"), "signoff is not on PATH, so no extracted netlist can be made"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for cell in EXTRACTED:
        if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            subprocess.run([sys.executable, "-m", "ughvsync.build", cell], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/ughvsync.toml", *EXTRACTED], cwd=ROOT, check=True,
                   capture_output=True)
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in EXTRACTED}
    for netlist in netlists.values():
        assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlists


@pytest.fixture(scope="module")
def liberty_text():
    return LIBERTY.read_text()


@pytest.fixture(scope="module")
def states():
    found = second.leakage_states(second.read_liberty(LIBERTY), LEAKAGE_CELL)
    return found, second.extremes(found)


@pytest.fixture(scope="module")
def measured(extracted, states, tmp_path_factory):
    """Every figure of the second simulation, in WORKERS threads of one ngspice run each."""
    folder = tmp_path_factory.mktemp("second")
    jobs = {point.name: (lambda point=point: second.search(folder / point.name, extracted[point.race.cell],
                                                           point.race, point.clock_slew, point.pin_slew))
            for point in POINTS}
    jobs["energy"] = lambda: second.energy_run(folder / "energy", extracted[ENERGY_CELL], ENERGY_CELL,
                                               ENERGY_SLEW, ENERGY_LOAD)
    jobs["transition"] = lambda: second.transition_run(folder / "transition", extracted[TRANSITION_CELL],
                                                       TRANSITION_CELL, TRANSITION_SLEW, TRANSITION_LOAD)
    for index, when in enumerate(states[1]):
        jobs[when] = lambda index=index, when=when: second.leakage_run(folder / f"leakage_{index}",
                                                                       extracted[LEAKAGE_CELL], LEAKAGE_CELL, when)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def committed(point, table=None, path=LIBERTY):
    pin, kind, name = table or point.table()
    liberty = second.read_liberty(path)
    return second.constraint(liberty, point.race.cell, pin, kind.split("_")[0], name.split("_")[0],
                             point.clock_slew, point.pin_slew)


def written(tmp_path, text, name="doctored.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


# constraints

@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_constraint_agrees_with_the_liberty(measured, liberty_text, point):
    found, runs = measured[point.name]
    stated = committed(point)
    assert runs == 3 + second.STEPS
    assert second.agrees(found, stated, CONSTRAINT_TOLERANCE), \
        f"{point.name}: second simulation {found*1e3:.1f} ps, Liberty {stated*1e3:.1f} ps"


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_doubled_constraint_fails(measured, liberty_text, tmp_path, point):
    span = second.table_span(liberty_text, point.race.cell, point.race.pin, point.table()[1], point.table()[2])
    path = written(tmp_path, second.doubled(liberty_text, span, point.row, point.column))
    stated = committed(point, path=path)
    assert stated == pytest.approx(2*committed(point), rel=1e-5)
    assert not second.agrees(measured[point.name][0], stated, CONSTRAINT_TOLERANCE)


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_swapped_constraint_fails(measured, liberty_text, tmp_path, point):
    own, other = committed(point), committed(point, point.partner)
    assert not second.agrees(own, other, CONSTRAINT_TOLERANCE), \
        f"{point.name}: {own:g} and {other:g} ns lie within the tolerance, so a swap goes unseen at this point"
    cell, pin = point.race.cell, point.race.pin
    spans = [second.table_span(liberty_text, cell, pin, kind, name) for _, kind, name in (point.table(), point.partner)]
    path = written(tmp_path, second.swapped(liberty_text, *spans))
    stated = committed(point, path=path)
    assert stated == pytest.approx(other, rel=1e-5)
    assert not second.agrees(measured[point.name][0], stated, CONSTRAINT_TOLERANCE)


# energy

def committed_energy(path=LIBERTY, related="CLK", edge="rise"):
    return second.energy(second.read_liberty(path), ENERGY_CELL, "Q", related, edge, ENERGY_SLEW, ENERGY_LOAD)


def test_energy_agrees_with_the_liberty(measured):
    found, stated = measured["energy"], committed_energy()
    assert second.agrees(found, stated, ENERGY_TOLERANCE), \
        f"second simulation {found*1e3:.1f} fJ, Liberty {stated*1e3:.1f} fJ"


def test_doubled_energy_fails(measured, liberty_text, tmp_path):
    span = second.power_span(liberty_text, ENERGY_CELL, "Q", "CLK", "rise_power")
    path = written(tmp_path, second.doubled(liberty_text, span, ENERGY_ROW, ENERGY_COLUMN))
    assert committed_energy(path) == pytest.approx(2*committed_energy(), rel=1e-5)
    assert not second.agrees(measured["energy"], committed_energy(path), ENERGY_TOLERANCE)


def test_swapped_energy_fails(measured, liberty_text, tmp_path):
    other = committed_energy(related="RESET_B", edge="fall")
    assert not second.agrees(committed_energy(), other, ENERGY_TOLERANCE), \
        "Q's rising and falling energies lie within the tolerance, so a swap goes unseen at this point"
    spans = [second.power_span(liberty_text, ENERGY_CELL, "Q", related, table)
             for related, table in (("CLK", "rise_power"), ("RESET_B", "fall_power"))]
    path = written(tmp_path, second.swapped(liberty_text, *spans))
    assert committed_energy(path) == pytest.approx(other, rel=1e-5)
    assert not second.agrees(measured["energy"], committed_energy(path), ENERGY_TOLERANCE)


def test_energy_under_the_other_edge_name_fails(liberty_text, tmp_path):
    start, end = second.power_span(liberty_text, ENERGY_CELL, "Q", "CLK", "rise_power")
    text = liberty_text[:start] + liberty_text[start:end].replace("rise_power", "fall_power", 1) + liberty_text[end:]
    with pytest.raises(second.SecondError, match="no rise_power table"):
        committed_energy(written(tmp_path, text))


# transition

def committed_transition(path=LIBERTY, edge="fall"):
    return second.transition(second.read_liberty(path), TRANSITION_CELL, "Q_N", "CLK", "rising_edge", edge,
                             TRANSITION_SLEW, TRANSITION_LOAD)


def transition_span(text, table="fall_transition"):
    return second.table_span(text, TRANSITION_CELL, "Q_N", "rising_edge", table)


def test_transition_agrees_with_the_liberty(measured):
    found, stated = measured["transition"], committed_transition()
    assert second.within(found, stated), \
        f"second simulation {found*1e3:.2f} ps, Liberty {stated*1e3:.2f} ps"


def test_doubled_transition_fails(measured, liberty_text, tmp_path):
    path = written(tmp_path, second.doubled(liberty_text, transition_span(liberty_text), TRANSITION_ROW,
                                            TRANSITION_COLUMN))
    assert committed_transition(path) == pytest.approx(2*committed_transition(), rel=1e-5)
    assert not second.within(measured["transition"], committed_transition(path))


def test_swapped_transition_fails(measured, liberty_text, tmp_path):
    other = committed_transition(edge="rise")
    assert not second.within(committed_transition(), other), \
        "Q_N's rising and falling transitions lie within the bound, so a swap goes unseen at this point"
    spans = [transition_span(liberty_text, table) for table in ("fall_transition", "rise_transition")]
    path = written(tmp_path, second.swapped(liberty_text, *spans))
    assert committed_transition(path) == pytest.approx(other, rel=1e-5)
    assert not second.within(measured["transition"], committed_transition(path))


def test_transition_of_the_coarse_step_fails(measured, liberty_text, tmp_path):
    path = written(tmp_path, second.replaced(liberty_text, transition_span(liberty_text), TRANSITION_ROW,
                                             TRANSITION_COLUMN, COARSE_TRANSITION))
    assert committed_transition(path) == pytest.approx(COARSE_TRANSITION, rel=1e-5)
    assert not second.within(measured["transition"], committed_transition(path))


def test_missing_transition_table_fails(liberty_text, tmp_path):
    start, end = transition_span(liberty_text)
    path = written(tmp_path, liberty_text[:start] + liberty_text[end:])
    with pytest.raises(second.SecondError, match="fall_transition"):
        committed_transition(path)


# leakage

def test_leakage_agrees_with_the_liberty(measured, states):
    values, chosen = states
    for when in chosen:
        found = measured[when].total
        assert second.agrees(found, values[when], LEAKAGE_TOLERANCE), \
            f"{when}: second simulation {found:.3f} pW, Liberty {values[when]:.3f} pW"


def test_leakage_against_the_off_devices(measured, states):
    for when in states[1]:
        figure = measured[when]
        assert figure.count > 0, f"{when}: no device is off across the supply"
        assert abs(figure.off - figure.vdd) <= HAND_BAND*figure.vdd, \
            f"{when}: {figure.count} off devices carry {figure.off:.3f} pW, the VDD pin {figure.vdd:.3f} pW"


@pytest.mark.parametrize("which", [0, 1], ids=["least", "greatest"])
def test_doubled_leakage_fails(measured, states, liberty_text, tmp_path, which):
    values, chosen = states
    when = chosen[which]
    path = written(tmp_path, second.with_leakage(liberty_text, second.leakage_span(liberty_text, LEAKAGE_CELL, when),
                                                 2*values[when]/1e3))
    stated = second.leakage_states(second.read_liberty(path), LEAKAGE_CELL)[when]
    assert stated == pytest.approx(2*values[when], rel=1e-5)
    assert not second.agrees(measured[when].total, stated, LEAKAGE_TOLERANCE)


def test_swapped_leakage_fails(measured, states, liberty_text, tmp_path):
    values, (least, greatest) = states
    assert not second.agrees(values[least], values[greatest], LEAKAGE_TOLERANCE), \
        "the least and greatest states lie within the tolerance, so a swap goes unseen"
    text = liberty_text
    for when, other in ((least, greatest), (greatest, least)):
        text = second.with_leakage(text, second.leakage_span(text, LEAKAGE_CELL, when), values[other]/1e3)
    doctored = second.leakage_states(second.read_liberty(written(tmp_path, text)), LEAKAGE_CELL)
    assert (doctored[least], doctored[greatest]) == pytest.approx((values[greatest], values[least]), rel=1e-5)
    for when in (least, greatest):
        assert not second.agrees(measured[when].total, doctored[when], LEAKAGE_TOLERANCE)


# readers and judges on inputs that must fail

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(second.SecondError, match="cannot be read"):
        second.read_liberty(tmp_path / "none.lib")


def test_garbled_liberty_fails(liberty_text, tmp_path):
    with pytest.raises(second.SecondError):
        second.read_liberty(written(tmp_path, liberty_text[:len(liberty_text)//2]))


def test_missing_constraint_table_fails(liberty_text, tmp_path):
    point = POINTS[1]
    start, end = second.table_span(liberty_text, point.race.cell, "D", "setup_rising", "fall_constraint")
    path = written(tmp_path, liberty_text[:start] + liberty_text[end:])
    with pytest.raises(second.SecondError, match="no fall_constraint of setup_rising"):
        committed(point, path=path)


def test_constraint_off_the_table_points_fails():
    point = POINTS[0]
    with pytest.raises(second.SecondError, match="not a table point"):
        second.constraint(second.read_liberty(LIBERTY), point.race.cell, "D", "setup", "rise", 0.1, 0.4)


def test_missing_leakage_states_fail(liberty_text, tmp_path):
    text = liberty_text
    while True:
        try:
            start, end = second.group_span(text, r"leakage_power \(\) {", text.index(f"cell ({LEAKAGE_CELL})"),
                                           second.group_span(text, rf"cell \({LEAKAGE_CELL}\) {{")[1])
        except second.SecondError:
            break
        text = text[:start] + text[end:]
    with pytest.raises(second.SecondError, match="no state"):
        second.leakage_states(second.read_liberty(written(tmp_path, text)), LEAKAGE_CELL)


@pytest.mark.parametrize("when", ["CLK & D & RESET_B & IQ2", "CLK & D & RESET_B & IQ2 & IQ1 & IQ1",
                                  "CLK & D + RESET_B & IQ2 & IQ1", "CLK & D & !RESET_B & IQ2 & !IQ1"])
def test_garbled_state_fails(when):
    with pytest.raises(second.SecondError):
        second.state_of(when, LEAKAGE_CELL)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(second.SecondError, match="no waveform"):
        second.read_wave(tmp_path / "none.txt", ("clk",))
    (tmp_path / "short.txt").write_text("0 0 0\n1e-9 1 1\n")
    with pytest.raises(second.SecondError, match="3 columns"):
        second.read_wave(tmp_path / "short.txt", ("clk", "q", "q1"))
    (tmp_path / "text.txt").write_text("0 0\n1e-9 nan\n")
    with pytest.raises(second.SecondError):
        second.read_wave(tmp_path / "text.txt", ("clk",))


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "state.raw").write_text("No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                                        "\t1\tv(q)\tvoltage\nValues:\n 0\t0\n\t0\n 1\t25e-9\n")
    with pytest.raises(second.SecondError, match="not an ASCII raw file"):
        second.raw_end(tmp_path / "state.raw")


def test_printed_figures_must_all_be_there_once():
    assert second.figures("i(vdd) = -1e-12\nv(q) = 3.3\n", ["i(vdd)", "v(q)"]) == {"i(vdd)": -1e-12, "v(q)": 3.3}
    with pytest.raises(second.SecondError, match="no value for v\\(q\\)"):
        second.figures("i(vdd) = -1e-12\n", ["i(vdd)", "v(q)"])
    with pytest.raises(second.SecondError, match="printed twice"):
        second.figures("v(q) = 1\nv(q) = 2\n", ["v(q)"])
    with pytest.raises(second.SecondError, match="not a number"):
        second.figures("v(q) = nothing\n", ["v(q)"])


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(second.SecondError, match="is missing"):
        second.race_run(tmp_path / "run", tmp_path / "none.spice", POINTS[0].race, 1.0, 0.05, 0.4)
    (tmp_path / "garbled.spice").write_text(".subckt ug_sync2rbp_1 CLK D RESET_B Q VDD VNW VSS\nthis is no device\n.ends\n")
    with pytest.raises(second.SecondError, match="ngspice"):
        second.race_run(tmp_path / "garbled", tmp_path / "garbled.spice", POINTS[0].race, 1.0, 0.05, 0.4)


# comparison, search and judge

@pytest.mark.parametrize("stated", [1.0, -1.0])
def test_agreement_just_inside_and_past_the_tolerance(stated):
    for measured, inside in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        assert second.agrees(stated*measured, stated, 0.10) is inside
    assert not second.agrees(-stated, stated, 0.10)


def test_transition_bound_just_inside_and_past():
    # 5 % of the simulated 0.1 ns, then the 2 ps floor at 0.02 ns
    for measured, stated, inside in ((0.1, 0.10499, True), (0.1, 0.10501, False), (0.1, 0.09501, True),
                                     (0.1, 0.09499, False), (0.02, 0.02199, True), (0.02, 0.02201, False),
                                     (0.02, 0.01801, True), (0.02, 0.01799, False)):
        assert second.within(measured, stated) is inside, (measured, stated)


def test_transition_bound_is_taken_from_the_simulation():
    assert not second.within(0.1, 0.10520)
    assert second.within(0.10520, 0.1)


def fall_waves(q_n_times, q_n_levels):
    time, clock = edge_wave([0, 4.0, 4.05, 10], [0, 0, 3.3, 3.3])
    _, q = edge_wave([0, 4.2, 4.3, 10], [0, 0, 3.3, 3.3])
    _, q_n = edge_wave(q_n_times, q_n_levels)
    return time, {"clk": clock, "q": q, "q_n": q_n}


def test_fall_of_a_straight_ramp_by_hand():
    # 0.1 ns from 3.3 V to 0 V, so 80 to 20 % takes 0.06 ns
    time, waves = fall_waves([0, 4.3, 4.4, 10], [3.3, 3.3, 0, 0])
    assert second.judge_fall("bench", time, waves, 4.0) == pytest.approx(0.06, abs=2e-3)


def test_fall_that_comes_back_fails():
    time, waves = fall_waves([0, 4.3, 4.4, 5.0, 5.1, 6.0, 6.1, 10], [3.3, 3.3, 0, 0, 3.3, 3.3, 0, 0])
    with pytest.raises(second.SecondError, match="q_n falls 2 and rises 1 times"):
        second.judge_fall("bench", time, waves, 4.0)


def test_fall_that_never_comes_fails():
    time, waves = fall_waves([0, 10], [3.3, 3.3])
    with pytest.raises(second.SecondError, match="not from 1 to 0"):
        second.judge_fall("bench", time, waves, 4.0)


def test_extremes_in_both_orders():
    assert second.extremes({"a": 1.0, "b": 3.0, "c": 2.0}) == ("a", "b")
    assert second.extremes({"b": 3.0, "c": 2.0, "a": 1.0}) == ("a", "b")


def test_bisection_lands_on_the_passing_side():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 0.3
    found = second.bisect(passes, -1.0, 3.0, 12)
    assert len(calls) == 14
    assert 0 <= found - 0.3 < 4.0/2**12
    with pytest.raises(second.SecondError, match="passes at"):
        second.bisect(passes, 0.5, 3.0, 4)
    with pytest.raises(second.SecondError, match="fails at"):
        second.bisect(passes, -1.0, 0.2, 4)


def edge_wave(times, levels):
    time = numpy.linspace(0.0, 10.0, 10001)
    return time, numpy.interp(time, times, levels)


def test_judge_times_q1_from_the_clock_edge():
    time, clock = edge_wave([0, 4.0, 4.1, 10], [0, 0, 3.3, 3.3])
    _, q1 = edge_wave([0, 4.4, 4.5, 10], [0, 0, 3.3, 3.3])
    outcome = second.judge_wave("bench", time, {"clk": clock, "q1": q1}, 0, 1, 2.0)
    assert outcome.ends and outcome.delay == pytest.approx(0.4, abs=1e-3)


def test_judge_fails_a_q1_that_crosses_back():
    time, clock = edge_wave([0, 4.0, 4.1, 10], [0, 0, 3.3, 3.3])
    _, q1 = edge_wave([0, 4.4, 4.5, 5.0, 5.1, 6.0, 6.1, 10], [0, 0, 3.3, 3.3, 0, 0, 3.3, 3.3])
    assert not second.judge_wave("bench", time, {"clk": clock, "q1": q1}, 0, 1, 2.0).ends


def test_judge_refuses_a_q1_away_from_its_stored_level():
    time, clock = edge_wave([0, 4.0, 4.1, 10], [0, 0, 3.3, 3.3])
    with pytest.raises(second.SecondError, match="not at its stored level"):
        second.judge_wave("bench", time, {"clk": clock, "q1": numpy.full_like(time, 1.0)}, 0, 1, 2.0)


def test_push_out_and_glitch_just_past_their_limits():
    reference = second.Outcome(True, delay=0.4)
    assert second.passes(second.Outcome(True, delay=0.4*1.0099), reference)
    assert not second.passes(second.Outcome(True, delay=0.4*1.0101), reference)
    assert not second.passes(second.Outcome(False, delay=0.4), reference)
    assert not second.passes(second.Outcome(False), reference)
    standing = second.Outcome(True, glitch=0.02)
    assert second.passes(second.Outcome(True, glitch=0.0299), standing)
    assert not second.passes(second.Outcome(True, glitch=0.0301), standing)
