import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pgctl import outside

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "pgctl"
CORE = [1000, 4000, 11000, 8000]


def record(nets, core=CORE):
    return {"dbu": 1000, "core": core, "nets": nets}


def run(tmp_path, data, *extra):
    path = tmp_path / "wires.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return subprocess.run([sys.executable, "-m", "pgctl.outside", str(path), *extra], capture_output=True, text=True)


# lengths by hand: the core is 10 x 4 um with its corner at (1, 4)

def test_a_segment_inside_counts_nothing_outside():
    result = outside.measure(record({"a": [["Metal3", 2000, 5000, 9000, 5000]]}))
    assert (result["total_um"], result["outside_um"]) == (7.0, 0.0)
    assert result["by_net"] == {}


def test_a_segment_across_the_left_edge_counts_the_part_beyond_it():
    result = outside.measure(record({"a": [["Metal3", 500, 5000, 3000, 5000]]}))
    assert (result["total_um"], result["outside_um"]) == (2.5, 0.5)


def test_a_vertical_segment_across_the_top_edge():
    result = outside.measure(record({"a": [["Metal2", 4000, 7000, 4000, 9200]]}))
    assert (result["total_um"], result["outside_um"]) == pytest.approx((2.2, 1.2))


def test_a_segment_on_the_edge_is_inside():
    result = outside.measure(record({"a": [["Metal3", 1000, 4000, 11000, 4000]]}))
    assert result["outside_um"] == 0.0


def test_a_segment_in_the_margin_counts_whole():
    result = outside.measure(record({"a": [["Metal3", 2000, 3500, 9000, 3500], ["Metal2", 9000, 3500, 9000, 4500]]}))
    assert result["outside_um"] == pytest.approx(7.5)
    assert result["by_layer"] == pytest.approx({"Metal2": 0.5, "Metal3": 7.0})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_nets_are_listed_longest_outside_first(order):
    lengths = {"a": 3000, "b": 1000}
    nets = {net: [["Metal3", 0, 2000, lengths[net], 2000]] for net in order}
    assert list(outside.measure(record(nets))["by_net"]) == ["a", "b"]


def test_the_share_at_the_limit_passes_and_just_past_it_fails(tmp_path):
    # 98 um inside and 2 um outside is exactly 2 %
    nets = {"a": [["Metal3", 1000, 5000, 11000, 5000]] * 9 + [["Metal3", 1000, 6000, 9000, 6000]],
            "b": [["Metal3", 1000, 3000, 3000, 3000]]}
    at = run(tmp_path, record(nets), "--most-percent", "2")
    assert at.returncode == 0, at.stderr
    assert "(2.00 %)" in at.stdout
    nets["b"] = [["Metal3", 1000, 3000, 3010, 3000]]
    past = run(tmp_path, record(nets), "--most-percent", "2")
    assert past.returncode != 0 and "more than 2 %" in past.stderr


@pytest.mark.parametrize("data, message", [
    ("{\"dbu\": 1000, \"core\": [0, 0, 10", "cannot read"),
    (json.dumps({"dbu": 1000, "nets": {"a": []}}), "has no core"),
    (json.dumps(record({})), "has no routed net"),
    (json.dumps(record({"a": [["Metal3", 0, 0, 100, 100]]})), "neither horizontal nor vertical"),
    (json.dumps(record({"a": [["Metal3", 0, 0, 100]]})), "is not \\[layer"),
    (json.dumps(record({"a": [["Metal3", 0, 0, 100, 0]]}, core=[5, 5, 5, 9])), "is not a box"),
    (json.dumps(record({"a": [["Metal3", 0, 0, 0, 0]]})), "have no length"),
])
def test_a_garbled_or_empty_record_fails(tmp_path, data, message):
    result = run(tmp_path, data, "--most-percent", "2")
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr


def test_a_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pgctl.outside", str(tmp_path / "none.json"), "--most-percent", "2"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_the_dump_refuses_a_missing_database(tmp_path):
    result = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(ROOT / "block" / "pgctl" / "wires.py"),
                             str(tmp_path / "none.odb"), str(tmp_path / "out.json")], capture_output=True, text=True)
    assert result.returncode != 0 and "no database" in result.stderr
    assert not (tmp_path / "out.json").exists()


# the routed block, the odb's segments against the DEF's routes read here

POINT = re.compile(r"\( (\S+) (\S+)(?: \S+)? \)")


def def_segments(path):
    """Centre lines of the DEF's regular routes; patches and vias give none."""
    text = path.read_text()
    body = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.M | re.S)[1]
    found = []
    for statement in re.split(r"\+ ROUTED |\bNEW ", body)[1:]:
        statement = statement.split("+ USE")[0].split(";")[0]
        if "RECT" in statement:
            continue
        layer = statement.split()[0]
        points = []
        for x, y in POINT.findall(statement):
            last = points[-1] if points else (None, None)
            points.append((last[0] if x == "*" else int(x), last[1] if y == "*" else int(y)))
        found += [[layer, *points[index], *points[index + 1]] for index in range(len(points) - 1)]
    return found


def test_the_routed_block_reads_the_same_from_the_def():
    wires, definition = BLOCK / "6_wires.json", BLOCK / "6_final.def"
    assert wires.is_file() and definition.is_file(), "make block has not run"
    dumped = outside.read(wires)
    from_def = outside.measure({"dbu": dumped["dbu"], "core": dumped["core"], "nets": {"all": def_segments(definition)}})
    measured = outside.measure(dumped)
    assert measured["total_um"] == pytest.approx(from_def["total_um"], rel=1e-3)
    assert measured["outside_um"] == pytest.approx(from_def["outside_um"], abs=0.01)
