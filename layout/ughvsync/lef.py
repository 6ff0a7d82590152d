import argparse
from pathlib import Path

import klayout.db as kdb

from . import template as templates

DBU = 0.001
POWER = {"VDD", "VSS", "VDDV", "VNW"}
METALS = {"Metal1": ((8, 0), (8, 2)), "Metal2": ((10, 0), (10, 2))}
DEVICE = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Via1": (19, 0)}


def _rect(box):
    box = box.bbox() if not isinstance(box, kdb.Box) else box
    return f"RECT {box.left*DBU:.3f} {box.bottom*DBU:.3f} {box.right*DBU:.3f} {box.top*DBU:.3f} ;"


def _pin_boxes(cell, pin, gds):
    """Each label and the pin shapes it reaches, the touched ones too (a landing tab beside a pin column)."""
    if pin is None:
        return []
    shapes = [shape for shape in cell.shapes(pin).each() if not shape.is_text()]
    pieces = kdb.Region(cell.shapes(pin)).merged()
    result = []
    for shape in cell.shapes(pin).each():
        if not shape.is_text():
            continue
        point = shape.text_pos
        piece = pieces.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
        if piece.is_empty():
            raise SystemExit(f"{gds}: label {shape.text_string} is on no pin shape")
        boxes = []
        for other in shapes:
            if kdb.Region(other.polygon).interacting(piece).is_empty():
                continue
            if other.is_box():
                boxes.append(other.box)
            else:
                boxes += [part.bbox() for part in kdb.Region(other.polygon).decompose_trapezoids_to_region().each()]
        boxes.sort(key=lambda box: (box.left, box.bottom, box.right, box.top))
        result.append((shape.text_string, boxes))
    return result


def _is_rail(shapes, outline):
    """Whether a pin has a Metal1 shape along the whole bottom or top edge of the cell."""
    return any(layer == "Metal1" and box.left == outline.left and box.right == outline.right
               and (box.bottom == outline.bottom or box.top == outline.top) for layer, box in shapes)


