import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import matplotlib
from matplotlib.figure import Figure
from matplotlib.patches import Patch, PathPatch, Rectangle
from matplotlib.path import Path as Outline

from ughvsync.draw import LAYERS

from .static import LEAKAGE_FLOOR_NW
from .verilog import VerilogError, read, text, time_scale

GENERATOR = "char/datasheet.py"
CONFIG = Path("signoff") / "ughvsync.toml"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
LIBERTY = {corner: Path("views") / "lib" / f"ughvsync_{corner}.lib" for corner in CORNERS}
LEF = Path("views") / "lef"
SITE_LEF = LEF / "ug_site.lef"
GDS = Path("build") / "gds"
KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
BENCH = Path("build") / "datasheet" / "bench"
BENCH_FILES = tuple(BENCH / f"{bench}_{netlist}.csv" for bench in ("hdr_dc", "hdr_wake")
                    for netlist in ("extracted", "schematic"))

SLEW_NS = 0.4
LOADS_FF = (8, 20, 50)
CLOCK_LOAD_FF = 10
ENERGY_LOAD_FF = 8

DELAYS = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CHECKS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
          "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")
EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))

# nearest sg13g2_stdcell cell of each cell, as the README's area table pairs them, with a count
KIT = {
    "ug_tap": (None, 0, "the kit's cells are tapped"),
    "ug_dfrbp_1": ("sg13g2_dfrbp_1", 1, None),
    "ug_sync2rbp_1": ("sg13g2_dfrbpq_1", 2, None),
    "ug_rstsync_1": ("sg13g2_dfrbpq_1", 2, None),
    "ug_hdr_x4": (None, 0, "the kit has no header cell"),
    "ug_hdr_x16": (None, 0, "the kit has no header cell"),
    "ug_inv_1": ("sg13g2_inv_1", 1, None),
    "ug_buf_2": ("sg13g2_buf_2", 1, None),
    "ug_tiehi": ("sg13g2_tiehi", 1, None),
    "ug_tielo": ("sg13g2_tielo", 1, None),
    "ug_nand2_1": ("sg13g2_nand2_1", 1, None),
    "ug_nor2_1": ("sg13g2_nor2_1", 1, None),
    "ug_fill_1": ("sg13g2_fill_1", 1, None),
    "ug_fill_4": ("sg13g2_fill_4", 1, None),
}

# spec rows of each header's DC table and the loads that benches/hdr_wake.sp puts on it
HEADERS = {
    "ug_hdr_x4": ({"Ron": "hdr_ron", "Ioff": "hdr_ioff", "wake-up": "hdr_wake", "SLEEPOUT delay": "hdr_sleepout"},
                  "1 pF and 330 kOhm"),
    "ug_hdr_x16": ({"Ron": "hdr16_ron", "Ioff": "hdr16_ioff", "wake-up": "hdr16_wake",
                    "SLEEPOUT delay": "hdr16_sleepout"}, "4 pF and 82.5 kOhm"),
}
CONDITIONS = {
    "Ron": "VDD pillar to VDDV rail, 10 mV drop, SLEEP low",
    "Ioff": "SLEEP high, VDDV at 0 V",
    "wake-up": "SLEEP at 50 % to VDDV at 99 % of VDD",
    "SLEEPOUT delay": "SLEEP to SLEEPOUT at 50 %, the slower edge",
}
NETLISTS = {"schematic": "CDL", "layout": "extracted"}
BENCH_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# drawing order of the picture; NWell is drawn as an outline
PICTURE = (("NWell", "#808080", 0.0), ("Activ", "#2ca02c", 0.35), ("GatPoly", "#d62728", 0.45),
           ("Metal1", "#1f77b4", 0.3), ("Cont", "#222222", 0.9), ("Metal2", "#9467bd", 0.3),
           ("Via1", "#ff7f0e", 0.9))
PIN_LAYERS = ("Metal1.pin", "Metal2.pin")
HOLDS = ("NWell", "pSD", "ThickGateOx")
SALT = "ughvsync-datasheet"
WIDEST_IN = 6.5
SCALE_IN = 0.45

CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}
POWER_UNITS = {"pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9}
VOLTAGE_UNITS = {"mV": 1e-3, "V": 1.0}


class DatasheetError(Exception):
    pass


def sig(value, digits=3):
    """A number with this many significant digits, written without an exponent."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


# the header figures as the header READMEs quote them
DC_FORMATS = {"Ohm": lambda value: f"{value:.1f}", "nA": sig, "ns": lambda value: f"{value:.3f}"}


def um(value, places=2):
    return f"{value:.{places}f}"


def shown(path):
    """A path as the datasheet names it, with the kit's folder as $PDK_ROOT."""
    path = Path(path)
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return f"$PDK_ROOT/{path.relative_to(root).as_posix()}"
        except ValueError:
            pass
    return path.as_posix()


def code(value):
    return f"`{value}`"


def table_text(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|"*len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


# liberty

@dataclass
class Table:
    index_1: list
    index_2: list
    values: list
    where: str


@dataclass
class Liberty:
    path: Path
    corner: str
    cells: dict
    templates: dict
    time: float
    capacitance: float
    power: float
    energy: float


def unit(library, key, units, path):
    value = library.get(key)
    if value is None:
        raise DatasheetError(f"{path}: no {key}")
    match = re.fullmatch(r"(1|10|100)(\w+)", text(value))
    if not match or match.group(2) not in units:
        raise DatasheetError(f"{path}: {key} {text(value)} is not one of {', '.join(units)}")
    return int(match.group(1))*units[match.group(2)]


def load_liberty(path, corner):
    try:
        library = read(path)
        time = float(time_scale(library, path))
    except VerilogError as error:
        raise DatasheetError(str(error)) from None
    conditions = library.get("default_operating_conditions")
    if conditions is None or text(conditions) != corner:
        found = text(conditions) if conditions is not None else "none"
        raise DatasheetError(f"{path}: default_operating_conditions is {found}, not {corner}")

    load_unit = library.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1 or not isinstance(load_unit[0], list) or len(load_unit[0]) != 2:
        raise DatasheetError(f"{path}: no capacitive_load_unit of a number and a unit")
    scale, name = load_unit[0]
    if text(name).lower() not in CAPACITANCE_UNITS:
        raise DatasheetError(f"{path}: capacitive_load_unit {text(name)} is not ff or pf")
    capacitance = float(text(scale))*CAPACITANCE_UNITS[text(name).lower()]
    power = unit(library, "leakage_power_unit", POWER_UNITS, path)
    voltage = unit(library, "voltage_unit", VOLTAGE_UNITS, path)

    cells = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0]) if group.args else ""
        if not name or name in cells:
            raise DatasheetError(f"{path}: {'a second cell ' + name if name else 'a cell with no name'}")
        cells[name] = group
    templates = {text(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind) if group.args}
    # internal energy is in voltage_unit squared times capacitive_load_unit, written here in fJ
    return Liberty(Path(path), corner, cells, templates, time, capacitance, power, voltage**2*capacitance)


