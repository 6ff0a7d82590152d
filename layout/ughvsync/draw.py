import klayout.db as kdb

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
