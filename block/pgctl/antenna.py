import argparse
import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

# rules of the kit's antenna deck that every complete report lists
RULES = ("Ant.a", "Ant.b_Metal1", "Ant.b_Metal5", "Ant.c", "Ant.d_Via1", "Ant.d_Via4", "Ant.g", "Ant.h", "Ant.i")

# layers whose polygon counts the deck logs; a layout without gates has nothing to judge
GATE_LAYERS = ("activ_drw", "gatpoly_drw")


def violations(report):
    """Item count of each rule in a KLayout report database of the kit's antenna deck."""
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError) as error:
        raise SystemExit(f"{report}: no antenna report ({error})") from None
    names = {element.text for element in root.iterfind("categories/category/name")}
    missing = [rule for rule in RULES if rule not in names]
    if root.tag != "report-database" or root.find("items") is None or missing:
        raise SystemExit(f"{report}: not a complete antenna report, rules missing: {' '.join(missing) or 'none'}")
    counts = Counter()
    for item in root.iterfind("items/item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in names:
            raise SystemExit(f"{report}: item of unknown rule {category!r}")
        counts[category] += 1
    return counts


def gate_polygons(log):
    """Polygon counts of Activ and GatPoly read by the deck, from its log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SystemExit(f"{log}: no antenna log ({error})") from None
    counts = {}
    for layer in GATE_LAYERS:
        found = re.findall(rf": {layer} has (\d+) polygons$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} polygon counts of {layer}, not one")
        counts[layer] = int(found[0])
    return counts


def check(report, log):
    empty = [layer for layer, count in gate_polygons(log).items() if count == 0]
    if empty:
        raise SystemExit(f"{log}: the deck read no {' or '.join(empty)} polygons, so no gate was judged")
    counts = violations(report)
    if counts:
        listed = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        raise SystemExit(f"{report}: antenna violations: {listed}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a run of the kit's antenna deck.")
    parser.add_argument("report", help="the .lyrdb written by run_drc.py --antenna_only")
    parser.add_argument("--log", required=True, help="the deck's own log beside the report")
    args = parser.parse_args(argv)
    check(args.report, args.log)
    print(f"{args.report}: no antenna violations")


if __name__ == "__main__":
    main()