def floats(row, where, key):
    try:
        values = [float(item) for item in text(row).split(",")]
    except ValueError:
        raise DatasheetError(f"{where}: {key} are not all numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError(f"{where}: {key} are not all finite")
    return values


def read_table(group, liberty, where):
    where = f"{where} {group.group_name}"
    name = text(group.args[0]) if group.args else "scalar"
    template = liberty.templates.get(name)
    if name != "scalar" and template is None:
        raise DatasheetError(f"{liberty.path}: {where}: no template {name}")
    indexes = []
    for key in ("index_1", "index_2"):
        for source in (group, template):
            if source is not None and key in source:
                rows = source.get_attributes(key)[0]
                if not isinstance(rows, list) or len(rows) != 1:
                    raise DatasheetError(f"{liberty.path}: {where}: {key} is not one list")
                indexes.append(floats(rows[0], where, key))
                break
    rows = group.get_attributes("values")
    if len(rows) != 1 or not isinstance(rows[0], list):
        raise DatasheetError(f"{liberty.path}: {where}: no values list")
    values = [floats(row, where, "values") for row in rows[0]]
    if len(indexes) == 1:
        values = [[value] for value in values[0]] if len(values) == 1 else values
        indexes.append([0.0])
    if not indexes:
        indexes = [[0.0], [0.0]]
    shape = (len(values), *{len(row) for row in values})
    if shape != (len(indexes[0]), len(indexes[1])):
        raise DatasheetError(f"{liberty.path}: {where}: values do not match the index "
                             f"{len(indexes[0])}x{len(indexes[1])}")
    return Table(indexes[0], indexes[1], values, f"{liberty.path}: {where}")


def bracket(index, value, table, key):
    for position, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
            return position, position, 0.0
    for position in range(len(index) - 1):
        if index[position] < value < index[position + 1]:
            return position, position + 1, (value - index[position])/(index[position + 1] - index[position])
    raise DatasheetError(f"{table.where}: {value:g} lies outside {key} ({index[0]:g} to {index[-1]:g})")


def lookup(table, slew, load):
    """Bilinear interpolation on index_1 x index_2, and whether the point is a table point."""
    low_1, high_1, weight_1 = bracket(table.index_1, slew, table, "index_1")
    low_2, high_2, weight_2 = bracket(table.index_2, load, table, "index_2")
    values = table.values
    if low_1 == high_1 and low_2 == high_2:
        return values[low_1][low_2], True
    near = values[low_1][low_2]*(1 - weight_2) + values[low_1][high_2]*weight_2
    far = values[high_1][low_2]*(1 - weight_2) + values[high_1][high_2]*weight_2
    return near*(1 - weight_1) + far*weight_1, False


def middle(table):
    """Entry [n//2][m//2] of a table with odd sides, and the index values there."""
    rows, columns = len(table.index_1), len(table.index_2)
    if rows % 2 == 0 or columns % 2 == 0:
        raise DatasheetError(f"{table.where}: {rows}x{columns} has no middle entry")
    return table.values[rows//2][columns//2], table.index_1[rows//2], table.index_2[columns//2], (rows, columns)


def cell_group(liberty, cell):
    if cell not in liberty.cells:
        raise DatasheetError(f"{liberty.path}: no cell {cell}")
    return liberty.cells[cell]


def pin_groups(group):
    return {text(name): pin for pin in group.get_groups("pin") for name in pin.args}


def attribute(group, key, where):
    if key not in group:
        raise DatasheetError(f"{where}: no {key}")
    return text(group[key])


def number_of(group, key, where):
    try:
        value = float(attribute(group, key, where))
    except ValueError:
        raise DatasheetError(f"{where}: {key} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} is not finite")
    return value


def one_group(group, name, where, required=True):
    groups = group.get_groups(name)
    if len(groups) > 1:
        raise DatasheetError(f"{where}: {len(groups)} {name} tables")
    if not groups and required:
        raise DatasheetError(f"{where}: no {name} table")
    return groups[0] if groups else None


def delay_arcs(liberty, cell, group):
    """{(output, related, kind, edge): (delay, transition)} of every delay arc."""
    arcs = {}
    for output, pin in pin_groups(group).items():
        for timing in pin.get_groups("timing"):
            kind = text(timing.get("timing_type", "combinational"))
            if kind not in DELAYS:
                continue
            where = f"{liberty.path}: {cell}/{output} {kind} arc"
            related = attribute(timing, "related_pin", where)
            where = f"{cell}/{output} {kind} arc from {related}"
            found = False
            for edge, delay, transition in EDGES:
                if timing.get_groups(delay) or timing.get_groups(transition):
                    found = True
                    tables = [read_table(one_group(timing, name, f"{liberty.path}: {where}"), liberty, where)
                              for name in (delay, transition)]
                    arcs[(output, related, kind, edge)] = tables
            if not found:
                raise DatasheetError(f"{liberty.path}: {where}: no cell_rise or cell_fall table")
    return arcs


def check_tables(liberty, cell, group):
    """{(pin, related, kind, edge): table} of every constraint and pulse width."""
    checks = {}
    for name, pin in pin_groups(group).items():
        for level, edge in (("high", "rise"), ("low", "fall")):
            key = f"min_pulse_width_{level}"
            if key in pin:
                value = number_of(pin, key, f"{liberty.path}: {cell}/{name}")
                checks[(name, name, "min_pulse_width", edge)] = Table([0.0], [0.0], [[value]],
                                                                      f"{liberty.path}: {cell}/{name} {key}")
        for timing in pin.get_groups("timing"):
            kind = text(timing.get("timing_type", "combinational"))
            if kind not in CHECKS:
                continue
            related = attribute(timing, "related_pin", f"{liberty.path}: {cell}/{name} {kind}")
            where = f"{cell}/{name} {kind} from {related}"
            found = False
            for edge in ("rise", "fall"):
                table = one_group(timing, f"{edge}_constraint", f"{liberty.path}: {where}", required=False)
                if table is not None:
                    found = True
                    checks[(name, related, kind, edge)] = read_table(table, liberty, where)
            if not found:
                raise DatasheetError(f"{liberty.path}: {where}: no rise_constraint or fall_constraint table")
    return checks


def same_keys(found, inputs, what, cell):
    """Both corners must hold the same arcs, so an arc missing from one is named."""
    first, second = (found[corner] for corner in CORNERS)
    for corner, mine, other in ((CORNERS[1], second, first), (CORNERS[0], first, second)):
        missing = [key for key in other if key not in mine]
        if missing:
            raise DatasheetError(f"{inputs.liberty[corner].path}: {cell} has no {what} " + ", ".join(
                f"{key[2]} {key[1]} to {key[0]} {key[3]}" for key in missing))


def energy_arc(liberty, cell, group):
    """Internal energy of the first output's first arc in fJ, summed over the output edges its delay arcs
    have, with the arc and the edges."""
    outputs = [(name, pin) for name, pin in pin_groups(group).items() if text(pin.get("direction", "")) == "output"]
    if not outputs:
        raise DatasheetError(f"{liberty.path}: {cell} has no output pin")
    output, pin = outputs[0]
    powers = [power for power in pin.get_groups("internal_power") if "related_pin" in power]
    if not powers:
        raise DatasheetError(f"{liberty.path}: {cell}/{output}: no internal_power with a related_pin")
    related = text(powers[0]["related_pin"])
    if sum(text(power["related_pin"]) == related for power in powers) > 1:
        raise DatasheetError(f"{liberty.path}: {cell}/{output}: more than one internal_power from {related}")
    where = f"{cell}/{output} internal_power from {related}"

    # an output that one arc only raises (the reset synchroniser's CLK to Q) has only that edge's energy
    edges = [edge for edge, *_ in EDGES if any(key[:2] == (output, related) and key[3] == edge
                                               for key in delay_arcs(liberty, cell, group))]
    if not edges:
        raise DatasheetError(f"{liberty.path}: {where}: no delay arc from {related} to {output}")
    total, exact = 0.0, True
    for edge in edges:
        table = read_table(one_group(powers[0], f"{edge}_power", f"{liberty.path}: {where}"), liberty, where)
        value, point = lookup(table, SLEW_NS/liberty.time, ENERGY_LOAD_FF/liberty.capacitance)
        total += value*liberty.energy
        exact = exact and point
    return f"{related} to {output}", " plus ".join(edges), total, exact


def leakage(liberty, cell, group):
    """cell_leakage_power in pW and the number of states it is the mean of, or None without one."""
    where = f"{liberty.path}: {cell}"
    if "cell_leakage_power" not in group:
        return None
    value = number_of(group, "cell_leakage_power", where)
    states = [number_of(state, "value", f"{where} leakage_power") for state in group.get_groups("leakage_power")]
    if states and not math.isclose(sum(states)/len(states), value, rel_tol=1e-4):
        raise DatasheetError(f"{where}: cell_leakage_power {value:g} is not the mean of its {len(states)} states")
    return value*liberty.power, max(1, len(states))


# lef, gds and bench files

@dataclass
class Macro:
    path: Path
    width: float
    height: float
    kind: str
    pins: dict


def read_lef(path, cell):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    block = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", source, re.M | re.S)
    if not block:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    body = block.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    kind = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
    if not size or not kind:
        raise DatasheetError(f"{path}: MACRO {cell} has no {'SIZE' if not size else 'CLASS'}")
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        name, text_of_pin = match.groups()
        direction = re.search(r"DIRECTION\s+(\w+)", text_of_pin)
        use = re.search(r"USE\s+(\w+)", text_of_pin)
        ports = []
        for layer, rects in re.findall(r"LAYER\s+(\S+)\s*;((?:\s*RECT[^;]*;)*)", text_of_pin):
            for rect in re.findall(r"RECT\s+([^;]*);", rects):
                ports.append((layer, [float(value) for value in rect.split()]))
        pins[name] = {"direction": direction.group(1).lower() if direction else None,
                      "use": use.group(1).lower() if use else "signal",
                      "abutment": "ABUTMENT" in text_of_pin, "ports": ports}
    return Macro(path, float(size.group(1)), float(size.group(2)), kind.group(1).strip(), pins)


def site_width(path):
    path = Path(path)
    try:
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    if not match:
        raise DatasheetError(f"{path}: no SITE SIZE")
    return float(match.group(1))


def kit_sizes(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    return {name: (float(width), float(height)) for name, width, height in re.findall(
        r"^MACRO\s+(\S+)\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", source, re.M | re.S)}


@dataclass
class Drawing:
    path: Path
    shapes: dict
    extents: dict
    labels: list


def read_gds(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no GDS (run .venv/bin/python -m ughvsync.build)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path}: klayout cannot read it ({error})") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise DatasheetError(f"{path}: the top cells are {', '.join(tops) or 'none'}, not {cell}")
    top = layout.top_cell()
    dbu = layout.dbu
    shapes, extents = {}, {}
    for name in [name for name, *_ in PICTURE] + list(HOLDS):
        index = layout.find_layer(*LAYERS[name])
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            rings = [[(point.x*dbu, point.y*dbu) for point in polygon.each_point_hull()]]
            rings += [[(point.x*dbu, point.y*dbu) for point in polygon.each_point_hole(hole)]
                      for hole in range(polygon.holes())]
            polygons.append(rings)
        shapes[name] = sorted(polygons)
        if not region.is_empty():
            box = region.bbox()
            extents[name] = (box.left*dbu, box.bottom*dbu, box.right*dbu, box.top*dbu)
    labels = set()
    for name in PIN_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for item in top.begin_shapes_rec(index):
            if item.shape().is_text():
                position = item.shape().text_trans.disp
                labels.add((item.shape().text_string, round(position.x*dbu, 3), round(position.y*dbu, 3), name))
    return Drawing(path, shapes, extents, sorted(labels))


def read_bench(paths):
    """{(row, corner, netlist): (value, unit, path)} of every values.csv given."""
    figures = {}
    for path in map(Path, paths):
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
        rows = list(csv.reader(lines))
        if not rows or rows[0] != BENCH_COLUMNS:
            raise DatasheetError(f"{path}: the columns are not {','.join(BENCH_COLUMNS)}")
        for number, row in enumerate(rows[1:], start=2):
            if len(row) != len(BENCH_COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(row)} fields, not {len(BENCH_COLUMNS)}")
            name, corner, value, unit_name, netlist = row
            try:
                value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {value} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {value} is not finite")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{path}:{number}: netlist {netlist} is not {' or '.join(NETLISTS)}")
            key = (name, corner, netlist)
            if key in figures:
                raise DatasheetError(f"{path}:{number}: {name} at {corner} on the {netlist} is also in "
                                     f"{figures[key][2]}")
            figures[key] = (value, unit_name, path)
    return figures


def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None
    cells = config.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells:
        raise DatasheetError(f"{path}: no [library] cells")
    return config


def cdl_devices(path, cell):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    inside, devices = False, []
    for line in lines:
        words = line.split()
        if words[:2] == [".SUBCKT", cell] or words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return devices
        elif inside and words and words[0][0].upper() in "MXRCDQ":
            devices.append(words[0])
    raise DatasheetError(f"{path}: no subcircuit {cell}")


# picture

def picture(cell, drawing, macro):
    """SVG bytes of the main layers with the pin labels; the same inputs give the same bytes."""
    extents = [drawing.extents[name] for name, *_ in PICTURE if name in drawing.extents]
    margin = 0.2
    left = min([0.0] + [extent[0] for extent in extents]) - margin
    bottom = min([0.0] + [extent[1] for extent in extents]) - margin
    right = max([macro.width] + [extent[2] for extent in extents]) + margin
    top = max([macro.height] + [extent[3] for extent in extents]) + margin
    scale = min(SCALE_IN, WIDEST_IN/(right - left))
    figure = Figure(figsize=((right - left)*scale + 0.6, (top - bottom)*scale + 0.5))
    axis = figure.add_axes((0.5/figure.get_figwidth(), 0.4/figure.get_figheight(),
                            (right - left)*scale/figure.get_figwidth(), (top - bottom)*scale/figure.get_figheight()))
    for name, colour, alpha in PICTURE:
        for rings in drawing.shapes[name]:
            vertices, codes = [], []
            for ring in rings:
                vertices += ring + [ring[0]]
                codes += [Outline.MOVETO] + [Outline.LINETO]*(len(ring) - 1) + [Outline.CLOSEPOLY]
            if name == "NWell":
                patch = PathPatch(Outline(vertices, codes), fill=False, edgecolor=colour, linewidth=0.8,
                                  linestyle="--")
            else:
                patch = PathPatch(Outline(vertices, codes), facecolor=colour, alpha=alpha, linewidth=0)
            axis.add_patch(patch)
    axis.add_patch(Rectangle((0, 0), macro.width, macro.height, fill=False, edgecolor="black", linewidth=0.6))
    for name, x, y, layer in drawing.labels:
        axis.text(x, y, name, fontsize=6, ha="center", va="center",
                  color="#4b0082" if layer == "Metal2.pin" else "black",
                  bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.75})

    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top)
    axis.set_aspect("equal")
    axis.tick_params(labelsize=6)
    axis.set_xlabel("x (um)", fontsize=6)
    axis.set_ylabel("y (um)", fontsize=6)
    axis.set_title(f"{cell} from {shown(drawing.path)}", fontsize=7)
    handles = [Patch(facecolor="none" if name == "NWell" else colour, edgecolor=colour if name == "NWell" else "none",
                     linestyle="--" if name == "NWell" else "-", alpha=1 if name == "NWell" else max(alpha, 0.5),
                     label=name) for name, colour, alpha in PICTURE]
    axis.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.38/((top - bottom)*scale)),
                ncol=len(PICTURE) if right - left > 6 else 4, fontsize=5, frameon=False)

    buffer = io.BytesIO()
    with matplotlib.rc_context({"svg.hashsalt": SALT, "svg.fonttype": "none"}):
        figure.savefig(buffer, format="svg", bbox_inches="tight", pad_inches=0.05,
                       metadata={"Date": None, "Creator": None})
    return buffer.getvalue()


