import klayout.db as kdb

from .lef import POWER

DBU = 0.001

# kit GDS numbers (sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "pSD": (14, 0), "DigiBnd": (16, 0), "Via1": (19, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}


def nm(value):
    return round(value*1000)


def box(left, bottom, right, top):
    return kdb.Box(nm(left), nm(bottom), nm(right), nm(top))


class Canvas:
    """A klayout.db cell drawn in um on the kit's layers."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def draw(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def add_digibnd(gds, overhang):
    """Draw DigiBnd over the cell and trim the NWell to the smaller overhang it allows."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    outline = cell.bbox_per_layer(layout.find_layer(*LAYERS["Metal1"]))
    cell.shapes(layout.layer(*LAYERS["DigiBnd"])).insert(outline)

    nwell = layout.find_layer(*LAYERS["NWell"])
    grown = outline.enlarged(nm(overhang), nm(overhang))
    clipped = kdb.Region(cell.shapes(nwell)) & kdb.Region(grown)
    cell.shapes(nwell).clear()
    cell.shapes(nwell).insert(clipped)
    layout.write(str(gds))


def _label_region(point):
    return kdb.Region(kdb.Box(point, point).enlarged(1, 1))


def _breaks_rules(metal, tab, space, width):
    """Whether adding the tab leaves Metal1 narrower than width or closer than space near the tab."""
    grown = (metal + kdb.Region(tab)).merged()
    near = kdb.Region(tab.enlarged(space, space))
    for errors in (grown.space_check(space), grown.width_check(width)):
        if not (errors.polygons(1) & near).is_empty():
            return True
    return False


def _stretch_over_strips(tab, own, width):
    """The tab grown to an edge of its own net nearer than width above or below, so no thin strip is left."""
    top, bottom = tab.top, tab.bottom
    for edge in own.edges().each():
        if edge.dy() != 0 or max(edge.x1, edge.x2) <= tab.left or min(edge.x1, edge.x2) >= tab.right:
            continue
        if tab.top < edge.y1 < tab.top + width:
            top = max(top, edge.y1)
        if tab.bottom - width < edge.y1 < tab.bottom:
            bottom = min(bottom, edge.y1)
    return kdb.Box(tab.left, bottom, tab.right, top)


