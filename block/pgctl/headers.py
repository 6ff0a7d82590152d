import argparse
import math
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString

from char import corners, spice, verilog

CORNER = "slow_3p00V_125C"
FLOP = "ug_dfrbp_1"
HEADER = "ug_hdr_x4"
TAP = "ug_tap"
REGION = "sw_"
BENCH = Path("benches") / "hdr_dc.sp"

# stated activity of the switched region
CLOCK_HZ = 40e6
ACTIVITY = 0.1
SLEW_NS = 0.4
Q_WIRE_PF = 0.005
Q_N_WIRE_PF = 0.002

DROP_LIMIT_V = 0.010
LEAST_HEADERS = 2

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.({NAME})\s*\(\s*({NAME}(?:\s*\[\s*\d+\s*\])?)?\s*\)")
DECLARATION = re.compile(rf"(input|output|inout|wire)\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?{NAME}(\s*,\s*{NAME})*")


class HeaderError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    """Energies in pJ, loads in pF, leakage in nW, all read from the Liberty for one region flop."""
    clock_pj: float
    data_pj: float
    q_pj: float
    q_n_pj: float
    q_load_pf: float
    q_n_load_pf: float
    leakage_nw: float
    vdd: float

    @property
    def load_pj(self):
        # a rising output edge takes C x VDD^2 from the supply, and there are activity/2 of them per cycle
        return ACTIVITY/2*(self.q_load_pf + self.q_n_load_pf)*self.vdd**2

    @property
    def cycle_pj(self):
        return self.clock_pj + ACTIVITY*(self.data_pj + self.q_pj + self.q_n_pj) + self.load_pj


@dataclass(frozen=True)
class Result:
    flop: Flop
    flops: int
    current_a: float
    ron_ohm: float
    count: int
    netlist_headers: int


# liberty

def text(value):
    return str(value.value if isinstance(value, EscapedString) else value).strip()


def read_liberty(path):
    try:
        return verilog.read(path)
    except verilog.VerilogError as error:
        raise HeaderError(str(error)) from None


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise HeaderError(f"{where}: {len(values)} {key} attributes, expected one")
    return values[0]


def number(value, where, key):
    try:
        result = float(text(value))
    except ValueError:
        raise HeaderError(f"{where}: {key} {text(value)!r} is not a number") from None
    if not math.isfinite(result):
        raise HeaderError(f"{where}: {key} is {result}")
    return result


def numbers(row, where, key):
    return [number(item, where, key) for item in text(row).split(",")]


def one_group(group, kind, name, where):
    found = [item for item in group.get_groups(kind) if item.args and text(item.args[0]) == name]
    if len(found) != 1:
        raise HeaderError(f"{where}: {len(found)} {kind} ({name}) groups, expected one")
    return found[0]


def check_units(library, path):
    for key, unit in UNITS.items():
        found = text(attribute(library, key, path))
        if found != unit:
            raise HeaderError(f"{path}: {key} is {found}, expected {unit}")
    capacitance = attribute(library, "capacitive_load_unit", path)
    if not isinstance(capacitance, list) or [text(item).lower() for item in capacitance] != ["1", "pf"]:
        raise HeaderError(f"{path}: capacitive_load_unit is not (1, pf)")


def index(table, templates, key, where):
    for source in (table, templates.get(text(table.args[0]) if table.args else "")):
        if source is not None and key in source:
            rows = attribute(source, key, where)
            if not isinstance(rows, list) or len(rows) != 1:
                raise HeaderError(f"{where}: {key} is not one list")
            values = numbers(rows[0], where, key)
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise HeaderError(f"{where}: {key} does not rise")
            return values
    raise HeaderError(f"{where}: no {key}")


def bracket(points, value, where, key):
    """Lower position and share towards the next point; a value outside the index is refused."""
    if not points[0] <= value <= points[-1]:
        raise HeaderError(f"{where}: {value} lies outside {key} ({points[0]} to {points[-1]})")
    if len(points) == 1:
        return 0, 0.0
    lower = min(max(position for position, point in enumerate(points) if point <= value), len(points) - 2)
    return lower, (value - points[lower])/(points[lower + 1] - points[lower])