# sections

@dataclass
class Inputs:
    liberty: dict
    lef: Path
    site: float
    site_path: Path
    gds: Path
    kit: dict
    kit_path: Path
    config: dict
    config_path: Path
    bench: dict
    bench_paths: tuple


def libraries(inputs):
    return " and ".join(code(shown(inputs.liberty[corner].path)) for corner in CORNERS)


def function_section(cell, groups, typ):
    where = f"{typ.path}: {cell}"
    rows = []
    for name, pin in pin_groups(groups[CORNERS[0]]).items():
        if text(pin.get("direction", "")) == "output":
            rows.append([name, code(attribute(pin, "function", f"{where}/{name}"))])
    for pg_pin in groups[CORNERS[0]].get_groups("pg_pin"):
        if "switch_function" in pg_pin:
            name = text(pg_pin.args[0])
            supply = attribute(pg_pin, "pg_function", f"{where}/{name}")
            rows.append([name, f"{code(supply)} (pg_function), off while {code(text(pg_pin['switch_function']))} "
                               "(switch_function)"])
    lines = []
    if rows:
        lines += [f"The functions are those of {code(shown(typ.path))}.", "",
                  table_text(["output", "function"], rows), ""]
    flops = groups[CORNERS[0]].get_groups("ff")
    if flops:
        keys = ("clocked_on", "next_state", "clear", "preset")
        flop_rows = [[", ".join(text(arg) for arg in flop.args)]
                     + [code(text(flop[key])) if key in flop else "none" for key in keys] for flop in flops]
        lines += [table_text(["ff", *keys], flop_rows), ""]
    flags = [key for key in ("dont_touch", "dont_use", "is_tap_cell") if text(groups[CORNERS[0]].get(key, "false"))
             == "true"]
    if flags:
        lines += [f"The Liberty sets {', '.join(code(flag) for flag in flags)}.", ""]
    return lines


