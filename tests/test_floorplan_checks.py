import copy
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import pytest

from pgctl import checks, floorplan
from pgctl.diffusion import DiffusionError, cell_diffusion, load
from ughvsync.draw import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "floorplan"
FACTS_SCRIPT = ROOT / "block" / "pgctl" / "facts.py"
PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "ihp-sg13g2"
TECH_LEF = PDK / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
BLOCK_NETLIST = ROOT / "block" / "pgctl" / "pgctl.v"

# the rows, region, group, masters, instances, ports and Metal2 pin shapes of mini_facts.json are what
# facts.py writes for the database that mini.tcl builds (test_openroad_facts_match_the_hand_written_ones
# compares them); its nets hold a reduced set of the grid's straps and via stacks
MINI = json.loads((CASES / "mini_facts.json").read_text())
DIFFUSION = json.loads((CASES / "mini_diffusion.json").read_text())
NETLIST = (CASES / "mini.v").read_text()
LOG = (CASES / "pdn_ok.txt").read_text()


def facts():
    return copy.deepcopy(MINI)


# the kit's LU.a and LU.b, as the template gives them
LIMITS = {"LU.a": 20.0, "LU.b": 20.0}


def run(changed=None, netlist=NETLIST, log=LOG, diffusion=DIFFUSION):
    failures, _ = checks.run(facts() if changed is None else changed, netlist, log, diffusion, LIMITS)
    return failures


def inst(data, name):
    return next(item for item in data["instances"] if item["name"] == name)


def vdd(data):
    return data["nets"]["VDD"]


def rename(data, old, new):
    inst(data, old)["name"] = new
    for shape in data["pin_shapes"]:
        if shape["instance"] == old:
            shape["instance"] = new
    for group in data["groups"]:
        group["instances"] = [new if name == old else name for name in group["instances"]]


def shift(box, dx, dy):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def stacks(data, box):
    """The pillar via stacks whose Metal2 and Metal3 lie inside box."""
    return [via for via in vdd(data)["vias"] if via["name"].startswith("pillar")
            and all(checks.contains(box, part["box"]) for part in via["boxes"] if part["layer"] in ("Metal2", "Metal3"))]


def move(data, name, x, row):
    """Place an instance at x in row 0..3 (rows alternate R0 and MX), taking its pillar and stack along."""
    item = inst(data, name)
    width = data["masters"][item["master"]]["width"]
    old = item["box"]
    dx, dy = x - old[0], 4200*row - old[1]
    item["orient"] = "R0" if row % 2 == 0 else "MX"
    item["origin"] = [x, 4200*row + (0 if row % 2 == 0 else 4200)]
    item["box"] = [x, 4200*row, x + width, 4200*row + 4200]
    for shape in data["pin_shapes"]:
        if shape["instance"] == name:
            shape["box"] = shift(shape["box"], dx, dy)
    for via in stacks(data, old):
        for box in via["boxes"]:
            box["box"] = shift(box["box"], dx, dy)


def drop(data, name):
    """Take an instance out of the facts with its pillar shapes and stack."""
    item = inst(data, name)
    doomed = stacks(data, item["box"])
    data["instances"].remove(item)
    data["pin_shapes"] = [shape for shape in data["pin_shapes"] if shape["instance"] != name]
    for group in data["groups"]:
        group["instances"] = [other for other in group["instances"] if other != name]
    vdd(data)["vias"] = [via for via in vdd(data)["vias"] if via not in doomed]


def rewire(netlist, name, sleep, sleepout):
    """The netlist with header name between the nets sleep and sleepout."""
    found = re.search(rf"{name} \(\.SLEEP\(\w+\), \.SLEEPOUT\(\w+\)\)", netlist)
    return netlist.replace(found.group(0), f"{name} (.SLEEP({sleep}), .SLEEPOUT({sleepout}))")


def add_header(netlist, master, name, sleep, sleepout):
    return netlist.replace("endmodule", f"  {master} {name} (.SLEEP({sleep}), .SLEEPOUT({sleepout}));\nendmodule")


# the mini block as it stands
def test_mini_block_passes():
    assert run() == []


def test_counts_of_the_mini_block():
    _, design = checks.run(facts(), NETLIST, LOG, DIFFUSION, LIMITS)
    assert checks.counts(design) == {"instances": 25, "headers": 4, "chains": {"trickle": 2, "main": 2},
                                     "clamp": ["sw_reg_1/Q"], "taps": 8, "fills": 0, "rails": 1, "pillars": 12,
                                     "rows": 4}


def test_block_netlist_has_both_chains():
    netlist = checks.parse_netlist(BLOCK_NETLIST.read_text())
    orders, nets, problems = checks.walk_chains(netlist["instances"], "the netlist")
    assert problems == []
    assert orders == {"trickle": ["u_hdr_t0"], "main": ["u_hdr_m0", "u_hdr_m1"]}
    assert nets == {"trickle": ["sleep", "trickle_off"], "main": ["main_sleep", "main_0", "main_off"]}


def lef_masters(names):
    """Pin directions and uses of the masters from their LEFs in views/lef."""
    masters = {}
    for name in names:
        text = (ROOT / "views" / "lef" / f"{name}.lef").read_text()
        found = re.findall(r"PIN (\w+)\s+DIRECTION (\w+) ;\s+USE (\w+) ;", text)
        masters[name] = {"pins": {pin: {"direction": direction, "use": use} for pin, direction, use in found}}
    return masters


def test_block_netlist_leaves_the_region_only_through_the_clamp():
    netlist = checks.parse_netlist(BLOCK_NETLIST.read_text())
    instances = netlist["instances"]
    masters = lef_masters({item["master"] for item in instances.values()})
    assert all(pin in masters[item["master"]]["pins"] for item in instances.values() for pin in item["pins"])
    outputs = [(name, name) for name, direction in netlist["ports"].items() if direction != "INPUT"]
    assert checks.crossings(instances, masters, outputs) == {"sw_q_5": (["sw_reg_5/Q"], ["u_iso/A"])}

    pins = checks.net_pins(instances, masters)
    assert sorted(f"{name}/{pin}" for name, pin, direction, _ in pins["SLEEP_ACK"] if direction == "INPUT") == \
        ["u_awake/A"]
    assert sorted(f"{name}/{pin}" for name, pin, direction, _ in pins["AWAKE"] if direction == "INPUT") == \
        ["u_swrst_0/D"]
    assert instances["u_iso"]["pins"]["B"] == instances["sw_reg_5"]["pins"]["RESET_B"] == "sw_rst_b"


def test_block_netlist_feeds_the_region_clear():
    netlist = checks.parse_netlist(BLOCK_NETLIST.read_text())
    instances = netlist["instances"]
    masters = lef_masters({item["master"] for item in instances.values()})
    pins = checks.net_pins(instances, masters)

    def loads(net):
        return sorted(f"{name}/{pin}" for name, pin, direction, _ in pins[net] if direction == "INPUT")

    clear = instances[checks.CLEAR]["pins"]
    assert all(instances[name]["master"] == master for name, master in checks.CLEAR_CELLS)
    assert loads(instances["u_reqsync"]["pins"]["Q"]) == ["u_hdr_t0/SLEEP", *checks.START_LOADS["trickle"]]
    assert loads(clear["Y"]) == sorted(checks.CLEAR_LOADS)
    assert clear["B"] == instances[checks.RESET_INV]["pins"]["Y"]


# 1: order and count of each chain
SWAPPED_TRICKLE = [("u_hdr_t1", "sleep", "trickle_0"), ("u_hdr_t0", "trickle_0", "trickle_off")]
SWAPPED_MAIN = [("u_hdr_m1", "main_sleep", "main_0"), ("u_hdr_m0", "main_0", "main_off")]


@pytest.mark.parametrize("links, message", [
    (SWAPPED_TRICKLE, "chain: header 1 of the trickle chain is u_hdr_t1 in the database and u_hdr_t0 in the netlist "
                      "(database u_hdr_t1, u_hdr_t0; netlist u_hdr_t0, u_hdr_t1)"),
    (SWAPPED_MAIN, "chain: header 1 of the main chain is u_hdr_m1 in the database and u_hdr_m0 in the netlist "
                   "(database u_hdr_m1, u_hdr_m0; netlist u_hdr_m0, u_hdr_m1)"),
])
def test_chain_with_two_headers_swapped_in_the_database_fails(links, message):
    data = facts()
    for name, sleep, sleepout in links:
        inst(data, name)["pins"].update(SLEEP=sleep, SLEEPOUT=sleepout)
    assert run(data) == [message]


@pytest.mark.parametrize("links, message", [
    (SWAPPED_TRICKLE, "chain: header 1 of the trickle chain is u_hdr_t0 in the database and u_hdr_t1 in the netlist "
                      "(database u_hdr_t0, u_hdr_t1; netlist u_hdr_t1, u_hdr_t0)"),
    (SWAPPED_MAIN, "chain: header 1 of the main chain is u_hdr_m0 in the database and u_hdr_m1 in the netlist "
                   "(database u_hdr_m0, u_hdr_m1; netlist u_hdr_m1, u_hdr_m0)"),
])
def test_chain_with_two_headers_swapped_in_the_netlist_fails(links, message):
    netlist = NETLIST
    for name, sleep, sleepout in links:
        netlist = rewire(netlist, name, sleep, sleepout)
    assert run(netlist=netlist) == [message]


def test_first_differing_header_is_named_from_either_side():
    data = facts()
    rename(data, "u_hdr_m0", "u_hdr_m9")
    assert run(data, netlist=NETLIST.replace("u_hdr_t1", "u_hdr_t9")) == [
        "chain: header 2 of the trickle chain is u_hdr_t1 in the database and u_hdr_t9 in the netlist "
        "(database u_hdr_t0, u_hdr_t1; netlist u_hdr_t0, u_hdr_t9)",
        "chain: header 1 of the main chain is u_hdr_m9 in the database and u_hdr_m0 in the netlist "
        "(database u_hdr_m9, u_hdr_m1; netlist u_hdr_m0, u_hdr_m1)"]


@pytest.mark.parametrize("last, master, name, message", [
    ("u_hdr_t1", "ug_hdr_x4", "u_hdr_t2", "chain: 2 trickle headers in the database (u_hdr_t0, u_hdr_t1), 3 in the "
                                          "netlist (u_hdr_t0, u_hdr_t1, u_hdr_t2)"),
    ("u_hdr_m1", "ug_hdr_x16", "u_hdr_m2", "chain: 2 main headers in the database (u_hdr_m0, u_hdr_m1), 3 in the "
                                           "netlist (u_hdr_m0, u_hdr_m1, u_hdr_m2)"),
])
def test_netlist_with_a_header_more_on_a_chain_fails(last, master, name, message):
    sleep, end = re.search(rf"{last} \(\.SLEEP\((\w+)\), \.SLEEPOUT\((\w+)\)\)", NETLIST).groups()
    netlist = add_header(rewire(NETLIST, last, sleep, "extra"), master, name, "extra", end)
    assert run(netlist=netlist) == [message]


