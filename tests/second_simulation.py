import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy

from char import datasheet
from char.corners import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "views" / "lib" / "ughvsync_typ_3p30V_25C.lib"
CORNER = {corner.name: corner for corner in load(ROOT / "signoff" / "ughvsync.limits.toml")}["typ_3p30V_25C"]
KIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice"

# pass criterion of a race, as the characteriser states it
PUSH_OUT = 0.01
GLITCH = 0.01
LEVEL = 0.1
# slews are taken from 20 to 80 % of VDD, as the Liberty header states
SLEW_SHARE = 0.2

# every search has one fixed window (ns), a fixed count of halvings and one reference run with the edges far apart
WINDOW = (-1.0, 3.0)
STEPS = 12
FAR = 6.0
SETTLE = 6.0
RACE_START = {"D": 13.0, "RESET_B": 3.0}
RACE_WATCH = {"D": 12.0, "RESET_B": 2.5}

# energy run: the measured CLK edge, the quiet window before it and the time Q is given to settle (ns)
ENERGY_EDGE = 20.0
ENERGY_QUIET = (17.0, 19.5)
ENERGY_SETTLE = 8.0

# leakage: the transient that sets the state ends at 25 ns; an off device holds at least half the supply
STATE_END = 25.0
OFF_SHARE = 0.5

# transition run: the measured CLK edge, the time the outputs are given to settle (ns) and the largest step
TRANSITION_EDGE = 4.0
TRANSITION_SETTLE = 3.0
TRANSITION_STEP = "1p"

CONSTRAINT_TOLERANCE = 0.10
ENERGY_TOLERANCE = 0.10
LEAKAGE_TOLERANCE = 0.35
# a delay or slew may differ from ngspice by 5 % of the simulated value or 2 ps, whichever is larger
TRANSITION_TOLERANCE = 0.05
TRANSITION_FLOOR = 0.002


class SecondError(Exception):
    pass


# liberty figures, through the datasheet's reader

def read_liberty(path):
    try:
        return datasheet.load_liberty(path, CORNER.name)
    except datasheet.DatasheetError as error:
        raise SecondError(str(error)) from None


def table_point(table, row, column):
    """The value at a table point, which must lie on both indexes."""
    try:
        value, exact = datasheet.lookup(table, row, column)
    except datasheet.DatasheetError as error:
        raise SecondError(str(error)) from None
    if not exact:
        raise SecondError(f"{table.where}: {row:g}, {column:g} is not a table point")
    return value


def constraint(liberty, cell, pin, kind, edge, clock_slew, pin_slew):
    """A constraint in ns at CLK slew (index_1) and the pin's slew (index_2)."""
    try:
        checks = datasheet.check_tables(liberty, cell, datasheet.cell_group(liberty, cell))
    except datasheet.DatasheetError as error:
        raise SecondError(str(error)) from None
    key = (pin, "CLK", f"{kind}_rising", edge)
    if key not in checks:
        raise SecondError(f"{liberty.path}: {cell}/{pin} has no {edge}_constraint of {kind}_rising from CLK")
    return table_point(checks[key], clock_slew, pin_slew)*liberty.time


def energy(liberty, cell, output, related, edge, slew, load):
    """Internal energy in pJ of the output's edge on the related pin, at slew (ns) and load (pF)."""
    where = f"{liberty.path}: {cell}/{output} internal_power from {related}"
    try:
        pins = datasheet.pin_groups(datasheet.cell_group(liberty, cell))
        if output not in pins:
            raise SecondError(f"{liberty.path}: {cell} has no pin {output}")
        powers = [power for power in pins[output].get_groups("internal_power")
                  if datasheet.text(power.get("related_pin", "")) == related]
        if len(powers) != 1:
            raise SecondError(f"{where}: {len(powers)} groups, not one")
        table = datasheet.read_table(datasheet.one_group(powers[0], f"{edge}_power", where), liberty, where)
    except datasheet.DatasheetError as error:
        raise SecondError(str(error)) from None
    # energy is in voltage_unit squared times capacitive_load_unit, which liberty.energy gives in fJ
    return table_point(table, slew/liberty.time, load*1e3/liberty.capacitance)*liberty.energy*1e-3