def pin_section(cell, groups, macro, drawing, typ):
    where = f"{typ.path}: {cell}"
    group = groups[CORNERS[0]]
    signals = pin_groups(group)
    supplies = {text(pg.args[0]): pg for pg in group.get_groups("pg_pin")}
    for name in list(signals) + list(supplies):
        if name not in macro.pins:
            raise DatasheetError(f"{macro.path}: no PIN {name}, which the Liberty has")
    for name in macro.pins:
        if name not in signals and name not in supplies:
            raise DatasheetError(f"{where}: no pin {name}, which {macro.path} has")
    labelled = {label[0] for label in drawing.labels}
    for name, pin in macro.pins.items():
        if pin["ports"] and name not in labelled:
            raise DatasheetError(f"{drawing.path}: no Metal1.pin or Metal2.pin label {name}")

    def layers(name):
        found = sorted({layer for layer, _ in macro.pins[name]["ports"]})
        return ", ".join(found) if found else "no port"

    rows = []
    for name, pin in signals.items():
        direction = attribute(pin, "direction", f"{where}/{name}")
        if direction == "output":
            load = f"{sig(number_of(pin, 'max_capacitance', f'{where}/{name}')*typ.capacitance)} fF at most"
        else:
            load = f"{sig(number_of(pin, 'capacitance', f'{where}/{name}')*typ.capacitance)} fF"
        rows.append([name, direction, load, attribute(pin, "related_power_pin", f"{where}/{name}"),
                     attribute(pin, "related_ground_pin", f"{where}/{name}"), layers(name)])
    supply_rows = [[name, attribute(pg, "pg_type", f"{where}/{name}"), macro.pins[name]["use"], layers(name)]
                   for name, pg in supplies.items()]
    lines = [f"Directions, capacitances and related pins are from {code(shown(typ.path))} and the layers "
             f"from {code(shown(macro.path))}. An output gives its max_capacitance.", ""]
    if rows:
        lines += [table_text(["pin", "direction", f"capacitance at {CORNERS[0]}", "related power",
                              "related ground", "layer"], rows), ""]
    lines += [table_text(["supply pin", "pg_type", "LEF use", "layer"], supply_rows), ""]
    return lines