@pytest.mark.parametrize("gone, kept, pins, message", [
    ("u_hdr_t1", "u_hdr_t0", {"SLEEPOUT": "trickle_off"},
     "chain: 1 trickle headers in the database (u_hdr_t0), 2 in the netlist (u_hdr_t0, u_hdr_t1)"),
    ("u_hdr_m0", "u_hdr_m1", {"SLEEP": "main_sleep"},
     "chain: 1 main headers in the database (u_hdr_m1), 2 in the netlist (u_hdr_m0, u_hdr_m1)"),
])
def test_database_with_a_header_less_on_a_chain_fails(gone, kept, pins, message):
    data = facts()
    drop(data, gone)
    inst(data, kept)["pins"].update(pins)
    assert run(data) == [message]


def test_netlist_without_a_header_on_a_chain_fails():
    netlist = re.sub(r"  ug_hdr_x4 u_hdr_t\d [^\n]*\n", "", NETLIST).replace(".Q(sleep)", ".Q(trickle_off)")
    assert run(netlist=netlist) == ["chain: the netlist has no header on the trickle chain"]


# 1: masters of each chain
TRICKLE_IN_MAIN = [("u_hdr_m0", "sleep", "trickle_0"), ("u_hdr_m1", "trickle_0", "trickle_off"),
                   ("u_hdr_t0", "main_sleep", "main_0"), ("u_hdr_t1", "main_0", "main_off")]


@pytest.mark.parametrize("where", ["database", "netlist"])
def test_chains_swapped_fail(where):
    data, netlist = facts(), NETLIST
    for name, sleep, sleepout in TRICKLE_IN_MAIN:
        if where == "database":
            inst(data, name)["pins"].update(SLEEP=sleep, SLEEPOUT=sleepout)
        else:
            netlist = rewire(netlist, name, sleep, sleepout)
    assert run(data, netlist) == [
        f"chain: in the {where} header u_hdr_m0 of the trickle chain is a ug_hdr_x16, not a ug_hdr_x4",
        f"chain: in the {where} header u_hdr_m1 of the trickle chain is a ug_hdr_x16, not a ug_hdr_x4",
        f"chain: in the {where} header u_hdr_t0 of the main chain is a ug_hdr_x4, not a ug_hdr_x16",
        f"chain: in the {where} header u_hdr_t1 of the main chain is a ug_hdr_x4, not a ug_hdr_x16"]


@pytest.mark.parametrize("old, new, message", [
    ("ug_hdr_x16 u_hdr_m1", "ug_hdr_x4 u_hdr_m1",
     "chain: in the netlist header u_hdr_m1 of the main chain is a ug_hdr_x4, not a ug_hdr_x16"),
    ("ug_hdr_x4 u_hdr_t0", "ug_hdr_x16 u_hdr_t0",
     "chain: in the netlist header u_hdr_t0 of the trickle chain is a ug_hdr_x16, not a ug_hdr_x4"),
])
def test_header_of_the_other_master_in_the_netlist_fails(old, new, message):
    assert run(netlist=NETLIST.replace(old, new)) == [message]


def test_trickle_header_moved_into_the_main_chain_in_the_database_fails():
    data = facts()
    inst(data, "u_hdr_t0")["pins"]["SLEEPOUT"] = "trickle_off"
    inst(data, "u_hdr_t1")["pins"].update(SLEEP="main_0", SLEEPOUT="main_1")
    inst(data, "u_hdr_m1")["pins"]["SLEEP"] = "main_1"
    assert run(data) == ["chain: in the database header u_hdr_t1 of the main chain is a ug_hdr_x4, not a ug_hdr_x16",
                         "chain: 1 trickle headers in the database (u_hdr_t0), 2 in the netlist (u_hdr_t0, u_hdr_t1)"]


# 1: where each chain starts and ends
def test_header_off_the_chains_in_the_database_fails():
    data = facts()
    inst(data, "u_hdr_t0")["pins"]["SLEEPOUT"] = "trickle_off"
    inst(data, "u_hdr_t1")["pins"].update(SLEEP="stray", SLEEPOUT="stray_out")
    assert run(data) == ["chain: in the database header u_hdr_t1 is on neither chain",
                         "chain: 1 trickle headers in the database (u_hdr_t0), 2 in the netlist (u_hdr_t0, u_hdr_t1)"]


def test_header_off_the_chains_in_the_netlist_fails():
    netlist = add_header(NETLIST, "ug_hdr_x16", "u_hdr_m2", "stray", "stray_out")
    assert run(netlist=netlist) == ["chain: in the netlist header u_hdr_m2 is on neither chain"]


@pytest.mark.parametrize("name, chain, end", [("u_mainsync", "trickle", "trickle_off"), ("u_acksync", "main", "main_off")])
def test_chain_that_misses_its_end_fails(name, chain, end):
    data = facts()
    inst(data, name)["pins"]["D"] = "SLEEP_REQ"
    driver = {"trickle_off": "u_hdr_t1", "main_off": "u_hdr_m1"}[end]
    assert run(data) == [f"chain: in the database the {chain} chain ends on net {end}, and {name} D is on SLEEP_REQ",
                         f"link: {chain} chain link {end} has 1 drivers ({driver}/SLEEPOUT) and 0 loads (none), "
                         f"not one of each"]


@pytest.mark.parametrize("name", ["u_reqsync", "u_mainsync", "u_acksync"])
def test_chain_without_a_synchroniser_fails(name):
    data = facts()
    rename(data, name, "u_other")
    assert run(data) == [f"chain: the database has no instance {name}"]


def test_chain_from_an_unconnected_synchroniser_fails():
    data = facts()
    inst(data, "u_mainsync")["pins"]["Q"] = None
    assert run(data) == ["chain: the database leaves u_mainsync Q unconnected"]


def test_main_synchroniser_bypassed_in_the_netlist_fails():
    netlist = re.sub(r"  ug_sync2rbp_1 u_mainsync [^\n]*\n", "", NETLIST)
    netlist = rewire(netlist, "u_hdr_m0", "trickle_off", "main_0")
    assert "u_mainsync" not in netlist
    assert run(netlist=netlist) == ["chain: the netlist has no instance u_mainsync"]


def test_main_synchroniser_bypassed_in_the_database_fails():
    data = facts()
    drop(data, "u_mainsync")
    inst(data, "u_hdr_m0")["pins"]["SLEEP"] = "trickle_off"
    assert run(data) == ["chain: the database has no instance u_mainsync"]


def test_main_chain_taken_off_a_kept_main_synchroniser_fails():
    # u_mainsync stays, but the main chain hangs on trickle_off
    data = facts()
    inst(data, "u_hdr_m0")["pins"]["SLEEP"] = "trickle_off"
    netlist = rewire(NETLIST, "u_hdr_m0", "trickle_off", "main_0")
    chain = ["header u_hdr_m0 of the trickle chain is a ug_hdr_x16, not a ug_hdr_x4",
             "header u_hdr_m1 of the trickle chain is a ug_hdr_x16, not a ug_hdr_x4",
             "the trickle chain ends on net main_off, and u_mainsync D is on trickle_off",
             "the main chain ends on net main_sleep, and u_acksync D is on main_off"]
    assert run(netlist=netlist) == [f"chain: in the netlist {line}" for line in chain]
    assert run(data) == [f"chain: in the database {line}" for line in chain] + [
        "link: trickle chain link trickle_off has 1 drivers (u_hdr_t1/SLEEPOUT) and 2 loads (u_hdr_m0/SLEEP, "
        "u_mainsync/D), not one of each",
        "link: main chain link main_sleep has 1 drivers (u_mainsync/Q) and 0 loads (none), not one of each"]


def test_chain_that_forks_fails():
    data = facts()
    inst(data, "u_hdr_m1")["pins"]["SLEEP"] = "main_sleep"
    assert run(data) == ["chain: in the database net main_sleep drives SLEEP of u_hdr_m0, u_hdr_m1",
                         "link: main chain link main_sleep has 1 drivers (u_mainsync/Q) and 2 loads "
                         "(u_hdr_m0/SLEEP, u_hdr_m1/SLEEP), not one of each"]


def test_chain_that_loops_fails():
    data = facts()
    inst(data, "u_hdr_t1")["pins"]["SLEEPOUT"] = "trickle_0"
    assert run(data) == ["chain: in the database the trickle chain loops back to u_hdr_t1",
                         "link: trickle chain link trickle_0 has 2 drivers (u_hdr_t0/SLEEPOUT, u_hdr_t1/SLEEPOUT) "
                         "and 1 loads (u_hdr_t1/SLEEP), not one of each"]


def test_header_on_both_chains_fails():
    data = facts()
    inst(data, "u_mainsync")["pins"]["Q"] = "trickle_0"
    assert run(data) == ["chain: in the database header u_hdr_t1 is on both the trickle and the main chain",
                         "chain: in the database header u_hdr_m0 is on neither chain",
                         "chain: in the database header u_hdr_m1 is on neither chain",
                         "link: trickle chain link trickle_0 has 2 drivers (u_hdr_t0/SLEEPOUT, u_mainsync/Q) and "
                         "1 loads (u_hdr_t1/SLEEP), not one of each"]


def test_chain_with_an_unconnected_sleepout_fails():
    data = facts()
    inst(data, "u_hdr_m0")["pins"]["SLEEPOUT"] = None
    assert run(data) == ["chain: in the database SLEEPOUT of u_hdr_m0 is unconnected",
                         "chain: in the database header u_hdr_m1 is on neither chain"]


# 2: one driver and one load on every link, from each chain's start net to its end net, and u_swclr A
# on the trickle start net as well
START = ("link: trickle chain link sleep has {} drivers ({}) and loads {}, not one driver and the loads "
         "{} and u_swclr/A")


