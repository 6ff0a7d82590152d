import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from char.spice import SimulationError, preset, simulate

from .tau import TauError

# the admittances are read well below the poles of the loop nodes
FREQUENCY = 1e7
COARSE_STEP = 1e-3
FINE_SPAN = 0.02
FINE_STEP = 1e-5
# each forcing source may carry what the first one carries this far from the balance point (V)
IDLE_OFFSET = 1e-3


@dataclass(frozen=True)
class Loop:
    """The circuit linearised at the latch's balance point, seen from its loop nodes: (G + sC) v = 0."""
    nodes: tuple
    balance: tuple
    conductance: numpy.ndarray
    capacitance: numpy.ndarray

    def rate(self, conductance=None, capacitance=None):
        """The growing root s of det(G + sC) = 0, in 1/s."""
        conductance = self.conductance if conductance is None else conductance
        capacitance = self.capacitance if capacitance is None else capacitance
        roots = numpy.linalg.eigvals(-numpy.linalg.solve(capacitance, conductance))
        growing = [root.real for root in roots if root.real > 0 and abs(root.imag) < 1e-6*abs(root.real)]
        if len(growing) != 1:
            raise TauError(f"the linearised latch has {len(growing)} growing real roots ({roots})")
        return growing[0]

    @property
    def tau(self):
        return 1/self.rate()

    @property
    def pair_tau(self):
        """The cross-coupled pair alone, with every other loop node folded into it to first order in s."""
        return 1/self.rate(*fold(self.conductance, self.capacitance, 2))


def fold(conductance, capacitance, count):
    """G and C of the first count nodes once the others are eliminated from Y(s) = G + sC, to first order in s."""
    keep, drop = slice(0, count), slice(count, None)
    gain = numpy.linalg.solve(conductance[drop, drop], conductance[drop, keep])
    through = conductance[keep, drop] @ numpy.linalg.inv(conductance[drop, drop])
    folded_conductance = conductance[keep, keep] - conductance[keep, drop] @ gain
    folded_capacitance = (capacitance[keep, keep] - capacitance[keep, drop] @ gain - through @ capacitance[drop, keep]
                          + through @ capacitance[drop, drop] @ gain)
    return folded_conductance, folded_capacitance


def simulation_view(path, folder):
    """A CDL with its MOS devices as X instances, since the kit's devices are subcircuits; other netlists as they are."""
    path = Path(path)
    if path.suffix.lower() != ".cdl":
        return path
    out = Path(folder) / f"{path.stem}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"* simulation view of {path.name}, written by studies/sync_tau/loop.py"]
    lines += [re.sub(r"^[Mm]", "XM", line) for line in path.read_text().splitlines()]
    out.write_text("\n".join(lines) + "\n")
    return out


def sources(flop, corner):
    """CLK high, so the master holds and the slave passes; D low and RESET_B released."""
    return [*flop.extra_models(corner), "VVDD vdd 0 {vdd}", "VCLK clk 0 {vdd}", "VD d 0 0", "VRESET reset_b 0 {vdd}",
            flop.instance()]


def crossing(flop, corner, netlist, folder, low, high, step):
    """Every loop node where the current that holds the first one falls through zero, and that current's slope."""
    nodes = flop.loop
    names = [f"v{index}" for index in range(len(nodes))] + ["slope"]
    body = [*sources(flop, corner), f"VFORCE0 {nodes[0]} 0 {low!r}", ".control", "set numdgt=15", *preset(names),
            f"dc vforce0 {low!r} {high!r} {step!r}", "let held = -vforce0#branch",
            "meas dc v0 when held=0 fall=1",
            *(f"meas dc v{index} find v({node}) when held=0 fall=1" for index, node in enumerate(nodes) if index),
            "let change = deriv(held)", "meas dc slope find change when held=0 fall=1",
            *(f"print {name}" for name in names), ".endc"]
    values = simulate(folder, f"{flop.name} latch balance at {corner.name}", netlist, corner, body, names)
    return tuple(values[f"v{index}"] for index in range(len(nodes))), values["slope"]


def check_idle(folder, nodes, currents, slope):
    """Every forcing source must carry less than the first one would IDLE_OFFSET away from the balance point."""
    idle = IDLE_OFFSET*abs(slope)
    for node, current in zip(nodes, currents, strict=True):
        if not abs(current) < idle:
            raise SimulationError(f"{folder}: the source on {node} carries {current:.3g} A, over {idle:.3g} A, "
                                  "so the latch is not at its balance point")


def admittance(flop, corner, netlist, folder, balance, slope):
    """G and C of the loop nodes, each forced at its balance voltage, from one AC run per node at FREQUENCY."""
    nodes, count = flop.loop, len(flop.loop)
    omega = 2*math.pi*FREQUENCY
    names = [f"{part}{row}{column}" for part in "gc" for row in range(count) for column in range(count)]
    names += [f"i{row}" for row in range(count)]
    control = ["op", *(f"let i{row} = vforce{row}#branch" for row in range(count))]
    for column in range(count):
        control += [f"alter vforce{row} acmag={int(row == column)}" for row in range(count)]
        control.append(f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}")
        for row in range(count):
            control += [f"let g{row}{column} = real(-vforce{row}#branch)",
                        f"let c{row}{column} = imag(-vforce{row}#branch)/{omega!r}"]
    body = [*sources(flop, corner), *(f"VFORCE{row} {node} 0 dc {balance[row]!r} ac 0" for row, node in enumerate(nodes)),
            ".control", "set numdgt=15", *preset(names), *control, *(f"print {name}" for name in names), ".endc"]
    values = simulate(folder, f"{flop.name} latch admittance at {corner.name}", netlist, corner, body, names)
    check_idle(folder, nodes, [values[f"i{row}"] for row in range(count)], slope)
    conductance = numpy.array([[values[f"g{row}{column}"] for column in range(count)] for row in range(count)])
    capacitance = numpy.array([[values[f"c{row}{column}"] for column in range(count)] for row in range(count)])
    return conductance, capacitance


def linearise(flop, corner, folder):
    """Balance point by a coarse and a fine DC sweep of the first loop node, then the admittances there."""
    folder = Path(folder)
    netlist = simulation_view(flop.netlist, folder)
    coarse, _ = crossing(flop, corner, netlist, folder / "coarse", 0.0, corner.vdd, COARSE_STEP)
    low, high = max(coarse[0] - FINE_SPAN/2, 0.0), min(coarse[0] + FINE_SPAN/2, corner.vdd)
    balance, slope = crossing(flop, corner, netlist, folder / "fine", low, high, FINE_STEP)
    conductance, capacitance = admittance(flop, corner, netlist, folder / "admittance", balance, slope)
    return Loop(flop.loop, balance, conductance, capacitance)