def size_section(cell, groups, macro, inputs):
    typ = inputs.liberty[CORNERS[0]]
    area = number_of(groups[CORNERS[0]], "area", f"{typ.path}: {cell}")
    if not math.isclose(area, macro.width*macro.height, abs_tol=5e-4):
        raise DatasheetError(f"{typ.path}: {cell} area {area:g} is not the {macro.width:g} x {macro.height:g} "
                             f"of {macro.path}")
    sites = macro.width/inputs.site
    if not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise DatasheetError(f"{macro.path}: width {macro.width:g} is not a whole number of "
                             f"{inputs.site:g} um sites")
    if cell not in KIT:
        raise DatasheetError(f"{GENERATOR}: no nearest sg13g2_stdcell cell is listed for {cell}")
    kit_cell, count, reason = KIT[cell]
    if kit_cell is None:
        kit = f"none ({reason})"
    else:
        if kit_cell not in inputs.kit:
            raise DatasheetError(f"{inputs.kit_path}: no MACRO {kit_cell}")
        width, height = inputs.kit[kit_cell]
        several = "" if count == 1 else f"{count} x "
        kit = f"{several}{kit_cell}, {count*width*height:.2f} um2 ({several}{um(width)} x {um(height)} um)"
    row = [str(round(sites)), f"{um(macro.width)} x {um(macro.height)} um", f"{area:.2f} um2", kit]
    return [f"Size from {code(shown(macro.path))} on the {inputs.site:g} um site of "
            f"{code(shown(inputs.site_path))}, area from the Liberty. The kit's cells, from "
            f"{code(shown(inputs.kit_path))}, are 1.2 V thin-oxide cells on a shorter row and are given as "
            "context only.", "",
            table_text(["sites", "size", "area", "nearest sg13g2_stdcell cell"], [row]), ""]


