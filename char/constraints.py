"""Setup, hold, recovery, removal and minimum pulse width.

A constraint is the least offset between two edges, 50 % to 50 %, at which the cell still makes the
expected output edge with under 1 % push-out of its delay and no glitch, judged against a run of
the same sequence with the edges far apart. The offset runs from the constrained pin's edge to the
CLK edge for setup and recovery, and from the CLK edge to the pin's edge for hold and removal, so
hold and removal can come out negative. The expected edge is Q taking the new D (setup), Q taking
the old D (hold) or Q taking D = 1 as reset is released (recovery), each timed from the CLK edge.
For removal Q must stay low, and its glitch may grow by under 1 % of the supply over the glitch
with the edges far apart. The two-stage cells are judged on stage 1's output q1.

A minimum pulse width is the shortest pulse after which the output edge that it causes happens in
the same way: Q taking D on a high or a low CLK pulse (timed from the edge that captures), and Q
falling on a low RESET_B pulse without rising again after it (q1 and Q both in the two-stage
cells). It is found with edges of the fastest constraint slew, PULSE_SLEW, and is never stated
shorter than the pulse's own edges.
"""

import shutil
from dataclasses import dataclass
from pathlib import Path

from .cells import CELLS, Wave, supply_lines
from .corners import CONSTRAINT_SLEWS, DELAY_THRESHOLD, LOADS, ramp
from .search import SearchError, boundary, bracket
from .spice import SimulationError, preset, report, simulate

# edges that only set the state, and the time the cell is given after each
QUICK_SLEW = 0.05
PHASE = 3.0
SETTLE = 4.0
MAX_STEP = "20p"
LOAD = LOADS[0]

PUSH_OUT = 0.01
GLITCH = 0.01
# a net within this share of the supply from a rail is at that rail
LEVEL = 0.1

# the first grid point is searched in a wide window, every other one near a prediction from its neighbours
FIRST_WINDOW = (-3.0, 3.0)
FIRST_STEPS = 10
NEXT_STEPS = 6
WIDENINGS = 2
# the reference delay comes from edges this far apart beyond their ramps
GENEROUS = 4.0

PULSE_SLEW = CONSTRAINT_SLEWS[0]
PULSE_SPAN = 2.0
PULSE_STEPS = 8

D_TYPES = ("setup", "hold")
RESET_TYPES = ("recovery", "removal")


@dataclass(frozen=True)
class Race:
    """Two edges whose order matters: the constrained pin's edge (pin to level) and CLK rising."""
    kind: str
    pin: str
    level: int

    @property
    def late(self):
        """Whether the pin's edge comes after the CLK edge."""
        return self.kind in ("hold", "removal")

    @property
    def name(self):
        return f"{self.kind}_{self.pin.lower()}_{'rise' if self.level else 'fall'}"


@dataclass
class Trial:
    waves: dict
    watch: float
    origin: float
    end: float
    # (net, level before, level after) of each net that is judged
    judged: list


def cell_of(cell):
    return CELLS[cell] if isinstance(cell, str) else cell


def stage_one(cell):
    return f"xdut.{cell.first_stage}" if cell.stages > 1 else "q"


def races(cell):
    found = []
    if "D" in cell.inputs:
        found += [Race(kind, "D", level) for kind in D_TYPES for level in (1, 0)]
    if "RESET_B" in cell.inputs:
        found += [Race(kind, "RESET_B", 1) for kind in RESET_TYPES]
    return found


# stimulus

class Timeline:
    """Input waves that start in reset, with CLK low, and the time at which the next edge may start."""

    def __init__(self, cell, vdd, data=0):
        self.waves = {pin: Wave(vdd, data if pin == "D" else 0) for pin in cell.inputs}
        self.free = 1.0

    def set(self, pin, level):
        """A quick edge, then a phase to settle, where the pin is not at level already."""
        if pin in self.waves and self.waves[pin].level != bool(level):
            self.waves[pin].move(self.free, level, QUICK_SLEW)
            self.free += ramp(QUICK_SLEW) + PHASE

    def clock(self, count=1):
        for _ in range(count):
            self.set("CLK", 1)
            self.set("CLK", 0)

    def pair(self, first, second, offset, slews):
        """Two measured edges, (pin, level) each, whose 50 % points lie offset apart; their 50 % times."""
        ramps = [ramp(slew) for slew in slews]
        start = self.free + max(ramps[0]/2, ramps[1]/2 - offset)
        times = (start, start + offset)
        for (pin, level), time, slew, full in sorted(zip((first, second), times, slews, ramps), key=lambda item: item[1]):
            self.waves[pin].move(time - full/2, level, slew)
        self.free = max(time + full/2 for time, full in zip(times, ramps))
        return times


