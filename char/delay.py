from pathlib import Path

from .cells import Wave, supply_lines
from .corners import DELAY_THRESHOLD, LOADS, SLEW_HIGH, SLEW_LOW, SLEWS, ramp
from .spice import preset, report, simulate

# a measured phase holds its own ramp and the full settling of the slowest output at its load, so that no
# tail current of one edge is counted in the next (the header's SLEEPOUT at 0.12 pF, slow corner, needs 22 ns)
SETTLE = 4.0
SETTLE_PER_PF = 150.0
# a preparing clock phase, with SETUP_RAMP edges, and the quiet time before a measured edge
PREPARE_PHASE = 3.0
GAP = 2.0
SETUP_RAMP = 0.1
# A 20 ps step reads a fast output edge several per cent slow: a gate's at every load and a flop's up to
# 8 fF (Q_N of ug_dfrbp_1, from the inverter on Q, falls in 44 ps at 2 fF). Those runs take 5 ps. A flop's
# edges from 20 fF on take over 130 ps, and its settling phases make up most of its run.
MAX_STEP_PS = 20
FINE_STEP_PS = 5
FINE_STEP_LOAD = 0.008
STEP_PS = 1
OPTIONS = []


PARTS = ("in", "out", "first", "last", "charge", "quiet", "before", "after")


class Event:
    """One measured output edge: the input crossing that starts it and the window of its energy."""

    def __init__(self, name, input_pin, input_edge, input_count, output_edge, start, stop):
        self.name, self.input_pin, self.input_edge, self.input_count = name, input_pin, input_edge, input_count
        self.output_edge, self.start, self.stop = output_edge, start, stop

    def lines(self, output, vdd):
        half, low, high = DELAY_THRESHOLD*vdd, SLEW_LOW*vdd, SLEW_HIGH*vdd
        edge, window = self.output_edge, f"from={self.start}n to={self.stop}n"
        first, last = (low, high) if edge == "rise" else (high, low)
        name = self.name
        return [
            f"meas tran {name}_in when v({self.input_pin.lower()})={half} {self.input_edge}={self.input_count}",
            f"meas tran {name}_out when v({output})={half} {edge}=1 {window}",
            f"meas tran {name}_first when v({output})={first} {edge}=1 {window}",
            f"meas tran {name}_last when v({output})={last} {edge}=1 {window}",
            f"meas tran {name}_charge integ i(vsupply) {window}",
            f"meas tran {name}_quiet avg i(vsupply) from={self.start - 1}n to={self.start - 0.05}n",
            f"meas tran {name}_before find v({output}) at={self.start}n",
            f"meas tran {name}_after find v({output}) at={self.stop}n",
        ]

    def names(self):
        return [f"{self.name}_{part}" for part in PARTS]

    def result(self, values, vdd, load_pf):
        """Delay and slew in ns and internal energy in pJ, less leakage and, for a rising output, the load's charge.

        The load's part is VDD times the charge it took within the window, so an output still settling at the
        window's end leaves the figure as it would be after full settling, where the load takes exactly CV2.
        """
        get = {part: values[f"{self.name}_{part}"] for part in PARTS}
        delay = (get["out"] - get["in"])*1e9
        slew = (get["last"] - get["first"])*1e9
        window = (self.stop - self.start)*1e-9
        energy = -vdd*(get["charge"] - get["quiet"]*window)*1e12
        if self.output_edge == "rise":
            energy -= load_pf*vdd*(get["after"] - get["before"])
        return delay, slew, energy


def phase(slew, load):
    """A measured phase in ns: the input ramp, then the settling of the output at its load."""
    return ramp(slew) + SETTLE + SETTLE_PER_PF*load


def released(cell, vdd):
    """CLK low, RESET_B released at 1 ns, and D high where the cell has one."""
    clock, reset = Wave(vdd, False), Wave(vdd, False)
    reset.move(1.0, True, SETUP_RAMP)
    return clock, reset, (Wave(vdd, True) if "D" in cell.inputs else None)


