import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

MODELS = Path("cells")
GENERATOR = "char/verilog.py"
TIMESCALE = "`timescale 1ns / 1ps"
TIME_UNITS = {"ps": Decimal("0.001"), "ns": Decimal(1), "us": Decimal(1000)}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

DELAYS = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CONSTRAINTS = tuple(f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal")
                    for edge in ("rising", "falling"))


class VerilogError(Exception):
    pass


def text(value):
    return str(value.value if isinstance(value, EscapedString) else value).strip()


def number(value):
    return format(value.normalize(), "f")


def read(liberty):
    path = Path(liberty)
    try:
        source = path.read_text()
    except OSError as error:
        raise VerilogError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        library = parse_liberty(source)
    except Exception as error:
        raise VerilogError(f"{path}: liberty-parser refused it ({error})") from None
    if library.group_name != "library":
        raise VerilogError(f"{path}: the top group is {library.group_name}, not library")
    return library


def time_scale(library, path):
    """Factor from the library's time unit to ns."""
    unit = library.get("time_unit")
    if unit is None:
        raise VerilogError(f"{path}: no time_unit")
    match = re.fullmatch(r"(1|10|100)(ps|ns|us)", text(unit))
    if not match:
        raise VerilogError(f"{path}: time_unit {text(unit)} is not 1, 10 or 100 ps, ns or us")
    return int(match.group(1))*TIME_UNITS[match.group(2)]


def numbers(row, where, key):
    try:
        values = [Decimal(item) for item in text(row).split(",")]
    except (InvalidOperation, TypeError):
        raise VerilogError(f"{where}: {key} are not all numbers") from None
    if not all(value.is_finite() for value in values):
        raise VerilogError(f"{where}: {key} are not all finite")
    return values


def index_length(group, template, key, where):
    for source in (group, template):
        if source is not None and key in source:
            rows = source.get_attributes(key)[0]
            if not isinstance(rows, list) or len(rows) != 1:
                raise VerilogError(f"{where}: {key} is not one list")
            return len(numbers(rows[0], where, key))
    return None