@pytest.mark.parametrize("name, pin, net, message", [
    ("sw_reg_0", "D", "sleep", START.format(1, "u_reqsync/Q", "sw_reg_0/D, u_hdr_t0/SLEEP, u_swclr/A",
                                            "u_hdr_t0/SLEEP")),
    ("sw_reg_0", "D", "trickle_0", "link: trickle chain link trickle_0 has 1 drivers (u_hdr_t0/SLEEPOUT) and 2 loads "
                                   "(sw_reg_0/D, u_hdr_t1/SLEEP), not one of each"),
    ("u_swrst_0", "Q", "trickle_0", "link: trickle chain link trickle_0 has 2 drivers (u_hdr_t0/SLEEPOUT, "
                                    "u_swrst_0/Q) and 1 loads (u_hdr_t1/SLEEP), not one of each"),
    ("sw_reg_1", "D", "trickle_off", "link: trickle chain link trickle_off has 1 drivers (u_hdr_t1/SLEEPOUT) and "
                                     "2 loads (sw_reg_1/D, u_mainsync/D), not one of each"),
    ("u_swrst_0", "Q", "main_sleep", "link: main chain link main_sleep has 2 drivers (u_mainsync/Q, u_swrst_0/Q) "
                                     "and 1 loads (u_hdr_m0/SLEEP), not one of each"),
    ("sw_reg_1", "D", "main_sleep", "link: main chain link main_sleep has 1 drivers (u_mainsync/Q) and 2 loads "
                                    "(sw_reg_1/D, u_hdr_m0/SLEEP), not one of each"),
    ("sw_reg_0", "D", "main_0", "link: main chain link main_0 has 1 drivers (u_hdr_m0/SLEEPOUT) and 2 loads "
                                "(sw_reg_0/D, u_hdr_m1/SLEEP), not one of each"),
    ("sw_reg_0", "D", "main_off", "link: main chain link main_off has 1 drivers (u_hdr_m1/SLEEPOUT) and 2 loads "
                                  "(sw_reg_0/D, u_acksync/D), not one of each"),
    ("u_swrst_0", "Q", "main_off", "link: main chain link main_off has 2 drivers (u_hdr_m1/SLEEPOUT, u_swrst_0/Q) "
                                   "and 1 loads (u_acksync/D), not one of each"),
])
def test_link_with_a_second_terminal_fails(name, pin, net, message):
    data = facts()
    inst(data, name)["pins"][pin] = net
    assert run(data) == [message]


@pytest.mark.parametrize("port, message", [
    ({"name": "SLEEP_FORCE", "direction": "INPUT", "net": "sleep"},
     START.format(2, "u_reqsync/Q, port SLEEP_FORCE", "u_hdr_t0/SLEEP, u_swclr/A", "u_hdr_t0/SLEEP")),
    ({"name": "SLEEP_OUT", "direction": "OUTPUT", "net": "sleep"},
     START.format(1, "u_reqsync/Q", "u_hdr_t0/SLEEP, u_swclr/A, port SLEEP_OUT", "u_hdr_t0/SLEEP")),
    ({"name": "MAIN_OFF", "direction": "OUTPUT", "net": "main_off"},
     "link: main chain link main_off has 1 drivers (u_hdr_m1/SLEEPOUT) and 2 loads (u_acksync/D, port MAIN_OFF), "
     "not one of each"),
])
def test_link_on_a_port_fails(port, message):
    data = facts()
    data["ports"].append(port)
    assert run(data) == [message]


@pytest.mark.parametrize("changes, loads, others", [
    ([("u_swclr", "A", "SLEEP_REQ")], "u_hdr_t0/SLEEP", []),
    ([("u_swclr", "A", None)], "u_hdr_t0/SLEEP", []),
    ([("u_swrst_1", "D", "sleep")], "u_hdr_t0/SLEEP, u_swclr/A, u_swrst_1/D", []),
    ([("u_swclr", "A", "SLEEP_REQ"), ("sw_reg_0", "D", "sleep")], "sw_reg_0/D, u_hdr_t0/SLEEP", []),
    ([("u_swclr", "A", "SLEEP_REQ"), ("u_swclr", "B", "sleep")], "u_hdr_t0/SLEEP, u_swclr/B",
     ["clear: u_swclr B is on sleep, and u_rstinv Y is on rst"]),
])
def test_trickle_start_net_without_exactly_the_header_and_the_region_clear_fails(changes, loads, others):
    data = facts()
    for name, pin, net in changes:
        inst(data, name)["pins"][pin] = net
    assert run(data) == [START.format(1, "u_reqsync/Q", loads, "u_hdr_t0/SLEEP")] + others


def test_trickle_start_net_names_the_header_it_reaches():
    # with the headers swapped the link holds, and the chain check names the order
    data = facts()
    for name, sleep, sleepout in SWAPPED_TRICKLE:
        inst(data, name)["pins"].update(SLEEP=sleep, SLEEPOUT=sleepout)
    inst(data, "u_swclr")["pins"]["A"] = "SLEEP_REQ"
    assert run(data) == [
        "chain: header 1 of the trickle chain is u_hdr_t1 in the database and u_hdr_t0 in the netlist "
        "(database u_hdr_t1, u_hdr_t0; netlist u_hdr_t0, u_hdr_t1)",
        START.format(1, "u_reqsync/Q", "u_hdr_t1/SLEEP", "u_hdr_t1/SLEEP")]


def test_trickle_start_net_that_forks_fails():
    data = facts()
    inst(data, "u_hdr_t1")["pins"]["SLEEP"] = "sleep"
    assert run(data) == ["chain: in the database net sleep drives SLEEP of u_hdr_t0, u_hdr_t1",
                         START.format(1, "u_reqsync/Q", "u_hdr_t0/SLEEP, u_hdr_t1/SLEEP, u_swclr/A",
                                      "one header SLEEP")]


def test_trickle_chain_without_a_header_wants_its_end_and_the_region_clear():
    data = facts()
    for name in ("u_hdr_t0", "u_hdr_t1"):
        drop(data, name)
    inst(data, "u_mainsync")["pins"]["D"] = "sleep"
    netlist = re.sub(r"  ug_hdr_x4 u_hdr_t\d [^\n]*\n", "", NETLIST).replace(".D(trickle_off)", ".D(sleep)")
    assert run(data, netlist) == ["chain: the netlist has no header on the trickle chain"]

    inst(data, "u_swclr")["pins"]["A"] = "SLEEP_REQ"
    assert run(data, netlist) == ["chain: the netlist has no header on the trickle chain",
                                  START.format(1, "u_reqsync/Q", "u_mainsync/D", "u_mainsync/D")]


# 2: acknowledge and awake nets, each with one driver and one load besides the block output
ACK = "link: acknowledge net SLEEP_ACK has {} drivers ({}) and loads {}, not one driver and the load u_awake/A"
AWAKE = "link: awake net AWAKE has {} drivers ({}) and loads {}, not one driver and the load u_swrst_0/D"


@pytest.mark.parametrize("name, pin, net, message", [
    ("u_awake", "A", "RESET_B", ACK.format(1, "u_acksync/Q", "none")),
    ("sw_reg_1", "D", "SLEEP_ACK", ACK.format(1, "u_acksync/Q", "sw_reg_1/D, u_awake/A")),
    ("u_swrst_0", "D", "RESET_B", AWAKE.format(1, "u_awake/Y", "none")),
    ("sw_reg_1", "D", "AWAKE", AWAKE.format(1, "u_awake/Y", "sw_reg_1/D, u_swrst_0/D")),
    ("u_swrst_0", "Q", "AWAKE", AWAKE.format(2, "u_awake/Y, u_swrst_0/Q", "u_swrst_0/D")),
    ("u_awake", "Y", None, "link: u_awake Y is unconnected"),
])
def test_handshake_net_with_a_load_more_or_less_fails(name, pin, net, message):
    data = facts()
    inst(data, name)["pins"][pin] = net
    assert run(data) == [message]


def test_region_reset_taken_from_the_acknowledge_net_fails():
    data = facts()
    inst(data, "u_swrst_0")["pins"]["D"] = "SLEEP_ACK"
    assert run(data) == [ACK.format(1, "u_acksync/Q", "u_awake/A, u_swrst_0/D"),
                         AWAKE.format(1, "u_awake/Y", "none")]


def test_second_acknowledge_driver_inside_the_region_fails():
    data = facts()
    inst(data, "sw_reg_0")["pins"]["Q_N"] = "SLEEP_ACK"
    assert run(data) == [ACK.format(2, "sw_reg_0/Q_N, u_acksync/Q", "u_awake/A"),
                         "crossing: net SLEEP_ACK driven by sw_reg_0/Q_N inside region SW has loads outside it "
                         "(u_awake/A, port SLEEP_ACK)"]


def test_database_without_the_awake_inverter_fails():
    data = facts()
    drop(data, "u_awake")
    assert run(data) == [ACK.format(1, "u_acksync/Q", "none"), "link: the database has no instance u_awake"]


# region clear, always-on, from the trickle start net and the controller reset to both region reset flops
@pytest.mark.parametrize("name, others", [
    ("u_swclr", [START.format(1, "u_reqsync/Q", "u_hdr_t0/SLEEP", "u_hdr_t0/SLEEP")]),
    ("u_rstinv", []),
])
def test_database_without_a_clear_cell_fails(name, others):
    data = facts()
    drop(data, name)
    assert run(data) == others + [f"clear: the database has no instance {name}"]


@pytest.mark.parametrize("name, master", [("u_swclr", "ug_nand2_1"), ("u_rstinv", "ug_tiehi")])
def test_clear_cell_of_another_master_fails(name, master):
    data = facts()
    wanted = inst(data, name)["master"]
    inst(data, name)["master"] = master
    assert run(data) == [f"clear: {name} is a {master}, not a {wanted}"]


@pytest.mark.parametrize("name, pin, net, messages", [
    ("u_swrst_0", "RESET_B", "RESET_B", ["clear: u_swrst_0 RESET_B is on RESET_B, not on swclr_b from u_swclr Y"]),
    ("u_swrst_1", "RESET_B", "RESET_B", ["clear: u_swrst_1 RESET_B is on RESET_B, not on swclr_b from u_swclr Y"]),
    ("u_swrst_1", "RESET_B", None, ["clear: u_swrst_1 RESET_B is on no net, not on swclr_b from u_swclr Y"]),
    ("u_swclr", "Y", "swclr", ["clear: u_swrst_0 RESET_B is on swclr_b, not on swclr from u_swclr Y",
                               "clear: u_swrst_1 RESET_B is on swclr_b, not on swclr from u_swclr Y"]),
    ("u_swclr", "Y", None, ["clear: u_swclr Y is unconnected"]),
    ("u_reqsync", "RESET_B", "swclr_b", ["clear: net swclr_b of u_swclr Y also drives u_reqsync/RESET_B"]),
    ("sw_reg_0", "RESET_B", "swclr_b", ["clear: net swclr_b of u_swclr Y also drives sw_reg_0/RESET_B"]),
    ("u_swrst_1", "Q_N", "swclr_b", ["clear: net swclr_b of u_swclr Y has a second driver u_swrst_1/Q_N"]),
    ("u_swclr", "B", "RESET_B", ["clear: u_swclr B is on RESET_B, and u_rstinv Y is on rst"]),
    ("u_rstinv", "Y", None, ["clear: u_swclr B is on rst, and u_rstinv Y is on no net"]),
])
def test_region_clear_wired_off_its_inputs_or_resets_fails(name, pin, net, messages):
    data = facts()
    inst(data, name)["pins"][pin] = net
    assert run(data) == messages