def lookup_note(points):
    if all(points):
        return "table point"
    if not any(points):
        return "interpolated"
    return "table point and interpolated"


def timing_section(cell, groups, inputs):
    found = {corner: delay_arcs(inputs.liberty[corner], cell, groups[corner]) for corner in CORNERS}
    same_keys(found, inputs, "delay arc", cell)
    arcs = found[CORNERS[0]]
    if not arcs:
        raise DatasheetError(f"{inputs.liberty[CORNERS[0]].path}: {cell} has no delay arc")

    rows = []
    for key in arcs:
        output, related, kind, edge = key
        row, points = [f"{related} to {output} ({kind})", edge], []
        for corner in CORNERS:
            liberty = inputs.liberty[corner]
            for table in found[corner][key]:
                values = []
                for load in LOADS_FF:
                    value, point = lookup(table, SLEW_NS/liberty.time, load/liberty.capacitance)
                    values.append(sig(value*liberty.time))
                    points.append(point)
                row.append(", ".join(values))
        rows.append(row + [lookup_note(points)])
    head = ["arc", "output edge"] + [f"{corner} {what} (ns)" for corner in CORNERS
                                     for what in ("delay", "transition")] + ["lookup"]
    return [f"Delay and transition at {SLEW_NS:g} ns input slew and "
            f"{', '.join(str(load) for load in LOADS_FF[:-1])} and {LOADS_FF[-1]} fF, from {libraries(inputs)}.",
            "", table_text(head, rows), ""]


def sequential_section(cell, groups, inputs):
    found = {corner: check_tables(inputs.liberty[corner], cell, groups[corner]) for corner in CORNERS}
    same_keys(found, inputs, "check", cell)
    rows = []
    for key, table in found[CORNERS[0]].items():
        pin, related, kind, edge = key
        if kind == "min_pulse_width":
            edge = "high" if edge == "rise" else "low"
        row = [kind, pin, related, edge]
        for corner in CORNERS:
            value, *_ = middle(found[corner][key])
            row.append(sig(value*inputs.liberty[corner].time))
        _, related_slew, pin_slew, shape = middle(table)
        liberty = inputs.liberty[CORNERS[0]]
        if shape == (1, 1):
            row.append("scalar")
        else:
            row.append(f"[{shape[0]//2}][{shape[1]//2}] of {shape[0]}x{shape[1]}, "
                       f"{related_slew*liberty.time:g} / {pin_slew*liberty.time:g} ns")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{inputs.liberty[CORNERS[0]].path}: {cell} has ff groups and no constraint")

    clocked = []
    arcs = {corner: delay_arcs(inputs.liberty[corner], cell, groups[corner]) for corner in CORNERS}
    for key in arcs[CORNERS[0]]:
        output, related, kind, edge = key
        if kind not in ("rising_edge", "falling_edge"):
            continue
        row, points = [f"{related} to {output} ({kind})", edge], []
        for corner in CORNERS:
            liberty = inputs.liberty[corner]
            value, point = lookup(arcs[corner][key][0], SLEW_NS/liberty.time, CLOCK_LOAD_FF/liberty.capacitance)
            row.append(sig(value*liberty.time))
            points.append(point)
        clocked.append(row + [lookup_note(points)])
    if not clocked:
        raise DatasheetError(f"{inputs.liberty[CORNERS[0]].path}: {cell} has ff groups and no clock arc")

    return ["Each limit is the middle entry of its table, at the related and constrained pin slews given, and "
            f"a pulse width is scalar. The limits are from {libraries(inputs)}.", "",
            table_text(["check", "pin", "related pin", "edge", f"{CORNERS[0]} (ns)", f"{CORNERS[1]} (ns)",
                        "entry"], rows), "",
            f"Clock to output delay at {SLEW_NS:g} ns clock slew and {CLOCK_LOAD_FF} fF, from the same files.", "",
            table_text(["arc", "output edge", f"{CORNERS[0]} (ns)", f"{CORNERS[1]} (ns)", "lookup"], clocked), ""]


