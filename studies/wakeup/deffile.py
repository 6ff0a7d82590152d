import re
from dataclasses import dataclass, field
from pathlib import Path

SECTIONS = ("VIAS", "COMPONENTS", "SPECIALNETS", "NETS")
ORIENTATIONS = ("N", "S", "FN", "FS")
PLACEMENTS = ("PLACED", "FIXED", "COVER")
COMPONENT_OPTIONS = ("SOURCE", "WEIGHT", "REGION", "EEQMASTER", "PROPERTY", "HALO", "ROUTEHALO", "MASKSHIFT",
                     "GENERATE")
NUMBER = re.compile(r"^-?\d+$")


class DefError(ValueError):
    """A DEF file that cannot be read for the study; the message names the file and line."""


@dataclass(frozen=True)
class Master:
    name: str
    width: int
    height: int


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str
    width: int
    height: int

    @property
    def centre(self):
        return self.x + self.width // 2 if self.width % 2 == 0 else self.x + self.width / 2


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int


@dataclass(frozen=True)
class Via:
    name: str
    bottom: str
    cut: str
    top: str
    rows: int
    columns: int

    @property
    def cuts(self):
        return self.rows*self.columns


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    width: int
    shape: str
    start: tuple
    end: tuple


@dataclass(frozen=True)
class ViaPlacement:
    net: str
    via: Via
    x: int
    y: int
    shape: str


@dataclass
class Definition:
    path: Path
    units: int
    die: tuple
    rows: list
    vias: dict
    components: dict
    wires: list = field(default_factory=list)
    placements: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)

    def microns(self, value):
        return value/self.units


def masters_from_lef(folder):
    """Width and height of every MACRO in the LEF files of a folder, in DEF units of 1000 per um."""
    masters = {}
    folder = Path(folder)
    files = sorted(folder.glob("*.lef"))
    if not files:
        raise DefError(f"{folder}: no LEF files")
    for path in files:
        name = None
        for line in path.read_text().splitlines():
            words = line.split("#")[0].split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                name = words[1]
            elif words[:1] == ["SIZE"] and name:
                if len(words) != 5 or words[2] != "BY":
                    raise DefError(f"{path}: cannot read {line.strip()!r}")
                masters[name] = Master(name, round(float(words[1])*1000), round(float(words[3])*1000))
                name = None
    return masters


def statements(path, lines, start, end, section):
    """The statements of a section, each as (line number, tokens); every one must begin with '-'."""
    result = []
    tokens = []
    first = None
    for number in range(start, end):
        text = lines[number].split("#")[0]
        for token in re.findall(r"[()]|[^\s()]+", text):
            if first is None:
                first = number + 1
                if token != "-":
                    raise DefError(f"{path}:{first}: cannot parse {section} line {lines[number].strip()!r}")
            if token == ";":
                result.append((first, tokens))
                tokens = []
                first = None
            else:
                tokens.append(token)
    if tokens:
        raise DefError(f"{path}:{first}: {section} statement not closed by ';'")
    return result


def point(path, line, tokens, index, last=None):
    """A DEF point '( x y [ext] )' at tokens[index]; '*' repeats the previous point's value."""
    try:
        if tokens[index] != "(":
            raise IndexError
        close = tokens.index(")", index)
        values = tokens[index + 1:close]
        if len(values) not in (2, 3):
            raise IndexError
        coordinates = []
        for axis, value in enumerate(values[:2]):
            if value == "*":
                if last is None:
                    raise IndexError
                coordinates.append(last[axis])
            elif NUMBER.match(value):
                coordinates.append(int(value))
            else:
                raise IndexError
        return tuple(coordinates), close + 1
    except (IndexError, ValueError):
        raise DefError(f"{path}:{line}: cannot parse a point in {' '.join(tokens[:12])!r}") from None