def _landing_tab(metal, pin_metal, point, tracks, template, rules):
    width, height = (nm(value) for value in template["pins"]["via1_landing_um"])
    space, min_width, grid = nm(rules["M1.b"]), nm(rules["M1.a"]), nm(template["row"]["grid_um"])
    bounds = pin_metal.bbox()
    own = metal.interacting(pin_metal)
    others = metal - own

    rows = sorted(range(bounds.bottom, bounds.top - height + 1, grid),
                  key=lambda y: abs(y + height//2 - point.y))
    columns = sorted(tracks, key=lambda x: abs(x - point.x))
    landings = [kdb.Box(x - width//2, y, x + width//2, y + height) for x in columns for y in rows]

    # a landing already inside the pin needs no tab
    for landing in landings:
        if (landing & bounds) == landing and (kdb.Region(landing) - pin_metal).is_empty():
            return kdb.Box()

    for landing in landings:
        tab = kdb.Box(min(landing.left, point.x), landing.bottom, max(landing.right, point.x), landing.top)
        if (kdb.Region(tab) & pin_metal).is_empty():
            continue
        tab = _stretch_over_strips(tab, own - pin_metal, min_width)
        if not (kdb.Region(tab.enlarged(space, space)) & others).is_empty():
            continue
        if not _breaks_rules(metal, tab, space, min_width):
            return tab
    return None


def add_pin_landings(layout, cell, template, rules, names=None):
    """Give every signal pin a Via1 landing centred on a Metal2 track, adding a Metal1 tab where it misses one."""
    pins = template["pins"]
    pitch, offset = nm(pins["track_pitch_um"]), nm(pins["track_offset_um"])
    width = nm(pins["via1_landing_um"][0])
    metal1 = layout.find_layer(*LAYERS["Metal1"])
    pin = layout.find_layer(*LAYERS["Metal1.pin"])
    outline = cell.bbox_per_layer(metal1)

    # half of M1.b stays free at each side, the abutted cell keeps the other half
    margin = nm(rules["M1.b"])//2 + width//2
    tracks = [x for x in range(outline.left + offset, outline.right, pitch)
              if outline.left + margin <= x <= outline.right - margin]

    labels = [(shape.text_string, shape.text_pos) for shape in cell.shapes(pin).each() if shape.is_text()]
    for name, point in labels:
        wanted = name not in POWER if names is None else name in names
        if not wanted:
            continue
        metal = kdb.Region(cell.shapes(metal1)).merged()
        pin_metal = kdb.Region(cell.shapes(pin)).merged().interacting(_label_region(point))
        tab = _landing_tab(metal, pin_metal, point, tracks, template, rules)
        if tab is None:
            raise SystemExit(f"{cell.name}: no Via1 landing on a {pins['track_layer']} track fits pin {name} "
                             f"without coming closer than M1.b to other Metal1")
        if not tab.empty():
            cell.shapes(metal1).insert(tab)
            cell.shapes(pin).insert(tab)


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def _enclosed(metal, cut, side, end):
    """Whether metal holds the cut with side all round and end at two opposite sides."""
    return any((kdb.Region(cut.enlarged(dx, dy)) - metal).is_empty() for dx, dy in ((side, end), (end, side)))


def via1_row(columns, rules, end):
    """Via1 centres at one height in every vertical Metal1 column, as near the top or bottom as V1.c1 lets all of them."""
    cut, side, endcap = nm(rules["V1.a"]), nm(rules["V1.c"]), nm(rules["V1.c1"])
    reach = endcap + cut//2
    if end == "top":
        y = min(column.top for column in columns) - reach
    elif end == "bottom":
        y = max(column.bottom for column in columns) + reach
    else:
        raise ValueError(f"end {end!r} is neither top nor bottom")
    for column in columns:
        if column.width() < cut + 2*side or not column.bottom + reach <= y <= column.top - reach:
            raise SystemExit(f"no Via1 row at {y} nm fits the Metal1 columns {', '.join(map(str, columns))}")
    return [kdb.Point(column.center().x, y) for column in columns]


def add_metal2_strap(layout, cell, points, rules, level=None):
    """Via1 cuts centred at points (nm), joined by a Metal2 trunk at level and a vertical branch from every cut off it.

    The trunk runs at the first cut's height unless level is given. A branch keeps its cut's x, so cuts
    that need one should sit on a Metal2 track.
    """
    cut = nm(rules["V1.a"])
    half = max(cut//2 + nm(rules["M2.c"]), nm(rules["M2.a"])//2)
    reach = cut//2 + nm(rules["M2.c1"])
    level = points[0].y if level is None else level
    metal1 = kdb.Region(cell.shapes(_layer(layout, "Metal1"))).merged()
    metal2 = kdb.Region(cell.shapes(_layer(layout, "Metal2"))).merged()
    vias = kdb.Region(cell.shapes(_layer(layout, "Via1"))).merged()

    # cuts, each held by Metal1
    cuts = kdb.Region()
    for point in points:
        box = kdb.Box(point.x - cut//2, point.y - cut//2, point.x + cut//2, point.y + cut//2)
        if not _enclosed(metal1, box, nm(rules["V1.c"]), nm(rules["V1.c1"])):
            raise SystemExit(f"{cell.name}: Metal1 does not hold a Via1 cut at {point} with V1.c and V1.c1")
        cuts.insert(box)

    # trunk and branches
    xs = [point.x for point in points]
    wires = kdb.Region(kdb.Box(min(xs) - reach, level - half, max(xs) + reach, level + half))
    for point in points:
        if point.y != level:
            wires.insert(kdb.Box(point.x - half, min(point.y - reach, level - half),
                                 point.x + half, max(point.y + reach, level + half)))
    wires.merge()

    if not (metal2.sized(nm(rules["M2.b"]) - 1) & wires).is_empty():
        raise SystemExit(f"{cell.name}: a Metal2 strap through {points[0]} comes closer than M2.b to other Metal2")
    if not (vias.sized(nm(rules["V1.b"]) - 1) & cuts).is_empty():
        raise SystemExit(f"{cell.name}: a Via1 cut of the strap through {points[0]} comes closer than V1.b to another")
    cell.shapes(_layer(layout, "Via1")).insert(cuts)
    cell.shapes(_layer(layout, "Metal2")).insert(wires)
    return wires


def add_rail_tie(layout, cell, column, rail, template, rules):
    """Join a vertical Metal1 column to a rail with a wire of the column's width, shifted sideways as little as other Metal1 allows."""
    metal1 = _layer(layout, "Metal1")
    space, min_width, grid = nm(rules["M1.b"]), nm(rules["M1.a"]), nm(template["row"]["grid_um"])
    metal = kdb.Region(cell.shapes(metal1)).merged()
    others = metal - metal.interacting(kdb.Region(column)) - metal.interacting(kdb.Region(rail))
    width = column.width()
    if rail.bottom >= column.top:
        bottom, top = column.top - width, rail.bottom
    else:
        bottom, top = rail.top, column.bottom + width

    for shift in sorted(range(-width + grid, width, grid), key=abs):
        wire = kdb.Box(column.left + shift, bottom, column.right + shift, top)
        if not (kdb.Region(wire.enlarged(space, space)) & others).is_empty():
            continue
        if not _breaks_rules(metal, wire, space, min_width):
            cell.shapes(metal1).insert(wire)
            return wire
    raise SystemExit(f"{cell.name}: no Metal1 wire from {column} to the rail keeps M1.b to other Metal1")
