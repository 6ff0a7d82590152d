import shutil
from pathlib import Path

import pytest

from char.corners import LIMITS, load
from char.spice import preset, report, simulate
from wakeup.deffile import DefError, masters_from_lef, read_def
from wakeup.rails import ladder, read_tech, stack_resistance
from wakeup.region import LEF_FOLDER, PORTS, RegionError, build_region, hand_check
from wakeup.spef import SpefError, extract_spef, read_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MINI_DEF = CASES / "wakeup_mini.def.txt"
MINI_SPEF = CASES / "wakeup_mini.spef.txt"
MINI_CELLS = CASES / "wakeup_cells"
TECH_CASE = CASES / "wakeup_tech.lef"
BLOCK = ROOT / "build" / "block" / "pgctl"
EXTRACTED = ROOT / "build" / "extracted"

DROOP_LIMIT = 10e-3
HAND_TOLERANCE = 0.01


def variant(tmp_path, old, new, source=MINI_DEF, name="variant.def"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def mini(def_path=MINI_DEF, spef_path=MINI_SPEF, **options):
    return build_region(def_path, spef_path, MINI_CELLS, tech_path=TECH_CASE, **options)


# resistance table

def test_the_kit_table_is_read_from_the_tech_lef():
    tech = read_tech()
    assert tech.source.name == "sg13g2_tech.lef"
    assert tech.sheet["Metal1"] == pytest.approx(0.135)
    assert tech.cut["Via1"] == pytest.approx(20)
    assert tech.cut["Via3"] == pytest.approx(20)


def test_a_commented_resistance_and_a_via_block_are_ignored():
    tech = read_tech(TECH_CASE)
    assert tech.cut == {"Via1": 10, "Via2": 30, "Via3": 20}
    assert tech.sheet["Metal1"] == pytest.approx(0.1)


# ladders and via stacks

def test_two_segment_ladder_against_a_hand_value():
    rail = ladder("vddv", "Metal1", 1000, 4200, 0, 30000, [10000], 0.135, 1000)
    assert [node for node in rail.nodes.values()] == ["vddv_x0p00", "vddv_x10p00", "vddv_x30p00"]
    assert [ohms for *_, ohms in rail.resistors] == pytest.approx([1.35, 2.7])
    assert rail.resistance == pytest.approx(0.135*30/1.0)
    assert rail.ends == ("vddv_x0p00", "vddv_x30p00")


def test_a_tap_off_the_rail_fails():
    with pytest.raises(ValueError, match="lies off the rail"):
        ladder("vddv", "Metal1", 1000, 4200, 0, 30000, [30001], 0.135, 1000)


@pytest.mark.parametrize("levels", [[("Via1", 4), ("Via2", 2)], [("Via2", 2), ("Via1", 4)]])
def test_stack_with_unequal_cut_counts_in_both_orders(levels):
    tech = read_tech(TECH_CASE)
    assert stack_resistance(tech, levels) == pytest.approx(10/4 + 30/2)


def test_stack_pairs_each_level_with_its_own_cut_count():
    tech = read_tech(TECH_CASE)
    assert stack_resistance(tech, [("Via1", 2), ("Via2", 4)]) == pytest.approx(10/2 + 30/4)


@pytest.mark.parametrize("first, second", [("via1_4", "via3_4"), ("via3_4", "via1_4")])
def test_vss_stack_of_the_def_in_both_orders(tmp_path, first, second):
    lines = {"via1_4": "      NEW Metal1 0 + SHAPE STRIPE ( 26400 0 ) via1_4\n",
             "via3_4": "      NEW Metal3 0 + SHAPE STRIPE ( 26400 0 ) via3_4\n"}
    middle = "      NEW Metal2 0 + SHAPE STRIPE ( 26400 0 ) via2_2\n"
    path = variant(tmp_path, lines["via1_4"] + middle + lines["via3_4"], lines[first] + middle + lines[second])
    region = mini(path)
    assert "Rvia_vss_y0p00_x26p40 vss_y0p00_x26p40 VSS 22.5" in region.text
    assert region.pillar_resistance == {"u_hdr_t0": pytest.approx(30/8 + 20/4),
                                        "u_hdr_m0": pytest.approx(30/8 + 20/4)}


def test_a_stack_that_reaches_no_strap_fails(tmp_path):
    path = variant(tmp_path, "NEW Metal4 960 + SHAPE STRIPE ( 26400 -500 ) ( 26400 4700 )",
                   "NEW Metal4 960 + SHAPE STRIPE ( 30400 -500 ) ( 30400 4700 )")
    with pytest.raises(RegionError, match="reaches no Metal4 VSS strap"):
        mini(path)


# node placement

@pytest.mark.parametrize("x_first, x_second", [(9600, 28800), (28800, 9600)])
def test_flops_land_on_the_node_at_their_centre_in_both_orders(tmp_path, x_first, x_second):
    text = MINI_DEF.read_text()
    text = text.replace("sw_reg_0 ug_dfrbp_1 + PLACED ( 9600 0 )", f"sw_reg_0 ug_dfrbp_1 + PLACED ( {x_first} 0 )")
    text = text.replace("sw_reg_1 ug_dfrbp_1 + PLACED ( 28800 0 )", f"sw_reg_1 ug_dfrbp_1 + PLACED ( {x_second} 0 )")
    path = tmp_path / "swapped.def"
    path.write_text(text)
    region = mini(path)
    centre = {9600: "17p28", 28800: "36p48"}
    assert region.vddv_nodes["sw_reg_0"] == f"vddv_x{centre[x_first]}"
    assert region.vddv_nodes["sw_reg_1"] == f"vddv_x{centre[x_second]}"
    assert region.vddv_nodes["u_hdr_t0"] == "vddv_x3p36"
    assert region.vddv_nodes["u_hdr_m0"] == "vddv_x56p16"
    chain = [line.split()[1:3] for line in region.text.splitlines() if line.startswith("Rvddv_")]
    assert chain == [["vddv_x0p00", "vddv_x3p36"], ["vddv_x3p36", "vddv_x17p28"], ["vddv_x17p28", "vddv_x36p48"],
                     ["vddv_x36p48", "vddv_x56p16"], ["vddv_x56p16", "vddv_x67p20"]]


# the mini region

def test_mini_region_netlist():
    region = mini()
    lines = region.text.splitlines()
    assert lines[0] == f".subckt wakeup_region {' '.join(PORTS)}"
    assert lines[-1] == ".ends wakeup_region"
    assert "Xsw_reg_0 SW_CLK DIN SW_RST_B sw_q_0 sw_q_n_0 vddv_x17p28 VDD vss_y0p00_x17p28 ug_dfrbp_1" in lines
    assert "Xsw_reg_1 SW_CLK sw_q_0 SW_RST_B Q5 sw_q_n_1 vddv_x36p48 VDD vss_y0p00_x36p48 ug_dfrbp_1" in lines
    assert "Xu_hdr_t0 TRICKLE_SLEEP trickle_off pillar_u_hdr_t0 vddv_x3p36 vss_y0p00_x3p36 ug_hdr_x4" in lines
    assert "Xu_hdr_m0 MAIN_SLEEP main_off pillar_u_hdr_m0 vddv_x56p16 vss_y0p00_x56p16 ug_hdr_x16" in lines
    assert "Csw_clk SW_CLK VSS 1.2e-14" in lines
    assert not any(" m=" in line for line in lines)
    assert region.omitted == ["FILLER_0_0", "sw_tap_0"]
    assert region.uncapped == ["sw_q_n_0", "sw_q_n_1"]
    assert region.vddv_ends == ("vddv_x0p00", "vddv_x67p20")
    assert [path.name for path in region.netlists] == ["ug_dfrbp_1.spice", "ug_hdr_x16.spice", "ug_hdr_x4.spice"]
    assert hand_check(region) == (pytest.approx(0.1*67.2), pytest.approx(0.1*67.2))
    assert hand_check(region, "vss_y0p00")[1] == pytest.approx(0.1*67.2)


def test_added_trickle_headers_stand_at_the_first_one():
    region = mini(trickle=3)
    assert region.trickle == 3
    assert region.trickle_headers == ["u_hdr_t0", "u_hdr_t1", "u_hdr_t2"]
    for name in ("u_hdr_t1", "u_hdr_t2"):
        assert f"X{name} TRICKLE_SLEEP trickle_off pillar_u_hdr_t0 vddv_x3p36 vss_y0p00_x3p36 ug_hdr_x4" \
            in region.text.splitlines()
        assert region.vddv_nodes[name] == "vddv_x3p36"
        assert region.pillars[name] == "pillar_u_hdr_t0"
    assert len(region.headers) == 4


@pytest.mark.parametrize("trickle", [0, 1.5])
def test_a_trickle_count_below_one_or_not_whole_fails(trickle):
    with pytest.raises(RegionError, match="trickle"):
        mini(trickle=trickle)


# SPEF

def test_two_nets_of_a_spef_are_read_back():
    parasitics = read_spef(CASES / "wakeup_two_nets.spef.txt")
    assert parasitics.totals == {"net_a": pytest.approx(12.3e-15), "net_b": pytest.approx(0.45e-15)}
    assert parasitics.names["*3"] == "u_cell"


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *2 0.00045", "*D_NET *2 0.0004x5", "cannot parse"),
    ("*D_NET *2 0.00045", "*D_NET *9 0.00045", "not in the name map"),
    ("2 net_a 0.01\n*RES\n1 net_a *3:A 12.5\n*END", "2 net_a 0.01", "has no \\*END"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "cannot parse"),
    ("*1 net_a\n", "*1 net_a extra\n", "name map entry"),
])
def test_a_garbled_spef_fails(tmp_path, old, new, message):
    path = variant(tmp_path, old, new, CASES / "wakeup_two_nets.spef.txt", "garbled.spef")
    with pytest.raises(SpefError, match=message):
        read_spef(path)