def test_region_clear_on_a_block_output_fails():
    data = facts()
    data["ports"].append({"name": "SWCLR_B", "direction": "OUTPUT", "net": "swclr_b"})
    assert run(data) == ["clear: net swclr_b of u_swclr Y also drives port SWCLR_B"]


@pytest.mark.parametrize("name, others", [
    ("u_swrst_0", [AWAKE.format(1, "u_awake/Y", "none")]),
    ("u_swrst_1", []),
])
def test_database_without_a_region_reset_flop_fails(name, others):
    data = facts()
    drop(data, name)
    assert run(data) == others + [f"clear: the database has no instance {name}"]


# the latch-up lines are those of row 2 from x 39.36 um, as for the clamp cells
@pytest.mark.parametrize("name, corner, reach", [("u_swclr", "41.425", "34.075"), ("u_rstinv", "40.595", "33.245")])
def test_clear_cell_inside_the_region_fails(name, corner, reach):
    data = facts()
    move(data, name, 39360, 2)
    inst(data, name)["pins"]["VDD"] = "VDDV"
    data["groups"][0]["instances"].append(name)
    assert run(data) == [f"membership: {name} is inside region SW but is neither sw_*, a header nor a fill",
                         f"membership: {name} is in the group of region SW",
                         f"latch-up: {name} N+Activ at ({corner}, 9.880) um is "
                         f"{reach} um from the nearest substrate tie in ROW_2 (LU.b allows 20 um)"]


@pytest.mark.parametrize("name", ["u_swclr", "u_rstinv"])
def test_clear_cell_in_the_group_of_the_region_fails(name):
    data = facts()
    data["groups"][0]["instances"].append(name)
    assert run(data) == [f"membership: {name} is in the group of region SW"]


# DOUT clamp, always-on and fed by the last region flop
@pytest.mark.parametrize("name", ["u_iso", "u_dout"])
def test_database_without_a_clamp_cell_fails(name):
    data = facts()
    drop(data, name)
    assert run(data) == [f"clamp: the database has no instance {name}"]


# row 2 from x 39.36 um has no substrate tie within LU.b, which the expected lines include
@pytest.mark.parametrize("name, corner, reach", [("u_iso", "41.425", "34.075"), ("u_dout", "40.595", "33.245")])
def test_clamp_cell_inside_the_region_fails(name, corner, reach):
    data = facts()
    move(data, name, 39360, 2)
    inst(data, name)["pins"]["VDD"] = "VDDV"
    data["groups"][0]["instances"].append(name)
    failures = run(data)
    assert failures == [f"clamp: {name} is inside region SW, not always-on",
                        f"membership: {name} is inside region SW but is neither sw_*, a header nor a fill",
                        f"membership: {name} is in the group of region SW",
                        f"latch-up: {name} N+Activ at ({corner}, 9.880) um is "
                        f"{reach} um from the nearest substrate tie in ROW_2 (LU.b allows 20 um)"]


@pytest.mark.parametrize("name", ["u_iso", "u_dout"])
def test_clamp_cell_in_the_group_of_the_region_fails(name):
    data = facts()
    data["groups"][0]["instances"].append(name)
    assert run(data) == [f"clamp: {name} is in the group of region SW, not always-on",
                         f"membership: {name} is in the group of region SW"]


@pytest.mark.parametrize("net, drivers, others", [
    ("swrst_0_q", "u_swrst_0/Q", []),
    ("DIN", "port DIN", []),
    ("sw_q_n_1", "sw_reg_1/Q_N", []),
    ("main_0", "u_hdr_m0/SLEEPOUT", ["link: main chain link main_0 has 1 drivers (u_hdr_m0/SLEEPOUT) and 2 loads "
                                     "(u_hdr_m1/SLEEP, u_iso/A), not one of each"]),
    ("idle", "nothing", []),
])
def test_clamp_input_not_on_a_region_flop_q_fails(net, drivers, others):
    data = facts()
    inst(data, "u_iso")["pins"]["A"] = net
    assert run(data) == others + [f"clamp: u_iso A is on net {net} driven by {drivers}, not by the Q of one flop "
                                  f"inside region SW"]


def test_clamp_input_with_two_drivers_fails():
    data = facts()
    inst(data, "sw_reg_0")["pins"]["Q_N"] = "sw_q_1"
    assert run(data) == ["clamp: u_iso A is on net sw_q_1 driven by sw_reg_0/Q_N, sw_reg_1/Q, not by the Q of one "
                         "flop inside region SW"]


def test_clamp_input_unconnected_fails():
    data = facts()
    inst(data, "u_iso")["pins"]["A"] = None
    assert run(data) == ["clamp: u_iso A is unconnected"]


@pytest.mark.parametrize("name, pin, net, message", [
    ("u_iso", "B", "RESET_B", "clamp: u_iso B is on RESET_B, and the reset of sw_reg_1 is on sw_rst_b"),
    ("u_iso", "B", None, "clamp: u_iso B is on no net, and the reset of sw_reg_1 is on sw_rst_b"),
    ("sw_reg_1", "RESET_B", "RESET_B", "clamp: u_iso B is on sw_rst_b, and the reset of sw_reg_1 is on RESET_B"),
    ("u_dout", "A", "RESET_B", "clamp: u_dout A is on RESET_B, and u_iso Y is on dout_b"),
    ("u_iso", "Y", None, "clamp: u_dout A is on dout_b, and u_iso Y is on no net"),
    ("u_dout", "Y", "dout", "clamp: u_dout Y is on dout, and port DOUT is on DOUT"),
])
def test_clamp_wired_off_its_reset_or_output_fails(name, pin, net, message):
    data = facts()
    inst(data, name)["pins"][pin] = net
    assert run(data) == [message]


def test_clamp_without_the_dout_port_fails():
    data = facts()
    data["ports"] = [port for port in data["ports"] if port["name"] != "DOUT"]
    assert run(data) == ["clamp: u_dout Y is on DOUT, and port DOUT is on no net"]


def test_clamp_of_another_master_fails():
    data = facts()
    data["masters"]["ug_nor2_1"] = copy.deepcopy(data["masters"]["ug_nand2_1"])
    inst(data, "u_iso")["master"] = "ug_nor2_1"
    diffusion = dict(DIFFUSION, ug_nor2_1=DIFFUSION["ug_nand2_1"])
    assert run(data, diffusion=diffusion) == ["clamp: u_iso is a ug_nor2_1, not a ug_nand2_1"]


# nets out of the region, the clamp input alone allowed
def test_mini_block_leaves_the_region_only_through_the_clamp():
    design = checks.Design(facts())
    assert checks.crossings(design.instances, design.masters, design.outputs()) == {
        "sw_q_1": (["sw_reg_1/Q"], ["u_iso/A"])}


# a region flop's output on the reset of u_swrst_0 also takes that reset off the region clear
@pytest.mark.parametrize("changes, messages", [
    ([("u_swrst_0", "RESET_B", "sw_q_n_1")],
     ["clear: u_swrst_0 RESET_B is on sw_q_n_1, not on swclr_b from u_swclr Y",
      "crossing: net sw_q_n_1 driven by sw_reg_1/Q_N inside region SW has loads outside it (u_swrst_0/RESET_B)"]),
    ([("sw_reg_1", "Q_N", "DOUT")],
     ["crossing: net DOUT driven by sw_reg_1/Q_N inside region SW has loads outside it (port DOUT)"]),
    ([("u_swrst_0", "RESET_B", "sw_q_1")],
     ["clear: u_swrst_0 RESET_B is on sw_q_1, not on swclr_b from u_swclr Y",
      "crossing: net sw_q_1 driven by sw_reg_1/Q inside region SW has loads outside it besides u_iso/A "
      "(u_swrst_0/RESET_B)"]),
    ([("u_swrst_0", "RESET_B", "sw_q_0"), ("u_reqsync", "RESET_B", "sw_q_0")],
     ["clear: u_swrst_0 RESET_B is on sw_q_0, not on swclr_b from u_swclr Y",
      "crossing: net sw_q_0 driven by sw_reg_0/Q inside region SW has loads outside it (u_reqsync/RESET_B, "
      "u_swrst_0/RESET_B)"]),
    ([("u_swclr", "B", "sw_q_n_0")],
     ["clear: u_swclr B is on sw_q_n_0, and u_rstinv Y is on rst",
      "crossing: net sw_q_n_0 driven by sw_reg_0/Q_N inside region SW has loads outside it (u_swclr/B)"]),
])
def test_second_net_out_of_the_region_fails(changes, messages):
    data = facts()
    for name, pin, net in changes:
        inst(data, name)["pins"][pin] = net
    assert run(data) == messages


@pytest.mark.parametrize("net, message", [
    ("sw_q_0", "crossing: net sw_q_0 driven by sw_reg_0/Q inside region SW has loads outside it (port SW_Q)"),
    ("sw_q_1", "crossing: net sw_q_1 driven by sw_reg_1/Q inside region SW has loads outside it besides u_iso/A "
               "(port SW_Q)"),
])
def test_region_net_on_a_block_output_fails(net, message):
    data = facts()
    data["ports"].append({"name": "SW_Q", "direction": "OUTPUT", "net": net})
    assert run(data) == [message]


def test_region_flop_on_a_header_link_fails():
    # the header's own pin is left out, and the flop driving the link beside it is not
    data = facts()
    inst(data, "sw_reg_0")["pins"]["Q_N"] = "main_off"
    assert run(data) == ["link: main chain link main_off has 2 drivers (sw_reg_0/Q_N, u_hdr_m1/SLEEPOUT) and 1 loads "
                         "(u_acksync/D), not one of each",
                         "crossing: net main_off driven by sw_reg_0/Q_N inside region SW has loads outside it "
                         "(u_acksync/D)"]