def race_trial(cell, vdd, race, offset, clock_slew, pin_slew):
    """Reset, release, clock in the stored value, move the pin to its level before the race, then the race."""
    judged = stage_one(cell)
    if race.pin == "D":
        stored = race.level if race.late else 1 - race.level
        line = Timeline(cell, vdd, data=stored)
        line.set("RESET_B", 1)
        line.clock()
        line.set("D", 1 - race.level)
        expected = 1 - race.level if race.late else race.level
    else:
        stored = 0
        line = Timeline(cell, vdd, data=1)
        line.free += PHASE
        expected = 0 if race.late else 1
    watch = line.free
    pin_edge, clock_edge = (race.pin, race.level), ("CLK", 1)
    if race.late:
        clock_time, _ = line.pair(clock_edge, pin_edge, offset, (clock_slew, pin_slew))
    else:
        _, clock_time = line.pair(pin_edge, clock_edge, offset, (pin_slew, clock_slew))
    return Trial(line.waves, watch, clock_time, line.free + SETTLE, [(judged, stored, expected)])


def pulse_trial(cell, vdd, pin, level, width, slew):
    """A pulse of pin to level and back; the judged edge is timed from the pulse's first edge, or for a low CLK
    pulse from its second, which captures."""
    judged = stage_one(cell)
    if pin == "CLK" and level == 1:
        line = Timeline(cell, vdd, data=0)
        line.set("RESET_B", 1)
        if "D" in cell.inputs:
            line.clock()
            line.set("D", 1)
        nets = [(judged, 0, 1)]
    elif pin == "CLK":
        # CLK rises in reset and RESET_B is released with CLK high, so the low pulse must take D = 1 in
        line = Timeline(cell, vdd, data=1)
        line.set("CLK", 1)
        line.set("RESET_B", 1)
        nets = [(judged, 0, 1)]
    else:
        line = Timeline(cell, vdd, data=1)
        line.set("RESET_B", 1)
        line.clock(cell.stages)
        nets = [(net, 1, 0) for net in dict.fromkeys([judged, "q"])]
    watch = line.free
    first, second = line.pair((pin, level), (pin, 1 - level), width, (slew, slew))
    origin = second if pin == "CLK" and level == 0 else first
    return Trial(line.waves, watch, origin, line.free + SETTLE, nets)


# one ngspice run

class Runner:
    """The runs of one job, each in a fresh folder of its own, counted."""

    def __init__(self, cell, corner, folder, root):
        self.cell, self.corner, self.folder = cell, corner, Path(folder)
        self.netlist = cell.netlist(root)
        self.count = 0
        if self.folder.exists():
            shutil.rmtree(self.folder)
        if not self.netlist.is_file():
            raise SimulationError(f"{self.folder}: the netlist {self.netlist} is missing (signoff extract writes it)")

    def run(self, trial, title):
        vdd, nets = self.corner.vdd, trial.judged
        half = DELAY_THRESHOLD*vdd
        names, optional, measures = [], [], []
        for index, (net, before, after) in enumerate(nets):
            probe = f"v({net})"
            names += [f"start{index}", f"end{index}"]
            measures += [f"meas tran start{index} find {probe} at={trial.watch:.6g}n",
                         f"meas tran end{index} find {probe} at={trial.end:.6g}n"]
            if before == after:
                names.append(f"peak{index}")
                measures.append(f"meas tran peak{index} {'min' if before else 'max'} {probe} from={trial.watch:.6g}n to={trial.end:.6g}n")
            else:
                way, back = ("rise", "fall") if after else ("fall", "rise")
                names += [f"cross{index}", f"back{index}"]
                optional += [f"cross{index}", f"back{index}"]
                measures += [f"meas tran cross{index} when {probe}={half:.6g} {way}=1 td={trial.watch:.6g}n",
                             f"meas tran back{index} when {probe}={half:.6g} {back}=1 td={trial.watch:.6g}n"]
        body = supply_lines(self.cell)
        body += [f"V{pin} {pin.lower()} 0 {wave.pwl()}" for pin, wave in trial.waves.items()]
        body += [self.cell.instance()] + [f"CLOAD_{pin} {pin.lower()} 0 {LOAD}p" for pin in self.cell.outputs]
        body += [".control", f"tran {MAX_STEP} {trial.end + 0.1:.6g}n", *preset(names), *measures, *report(names), ".endc"]

        self.count += 1
        folder = self.folder / f"{self.count:03d}"
        values = simulate(folder, title, self.netlist, self.corner, body, names, optional)
        return [self.outcome(folder, trial, index, values) for index in range(len(nets))]

    def outcome(self, folder, trial, index, values):
        """(whether the net ends at the right rail, its delay in ns, its glitch in share of the supply).

        A switching net that never crosses, or crosses back, has no delay; a standing net has no delay and a glitch."""
        vdd = self.corner.vdd
        net, before, after = trial.judged[index]
        start = values[f"start{index}"]
        if abs(start - before*vdd) > LEVEL*vdd:
            raise SimulationError(f"{folder}: {net} is at {start:.3g} V when the measured edges start, not at its set level")
        ends = abs(values[f"end{index}"] - after*vdd) < LEVEL*vdd
        if before == after:
            return ends, None, abs(values[f"peak{index}"] - before*vdd)/vdd
        cross = values[f"cross{index}"]
        if cross is None or values[f"back{index}"] is not None:
            return False, None, None
        return ends, cross*1e9 - trial.origin, None


