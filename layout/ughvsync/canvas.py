from pdkmaster.technology import geometry as _geo
from pdkmaster.design import library as _lbry
from c4m.flexcell import factory as _fab
from c4m.flexcell.cell import StdCellT
from c4m.pdk.ihpsg13g2 import tech, cktfab, layoutfab

from . import template as templates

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
    pass


class Inv(Tapless, _fab._Inv):
    pass


def make_library(canvas, name="ughvsync"):
    lib = _lbry.RoutingGaugeLibrary(name=name, tech=tech, routinggauge=canvas.routinggauge)
    fab = _fab.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
    return lib, fab
