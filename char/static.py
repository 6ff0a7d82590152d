import argparse
import itertools
import json
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from .cells import CELLS, Wave, supply_lines
from .corners import SLEWS, load, ramp
from .pool import run_all
from .spice import SimulationError, preset, report, simulate

# input slew of the capacitance runs and of every edge that only prepares a state (ns, 20 to 80 %)
CAPACITANCE_SLEW = 0.4
PREPARE_SLEW = 0.4

# edge runs (ns): spacing of the preparing edges, quiet time before each measured edge, time after the end
# of its ramp that still counts towards its charge and energy, and the largest time step
STEP_NS = 5.0
GAP_NS = 20.0
SETTLE_NS = 10.0
EDGE_TIME_STEP_NS = 0.02

# leakage runs: at 25 C the supply current of ug_dfrbp_1 in reset was still 2 % above its operating point
# 1 ms after the last edge, so the average is taken from 5 to 10 ms after it
LEAKAGE_QUIET_MS = 5.0
LEAKAGE_WINDOW_MS = 5.0
LEAKAGE_TIME_STEP_US = 10.0

# leakage below this (nW) is lost in the simulator's noise and can come out negative, as a tie's does at
# 25 C; it is written as this floor, more than two decades under the inverter's leakage at typ_3p30V_25C
LEAKAGE_FLOOR_NW = 1e-6

# largest distance of an output or stage node from the rail its state gives (share of VDD)
LEVEL_MARGIN = 0.1


@dataclass(frozen=True)
class State:
    """Input levels a run ends in, and the D values clocked in after the reset to get there (oldest first).

    With reset set, RESET_B stays low throughout.
    """
    levels: dict
    loads: tuple = ()
    reset: bool = False


def ns(value):
    return f"{value:.6g}n"


def stage_values(cell, loads):
    """Value held by each stage, first stage first, after reset, release and the loads."""
    return [loads[-index] if len(loads) >= index else False for index in range(1, cell.stages + 1)]


def state_names(cell):
    if cell.kind != "flop":
        return []
    if cell.stages == 1:
        return ["IQ"]
    return [f"IQ{index}" for index in range(cell.stages, 0, -1)]


def when(cell, state):
    """Liberty condition over the inputs in port order, then the ff states from the last stage back."""
    terms = [(pin, state.levels[pin]) for pin in cell.inputs]
    terms += zip(state_names(cell), reversed(stage_values(cell, state.loads)))
    return " & ".join(name if value else f"!{name}" for name, value in terms)


def expected_nodes(cell, levels, loads):
    """Nodes whose level follows from the state, as ngspice names them, and the level each must have."""
    if cell.kind in ("buffer", "logic", "tie"):
        return {output.lower(): cell.output(levels) for output in cell.outputs}
    stages = stage_values(cell, loads)
    nodes = {output.lower(): stages[-1] if output == "Q" else not stages[-1] for output in cell.outputs}
    if cell.first_stage:
        nodes[f"xdut.{cell.first_stage}"] = stages[0]
    return nodes


def prepare(cell, vdd, state):
    """Input waves that bring the cell into state; returns them and the time after the last edge (ns)."""
    waves = {pin: Wave(vdd, False) for pin in cell.inputs}
    time = STEP_NS

    def move(pin, level):
        nonlocal time
        waves[pin].move(time, level, PREPARE_SLEW)
        time += STEP_NS

    if cell.kind == "flop":
        clock_high = state.levels["CLK"]
        # with no rising edge to come, CLK goes high while the reset still holds the stages
        if clock_high and not state.loads:
            move("CLK", True)
        if not state.reset:
            move("RESET_B", True)
        for index, value in enumerate(state.loads):
            if "D" in waves and waves["D"].level != value:
                move("D", value)
            move("CLK", True)
            if not (clock_high and index == len(state.loads) - 1):
                move("CLK", False)

    for pin in cell.inputs:
        if waves[pin].level != state.levels[pin]:
            move(pin, state.levels[pin])
    return waves, time