def transition(liberty, cell, output, related, kind, edge, slew, load):
    """The output's transition in ns of a delay arc, at the related pin's slew (ns) and the load (pF)."""
    try:
        arcs = datasheet.delay_arcs(liberty, cell, datasheet.cell_group(liberty, cell))
    except datasheet.DatasheetError as error:
        raise SecondError(str(error)) from None
    key = (output, related, kind, edge)
    if key not in arcs:
        raise SecondError(f"{liberty.path}: {cell}/{output} has no {edge}_transition of {kind} from {related}")
    return table_point(arcs[key][1], slew/liberty.time, load*1e3/liberty.capacitance)*liberty.time


def leakage_states(liberty, cell):
    """{when: leakage in pW} of every leakage_power group."""
    where = f"{liberty.path}: {cell} leakage_power"
    states = {}
    try:
        for group in datasheet.cell_group(liberty, cell).get_groups("leakage_power"):
            condition = " & ".join(term.strip() for term in datasheet.attribute(group, "when", where).split("&"))
            if condition in states:
                raise SecondError(f"{where}: two states {condition}")
            states[condition] = datasheet.number_of(group, "value", where)*liberty.power
    except datasheet.DatasheetError as error:
        raise SecondError(str(error)) from None
    if not states:
        raise SecondError(f"{where}: no state")
    return states


def extremes(states):
    """The states of least and greatest leakage."""
    ordered = sorted(states, key=states.get)
    return ordered[0], ordered[-1]


def agrees(measured, stated, tolerance):
    return abs(measured - stated) <= tolerance*abs(stated)


def within(measured, stated, tolerance=TRANSITION_TOLERANCE, floor=TRANSITION_FLOOR):
    """The bound of a delay or slew, taken from the simulated value."""
    return abs(stated - measured) <= max(tolerance*abs(measured), floor)


# ngspice runs

def ports(netlist, cell):
    if not Path(netlist).is_file():
        raise SecondError(f"{netlist} is missing (signoff extract writes it)")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SecondError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def nodes(netlist, cell):
    """The instance's nodes in port order, every port on the node of its own name and VSS on ground."""
    return " ".join("0" if port == "VSS" else port.lower() for port in ports(netlist, cell))


def kit_values(netlist, cell):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SecondError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    return {"models": kit / "models" / "cornerMOShv.lib", "process": CORNER.process, "temp": f"{CORNER.temp:g}",
            "vdd": f"{CORNER.vdd:g}", "netlist": Path(netlist).resolve(), "cell": cell, "nodes": nodes(netlist, cell)}