def power_section(cell, groups, inputs):
    rows = []
    figures = [leakage(inputs.liberty[corner], cell, groups[corner]) for corner in CORNERS]
    for corner, figure in zip(CORNERS, figures):
        if figure is None:
            raise DatasheetError(f"{inputs.liberty[corner].path}: {cell} has no cell_leakage_power")
    states = figures[0][1]
    rows.append([f"leakage, cell_leakage_power, the mean of {states} state{'s' if states > 1 else ''}",
                 *(f"{sig(figure[0])} pW" for figure in figures), "attribute"])
    energies = [energy_arc(inputs.liberty[corner], cell, groups[corner]) for corner in CORNERS]
    if energies[0][:2] != energies[1][:2]:
        raise DatasheetError(f"{inputs.liberty[CORNERS[1]].path}: {cell} gives internal power first for "
                             f"{energies[1][0]} ({energies[1][1]}), not {energies[0][0]} ({energies[0][1]})")
    rows.append([f"internal energy {energies[0][0]}, {energies[0][1]}, {SLEW_NS:g} ns and {ENERGY_LOAD_FF} fF",
                 *(f"{sig(energy[2])} fJ" for energy in energies),
                 lookup_note([energy[3] for energy in energies])])
    return [f"Leakage and the internal energy of the first arc of the first output, from {libraries(inputs)}.", "",
            table_text(["figure", CORNERS[0], CORNERS[1], "lookup"], rows), ""]


def span(extent, width):
    left, bottom, right, top = extent
    across = "full width" if left <= 1e-9 and right >= width - 1e-9 else f"x {um(left, 3)} to {um(right, 3)} um"
    return f"{across}, y {um(bottom, 3)} to {um(top, 3)} um"


def static_section(cell, groups, macro, drawing, inputs):
    rows, read_files = [], []
    for corner in CORNERS:
        liberty = inputs.liberty[corner]
        figure = leakage(liberty, cell, groups[corner])
        if figure is None:
            cdl = Path(inputs.config["library"].get("schematic", "cells/{cell}/{cell}.cdl").format(cell=cell))
            devices = cdl_devices(cdl, cell)
            read_files.append(shown(cdl))
            if devices:
                raise DatasheetError(f"{liberty.path}: {cell} has no cell_leakage_power, and {cdl} holds "
                                     f"{len(devices)} devices")
            rows.append([f"leakage at {corner}", "none, the cell holds no device", code(shown(cdl))])
        else:
            note = ", the floor of char/static.py" if math.isclose(figure[0], LEAKAGE_FLOOR_NW*1e3) else ""
            rows.append([f"leakage at {corner}", f"{sig(figure[0])} pW{note}", code(shown(liberty.path))])

    typ = inputs.liberty[CORNERS[0]]
    for name, pin in pin_groups(groups[CORNERS[0]]).items():
        if text(pin.get("direction", "")) == "output":
            function = attribute(pin, "function", f"{typ.path}: {cell}/{name}")
            power = attribute(pin, "related_power_pin" if function == "1" else "related_ground_pin",
                              f"{typ.path}: {cell}/{name}")
            rows.append([f"{name} drives", f"constant {code(function)}, from {power}", code(shown(typ.path))])

    for name, pin in macro.pins.items():
        for layer, rect in pin["ports"]:
            if pin["use"] in ("power", "ground"):
                kind = "rail" if pin["abutment"] else "pillar"
                extent = span(rect, macro.width)
                rows.append([f"{name} {kind}", f"{layer}, {extent}", code(shown(macro.path))])
    for layer in HOLDS:
        if layer in drawing.extents:
            rows.append([layer, span(drawing.extents[layer], macro.width), code(shown(drawing.path))])
    rows.append(["LEF class", macro.kind, code(shown(macro.path))])
    lines = ["The cell has no timing arc. It draws the leakage below and continues the rails, wells and "
             "implants of the row.", "", table_text(["item", "value", "source"], rows), ""]
    return lines, sorted(set(read_files))


def header_section(cell, inputs):
    rows_of, load = HEADERS[cell]
    specs = {spec.get("name"): spec for spec in inputs.config.get("spec", [])}
    benches = {bench.get("name"): bench for bench in inputs.config.get("bench", [])}
    rows, ratios, used = [], [], {}
    values = {}
    for figure, name in rows_of.items():
        spec = specs.get(name)
        if spec is None or "figure" not in spec or "max" not in spec or "unit" not in spec:
            raise DatasheetError(f"{inputs.config_path}: no spec row {name} with a figure, max and unit")
        bench = spec["figure"].split(".")[0]
        if bench not in benches or "deck" not in benches[bench]:
            raise DatasheetError(f"{inputs.config_path}: no bench {bench} with a deck, for spec row {name}")
        row = [figure, CONDITIONS[figure]]
        for corner in CORNERS:
            for netlist in NETLISTS:
                key = (name, corner, netlist)
                if key not in inputs.bench:
                    raise DatasheetError(f"no bench figure {name} at {corner} on the {netlist} in "
                                         f"{', '.join(shown(path) for path in inputs.bench_paths)}")
                value, unit_name, path = inputs.bench[key]
                if unit_name != spec["unit"]:
                    raise DatasheetError(f"{path}: {name} is in {unit_name}, not {spec['unit']}")
                values[(figure, corner, netlist)] = value
                used[(bench, netlist)] = path
                row.append(f"{DC_FORMATS.get(unit_name, sig)(value)} {unit_name}")
        rows.append(row + [f"at most {spec['max']:g} {spec['unit']}", f"{bench}, row {name}"])
    for corner in CORNERS:
        ratios.append(f"{values[('Ron', corner, 'layout')]/values[('Ron', corner, 'schematic')]:.4f}")

    head = ["figure", "condition"] + [f"{corner} {NETLISTS[netlist]}" for corner in CORNERS
                                      for netlist in NETLISTS] + ["limit", "bench"]
    sources = [[bench, code(benches[bench]["deck"]), NETLISTS[netlist], code(shown(path))]
               for (bench, netlist), path in sorted(used.items())]
    return [f"The header is characterised by testbenches in place of timing tables. Each figure is from "
            f"`signoff sim {shown(inputs.config_path)} BENCH`, on the netlist that signoff extracts with wire "
            "resistance (extracted) or with `--schematic` on the CDL (pre-layout), and the limits are the spec "
            f"rows of {code(shown(inputs.config_path))}. VDDV is loaded with {load} and SLEEPOUT with 10 fF.", "",
            table_text(head, rows), "",
            table_text(["ratio", *CORNERS], [["Ron extracted over CDL", *ratios]]), "",
            table_text(["bench", "deck", "netlist", "values"], sources), ""]