def power_expression(cell):
    return " + ".join(f"v({port.lower()})*i(vprobe_{port.lower()})" for port in cell.supplies)


def deck_body(cell, waves, tran, lines, names):
    sources = [f"V{pin} {pin.lower()} 0 {wave.pwl()}" for pin, wave in waves.items()]
    return [*supply_lines(cell), *sources, cell.instance(),
            ".control", "option method=gear", tran, *preset(names), *lines, *report(names), ".endc"]


def check_levels(folder, corner, nodes, values, suffix):
    """Every level, top and bottom figure of each node must lie within the margin of the rail its state gives."""
    for index, (node, level) in enumerate(nodes.items()):
        want = corner.vdd if level else 0.0
        for name in (f"level{index}_{suffix}", f"top{index}_{suffix}", f"bottom{index}_{suffix}"):
            if name in values and abs(values[name] - want) > LEVEL_MARGIN*corner.vdd:
                raise SimulationError(f"{folder}: v({node}) is at {values[name]:.4g} V in {name}, "
                                      f"where the state wants {want:g} V")


def run(folder, title, cell, corner, root, body, names):
    """One ngspice run in a fresh folder; the netlist must exist before ngspice starts."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    netlist = cell.netlist(root)
    if not netlist.is_file():
        raise SimulationError(f"{folder}: no netlist at {netlist}")
    return folder, simulate(folder, title, netlist, corner, body, names)


def run_folder(workdir, corner, cell, name):
    return Path(workdir) / corner.name / cell.name / name


# edge runs

def edge_state(cell, pin):
    """State from which both edges of pin are taken, with the pin low.

    A combinational cell holds its other inputs where pin moves the output. A flop moves no output, because
    D equals every stage.
    """
    if cell.kind != "flop":
        side = cell.side_levels(pin)
        return State({name: side.get(name, False) for name in cell.inputs})
    levels = {name: name == "RESET_B" for name in cell.inputs}
    if pin == "RESET_B" and cell.stages > 1:
        # the reset clears a one in stage 1 while Q stays low, the state in which the two-stage cells see it
        return State(levels, (True,))
    if pin == "RESET_B":
        return State(dict(levels, RESET_B=False), reset=True)
    # ug_rstsync_1 has D tied high, so its stages are filled with ones first
    loads = () if "D" in cell.inputs else (True,)*cell.stages
    return State(levels, loads)


def edge_run(cell, corner, folder, pin, slew, root):
    """A rising and then a falling edge of pin at slew, each with the charge its driver delivers (C) and the
    energy from the supplies less the static power before it over the same time (J)."""
    state = edge_state(cell, pin)
    waves, time = prepare(cell, corner.vdd, state)

    windows = {}
    order = (("fall", False), ("rise", True)) if state.levels[pin] else (("rise", True), ("fall", False))
    for edge, level in order:
        start = time + GAP_NS
        waves[pin].move(start, level, slew)
        windows[edge] = (start, start + ramp(slew) + SETTLE_NS)
        time = windows[edge][1]

    # every node but a buffer's output must hold its level through both edges
    still = cell.kind == "flop"
    cleared = pin == "RESET_B" and bool(state.loads)
    nodes = {edge: expected_nodes(cell, dict(state.levels, **{pin: edge == "rise"}), () if cleared else state.loads)
             for edge in windows}
    if cleared:
        # stage 1 falls with the reset, so only the outputs must stand still
        still_nodes = {edge: [node for node in nodes[edge] if not node.startswith("xdut.")] for edge in windows}
    else:
        still_nodes = {edge: list(nodes[edge]) for edge in windows}

    names = []
    lines = [f"let drive = -i(v{pin.lower()})", f"let power = {power_expression(cell)}"]
    for edge, (start, end) in windows.items():
        span = f"from={ns(start)} to={ns(end)}"
        names += [f"charge_{edge}", f"energy_{edge}", f"static_{edge}"]
        lines += [f"meas tran charge_{edge} integ drive {span}",
                  f"meas tran energy_{edge} integ power {span}",
                  f"meas tran static_{edge} integ power from={ns(start - GAP_NS/2)} to={ns(start)}"]
        for index, node in enumerate(nodes[edge]):
            names.append(f"level{index}_{edge}")
            lines.append(f"meas tran level{index}_{edge} find v({node}) at={ns(end)}")
            if still and node in still_nodes[edge]:
                names += [f"top{index}_{edge}", f"bottom{index}_{edge}"]
                lines += [f"meas tran top{index}_{edge} max v({node}) {span}",
                          f"meas tran bottom{index}_{edge} min v({node}) {span}"]

    tran = f"tran {ns(EDGE_TIME_STEP_NS)} {ns(time + 1.0)}"
    body = deck_body(cell, waves, tran, lines, names)
    folder, values = run(folder, f"{pin} edges of {cell.name} at {slew} ns", cell, corner, root, body, names)
    for edge in windows:
        check_levels(folder, corner, nodes[edge], values, edge)

    result = {}
    for edge, (start, end) in windows.items():
        leakage = values[f"static_{edge}"]/(GAP_NS/2)*(end - start)
        result[edge] = {"charge": values[f"charge_{edge}"], "energy": values[f"energy_{edge}"] - leakage}
    return result


def capacitance_jobs(cell, corner, workdir, root="."):
    """Charge over swing of each input (pF), from one run at CAPACITANCE_SLEW."""
    def job(pin):
        folder = run_folder(workdir, corner, cell, f"capacitance_{pin}")
        edges = edge_run(cell, corner, folder, pin, CAPACITANCE_SLEW, root)
        return {"pin": pin, "rise": edges["rise"]["charge"]/corner.vdd*1e12,
                "fall": -edges["fall"]["charge"]/corner.vdd*1e12}
    return [lambda pin=pin: job(pin) for pin in cell.inputs]


def pin_energy_jobs(cell, corner, workdir, root="."):
    """Internal energy of each input's edges over SLEWS (pJ), one run a slew."""
    def job(pin):
        rise, fall = [], []
        for index, slew in enumerate(SLEWS):
            folder = run_folder(workdir, corner, cell, f"energy_{pin}_{index}")
            edges = edge_run(cell, corner, folder, pin, slew, root)
            rise.append(edges["rise"]["energy"]*1e12)
            fall.append(edges["fall"]["energy"]*1e12)
        return {"pin": pin, "rise_power": rise, "fall_power": fall}
    return [lambda pin=pin: job(pin) for pin in cell.inputs]


