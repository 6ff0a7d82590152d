from pathlib import Path

import klayout.db as kdb

from ughvsync.build import generator_main
from ughvsync.canvas import Inv, OutputDff, make_canvas, make_library
from ughvsync.draw import add_pin_landings
from ughvsync.rules import Rules

RENAME = {"i": "D", "clk": "CLK", "nrst": "RESET_B", "q": "Q", "vdd": "VDD", "vss": "VSS"}


def build(template, out_dir, rules=None):
    from pdkmaster.io.klayout import export2db, merge
    from c4m.pdk.ihpsg13g2 import gds_layers

    canvas = make_canvas(template)
    lib, fab = make_library(canvas)
    fab.getcreate_cell(name="ug_dfrbp_1", cell_class=OutputDff, drive=1)

    # the smallest inverter for Q_N, to keep gate load off Q
    fab.getcreate_cell(name="qn_inv", cell_class=Inv, drive=0)
    for cell in lib.cells:
        cell.layout
    merge(lib)
    layout = export2db(lib, gds_layers=gds_layers, merge=False, add_pin_label=True)
    add_qn(layout)
    add_pin_landings(layout, layout.cell("ug_dfrbp_1"), template, rules or Rules())
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "ug_dfrbp_1.gds"
    layout.cell("ug_dfrbp_1").write(str(path))
    return path


def _pin_column(layout, cell, name):
    pin = layout.find_layer(8, 2)
    for shape in cell.shapes(pin).each():
        if shape.is_text() and shape.text_string == name:
            point = shape.text_pos
            for box in cell.shapes(pin).each():
                if box.is_box() and box.box.contains(point):
                    return box.box, shape
    raise RuntimeError(f"no pin {name} in {cell.name}")


def add_qn(layout):
    flop = layout.cell("ug_dfrbp_1")
    inverter = layout.cell("qn_inv")
    metal1 = layout.find_layer(8, 0)
    width = flop.bbox_per_layer(metal1).width()

    # q_n inverter abutted on the right, merged into the flop
    q_box, _ = _pin_column(layout, flop, "q")
    in_box, in_text = _pin_column(layout, inverter, "i")
    out_box, out_text = _pin_column(layout, inverter, "nq")
    shift = kdb.Trans(width, 0)
    for index in layout.layer_indexes():
        for shape in inverter.shapes(index).each():
            if shape.is_text():
                continue
            flop.shapes(index).insert(shape, shift)
    pin = layout.find_layer(8, 2)

    # q to the inverter input through a Metal1 bar at the row middle
    middle = q_box.center().y
    bar = kdb.Box(q_box.left, middle - 105, in_box.right + width, middle + 105)
    flop.shapes(metal1).insert(bar)

    # inverter input is internal: its pin shape goes back to plain metal
    in_pin = in_box.moved(kdb.Vector(width, 0))
    for shape in list(flop.shapes(pin).each()):
        if shape.is_box() and shape.box == in_pin:
            flop.shapes(pin).erase(shape)
    flop.shapes(metal1).insert(in_pin)

    # rails continue over the inverter; pin labels get the library's names
    for shape in list(flop.shapes(pin).each()):
        if shape.is_text():
            text = shape.text
            if text.string in RENAME:
                text.string = RENAME[text.string]
                shape.text = text
    out_pin = out_box.moved(kdb.Vector(width, 0))
    flop.shapes(pin).insert(kdb.Text("Q_N", kdb.Trans(out_pin.center())))
    boxes = kdb.Region()
    for shape in list(flop.shapes(pin).each()):
        if shape.is_box():
            boxes.insert(shape.box)
            flop.shapes(pin).erase(shape)
    flop.shapes(pin).insert(boxes.merged())
    layout.delete_cell(inverter.cell_index())


if __name__ == "__main__":
    generator_main(build, "ug_dfrbp_1")