def test_region_pin_missing_from_its_master_counts_both_ways():
    data = facts()
    inst(data, "sw_reg_0")["pins"]["TE"] = "RESET_B"
    assert run(data) == ["crossing: net RESET_B driven by sw_reg_0/TE inside region SW has loads outside it "
                         "(u_reqsync/RESET_B, u_rstinv/A)"]


# 3: region edges on VSS rails, whole rows
def test_region_one_row_low_fails():
    data = facts()
    data["regions"][0]["boxes"] = [[0, 4200, 67200, 12600]]
    failures = run(data)
    assert any(line.startswith("region: bottom edge of region SW") and "R0 row" in line for line in failures)
    assert any(line.startswith("region: top edge of region SW") and "MX row" in line for line in failures)


@pytest.mark.parametrize("box", [[0, 8401, 67200, 16800], [0, 8400, 67200, 16799]])
def test_region_edge_one_nanometre_off_a_row_edge_fails(box):
    data = facts()
    data["regions"][0]["boxes"] = [box]
    assert any(line.startswith("region: ") and "edge" in line for line in run(data))


def test_region_narrower_than_the_rows_fails():
    data = facts()
    data["regions"][0]["boxes"] = [[0, 8400, 63000, 16800]]
    assert ("region: region SW (x 0.000 to 63.000 um, y 8.400 to 16.800 um) does not span the rows, which run "
            "from x 0.000 to 67.200 um") in run(data)


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_region_against_rows_of_unequal_length_in_both_orders(order):
    data = facts()
    data["rows"][3]["box"][2] = 68160
    data["rows"][2:4] = [data["rows"][index] for index in order]
    failures = run(data)
    assert any("does not span the rows, which run from x 0.000 to 68.160 um" in line for line in failures)


def test_region_on_flipped_rows_fails():
    data = facts()
    data["rows"][2]["orient"] = "MX"
    data["rows"][3]["orient"] = "R0"
    failures = run(data)
    assert any("is not the bottom edge of an R0 row" in line for line in failures)
    assert any("is not the top edge of an MX row" in line for line in failures)


def test_region_edge_without_vss_rail_fails():
    data = facts()
    data["nets"]["VSS"]["wires"] = [wire for wire in data["nets"]["VSS"]["wires"] if wire["box"][1] != 16300]
    assert ("region: top edge of region SW (x 0.000 to 67.200 um, y 8.400 to 16.800 um) is not covered by a VSS "
            "rail") in run(data)


@pytest.mark.parametrize("pieces, passes", [
    ([[0, 16300, 20000, 17300], [20000, 16300, 67200, 17300]], True),
    ([[20000, 16300, 67200, 17300], [0, 16300, 20000, 17300]], True),
    ([[0, 16300, 19999, 17300], [20000, 16300, 67200, 17300]], False),
    ([[20000, 16300, 67200, 17300], [0, 16300, 19999, 17300]], False),
])
def test_vss_rail_in_pieces_along_the_region_edge(pieces, passes):
    data = facts()
    wires = [wire for wire in data["nets"]["VSS"]["wires"] if wire["box"][1] != 16300]
    data["nets"]["VSS"]["wires"] = wires + [{"layer": "Metal1", "box": box, "shape": "FOLLOWPIN"} for box in pieces]
    assert (run(data) == []) == passes


def test_database_without_the_region_fails():
    data = facts()
    data["regions"] = []
    assert "region: the database has no region SW" in run(data)


def test_database_with_a_second_region_fails():
    data = facts()
    data["regions"].append({"name": "OTHER", "type": "INCLUSIVE", "boxes": [[0, 0, 960, 4200]]})
    assert run(data) == ["region: unexpected region OTHER"]


# 4: membership
# the strap is laid over the pillar's new place, 3.58 um into the x4 and 8.26 um into the x16
@pytest.mark.parametrize("name, strap", [("u_hdr_t1", 50140), ("u_hdr_m1", 54820)])
def test_header_in_an_always_on_row_fails(name, strap):
    data = facts()
    move(data, name, 46560, 1)
    vdd(data)["wires"].append({"layer": "Metal4", "box": [strap, 0, strap + 960, 16800], "shape": "STRIPE"})
    assert run(data) == [f"membership: header {name} is outside region SW",
                         f"rail pin: {name} puts its VDDV rail pin on an always-on row"]


