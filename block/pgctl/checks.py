import re
from fractions import Fraction
from math import sqrt

TAP = "ug_tap"
HEADERS = ("ug_hdr_x4", "ug_hdr_x16")
FILL = "CORE_SPACER"
REQUEST_SYNC = "u_reqsync"
MAIN_SYNC = "u_mainsync"
ACK_SYNC = "u_acksync"
AWAKE_INV = "u_awake"
REGION = "SW"
SWITCHED_PREFIX = "sw_"
POWER_NETS = ("VDD", "VDDV", "VSS")
RAIL_LAYER = "Metal1"
PILLAR_LAYER = "Metal2"
STRAP_LAYER = "Metal4"
PLACED = ("PLACED", "FIRM", "LOCKED", "COVER")

# header chains: name, start instance and pin, end instance and pin, header master
CHAINS = (
    ("trickle", REQUEST_SYNC, "Q", MAIN_SYNC, "D", "ug_hdr_x4"),
    ("main", MAIN_SYNC, "Q", ACK_SYNC, "D", "ug_hdr_x16"),
)

# region clear: the NOR takes the trickle start net on A and the inverted controller reset on B
CLEAR = "u_swclr"
RESET_INV = "u_rstinv"
CLEAR_CELLS = ((CLEAR, "ug_nor2_1"), (RESET_INV, "ug_inv_1"))
CLEAR_LOADS = ("u_swrst_0/RESET_B", "u_swrst_1/RESET_B")

# loads of a chain's start net besides the first header
START_LOADS = {"trickle": (f"{CLEAR}/A",)}

# handshake nets: name, driver instance and pin, loads other than the block outputs
HANDSHAKE = (
    ("acknowledge", ACK_SYNC, "Q", ("u_awake/A",)),
    ("awake", AWAKE_INV, "Y", ("u_swrst_0/D",)),
)

# DOUT clamp: the NAND takes the last region flop on A and that flop's reset on B
ISO = "u_iso"
DOUT_INV = "u_dout"
CLAMP = ((ISO, "ug_nand2_1"), (DOUT_INV, "ug_inv_1"))
DOUT = "DOUT"
SUPPLY_USES = ("POWER", "GROUND")

# SG13G2 Layout Rules, section 7.2: every P+Activ in NWell within LU.a of an NWell tie, every N+Activ
# outside NWell within LU.b of a substrate tie; the limits come from the template, which reads the kit
LATCHUP = (
    ("LU.a", "p_diffusion", "P+Activ", "nwell_tie", "NWell tie"),
    ("LU.b", "n_diffusion", "N+Activ", "substrate_tie", "substrate tie"),
)
DIFFUSION_CLASSES = ("p_diffusion", "nwell_tie", "n_diffusion", "substrate_tie")

PDN_CODES = ("PDN-0223", "PDN-0112", "PDN-0232", "PDN-0233")
MESSAGE = re.compile(r"\[(INFO|WARNING|ERROR|CRITICAL) ([A-Z]+-\d+)\] .*")
BANNER = ("OpenROAD ", "Features included (+) or not (-):", "This program is licensed under ",
          "Components of this program may be licensed under ")

# row and cell orientations as (x, y) -> (a*x, d*y); VSS sits at the bottom edge of the first two
ORIENTS = {"R0": (1, 1), "MY": (-1, 1), "MX": (1, -1), "R180": (-1, -1)}
VSS_BOTTOM = ("R0", "MY")
VSS_TOP = ("MX", "R180")


class InputError(Exception):
    pass


# facts layout
BOX = "box"
POINT = "point"
OPTIONAL = "optional name"
SCHEMA = {
    "dbu": int,
    "rows": [{"name": str, "site": str, "orient": str, "origin": POINT, "box": BOX}],
    "regions": [{"name": str, "type": str, "boxes": [BOX]}],
    "groups": [{"name": str, "type": str, "region": OPTIONAL, "instances": [str]}],
    "masters": ("map", {"type": str, "width": int, "height": int,
                        "pins": ("map", {"direction": str, "use": str})}),
    "instances": [{"name": str, "master": str, "origin": POINT, "orient": str, "status": str,
                   "box": BOX, "pins": ("map", OPTIONAL)}],
    "ports": [{"name": str, "direction": str, "net": OPTIONAL}],
    "nets": ("map", {"use": str, "special": bool,
                     "wires": [{"layer": str, "box": BOX, "shape": str}],
                     "vias": [{"name": str, "shape": str, "bottom": str, "top": str,
                               "boxes": [{"layer": str, "box": BOX}]}]}),
    "pin_shapes": [{"instance": str, "pin": str, "layer": str, "box": BOX}],
}


