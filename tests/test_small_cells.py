import itertools
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

import test_geometry as geometry
from ughvsync.build import build_cell
from ughvsync.draw import LAYERS, nm
from ughvsync.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMPLATE = geometry.TEMPLATE
DBU = geometry.DBU

CELLS = ["ug_inv_1", "ug_buf_2", "ug_tiehi", "ug_tielo", "ug_fill_1", "ug_fill_4"]
FILLS = {"ug_fill_1": 1, "ug_fill_4": 4}
FILL_LAYERS = {"Metal1", "Metal1.pin", "NWell", "pSD", "ThickGateOx"}
TIES = [("ug_tiehi", "L_HI", "VDD"), ("ug_tielo", "L_LO", "VSS")]

# KLayout's SPICE reader upper-cases every name, so names are compared in upper case
PMOS, NMOS = "SG13_HV_PMOS", "SG13_HV_NMOS"

# by level: the driver from that rail, the other rail and the device that holds the driver's gate there
DRIVERS = {"VDD": (PMOS, "VSS", NMOS), "VSS": (NMOS, "VDD", PMOS)}


def area_goals():
    with (ROOT / "signoff" / "ughvsync.limits.toml").open("rb") as handle:
        goals = tomllib.load(handle)["goal"]
    return {goal["figure"].removesuffix(".area_um2"): goal["max"]
            for goal in goals if goal["figure"].endswith(".area_um2")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("small_cells")
    return {name: build_cell(name, TEMPLATE, out, ROOT) for name in CELLS + ["ug_dfrbp_1"]}


# size, rails and pins

@pytest.mark.parametrize("name", CELLS)
def test_outline_rails_and_wells(built, name):
    cell = geometry.read(built[name])
    geometry.test_width_whole_sites(cell)
    geometry.test_rails(cell)
    geometry.test_nwell_edge(cell)


@pytest.mark.parametrize("name", CELLS)
def test_pins_land_on_metal2_tracks(built, name):
    cell = geometry.read(built[name])
    geometry.test_signal_pins_on_metal2_tracks(cell)
    geometry.test_labels_inside_their_pins(cell)


@pytest.mark.parametrize("name", CELLS)
def test_area_within_goal(built, name):
    layout, cell = geometry.read(built[name])
    outline = geometry.region(layout, cell, "Metal1").bbox()
    area = outline.width()*outline.height()*DBU*DBU
    assert area <= area_goals()[name] + 1e-9


@pytest.mark.parametrize("name", FILLS)
def test_fill_width(built, name):
    layout, cell = geometry.read(built[name])
    width = geometry.region(layout, cell, "Metal1").bbox().width()
    assert width == FILLS[name]*nm(TEMPLATE["site"]["width_um"])


# netlist of the drawn layout

def extract(gds):
    """The devices of a drawn cell, named by their oxide, and the net under every pin label."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    nwell, oxide = layer("NWell"), layer("ThickGateOx")
    labels = {name: l2n.make_text_layer(layout.layer(*LAYERS[name]), name) for name in ("Metal1.pin", "Metal2.pin")}
    bulk = l2n.make_layer("bulk")

    gate = activ & poly
    diffusion = activ - poly
    pdiff, ndiff = diffusion & nwell, diffusion - nwell
    for region, name in ((pdiff, "pdiff"), (ndiff, "ndiff")):
        l2n.register(region, name)
    gates = {
        "sg13_hv_pmos": ((gate & nwell) & oxide, pdiff, nwell), "sg13_lv_pmos": ((gate & nwell) - oxide, pdiff, nwell),
        "sg13_hv_nmos": ((gate - nwell) & oxide, ndiff, bulk), "sg13_lv_nmos": ((gate - nwell) - oxide, ndiff, bulk),
    }
    for model, (channel, source, body) in gates.items():
        extractor = kdb.DeviceExtractorMOS4Transistor(model)
        l2n.extract_devices(extractor, {"SD": source, "G": channel, "P": poly, "W": body})

    for region in (pdiff, ndiff, poly, cont, metal1, via1, metal2, nwell):
        l2n.connect(region)
    for region in (pdiff, ndiff, poly):
        l2n.connect(region, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels["Metal1.pin"])
    l2n.connect(metal2, labels["Metal2.pin"])
    l2n.connect_global(bulk, "SUBSTRATE")
    l2n.extract_netlist()

    # the netlist is freed with l2n, so names are taken here
    ports = {}
    for name, metal in (("Metal1.pin", metal1), ("Metal2.pin", metal2)):
        for shape in top.shapes(layout.layer(*LAYERS[name])).each():
            if shape.is_text():
                net = l2n.probe_net(metal, shape.text_pos)
                if net is None:
                    raise RuntimeError(f"{gds}: label {shape.text_string} is on no {name[:-4]}")
                ports[shape.text_string.upper()] = net.expanded_name().upper()
    return device_list(l2n.netlist().circuit_by_name(top.name)), ports


def spice_ports(path, cell):
    """The devices and port nets of one subcircuit of a SPICE file."""
    netlist = kdb.Netlist()
    netlist.read(str(path), kdb.NetlistSpiceReader())
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise RuntimeError(f"{path}: no subcircuit {cell}")
    ports = {pin.name().upper(): circuit.net_for_pin(pin).expanded_name().upper() for pin in circuit.each_pin()}
    return device_list(circuit), ports


def device_list(circuit):
    result = []
    for device in circuit.each_device():
        definitions = device.device_class().terminal_definitions()
        ends = {term.name: device.net_for_terminal(term.id()).expanded_name().upper() for term in definitions}
        result.append((device.device_class().name.upper(), ends))
    return result


def tie_problems(devices, nets, output, level):
    """Why the tie's output does not reach its level through a thick-oxide device whose gate another device holds."""
    missing = [name for name in (output, "VDD", "VSS") if name not in nets]
    if missing:
        return [f"no net for {', '.join(missing)}"]
    rails = {nets["VDD"], nets["VSS"]}
    if nets[output] in rails:
        return [f"{output} is on a rail in metal"]

    model, other, holder = DRIVERS[level]
    problems = [f"{kind} is not a thick-oxide device" for kind, _ in devices if kind not in (PMOS, NMOS)]
    drivers = [ends for kind, ends in devices
               if kind == model and {ends["S"], ends["D"]} == {nets[output], nets[level]}]
    if not drivers:
        problems.append(f"no {model} from {level} to {output}")
    for gate in sorted({ends["G"] for ends in drivers}):
        if gate in rails:
            problems.append(f"the gate of the {model} from {level} is on a rail")
        elif not any(kind == holder and {ends["S"], ends["D"]} == {gate, nets[other]} for kind, ends in devices):
            problems.append(f"no {holder} holds the gate {gate} at {other}")
    return problems


@pytest.mark.parametrize("name, output, level", TIES)
def test_tie_reaches_its_level_through_a_device(built, name, output, level):
    assert tie_problems(*extract(built[name]), output, level) == []


@pytest.mark.parametrize("case, name, output, level, problem", [
    ("small_cells_tiehi.sp", "ug_tiehi", "L_HI", "VDD", None),
    ("small_cells_tielo.sp", "ug_tielo", "L_LO", "VSS", None),
    ("small_cells_tiehi_gate_on_rail.sp", "ug_tiehi", "L_HI", "VDD",
     "the gate of the SG13_HV_PMOS from VDD is on a rail"),
    ("small_cells_tiehi_nmos_driver.sp", "ug_tiehi", "L_HI", "VDD", "no SG13_HV_PMOS from VDD"),
    ("small_cells_tielo_gate_floating.sp", "ug_tielo", "L_LO", "VSS", "no SG13_HV_PMOS holds the gate"),
    ("small_cells_tiehi_thin_oxide.sp", "ug_tiehi", "L_HI", "VDD", "not a thick-oxide device"),
    ("small_cells_tiehi_no_output.sp", "ug_tiehi", "L_HI", "VDD", "no net for L_HI"),
])
def test_tie_check_cases(case, name, output, level, problem):
    problems = tie_problems(*spice_ports(CASES / case, name), output, level)
    if problem is None:
        assert problems == []
    else:
        assert any(problem in text for text in problems), problems


def test_tie_check_refuses_a_garbled_netlist():
    with pytest.raises(RuntimeError):
        spice_ports(CASES / "small_cells_tiehi_garbled.sp", "ug_tiehi")


def test_tie_check_refuses_a_missing_netlist():
    with pytest.raises(RuntimeError):
        spice_ports(CASES / "small_cells_no_such_netlist.sp", "ug_tiehi")


def test_tie_output_on_rail_patch_fails(tmp_path):
    shutil.copytree(ROOT / "cells" / "ug_tiehi", tmp_path / "cells" / "ug_tiehi")
    shutil.copytree(ROOT / "tests" / "faults", tmp_path / "tests" / "faults")
    clean = build_cell("ug_tiehi", TEMPLATE, tmp_path / "clean", tmp_path)
    assert tie_problems(*extract(clean), "L_HI", "VDD") == []

    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/tiehi_output_on_rail.patch"], cwd=tmp_path, check=True)
    broken = build_cell("ug_tiehi", TEMPLATE, tmp_path / "broken", tmp_path)
    assert "L_HI is on a rail in metal" in tie_problems(*extract(broken), "L_HI", "VDD")


# fills

@pytest.mark.parametrize("name", FILLS)
def test_fill_has_no_device(built, name):
    layout, cell = geometry.read(built[name])
    drawn = {layer for layer, number in LAYERS.items()
             if layout.find_layer(*number) is not None and not cell.bbox_per_layer(layout.find_layer(*number)).empty()}
    assert drawn == FILL_LAYERS
    found, _ = extract(built[name])
    assert found == []


def band_problems(region, width, space):
    """Why a well, implant or oxide band is not one rectangle at least width wide with no gap or notch under space."""
    merged = region.merged()
    if merged.is_empty():
        return ["no shapes"]
    problems = []
    if merged.count() > 1:
        problems.append(f"{merged.count()} pieces")
    elif not merged.is_box():
        problems.append("a step or notch")
    if not merged.width_check(width).is_empty():
        problems.append(f"narrower than {width} nm")
    if not merged.space_check(space).is_empty():
        problems.append(f"a gap or notch under {space} nm")
    return problems


BANDS = {"NWell": ("NW.a", "NW.b"), "pSD": ("pSD.a", "pSD.b"), "ThickGateOx": ("TGO.e", "TGO.f")}


def band_rules(layer):
    rules = Rules()
    return tuple(nm(rules[name]) for name in BANDS[layer])


def place_row(paths, mirrored, flipped):
    """Cells abutted from the left, each mirrored in x where asked, the row flipped about its middle if flipped (MX)."""
    layout = kdb.Layout()
    layout.dbu = DBU
    for path in dict.fromkeys(paths):
        layout.read(str(path))
    row = layout.create_cell("row")
    metal1 = layout.find_layer(*LAYERS["Metal1"])
    height = nm(TEMPLATE["site"]["height_um"])
    x = 0
    for path, mirror in zip(paths, mirrored):
        cell = layout.cell(path.stem)
        width = cell.bbox_per_layer(metal1).width()
        trans = kdb.Trans(kdb.Trans.M90, x + width, 0) if mirror else kdb.Trans(x, 0)
        if flipped:
            trans = kdb.Trans(kdb.Trans.M0, 0, height)*trans
        row.insert(kdb.CellInstArray(cell.cell_index(), trans))
        x += width
    return layout, row


@pytest.mark.parametrize("name", FILLS)
@pytest.mark.parametrize("flipped, mirrored", [
    (flipped, mirrored) for flipped in (False, True) for mirrored in itertools.product((False, True), repeat=3)
])
def test_fill_continues_bands_between_flops(built, name, flipped, mirrored):
    flop = built["ug_dfrbp_1"]
    layout, row = place_row([flop, built[name], flop], mirrored, flipped)
    for layer in BANDS:
        region = kdb.Region(row.begin_shapes_rec(layout.find_layer(*LAYERS[layer])))
        assert band_problems(region, *band_rules(layer)) == [], layer


def read_boxes(path):
    """Boxes by layer from lines of a layer name and left, bottom, right and top in nm."""
    regions = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in LAYERS:
            raise ValueError(f"{path}:{number}: not a layer and four coordinates: {line!r}")
        left, bottom, right, top = (int(word) for word in words[1:])
        regions.setdefault(words[0], kdb.Region()).insert(kdb.Box(left, bottom, right, top))
    return regions


@pytest.mark.parametrize("case, problem", [
    ("small_cells_band_abutted.txt", None),
    ("small_cells_band_gap.txt", "2 pieces"),
    ("small_cells_band_step.txt", "a step or notch"),
    ("small_cells_band_narrow.txt", "narrower than"),
    ("small_cells_band_notch.txt", "a gap or notch under"),
])
def test_band_check_cases(case, problem):
    regions = read_boxes(CASES / case)
    problems = band_problems(regions.get("pSD", kdb.Region()), *band_rules("pSD"))
    if problem is None:
        assert problems == []
    else:
        assert any(problem in text for text in problems), problems


def test_band_check_fails_with_no_shapes():
    assert band_problems(kdb.Region(), *band_rules("pSD")) == ["no shapes"]


def test_band_cases_refuse_garbled_and_missing_files():
    with pytest.raises(ValueError):
        read_boxes(CASES / "small_cells_band_garbled.txt")
    with pytest.raises(OSError):
        read_boxes(CASES / "small_cells_no_such_case.txt")