def flop_sources(clock, reset, data):
    sources = {"CLK": clock, "RESET_B": reset}
    if data:
        sources["D"] = data
    return sources


def flop_clock_stimulus(cell, slew, load, vdd):
    """Inputs that take Q up on one rising CLK edge and down on a later one (up only for ug_rstsync_1).

    Stage 1 of a two-stage cell is loaded by a short preparing clock pulse before the measured edge.
    """
    half = phase(slew, load)
    clock, reset, data = released(cell, vdd)
    time, edges, events = 4.0, 0, []
    for level, count in ((True, cell.stages), (False, cell.stages if data else 0)):
        if not count:
            continue
        if not level:
            data.move(time, False, SETUP_RAMP)
            time += GAP
        for _ in range(count - 1):
            clock.move(time, True, SETUP_RAMP)
            clock.move(time + PREPARE_PHASE, False, SETUP_RAMP)
            edges += 1
            time += 2*PREPARE_PHASE
        clock.move(time, True, slew)
        edges += 1
        events.append(Event("up" if level else "down", "CLK", "rise", edges, "rise" if level else "fall",
                            time, time + half))
        clock.move(time + half, False, slew)
        time += half + ramp(slew) + GAP
    return flop_sources(clock, reset, data), events, time


def flop_clear_stimulus(cell, slew, load, vdd):
    """RESET_B asserted once with CLK low and once with CLK high, each time from Q high and settled."""
    half, settle = phase(slew, load), phase(0, load)
    clock, reset, data = released(cell, vdd)
    time, falls, events = 4.0, 0, []
    for clock_high in (False, True):
        for index in range(cell.stages):
            clock.move(time, True, SETUP_RAMP)
            if clock_high and index == cell.stages - 1:
                break
            clock.move(time + PREPARE_PHASE, False, SETUP_RAMP)
            time += 2*PREPARE_PHASE
        time += settle
        reset.move(time, False, slew)
        falls += 1
        events.append(Event("high" if clock_high else "low", "RESET_B", "fall", falls, None, time, time + half))
        reset.move(time + half, True, SETUP_RAMP)
        time += half + GAP
    return flop_sources(clock, reset, data), events, time


def buffer_stimulus(cell, pin, slew, load, vdd):
    """pin rises and falls while every other input is held at the level that lets it move the output."""
    half = phase(slew, load)
    side = cell.side_levels(pin)
    waves = {name: Wave(vdd, side.get(name, False)) for name in cell.inputs}
    waves[pin].move(2.0, True, slew)
    waves[pin].move(2.0 + half, False, slew)
    edges = {level: "rise" if cell.output(dict(side, **{pin: level})) else "fall" for level in (False, True)}
    events = [Event("up", pin, "rise", 1, edges[True], 2.0, 2.0 + half),
              Event("down", pin, "fall", 1, edges[False], 2.0 + half, 2.0 + 2*half)]
    return waves, events, 2.0 + 2*half


def max_step_ps(kind, load):
    return FINE_STEP_PS if kind == "buffer" or load <= FINE_STEP_LOAD else MAX_STEP_PS


def deck(cell, sources, events, stop, output, load_pf, vdd, step_ps):
    body = supply_lines(cell)
    for pin, wave in sources.items():
        body.append(f"V{pin} {pin.lower()} 0 {wave.pwl()}")
    body += [cell.instance(), f"CLOAD {output.lower()} 0 {load_pf}p", *OPTIONS, ".control",
             f"tran {STEP_PS}p {stop + 0.1}n 0 {step_ps}p"]
    names = []
    for event in events:
        body += event.lines(output.lower(), vdd)
        names += event.names()
    body[body.index(".control") + 1:body.index(".control") + 1] = preset(names)
    body += report(names) + [".endc"]
    return body, names


