import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from char import constraints, corners
from char.cells import CELLS
from char.corners import CONSTRAINT_SLEWS, ramp
from char.search import SearchError, boundary
from char.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TYP = {corner.name: corner for corner in corners.load(ROOT / "signoff" / "ughvsync.limits.toml")}["typ_3p30V_25C"]
DFF = CELLS["ug_dfrbp_1"]
VDD = TYP.vdd
FAR = 3.0


@pytest.fixture(scope="module")
def extracted():
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    subprocess.run(["signoff", "extract", "signoff/ughvsync.toml", DFF.name], cwd=ROOT, check=True, capture_output=True)
    netlist = DFF.netlist(ROOT)
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist


# plain transients, written here apart from the characteriser's decks

def pwl(start, edges):
    """A source from level start through (50 % time, level, slew) edges, all in ns."""
    level, points = start, [(0.0, start*VDD)]
    for time, new, slew in edges:
        full = ramp(slew)
        points += [(time - full/2, level*VDD), (time + full/2, new*VDD)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def transient(folder, netlist, sources, end):
    """v(clk), v(d), v(reset_b) and v(q) of ug_dfrbp_1 at tt, 25 C and 3.3 V, each against time in ns."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    deck = ["plain transient of ug_dfrbp_1", f".lib {kit}/models/cornerMOShv.lib mos_tt", ".temp 25",
            f".include {netlist}", f"VVDD vdd 0 {VDD}",
            *(f"V{name} {name} 0 {source}" for name, source in sources.items()),
            "XDUT clk d reset_b q q_n vdd vdd 0 ug_dfrbp_1", "CQ q 0 2f", "CQN q_n 0 2f",
            ".control", "set wr_singlescale", f"tran 5p {end:.6g}n", "wrdata wave.txt v(clk) v(d) v(reset_b) v(q)",
            ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:]
    data = numpy.loadtxt(folder / "wave.txt")
    time = data[:, 0]*1e9
    return time, {name: data[:, column] for column, name in enumerate(("clk", "d", "reset_b", "q"), 1)}


def crossings(time, wave, rising):
    """Times of the 50 % crossings in one direction, interpolated between samples."""
    above = wave > VDD/2
    steps = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (VDD/2 - wave[steps])/(wave[steps + 1] - wave[steps])
    return time[steps] + share*(time[steps + 1] - time[steps])


# one setup point: D rising before CLK

def setup_wave(folder, netlist, offset, clock_slew, data_slew):
    """Reset Q low, D rising, then CLK rising offset ns later; (CLK to Q delay in ns or None, Q crossings)."""
    data = 6.0
    clock = data + offset
    sources = {"reset_b": pwl(0, [(1.0, 1, 0.05)]), "d": pwl(0, [(data, 1, data_slew)]),
               "clk": pwl(0, [(clock, 1, clock_slew)])}
    time, waves = transient(folder, netlist, sources, clock + 5)
    edge = crossings(time, waves["clk"], True)
    rises, falls = crossings(time, waves["q"], True), crossings(time, waves["q"], False)
    assert len(edge) == 1 and abs(edge[0] - clock) < 0.01
    if len(rises) != 1 or len(falls) or waves["q"][-1] < 0.9*VDD:
        return None, len(rises) + len(falls)
    return rises[0] - edge[0], 1


def setup_bench(folder):
    return constraints.RaceBench(DFF, TYP, constraints.Race("setup", "D", 1), folder, ROOT)


def test_setup_point_against_a_plain_transient(extracted, tmp_path):
    clock_slew, data_slew = CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[1]
    bench = setup_bench(tmp_path / "bench")
    found = boundary(bench.passes_at(clock_slew, data_slew), 0.0, 0.8, 5)
    assert bench.runs == 1 + 2 + 5
    assert 0 < found < 0.8

    usual, count = setup_wave(tmp_path / "far", extracted, FAR, clock_slew, data_slew)
    assert count == 1 and 0.2 < usual < 1.0
    late, count = setup_wave(tmp_path / "safe", extracted, 1.15*found, clock_slew, data_slew)
    assert count == 1 and late <= 1.01*usual
    # 30 % short, Q either misses the edge or comes more than 1 % late
    late, count = setup_wave(tmp_path / "short", extracted, 0.7*found, clock_slew, data_slew)
    assert late is None or late > 1.01*usual


def test_no_boundary_is_an_error_not_a_value(extracted, tmp_path):
    passes = setup_bench(tmp_path / "bench").passes_at(CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[1])
    with pytest.raises(SearchError, match="both pass"):
        boundary(passes, 2.0, 3.0, 4)


# one removal point: CLK rising while reset, then RESET_B released

def removal_wave(folder, netlist, offset, clock_slew, reset_slew):
    """D high, CLK rising in reset, RESET_B released offset ns later; (Q's largest rise in share of VDD, Q at the end)."""
    clock = 4.0
    release = clock + offset
    sources = {"reset_b": pwl(0, [(release, 1, reset_slew)]), "d": pwl(1, []), "clk": pwl(0, [(clock, 1, clock_slew)])}
    time, waves = transient(folder, netlist, sources, max(clock, release) + 5)
    assert abs(crossings(time, waves["reset_b"], True)[0] - release) < 0.01
    after = time > clock - ramp(clock_slew)
    return waves["q"][after].max()/VDD, waves["q"][-1]/VDD


def test_removal_point_against_a_plain_transient(extracted, tmp_path):
    clock_slew, reset_slew = CONSTRAINT_SLEWS[1], CONSTRAINT_SLEWS[0]
    bench = constraints.RaceBench(DFF, TYP, constraints.Race("removal", "RESET_B", 1), tmp_path / "bench", ROOT)
    found = boundary(bench.passes_at(clock_slew, reset_slew), 0.0, 0.6, 5)
    assert bench.runs == 1 + 2 + 5
    assert 0 < found < 0.6

    usual, end = removal_wave(tmp_path / "far", extracted, FAR, clock_slew, reset_slew)
    assert end < 0.1 and usual < 0.05
    glitch, end = removal_wave(tmp_path / "safe", extracted, 1.15*found, clock_slew, reset_slew)
    assert end < 0.1 and glitch < usual + 0.01
    # 30 % short, Q rises or moves by more than 2 % of VDD
    glitch, end = removal_wave(tmp_path / "short", extracted, 0.7*found, clock_slew, reset_slew)
    assert end > 0.5 or glitch > usual + 0.02


# inputs that must fail

def test_missing_netlist_names_the_folder(tmp_path):
    job = constraints.constraint_jobs(DFF, TYP, tmp_path / "work", root=tmp_path)[0]
    with pytest.raises(SimulationError, match=re.escape(str(tmp_path / "work" / DFF.name / TYP.name))):
        job()


def test_garbled_netlist_names_the_folder(tmp_path):
    netlist = DFF.netlist(tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt ug_dfrbp_1 CLK D\nthis is no device\n")
    job = constraints.constraint_jobs(DFF, TYP, tmp_path / "work", root=tmp_path)[0]
    with pytest.raises(SimulationError, match=re.escape(str(tmp_path / "work" / DFF.name / TYP.name / "setup_d_rise"))):
        job()


# the table search on a stand-in bench, whose boundary is known

class Stand:
    """Passes at or above a given boundary; counts a reference per CLK slew and every offset, as RaceBench does."""

    def __init__(self, edge):
        self.edge, self.runs, self.rows = edge, 0, set()

    def where(self, clock_slew, pin_slew):
        return f"stand-in at CLK slew {clock_slew} ns, pin slew {pin_slew} ns"

    def passes_at(self, clock_slew, pin_slew):
        if clock_slew not in self.rows:
            self.rows.add(clock_slew)
            self.runs += 1

        @constraints.memo
        def passes(offset):
            self.runs += 1
            return offset >= self.edge(clock_slew, pin_slew)
        return passes


def slanted(clock_slew, pin_slew):
    return 0.26 + 0.27*clock_slew - 0.09*pin_slew + 0.01*clock_slew*pin_slew


def test_table_lands_on_the_passing_side_with_the_planned_runs():
    stand = Stand(slanted)
    table = constraints.constraint_table(stand)
    assert stand.runs == constraints.table_runs()
    for row, clock_slew in enumerate(CONSTRAINT_SLEWS):
        for column, pin_slew in enumerate(CONSTRAINT_SLEWS):
            error = table[row][column] - slanted(clock_slew, pin_slew)
            assert 0 <= error < 0.03, (row, column, error)


def test_table_with_no_boundary_fails_at_its_point():
    def shifted(clock_slew, pin_slew):
        return slanted(clock_slew, pin_slew) + (20.0 if pin_slew == CONSTRAINT_SLEWS[2] else 0.0)
    with pytest.raises(SearchError, match=f"pin slew {CONSTRAINT_SLEWS[2]} ns: no boundary"):
        constraints.constraint_table(Stand(shifted))


def test_halves_of_an_arc_are_merged():
    rise = {"pin": "D", "related": "CLK", "type": "setup_rising", "runs": 3, "rise_constraint": [[1]], "fall_constraint": None}
    fall = dict(rise, rise_constraint=None, fall_constraint=[[2]], runs=4)
    merged, = constraints.merge([rise, fall])
    assert (merged["rise_constraint"], merged["fall_constraint"], merged["runs"]) == ([[1]], [[2]], 7)
    with pytest.raises(ValueError, match="two rise_constraint"):
        constraints.merge([rise, rise])


def test_planned_runs_of_the_library():
    tables = {"ug_dfrbp_1": 6, "ug_sync2rbp_1": 6, "ug_rstsync_1": 2, "ug_tap": 0, "ug_hdr_x4": 0, "ug_nand2_1": 0,
              "ug_nor2_1": 0}
    for name, count in tables.items():
        pulses = 3 if count else 0
        assert constraints.planned_runs(name) == count*constraints.table_runs() + pulses*(3 + constraints.PULSE_STEPS)
        assert len(constraints.constraint_jobs(name, TYP, "unused")) == count


@pytest.mark.parametrize("left, above", [(1.0, 3.0), (3.0, 1.0)])
def test_predict_spreads_the_window_over_both_neighbours(left, above):
    # the corner point 0 and unequal neighbours give the guess 4 and a spread of 1 + 3 = 4
    values = [[0.0, left, None], [above, None, None], [None, None, None]]
    guess, width = constraints.predict(values, 1, 1)
    assert guess == pytest.approx(left + above)
    assert width == pytest.approx(0.25*(abs(guess - left) + abs(guess - above)))
    assert width == pytest.approx(1.0)