def test_a_missing_spef_fails(tmp_path):
    with pytest.raises(SpefError, match="cannot be read"):
        read_spef(tmp_path / "absent.spef")


def test_a_routed_net_without_parasitics_fails(tmp_path):
    path = variant(tmp_path, "*D_NET *5 12\n*END\n", "", MINI_SPEF, "short.spef")
    with pytest.raises(RegionError, match="sw_clk has no \\*D_NET"):
        mini(spef_path=path)


# DEF

def test_a_missing_def_fails(tmp_path):
    with pytest.raises(DefError, match="cannot be read"):
        mini(tmp_path / "absent.def")


@pytest.mark.parametrize("old, new, message", [
    ("PLACED ( 28800 0 ) N", "PLACED ( 28800 ) N", "cannot parse a point"),
    ("PLACED ( 28800 0 ) N", "PLACED ( 28800 0 ) R90", "orientation"),
    ("    - u_hdr_m0 ug_hdr_x16", "    u_hdr_m0 ug_hdr_x16", "cannot parse COMPONENTS line"),
    ("( 26400 0 ) via2_2", "( 26400 0 ) via2_9", "neither a point nor a via"),
    ("ROUTED Metal1 1000 + SHAPE FOLLOWPIN ( 0 4200 )", "ROUTED Metal1 1k + SHAPE FOLLOWPIN ( 0 4200 )",
     "not a number"),
    ("- DIN ( PIN DIN ) ( sw_reg_0 D )", "- DIN ( PIN DIN ) ( sw_reg_0 )", "connections of net DIN"),
    ("ROWCOL 1 2 ;", "ROWCOL 1 ;", "cannot parse via via2_2"),
    ("END COMPONENTS", "", "no END COMPONENTS"),
])
def test_a_garbled_def_fails(tmp_path, old, new, message):
    with pytest.raises(DefError, match=message):
        mini(variant(tmp_path, old, new))


