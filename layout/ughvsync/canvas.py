from pathlib import Path

from pdkmaster.technology import geometry as _geo
from pdkmaster.design import library as _lbry
from c4m.flexcell import activecolumnscell as _acc, factory as _fab
from c4m.flexcell.cell import StdCellT
from c4m.pdk.ihpsg13g2 import tech, cktfab, layoutfab

from . import template as templates
from .draw import LAYERS, add_pin_landings
from .rules import Rules

prims = tech.primitives


def make_canvas(template):
    activ = prims["Activ"]
    rail = template["rail"]["width_in_cell_um"]
    return _fab.StdCellCanvas(
        tech=tech,
        nmos=prims["sg13g2_hv_nmos"], nmos_min_w=0.76,
        pmos=prims["sg13g2_hv_pmos"], pmos_min_w=0.76,
        cell_height=templates.height_um(template), cell_horplacement_grid=template["site"]["width_um"],
        m1_vssrail_width=rail, m1_vddrail_width=rail,
        well_edge_height=template["wells"]["nwell_edge_um"],
        inside=activ.oxide[0], inside_enclosure=activ.min_oxide_enclosure[0],
    )


def _set_width_tapless(self, **args):
    # flexcell draws a well and a substrate tie under each rail; the library is
    # tapless (ug_tap ties the NWell to permanent VDD), so only the implants are kept
    width = StdCellT.set_width(self, **args)
    canvas = self.canvas
    ac = self.ac_canvas
    half = 0.5*canvas._min_active_space

    if canvas._nimplant is not None:
        enc = canvas._min_active_nimplant_enc.first
        self.layouter.add_portless(prim=canvas._nimplant, shape=_geo.Rect(
            left=min(0.0, half - enc), bottom=ac._nact_bottom - canvas._min_nsd_enc.second,
            right=max(width, width - half + enc), top=canvas._well_edge_height,
        ))
    if canvas._pimplant is not None:
        enc = canvas._min_active_pimplant_enc.first
        self.layouter.add_portless(prim=canvas._pimplant, shape=_geo.Rect(
            left=min(0.0, half - enc), bottom=canvas._well_edge_height,
            right=max(width, width - half + enc), top=ac._pact_top + canvas._min_psd_enc.second,
        ))
    return width


class Tapless:
    set_width = _set_width_tapless


class Dff(Tapless, _fab._DFFnR):
    # clock inverters at the full width that four poly rows leave, because each drives about 5 fF of
    # poly and Metal1 across the stage besides its gates. The stage keeps its width.
    full_width = frozenset(("clk_nmos", "clk_pmos", "clk_n_nmos0", "clk_n_pmos0"))

    def nmos(self, *, name, net, w_size):
        return super().nmos(name=name, net=net, w_size="max" if name in self.full_width else w_size)

    def pmos(self, *, name, net, w_size):
        return super().pmos(name=name, net=net, w_size="max" if name in self.full_width else w_size)


class OutputDff(Dff):
    # slave transfer PMOS at full width too. The two-flop cells keep it narrow, so the master loop
    # node y of their stage 1 carries no more drain.
    full_width = Dff.full_width | {"clk_n_pmos2"}


class Inv(Tapless, _fab._Inv):
    pass


class Buf(Tapless, _fab._Buf):
    pass


class Constant(Tapless, _fab._ZeroOneDecap):
    pass


class Nand(Tapless, _fab._Nand):
    pass


class Nor(Tapless, _fab._Nor):
    pass


class Fill(Tapless, _acc.ActiveColumnsCellFrame):
    # flexcell's own fill draws tap implants under both rails, so the fill is the bare tapless frame
    def __init__(self, *, name, fab, width=1):
        super().__init__(name=name, fab=fab)
        self.set_width(width=width*fab.canvas._cell_horplacement_grid)


def make_library(canvas, name="ughvsync"):
    lib = _lbry.RoutingGaugeLibrary(name=name, tech=tech, routinggauge=canvas.routinggauge)
    fab = _fab.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
    return lib, fab


RAILS = {"vdd": "VDD", "vss": "VSS"}


def write_cell(name, cell_class, pins, template, out_dir, rules=None, **params):
    """One flexcell cell on the tapless canvas, its pin labels renamed by pins and landed on Metal2 tracks."""
    from pdkmaster.io.klayout import export2db, merge
    from c4m.pdk.ihpsg13g2 import gds_layers

    canvas = make_canvas(template)
    lib, fab = make_library(canvas)
    fab.getcreate_cell(name=name, cell_class=cell_class, **params)
    for cell in lib.cells:
        cell.layout
    merge(lib)
    layout = export2db(lib, gds_layers=gds_layers, merge=False, add_pin_label=True)
    cell = layout.cell(name)

    names = {**RAILS, **pins}
    pin = layout.find_layer(*LAYERS["Metal1.pin"])
    for shape in list(cell.shapes(pin).each()):
        if shape.is_text():
            if shape.text_string not in names:
                raise SystemExit(f"{name}: flexcell pin {shape.text_string} has no port name")
            text = shape.text
            text.string = names[text.string]
            shape.text = text
    add_pin_landings(layout, cell, template, rules or Rules())

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    cell.write(str(path))
    return path