def _integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def validate(value, spec, where="facts"):
    if spec is int:
        ok = _integer(value)
    elif spec in (str, bool):
        ok = isinstance(value, spec)
    elif spec == OPTIONAL:
        ok = value is None or isinstance(value, str)
    elif spec == POINT:
        ok = isinstance(value, list) and len(value) == 2 and all(map(_integer, value))
    elif spec == BOX:
        ok = (isinstance(value, list) and len(value) == 4 and all(map(_integer, value))
              and value[0] <= value[2] and value[1] <= value[3])
    elif isinstance(spec, list):
        if not isinstance(value, list):
            raise InputError(f"{where} is not a list")
        for index, item in enumerate(value):
            validate(item, spec[0], f"{where}[{index}]")
        return
    elif isinstance(spec, tuple):
        if not isinstance(value, dict):
            raise InputError(f"{where} is not a mapping")
        for key, item in value.items():
            validate(item, spec[1], f"{where}.{key}")
        return
    else:
        if not isinstance(value, dict):
            raise InputError(f"{where} is not a mapping")
        for key, item in spec.items():
            if key not in value:
                raise InputError(f"{where} has no {key}")
            validate(value[key], item, f"{where}.{key}")
        return
    if not ok:
        raise InputError(f"{where} is not a valid {getattr(spec, '__name__', spec)}: {value!r}")


# boxes
def overlaps(first, second):
    return (min(first[2], second[2]) > max(first[0], second[0])
            and min(first[3], second[3]) > max(first[1], second[1]))


def touches(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return width >= 0 and height >= 0 and (width > 0 or height > 0)


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def placed_box(origin, orient, width, height):
    a, d = ORIENTS[orient]
    xs = sorted((origin[0], origin[0] + a*width))
    ys = sorted((origin[1], origin[1] + d*height))
    return [xs[0], ys[0], xs[1], ys[1]]


class Design:
    def __init__(self, facts):
        if not isinstance(facts, dict):
            raise InputError("facts are not a JSON object")
        validate(facts, SCHEMA)
        if facts["dbu"] <= 0:
            raise InputError(f"dbu is {facts['dbu']}")
        self.dbu = facts["dbu"]
        self.rows = facts["rows"]
        self.masters = facts["masters"]
        self.ports = facts["ports"]
        self.nets = facts["nets"]
        self.groups = facts["groups"]
        self.pin_shapes = facts["pin_shapes"]

        self.instances = {}
        for inst in facts["instances"]:
            name = inst["name"]
            if name in self.instances:
                raise InputError(f"instance {name} is listed twice")
            if inst["master"] not in self.masters:
                raise InputError(f"instance {name} has master {inst['master']}, which is not listed")
            if inst["orient"] not in ORIENTS:
                raise InputError(f"instance {name} has orientation {inst['orient']}, which no row cell may have")
            master = self.masters[inst["master"]]
            if placed_box(inst["origin"], inst["orient"], master["width"], master["height"]) != inst["box"]:
                raise InputError(f"instance {name} box does not follow from its origin, orientation and master")
            self.instances[name] = inst

        regions = [region for region in facts["regions"] if region["name"] == REGION]
        self.region = regions[0] if regions else None
        self.other_regions = [region["name"] for region in facts["regions"] if region["name"] != REGION]

        self.net_pins = net_pins(self.instances, self.masters)

    def um(self, value):
        return f"{float(value) / self.dbu:.3f}"

    def span(self, box):
        return f"x {self.um(box[0])} to {self.um(box[2])} um, y {self.um(box[1])} to {self.um(box[3])} um"

    def location(self, inst):
        """'in', 'out' or 'across' the region; None without a region."""
        if self.region is None:
            return None
        boxes = self.region["boxes"]
        if any(contains(box, inst["box"]) for box in boxes):
            return "in"
        if any(overlaps(box, inst["box"]) for box in boxes):
            return "across"
        return "out"

    def row_of(self, inst):
        for row in self.rows:
            if contains(row["box"], inst["box"]):
                return row
        return None

    def is_header(self, inst):
        return inst["master"] in HEADERS

    def switched_by_name(self, inst):
        return switched(inst)

    def is_fill(self, inst):
        return self.masters[inst["master"]]["type"] == FILL

    def of_master(self, master):
        return [inst for inst in self.instances.values() if inst["master"] == master]

    def outputs(self):
        return [(port["name"], port["net"]) for port in self.ports if port["direction"] != "INPUT"]


def switched(inst):
    return inst["name"].startswith(SWITCHED_PREFIX) or inst["master"] in HEADERS


def net_pins(instances, masters):
    """Pins of every net as (instance, pin, direction, use) from the master; an unknown pin is both ways."""
    result = {}
    for inst in instances.values():
        pins = masters.get(inst["master"], {}).get("pins", {})
        for pin, net in inst["pins"].items():
            if net is None:
                continue
            found = pins.get(pin, {"direction": "UNKNOWN", "use": "SIGNAL"})
            result.setdefault(net, []).append((inst["name"], pin, found["direction"], found["use"]))
    return result


# netlist
DECLARATION = re.compile(r"(input|output|inout|wire)\s+(\w+(?:\s*,\s*\w+)*)")
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\w*)\s*\)\s*")