@pytest.mark.parametrize("section", ["VIAS", "COMPONENTS", "SPECIALNETS", "NETS"])
def test_a_def_without_a_section_fails(tmp_path, section):
    text = MINI_DEF.read_text()
    start = text.index(f"\n{section} ")
    end = text.index(f"END {section}\n") + len(f"END {section}\n")
    path = tmp_path / "cut.def"
    path.write_text(text[:start + 1] + text[end:])
    with pytest.raises(DefError, match=f"no {section} section"):
        mini(path)


def test_a_component_of_an_unknown_master_fails(tmp_path):
    path = variant(tmp_path, "sw_tap_0 ug_tap", "sw_tap_0 ug_tap_wide")
    with pytest.raises(DefError, match="unknown master ug_tap_wide"):
        mini(path)


def test_a_cell_without_an_extracted_netlist_fails(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(MINI_CELLS, cells)
    (cells / "ug_hdr_x16.spice").unlink()
    with pytest.raises(RegionError, match="ug_hdr_x16.spice: cannot be read"):
        build_region(MINI_DEF, MINI_SPEF, cells, tech_path=TECH_CASE)


def test_a_region_without_a_main_chain_fails(tmp_path):
    path = variant(tmp_path, "    - u_hdr_m0 ug_hdr_x16 + FIXED ( 48000 0 ) N ;\n", "")
    with pytest.raises(RegionError, match="first header of the ug_hdr_x16 chain"):
        mini(path)


def test_masters_come_from_the_committed_lef():
    masters = masters_from_lef(LEF_FOLDER)
    assert masters["ug_dfrbp_1"].width == 15360
    assert masters["ug_hdr_x16"].height == 4200


# the routed block

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    definition = BLOCK / "6_final.def"
    if not definition.is_file():
        pytest.fail(f"{definition} is missing; make block writes it, so the region of the routed block cannot "
                    "be checked")
    spef = BLOCK / "6_final.spef"
    if not spef.is_file():
        try:
            spef = extract_spef(BLOCK / "6_final.odb", tmp_path_factory.mktemp("spef"))
        except SpefError as error:
            pytest.fail(str(error))
    return definition, spef


@pytest.fixture(scope="module")
def region(block):
    return build_region(*block, EXTRACTED)


def test_block_region_cells(region, block):
    assert sorted(region.headers) == ["u_hdr_m0", "u_hdr_m1", "u_hdr_t0"]
    assert region.flops == [f"sw_reg_{index}" for index in range(6)]
    assert all(name.startswith(("sw_tap_", "FILLER_")) for name in region.omitted)
    assert len(build_region(*block, EXTRACTED, trickle=2).headers) == 2 + 2


def test_block_flops_sit_at_their_own_centre(region):
    definition = region.definition
    vddv = region.rails["vddv"]
    centres = {}
    for flop in region.flops:
        component = definition.components[flop]
        assert region.vddv_nodes[flop] == vddv.node(component.centre)
        centres.setdefault(component.centre, []).append(flop)
    nodes = {region.vddv_nodes[flops[0]] for flops in centres.values()}
    assert len(nodes) == len(centres)


# a listed miss of the one-dimensional ladder: two flops that the placer puts at one x in rows 2 and 3 tap the
# shared VDDV rail at one point and share a node; not strict, because another placement passes it
@pytest.mark.xfail(strict=False, reason="sw_reg_3 (row 3) and sw_reg_4 (row 2) are placed at the same x, so both "
                   "tap the shared VDDV rail at x 30.24 um and share one ladder node")
def test_block_every_flop_has_its_own_vddv_node(region):
    assert len({region.vddv_nodes[flop] for flop in region.flops}) == len(region.flops)


def test_block_vddv_resistance_against_the_hand_value(region):
    hand, ladder_sum = hand_check(region, "vddv")
    assert ladder_sum == pytest.approx(hand, rel=HAND_TOLERANCE)
    assert region.rail_resistance["vddv"] == ladder_sum
    for rail in region.rails:
        if rail.startswith("vss_"):
            assert hand_check(region, rail)[1] == pytest.approx(hand_check(region, rail)[0], rel=HAND_TOLERANCE)


def droops(region, folder, sleep):
    corner = next(corner for corner in load(ROOT / LIMITS) if corner.name.startswith("typ"))
    netlist = region.write(folder / "region.sp")
    nand = EXTRACTED / "ug_nand2_1.spice"
    names = [f"droop_{cell}" for cell in sorted(region.vddv_nodes)]
    body = [f".include {nand.resolve()}",
            "Xregion vdd 0 trickle_sleep main_sleep sw_clk din sw_rst_b q5 wakeup_region",
            "Xiso q5 sw_rst_b dout_b vdd vdd 0 ug_nand2_1",
            "Vdd vdd 0 {vdd}", f"Vtrickle trickle_sleep 0 {sleep}", f"Vmain main_sleep 0 {sleep}",
            "Vclk sw_clk 0 0", "Vdin din 0 0", "Vreset sw_rst_b 0 0",
            ".control", *preset(names), "op"]
    body += [f"let droop_{cell} = v(vdd) - v(xregion.{node})" for cell, node in sorted(region.vddv_nodes.items())]
    body += [*report(names), ".endc"]
    figures = simulate(folder / "run", "* wakeup region at one operating point", netlist, corner, body, names)
    assert len(figures) == len(region.vddv_nodes) == 9
    return figures


def test_block_vddv_holds_up_with_every_header_on(region, tmp_path):
    assert max(abs(value) for value in droops(region, tmp_path, 0).values()) < DROOP_LIMIT


def test_block_vddv_falls_with_every_header_off(region, tmp_path):
    assert min(droops(region, tmp_path, "{vdd}").values()) > DROOP_LIMIT
