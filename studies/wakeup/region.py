import re
from dataclasses import dataclass, field
from pathlib import Path

from .deffile import masters_from_lef, read_def
from .rails import label, ladder, read_tech, stack_resistance
from .spef import read_spef

ROOT = Path(__file__).resolve().parents[2]
LEF_FOLDER = ROOT / "views" / "lef"
NAME = "wakeup_region"
PORTS = ("VDD", "VSS", "TRICKLE_SLEEP", "MAIN_SLEEP", "SW_CLK", "DIN", "SW_RST_B", "Q5")
TRICKLE_MASTER = "ug_hdr_x4"
MAIN_MASTER = "ug_hdr_x16"
PILLAR_LAYER = "Metal2"
POWER_PINS = ("VDD", "VDDV", "VSS", "VNW")


class RegionError(ValueError):
    """A routed block from which the region subcircuit cannot be built."""


@dataclass(frozen=True)
class Cell:
    ports: tuple
    devices: bool
    path: Path


@dataclass
class Region:
    text: str
    netlists: list
    vddv_nodes: dict
    vddv_ends: tuple
    rails: dict
    rail_resistance: dict
    pillars: dict
    pillar_resistance: dict
    flops: list
    headers: list
    trickle: int
    trickle_headers: list
    omitted: list
    capacitance: dict
    uncapped: list
    unjoined: list
    tech: object
    definition: object = field(repr=False)
    ports: tuple = PORTS

    @property
    def cells(self):
        return self.vddv_nodes

    def include_lines(self):
        return [f".include {path}" for path in self.netlists]

    def write(self, path):
        """The cells' netlists and the region in one file, for a deck that includes one netlist."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join([f"* {NAME}", *self.include_lines(), self.text]) + "\n")
        return path


def read_cell(path, master):
    """Port order and whether the extracted subcircuit contains any device."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RegionError(f"{path}: cannot be read ({error.strerror})") from None
    ports = None
    devices = False
    inside = continued = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if continued and head == "+":
            ports += words[1:]
            continue
        continued = False
        if head == ".subckt" and len(words) > 1 and words[1] == master:
            ports = words[2:]
            inside = continued = True
        elif inside and head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            devices = True
    if ports is None:
        raise RegionError(f"{path}: no .subckt {master}")
    return Cell(tuple(ports), devices, Path(path).resolve())


def rail_sides(component):
    """y of the cell's power rail and of its ground rail; a flipped row has its power rail at the bottom."""
    top = component.y + component.height
    if component.orient in ("N", "FN"):
        return top, component.y
    return component.y, top


def followpins(definition, net):
    result = [wire for wire in definition.wires if wire.net == net and wire.shape == "FOLLOWPIN"]
    for wire in result:
        if wire.start[1] != wire.end[1]:
            raise RegionError(f"{definition.path}: a {net} followpin that is not horizontal")
    return result


def rail_at(rails, y, low, high):
    for wire in rails:
        start, end = sorted((wire.start[0], wire.end[0]))
        if wire.start[1] == y and start <= low and high <= end:
            return wire
    return None


def stacks(definition, net, inside):
    """Via placements of a net grouped by point, for the points that inside() accepts."""
    found = {}
    for placement in definition.placements:
        if placement.net == net and inside(placement.x, placement.y):
            found.setdefault((placement.x, placement.y), []).append(placement.via)
    return found


def stack_chain(definition, net, where, vias, bottom):
    """The levels of a via stack from the bottom layer upward; every via at the point must be in it."""
    levels = []
    layer = bottom
    remaining = list(vias)
    while True:
        step = [via for via in remaining if via.bottom == layer]
        if not step:
            break
        for via in step:
            remaining.remove(via)
            levels.append((via.cut, via.cuts))
        layer = step[0].top
        if any(via.top != layer for via in step):
            raise RegionError(f"{definition.path}: {net} vias at {where} end on different layers")
    if remaining or not levels:
        raise RegionError(f"{definition.path}: the {net} vias at {where} do not form a stack from {bottom}")
    return levels, layer


