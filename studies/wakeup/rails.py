import os
from dataclasses import dataclass, field
from pathlib import Path

TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


class RailError(ValueError):
    """A rail, via stack or resistance table the study cannot build."""


@dataclass(frozen=True)
class Tech:
    source: Path
    sheet: dict
    cut: dict

    def sheet_resistance(self, layer):
        if layer not in self.sheet:
            raise RailError(f"{self.source}: no RESISTANCE RPERSQ for {layer}")
        return self.sheet[layer]

    def cut_resistance(self, layer):
        if layer not in self.cut:
            raise RailError(f"{self.source}: no RESISTANCE per cut for {layer}")
        return self.cut[layer]


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RailError("PDK_ROOT is not set, so the tech LEF cannot be found")
    return Path(root) / TECH_LEF


def read_tech(path=None):
    """Sheet resistance of every routing layer and resistance per cut of every cut layer of a tech LEF."""
    path = Path(path) if path else tech_lef()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RailError(f"{path}: cannot be read ({error.strerror})") from None
    sheet, cut = {}, {}
    layer = kind = None
    for number, raw in enumerate(lines, 1):
        words = raw.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2 and layer is None:
            layer, kind = words[1], None
        elif layer is None:
            continue
        elif words[:2] == ["END", layer]:
            layer = None
        elif words[0] == "TYPE":
            kind = words[1]
        elif words[0] == "RESISTANCE":
            try:
                if kind == "ROUTING" and words[1] == "RPERSQ":
                    sheet[layer] = float(words[2])
                elif kind == "CUT":
                    cut[layer] = float(words[1])
            except (IndexError, ValueError):
                raise RailError(f"{path}:{number}: cannot parse {raw.strip()!r}") from None
    if not sheet or not cut:
        raise RailError(f"{path}: no layer resistances")
    return Tech(path, sheet, cut)


def label(value, units):
    """A coordinate in DEF units as text for a node name, 102240 -> 102p24."""
    microns = value/units
    text = f"{microns:.2f}" if abs(round(microns, 2) - microns) < 1e-9 else f"{microns:.3f}"
    return text.replace("-", "m").replace(".", "p")


def stack_resistance(tech, levels):
    """Cuts of one via level in parallel, levels in series; levels is a list of (cut layer, cuts)."""
    if not levels:
        raise RailError("a via stack without cuts")
    cuts = {}
    for layer, count in levels:
        if count < 1:
            raise RailError(f"a {layer} via without cuts")
        cuts[layer] = cuts.get(layer, 0) + count
    return sum(tech.cut_resistance(layer)/count for layer, count in cuts.items())


@dataclass
class Ladder:
    prefix: str
    layer: str
    width: int
    y: int
    start: int
    end: int
    units: int
    sheet: float
    nodes: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

    def node(self, x):
        if x not in self.nodes:
            raise RailError(f"{self.prefix}: no ladder node at x {x/self.units:.3f} um")
        return self.nodes[x]

    @property
    def ends(self):
        return self.nodes[self.start], self.nodes[self.end]

    @property
    def resistance(self):
        return sum(ohms for _, _, _, ohms in self.resistors)

    def lines(self):
        return [f"R{self.prefix}_{index} {a} {b} {ohms:.9g}" for index, a, b, ohms in self.resistors]


def ladder(prefix, layer, width, y, start, end, taps, sheet, units):
    """A rail from start to end as resistors between the x positions where something connects."""
    if width <= 0 or end <= start:
        raise RailError(f"{prefix}: a rail of width {width} from {start} to {end}")
    positions = sorted({start, end, *taps})
    if positions[0] < start or positions[-1] > end:
        outside = [x for x in positions if x < start or x > end]
        raise RailError(f"{prefix}: a connection at x {outside[0]/units:.3f} um lies off the rail")
    rail = Ladder(prefix, layer, width, y, start, end, units, sheet)
    for x in positions:
        rail.nodes[x] = f"{prefix}_x{label(x, units)}"
    for left, right in zip(positions, positions[1:]):
        rail.resistors.append((len(rail.resistors), rail.nodes[left], rail.nodes[right],
                               sheet*(right - left)/width))
    return rail