def lookup(table, templates, where, slew, load=None):
    """The table read at slew, and at load for a two-index table, by linear interpolation."""
    where = f"{where} {table.group_name}"
    rows = table.get_attributes("values")
    if len(rows) != 1 or not isinstance(rows[0], list):
        raise HeaderError(f"{where}: values is not one list")
    values = [numbers(row, where, "values") for row in rows[0]]
    slews = index(table, templates, "index_1", where)
    if load is None:
        if len(values) != 1 or len(values[0]) != len(slews):
            raise HeaderError(f"{where}: values do not match index_1")
        position, share = bracket(slews, slew, where, "index_1")
        line = values[0] + values[0][-1:]
        return line[position] + share*(line[position + 1] - line[position])
    loads = index(table, templates, "index_2", where)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise HeaderError(f"{where}: values do not match index_1 x index_2")
    row, row_share = bracket(slews, slew, where, "index_1")
    column, column_share = bracket(loads, load, where, "index_2")
    grid = [line + line[-1:] for line in values + values[-1:]]
    low = grid[row][column] + column_share*(grid[row][column + 1] - grid[row][column])
    high = grid[row + 1][column] + column_share*(grid[row + 1][column + 1] - grid[row + 1][column])
    return low + row_share*(high - low)


def internal_power(pin, related, where):
    groups = [group for group in pin.get_groups("internal_power")
              if (text(group["related_pin"]) if "related_pin" in group else None) == related]
    label = f"internal_power related to {related}" if related else "internal_power of its own"
    if len(groups) != 1:
        raise HeaderError(f"{where}: {len(groups)} groups of {label}, expected one")
    tables = {}
    for edge in ("rise_power", "fall_power"):
        found = groups[0].get_groups(edge)
        if len(found) != 1:
            raise HeaderError(f"{where}: {len(found)} {edge} tables in the {label}, expected one")
        tables[edge] = found[0]
    return tables


def read_flop(path):
    """The Liberty figures of one region flop at the stated slew and loads."""
    library = read_liberty(path)
    check_units(library, path)
    conditions = text(attribute(library, "default_operating_conditions", path))
    if conditions != CORNER:
        raise HeaderError(f"{path}: default_operating_conditions is {conditions}, not {CORNER}")
    vdd = number(attribute(library, "nom_voltage", path), path, "nom_voltage")
    templates = {text(group.args[0]): group for group in library.groups
                 if group.group_name.endswith("_template") and group.args}

    cell = one_group(library, "cell", FLOP, path)
    where = f"{path}: {FLOP}"
    leakage = number(attribute(cell, "cell_leakage_power", where), where, "cell_leakage_power")
    pins = {name: one_group(cell, "pin", name, where) for name in ("CLK", "D", "Q", "Q_N")}
    data_pf = number(attribute(pins["D"], "capacitance", f"{where} pin D"), f"{where} pin D", "capacitance")

    # input pins
    energies = {}
    for name in ("CLK", "D"):
        place = f"{where} pin {name}"
        tables = internal_power(pins[name], None, place)
        energies[name] = [lookup(tables[edge], templates, place, SLEW_NS) for edge in ("rise_power", "fall_power")]

    # outputs, on the CLK arc at their loads
    loads = {"Q": data_pf + Q_WIRE_PF, "Q_N": Q_N_WIRE_PF}
    for name, load in loads.items():
        place = f"{where} pin {name}"
        tables = internal_power(pins[name], "CLK", place)
        energies[name] = [lookup(tables[edge], templates, place, SLEW_NS, load)
                          for edge in ("rise_power", "fall_power")]

    return Flop(clock_pj=sum(energies["CLK"]), data_pj=sum(energies["D"])/2, q_pj=sum(energies["Q"])/2,
                q_n_pj=sum(energies["Q_N"])/2, q_load_pf=loads["Q"], q_n_load_pf=loads["Q_N"],
                leakage_nw=leakage, vdd=vdd)


def region_current(flop, flops):
    """Average supply current of the switched region in A."""
    return flops*(flop.cycle_pj*1e-12*CLOCK_HZ + flop.leakage_nw*1e-9)/flop.vdd


# netlist