def judge(outcomes, references):
    """Every net ends right, no delay is pushed out by PUSH_OUT or more and no glitch grows by GLITCH or more."""
    for (ends, delay, glitch), (_, reference, usual) in zip(outcomes, references):
        if not ends or (reference is not None and (delay is None or delay > reference*(1 + PUSH_OUT))):
            return False
        if usual is not None and glitch >= usual + GLITCH:
            return False
    return True


def settled(runner, trial, text):
    """The outcomes of a run with the edges far apart, which must work."""
    outcomes = runner.run(trial, text)
    if not all(ends for ends, _, _ in outcomes):
        raise SearchError(f"{text}: the cell fails even with the edges far apart")
    return outcomes


def memo(passes):
    """Each offset simulated once, though the searches ask for the ends of a window twice."""
    seen = {}

    def cached(offset):
        key = round(offset, 9)
        if key not in seen:
            seen[key] = passes(key)
        return seen[key]
    return cached


# constraint tables

class RaceBench:
    """The runs of one race on one cell at one corner, with one reference run per CLK slew."""

    def __init__(self, cell, corner, race, folder, root="."):
        self.cell, self.corner, self.race = cell, corner, race
        self.runner = Runner(cell, corner, folder, root)
        self.references = {}

    @property
    def runs(self):
        return self.runner.count

    def where(self, clock_slew, pin_slew):
        return f"{self.race.name} of {self.cell.name} at {self.corner.name}, CLK slew {clock_slew} ns, {self.race.pin} slew {pin_slew} ns"

    def trial(self, offset, clock_slew, pin_slew):
        return race_trial(self.cell, self.corner.vdd, self.race, offset, clock_slew, pin_slew)

    def reference(self, clock_slew, pin_slew):
        """The delays and glitches with the edges far apart, which depend on the CLK slew alone."""
        if clock_slew not in self.references:
            far = (ramp(clock_slew) + ramp(pin_slew))/2 + GENEROUS
            trial = self.trial(far, clock_slew, pin_slew)
            self.references[clock_slew] = settled(self.runner, trial, self.where(clock_slew, pin_slew))
        return self.references[clock_slew]

    def passes_at(self, clock_slew, pin_slew):
        """A memoised pass/fail of the race against an offset in ns, at one grid point."""
        reference, where = self.reference(clock_slew, pin_slew), self.where(clock_slew, pin_slew)

        @memo
        def passes(offset):
            return judge(self.runner.run(self.trial(offset, clock_slew, pin_slew), where), reference)
        return passes


def predict(values, row, column):
    """A guess and a window width for a grid point from the points found before it."""
    slews = CONSTRAINT_SLEWS
    if row and column:
        guess = values[row - 1][column] + values[row][column - 1] - values[row - 1][column - 1]
        spread = abs(guess - values[row][column - 1]) + abs(guess - values[row - 1][column])
        return guess, max(0.2, 0.25*spread, 0.1*ramp(min(slews[row], slews[column])))
    if column:
        return values[row][column - 1], max(0.2, 0.5*(ramp(slews[column]) - ramp(slews[column - 1])))
    return values[row - 1][column], max(0.2, 0.5*(ramp(slews[row]) - ramp(slews[row - 1])))