def strap_over(definition, net, layer, x, y):
    for wire in definition.wires:
        if wire.net != net or wire.layer != layer or wire.shape != "STRIPE" or wire.start[0] != wire.end[0]:
            continue
        low, high = sorted((wire.start[1], wire.end[1]))
        if abs(wire.start[0] - x) <= wire.width//2 and low <= y <= high:
            return wire
    return None


def where(definition, x, y):
    return f"({definition.microns(x):.3f}, {definition.microns(y):.3f}) um"


def single(nets, what):
    if len(nets) != 1:
        raise RegionError(f"expected exactly one {what}, found {len(nets)}: {', '.join(sorted(nets)) or 'none'}")
    return next(iter(nets))


def build_region(def_path, spef_path, extracted_dir, trickle=1, lef_folder=LEF_FOLDER, tech_path=None):
    """The switched region of the routed block as the subcircuit wakeup_region."""
    if not isinstance(trickle, int) or trickle < 1:
        raise RegionError(f"trickle must be a whole number of at least 1, not {trickle!r}")
    masters = masters_from_lef(lef_folder)
    definition = read_def(def_path, masters)
    parasitics = read_spef(spef_path)
    tech = read_tech(tech_path)
    extracted_dir = Path(extracted_dir)

    # region cells: those whose power rail is a VDDV followpin
    vddv_rails = followpins(definition, "VDDV")
    if not vddv_rails:
        raise RegionError(f"{definition.path}: no VDDV followpin")
    members = []
    for component in definition.components.values():
        power, _ = rail_sides(component)
        if rail_at(vddv_rails, power, component.x, component.x + component.width):
            members.append(component)
    if not members:
        raise RegionError(f"{definition.path}: no cell stands on a VDDV rail")
    cells = {}
    for master in sorted({component.master for component in members}):
        cells[master] = read_cell(extracted_dir / f"{master}.spice", master)
    active = sorted((component for component in members if cells[component.master].devices),
                    key=lambda component: component.name)
    omitted = sorted(component.name for component in members if not cells[component.master].devices)
    headers = [component for component in active if "VDDV" in cells[component.master].ports]
    flops = [component for component in active if "CLK" in cells[component.master].ports]

    # ladders
    if len(vddv_rails) > 1:
        raise RegionError(f"{definition.path}: {len(vddv_rails)} VDDV followpins; the study models one")
    if any(placement.net == "VDDV" for placement in definition.placements):
        raise RegionError(f"{definition.path}: VDDV has vias, which the ladder does not model")
    vddv_wire = vddv_rails[0]
    units = definition.units
    metal = vddv_wire.layer
    start, end = sorted((vddv_wire.start[0], vddv_wire.end[0]))
    rails = {"vddv": ladder("vddv", metal, vddv_wire.width, vddv_wire.start[1], start, end,
                            [component.centre for component in active], tech.sheet_resistance(metal), units)}
    vss_rails = followpins(definition, "VSS")
    ground = {}
    for component in active:
        _, y = rail_sides(component)
        wire = rail_at(vss_rails, y, component.x, component.x + component.width)
        if wire is None:
            raise RegionError(f"{definition.path}: no VSS followpin under {component.name} at y "
                              f"{definition.microns(y):.3f} um")
        ground.setdefault(wire, []).append(component)
    vss_lines = []
    unjoined = []
    vss_names = {}
    for wire, group in sorted(ground.items(), key=lambda item: item[0].start[1]):
        y = wire.start[1]
        low, high = sorted((wire.start[0], wire.end[0]))
        found = stacks(definition, "VSS", lambda x, y_via: y_via == y and low <= x <= high)
        prefix = f"vss_y{label(y, units)}"
        rail = ladder(prefix, wire.layer, wire.width, y, low, high, [*[component.centre for component in group],
                      *[x for x, _ in found]], tech.sheet_resistance(wire.layer), units)
        rails[prefix] = rail
        for component in group:
            vss_names[component.name] = rail.node(component.centre)
        for (x, _), vias in sorted(found.items()):
            levels, top = stack_chain(definition, "VSS", where(definition, x, y), vias, wire.layer)
            if strap_over(definition, "VSS", top, x, y) is None:
                raise RegionError(f"{definition.path}: the VSS via stack at {where(definition, x, y)} "
                                  f"reaches no {top} VSS strap")
            vss_lines.append(f"Rvia_{prefix}_x{label(x, units)} {rail.node(x)} VSS "
                             f"{stack_resistance(tech, levels):.9g}")
        for strap in definition.wires:
            if strap.net == "VSS" and strap.shape == "STRIPE" and strap.start[0] == strap.end[0] \
                    and low <= strap.start[0] <= high and (strap.start[0], y) not in found \
                    and min(strap.start[1], strap.end[1]) <= y <= max(strap.start[1], strap.end[1]):
                unjoined.append((prefix, strap.start[0]/units))
        if not found:
            raise RegionError(f"{definition.path}: the VSS rail at y {definition.microns(y):.3f} um has no via stack")

    # header pillars
    pillars, pillar_resistance, pillar_lines = {}, {}, []
    for header in headers:
        found = stacks(definition, "VDD", lambda x, y: header.x <= x <= header.x + header.width
                       and header.y <= y <= header.y + header.height)
        if not found:
            raise RegionError(f"{definition.path}: no VDD via stack on the pillar of {header.name}")
        conductance = 0.0
        for (x, y), vias in found.items():
            levels, top = stack_chain(definition, "VDD", where(definition, x, y), vias, PILLAR_LAYER)
            if strap_over(definition, "VDD", top, x, y) is None:
                raise RegionError(f"{definition.path}: the VDD via stack at {where(definition, x, y)} "
                                  f"reaches no {top} VDD strap")
            conductance += 1/stack_resistance(tech, levels)
        pillars[header.name] = f"pillar_{header.name}"
        pillar_resistance[header.name] = 1/conductance
        pillar_lines.append(f"Rvia_pillar_{header.name} pillar_{header.name} VDD {1/conductance:.9g}")

    # signal nets and ports
    pins = {}
    for net, connections in definition.nets.items():
        for connection in connections:
            pins[connection] = net

    def net_of(component, pin):
        if (component.name, pin) not in pins:
            raise RegionError(f"{definition.path}: pin {pin} of {component.name} is on no net")
        return pins[(component.name, pin)]

    sleepouts = {net_of(header, "SLEEPOUT") for header in headers}
    chain_starts = {}
    for master, port in ((TRICKLE_MASTER, "TRICKLE_SLEEP"), (MAIN_MASTER, "MAIN_SLEEP")):
        starts = {header.name: net_of(header, "SLEEP") for header in headers if header.master == master
                  and net_of(header, "SLEEP") not in sleepouts}
        first = single(starts, f"first header of the {master} chain")
        chain_starts[port] = (first, starts[first])
    q_nets = {net_of(flop, "Q") for flop in flops}
    d_nets = {net_of(flop, "D") for flop in flops}
    port_of = {
        chain_starts["TRICKLE_SLEEP"][1]: "TRICKLE_SLEEP",
        chain_starts["MAIN_SLEEP"][1]: "MAIN_SLEEP",
        single({net_of(flop, "CLK") for flop in flops}, "region clock net"): "SW_CLK",
        single(d_nets - q_nets, "region data input"): "DIN",
        single({net_of(flop, "RESET_B") for flop in flops}, "region reset net"): "SW_RST_B",
        single(q_nets - d_nets, "region data output"): "Q5",
    }
    if len(port_of) != len(PORTS) - 2:
        raise RegionError(f"{definition.path}: two region ports share a net")

    # instances
    vddv = rails["vddv"]
    trickle_first = definition.components[chain_starts["TRICKLE_SLEEP"][0]]
    prefix = re.sub(r"\d+$", "", trickle_first.name)
    trickle_headers = [trickle_first.name] + [f"{prefix}{index}" for index in range(1, trickle)]
    clash = [name for name in trickle_headers[1:] if name in definition.components]
    if clash:
        raise RegionError(f"{definition.path}: the added trickle header {clash[0]} is already a component")
    vddv_nodes = {}
    instances = []
    signals = set()
    placed = [(component, component.name) for component in active]
    placed += [(trickle_first, name) for name in trickle_headers[1:]]
    for component, name in placed:
        cell = cells[component.master]
        is_header = "VDDV" in cell.ports
        nodes = []
        for pin in cell.ports:
            if pin == "VNW":
                nodes.append("VDD")
            elif pin == "VSS":
                nodes.append(vss_names[component.name])
            elif pin == "VDDV" or (pin == "VDD" and not is_header):
                vddv_nodes[name] = vddv.node(component.centre)
                nodes.append(vddv_nodes[name])
            elif pin == "VDD":
                nodes.append(pillars[component.name])
            else:
                net = net_of(component, pin)
                signals.add(net)
                nodes.append(port_of.get(net, net))
        instances.append(f"X{name} {' '.join(nodes)} {component.master}")

    # net capacitance to VSS
    rail_nodes = {node.lower() for rail in rails.values() for node in rail.nodes.values()}
    rail_nodes |= {node.lower() for node in pillars.values()} | {port.lower() for port in PORTS}
    capacitance, uncapped, cap_lines = {}, [], []
    for net in sorted(signals):
        node = port_of.get(net, net)
        if net not in port_of and net.lower() in rail_nodes:
            raise RegionError(f"{definition.path}: net {net} has the name of a rail node or port")
        if net not in parasitics.totals:
            if len(definition.nets[net]) > 1:
                raise RegionError(f"{parasitics.path}: net {net} has no *D_NET")
            uncapped.append(net)
            continue
        capacitance[net] = parasitics.totals[net]
        cap_lines.append(f"C{net} {node} VSS {capacitance[net]:.6g}")

    lines = [f".subckt {NAME} {' '.join(PORTS)}", "* vddv rail", *vddv.lines(), "* vss rails"]
    for name, rail in rails.items():
        if name != "vddv":
            lines += rail.lines()
    lines += vss_lines
    lines += ["* header pillars", *pillar_lines, "* cells", *instances, "* net capacitance", *cap_lines,
              f".ends {NAME}"]
    masters_used = sorted({component.master for component in active})
    return Region(
        text="\n".join(lines) + "\n",
        netlists=[cells[master].path for master in masters_used],
        vddv_nodes=vddv_nodes,
        vddv_ends=vddv.ends,
        rails=rails,
        rail_resistance={name: rail.resistance for name, rail in rails.items()},
        pillars={name: pillars[trickle_first.name] if name in trickle_headers else pillars[name]
                 for name in [header.name for header in headers] + trickle_headers[1:]},
        pillar_resistance=pillar_resistance,
        flops=[flop.name for flop in flops],
        headers=[header.name for header in headers] + trickle_headers[1:],
        trickle=trickle,
        trickle_headers=trickle_headers,
        omitted=omitted,
        capacitance=capacitance,
        uncapped=uncapped,
        unjoined=unjoined,
        tech=tech,
        definition=definition,
    )


def hand_check(region, rail="vddv"):
    """End-to-end resistance of one rail from its followpin's width and length, and the ladder's sum."""
    if rail not in region.rails:
        raise RegionError(f"no rail {rail}; the rails are {', '.join(region.rails)}")
    ladder_rail = region.rails[rail]
    net = "VDDV" if rail == "vddv" else "VSS"
    wires = [wire for wire in followpins(region.definition, net) if wire.start[1] == ladder_rail.y]
    if len(wires) != 1:
        raise RegionError(f"{region.definition.path}: {len(wires)} {net} followpins at the rail {rail}")
    wire = wires[0]
    length = abs(wire.end[0] - wire.start[0])
    hand = region.tech.sheet_resistance(wire.layer)*length/wire.width
    return hand, ladder_rail.resistance