def datasheet(cell, inputs):
    """The datasheet text and the layout picture of one cell."""
    groups = {corner: cell_group(inputs.liberty[corner], cell) for corner in CORNERS}
    macro = read_lef(inputs.lef / f"{cell}.lef", cell)
    drawing = read_gds(inputs.gds / f"{cell}.gds", cell)
    group = groups[CORNERS[0]]
    header = "switch_cell_type" in group
    sequential = bool(group.get_groups("ff"))
    arcs = delay_arcs(inputs.liberty[CORNERS[0]], cell, group)

    sources = [shown(inputs.liberty[corner].path) for corner in CORNERS]
    sources += [shown(macro.path), shown(inputs.site_path), shown(drawing.path), shown(inputs.kit_path)]
    lines = [f"![Layout of {cell} from {shown(drawing.path)}, pins from the Metal1.pin and Metal2.pin labels]"
             "(layout.svg)", ""]
    function = function_section(cell, groups, inputs.liberty[CORNERS[0]])
    if function:
        lines += ["## Function", "", *function]
    lines += ["## Pins", "", *pin_section(cell, groups, macro, drawing, inputs.liberty[CORNERS[0]])]
    lines += ["## Size", "", *size_section(cell, groups, macro, inputs)]
    if header:
        if cell not in HEADERS:
            raise DatasheetError(f"{GENERATOR}: no spec rows are listed for the header {cell}")
        lines += ["## DC and wake-up", "", *header_section(cell, inputs)]
    elif arcs:
        lines += ["## Timing", "", *timing_section(cell, groups, inputs)]
        if sequential:
            lines += ["## Constraints", "", *sequential_section(cell, groups, inputs)]
    else:
        static, read_files = static_section(cell, groups, macro, drawing, inputs)
        lines += ["## In place of timing", "", *static]
        sources += [shown(inputs.config_path), *read_files] if read_files else []
    if arcs:
        lines += ["## Power", "", *power_section(cell, groups, inputs)]
    if header:
        sources += [shown(inputs.config_path), *sorted({shown(path) for path in inputs.bench_paths})]
    first = (f"<!-- generated by {GENERATOR} from {', '.join(sources[:-1])} and {sources[-1]}, do not edit: "
             "run make views -->")
    sheet = "\n".join([first, f"# {cell}", "", *lines]).rstrip("\n") + "\n"
    return sheet, picture(cell, drawing, macro)


def write(cells=None, out=Path("cells"), config=CONFIG, liberty=None, lef=LEF, site=SITE_LEF, gds=GDS,
          kit_lef=None, bench=BENCH_FILES):
    """Writes out/CELL/datasheet.md and out/CELL/layout.svg for each cell, after every one is built."""
    config_path = Path(config)
    settings = read_config(config_path)
    library = settings["library"]["cells"]
    chosen = list(cells) if cells else list(library)
    unknown = [cell for cell in chosen if cell not in library]
    if unknown:
        raise DatasheetError(f"{config_path}: {', '.join(unknown)} not in [library] cells")
    liberty = liberty or LIBERTY
    if kit_lef is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DatasheetError("PDK_ROOT is not set, so the kit's cell sizes cannot be read")
        kit_lef = Path(root) / KIT_LEF
    needs_bench = any(cell in HEADERS for cell in chosen)
    inputs = Inputs({corner: load_liberty(liberty[corner], corner) for corner in CORNERS}, Path(lef),
                    site_width(site), Path(site), Path(gds), kit_sizes(kit_lef), Path(kit_lef), settings,
                    config_path, read_bench(bench) if needs_bench else {}, tuple(map(Path, bench)))

    built = {cell: datasheet(cell, inputs) for cell in chosen}
    written = []
    for cell, (sheet, svg) in built.items():
        folder = Path(out) / cell
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "datasheet.md").write_text(sheet)
        (folder / "layout.svg").write_bytes(svg)
        written += [folder / "datasheet.md", folder / "layout.svg"]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.datasheet",
                                     description="one-page datasheet and layout picture of every library cell")
    parser.add_argument("--cells", nargs="+", help="these cells only (default: every cell of [library])")
    parser.add_argument("--out", default="cells", help="folder of the cell folders to write (default: cells)")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--typ", default=str(LIBERTY[CORNERS[0]]), help=f"Liberty at {CORNERS[0]}")
    parser.add_argument("--slow", default=str(LIBERTY[CORNERS[1]]), help=f"Liberty at {CORNERS[1]}")
    parser.add_argument("--lef", default=str(LEF), help="folder of the cells' LEF")
    parser.add_argument("--site", default=str(SITE_LEF), help="LEF of the site")
    parser.add_argument("--gds", default=str(GDS), help="folder of the built GDS")
    parser.add_argument("--kit-lef", help="sg13g2_stdcell LEF (default: under $PDK_ROOT)")
    parser.add_argument("--bench", nargs="+", default=[str(path) for path in BENCH_FILES],
                        help="values.csv of the signoff sim runs of hdr_dc and hdr_wake, extracted and --schematic")
    options = parser.parse_args(argv)
    try:
        written = write(options.cells, options.out, options.config,
                        {CORNERS[0]: options.typ, CORNERS[1]: options.slow}, options.lef, options.site,
                        options.gds, options.kit_lef, options.bench)
    except DatasheetError as error:
        print(f"char.datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