def simulate(folder, case, values):
    """One ngspice run of a template of tests/cases in a fresh folder, one thread; the log's text."""
    if shutil.which("ngspice") is None:
        raise SecondError("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
    if not (kit / ".spiceinit").is_file():
        raise SecondError(f"{kit / '.spiceinit'} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(Template((CASES / case).read_text()).substitute(values))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SecondError(f"{folder}: ngspice exited with {result.returncode}" + (f" ({errors[0].strip()})" if errors else ""))
    return log


def read_wave(path, names):
    """Columns of a wrdata file: time in ns and each named vector."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SecondError(f"{path}: no waveform ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1 or not numpy.all(numpy.isfinite(data)):
        raise SecondError(f"{path}: {data.shape[1]} columns of {data.shape[0]} rows, not time and {len(names)} vectors")
    time = data[:, 0]*1e9
    if numpy.any(numpy.diff(time) <= 0):
        raise SecondError(f"{path}: time does not increase")
    return time, dict(zip(names, data[:, 1:].T))


def figures(log, names):
    """Values printed as "name = value", each exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SecondError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SecondError(f"{match.group(1)} is {match.group(2)!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SecondError(f"no value for {', '.join(missing)}")
    return found


def crossings(time, wave, level, rising):
    above = wave > level
    steps = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - wave[steps])/(wave[steps + 1] - wave[steps])
    return time[steps] + share*(time[steps + 1] - time[steps])


# constraints

@dataclass(frozen=True)
class Race:
    """The constrained pin's edge (pin to level) against CLK rising, judged on stage 1's output q1."""
    cell: str
    kind: str
    pin: str
    level: int = 1

    @property
    def late(self):
        return self.kind in ("hold", "removal")

    @property
    def edge(self):
        return "rise" if self.level else "fall"

    def levels(self):
        """q1 before the race and the level it must reach, and D's template values where the pin is D."""
        if self.pin == "RESET_B":
            return 0, 0 if self.late else 1, {}
        stored = self.level if self.late else 1 - self.level
        after = 1 - self.level if self.late else self.level
        return stored, after, {"stored": stored, "before": 1 - self.level, "after": self.level}


@dataclass
class Outcome:
    ends: bool
    delay: float = None
    glitch: float = None


def race_run(folder, netlist, race, offset, clock_slew, pin_slew):
    before, after, data = race.levels()
    values = dict(kit_values(netlist, race.cell), offset=f"{offset:.9g}", sign=1 if race.late else -1,
                  clock_slew=f"{clock_slew:g}", pin_slew=f"{pin_slew:g}", start=f"{RACE_START[race.pin]:g}",
                  settle=f"{SETTLE:g}", **data)
    case = "second_race_d.sp" if race.pin == "D" else "second_race_reset.sp"
    simulate(folder, case, values)
    time, waves = read_wave(Path(folder) / "wave.txt", ("clk", "d", "reset_b", "q1"))
    return judge_wave(folder, time, waves, before, after, RACE_WATCH[race.pin])


def judge_wave(folder, time, waves, before, after, watch):
    """Whether q1 ends at its level, its delay from the last rising CLK edge and its glitch in share of VDD."""
    vdd, q1 = CORNER.vdd, waves["q1"]
    start = numpy.interp(watch, time, q1)
    if abs(start - before*vdd) > LEVEL*vdd:
        raise SecondError(f"{folder}: q1 is at {start:.3g} V at {watch} ns, not at its stored level")
    later = time >= watch
    ends = bool(abs(q1[-1] - after*vdd) < LEVEL*vdd)
    if before == after:
        return Outcome(ends, glitch=float(numpy.max(numpy.abs(q1[later] - before*vdd)))/vdd)
    forward = crossings(time[later], q1[later], vdd/2, rising=bool(after))
    backward = crossings(time[later], q1[later], vdd/2, rising=not after)
    clock = crossings(time, waves["clk"], vdd/2, rising=True)
    if len(clock) == 0:
        raise SecondError(f"{folder}: CLK never rises")
    if len(forward) != 1 or len(backward):
        return Outcome(False)
    return Outcome(ends, delay=float(forward[0] - clock[-1]))


def passes(outcome, reference):
    if not outcome.ends:
        return False
    if reference.delay is not None and (outcome.delay is None or outcome.delay > reference.delay*(1 + PUSH_OUT)):
        return False
    return reference.glitch is None or outcome.glitch < reference.glitch + GLITCH


def bisect(passes, low, high, steps):
    """The passing end after halving the window steps times; low must fail and high pass."""
    if passes(low):
        raise SecondError(f"passes at {low:g} ns already")
    if not passes(high):
        raise SecondError(f"fails at {high:g} ns still")
    for _ in range(steps):
        middle = (low + high)/2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def search(folder, netlist, race, clock_slew, pin_slew, window=WINDOW, steps=STEPS):
    """The least passing offset in ns over the window, and the runs it took."""
    runs = []

    def trial(offset):
        runs.append(offset)
        return race_run(Path(folder) / f"{len(runs):02d}", netlist, race, offset, clock_slew, pin_slew)

    reference = trial(FAR)
    if not reference.ends:
        raise SecondError(f"{folder}: {race.kind} of {race.pin} fails with the edges {FAR:g} ns apart")
    try:
        found = bisect(lambda offset: passes(trial(offset), reference), *window, steps)
    except SecondError as error:
        raise SecondError(f"{folder}: {race.kind} of {race.pin} {error}") from None
    return found, len(runs)


# energy

def energy_run(folder, netlist, cell, slew, load):
    """Internal energy in pJ of Q rising on a CLK edge: the supplies' energy over the window, less the static
    power before it and VDD times the charge the load took."""
    vdd = CORNER.vdd
    stop = ENERGY_EDGE + slew/0.6 + ENERGY_SETTLE
    values = dict(kit_values(netlist, cell), slew=f"{slew:g}", load=f"{load:g}", edge=f"{ENERGY_EDGE:g}",
                  stop=f"{stop + 1:g}")
    simulate(folder, "second_energy_clock.sp", values)
    time, waves = read_wave(Path(folder) / "wave.txt", ("clk", "q", "q1", "i_vdd", "i_vnw"))
    power = -vdd*(waves["i_vdd"] + waves["i_vnw"])
    window = (time >= ENERGY_EDGE - 1) & (time <= stop)
    quiet = (time >= ENERGY_QUIET[0]) & (time <= ENERGY_QUIET[1])
    static = numpy.trapezoid(power[quiet], time[quiet]*1e-9)/((time[quiet][-1] - time[quiet][0])*1e-9)
    span = time[window]
    q_before, q_after = numpy.interp([span[0], span[-1]], time, waves["q"])
    if q_before > LEVEL*vdd or q_after < (1 - LEVEL)*vdd or numpy.min(waves["q1"][window]) < (1 - LEVEL)*vdd:
        raise SecondError(f"{folder}: Q goes from {q_before:.3g} V to {q_after:.3g} V in the window, with q1 high")
    total = numpy.trapezoid(power[window], span*1e-9) - static*(span[-1] - span[0])*1e-9
    return (total - load*1e-12*vdd*(q_after - q_before))*1e12


# transition

def transition_run(folder, netlist, cell, slew, load):
    """Q_N's fall time in ns, 80 to 20 % of VDD, on a rising CLK edge that takes Q up, with load on Q_N and
    Q open, at a largest step of TRANSITION_STEP."""
    stop = TRANSITION_EDGE + slew/0.6 + TRANSITION_SETTLE
    values = dict(kit_values(netlist, cell), slew=f"{slew:g}", load=f"{load:g}", edge=f"{TRANSITION_EDGE:g}",
                  stop=f"{stop:g}", step=TRANSITION_STEP)
    simulate(folder, "second_transition_clock.sp", values)
    time, waves = read_wave(Path(folder) / "wave.txt", ("clk", "q", "q_n"))
    return judge_fall(folder, time, waves, TRANSITION_EDGE)


def judge_fall(folder, time, waves, edge):
    """The one fall of Q_N after the edge, from 80 to 20 % of VDD, while Q rises and neither comes back."""
    vdd = CORNER.vdd
    later = time >= edge
    for name, before, after in (("q", 0, 1), ("q_n", 1, 0)):
        wave = waves[name]
        start, end = numpy.interp(edge, time, wave), wave[-1]
        if abs(start - before*vdd) > LEVEL*vdd or abs(end - after*vdd) > LEVEL*vdd:
            raise SecondError(f"{folder}: {name} goes from {start:.3g} V to {end:.3g} V, not from {before} to {after}")
    found = []
    for level in (1 - SLEW_SHARE, SLEW_SHARE):
        down = crossings(time[later], waves["q_n"][later], level*vdd, rising=False)
        up = crossings(time[later], waves["q_n"][later], level*vdd, rising=True)
        if len(down) != 1 or len(up):
            raise SecondError(f"{folder}: q_n falls {len(down)} and rises {len(up)} times through {level:.0%} of VDD")
        found.append(down[0])
    return float(found[1] - found[0])


# leakage

def state_of(when, cell):
    """Template levels of a when condition of ug_sync2rbp_1: CLK, D, RESET_B and the two stages."""
    terms = {}
    for term in when.split("&"):
        term = term.strip()
        name = term.lstrip("!")
        if not re.fullmatch(r"\w+", name) or name in terms:
            raise SecondError(f"{cell}: cannot read the condition {when!r}")
        terms[name] = 0 if term.startswith("!") else 1
    wanted = {"CLK", "D", "RESET_B", "IQ1", "IQ2"}
    if set(terms) != wanted:
        raise SecondError(f"{cell}: the condition {when!r} does not name exactly {', '.join(sorted(wanted))}")
    if not terms["RESET_B"] and (terms["IQ1"] or terms["IQ2"]):
        raise SecondError(f"{cell}: {when!r} holds a one in reset")
    return {"clock": terms["CLK"], "data": terms["D"], "reset": terms["RESET_B"], "first": terms["IQ1"],
            "second": terms["IQ2"]}


def raw_end(path):
    """Every node voltage at the last point of an ASCII raw file."""
    try:
        text = Path(path).read_text()
        head, body = text.split("Values:\n", 1)
        lines = head.splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        # each point is its index, then one value a variable
        tokens = body.split()
        if len(tokens) != points*(count + 1) or int(tokens[-count - 1]) != points - 1:
            raise ValueError(f"{len(tokens)} values for {points} points of {count} variables")
        last = [float(token) for token in tokens[-count:]]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise SecondError(f"{path}: not an ASCII raw file of a transient ({error})") from None
    if names[0] != "time" or abs(last[0]*1e9 - STATE_END) > 1e-3:
        raise SecondError(f"{path}: the last point is not at {STATE_END} ns")
    return {name: value for name, value in zip(names, last) if name != "time" and "#" not in name}


def devices(netlist):
    """(ngspice name, kind, width in um) of every kit device of the netlist."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s.*\bw=([\d.]+)u", line, re.IGNORECASE)
        if match:
            found.append((f"n.xdut.{match.group(1).lower()}.n{match.group(2).lower()}", match.group(2), float(match.group(3))))
    if not found:
        raise SecondError(f"{netlist}: no sg13_hv_nmos or sg13_hv_pmos device")
    return found


@dataclass
class Leakage:
    total: float
    vdd: float
    vnw: float
    off: float
    count: int


def leakage_run(folder, netlist, cell, when):
    """Static power in pW of one state: a transient sets the state, and the operating point from its last
    node voltages gives the supply currents and each device's drain current."""
    vdd = CORNER.vdd
    levels = state_of(when, cell)
    base = dict(kit_values(netlist, cell), when=when, **levels)
    simulate(Path(folder) / "state", "second_leakage_state.sp", base)
    voltages = raw_end(Path(folder) / "state" / "state.raw")
    nodesets = [f".nodeset v({name[2:-1]})={value:.9g}" for name, value in sorted(voltages.items())
                if name.startswith("v(") and name.endswith(")")]
    if not nodesets:
        raise SecondError(f"{folder}: the transient wrote no node voltage")
    parts = ("ids", "vds", "vgs")
    found = devices(netlist)
    probes = [f"print " + " ".join(f"@{name}[{part}]" for part in parts) for name, _, _ in found]
    log = simulate(Path(folder) / "op", "second_leakage_op.sp",
                   dict(base, nodesets="\n".join(nodesets), probes="\n".join(probes)))
    names = ["i(vdd)", "i(vnw)", "v(q)", "v(xdut.q1)"] + [f"@{name}[{part}]" for name, _, _ in found for part in parts]
    values = figures(log, names)
    for node, level in (("v(q)", levels["second"]), ("v(xdut.q1)", levels["first"])):
        if abs(values[node] - level*vdd) > LEVEL*vdd:
            raise SecondError(f"{folder}: {node} is at {values[node]:.3g} V in the operating point, not at its state")

    # a device whose gate is off and which holds most of the supply carries the subthreshold current of its path
    off, count = 0.0, 0
    for name, _, _ in found:
        if abs(values[f"@{name}[vgs]"]) < LEVEL*vdd and abs(values[f"@{name}[vds]"]) > OFF_SHARE*vdd:
            off += abs(values[f"@{name}[ids]"])
            count += 1
    to_pw = -vdd*1e12
    return Leakage(to_pw*(values["i(vdd)"] + values["i(vnw)"]), to_pw*values["i(vdd)"], to_pw*values["i(vnw)"],
                   vdd*off*1e12, count)


# doctored copies of a liberty

def group_span(text, header, start=0, end=None):
    """(start, end) of the first group at or after start whose header matches, up to its closing brace."""
    end = len(text) if end is None else end
    match = re.compile(header).search(text, start, end)
    if not match:
        raise SecondError(f"no group {header!r} in the span")
    depth, position = 0, text.index("{", match.end() - 1)
    while position < end:
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if not depth:
                return match.start(), position + 1
        position += 1
    raise SecondError(f"group {header!r} is not closed")


def timing_span(text, cell, pin, kind):
    """The timing group of a pin whose timing_type is kind."""
    cell_start, cell_end = group_span(text, rf"cell \({cell}\) {{")
    pin_start, pin_end = group_span(text, rf"pin \({pin}\) {{", cell_start, cell_end)
    start = pin_start
    while True:
        start, end = group_span(text, r"timing \(\) {", start + 1, pin_end)
        if re.search(rf"timing_type : {kind};", text[start:end]):
            return start, end


def table_span(text, cell, pin, kind, table):
    return group_span(text, rf"{table} \(\w+\) {{", *timing_span(text, cell, pin, kind))


def power_span(text, cell, pin, related, table):
    cell_start, cell_end = group_span(text, rf"cell \({cell}\) {{")
    pin_start, pin_end = group_span(text, rf"pin \({pin}\) {{", cell_start, cell_end)
    start = pin_start
    while True:
        start, end = group_span(text, r"internal_power \(\) {", start + 1, pin_end)
        if f'related_pin : "{related}";' in text[start:end]:
            return group_span(text, rf"{table} \(\w+\) {{", start, end)


VALUES = re.compile(r"values \((.*?)\);", re.DOTALL)


def rows_of(block):
    return [[float(item) for item in row.split(",")] for row in re.findall(r'"([^"]*)"', VALUES.search(block).group(1))]


def with_rows(block, rows):
    written = ", \\\n".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in rows)
    return VALUES.sub(lambda _: f"values ({written});", block, count=1)


def doubled(text, span, row, column):
    """The text with one entry of the table at span doubled."""
    return replaced(text, span, row, column, 2*rows_of(text[span[0]:span[1]])[row][column])


def replaced(text, span, row, column, value):
    """The text with one entry of the table at span set to value."""
    block = text[span[0]:span[1]]
    rows = rows_of(block)
    rows[row][column] = value
    return text[:span[0]] + with_rows(block, rows) + text[span[1]:]


def swapped(text, first, second):
    """The text with the values of two tables exchanged."""
    (low, low_end), (high, high_end) = sorted((first, second))
    one, other = text[low:low_end], text[high:high_end]
    one_rows, other_rows = rows_of(one), rows_of(other)
    return (text[:low] + with_rows(one, other_rows) + text[low_end:high] + with_rows(other, one_rows)
            + text[high_end:])


def leakage_span(text, cell, when):
    cell_start, cell_end = group_span(text, rf"cell \({cell}\) {{")
    start = cell_start
    while True:
        start, end = group_span(text, r"leakage_power \(\) {", start + 1, cell_end)
        if f'when : "{when}";' in text[start:end]:
            return start, end


def with_leakage(text, span, value):
    block = re.sub(r"value : [^;]+;", f"value : {value:.6g};", text[span[0]:span[1]], count=1)
    return text[:span[0]] + block + text[span[1]:]