def _area(value):
    """An area in um2 the way the kit's cell LEF prints it, four decimals and no trailing zeros."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def antenna_areas(layout, cell, gds):
    """Gate area (GatPoly over Activ) and diffusion area (Activ outside GatPoly) on each signal pin's net, in um2."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    drawn = {}
    for name, number in list(DEVICE.items()) + [(metal, numbers[0]) for metal, numbers in METALS.items()]:
        drawn[name] = l2n.make_layer(layout.layer(*number), name)
    gate = drawn["Activ"] & drawn["GatPoly"]
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    l2n.register(diffusion, "diffusion")
    for low, cut, high in (("GatPoly", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2")):
        l2n.connect(drawn[low])
        l2n.connect(drawn[low], drawn[cut])
        l2n.connect(drawn[cut], drawn[high])
    l2n.connect(diffusion)
    l2n.connect(diffusion, drawn["Cont"])
    l2n.connect(drawn["Metal2"])
    l2n.extract_netlist()

    nets = {}
    for metal, (_, pin) in METALS.items():
        pin = layout.find_layer(*pin)
        if pin is None:
            continue
        for shape in cell.shapes(pin).each():
            if not shape.is_text() or shape.text_string in POWER:
                continue
            # probe_net also answers through the layers connected below the point, so the metal is tested first
            spot = kdb.Region(kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
            net = l2n.probe_net(drawn[metal], shape.text_pos) if drawn[metal].interacting(spot) else None
            if net is None:
                raise SystemExit(f"{gds}: label {shape.text_string} is on no drawn {metal}")
            nets.setdefault(shape.text_string, {})[net.cluster_id] = net

    areas = {}
    for name, found in nets.items():
        poly, source_drain = kdb.Region(), kdb.Region()
        for net in found.values():
            poly += l2n.shapes_of_net(net, drawn["GatPoly"], True)
            source_drain += l2n.shapes_of_net(net, diffusion, True)
        areas[name] = ((poly.merged() & gate).area()*DBU*DBU, source_drain.merged().area()*DBU*DBU)
    return areas


def _antenna_lines(gate, diffusion, layer):
    """The kit's statements, diffusion first. A pin with no gate or no diffusion on its net gets no line for it."""
    # the thick-oxide gates are declared OXIDE1 because the tech LEF gives antenna rules for that model only
    lines = []
    if _area(diffusion) != "0":
        lines.append(f"    ANTENNADIFFAREA {_area(diffusion)} LAYER {layer} ;")
    if _area(gate) != "0":
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER {layer} ;"]
    return lines


DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def subckt_ports(cdl, name):
    """Port order and direction of a cell from its .SUBCKT and *.PININFO lines."""
    ports, directions = None, {}
    for line in Path(cdl).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == name:
            ports = words[2:]
        elif ports is not None and words and words[0].upper() == "*.PININFO":
            for word in words[1:]:
                pin, _, kind = word.partition(":")
                if kind not in DIRECTIONS:
                    raise SystemExit(f"{cdl}: PININFO {word!r} has no direction I, O or B")
                directions[pin] = DIRECTIONS[kind]
            break
    if ports is None:
        raise SystemExit(f"{cdl}: no .SUBCKT {name}")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise SystemExit(f"{cdl}: no PININFO direction for {' '.join(missing)}")
    return [(port, directions[port]) for port in ports]


def lef_class(layout, cell, cdl):
    """CORE for a cell with signal pins; of the rest, a tap has diffusion (its ties) and a fill has none."""
    if any(name not in POWER for name, _ in subckt_ports(cdl, cell.name)):
        return "CORE"
    activ = layout.find_layer(1, 0)
    if activ is not None and not cell.bbox_per_layer(activ).empty():
        return "CORE WELLTAP"
    return "CORE SPACER"


def write_lef(gds, out, cdl, template):
    site = template["site"]["name"]
    height = templates.height_um(template)
    body_pins = template["wells"]["body_pins"]
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    metal1 = layout.find_layer(8, 0)
    if metal1 is None or layout.find_layer(8, 2) is None:
        raise SystemExit(f"{gds}: no Metal1 or Metal1 pin shapes")
    width = cell.bbox_per_layer(metal1).width()*DBU

    pins = {}
    obstructions = {}
    for metal, (drawn, pin) in METALS.items():
        drawn, pin = layout.find_layer(*drawn), layout.find_layer(*pin)
        if drawn is None:
            continue
        for name, boxes in _pin_boxes(cell, pin, gds):
            pins.setdefault(name, []).extend((metal, box) for box in boxes)
        rest = kdb.Region(cell.shapes(drawn))
        if pin is not None:
            rest -= kdb.Region(cell.shapes(pin))
        if not rest.is_empty():
            obstructions[metal] = rest
    lines = [f"# generated by the ughvsync package (ughvsync.lef) from {Path(gds).name}", "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
             f"  CLASS {lef_class(layout, cell, cdl)} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    order = subckt_ports(cdl, cell.name)
    missing = [name for name, _ in order if name not in pins and name not in body_pins]
    if missing:
        raise SystemExit(f"{gds}: ports {' '.join(missing)} have no labelled pin shape")
    antenna = antenna_areas(layout, cell, gds)
    for name, direction in order:
        use = "GROUND" if name == "VSS" else ("POWER" if name in POWER else "SIGNAL")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if name not in POWER:
            layer = next(metal for metal in METALS if any(shape_layer == metal for shape_layer, _ in pins[name]))
            lines += _antenna_lines(*antenna[name], layer)
        # the NWell has no metal in an ordinary cell, so its body pin has no port
        if name in pins:
            if name in POWER and _is_rail(pins[name], cell.bbox_per_layer(metal1)):
                lines.append("    SHAPE ABUTMENT ;")
            lines.append("    PORT")
            for metal in METALS:
                boxes = [box for layer, box in pins[name] if layer == metal]
                if boxes:
                    lines.append(f"      LAYER {metal} ;")
                    lines += [f"        {_rect(box)}" for box in boxes]
            lines.append("    END")
        lines.append(f"  END {name}")
    if obstructions:
        lines.append("  OBS")
        for metal, region in obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_rect(box)}" for box in region.merged().decompose_trapezoids_to_region().each()]
        lines.append("  END")
    lines += [f"END {cell.name}", "END LIBRARY", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a generated cell.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--template", default=str(templates.DEFAULT))
    args = parser.parse_args(argv)
    write_lef(args.gds, args.lef, args.cdl, templates.load(args.template))


if __name__ == "__main__":
    main()