# leakage runs

def leakage_states(cell):
    if cell.kind == "tie":
        return [State({})]
    if not cell.inputs:
        return []
    low = {pin: False for pin in cell.inputs}
    if cell.kind != "flop":
        return [State(levels) for levels in cell.input_states()]

    states = [State(low, reset=True)]
    if "D" in cell.inputs:
        # D can load any value into each stage
        contents = itertools.product((False, True), repeat=cell.stages)
        loads = [tuple(reversed(values)) for values in contents]
        data = (False, True)
    else:
        # with D tied high, only a run of ones from the first stage on can be held
        loads = [(True,)*count for count in range(cell.stages + 1)]
        data = (None,)
    for load in loads:
        for clock in (False, True):
            for value in data:
                levels = dict(low, CLK=clock, RESET_B=True)
                if value is not None:
                    levels["D"] = value
                states.append(State(levels, load))
    return states


def leakage_run(cell, corner, folder, state, root):
    """Static power from every supply (nW), averaged over LEAKAGE_WINDOW_MS after LEAKAGE_QUIET_MS."""
    waves, time = prepare(cell, corner.vdd, state)
    nodes = expected_nodes(cell, state.levels, state.loads)
    start = time*1e-6 + LEAKAGE_QUIET_MS
    stop = start + LEAKAGE_WINDOW_MS

    names = ["static"] + [f"level{index}_end" for index in range(len(nodes))]
    lines = [f"let power = {power_expression(cell)}", f"meas tran static integ power from={start:.9g}m to={stop:.9g}m"]
    lines += [f"meas tran level{index}_end find v({node}) at={stop:.9g}m" for index, node in enumerate(nodes)]
    tran = f"tran 1n {stop:.9g}m 0 {LEAKAGE_TIME_STEP_US:g}u"
    condition = when(cell, state)
    body = deck_body(cell, waves, tran, lines, names)
    folder, values = run(folder, f"leakage of {cell.name} in {condition}", cell, corner, root, body, names)
    check_levels(folder, corner, nodes, values, "end")
    return {"when": condition, "power": leakage_figure(values["static"]/(LEAKAGE_WINDOW_MS*1e-3)*1e9, folder)}