def point(cell, corner, kind, output, slew, load, folder, root, related=None):
    """Every event of one run at one slew and load: {event: (delay, slew, energy)}.

    related is the input of a buffer arc, by default the cell's first input.
    """
    if kind == "clock":
        sources, events, stop = flop_clock_stimulus(cell, slew, load, corner.vdd)
    elif kind == "clear":
        sources, events, stop = flop_clear_stimulus(cell, slew, load, corner.vdd)
        # the output edge of a clear follows from the pin: Q falls, Q_N rises
        for event in events:
            event.output_edge = "rise" if output.endswith("_N") else "fall"
    else:
        related = related or cell.inputs[0]
        sources, events, stop = buffer_stimulus(cell, related, slew, load, corner.vdd)
    if kind == "clock" and output.endswith("_N"):
        for event in events:
            event.output_edge = "fall" if event.output_edge == "rise" else "rise"
    body, names = deck(cell, sources, events, stop, output, load, corner.vdd, max_step_ps(kind, load))
    source = f" from {related}" if related else ""
    values = simulate(folder, f"{cell.name} {kind} {output}{source} at {slew} ns and {load} pF", cell.netlist(root),
                      corner, body, names)
    return {event.name: (*event.result(values, corner.vdd, load), event.output_edge) for event in events}


def arcs(cell):
    """(kind, related pin, output, timing type, timing sense) of every delay arc of the cell."""
    if cell.kind in ("buffer", "logic"):
        result = []
        for pin in cell.inputs:
            rises = cell.output(dict(cell.side_levels(pin), **{pin: True}))
            result.append(("buffer", pin, cell.outputs[0], "combinational",
                           "positive_unate" if rises else "negative_unate"))
        return result
    if cell.kind != "flop":
        return []
    result = []
    for output in cell.outputs:
        inverted = output.endswith("_N")
        sense = "positive_unate" if cell.name == "ug_rstsync_1" else "non_unate"
        result.append(("clock", "CLK", output, "rising_edge", sense))
        result.append(("clear", "RESET_B", output, "preset" if inverted else "clear",
                       "negative_unate" if inverted else "positive_unate"))
    return result


def arc_jobs(cell, corner, workdir, root="."):
    """One job per arc and table point; collect() folds their results into tables."""
    jobs = []
    for kind, related, output, timing, sense in arcs(cell):
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                # a gate has one buffer arc per input to the same output
                arc = f"{kind}_{related}_{output}" if kind == "buffer" and len(cell.inputs) > 1 else f"{kind}_{output}"
                folder = Path(workdir) / corner.name / cell.name / arc / f"s{row}_l{column}"

                def job(kind=kind, output=output, slew=slew, load=load, folder=folder, key=(related, output, timing, sense),
                        row=row, column=column, related=related):
                    return key, row, column, point(cell, corner, kind, output, slew, load, folder, root,
                                                   related if kind == "buffer" else None)
                jobs.append(job)
    return jobs


def planned_runs(cell):
    return len(arcs(cell))*len(SLEWS)*len(LOADS)


def collect(results):
    """Tables of every arc from the job results; a clear arc keeps the slower of its two clock states."""
    tables = {}
    for key, row, column, events in results:
        arc = tables.setdefault(key, {})
        worst = {}
        for name, (delay, slew, energy, edge) in events.items():
            if edge not in worst or delay > worst[edge][0]:
                worst[edge] = (delay, slew, energy)
        for edge, (delay, slew, energy) in worst.items():
            for table, value in ((f"cell_{edge}", delay), (f"{edge}_transition", slew), (f"{edge}_power", energy)):
                arc.setdefault(table, [[None]*len(LOADS) for _ in SLEWS])[row][column] = value
    result = []
    for (related, output, timing, sense), arc in tables.items():
        for name, table in arc.items():
            if any(value is None for line in table for value in line):
                raise ValueError(f"{output} from {related}: table {name} has missing points")
        result.append({"pin": output, "related": related, "type": timing, "sense": sense, **arc})
    return result
