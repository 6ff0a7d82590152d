import itertools
from dataclasses import dataclass, field
from pathlib import Path

from .corners import ramp

EXTRACTED = Path("build") / "extracted"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple = ()
    outputs: tuple = ()
    kind: str = "flop"
    # rising CLK edges from D to Q: 1 for a flop, 2 for the two-stage cells
    stages: int = 1
    # internal net that holds stage 1's output, for the constraint runs of two-stage cells
    first_stage: str = ""
    supplies: dict = field(default_factory=dict)
    # output of a combinational cell from {input: level}, and the level a tie drives
    function: object = None
    level: bool = False

    def netlist(self, root="."):
        return Path(root) / EXTRACTED / f"{self.name}.spice"

    def instance(self, nets=None):
        """The DUT line, each port on the node of its own name unless nets maps it elsewhere."""
        nets = nets or {}
        return f"XDUT {' '.join(nets.get(port, port.lower()) for port in self.ports)} {self.name}"

    def output(self, levels):
        """Level of the output of a tie or combinational cell at the given input levels."""
        if self.kind == "tie":
            return self.level
        if self.function is None:
            raise ValueError(f"{self.name} has no output function")
        return bool(self.function(levels))

    def side_levels(self, pin):
        """Levels of the other inputs under which pin moves the output.

        Exactly one such state must exist, because the arc is written without a when condition.
        """
        others = [name for name in self.inputs if name != pin]
        found = []
        for values in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, values))
            if self.output(dict(side, **{pin: False})) != self.output(dict(side, **{pin: True})):
                found.append(side)
        if len(found) != 1:
            raise ValueError(f"{self.name}: {pin} moves the output in {len(found)} states of the other inputs, "
                             "where an arc without a when condition needs exactly one")
        return found[0]

    def input_states(self):
        """Every combination of input levels, the first input as the most significant bit."""
        return [dict(zip(self.inputs, values)) for values in itertools.product((False, True), repeat=len(self.inputs))]


FLOP_SUPPLIES = {"VDD": "vdd", "VNW": "vdd", "VSS": "0"}
# cells with no device and no pin but the rails and the well
PASSIVE = ("tap", "fill")

CELLS = {
    "ug_tap": Cell("ug_tap", ("VDD", "VNW", "VSS"), kind="tap"),
    "ug_dfrbp_1": Cell("ug_dfrbp_1", ("CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VNW", "VSS"),
                       ("CLK", "D", "RESET_B"), ("Q", "Q_N"), supplies=FLOP_SUPPLIES),
    "ug_sync2rbp_1": Cell("ug_sync2rbp_1", ("CLK", "D", "RESET_B", "Q", "VDD", "VNW", "VSS"),
                          ("CLK", "D", "RESET_B"), ("Q",), stages=2, first_stage="q1", supplies=FLOP_SUPPLIES),
    "ug_rstsync_1": Cell("ug_rstsync_1", ("CLK", "RESET_B", "Q", "VDD", "VNW", "VSS"),
                         ("CLK", "RESET_B"), ("Q",), stages=2, first_stage="q1", supplies=FLOP_SUPPLIES),
    "ug_hdr_x4": Cell("ug_hdr_x4", ("SLEEP", "SLEEPOUT", "VDD", "VDDV", "VSS"), ("SLEEP",), ("SLEEPOUT",),
                      kind="buffer", supplies={"VDD": "vdd", "VSS": "0"}, function=lambda levels: levels["SLEEP"]),
    "ug_hdr_x16": Cell("ug_hdr_x16", ("SLEEP", "SLEEPOUT", "VDD", "VDDV", "VSS"), ("SLEEP",), ("SLEEPOUT",),
                       kind="buffer", supplies={"VDD": "vdd", "VSS": "0"}, function=lambda levels: levels["SLEEP"]),
    "ug_inv_1": Cell("ug_inv_1", ("A", "Y", "VDD", "VNW", "VSS"), ("A",), ("Y",), kind="logic",
                     supplies=FLOP_SUPPLIES, function=lambda levels: not levels["A"]),
    "ug_buf_2": Cell("ug_buf_2", ("A", "X", "VDD", "VNW", "VSS"), ("A",), ("X",), kind="logic",
                     supplies=FLOP_SUPPLIES, function=lambda levels: levels["A"]),
    "ug_tiehi": Cell("ug_tiehi", ("L_HI", "VDD", "VNW", "VSS"), (), ("L_HI",), kind="tie", level=True,
                     supplies=FLOP_SUPPLIES),
    "ug_tielo": Cell("ug_tielo", ("L_LO", "VDD", "VNW", "VSS"), (), ("L_LO",), kind="tie", level=False,
                     supplies=FLOP_SUPPLIES),
    "ug_fill_1": Cell("ug_fill_1", ("VDD", "VNW", "VSS"), kind="fill"),
    "ug_fill_4": Cell("ug_fill_4", ("VDD", "VNW", "VSS"), kind="fill"),
    "ug_nand2_1": Cell("ug_nand2_1", ("A", "B", "Y", "VDD", "VNW", "VSS"), ("A", "B"), ("Y",), kind="logic",
                       supplies=FLOP_SUPPLIES, function=lambda levels: not (levels["A"] and levels["B"])),
    "ug_nor2_1": Cell("ug_nor2_1", ("A", "B", "Y", "VDD", "VNW", "VSS"), ("A", "B"), ("Y",), kind="logic",
                      supplies=FLOP_SUPPLIES, function=lambda levels: not (levels["A"] or levels["B"])),
}


def supply_lines(cell):
    """Sources of the supplies, each through its own zero-volt probe (i(vprobe_<port>) is the current it delivers)."""
    lines = ["VSUPPLY vdd_source 0 {vdd}"]
    for port, node in cell.supplies.items():
        if node == "0":
            lines.append(f"VPROBE_{port} {port.lower()} 0 0")
        else:
            lines.append(f"VPROBE_{port} vdd_source {port.lower()} 0")
    return lines


class Wave:
    """A piecewise-linear input: it starts at a level and moves by straight ramps of a given 20 to 80 % slew."""

    def __init__(self, vdd, start):
        self.vdd = vdd
        self.points = [(0.0, vdd if start else 0.0)]
        self.level = bool(start)

    def move(self, time_ns, level, slew_ns):
        """A ramp to level that starts at time_ns; returns the time of its 50 % crossing in ns."""
        level = bool(level)
        if level == self.level:
            raise ValueError(f"the wave is already {'high' if level else 'low'} at {time_ns} ns")
        if time_ns <= self.points[-1][0]:
            raise ValueError(f"a ramp at {time_ns} ns starts before the last one ends")
        full = ramp(slew_ns)
        self.points.append((time_ns, self.points[-1][1]))
        self.points.append((time_ns + full, self.vdd if level else 0.0))
        self.level = level
        return time_ns + full/2

    def pwl(self):
        return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in self.points) + ")"