def leakage_figure(power_nw, folder):
    """The measured static power, or the floor where it is lost in the noise; a clearly negative one fails."""
    if power_nw < -LEAKAGE_FLOOR_NW:
        raise SimulationError(f"{folder}: static power of {power_nw:.4g} nW flows into the supplies")
    return max(power_nw, LEAKAGE_FLOOR_NW)


def leakage_jobs(cell, corner, workdir, root="."):
    def job(index, state):
        return leakage_run(cell, corner, run_folder(workdir, corner, cell, f"leakage_{index:02d}"), state, root)
    return [lambda index=index, state=state: job(index, state) for index, state in enumerate(leakage_states(cell))]


def cell_leakage(rows):
    """Mean of the states' leakage, for cell_leakage_power (nW)."""
    if not rows:
        raise ValueError("no leakage states to average")
    powers = []
    for row in rows:
        power = row.get("power") if isinstance(row, dict) else None
        if not isinstance(power, (int, float)) or isinstance(power, bool) or not math.isfinite(power):
            raise ValueError(f"leakage row without a finite power: {row!r}")
        powers.append(power)
    return sum(powers)/len(powers)


def planned_runs(cell):
    """ngspice runs a corner: one a pin for capacitance, one a state for leakage, one a pin and slew for energy."""
    return len(cell.inputs) + len(leakage_states(cell)) + len(cell.inputs)*len(SLEWS)


def characterise(workdir, root=".", cells=None):
    """Every static figure of the cells (default every cell) at both corners, in one pool."""
    kinds = (("capacitance", capacitance_jobs), ("leakage", leakage_jobs), ("energy", pin_energy_jobs))
    labels, jobs = [], []
    for corner in load(Path(root) / "signoff" / "ughvsync.limits.toml"):
        for cell in cells or CELLS.values():
            for kind, make in kinds:
                for job in make(cell, corner, workdir, root):
                    labels.append((corner.name, cell.name, kind))
                    jobs.append(job)
    figures = {}
    for (corner, cell, kind), row in zip(labels, run_all(jobs)):
        figures.setdefault(corner, {}).setdefault(cell, {}).setdefault(kind, []).append(row)
    for cells in figures.values():
        for cell in cells.values():
            cell["cell_leakage"] = cell_leakage(cell["leakage"])
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m char.static",
                                     description="Static figures of the cells at both corners, as JSON.")
    parser.add_argument("output", nargs="?", default=str(Path("build") / "char" / "static.json"))
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="default: every cell")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        raise SystemExit(f"no cell description for {' '.join(unknown)}")

    output = Path(args.output)
    figures = characterise(output.parent / "static_runs", cells=[CELLS[name] for name in args.cells])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"generator": "char/static.py (python -m char.static)",
                                  "units": {"capacitance": "pF", "leakage": "nW", "energy": "pJ"},
                                  "corners": figures}, indent=1) + "\n")
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