@pytest.mark.parametrize("first, second", [("u_hdr_t0", "u_hdr_t1"), ("u_hdr_m0", "u_hdr_m1")])
def test_headers_in_the_other_switched_row_pass(first, second):
    data = facts()
    places = [(inst(data, name)["box"][0], inst(data, name)["box"][1] // 4200) for name in (first, second)]

    # the first is moved out of the way, so that the second does not take its stack along
    move(data, first, 100000, 2)
    move(data, second, *places[0])
    move(data, first, *places[1])
    assert (inst(data, first)["orient"], inst(data, second)["orient"]) == ("MX", "R0")
    assert run(data) == []


def test_switched_instance_outside_the_region_fails():
    data = facts()
    rename(data, "tap_r0_1", "sw_tap_r0_1")
    failures = run(data)
    assert "membership: switched instance sw_tap_r0_1 is outside region SW" in failures
    assert "membership: sw_tap_r0_1 is not in the group of region SW" in failures


def test_always_on_instance_inside_the_region_fails():
    data = facts()
    rename(data, "sw_tap_r2_0", "tap_r2_0")
    failures = run(data)
    assert "membership: tap_r2_0 is inside region SW but is neither sw_*, a header nor a fill" in failures
    assert "membership: tap_r2_0 is in the group of region SW" in failures


@pytest.mark.parametrize("name", ["sw_reg_1", "u_hdr_t0", "u_hdr_m1"])
def test_switched_instance_left_out_of_the_group_fails(name):
    data = facts()
    data["groups"][0]["instances"].remove(name)
    assert run(data) == [f"membership: {name} is not in the group of region SW"]


def test_instance_across_the_region_edge_fails():
    data = facts()
    data["regions"][0]["boxes"] = [[0, 8400, 67200, 14700]]
    assert "membership: switched instance sw_reg_1 is across the edge of region SW" in run(data)


# fills, judged by the row they stand in
FILL = {"type": "CORE_SPACER", "width": 480, "height": 4200, "pins": {
    "VDD": {"direction": "INOUT", "use": "POWER"}, "VNW": {"direction": "INOUT", "use": "POWER"},
    "VSS": {"direction": "INOUT", "use": "GROUND"}}}
NO_DIFFUSION = {"dbu": 1000, "p_diffusion": [], "nwell_tie": [], "n_diffusion": [], "substrate_tie": []}
FILL_DIFFUSION = dict(DIFFUSION, ug_fill_1=NO_DIFFUSION)


def with_fill(row, net, kind="CORE_SPACER"):
    """The mini block with one ug_fill_1 at x 60 um in row 0, 2 or 3, its VDD pin on net."""
    data = facts()
    data["masters"]["ug_fill_1"] = dict(FILL, type=kind)
    orient = "R0" if row % 2 == 0 else "MX"
    data["instances"].append({"name": "fill_0", "master": "ug_fill_1", "orient": orient, "status": "PLACED",
                              "origin": [60000, 4200*row + (0 if orient == "R0" else 4200)],
                              "box": [60000, 4200*row, 60480, 4200*row + 4200],
                              "pins": {"VDD": net, "VNW": "VDD", "VSS": "VSS"}})
    return data


@pytest.mark.parametrize("row, net, message", [
    (2, "VDDV", None),
    (3, "VDDV", None),
    (2, "VDD", "rail pin: fill_0/VDD of the switched-row cell is on VDD, not VDDV"),
    (3, "VDD", "rail pin: fill_0/VDD of the switched-row cell is on VDD, not VDDV"),
    (0, "VDD", None),
    (0, "VDDV", "rail pin: fill_0/VDD of the always-on cell is on VDDV, not VDD"),
    (0, None, "rail pin: fill_0/VDD of the always-on cell is on no net, not VDD"),
])
def test_fill_takes_the_supply_of_its_row(row, net, message):
    failures = run(with_fill(row, net), diffusion=FILL_DIFFUSION)
    assert failures == ([] if message is None else [message])


def test_fill_vnw_off_vdd_fails():
    data = with_fill(2, "VDDV")
    inst(data, "fill_0")["pins"]["VNW"] = "VDDV"
    assert run(data, diffusion=FILL_DIFFUSION) == ["pillar pin: fill_0/VNW is on VDDV, not VDD"]


def test_row_cell_of_another_class_in_the_region_fails():
    # a fill is known by its LEF class, CORE SPACER, not by its name
    failures = run(with_fill(2, "VDDV", kind="CORE"), diffusion=FILL_DIFFUSION)
    assert failures == ["membership: fill_0 is inside region SW but is neither sw_*, a header nor a fill"]


def test_fill_across_the_region_edge_fails():
    data = with_fill(3, "VDDV")
    data["regions"][0]["boxes"] = [[0, 8400, 67200, 14700]]
    failures = run(data, diffusion=FILL_DIFFUSION)
    assert "membership: fill fill_0 is across the edge of region SW" in failures
    assert "rail pin: fill_0 lies across the edge of region SW" in failures


@pytest.mark.parametrize("row, net, message", [
    (2, "VDDV", None),
    (0, "VDD", "membership: fill fill_0 is in the group of region SW but not inside it"),
])
def test_fill_in_the_group_of_the_region(row, net, message):
    data = with_fill(row, net)
    data["groups"][0]["instances"].append("fill_0")
    assert run(data, diffusion=FILL_DIFFUSION) == ([] if message is None else [message])


def test_fill_without_diffusion_shapes_fails():
    assert run(with_fill(2, "VDDV")) == ["latch-up: no diffusion shapes for master ug_fill_1"]


# 5 and 6: power pins
@pytest.mark.parametrize("name, pin, net, message", [
    ("sw_reg_0", "VDD", "VDD", "rail pin: sw_reg_0/VDD of the switched-row cell is on VDD, not VDDV"),
    ("sw_tap_r3_0", "VDD", "VDD", "rail pin: sw_tap_r3_0/VDD of the switched-row cell is on VDD, not VDDV"),
    ("tap_r0_0", "VDD", "VDDV", "rail pin: tap_r0_0/VDD of the always-on cell is on VDDV, not VDD"),
    ("u_swrst_0", "VDD", None, "rail pin: u_swrst_0/VDD of the always-on cell is on no net, not VDD"),
    ("u_hdr_t1", "VDDV", "VDD", "rail pin: u_hdr_t1/VDDV is on VDD, not VDDV"),
    ("u_hdr_m1", "VDDV", None, "rail pin: u_hdr_m1/VDDV is on no net, not VDDV"),
    ("u_hdr_t0", "VDD", "VDDV", "pillar pin: u_hdr_t0/VDD is on VDDV, not VDD"),
    ("u_hdr_m0", "VDD", "VDDV", "pillar pin: u_hdr_m0/VDD is on VDDV, not VDD"),
    ("tap_r1_0", "VNW", "VDDV", "pillar pin: tap_r1_0/VNW is on VDDV, not VDD"),
    ("sw_tap_r2_0", "VNW", None, "pillar pin: sw_tap_r2_0/VNW is on no net, not VDD"),
    ("sw_reg_1", "VNW", "VDDV", "pillar pin: sw_reg_1/VNW is on VDDV, not VDD"),
])
def test_power_pin_on_the_wrong_net_fails(name, pin, net, message):
    data = facts()
    inst(data, name)["pins"][pin] = net
    assert run(data) == [message]


# 7: VDD rails reached from a strap
def test_rail_without_any_via_fails():
    data = facts()
    vdd(data)["vias"] = [via for via in vdd(data)["vias"] if via["bottom"] != "Metal1"]
    assert run(data) == ["rail via: VDD rail at x 0.000 to 67.200 um, y 3.700 to 4.700 um has no via from a VDD strap"]


def test_rail_with_broken_stacks_fails():
    data = facts()
    vias = vdd(data)["vias"]
    vdd(data)["vias"] = [via for index, via in enumerate(vias) if index not in (2, 3)]
    assert [line for line in run(data) if line.startswith("rail via: ")] == [
        "rail via: VDD rail at x 0.000 to 67.200 um, y 3.700 to 4.700 um has no via from a VDD strap"]


# the right piece keeps the via at x 31.43 to 32.13 um while it starts left of 32.13 um
@pytest.mark.parametrize("cut, passes", [(32129, True), (32130, False)])
def test_rail_pieces_each_need_a_via(cut, passes):
    data = facts()
    wires = [wire for wire in vdd(data)["wires"] if wire["layer"] != "Metal1"]
    vdd(data)["wires"] = wires + [{"layer": "Metal1", "box": [0, 3700, cut, 4700], "shape": "FOLLOWPIN"},
                                  {"layer": "Metal1", "box": [cut, 3700, 67200, 4700], "shape": "FOLLOWPIN"}]
    failures = run(data)
    assert (failures == []) == passes
    if not passes:
        assert failures == ["rail via: VDD rail at x 32.130 to 67.200 um, y 3.700 to 4.700 um has no via from a "
                            "VDD strap"]


def test_missing_vdd_rail_fails():
    data = facts()
    vdd(data)["wires"] = [wire for wire in vdd(data)["wires"] if wire["layer"] != "Metal1"]
    assert "rail via: net VDD has no Metal1 followpin" in run(data)


# 8: pillars under a VDD strap with a via stack
def test_pillar_without_strap_fails():
    data = facts()
    vdd(data)["wires"] = [wire for wire in vdd(data)["wires"] if wire["box"][0] != 28800]
    failures = run(data)
    assert ("pillar via: tap_r0_1/VNW pillar at x 28.930 to 29.630 um, y 0.105 to 4.095 um has no VDD Metal4 strap "
            "over it") in failures
    assert ("pillar via: tap_r1_1/VNW pillar at x 28.930 to 29.630 um, y 4.305 to 8.295 um has no VDD Metal4 strap "
            "over it") in failures


def test_pillar_under_a_vss_strap_fails():
    data = facts()
    strap = next(wire for wire in vdd(data)["wires"] if wire["box"][0] == 28800)
    vdd(data)["wires"].remove(strap)
    data["nets"]["VSS"]["wires"].append(strap)
    assert any(line.startswith("pillar via: tap_r0_1/VNW") for line in run(data))


@pytest.mark.parametrize("name, x", [("u_hdr_t0", 3710), ("u_hdr_m0", 31430)])
def test_pillar_without_via_stack_fails(name, x):
    data = facts()
    vdd(data)["vias"] = [via for via in vdd(data)["vias"]
                         if not (via["name"] == "pillar23" and via["boxes"][0]["box"][:2] == [x, 8700])]
    assert run(data) == [f"pillar via: {name}/VDD pillar at x {x/1000:.3f} to {x/1000 + 0.7:.3f} um, y 8.610 to "
                         f"12.390 um has no via stack from the VDD strap over it"]


@pytest.mark.parametrize("names, left", [(("u_hdr_t0", "u_hdr_t1"), 3580), (("u_hdr_m0", "u_hdr_m1"), 31300)])
@pytest.mark.parametrize("overlap, passes", [(0, False), (1, True)])
def test_strap_just_off_and_just_on_a_pillar(names, left, overlap, passes):
    data = facts()
    strap = next(wire for wire in vdd(data)["wires"] if wire["box"][0] == left)
    strap["box"][2] = left + 130 + overlap
    pillar = f"x {(left + 130)/1000:.3f} to {(left + 830)/1000:.3f} um"
    assert run(data) == ([] if passes else [
        f"pillar via: {names[0]}/VDD pillar at {pillar}, y 8.610 to 12.390 um has no VDD Metal4 strap over it",
        f"pillar via: {names[1]}/VDD pillar at {pillar}, y 12.810 to 16.590 um has no VDD Metal4 strap over it"])


def test_pillar_without_pin_shape_fails():
    data = facts()
    data["pin_shapes"] = [shape for shape in data["pin_shapes"] if shape["instance"] != "tap_r0_0"]
    assert run(data) == ["pillar via: tap_r0_0 has no Metal2 VNW pin shape"]


# 9: taps in every row piece
def test_row_without_tap_fails():
    data = facts()
    for name in ("tap_r0_0", "tap_r0_1", "tap_r0_2"):
        drop(data, name)
    assert "tap: ROW_0 has no tap from x 0.000 to 67.200 um" in run(data)


def test_row_pieces_cut_by_the_region_each_need_a_tap():
    data = facts()
    data["regions"][0]["boxes"] = [[0, 8400, 30000, 16800]]
    failures = run(data)
    assert "tap: ROW_2 has no tap from x 30.000 to 67.200 um" in failures
    assert "tap: ROW_3 has no tap from x 30.000 to 67.200 um" in failures
    assert not any(line.startswith("tap: ROW_2 has no tap from x 0.000") for line in failures)


def test_unplaced_instance_fails():
    data = facts()
    inst(data, "sw_reg_1")["status"] = "NONE"
    assert "row: sw_reg_1 is NONE, not placed" in run(data)


# 10: latch-up
TAP_MASTER = MINI["masters"]["ug_tap"]


def lone_row(members, probe, width=1000):
    data = {"dbu": 1000, "rows": [{"name": "ROW_0", "site": "ug_core", "orient": "R0", "origin": [0, 0],
                                   "box": [0, 0, 60000, 4200]}],
            "regions": [], "groups": [], "ports": [], "nets": {}, "pin_shapes": [],
            "masters": {"ug_tap": TAP_MASTER, "probe": {"type": "CORE", "width": width, "height": 4200, "pins": {}}},
            "instances": []}
    for name, master, x, orient in members:
        size = width if master == "probe" else 960
        origin = {"R0": [x, 0], "MX": [x, 4200], "MY": [x + size, 0], "R180": [x + size, 4200]}[orient]
        data["instances"].append({"name": name, "master": master, "origin": origin, "orient": orient,
                                  "status": "FIRM", "box": [x, 0, x + size, 4200], "pins": {}})
    diffusion = {"ug_tap": DIFFUSION["ug_tap"], "probe": probe}
    return checks.check_latchup(checks.Design(data), diffusion, LIMITS)


def rectangle(left, bottom, right, top):
    return [[left, bottom], [right, bottom], [right, top], [left, top]]


def probe_with(kind, *polygons):
    data = {"dbu": 1000, "p_diffusion": [], "nwell_tie": [], "n_diffusion": [], "substrate_tie": []}
    data[kind] = list(polygons)
    return data


# the tie's far edge is at x 0.630 um, and the shapes lie within the tie's height
@pytest.mark.parametrize("kind, local, tie", [
    ("n_diffusion", rectangle(0, 700, 100, 1400), "substrate tie"),
    ("p_diffusion", rectangle(0, 2800, 100, 3400), "NWell tie"),
])
@pytest.mark.parametrize("x, passes", [(20525, True), (20535, False)])
def test_latchup_limit(kind, local, tie, x, passes):
    failures = lone_row([("tap", "ug_tap", 0, "R0"), ("cell", "probe", x, "R0")], probe_with(kind, local))
    if passes:
        assert failures == []
    else:
        label = "N+Activ" if kind == "n_diffusion" else "P+Activ"
        rule = "LU.b" if kind == "n_diffusion" else "LU.a"
        assert len(failures) == 1
        assert failures[0].startswith(f"latch-up: cell {label} at (20.635, ")
        assert failures[0].endswith(f"is 20.005 um from the nearest {tie} in ROW_0 ({rule} allows 20 um)")


def test_latchup_distance_is_a_straight_line():
    # 19.841 um across and 2.52 um up is 20.0004 um
    failures = lone_row([("tap", "ug_tap", 0, "R0"), ("cell", "probe", 20371, "R0")],
                        probe_with("n_diffusion", rectangle(0, 3900, 100, 4000)))
    assert len(failures) == 1 and "is 20.000 um from the nearest substrate tie" in failures[0]


@pytest.mark.parametrize("orient, passes", [("R0", False), ("MX", False), ("MY", True), ("R180", True)])
def test_latchup_follows_the_orientation(orient, passes):
    failures = lone_row([("tap", "ug_tap", 0, "R0"), ("cell", "probe", 19700, orient)],
                        probe_with("n_diffusion", rectangle(900, 700, 1000, 1400)))
    assert (failures == []) == passes


@pytest.mark.parametrize("far", [False, True])
def test_latchup_takes_the_nearest_tie_in_either_order(far):
    probe = probe_with("n_diffusion", rectangle(0, 700, 100, 1400))
    second = 50000 if far else 40000
    for members in ([("near", "ug_tap", 0, "R0"), ("far", "ug_tap", second, "R0")],
                    [("far", "ug_tap", second, "R0"), ("near", "ug_tap", 0, "R0")]):
        failures = lone_row(members + [("cell", "probe", 25000, "R0")], probe)
        assert (failures == []) == (not far)


@pytest.mark.parametrize("points", [rectangle(0, 700, 5000, 1400), rectangle(0, 700, 5000, 1400)[::-1],
                                    rectangle(0, 700, 5000, 1400)[2:] + rectangle(0, 700, 5000, 1400)[:2]])
def test_latchup_takes_the_farthest_vertex_in_any_order(points):
    # near end 15.37 um from the tie, far end 20.37 um
    failures = lone_row([("tap", "ug_tap", 0, "R0"), ("cell", "probe", 16000, "R0")],
                        probe_with("n_diffusion", points), width=5000)
    assert len(failures) == 1 and "is 20.370 um" in failures[0]


def test_latchup_ignores_ties_of_other_rows():
    data = facts()
    # sw_tap_r2_0 is the only substrate tie of ROW_2; the taps of ROW_1 must not stand in for it
    data["instances"] = [item for item in data["instances"] if item["name"] != "sw_tap_r2_0"]
    data["pin_shapes"] = [shape for shape in data["pin_shapes"] if shape["instance"] != "sw_tap_r2_0"]
    data["groups"][0]["instances"].remove("sw_tap_r2_0")
    failures = run(data)
    assert "latch-up: ROW_2 has N+Activ and no substrate tie" in failures


def test_latchup_without_diffusion_of_a_master_fails():
    diffusion = {name: data for name, data in DIFFUSION.items() if name != "ug_dfrbp_1"}
    assert run(diffusion=diffusion) == ["latch-up: no diffusion shapes for master ug_dfrbp_1"]


@pytest.mark.parametrize("broken", [
    {"dbu": 1000},
    {"dbu": 0, "p_diffusion": [], "nwell_tie": [], "n_diffusion": [], "substrate_tie": []},
    {"dbu": 1000, "p_diffusion": [[[0, 0], [1, 1]]], "nwell_tie": [], "n_diffusion": [], "substrate_tie": []},
    {"dbu": 1000, "p_diffusion": [], "n_diffusion": [], "substrate_tie": [],
     "nwell_tie": [[[0, 0], [100, 0], [100, 50], [50, 50], [50, 100], [0, 100]]]},
])
def test_latchup_with_garbled_diffusion_fails(broken):
    diffusion = dict(DIFFUSION, ug_tap=broken)
    failures = run(diffusion=diffusion)
    assert len(failures) == 1 and failures[0].startswith("latch-up: diffusion of ug_tap ")


# 11: PDN log
@pytest.mark.parametrize("code", ["PDN-0223", "PDN-0112", "PDN-0232", "PDN-0233"])
def test_log_with_a_listed_pdn_message_fails(code):
    line = f"[WARNING {code}] The grid \"pillars - tap_r0_4\" (Instance) does not contain any shapes or vias."
    assert run(log=LOG + line + "\n") == [f"pdn log: line 10: {line}"]


def test_log_with_an_error_fails():
    assert run(log=LOG + "[ERROR GRT-0001] anything\n") == ["pdn log: line 10: [ERROR GRT-0001] anything"]


def test_log_with_the_openroad_banner_passes():
    banner = ("OpenROAD 26Q2 \nFeatures included (+) or not (-): +GPU +GUI +Python\n"
              "This program is licensed under the BSD-3 license. See the LICENSE file for details.\n"
              "Components of this program may be licensed under more restrictive licenses which must be honored.\n")
    assert run(log=banner + LOG) == []


def test_log_with_a_stray_line_fails():
    assert run(log=LOG + "pdn: a note from the script\n") == [
        "pdn log: line 10 is not an OpenROAD message: pdn: a note from the script"]


def test_garbled_log_fails():
    failures = run(log=(CASES / "pdn_garbled.txt").read_text())
    assert "pdn log: line 3 is not an OpenROAD message: [INFO PDN-00" in failures
    assert "pdn log: line 4 is not an OpenROAD message: Segmentation fault (core dumped)" in failures


@pytest.mark.parametrize("log, message", [
    (None, "pdn log: no log"),
    ("", "pdn log: the log is empty"),
    ("\n  \n", "pdn log: the log is empty"),
    ("[INFO IFP-0001] Added 4 rows of 132 site ug_core.\n",
     "pdn log: no PDN-0001 grid insertion, so the log is not from a PDN step"),
])
def test_missing_or_empty_log_fails(log, message):
    assert run(log=log) == [message]


# inputs
@pytest.mark.parametrize("name", ["VDD", "VDDV", "VSS"])
def test_database_without_a_power_net_fails(name):
    data = facts()
    del data["nets"][name]
    assert f"nets: the database has no net {name}" in run(data)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("instances"), "facts: facts has no instances"),
    (lambda data: data["rows"][0].update(box=[0, 0, 67200]), "facts: facts.rows[0].box is not a valid box"),
    (lambda data: data["instances"][0].update(status=3), "facts: facts.instances[0].status is not a valid str"),
    (lambda data: data["instances"][0].update(origin=[5, 0]), "facts: instance tap_r0_0 box does not follow"),
    (lambda data: data["instances"][0].update(orient="R90"), "facts: instance tap_r0_0 has orientation R90"),
    (lambda data: data["instances"][0].update(master="nokit_tap"), "facts: instance tap_r0_0 has master nokit_tap"),
    (lambda data: data["masters"]["ug_tap"].pop("type"), "facts: facts.masters.ug_tap has no type"),
    (lambda data: data["instances"].append(dict(data["instances"][0])), "facts: instance tap_r0_0 is listed twice"),
])
def test_garbled_facts_fail(change, message):
    data = facts()
    change(data)
    failures = run(data)
    assert failures and failures[0].startswith(message)


