#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OUT = ROOT / "build" / "studies" / "header_sizing" / "rederive"
RESULT = ROOT / "build" / "studies" / "header_sizing" / "rederive.toml"
KIT = "ihp-sg13g2"

VDD = 3.3
SECTION = "mos_tt"
DRAIN_DROP = 0.01
LENGTHS = [0.40, 0.45, 0.50, 0.55, 0.60, 0.70, 0.80, 1.00, 1.20, 1.50, 2.00]
INNER_WIDTHS = [0.45, 0.60, 0.75, 0.90, 1.00]
FINGERS = 16
BUFFER_SITES = 6
BAND = 0.02
WORKERS = 2
SWEEP_TOLERANCE = 1e-3


class Failure(Exception):
    pass


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    path = Path(root, KIT, *parts)
    if not path.exists():
        raise Failure(f"{path}: not found")
    return path


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path}: {error}") from None


# row and rules

def row_facts():
    template = read_toml(ROOT / "template" / "template.toml")
    rules = json.loads(kit_path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    pcell = json.loads(kit_path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json").read_text())
    facts = {name: rules["drc_rules"][name.replace(".", "_")]
             for name in ("Gat.a4", "Gat.b", "Gat.c", "NW.c1", "Act.b", "Cnt.a", "Cnt.c", "Cnt.f", "M1.b")}
    facts["minimum_w"] = float(pcell["techParams"]["pmosHV_minW"].rstrip("u"))
    facts["height"] = template["site"]["height_um"]
    facts["site"] = template["site"]["width_um"]
    facts["grid"] = template["row"]["grid_um"]
    facts["nwell"] = template["wells"]["nwell_edge_um"]
    facts["pillar"] = template["pillar"]["width_um"]
    return facts


def widest_finger(facts):
    lowest = facts["nwell"] + facts["NW.c1"]
    highest = min(facts["height"] - facts["Gat.b"]/2 - facts["Gat.c"], facts["height"] - facts["Act.b"]/2)
    steps = math.floor(round((highest - lowest)/facts["grid"], 6))
    return round(steps*facts["grid"], 3)


def header_area(facts, length):
    pitch = length + 2*facts["Cnt.f"] + facts["Cnt.a"]
    span = FINGERS*pitch + facts["Cnt.a"] + 2*facts["Cnt.c"] + facts["Act.b"] + facts["pillar"] + facts["M1.b"]
    sites = math.ceil(round(span/facts["site"], 6)) + BUFFER_SITES
    return sites*facts["site"]*facts["height"]


# operating points

def op_deck(state, length, width):
    models = kit_path("libs.tech/ngspice/models/cornerMOShv.lib")
    if state == "on":
        temp, drain, gate = 125, VDD - DRAIN_DROP, "0"
        body = "X1 d g vdd vdd sg13_hv_pmos"
    else:
        temp, drain, gate = 25, 0, None
        body = "X1 d vdd vdd vdd sg13_hv_pmos"
    lines = [f"header switch operating point, {state}, {SECTION}, l={length}u w={width}u",
             f".lib {models} {SECTION}", f".temp {temp}", f"VDD vdd 0 {VDD}", f"VD d 0 {drain}"]
    if gate is not None:
        lines.append(f"VG g 0 {gate}")
    lines += [f"{body} w={width}u l={length}u ng=1", ".control", "op", "print i(vd)", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(job):
    state, length, width = job
    folder = OUT / f"{state}_l{length}_w{width}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = kit_path("libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "op.sp").write_text(op_deck(state, length, width))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT))
    (folder / "op.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failure(f"{folder}/op.log: ngspice exited with {done.returncode}")
    found = re.findall(r"^i\(vd\)\s*=\s*(\S+)\s*$", done.stdout, re.M)
    if len(found) != 1:
        raise Failure(f"{folder}/op.log: expected one i(vd) line, found {len(found)}")
    try:
        current = float(found[0])
    except ValueError:
        raise Failure(f"{folder}/op.log: i(vd) is {found[0]!r}") from None
    if not math.isfinite(current) or current <= 0:
        raise Failure(f"{folder}/op.log: {state}-state current {current} is not positive")
    return current


# the rule, in this script's own terms

def shortest_in_band(curve, minimum_length):
    ordered = sorted(curve.items())
    peak = max(ratio for _, ratio in ordered)
    at_peak = [length for length, ratio in ordered if ratio == peak][0]
    length = [length for length, ratio in ordered if ratio >= (1 - BAND)*peak][0]
    flags = []
    if abs(at_peak - minimum_length) < 1e-9:
        flags.append("Gat.a4")
    if at_peak == ordered[-1][0]:
        flags.append("sweep")
    return length, " and ".join(flags) or "none"


def derive(ion, ioff, facts, widths):
    width = widths[-1]
    seen = set()
    while width not in seen:
        seen.add(width)
        curve = {length: ion[length, width]/ioff[length, width] for length in LENGTHS}
        length, flag = shortest_in_band(curve, facts["Gat.a4"])
        area = header_area(facts, length)
        density = {w: FINGERS*ion[length, w]/area for w in widths}
        best = max(density.values())
        better = min(w for w in widths if density[w] == best)
        if better == width:
            return length, width, flag
        width = better
    raise Failure(f"L and W do not settle, widths tried {sorted(seen)}")


def sweep_values(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except OSError as error:
        raise Failure(f"{path}: {error}") from None
    return {(float(row["l_um"]), float(row["w_um"])): float(row["ion_over_ioff"])
            for row in rows if row["corner"] == "tt"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Re-derives the header's L and W from separate operating points.")
    parser.add_argument("--choice", type=Path, default=HERE / "choice.toml")
    parser.add_argument("--sweep", type=Path, default=HERE / "sweep.csv")
    args = parser.parse_args(argv)
    RESULT.unlink(missing_ok=True)

    try:
        if shutil.which("ngspice") is None:
            raise Failure("ngspice is not on PATH")
        facts = row_facts()
        widths = [facts["minimum_w"], *INNER_WIDTHS, widest_finger(facts)]
        if LENGTHS[0] != facts["Gat.a4"]:
            raise Failure(f"lengths start at {LENGTHS[0]} um, Gat.a4 is {facts['Gat.a4']} um")
        jobs = [(state, length, width) for length in LENGTHS for width in widths for state in ("on", "off")]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            currents = dict(zip(jobs, pool.map(operating_point, jobs)))
        ion = {(length, width): currents["on", length, width] for length in LENGTHS for width in widths}
        ioff = {(length, width): currents["off", length, width] for length in LENGTHS for width in widths}
        length, width, flag = derive(ion, ioff, facts, widths)

        choice = read_toml(args.choice)
        swept = sweep_values(args.sweep)
        differences = [abs(ion[key]/ioff[key] - swept[key])/swept[key] for key in ion if key in swept]
        if len(differences) != len(ion):
            raise Failure(f"{args.sweep}: {len(ion) - len(differences)} of the operating points are not in the sweep")
    except (Failure, KeyError, ValueError) as error:
        print(f"rederive.py: {error}", file=sys.stderr)
        return 1

    agrees = (math.isclose(length, choice.get("l_um", math.nan)) and math.isclose(width, choice.get("w_um", math.nan))
              and flag == choice.get("l_bound"))
    largest = max(differences)
    RESULT.write_text("\n".join([
        "# generated by studies/header_sizing/rederive.py (make study-sizing)",
        f"l_um = {length:.3f}", f"w_um = {width:.3f}", f'l_bound = "{flag}"',
        f"operating_points = {len(jobs)}", f"agrees = {str(agrees).lower()}",
        f"largest_ratio_difference = {largest:.3e}", "",
    ]))
    print(f"rederive: L {length:.2f} um, W {width:.3f} um, bound {flag}, from {len(jobs)} operating points; "
          f"Ion/Ioff within {largest:.1e} of the sweep")
    if not agrees:
        print(f"rederive.py: {args.choice} has L {choice.get('l_um')} um, W {choice.get('w_um')} um, "
              f"bound {choice.get('l_bound')}", file=sys.stderr)
        return 1
    if largest > SWEEP_TOLERANCE:
        print(f"rederive.py: Ion/Ioff differs from the sweep by up to {largest:.2e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