def parse_via(path, line, tokens):
    name = tokens[1]
    options = split_options(tokens[2:])
    keys = [key for key, _ in options]
    if "VIARULE" not in keys or "LAYERS" not in keys:
        raise DefError(f"{path}:{line}: via {name} is not a VIARULE via, so its cuts cannot be counted")
    values = dict(options)
    layers = values["LAYERS"]
    rowcol = values.get("ROWCOL", ["1", "1"])
    if len(layers) != 3 or len(rowcol) != 2 or not all(NUMBER.match(value) for value in rowcol):
        raise DefError(f"{path}:{line}: cannot parse via {name}")
    return Via(name, layers[0], layers[1], layers[2], int(rowcol[0]), int(rowcol[1]))


def split_options(tokens):
    """'+ KEY args' groups of a statement, in order."""
    if tokens and tokens[0] != "+":
        raise ValueError(tokens[0])
    options = []
    for token in tokens:
        if token == "+":
            options.append([None, []])
        elif options[-1][0] is None:
            options[-1][0] = token
        else:
            options[-1][1].append(token)
    return [(key, values) for key, values in options]


def parse_component(path, line, tokens, masters):
    if len(tokens) < 3:
        raise DefError(f"{path}:{line}: cannot parse component {' '.join(tokens)!r}")
    name, master = tokens[1], tokens[2]
    if master not in masters:
        raise DefError(f"{path}:{line}: component {name} is of an unknown master {master}")
    try:
        options = split_options(tokens[3:])
    except ValueError:
        raise DefError(f"{path}:{line}: cannot parse component {' '.join(tokens)!r}") from None
    place = None
    for key, values in options:
        if key in PLACEMENTS:
            where, after = point(path, line, values, 0)
            if after != len(values) - 1 or values[after] not in ORIENTATIONS:
                raise DefError(f"{path}:{line}: component {name} has an orientation other than "
                               f"{', '.join(ORIENTATIONS)} or a garbled placement")
            place = (where, values[after])
        elif key not in COMPONENT_OPTIONS:
            raise DefError(f"{path}:{line}: component {name} has an unknown option {key}")
    if place is None:
        raise DefError(f"{path}:{line}: component {name} is not placed")
    (x, y), orient = place
    size = masters[master]
    return Component(name, master, x, y, orient, size.width, size.height)


def parse_special(path, line, tokens, vias):
    """Wires and via placements of one special net; only ROUTED and FIXED wiring is read."""
    net = tokens[1]
    index = tokens.index("+") if "+" in tokens else len(tokens)
    wires, placements = [], []
    while index < len(tokens):
        if tokens[index] != "+" or index + 1 >= len(tokens):
            raise DefError(f"{path}:{line}: cannot parse special net {net} near {' '.join(tokens[index:index + 8])!r}")
        key = tokens[index + 1]
        index += 2
        if key in ("USE", "SOURCE", "WEIGHT", "ORIGINAL", "PATTERN", "ESTCAP", "PROPERTY"):
            while index < len(tokens) and tokens[index] != "+":
                index += 1
            continue
        if key not in ("ROUTED", "FIXED", "COVER"):
            raise DefError(f"{path}:{line}: special net {net} has {key} wiring, which is not read")
        while True:
            index = parse_segment(path, line, tokens, index, net, vias, wires, placements)
            if index < len(tokens) and tokens[index] == "NEW":
                index += 1
                continue
            break
    return wires, placements