def constraint_table(bench):
    """A 3 x 3 table in ns, rows by CLK slew and columns by the pin's slew."""
    slews = CONSTRAINT_SLEWS
    values = [[None]*len(slews) for _ in slews]
    for row, clock_slew in enumerate(slews):
        for column, pin_slew in enumerate(slews):
            passes = bench.passes_at(clock_slew, pin_slew)
            try:
                if row == column == 0:
                    values[row][column] = boundary(passes, *FIRST_WINDOW, FIRST_STEPS)
                else:
                    guess, width = predict(values, row, column)
                    values[row][column] = bracket(passes, guess, width, WIDENINGS, NEXT_STEPS)
            except SearchError as error:
                raise SearchError(f"{bench.where(clock_slew, pin_slew)}: {error}") from None
    return values


def table_runs():
    """ngspice runs of one table when no window has to be widened; each widening costs at most two more."""
    return len(CONSTRAINT_SLEWS) + 2 + FIRST_STEPS + (len(CONSTRAINT_SLEWS)**2 - 1)*(2 + NEXT_STEPS)


def constraint_jobs(cell, corner, workdir, root="."):
    """One job per table. Each returns the arc with that table, None for the other edge, and its count of runs."""
    cell = cell_of(cell)
    jobs = []
    for race in races(cell):
        def job(race=race):
            bench = RaceBench(cell, corner, race, Path(workdir) / cell.name / corner.name / race.name, root)
            table = constraint_table(bench)
            edge = "rise_constraint" if race.level else "fall_constraint"
            arc = {"pin": race.pin, "related": "CLK", "type": f"{race.kind}_rising", "runs": bench.runs,
                   "rise_constraint": None, "fall_constraint": None}
            arc[edge] = table
            return arc
        jobs.append(job)
    return jobs


def merge(arcs):
    """The arcs of one pin, related pin and type joined, with the runs added up."""
    joined = {}
    for arc in arcs:
        key = (arc["pin"], arc["related"], arc["type"])
        if key not in joined:
            joined[key] = dict(arc)
            continue
        for edge in ("rise_constraint", "fall_constraint"):
            if arc[edge] is not None:
                if joined[key][edge] is not None:
                    raise ValueError(f"two {edge} tables for {key}")
                joined[key][edge] = arc[edge]
        joined[key]["runs"] += arc["runs"]
    return list(joined.values())


# minimum pulse width

def pulse_width(cell, corner, pin, level, folder, root="."):
    """The least width in ns, and the count of runs it took."""
    runner = Runner(cell, corner, folder, root)
    vdd, slew = corner.vdd, PULSE_SLEW
    where = f"{'high' if level else 'low'} pulse of {pin} on {cell.name} at {corner.name}, slew {slew} ns"
    # the edges back to back, 1 ps apart
    edges = ramp(slew) + 0.001
    reference = settled(runner, pulse_trial(cell, vdd, pin, level, edges + PULSE_SPAN, slew), where)

    @memo
    def passes(width):
        return judge(runner.run(pulse_trial(cell, vdd, pin, level, width, slew), where), reference)
    # a pulse that works with its edges back to back is stated as that long
    if passes(edges):
        return edges, runner.count
    try:
        return boundary(passes, edges, edges + PULSE_SPAN, PULSE_STEPS), runner.count
    except SearchError as error:
        raise SearchError(f"{where}: {error}") from None


def pulses(cell):
    cell = cell_of(cell)
    found = []
    if "CLK" in cell.inputs:
        found += [("CLK", 1), ("CLK", 0)]
    if "RESET_B" in cell.inputs:
        found.append(("RESET_B", 0))
    return found


def pulse_jobs(cell, corner, workdir, root="."):
    """One job per pin: CLK gives {"pin", "high", "low"} and RESET_B {"pin", "low"}, in ns, with the "slew" they were
    found at and their count of "runs"."""
    cell = cell_of(cell)
    by_pin = {}
    for pin, level in pulses(cell):
        by_pin.setdefault(pin, []).append(level)
    jobs = []
    for pin, levels in by_pin.items():
        def job(pin=pin, levels=levels):
            found = {"pin": pin, "slew": PULSE_SLEW, "runs": 0}
            for level in levels:
                name = "high" if level else "low"
                folder = Path(workdir) / cell.name / corner.name / f"pulse_{pin.lower()}_{name}"
                found[name], runs = pulse_width(cell, corner, pin, level, folder, root)
                found["runs"] += runs
            return found
        jobs.append(job)
    return jobs


def planned_runs(cell):
    """ngspice runs per corner when no search window has to be widened (each widening costs at most two more)."""
    cell = cell_of(cell)
    count = len(races(cell))*table_runs()
    # a pulse that works with its edges back to back takes only two
    count += len(pulses(cell))*(1 + 2 + PULSE_STEPS)
    return count