def entry(group, templates, scale, where):
    """The middle entry of a table along each index (the lower middle one for an even count), in ns."""
    where = f"{where} {group.group_name}"
    rows = group.get_attributes("values")
    if len(rows) != 1:
        raise VerilogError(f"{where}: {len(rows)} values attributes")
    if not isinstance(rows[0], list):
        raise VerilogError(f"{where}: values is not a list")
    values = [numbers(row, where, "values") for row in rows[0]]

    name = text(group.args[0]) if group.args else "scalar"
    template = templates.get(name)
    if name != "scalar" and template is None:
        raise VerilogError(f"{where}: no lu_table_template {name}")
    lengths = [index_length(group, template, key, where) for key in ("index_1", "index_2")]
    lengths = [length for length in lengths if length is not None]
    lengths = ([1, 1] + lengths)[-2:]
    if len({len(row) for row in values}) > 1:
        raise VerilogError(f"{where}: values has rows of unequal length")
    shape = [len(values), len(values[0]) if values else 0]
    if shape != lengths:
        raise VerilogError(f"{where}: values are {'x'.join(map(str, shape))}, "
                           f"the index {'x'.join(map(str, lengths))}")
    return values[(lengths[0] - 1)//2][(lengths[1] - 1)//2]*scale


def tables(timing, names, templates, scale, where):
    found = {}
    for edge, name in names.items():
        groups = timing.get_groups(name)
        if len(groups) > 1:
            raise VerilogError(f"{where}: {len(groups)} {name} tables")
        if groups:
            found[edge] = entry(groups[0], templates, scale, where)
    if not found:
        raise VerilogError(f"{where}: no {' or '.join(names.values())} table")
    return found


def term(expression, where):
    """A pin, state or constant with its inversion, as (name, inverted)."""
    inverted = False
    expression = expression.strip()
    while expression.startswith("!") or expression.endswith("'"):
        expression = (expression[1:] if expression.startswith("!") else expression[:-1]).strip()
        inverted = not inverted
    if not (NAME.fullmatch(expression) or expression in ("0", "1")):
        raise VerilogError(f"{where}: {expression} is not a single pin, state or constant")
    return expression, inverted


def data_source(cell, inputs, function, where):
    """The input or constant that a clocked output follows, traced through every stage."""
    states = {}
    for kind, key in (("ff", "next_state"), ("latch", "data_in")):
        for group in cell.get_groups(kind):
            if key not in group:
                raise VerilogError(f"{where}: {kind} ({', '.join(map(text, group.args))}) has no {key}")
            for position, state in enumerate(group.args[:2]):
                states[text(state)] = (text(group[key]), position == 1)

    name, inverted = term(function, where)
    for _ in range(len(states) + 1):
        if name in ("0", "1"):
            return f"1'b{int(name) ^ inverted}"
        if name in inputs:
            return name
        if name not in states:
            break
        following, complement = states[name]
        name, flip = term(following, where)
        inverted ^= complement ^ flip
    raise VerilogError(f"{where}: no input or constant feeds the function {function}")


def path(kind, sense, related, output, delays, source, where):
    if min(delays.values()) < 0:
        raise VerilogError(f"{where}: a negative delay")
    value = (f"({number(delays['rise'])}, {number(delays['fall'])})" if len(delays) == 2
             else number(next(iter(delays.values()))))

    # no polarity operators: Yosys's read_verilog without -specify refuses -: and +=>
    if kind in ("rising_edge", "falling_edge"):
        clock = "posedge" if kind == "rising_edge" else "negedge"
        return f"({clock} {related} => ({output} : {source})) = {value};"

    # a clear or preset arc with one output edge starts at the input edge that its sense gives
    if kind in ("clear", "preset") and len(delays) == 1 and sense in ("positive_unate", "negative_unate"):
        rises = "rise" in delays
        edge = "posedge" if rises == (sense == "positive_unate") else "negedge"
        return f"({edge} {related} => ({output} : 1'b{int(rises)})) = {value};"
    return f"({related} => {output}) = {value};"


def event(edge, pin):
    return f"{edge} {pin}" if edge else pin


def check_lines(pin, related, clock, found):
    """Constraint checks of one pin against one clock edge, paired where both limits share the data edge."""
    lines = []
    clock_event = event(clock, related)
    if "setup" in found and "hold" in found and found["setup"][1] == found["hold"][1]:
        data = event(found["setup"][1], pin)
        lines.append(f"$setuphold({clock_event}, {data}, {number(found['setup'][0])}, {number(found['hold'][0])});")
    else:
        if "setup" in found:
            lines.append(f"$setup({event(found['setup'][1], pin)}, {clock_event}, {number(found['setup'][0])});")
        if "hold" in found:
            lines.append(f"$hold({clock_event}, {event(found['hold'][1], pin)}, {number(found['hold'][0])});")

    if "recovery" in found and "removal" in found and found["recovery"][1] == found["removal"][1]:
        control = event(found["recovery"][1], pin)
        lines.append(f"$recrem({control}, {clock_event}, {number(found['recovery'][0])}, "
                     f"{number(found['removal'][0])});")
    else:
        for check in ("recovery", "removal"):
            if check in found:
                lines.append(f"${check}({event(found[check][1], pin)}, {clock_event}, {number(found[check][0])});")
    return lines


def specify_lines(library, cell, scale):
    """Path delays, then timing checks, then pulse widths, each in the order of the Liberty."""
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    name = text(cell.args[0])
    for kind in ("bus", "bundle", "statetable"):
        if cell.get_groups(kind):
            raise VerilogError(f"{name}: {kind} groups are not supported")
    pins = [(text(pin_name), pin) for pin in cell.get_groups("pin") for pin_name in pin.args]
    inputs = {pin_name for pin_name, pin in pins if text(pin.get("direction", "")) in ("input", "inout")}

    paths, checks, widths = [], {}, []
    seen = set()
    for pin_name, pin in pins:
        for edge, level in (("posedge", "high"), ("negedge", "low")):
            attribute = f"min_pulse_width_{level}"
            if attribute in pin:
                value = numbers(pin[attribute], f"{name}/{pin_name}", attribute)
                if len(value) != 1:
                    raise VerilogError(f"{name}/{pin_name}: {attribute} is not one number")
                widths.append(f"$width({edge} {pin_name}, {number(value[0]*scale)});")

        for timing in pin.get_groups("timing"):
            kind = text(timing.get("timing_type", "combinational"))
            related_pins = text(timing.get("related_pin", "")).split()
            where = f"{name}/{pin_name} {kind} arc from {' '.join(related_pins) or 'no pin'}"
            if not related_pins:
                raise VerilogError(f"{where}: no related_pin")
            for condition in ("when", "sdf_cond"):
                if condition in timing:
                    raise VerilogError(f"{where}: conditional arcs ({condition}) are not supported")
            for related in related_pins:
                if (pin_name, related, kind) in seen:
                    raise VerilogError(f"{where}: a second {kind} arc from {related}")
                seen.add((pin_name, related, kind))

            if kind in DELAYS:
                delays = tables(timing, {"rise": "cell_rise", "fall": "cell_fall"}, templates, scale, where)
                sense = text(timing.get("timing_sense", "non_unate"))
                source = None
                if kind in ("rising_edge", "falling_edge"):
                    if pin.get("function") is None:
                        raise VerilogError(f"{where}: the output has no function")
                    source = data_source(cell, inputs, text(pin["function"]), where)
                paths.extend(path(kind, sense, related, pin_name, delays, source, where) for related in related_pins)
            elif kind in CONSTRAINTS:
                limits = tables(timing, {"rise": "rise_constraint", "fall": "fall_constraint"},
                                templates, scale, where)
                # both edges of the data pin are checked against the larger limit
                edge = "" if len(limits) == 2 else "posedge" if "rise" in limits else "negedge"
                check, clock = kind.split("_")
                for related in related_pins:
                    key = (pin_name, related, "posedge" if clock == "rising" else "negedge")
                    checks.setdefault(key, {})[check] = (max(limits.values()), edge)
            elif kind == "min_pulse_width":
                limits = tables(timing, {"rise": "rise_constraint", "fall": "fall_constraint"},
                                templates, scale, where)
                for table, edge in (("rise", "posedge"), ("fall", "negedge")):
                    if table in limits:
                        widths.append(f"$width({edge} {pin_name}, {number(limits[table])});")
            else:
                raise VerilogError(f"{where}: timing type {kind} is not supported")

    lines = list(paths)
    for (pin_name, related, clock), found in checks.items():
        lines.extend(check_lines(pin_name, related, clock, found))
    return lines + widths


def template_path(models, cell):
    return Path(models) / cell / f"{cell}.v.in"


def model_text(cell, template, source, liberty, lines):
    """The functional model of the template, with a specify block put in before endmodule."""
    body = source.rstrip("\n").split("\n")
    modules = [index for index, line in enumerate(body) if re.match(rf"\s*module\s+{cell}\b", line)]
    ends = [index for index, line in enumerate(body) if line.strip() == "endmodule"]
    if len(modules) != 1 or ends != [len(body) - 1]:
        raise VerilogError(f"{template}: must hold module {cell} alone, closed by endmodule on its last line")
    for word in ("`timescale", "specify"):
        if re.search(rf"(?<![\w`]){re.escape(word)}\b", source):
            raise VerilogError(f"{template}: holds {word}, which {GENERATOR} writes")

    header = (f"// generated by {GENERATOR} from {Path(liberty).as_posix()}, do not edit: "
              f"change {Path(template).as_posix()} and run it again")
    block = []
    if lines:
        block = ["", "  // ns, the middle entry of each table", "  specify",
                 *(f"    {line}" for line in lines), "  endspecify"]
    return "\n".join([header, TIMESCALE, "", *body[:-1], *block, body[-1]]) + "\n"


def write(liberty, cells=None, out=MODELS, models=MODELS):
    """Writes out/CELL/CELL.v for each cell of the Liberty that has a template, or for each of cells.

    Every model is built before the first is written, so an error leaves the old files in place.
    Returns the paths written and the cells of the Liberty that have no template.
    """
    library = read(liberty)
    scale = time_scale(library, liberty)
    groups = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0]) if group.args else ""
        if not name or name in groups:
            raise VerilogError(f"{liberty}: {'a second cell ' + name if name else 'a cell with no name'}")
        groups[name] = group

    if cells:
        missing = [cell for cell in cells if cell not in groups]
        if missing:
            raise VerilogError(f"{liberty}: no cell {', '.join(missing)}")
        unmodelled = [cell for cell in cells if not template_path(models, cell).is_file()]
        if unmodelled:
            raise VerilogError(f"no template {', '.join(str(template_path(models, cell)) for cell in unmodelled)}")
        chosen = list(cells)
    else:
        chosen = [cell for cell in groups if template_path(models, cell).is_file()]
        unmodelled = [cell for cell in groups if cell not in chosen]
        if not chosen:
            raise VerilogError(f"{liberty}: no cell has a template under {models}")

    texts = {}
    for cell in chosen:
        template = template_path(models, cell)
        try:
            source = template.read_text()
        except OSError as error:
            raise VerilogError(f"{template}: cannot be read ({error.strerror})") from None
        texts[cell] = model_text(cell, template, source, liberty, specify_lines(library, groups[cell], scale))

    written = []
    for cell, model in texts.items():
        target = Path(out) / cell / f"{cell}.v"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(model)
        written.append(target)
    return written, unmodelled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.verilog",
                                     description="Verilog models with a specify block from a typical Liberty")
    parser.add_argument("liberty", help="the typical Liberty")
    parser.add_argument("--cells", nargs="+", help="these cells only (default: every cell with a template)")
    parser.add_argument("--out", default=str(MODELS), help="folder of the cell folders to write (default: cells)")
    options = parser.parse_args(argv)
    try:
        written, unmodelled = write(options.liberty, options.cells, options.out)
    except VerilogError as error:
        print(f"char.verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    if unmodelled:
        print(f"no template, so not written: {' '.join(unmodelled)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