def test_facts_that_are_not_an_object_fail():
    assert run([]) == ["facts: facts are not a JSON object"]


@pytest.mark.parametrize("text, message", [
    ("", "netlist: no single module ... endmodule in the netlist"),
    (NETLIST.replace("  wire sleep;\n", "  assign sleep = SLEEP_REQ;\n"), "netlist: unparsed netlist statement"),
    (NETLIST.replace(".Q(sleep)", "sleep"), "netlist: unparsed connection of u_reqsync"),
    (NETLIST + "module other (A);\nendmodule\n", "netlist: no single module"),
])
def test_garbled_netlist_fails(text, message):
    failures = run(netlist=text)
    assert failures[0].startswith(message)
    assert "chain: no netlist to compare the header chains with" in failures


# cell diffusion from GDS
def draw_cell(path, name, classes):
    """A cell whose Activ, NWell and pSD give exactly the classes, NWell over its upper half."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layer = {key: layout.layer(*LAYERS[key]) for key in ("Activ", "NWell", "pSD", "GatPoly")}
    cell.shapes(layer["NWell"]).insert(kdb.Box(-620, 2100, 30000, 4820))
    for kind, polygons in classes.items():
        if kind == "dbu":
            continue
        for polygon in polygons:
            shape = kdb.Polygon([kdb.Point(x, y) for x, y in polygon])
            cell.shapes(layer["Activ"]).insert(shape)
            if kind in ("p_diffusion", "substrate_tie"):
                cell.shapes(layer["pSD"]).insert(shape.sized(100))
    cell.shapes(layer["GatPoly"]).insert(kdb.Box(0, 0, 10, 10))
    layout.write(str(path))
    return path


def gds_folder(tmp_path, skip=()):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name, classes in DIFFUSION.items():
        if name not in skip:
            draw_cell(folder / f"{name}.gds", name, classes)
    return folder


def boxes(polygons):
    return sorted((min(x for x, _ in polygon), min(y for _, y in polygon), max(x for x, _ in polygon),
                   max(y for _, y in polygon)) for polygon in polygons)


@pytest.mark.parametrize("name", sorted(DIFFUSION))
def test_diffusion_classes_from_gds(tmp_path, name):
    found = cell_diffusion(draw_cell(tmp_path / f"{name}.gds", name, DIFFUSION[name]), name)
    assert found["dbu"] == 1000
    for kind in checks.DIFFUSION_CLASSES:
        assert boxes(found[kind]) == boxes(DIFFUSION[name][kind]), kind


def test_diffusion_ties_come_in_convex_pieces(tmp_path):
    ell = [[0, 0], [1000, 0], [1000, 500], [500, 500], [500, 1000], [0, 1000]]
    classes = {"p_diffusion": [], "nwell_tie": [], "n_diffusion": [], "substrate_tie": [ell]}
    found = cell_diffusion(draw_cell(tmp_path / "ell.gds", "ell", classes), "ell")
    assert len(found["substrate_tie"]) == 2
    assert all(checks.convex(polygon) for polygon in found["substrate_tie"])


def test_missing_gds_fails(tmp_path):
    _, failures = load(gds_folder(tmp_path, skip=("ug_tap",)), ["ug_tap", "ug_hdr_x4"])
    assert failures == [f"gds: ug_tap: no GDS {tmp_path / 'gds' / 'ug_tap.gds'}"]


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "ug_tap.gds").write_text("not a stream file\n")
    with pytest.raises(DiffusionError, match="cannot read"):
        cell_diffusion(tmp_path / "ug_tap.gds", "ug_tap")


def test_gds_without_the_cell_fails(tmp_path):
    path = draw_cell(tmp_path / "ug_tap.gds", "other", DIFFUSION["ug_tap"])
    with pytest.raises(DiffusionError, match="holds no cell ug_tap"):
        cell_diffusion(path, "ug_tap")


def test_gds_without_activ_fails(tmp_path):
    path = draw_cell(tmp_path / "ug_tap.gds", "ug_tap", {})
    with pytest.raises(DiffusionError, match="no Activ 1/0"):
        cell_diffusion(path, "ug_tap")


@pytest.mark.parametrize("kind, passes", [("CORE_SPACER", True), ("CORE", False), (None, False)])
def test_only_a_fill_may_have_no_activ(tmp_path, kind, passes):
    folder = tmp_path / "gds"
    folder.mkdir()
    draw_cell(folder / "ug_fill_1.gds", "ug_fill_1", {})
    found, failures = load(folder, {"ug_fill_1": {} if kind is None else {"type": kind}})
    if passes:
        assert failures == []
        assert found["ug_fill_1"] == dict(NO_DIFFUSION)
    else:
        assert failures == [f"gds: ug_fill_1: no Activ 1/0 in {folder / 'ug_fill_1.gds'}"]


def test_layer_numbers_match_the_kit():
    tree = ElementTree.parse(PDK / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
    sources = {entry.findtext("name"): entry.findtext("source") for entry in tree.iter("properties")}
    for name in ("Activ", "NWell", "pSD", "GatPoly", "Cont"):
        assert sources[f"{name}.drawing"] == f"{LAYERS[name][0]}/{LAYERS[name][1]}"


# command line
def cli(tmp_path, capsys, facts_path=None, netlist=None, log=None, gds=None, template=None):
    if facts_path is None:
        facts_path = CASES / "mini_facts.json"
    code = floorplan.main(["--facts", str(facts_path), "--netlist", str(netlist or CASES / "mini.v"),
                           "--log", str(log or CASES / "pdn_ok.txt"), "--gds", str(gds or gds_folder(tmp_path)),
                           "--template", str(template or ROOT / "template" / "template.toml")])
    return code, capsys.readouterr().out.splitlines()


SUMMARY = ("instances 25, headers 4 (trickle 2, main 2), clamp u_iso on sw_reg_1/Q, taps 8, fills 0, rows 4, "
           "VDD rail pieces 1, pillars 12")


def test_cli_passes_on_the_mini_block(tmp_path, capsys):
    code, lines = cli(tmp_path, capsys)
    assert code == 0
    assert len(lines) == 1 and lines[0].startswith("floorplan: pass on ")
    assert SUMMARY in lines[0]


def test_cli_fails_on_a_region_flop_driving_dout(tmp_path, capsys):
    data = facts()
    drop(data, "u_iso")
    drop(data, "u_dout")
    inst(data, "sw_reg_1")["pins"]["Q"] = "DOUT"
    path = tmp_path / "facts.json"
    path.write_text(json.dumps(data))
    code, lines = cli(tmp_path, capsys, facts_path=path)
    assert code == 1
    assert lines == ["clamp: the database has no instance u_iso", "clamp: the database has no instance u_dout",
                     "crossing: net DOUT driven by sw_reg_1/Q inside region SW has loads outside it (port DOUT)"]


@pytest.mark.parametrize("master", ["ug_hdr_x4", "ug_hdr_x16"])
def test_cli_fails_on_a_missing_cell_gds(tmp_path, capsys, master):
    code, lines = cli(tmp_path, capsys, gds=gds_folder(tmp_path, skip=(master,)))
    assert code == 1
    assert f"gds: {master}: no GDS {tmp_path / 'gds' / f'{master}.gds'}" in lines
    assert f"latch-up: no diffusion shapes for master {master}" in lines


@pytest.mark.parametrize("text, message", [
    (None, "facts: cannot read "),
    ("", "facts: "),
    ("{\"dbu\": 1000, \"rows\": [", "facts: "),
    ("[]", "facts: facts are not a JSON object"),
])
def test_cli_fails_on_missing_or_garbled_facts(tmp_path, capsys, text, message):
    path = tmp_path / "facts.json"
    if text is not None:
        path.write_text(text)
    code, lines = cli(tmp_path, capsys, facts_path=path)
    assert code == 1
    assert lines and lines[0].startswith(message)


@pytest.mark.parametrize("which", ["netlist", "log"])
def test_cli_fails_on_a_missing_netlist_or_log(tmp_path, capsys, which):
    missing = tmp_path / "missing.txt"
    code, lines = cli(tmp_path, capsys, **{which: missing})
    assert code == 1
    assert any(str(missing) in line and "cannot read" in line for line in lines)


def test_module_entry_point_exit_status(tmp_path):
    gds = gds_folder(tmp_path)
    command = [sys.executable, "-m", "pgctl.floorplan", "--facts", str(CASES / "mini_facts.json"),
               "--netlist", str(CASES / "mini.v"), "--gds", str(gds)]
    passed = subprocess.run(command + ["--log", str(CASES / "pdn_ok.txt")], capture_output=True, text=True)
    failed = subprocess.run(command + ["--log", str(CASES / "pdn_garbled.txt")], capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert failed.returncode == 1 and "pdn log: line 3" in failed.stdout


# through OpenROAD
def build_mini(tmp_path, straps=None, fills=None, lefs=ROOT / "views" / "lef"):
    names = ("ug_tap", "ug_dfrbp_1", "ug_sync2rbp_1", "ug_hdr_x4", "ug_hdr_x16", "ug_tiehi", "ug_inv_1", "ug_nand2_1",
             "ug_nor2_1", "ug_fill_1", "ug_fill_4")
    env = dict(os.environ, MINI_TECH_LEF=str(TECH_LEF), MINI_CASES=str(CASES), MINI_OUT=str(tmp_path),
               MINI_LEFS=" ".join([str(ROOT / "views" / "lef" / "ug_site.lef")] +
                                  [str(lefs / f"{name}.lef") for name in names]))
    env.pop("MINI_FILLS", None)
    if straps is not None:
        env["MINI_VDD_STRAPS"] = straps
    if fills is not None:
        env["MINI_FILLS"] = fills
    log = tmp_path / "pdn.txt"
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-log", str(log), str(CASES / "mini.tcl")],
                            env=env, capture_output=True, text=True)
    return result, tmp_path / "mini.odb", log


def read_facts(database, out):
    return subprocess.run(["openroad", "-python", "-exit", str(FACTS_SCRIPT), str(database), str(out)],
                          capture_output=True, text=True)


def test_openroad_mini_block_passes(tmp_path, capsys):
    built, database, log = build_mini(tmp_path)
    assert built.returncode == 0, built.stdout + built.stderr
    out = tmp_path / "facts.json"
    result = read_facts(database, out)
    assert result.returncode == 0, result.stdout + result.stderr
    assert out.read_text().startswith('{"generated_by": "block/pgctl/facts.py from ')

    code, lines = cli(tmp_path, capsys, facts_path=out, log=log, gds=ROOT / "build" / "gds")
    assert code == 0, lines
    assert SUMMARY in lines[0]


def test_openroad_facts_match_the_hand_written_ones(tmp_path):
    built, database, _ = build_mini(tmp_path)
    assert built.returncode == 0, built.stdout + built.stderr
    assert read_facts(database, tmp_path / "facts.json").returncode == 0
    made = json.loads((tmp_path / "facts.json").read_text())

    def by_name(items):
        return {item["name"]: item for item in items}

    assert by_name(made["instances"]) == by_name(MINI["instances"])
    assert made["rows"] == MINI["rows"]
    assert made["regions"] == MINI["regions"]
    assert made["masters"] == MINI["masters"]
    assert by_name(made["ports"]) == by_name(MINI["ports"])
    assert [(group["name"], group["region"], sorted(group["instances"])) for group in made["groups"]] == \
        [(group["name"], group["region"], sorted(group["instances"])) for group in MINI["groups"]]
    pillars = sorted((shape["instance"], shape["pin"], shape["box"]) for shape in made["pin_shapes"]
                     if shape["layer"] == "Metal2")
    assert pillars == sorted((shape["instance"], shape["pin"], shape["box"]) for shape in MINI["pin_shapes"])


def openroad_fills(tmp_path, fills):
    # the LEF class tells a fill, so these take the LEFs that make block reads
    built, database, log = build_mini(tmp_path, fills=fills, lefs=ROOT / "build" / "lef")
    assert built.returncode == 0, built.stdout + built.stderr
    out = tmp_path / "facts.json"
    result = read_facts(database, out)
    assert result.returncode == 0, result.stdout + result.stderr
    made = json.loads(out.read_text())
    placed = [item for item in made["instances"] if made["masters"][item["master"]]["type"] == "CORE_SPACER"]
    return out, log, placed


def test_openroad_fills_take_the_supply_of_their_row(tmp_path, capsys):
    out, log, placed = openroad_fills(tmp_path, "row")
    supplies = {(item["box"][1] >= 8400, item["pins"]["VDD"]) for item in placed}
    assert supplies == {(True, "VDDV"), (False, "VDD")}
    assert {item["master"] for item in placed} == {"ug_fill_1", "ug_fill_4"}

    code, lines = cli(tmp_path, capsys, facts_path=out, log=log, gds=ROOT / "build" / "gds")
    assert code == 0, lines
    assert (f"instances {25 + len(placed)}, headers 4 (trickle 2, main 2), clamp u_iso on sw_reg_1/Q, taps 8, "
            f"fills {len(placed)},") in lines[0]


def test_openroad_fills_left_on_vdd_fail(tmp_path, capsys):
    out, log, placed = openroad_fills(tmp_path, "vdd")
    switched = [item["name"] for item in placed if item["box"][1] >= 8400]
    assert switched

    code, lines = cli(tmp_path, capsys, facts_path=out, log=log, gds=ROOT / "build" / "gds")
    assert code == 1
    assert lines == [f"rail pin: {name}/VDD of the switched-row cell is on VDD, not VDDV" for name in switched]


def test_openroad_bare_pillar_fails_in_the_log(tmp_path, capsys):
    # without the strap at 29.28 um the pillars of tap_r0_1 and tap_r1_1 get no grid, and pdngen stops
    built, database, log = build_mini(tmp_path, straps="0.48 4.06 7.20 31.78 48.48 58.08")
    assert built.returncode != 0
    assert not database.exists()
    text = log.read_text()
    assert "PDN-0232" in text and "PDN-0233" in text

    result = read_facts(database, tmp_path / "facts.json")
    assert result.returncode != 0 and "no database" in result.stderr
    assert not (tmp_path / "facts.json").exists()

    failures = checks.check_log(text)
    assert any("PDN-0232" in line and "tap_r0_1" in line for line in failures)
    assert any("PDN-0233" in line for line in failures)


@pytest.mark.parametrize("content", [None, b"", b"not an OpenDB database\n"])
def test_facts_of_a_missing_or_garbled_database_fail(tmp_path, content):
    database = tmp_path / "broken.odb"
    if content is not None:
        database.write_bytes(content)
    out = tmp_path / "facts.json"
    out.write_text("{}\n")
    result = read_facts(database, out)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not out.exists()


def test_limits_come_from_the_template():
    failures = []
    assert floorplan.latchup_limits(ROOT / "template" / "template.toml", failures) == LIMITS
    assert not failures


def test_a_tighter_template_limit_is_used(tmp_path):
    # the mini case's worst LU.b distance passes at the kit's 20 um and fails at 5 um
    assert not [line for line in run() if line.startswith("latch-up")]
    failures, _ = checks.run(facts(), NETLIST, LOG, DIFFUSION, {"LU.a": 20.0, "LU.b": 5.0})
    assert any(line.startswith("latch-up") and "LU.b allows 5 um" in line for line in failures)


@pytest.mark.parametrize("text", [None, "[tap]\nlu_a_um = 20.0\n", "[tap\n"])
def test_cli_fails_on_a_missing_or_garbled_template(tmp_path, capsys, text):
    template = tmp_path / "template.toml"
    if text is not None:
        template.write_text(text)
    code, lines = cli(tmp_path, capsys, template=template)
    assert code == 1
    assert any(line.startswith("template: no [tap] lu_a_um and lu_b_um") for line in lines)
