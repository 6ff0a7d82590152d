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
TRICKLE = "ug_hdr_x4"
MAIN = "ug_hdr_x16"
RON = {TRICKLE: "ron_x4_ohm", MAIN: "ron_x16_ohm"}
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
LEAST_MAIN_HEADERS = 2

# the wake-up study's choice: the least count that meets the trickle and in-rush limits (studies/wakeup/report.md)
TRICKLE_HEADERS = 1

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
    ron_trickle_ohm: float
    ron_main_ohm: float
    trickle: int
    main: int
    netlist_trickle: int
    netlist_main: int

    def drop(self, main):
        return drop(self.current_a, self.ron_trickle_ohm, self.ron_main_ohm, self.trickle, main)

    @property
    def parallel_ohm(self):
        return 1/conductance(self.ron_trickle_ohm, self.ron_main_ohm, self.trickle, self.main)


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
    """Headers of the trickle and main chains, and flops in the switched region."""
    trickle = sum(1 for cell, _ in instances if cell == TRICKLE)
    main = sum(1 for cell, _ in instances if cell == MAIN)
    region = [(cell, name) for cell, name in instances if name.startswith(REGION)]
    strays = [name for cell, name in region if cell not in (FLOP, TAP)]
    if strays:
        raise HeaderError(f"{path}: the switched region holds {', '.join(strays)}, "
                          f"which are neither {FLOP} nor {TAP}")
    flops = sum(1 for cell, _ in region if cell == FLOP)
    if not flops:
        raise HeaderError(f"{path}: no {FLOP} in the switched region ({REGION}*)")
    return trickle, main, flops


# header resistance

def positive_rons(values, where):
    for name in RON.values():
        if values[name] <= 0:
            raise HeaderError(f"{where}: {name} is {values[name]}, not positive")
    return values[RON[TRICKLE]], values[RON[MAIN]]


def rons_from_output(output, where):
    try:
        values = spice.parse(where, output, list(RON.values()))
    except spice.SimulationError as error:
        raise HeaderError(str(error)) from None
    return positive_rons(values, where)


def header_rons(trickle_netlist, main_netlist, corner, bench, folder):
    """Ron of both headers from the bench deck, one ngspice run in folder."""
    netlists = {TRICKLE: Path(trickle_netlist), MAIN: Path(main_netlist)}
    bench, folder = Path(bench), Path(folder)
    try:
        cells = {cell: path.read_text() for cell, path in netlists.items()}
        lines = bench.read_text().splitlines()
    except OSError as error:
        raise HeaderError(f"{error.filename}: cannot be read ({error.strerror})") from None
    for cell, path in netlists.items():
        if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", cells[cell]):
            raise HeaderError(f"{path}: no .subckt {cell}")
    joined = "\n".join(cells[cell] for cell in netlists)
    for cell in netlists:
        found = len(re.findall(rf"(?im)^\s*\.subckt\s+{cell}\s", joined))
        if found != 1:
            raise HeaderError(f"{netlists[TRICKLE]} and {netlists[MAIN]}: {found} .subckt {cell}, expected one")
    if not lines:
        raise HeaderError(f"{bench}: empty")

    # the runner includes one netlist, so both headers go into one file. The kit's devices are subcircuits,
    # so a CDL's M cards must become X instances.
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "headers.spice"
    copy.write_text(re.sub(r"(?im)^M", "XM", joined))

    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    try:
        values = spice.simulate(folder, lines[0], copy, corner, body, list(RON.values()))
    except spice.SimulationError as error:
        raise HeaderError(str(error)) from None
    return positive_rons(values, folder)


def slow_corner(limits):
    found = [corner for corner in corners.load(limits) if corner.name == CORNER]
    if len(found) != 1:
        raise HeaderError(f"{limits}: {len(found)} corners named {CORNER}")
    return found[0]


# count

def conductance(ron_trickle, ron_main, trickle, main):
    return trickle/ron_trickle + main/ron_main


def drop(current, ron_trickle, ron_main, trickle, main):
    """Static drop with both chains on."""
    total = conductance(ron_trickle, ron_main, trickle, main)
    return current/total if total > 0 else math.inf


def main_count(current, ron_trickle, ron_main, trickle=TRICKLE_HEADERS, limit=DROP_LIMIT_V,
               least=LEAST_MAIN_HEADERS):
    """The least count of main headers whose drop beside the trickle chain stays within limit, never below least."""
    if not (math.isfinite(current) and current >= 0):
        raise HeaderError(f"current {current} A is not a finite, non-negative number")
    for cell, ron in ((TRICKLE, ron_trickle), (MAIN, ron_main)):
        if not (math.isfinite(ron) and ron > 0):
            raise HeaderError(f"{cell} Ron {ron} ohm is not a finite, positive number")

    # one below the closed form, so rounding can only leave the loop a step to take
    count = max(least, math.ceil(ron_main*(current/limit - trickle/ron_trickle)) - 1)
    while drop(current, ron_trickle, ron_main, trickle, count) > limit:
        count += 1
    return count