def parse_segment(path, line, tokens, index, net, vias, wires, placements):
    try:
        layer, width = tokens[index], tokens[index + 1]
    except IndexError:
        raise DefError(f"{path}:{line}: special net {net} ends inside a wire") from None
    if not NUMBER.match(width):
        raise DefError(f"{path}:{line}: special net {net}: width {width!r} of {layer} is not a number")
    index += 2
    shape = ""
    while index + 1 < len(tokens) and tokens[index] == "+" and tokens[index + 1] in ("SHAPE", "STYLE", "MASK"):
        if tokens[index + 1] == "SHAPE":
            shape = tokens[index + 2]
        index += 3
    last = None
    points = []
    while index < len(tokens) and tokens[index] not in ("NEW", "+"):
        if tokens[index] == "(":
            last, index = point(path, line, tokens, index, last)
            points.append(last)
        elif tokens[index] in vias:
            if last is None:
                raise DefError(f"{path}:{line}: special net {net}: via {tokens[index]} before any point")
            placements.append(ViaPlacement(net, vias[tokens[index]], last[0], last[1], shape))
            index += 1
        else:
            raise DefError(f"{path}:{line}: special net {net}: {tokens[index]!r} is neither a point nor a via "
                           "of the VIAS section")
    if not points:
        raise DefError(f"{path}:{line}: special net {net}: a {layer} wire without points")
    for start, end in zip(points, points[1:]):
        wires.append(Wire(net, layer, int(width), shape, start, end))
    return index


def parse_net(path, line, tokens):
    name = tokens[1]
    pins = []
    index = 2
    while index < len(tokens) and tokens[index] != "+":
        if tokens[index:index + 1] != ["("] or index + 3 >= len(tokens) or tokens[index + 3] != ")":
            raise DefError(f"{path}:{line}: cannot parse the connections of net {name}")
        pins.append((tokens[index + 1], tokens[index + 2]))
        index += 4
    return name, pins


def read_def(path, masters):
    """Die, rows, vias, components, special wiring and net connections of a DEF file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DefError(f"{path}: cannot be read ({error.strerror})") from None

    units = die = None
    rows = []
    bounds = {}
    for number, line in enumerate(lines):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] in SECTIONS and len(words) == 3 and words[2] == ";" and words[0] not in bounds:
            bounds[words[0]] = [number + 1, None]
        elif words[0] == "END" and len(words) == 2 and words[1] in bounds and bounds[words[1]][1] is None:
            bounds[words[1]][1] = number
        elif words[0] == "UNITS":
            if len(words) != 5 or words[1:3] != ["DISTANCE", "MICRONS"] or not NUMBER.match(words[3]):
                raise DefError(f"{path}:{number + 1}: cannot parse {line.strip()!r}")
            units = int(words[3])
        elif words[0] == "DIEAREA":
            tokens = re.findall(r"[()]|[^\s()]+", line)
            low, after = point(path, number + 1, tokens, 1)
            high, after = point(path, number + 1, tokens, after)
            die = (low, high)
        elif words[0] == "ROW":
            if len(words) != 14 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP" \
                    or not all(NUMBER.match(words[index]) for index in (3, 4, 7, 11)):
                raise DefError(f"{path}:{number + 1}: cannot parse {line.strip()!r}")
            rows.append(Row(words[1], words[2], int(words[3]), int(words[4]), words[5], int(words[7]),
                            int(words[11])))
    for name, found in (("UNITS", units), ("DIEAREA", die), ("ROW", rows or None)):
        if found is None:
            raise DefError(f"{path}: no {name} statement")
    for section in SECTIONS:
        if section not in bounds:
            raise DefError(f"{path}: no {section} section")
        if bounds[section][1] is None:
            raise DefError(f"{path}: {section} section has no END {section}")

    def section(name):
        start, end = bounds[name]
        return statements(path, lines, start, end, name)

    vias = {}
    for line, tokens in section("VIAS"):
        via = parse_via(path, line, tokens)
        vias[via.name] = via
    components = {}
    for line, tokens in section("COMPONENTS"):
        component = parse_component(path, line, tokens, masters)
        components[component.name] = component
    definition = Definition(path, units, die, rows, vias, components)
    for line, tokens in section("SPECIALNETS"):
        wires, placements = parse_special(path, line, tokens, vias)
        definition.wires += wires
        definition.placements += placements
    for line, tokens in section("NETS"):
        name, pins = parse_net(path, line, tokens)
        definition.nets[name] = pins
    return definition