def parse_netlist(text):
    """One structural Verilog module: {'module', 'ports', 'instances'}; anything else is refused."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if len(re.findall(r"\bmodule\b", text)) != 1 or len(re.findall(r"\bendmodule\b", text)) != 1:
        raise InputError("no single module ... endmodule in the netlist")
    found = re.fullmatch(r"\s*module\s+(\w+)\s*\(([\w\s,]*)\)\s*;(.*)\bendmodule\s*", text, flags=re.S)
    if found is None:
        raise InputError("no single module ... endmodule in the netlist")
    module, body = found.group(1), found.group(3)

    ports = {}
    instances = {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declared = DECLARATION.fullmatch(statement)
        if declared:
            if declared.group(1) != "wire":
                for name in re.split(r"\s*,\s*", declared.group(2)):
                    ports[name] = declared.group(1).upper()
            continue
        instance = INSTANCE.fullmatch(statement)
        if instance is None:
            raise InputError(f"unparsed netlist statement: {' '.join(statement.split())}")
        master, name, connections = instance.groups()
        pins = {}
        for part in connections.split(","):
            connection = CONNECTION.fullmatch(part)
            if connection is None:
                raise InputError(f"unparsed connection of {name}: {' '.join(part.split())}")
            pin, net = connection.groups()
            if pin in pins:
                raise InputError(f"pin {pin} of {name} is connected twice")
            pins[pin] = net or None
        if name in instances:
            raise InputError(f"instance {name} appears twice in the netlist")
        instances[name] = {"name": name, "master": master, "pins": pins}
    return {"module": module, "ports": ports, "instances": instances}


# 1 and 2: header chains and their links
def walk_chain(instances, where, chain, net, claimed):
    """Headers met from net through SLEEP and SLEEPOUT; returns order, link nets, problems."""
    name, _, _, end, end_pin, master = chain
    headers = {key: inst for key, inst in instances.items() if inst["master"] in HEADERS}
    order, nets, problems = [], [net], []
    while True:
        takers = sorted(key for key, inst in headers.items() if inst["pins"].get("SLEEP") == net)
        if not takers:
            break
        if len(takers) > 1:
            claimed.update((header, name) for header in takers if header not in claimed)
            return order, nets, problems + [f"chain: in {where} net {net} drives SLEEP of {', '.join(takers)}"]
        header = takers[0]
        if header in order:
            return order, nets, problems + [f"chain: in {where} the {name} chain loops back to {header}"]
        if header in claimed:
            return order, nets, problems + [f"chain: in {where} header {header} is on both the {claimed[header]} "
                                            f"and the {name} chain"]
        claimed[header] = name
        order.append(header)
        if headers[header]["master"] != master:
            problems.append(f"chain: in {where} header {header} of the {name} chain is a "
                            f"{headers[header]['master']}, not a {master}")
        net = headers[header]["pins"].get("SLEEPOUT")
        if net is None:
            return order, nets, problems + [f"chain: in {where} SLEEPOUT of {header} is unconnected"]
        nets.append(net)

    wanted = instances[end]["pins"].get(end_pin)
    if net != wanted:
        problems.append(f"chain: in {where} the {name} chain ends on net {net}, and {end} {end_pin} is on "
                        f"{wanted or 'no net'}")
    return order, nets, problems


def walk_chains(instances, where):
    """Order of each chain (None where its walk failed), link nets of each chain, and the problems met."""
    ends = [name for chain in CHAINS for name in (chain[1], chain[3])]
    missing = [name for name in dict.fromkeys(ends) if name not in instances]
    problems = [f"chain: {where} has no instance {name}" for name in missing]

    # a chain that cannot start leaves its headers unwalked, and then none is called stray
    orders, nets, claimed = {}, {}, {}
    started = not missing
    for chain in CHAINS:
        name, start, start_pin, end = chain[:4]
        orders[name], nets[name] = None, []
        if start in missing or end in missing:
            continue
        net = instances[start]["pins"].get(start_pin)
        if net is None:
            problems.append(f"chain: {where} leaves {start} {start_pin} unconnected")
            started = False
            continue
        order, nets[name], found = walk_chain(instances, where, chain, net, claimed)
        orders[name] = None if found else order
        problems += found
    if started:
        strays = sorted(key for key, inst in instances.items() if inst["master"] in HEADERS and key not in claimed)
        problems += [f"chain: in {where} header {header} is on neither chain" for header in strays]
    return orders, nets, problems


def check_chain(design, netlist):
    built, _, failures = walk_chains(design.instances, "the database")
    if netlist is None:
        return failures + ["chain: no netlist to compare the header chains with"]
    wanted, _, problems = walk_chains(netlist["instances"], "the netlist")
    failures += problems

    for name, *_ in CHAINS:
        got, want = built[name], wanted[name]
        if want is not None and not want:
            failures.append(f"chain: the netlist has no header on the {name} chain")
        if got is None or not want:
            continue
        if len(got) != len(want):
            failures.append(f"chain: {len(got)} {name} headers in the database ({', '.join(got) or 'none'}), "
                            f"{len(want)} in the netlist ({', '.join(want)})")
        elif got != want:
            place = next(index for index, (first, second) in enumerate(zip(got, want)) if first != second)
            failures.append(f"chain: header {place + 1} of the {name} chain is {got[place]} in the database and "
                            f"{want[place]} in the netlist (database {', '.join(got)}; netlist {', '.join(want)})")
    return failures


def terminals(design, net, output_port_is_load=True):
    drivers, loads = [], []
    for inst, pin, direction, _ in sorted(design.net_pins.get(net, [])):
        if direction != "INPUT":
            drivers.append(f"{inst}/{pin}")
        if direction != "OUTPUT":
            loads.append(f"{inst}/{pin}")
    for port in sorted(design.ports, key=lambda port: port["name"]):
        if port["net"] != net:
            continue
        if port["direction"] != "OUTPUT":
            drivers.append(f"port {port['name']}")
        if port["direction"] != "INPUT" and (output_port_is_load or port["direction"] != "OUTPUT"):
            loads.append(f"port {port['name']}")
    return drivers, loads


def chain_load(design, chain, net):
    """The load that carries the chain on from net: the one header taking SLEEP, or the end without a header."""
    takers = [f"{key}/SLEEP" for key, inst in sorted(design.instances.items())
              if design.is_header(inst) and inst["pins"].get("SLEEP") == net]
    if not takers:
        return f"{chain[3]}/{chain[4]}"
    return takers[0] if len(takers) == 1 else None


def check_links(design):
    failures = []
    _, nets, _ = walk_chains(design.instances, "the database")
    seen = set()
    for chain in CHAINS:
        name = chain[0]
        for index, net in enumerate(nets[name]):
            if net in seen:
                continue
            seen.add(net)
            drivers, loads = terminals(design, net)
            extra = START_LOADS.get(name, ()) if index == 0 else ()
            if extra:
                # a fork leaves no one header to name, and the chain check reports it
                own = chain_load(design, chain, net)
                wanted = [own or "one header SLEEP", *extra]
                if len(drivers) != 1 or own is None or sorted(loads) != sorted(wanted):
                    failures.append(f"link: {name} chain link {net} has {len(drivers)} drivers "
                                    f"({', '.join(drivers) or 'none'}) and loads {', '.join(loads) or 'none'}, "
                                    f"not one driver and the loads {' and '.join(wanted)}")
            elif len(drivers) != 1 or len(loads) != 1:
                failures.append(f"link: {name} chain link {net} has {len(drivers)} drivers "
                                f"({', '.join(drivers) or 'none'}) and {len(loads)} loads "
                                f"({', '.join(loads) or 'none'}), not one of each")

    # the block outputs SLEEP_ACK and AWAKE are not counted as loads of their nets
    for label, name, pin, wanted in HANDSHAKE:
        if name not in design.instances:
            # check_chain already names a missing u_acksync
            if name != ACK_SYNC:
                failures.append(f"link: the database has no instance {name}")
            continue
        net = design.instances[name]["pins"].get(pin)
        if net is None:
            failures.append(f"link: {name} {pin} is unconnected")
            continue
        drivers, loads = terminals(design, net, output_port_is_load=False)
        if len(drivers) != 1 or sorted(loads) != sorted(wanted):
            noun = "load" if len(wanted) == 1 else "loads"
            failures.append(f"link: {label} net {net} has {len(drivers)} drivers ({', '.join(drivers) or 'none'}) "
                            f"and loads {', '.join(loads) or 'none'}, not one driver and the {noun} "
                            f"{' and '.join(wanted)}")
    return failures


# DOUT clamp and the nets that leave the region
def crossings(instances, masters, outputs):
    """Nets driven inside region SW with loads outside it, as net: (drivers, outside loads).

    Membership goes by name, so a parsed netlist can be checked as well as the database."""
    result = {}
    for net, pins in sorted(net_pins(instances, masters).items()):
        signal = [(name, pin, direction) for name, pin, direction, use in sorted(pins) if use not in SUPPLY_USES]

        # a header stands in the region but drives its chain link into an always-on synchroniser, so its
        # pins are left out here; check_links holds every link to one driver and its listed loads
        drivers = [f"{name}/{pin}" for name, pin, direction in signal if direction != "INPUT"
                   and switched(instances[name]) and instances[name]["master"] not in HEADERS]
        loads = [f"{name}/{pin}" for name, pin, direction in signal
                 if direction != "OUTPUT" and not switched(instances[name])]
        loads += [f"port {port}" for port, on in sorted(outputs) if on == net]
        if drivers and loads:
            result[net] = (drivers, loads)
    return result


def clamp_source(design):
    """The net on u_iso A, its drivers, and the region flop whose Q is its only driver (else None)."""
    if ISO not in design.instances or design.instances[ISO]["pins"].get("A") is None:
        return None, [], None
    net = design.instances[ISO]["pins"]["A"]
    drivers, _ = terminals(design, net)
    if len(drivers) != 1 or "/" not in drivers[0]:
        return net, drivers, None
    name, pin = drivers[0].split("/")
    inst = design.instances[name]
    flop = name if pin == "Q" and switched(inst) and not design.is_header(inst) else None
    return net, drivers, flop


def check_clear(design):
    failures = []
    for name, master in CLEAR_CELLS:
        inst = design.instances.get(name)
        if inst is None:
            failures.append(f"clear: the database has no instance {name}")
        elif inst["master"] != master:
            failures.append(f"clear: {name} is a {inst['master']}, not a {master}")
    if CLEAR not in design.instances:
        return failures

    pins = design.instances[CLEAR]["pins"]
    if RESET_INV in design.instances:
        reset = design.instances[RESET_INV]["pins"].get("Y")
        if reset is None or pins.get("B") != reset:
            failures.append(f"clear: {CLEAR} B is on {pins.get('B') or 'no net'}, and {RESET_INV} Y is on "
                            f"{reset or 'no net'}")

    net = pins.get("Y")
    if net is None:
        return failures + [f"clear: {CLEAR} Y is unconnected"]
    drivers, loads = terminals(design, net)
    failures += [f"clear: net {net} of {CLEAR} Y has a second driver {driver}"
                 for driver in drivers if driver != f"{CLEAR}/Y"]
    for load in CLEAR_LOADS:
        name, pin = load.split("/")
        if name not in design.instances:
            failures.append(f"clear: the database has no instance {name}")
        elif load not in loads:
            found = design.instances[name]["pins"].get(pin)
            failures.append(f"clear: {name} {pin} is on {found or 'no net'}, not on {net} from {CLEAR} Y")
    failures += [f"clear: net {net} of {CLEAR} Y also drives {load}" for load in loads if load not in CLEAR_LOADS]
    return failures


def check_clamp(design):
    failures = []
    members = {name for group in design.groups if group["region"] == REGION for name in group["instances"]}
    for name, master in CLAMP:
        inst = design.instances.get(name)
        if inst is None:
            failures.append(f"clamp: the database has no instance {name}")
            continue
        if inst["master"] != master:
            failures.append(f"clamp: {name} is a {inst['master']}, not a {master}")
        where = design.location(inst)
        if where in ("in", "across"):
            side = "inside" if where == "in" else "across the edge of"
            failures.append(f"clamp: {name} is {side} region {REGION}, not always-on")
        elif name in members:
            failures.append(f"clamp: {name} is in the group of region {REGION}, not always-on")
    if ISO not in design.instances:
        return failures

    pins = design.instances[ISO]["pins"]
    net, drivers, flop = clamp_source(design)
    if net is None:
        failures.append(f"clamp: {ISO} A is unconnected")
    elif flop is None:
        failures.append(f"clamp: {ISO} A is on net {net} driven by {', '.join(drivers) or 'nothing'}, not by the Q "
                        f"of one flop inside region {REGION}")
    else:
        reset = design.instances[flop]["pins"].get("RESET_B")
        if reset is None or pins.get("B") != reset:
            failures.append(f"clamp: {ISO} B is on {pins.get('B') or 'no net'}, and the reset of {flop} "
                            f"is on {reset or 'no net'}")

    if DOUT_INV in design.instances:
        taken = design.instances[DOUT_INV]["pins"]
        if pins.get("Y") is None or taken.get("A") != pins["Y"]:
            failures.append(f"clamp: {DOUT_INV} A is on {taken.get('A') or 'no net'}, and {ISO} Y is on "
                            f"{pins.get('Y') or 'no net'}")
        ports = [port["net"] for port in design.ports if port["name"] == DOUT]
        if taken.get("Y") is None or ports != [taken["Y"]]:
            failures.append(f"clamp: {DOUT_INV} Y is on {taken.get('Y') or 'no net'}, and port {DOUT} is on "
                            f"{ports[0] if ports and ports[0] else 'no net'}")
    return failures


def check_crossings(design):
    clamp = clamp_source(design)[0]
    failures = []
    for net, (drivers, loads) in crossings(design.instances, design.masters, design.outputs()).items():
        besides = ""
        if net == clamp:
            loads = [load for load in loads if load != f"{ISO}/A"]
            besides = f" besides {ISO}/A"
        if loads:
            failures.append(f"crossing: net {net} driven by {', '.join(drivers)} inside region {REGION} has "
                            f"loads outside it{besides} ({', '.join(loads)})")
    return failures


# 3 and 4: region and membership
def covered(intervals, low, high):
    reach = low
    for start, end in sorted(intervals):
        if start > reach:
            break
        reach = max(reach, end)
    return reach >= high


def check_region(design):
    failures = [f"region: unexpected region {name}" for name in design.other_regions]
    if design.region is None:
        return failures + [f"region: the database has no region {REGION}"]
    if not design.region["boxes"]:
        return failures + [f"region: region {REGION} has no box"]
    if not design.rows:
        return failures + ["region: the database has no rows"]

    rails = [wire["box"] for wire in design.nets.get("VSS", {}).get("wires", [])
             if wire["layer"] == RAIL_LAYER and wire["shape"] == "FOLLOWPIN"]
    for box in design.region["boxes"]:
        name = f"region {REGION} ({design.span(box)})"
        bottom = [row for row in design.rows if row["box"][1] == box[1] and row["orient"] in VSS_BOTTOM]
        top = [row for row in design.rows if row["box"][3] == box[3] and row["orient"] in VSS_TOP]
        if not bottom:
            failures.append(f"region: bottom edge of {name} is not the bottom edge of an R0 row")
        if not top:
            failures.append(f"region: top edge of {name} is not the top edge of an MX row")

        crossed = [row["box"] for row in design.rows if row["box"][1] < box[3] and row["box"][3] > box[1]]
        if not crossed:
            failures.append(f"region: {name} covers no row")
            continue
        left = min(row[0] for row in crossed)
        right = max(row[2] for row in crossed)
        if (box[0], box[2]) != (left, right):
            failures.append(f"region: {name} does not span the rows, which run from x {design.um(left)} "
                            f"to {design.um(right)} um")

        for edge, y in (("bottom", box[1]), ("top", box[3])):
            pieces = [(rail[0], rail[2]) for rail in rails if rail[1] < y < rail[3]]
            if not covered(pieces, box[0], box[2]):
                failures.append(f"region: {edge} edge of {name} is not covered by a VSS rail")
    return failures


def check_membership(design):
    failures = []
    if design.region is None:
        return failures
    for inst in design.instances.values():
        where = design.location(inst)
        if design.is_fill(inst):
            # a fill belongs to whichever row it stands in
            if where == "across":
                failures.append(f"membership: fill {inst['name']} is across the edge of region {REGION}")
        elif design.switched_by_name(inst) and where != "in":
            kind = "header" if design.is_header(inst) else "switched instance"
            side = "outside" if where == "out" else "across the edge of"
            failures.append(f"membership: {kind} {inst['name']} is {side} region {REGION}")
        elif not design.switched_by_name(inst) and where != "out":
            side = "inside" if where == "in" else "across the edge of"
            failures.append(f"membership: {inst['name']} is {side} region {REGION} but is neither "
                            f"{SWITCHED_PREFIX}*, a header nor a fill")

    groups = [group for group in design.groups if group["region"] == REGION]
    if not groups:
        return failures + [f"membership: no group is bound to region {REGION}"]
    members = {name for group in groups for name in group["instances"]}
    for inst in design.instances.values():
        if design.is_fill(inst):
            if inst["name"] in members and design.location(inst) != "in":
                failures.append(f"membership: fill {inst['name']} is in the group of region {REGION} "
                                f"but not inside it")
        elif design.switched_by_name(inst) and inst["name"] not in members:
            failures.append(f"membership: {inst['name']} is not in the group of region {REGION}")
        elif not design.switched_by_name(inst) and inst["name"] in members:
            failures.append(f"membership: {inst['name']} is in the group of region {REGION}")
    return failures


# 5 and 6: power pins
def check_power_pins(design):
    failures = []
    for inst in design.instances.values():
        name, pins = inst["name"], inst["pins"]
        master_pins = design.masters[inst["master"]]["pins"]
        where = design.location(inst)

        if design.is_header(inst) or "VDDV" in master_pins:
            if pins.get("VDDV") != "VDDV":
                failures.append(f"rail pin: {name}/VDDV is on {pins.get('VDDV') or 'no net'}, not VDDV")
            if where == "out":
                failures.append(f"rail pin: {name} puts its VDDV rail pin on an always-on row")
            if "VDD" in master_pins and pins.get("VDD") != "VDD":
                failures.append(f"pillar pin: {name}/VDD is on {pins.get('VDD') or 'no net'}, not VDD")
        elif "VDD" not in master_pins:
            failures.append(f"rail pin: {name} ({inst['master']}) has no VDD pin")
        elif where in ("in", "out"):
            wanted = "VDDV" if where == "in" else "VDD"
            kind = "switched-row" if where == "in" else "always-on"
            if pins.get("VDD") != wanted:
                failures.append(f"rail pin: {name}/VDD of the {kind} cell is on {pins.get('VDD') or 'no net'}, "
                                f"not {wanted}")
        elif where == "across":
            failures.append(f"rail pin: {name} lies across the edge of region {REGION}")

        if "VNW" in master_pins and pins.get("VNW") != "VDD":
            failures.append(f"pillar pin: {name}/VNW is on {pins.get('VNW') or 'no net'}, not VDD")
    return failures


# 7 and 8: straps, vias, rails and pillars
def conductors(net):
    """Groups of connected shapes of the net above the rails: one (layer, box) list per group."""
    nodes = [[(wire["layer"], wire["box"])] for wire in net["wires"] if wire["layer"] != RAIL_LAYER]
    nodes += [[(box["layer"], box["box"]) for box in via["boxes"] if box["layer"] in (via["bottom"], via["top"])]
              for via in net["vias"]]
    parent = list(range(len(nodes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(nodes)):
        for second in range(first + 1, len(nodes)):
            if any(layer == other and touches(box, other_box)
                   for layer, box in nodes[first] for other, other_box in nodes[second]):
                parent[root(first)] = root(second)
    groups = {}
    for index, node in enumerate(nodes):
        groups.setdefault(root(index), []).extend(node)
    return list(groups.values())


def straps_of(net):
    return [wire["box"] for wire in net["wires"] if wire["layer"] == STRAP_LAYER and wire["shape"] == "STRIPE"]


def strapped(groups, layer, box, straps=None):
    """Whether a group that holds a strap (one of straps, if given) has a shape on layer over box."""
    for group in groups:
        holds = [shape for kind, shape in group if kind == STRAP_LAYER]
        if straps is not None:
            holds = [shape for shape in holds if shape in straps]
        if holds and any(kind == layer and overlaps(shape, box) for kind, shape in group):
            return True
    return False


def check_rail_vias(design):
    vdd = design.nets.get("VDD")
    if vdd is None:
        return []
    failures = []
    rails = [wire["box"] for wire in vdd["wires"] if wire["layer"] == RAIL_LAYER and wire["shape"] == "FOLLOWPIN"]
    if not rails:
        failures.append(f"rail via: net VDD has no {RAIL_LAYER} followpin")
    if not straps_of(vdd):
        failures.append(f"rail via: net VDD has no {STRAP_LAYER} strap")
    groups = conductors(vdd)
    for rail in rails:
        if not strapped(groups, RAIL_LAYER, rail):
            failures.append(f"rail via: VDD rail at {design.span(rail)} has no via from a VDD strap")
    return failures


def pillars(design):
    wanted = [(inst, "VNW") for inst in design.of_master(TAP)]
    wanted += [(inst, "VDD") for inst in design.instances.values() if design.is_header(inst)]
    result = []
    failures = []
    for inst, pin in sorted(wanted, key=lambda item: item[0]["name"]):
        shapes = [shape["box"] for shape in design.pin_shapes
                  if shape["instance"] == inst["name"] and shape["pin"] == pin and shape["layer"] == PILLAR_LAYER]
        if not shapes:
            failures.append(f"pillar via: {inst['name']} has no {PILLAR_LAYER} {pin} pin shape")
        result += [(inst["name"], pin, box) for box in shapes]
    return result, failures


def check_pillar_vias(design):
    vdd = design.nets.get("VDD")
    if vdd is None:
        return []
    shapes, failures = pillars(design)
    if not shapes and not failures:
        failures.append("pillar via: the database has no tap or header pillar")
    straps = straps_of(vdd)
    groups = conductors(vdd)
    for name, pin, box in shapes:
        over = [strap for strap in straps if overlaps(strap, box)]
        if not over:
            failures.append(f"pillar via: {name}/{pin} pillar at {design.span(box)} has no VDD "
                            f"{STRAP_LAYER} strap over it")
        elif not strapped(groups, PILLAR_LAYER, box, over):
            failures.append(f"pillar via: {name}/{pin} pillar at {design.span(box)} has no via stack "
                            f"from the VDD strap over it")
    return failures


# 9: taps of every row piece
def row_pieces(design, row):
    box = row["box"]
    cuts = {box[0], box[2]}
    if design.region is not None:
        for region in design.region["boxes"]:
            if region[1] < box[3] and region[3] > box[1]:
                cuts |= {x for x in (region[0], region[2]) if box[0] < x < box[2]}
    edges = sorted(cuts)
    return [[left, box[1], right, box[3]] for left, right in zip(edges, edges[1:])]


def check_placement(design):
    failures = []
    if not design.rows:
        failures.append("row: the database has no rows")
    for inst in design.instances.values():
        if inst["status"] not in PLACED:
            failures.append(f"row: {inst['name']} is {inst['status']}, not placed")
        elif design.row_of(inst) is None:
            failures.append(f"row: {inst['name']} at {design.span(inst['box'])} is not inside a row")
    return failures


def check_row_taps(design):
    failures = []
    taps = design.of_master(TAP)
    for row in design.rows:
        for piece in row_pieces(design, row):
            if not any(contains(piece, tap["box"]) for tap in taps):
                failures.append(f"tap: {row['name']} has no tap from x {design.um(piece[0])} "
                                f"to {design.um(piece[2])} um")
    return failures


# 10: latch-up
def validate_diffusion(master, data):
    if not isinstance(data, dict) or not _integer(data.get("dbu")) or data["dbu"] <= 0:
        raise InputError(f"diffusion of {master} has no dbu")
    for kind in DIFFUSION_CLASSES:
        polygons = data.get(kind)
        if not isinstance(polygons, list):
            raise InputError(f"diffusion of {master} has no {kind} list")
        for polygon in polygons:
            if not (isinstance(polygon, list) and len(polygon) >= 3 and
                    all(isinstance(point, list) and len(point) == 2 and all(map(_integer, point))
                        for point in polygon)):
                raise InputError(f"diffusion of {master} has a malformed {kind} polygon")
            if kind.endswith("_tie") and not convex(polygon):
                raise InputError(f"diffusion of {master} has a {kind} polygon that is not convex")


def cross(origin, first, second):
    return ((first[0] - origin[0])*(second[1] - origin[1])
            - (first[1] - origin[1])*(second[0] - origin[0]))


def convex(polygon):
    signs = {cross(polygon[index - 2], polygon[index - 1], polygon[index]) > 0
             for index in range(len(polygon))
             if cross(polygon[index - 2], polygon[index - 1], polygon[index]) != 0}
    return len(signs) <= 1


def segment_distance2(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length2 = dx*dx + dy*dy
    t = 0 if length2 == 0 else min(1, max(0, Fraction((point[0] - start[0])*dx + (point[1] - start[1])*dy) / length2))
    x = start[0] + t*dx - point[0]
    y = start[1] + t*dy - point[1]
    return x*x + y*y


def distance2(point, polygon):
    """Squared distance from a point to a convex polygon, zero inside it."""
    sides = [cross(polygon[index - 1], polygon[index], point) for index in range(len(polygon))]
    if all(side >= 0 for side in sides) or all(side <= 0 for side in sides):
        return 0
    return min(segment_distance2(point, polygon[index - 1], polygon[index]) for index in range(len(polygon)))


def place(polygon, inst, scale):
    a, d = ORIENTS[inst["orient"]]
    x0, y0 = inst["origin"]
    return [(x0 + a*scale*x, y0 + d*scale*y) for x, y in polygon]


def check_latchup(design, diffusion, limits):
    failures = []
    usable = {}
    for master in sorted({inst["master"] for inst in design.instances.values()}):
        if master not in diffusion:
            failures.append(f"latch-up: no diffusion shapes for master {master}")
            continue
        try:
            validate_diffusion(master, diffusion[master])
        except InputError as error:
            failures.append(f"latch-up: {error}")
            continue
        usable[master] = diffusion[master]

    for row in design.rows:
        members = [inst for inst in design.instances.values()
                   if inst["status"] in PLACED and design.row_of(inst) is row]
        if any(inst["master"] not in usable for inst in members):
            continue
        for rule, kind, label, tie_kind, tie_label in LATCHUP:
            limit_um = limits[rule]
            ties = []
            shapes = []
            for inst in members:
                data = usable[inst["master"]]
                scale = Fraction(design.dbu, data["dbu"])
                ties += [place(polygon, inst, scale) for polygon in data[tie_kind]]
                shapes += [(inst["name"], place(polygon, inst, scale)) for polygon in data[kind]]
            if shapes and not ties:
                failures.append(f"latch-up: {row['name']} has {label} and no {tie_label}")
                continue

            limit2 = (limit_um*design.dbu)**2
            for name, shape in shapes:
                # each shape must lie wholly within the limit of one tie, measured at its farthest vertex
                nearest, point = min(max((distance2(vertex, tie), vertex) for vertex in shape) for tie in ties)
                if nearest > limit2:
                    failures.append(f"latch-up: {name} {label} at ({design.um(point[0])}, {design.um(point[1])}) um "
                                    f"is {sqrt(nearest)/design.dbu:.3f} um from the nearest {tie_label} "
                                    f"in {row['name']} ({rule} allows {limit_um:g} um)")
    return failures


# 11: PDN log
def check_log(text):
    if text is None:
        return ["pdn log: no log"]
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        return ["pdn log: the log is empty"]
    failures = []
    grids = 0
    opening = True
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if opening and line.startswith(BANNER):
            continue
        opening = False
        message = MESSAGE.fullmatch(line.rstrip())
        if message is None:
            failures.append(f"pdn log: line {number} is not an OpenROAD message: {line.strip()[:120]}")
            continue
        level, code = message.groups()
        if code == "PDN-0001":
            grids += 1
        if code in PDN_CODES or level in ("ERROR", "CRITICAL"):
            failures.append(f"pdn log: line {number}: {line.strip()}")
    if grids == 0:
        failures.append("pdn log: no PDN-0001 grid insertion, so the log is not from a PDN step")
    return failures


def check_nets(design):
    return [f"nets: the database has no net {name}" for name in POWER_NETS if name not in design.nets]


def counts(design):
    vdd = design.nets.get("VDD", {"wires": []})
    orders, _, _ = walk_chains(design.instances, "the database")
    return {
        "instances": len(design.instances),
        "headers": sum(1 for inst in design.instances.values() if design.is_header(inst)),
        "chains": {name: len(orders[name] or []) for name, *_ in CHAINS},
        "clamp": clamp_source(design)[1],
        "taps": len(design.of_master(TAP)),
        "fills": sum(1 for inst in design.instances.values() if design.is_fill(inst)),
        "rails": sum(1 for wire in vdd["wires"] if wire["layer"] == RAIL_LAYER and wire["shape"] == "FOLLOWPIN"),
        "pillars": len(pillars(design)[0]),
        "rows": len(design.rows),
    }


def run(facts, netlist_text, log_text, diffusion, limits):
    """Every failure of the floorplan as one line each, and the design when the facts could be read."""
    try:
        design = Design(facts)
    except InputError as error:
        return [f"facts: {error}"] + check_log(log_text), None

    failures = []
    netlist = None
    if netlist_text is not None:
        try:
            netlist = parse_netlist(netlist_text)
        except InputError as error:
            failures.append(f"netlist: {error}")

    failures += check_nets(design)
    failures += check_chain(design, netlist)
    failures += check_links(design)
    failures += check_clear(design)
    failures += check_clamp(design)
    failures += check_crossings(design)
    failures += check_region(design)
    failures += check_membership(design)
    failures += check_power_pins(design)
    failures += check_rail_vias(design)
    failures += check_pillar_vias(design)
    failures += check_placement(design)
    failures += check_row_taps(design)
    failures += check_latchup(design, diffusion, limits)
    failures += check_log(log_text)
    return failures, design