def evaluate(liberty, header, main_header, netlist, bench=BENCH, limits=corners.LIMITS, work=None):
    netlist_trickle, netlist_main, flops = census(read_netlist(netlist), netlist)
    flop = read_flop(liberty)
    corner = slow_corner(limits)
    if not math.isclose(corner.vdd, flop.vdd):
        raise HeaderError(f"{liberty}: nom_voltage {flop.vdd} V, but {CORNER} is at {corner.vdd} V")
    current = region_current(flop, flops)

    # the scratch folder is kept when the run fails, so its deck and output can be read
    folder = Path(work) if work else Path(tempfile.mkdtemp(prefix="pgctl_headers_"))
    ron_trickle, ron_main = header_rons(header, main_header, corner, bench, folder)
    if not work:
        shutil.rmtree(folder)
    return Result(flop, flops, current, ron_trickle, ron_main, TRICKLE_HEADERS,
                  main_count(current, ron_trickle, ron_main), netlist_trickle, netlist_main)


# report

def figure(value):
    return f"{value:.4g}"


def write_report(result, out, sources):
    flop, trickle, main = result.flop, result.trickle, result.main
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
        (f"trickle header Ron ({TRICKLE})", f"{figure(result.ron_trickle_ohm)} ohm"),
        (f"main header Ron ({MAIN})", f"{figure(result.ron_main_ohm)} ohm"),
        ("trickle count Nt", str(trickle)),
        ("main count Nm", str(main)),
        (f"parallel resistance at {trickle} {TRICKLE} and {main} {MAIN}", f"{figure(result.parallel_ohm)} ohm"),
        *[(f"drop at {trickle} {TRICKLE} and {count} {MAIN}", f"{figure(result.drop(count)*1e3)} mV")
          for count in (main - 1, main) if count >= 0],
        (f"{TRICKLE} in the netlist", str(result.netlist_trickle)),
        (f"{MAIN} in the netlist", str(result.netlist_main)),
    ]
    lines = [
        f"<!-- generated by pgctl.headers from {', '.join(str(source) for source in sources)} -->",
        "# Header count of pgctl",
        "",
        f"The switched region is supplied through two chains of headers in parallel. The trickle chain holds "
        f"Nt {TRICKLE} and turns on first, and the main chain of Nm {MAIN} follows two clock edges later. "
        f"Nm is the least count, and never below {LEAST_MAIN_HEADERS}, that keeps the static drop across both "
        f"chains within {figure(DROP_LIMIT_V*1e3)} mV at {CORNER} with the region's average current. The "
        f"current follows from the Liberty energies and leakage of the region's flops at the activity below. "
        f"Both Ron figures come from one run of the header testbench on the extracted headers, so the pillar "
        f"and rails are included.",
        "",
        f"Nt is {TRICKLE_HEADERS}, the least count that meets the trickle and in-rush limits of the wake-up study "
        f"(studies/wakeup/report.md).",
        "",
        "| figure | value |",
        "|---|---|",
        *[f"| {name} | {value} |" for name, value in rows],
    ]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pgctl.headers",
                                     description=f"Counts of {TRICKLE} and {MAIN} headers that pgctl needs at "
                                                 f"{CORNER}.")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--header", required=True, help=f"extracted netlist of {TRICKLE}")
    parser.add_argument("--main-header", required=True, help=f"extracted netlist of {MAIN}")
    parser.add_argument("--netlist", required=True, help="Verilog netlist of pgctl")
    parser.add_argument("--out", required=True)
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--limits", default=str(corners.LIMITS))
    parser.add_argument("--work", help="folder for the ngspice run (a temporary one by default)")
    options = parser.parse_args(argv)

    try:
        result = evaluate(options.liberty, options.header, options.main_header, options.netlist, options.bench,
                          options.limits, options.work)
    except HeaderError as error:
        print(f"pgctl.headers: {error}", file=sys.stderr)
        return 1
    write_report(result, options.out, [options.liberty, options.header, options.main_header, options.bench,
                                       options.netlist, options.limits])

    faults = []
    if result.netlist_trickle != result.trickle:
        faults.append(f"{result.netlist_trickle} {TRICKLE}, but the trickle chain takes {result.trickle}")
    if result.netlist_main != result.main:
        faults.append(f"{result.netlist_main} {MAIN}, but the drop limit asks for {result.main}")
    if faults:
        print(f"pgctl.headers: {options.netlist} has {' and '.join(faults)}", file=sys.stderr)
        return 1
    print(f"pgctl.headers: {result.trickle} {TRICKLE} and {result.main} {MAIN}, {figure(result.current_a*1e6)} uA "
          f"with a drop of {figure(result.drop(result.main)*1e3)} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
