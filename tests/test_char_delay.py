import shutil
from pathlib import Path

import pytest

from char import delay
from char.cells import CELLS, Cell
from char.corners import LOADS, SLEWS, Corner, load
from char.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def stub(tmp_path, text):
    """A copy of ug_hdr_x4's description whose netlist is a stand-in written here."""
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "ug_hdr_x4.spice").write_text(text)
    return CELLS["ug_hdr_x4"]


def typical():
    return next(corner for corner in load(ROOT / "signoff" / "ughvsync.limits.toml") if corner.process == "tt")


def test_rise_energy_against_the_hand_calculation(tmp_path):
    # the stand-in charges 20 fF inside and the load from the supply: internal rise energy 20 fF x VDD^2
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cell = stub(tmp_path, (CASES / "ug_hdr_x4_switches.sp").read_text())
    corner = typical()
    events = delay.point(cell, corner, "buffer", "SLEEPOUT", 0.4, 0.05, tmp_path / "run", tmp_path)
    rise_delay, rise_slew, rise_energy, edge = events["up"]
    assert edge == "rise"
    assert rise_energy == pytest.approx(20e-3*corner.vdd**2, rel=0.02)
    fall_energy = events["down"][2]
    assert abs(fall_energy) < 0.02*rise_energy
    assert 0 < rise_delay < 1 and 0 < rise_slew < 1


def test_missing_netlist_names_the_folder(tmp_path):
    cell = CELLS["ug_hdr_x4"]
    with pytest.raises(SimulationError, match=str(tmp_path / "run")):
        delay.point(cell, typical(), "buffer", "SLEEPOUT", 0.4, 0.05, tmp_path / "run", tmp_path)


def test_output_that_never_moves_fails(tmp_path):
    cell = stub(tmp_path, (CASES / "ug_hdr_x4_stuck.sp").read_text())
    with pytest.raises(SimulationError, match="never triggered"):
        delay.point(cell, typical(), "buffer", "SLEEPOUT", 0.4, 0.05, tmp_path / "run", tmp_path)


def point_result(delays):
    return {name: (value, 0.1, 0.2, "fall") for name, value in delays.items()}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_clear_keeps_the_slower_state_in_either_order(order):
    delays = {"low": 0.5, "high": 0.7}
    key = ("RESET_B", "Q", "clear", "positive_unate")
    results = [(key, row, column, point_result({name: delays[name] for name in order}))
               for row in range(len(SLEWS)) for column in range(len(LOADS))]
    [arc] = delay.collect(results)
    assert arc["cell_fall"][0][0] == 0.7 and "cell_rise" not in arc


def test_missing_point_fails():
    key = ("CLK", "Q", "rising_edge", "non_unate")
    results = [(key, 0, 0, point_result({"up": 0.5}))]
    with pytest.raises(ValueError, match="missing points"):
        delay.collect(results)


def test_arc_senses():
    kinds = {(kind, output, timing, sense) for kind, _, output, timing, sense in delay.arcs(CELLS["ug_dfrbp_1"])}
    assert ("clear", "Q", "clear", "positive_unate") in kinds
    assert ("clear", "Q_N", "preset", "negative_unate") in kinds
    assert ("clock", "Q", "rising_edge", "non_unate") in kinds
    assert {arc[4] for arc in delay.arcs(CELLS["ug_rstsync_1"]) if arc[0] == "clock"} == {"positive_unate"}


# flop stimuli, built without simulating

def library_flops():
    import tomllib
    with open(ROOT / "signoff" / "ughvsync.toml", "rb") as handle:
        names = tomllib.load(handle)["library"]["cells"]
    return [CELLS[name] for name in names if CELLS[name].kind == "flop"]


def ramps(wave):
    """(start, end) of every ramp of a wave, from its points."""
    points = wave.points
    return [(points[index][0], points[index + 1][0]) for index in range(1, len(points) - 1, 2)]


def test_every_stage_count_is_covered():
    assert sorted({cell.stages for cell in library_flops()}) == [1, 2]


@pytest.mark.parametrize("cell", library_flops(), ids=lambda cell: cell.name)
@pytest.mark.parametrize("kind", ["clock", "clear"])
def test_flop_stimuli_keep_their_phases(cell, kind):
    build = delay.flop_clock_stimulus if kind == "clock" else delay.flop_clear_stimulus
    for slew in SLEWS:
        for load_pf in LOADS:
            sources, events, stop = build(cell, slew, load_pf, 3.3)
            assert set(sources) == {"CLK", "RESET_B"} | ({"D"} if "D" in cell.inputs else set())
            assert events

            # every wave moves forward in time, by whole ramps
            for pin, wave in sources.items():
                times = [time for time, _ in wave.points]
                assert times == sorted(times) and len(set(times)) == len(times), f"{pin} at {slew} ns"
                assert wave.points[-1][0] <= stop

            # RESET_B starts low and is released before the first measured edge
            reset = sources["RESET_B"].points
            assert reset[0][1] == 0.0
            release = next(time for time, value in reset if value == 3.3)
            assert release < events[0].start

            # events in time order, each ramp inside its own phase and no other input moving there
            for before, after in zip(events, events[1:]):
                assert before.stop <= after.start
            for event in events:
                assert event.start < event.stop <= stop
                own = [(start, end) for start, end in ramps(sources[event.input_pin]) if start == event.start]
                assert len(own) == 1, f"{event.name}: no ramp of {event.input_pin} at {event.start} ns"
                assert own[0][1] <= event.stop
                for pin, wave in sources.items():
                    for start, end in ramps(wave):
                        if (pin, start) != (event.input_pin, event.start):
                            assert end <= event.start or start >= event.stop, \
                                f"{pin} moves at {start} ns inside {event.name} ({event.start} to {event.stop} ns)"


@pytest.mark.parametrize("kind, load, step", [
    ("buffer", LOADS[-1], 5), ("clock", LOADS[0], 5), ("clear", 0.008, 5), ("clock", 0.0081, 20),
    ("clear", LOADS[2], 20), ("clock", LOADS[-1], 20),
])
def test_largest_step_follows_the_kind_and_load(kind, load, step):
    assert delay.max_step_ps(kind, load) == step


def test_deck_takes_the_step_it_is_given():
    cell = CELLS["ug_dfrbp_1"]
    sources, events, stop = delay.flop_clock_stimulus(cell, SLEWS[0], LOADS[0], 3.3)
    body, _ = delay.deck(cell, sources, events, stop, "Q_N", LOADS[0], 3.3, 5)
    assert [line for line in body if line.startswith("tran ")] == [f"tran 1p {stop + 0.1}n 0 5p"]