def read_netlist(path):
    """The (cell, instance) pairs of the one module in a structural Verilog netlist."""
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise HeaderError(f"{path}: cannot be read ({error.strerror})") from None
    source = re.sub(r"/\*.*?\*/", " ", source, flags=re.S)
    source = re.sub(r"//[^\n]*", "", source)
    modules = list(re.finditer(r"\bmodule\b(.*?)\bendmodule\b", source, re.S))
    if len(modules) != 1:
        raise HeaderError(f"{path}: {len(modules)} complete modules, expected one")
    if (source[:modules[0].start()] + source[modules[0].end():]).strip():
        raise HeaderError(f"{path}: text outside the module")

    statements = modules[0].group(1).split(";")
    if statements[-1].strip():
        raise HeaderError(f"{path}: {statements[-1].strip()[:40]!r} has no closing semicolon")
    if not re.fullmatch(rf"\s*{NAME}\s*\(\s*{NAME}(\s*,\s*{NAME})*\s*\)\s*", statements[0]):
        raise HeaderError(f"{path}: module header {statements[0].strip()[:40]!r} not understood")

    instances = []
    for statement in statements[1:-1]:
        statement = statement.strip()
        if DECLARATION.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match or match.group(1) in ("input", "output", "inout", "wire", "assign", "module"):
            raise HeaderError(f"{path}: statement {' '.join(statement.split())[:60]!r} not understood")
        connections = [item.strip() for item in match.group(3).split(",")]
        if not all(CONNECTION.fullmatch(item) for item in connections):
            raise HeaderError(f"{path}: connections of {match.group(2)} not understood")
        instances.append((match.group(1), match.group(2)))

    names = [name for _, name in instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise HeaderError(f"{path}: instance names used twice: {', '.join(repeated)}")
    return instances


def census(instances, path):
    """Headers in the netlist and flops in the switched region."""
    headers = [name for cell, name in instances if cell == HEADER]
    region = [(cell, name) for cell, name in instances if name.startswith(REGION)]
    strays = [name for cell, name in region if cell not in (FLOP, TAP)]
    if strays:
        raise HeaderError(f"{path}: the switched region holds {', '.join(strays)}, "
                          f"which are neither {FLOP} nor {TAP}")
    flops = sum(1 for cell, _ in region if cell == FLOP)
    if not flops:
        raise HeaderError(f"{path}: no {FLOP} in the switched region ({REGION}*)")
    return len(headers), flops


# header resistance

def ron_from_output(output, where):
    try:
        ron = spice.parse(where, output, ["ron_ohm"])["ron_ohm"]
    except spice.SimulationError as error:
        raise HeaderError(str(error)) from None
    if ron <= 0:
        raise HeaderError(f"{where}: ron_ohm is {ron}, not positive")
    return ron


def header_ron(netlist, corner, bench, folder):
    """Ron of one header from the bench deck, one ngspice run in folder."""
    netlist, bench, folder = Path(netlist), Path(bench), Path(folder)
    try:
        cell = netlist.read_text()
        lines = bench.read_text().splitlines()
    except OSError as error:
        raise HeaderError(f"{error.filename}: cannot be read ({error.strerror})") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{HEADER}\s", cell):
        raise HeaderError(f"{netlist}: no .subckt {HEADER}")
    if not lines:
        raise HeaderError(f"{bench}: empty")

    # the kit's devices are subcircuits, so a CDL's M cards must become X instances
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{HEADER}.spice"
    copy.write_text(re.sub(r"(?im)^M", "XM", cell))

    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    try:
        ron = spice.simulate(folder, lines[0], copy, corner, body, ["ron_ohm"])["ron_ohm"]
    except spice.SimulationError as error:
        raise HeaderError(str(error)) from None
    if ron <= 0:
        raise HeaderError(f"{folder}: ron_ohm is {ron}, not positive")
    return ron


def slow_corner(limits):
    found = [corner for corner in corners.load(limits) if corner.name == CORNER]
    if len(found) != 1:
        raise HeaderError(f"{limits}: {len(found)} corners named {CORNER}")
    return found[0]


# count

def drop(current, ron, count):
    return current*ron/count


def header_count(current, ron, limit=DROP_LIMIT_V, least=LEAST_HEADERS):
    """The least count of parallel headers whose drop stays within limit, and never below least."""
    if not (math.isfinite(current) and current >= 0):
        raise HeaderError(f"current {current} A is not a finite, non-negative number")
    if not (math.isfinite(ron) and ron > 0):
        raise HeaderError(f"Ron {ron} ohm is not a finite, positive number")
    count = max(least, math.ceil(current*ron/limit) - 1)
    while drop(current, ron, count) > limit:
        count += 1
    return count


def evaluate(liberty, header, netlist, bench=BENCH, limits=corners.LIMITS, work=None):
    netlist_headers, flops = census(read_netlist(netlist), netlist)
    flop = read_flop(liberty)
    corner = slow_corner(limits)
    if not math.isclose(corner.vdd, flop.vdd):
        raise HeaderError(f"{liberty}: nom_voltage {flop.vdd} V, but {CORNER} is at {corner.vdd} V")
    current = region_current(flop, flops)

    # the scratch folder is kept when the run fails, so its deck and output can be read
    folder = Path(work) if work else Path(tempfile.mkdtemp(prefix="pgctl_headers_"))
    ron = header_ron(header, corner, bench, folder)
    if not work:
        shutil.rmtree(folder)
    return Result(flop, flops, current, ron, header_count(current, ron), netlist_headers)


# report

def figure(value):
    return f"{value:.4g}"


def write_report(result, out, sources):
    flop, count = result.flop, result.count
    rows = [
        ("region clock", f"{figure(CLOCK_HZ/1e6)} MHz"),
        ("activity of D, Q and Q_N", f"{figure(ACTIVITY)} toggles per cycle"),
        ("CLK and data slew", f"{figure(SLEW_NS)} ns"),
        ("Q load, D pin plus wire", f"{figure(flop.q_load_pf*1e3)} fF"),
        ("Q_N load, wire", f"{figure(flop.q_n_load_pf*1e3)} fF"),
        ("CLK internal energy, rise plus fall", f"{figure(flop.clock_pj*1e3)} fJ"),
        ("D internal energy, mean of rise and fall", f"{figure(flop.data_pj*1e3)} fJ"),
        ("Q internal energy, mean of rise and fall", f"{figure(flop.q_pj*1e3)} fJ"),
        ("Q_N internal energy, mean of rise and fall", f"{figure(flop.q_n_pj*1e3)} fJ"),
        ("load energy per cycle", f"{figure(flop.load_pj*1e3)} fJ"),
        ("energy per flop per cycle", f"{figure(flop.cycle_pj*1e3)} fJ"),
        ("leakage per flop", f"{figure(flop.leakage_nw)} nW"),
        (f"region flops ({FLOP})", str(result.flops)),
        ("supply", f"{figure(flop.vdd)} V"),
        ("region current", f"{figure(result.current_a*1e6)} uA"),
        ("header Ron", f"{figure(result.ron_ohm)} ohm"),
        (f"drop at {count - 1} headers", f"{figure(drop(result.current_a, result.ron_ohm, count - 1)*1e3)} mV"),
        (f"drop at {count} headers", f"{figure(drop(result.current_a, result.ron_ohm, count)*1e3)} mV"),
        ("header count N", str(count)),
        (f"{HEADER} in the netlist", str(result.netlist_headers)),
    ]
    lines = [
        f"<!-- generated by pgctl.headers from {', '.join(str(source) for source in sources)} -->",
        "# Header count of pgctl",
        "",
        f"The switched region is supplied through N {HEADER} headers in parallel. N is the least count, "
        f"and never below {LEAST_HEADERS}, that keeps the static drop across the headers within "
        f"{figure(DROP_LIMIT_V*1e3)} mV at {CORNER} with the region's average current. The current follows "
        f"from the Liberty energies and leakage of the region's flops at the activity below, and Ron from the "
        f"header bench on the extracted header, so the pillar and rails are included.",
        "",
        "| figure | value |",
        "|---|---|",
        *[f"| {name} | {value} |" for name, value in rows],
    ]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pgctl.headers",
                                     description=f"Count of {HEADER} headers that pgctl needs at {CORNER}.")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--header", required=True, help="extracted netlist of the header")
    parser.add_argument("--netlist", required=True, help="Verilog netlist of pgctl")
    parser.add_argument("--out", required=True)
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--limits", default=str(corners.LIMITS))
    parser.add_argument("--work", help="folder for the ngspice run (a temporary one by default)")
    options = parser.parse_args(argv)

    try:
        result = evaluate(options.liberty, options.header, options.netlist, options.bench, options.limits,
                          options.work)
    except HeaderError as error:
        print(f"pgctl.headers: {error}", file=sys.stderr)
        return 1
    write_report(result, options.out, [options.liberty, options.header, options.bench, options.netlist])

    if result.netlist_headers != result.count:
        print(f"pgctl.headers: {options.netlist} has {result.netlist_headers} {HEADER}, but the drop limit "
              f"asks for {result.count}", file=sys.stderr)
        return 1
    print(f"pgctl.headers: {result.count} headers, {figure(result.current_a*1e6)} uA through "
          f"{figure(result.ron_ohm)} ohm each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
