from pathlib import Path

import klayout.db as kdb

from .canvas import Dff, make_canvas, make_library
from .draw import LAYERS, add_metal2_strap, add_pin_landings, add_rail_tie, via1_row

RAILS = {"vdd": "VDD", "vss": "VSS"}


def flop_stages(name, count, template):
    """count flexcell flops abutted from left to right in one flat cell, with the pin columns and labels of each stage."""
    from pdkmaster.io.klayout import export2db, merge
    from c4m.pdk.ihpsg13g2 import gds_layers

    canvas = make_canvas(template)
    lib, fab = make_library(canvas)
    fab.getcreate_cell(name="stage", cell_class=Dff, drive=1)
    for cell in lib.cells:
        cell.layout
    merge(lib)
    layout = export2db(lib, gds_layers=gds_layers, merge=False, add_pin_label=True)
    stage = layout.cell("stage")
    pin = layout.find_layer(*LAYERS["Metal1.pin"])
    width = stage.bbox_per_layer(layout.find_layer(*LAYERS["Metal1"])).width()

    columns = [shape.box for shape in stage.shapes(pin).each() if shape.is_box()]
    labels = [(shape.text_string, kdb.Point(shape.text_pos)) for shape in stage.shapes(pin).each() if shape.is_text()]

    top = layout.create_cell(name)
    pins = {}
    for index in range(count):
        shift = kdb.Trans(index*width, 0)
        for layer in layout.layer_indexes():
            for shape in stage.shapes(layer).each():
                if not shape.is_text():
                    top.shapes(layer).insert(shape, shift)
        for text, point in labels:
            column = next(box for box in columns if box.contains(point))
            pins[(index + 1, text)] = (shift*point, column.transformed(shift))
    layout.delete_cell(stage.cell_index())
    return layout, top, pins


def join_stages(layout, cell, pins, outer, links, ties, template, rules):
    """Label the outer pins, strap linked stage pins in Metal2, tie stage pins to rails and land every outer pin on a track.

    outer maps (stage, flexcell pin) to a port name, links lists (net, column end, stage pins) and ties
    maps a stage pin to a rail port. The rails of every stage stay pins, labelled once.
    """
    pin = layout.find_layer(*LAYERS["Metal1.pin"])
    metal1 = layout.find_layer(*LAYERS["Metal1"])
    width = cell.bbox_per_layer(metal1).width()

    # outer pins and rails keep their pin shapes, inner columns go back to plain Metal1
    labels = dict(outer)
    labels.update({(1, name): port for name, port in RAILS.items()})
    boxes = kdb.Region()
    for (stage, name), (_, column) in pins.items():
        if (stage, name) in labels or name in RAILS:
            boxes.insert(column)
        else:
            cell.shapes(metal1).insert(column)
    cell.shapes(pin).clear()
    cell.shapes(pin).insert(boxes.merged())
    for key, port in labels.items():
        point = pins[key][0]
        cell.shapes(pin).insert(kdb.Text(port, kdb.Trans(point.x, point.y)))
    rails = {port: pins[(1, name)][1] for name, port in RAILS.items()}

    for _, end, ends in links:
        columns = [pins[key][1] for key in ends]
        add_metal2_strap(layout, cell, via1_row(columns, rules, end), rules)

    for key, port in ties.items():
        rail = kdb.Box(0, rails[port].bottom, width, rails[port].top)
        add_rail_tie(layout, cell, pins[key][1], rail, template, rules)

    add_pin_landings(layout, cell, template, rules)


def build_stages(name, outer, links, ties, template, out_dir, rules):
    """Two flop stages joined as the cell's data says, written to out_dir/<name>.gds."""
    layout, cell, pins = flop_stages(name, 2, template)
    join_stages(layout, cell, pins, outer, links, ties, template, rules)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    cell.write(str(path))
    return path
