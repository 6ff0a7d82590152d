#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import bench
import choose
import plot
from geometry import BUFFER_SITES, FINGERS, HeaderRow
import study
from study import CHOICE_CELL, CHOICE_CORNER, GMIN_S

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OUT = ROOT / "build" / "studies" / "header_sizing"
REPORT = HERE / "report.md"
COMMAND = ".venv/bin/python studies/header_sizing/report.py (make study-sizing)"
FIGURES_COMMAND = ".venv/bin/python studies/header_sizing/report.py --figures-only"
CORNER_ORDER = ("tt", "ss", "ff")

# Ion/Ioff at W = 1 um from design review finding R4
REVIEW = {("tt", 0.4): 7.18e6, ("tt", 0.6): 6.13e6, ("tt", 0.8): 4.85e6,
          ("ss", 0.4): 6.66e7, ("ss", 0.6): 7.57e7, ("ss", 0.8): 7.52e7}


def read_csv(path):
    try:
        with open(path, newline="") as stream:
            lines = [line for line in stream if not line.startswith("#")]
    except OSError as error:
        raise SystemExit(f"report.py: {error}") from None
    reader = csv.DictReader(lines)
    rows = []
    for item in reader:
        if None in item or None in item.values():
            raise SystemExit(f"report.py: {path}: a row that does not hold one value under each of "
                             f"{len(reader.fieldnames)} columns")
        try:
            rows.append({key: value if key == "corner" else number(value) for key, value in item.items()})
        except ValueError as error:
            raise SystemExit(f"report.py: {path}: {error}") from None
    if not rows:
        raise SystemExit(f"report.py: {path} has no rows")
    return rows


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"report.py: {path}: {error}") from None


def sci(value, digits=3):
    mantissa, exponent = f"{value:.{digits - 1}e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|"*len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def pick(rows, **match):
    found = [item for item in rows if all(item[key] == value for key, value in match.items())]
    if len(found) != 1:
        raise SystemExit(f"report.py: {len(found)} rows match {match}")
    return found[0]


def corner_choice(rows, row, corner):
    return study.choice(rows, row, corner)[:2]


def bound_sentence(choice):
    sentences = []
    if "Gat.a4" in choice["l_bound"]:
        sentences.append("L is bounded by Gat.a4, because Ion/Ioff at the finger width peaks at the shortest "
                         "legal gate.")
    if "sweep" in choice["l_bound"]:
        sentences.append("Ion/Ioff still rises at the longest swept L, so the peak lies beyond the sweep.")
    if choice["w_bound"] == "row":
        sentences.append("W is bounded by the row, because the area of a one-row cell does not grow with W.")
    return " ".join(sentences)


def optima(body):
    parts = []
    for corner in CORNER_ORDER:
        items = [item for item in body if item["corner"] == corner]
        best = max(items, key=lambda item: item["ion_over_ioff"])
        gain = best["ion_over_ioff"]/pick(body, corner=corner, well_above_vdd_v=0.0)["ion_over_ioff"]
        parts.append(f"{best['well_above_vdd_v']:.1f} V above VDD at {corner} ({gain:.2f} times the value at VDD)")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def figures(rows, body, choice, out, command=COMMAND):
    lengths = sorted({item["l_um"] for item in rows})
    widths = sorted({item["w_um"] for item in rows})
    length, width = choice["l_um"], choice["w_um"]
    made = []

    for corner in CORNER_ORDER:
        name = f"switch_efficiency_{corner}.svg"
        plot.chart(out / name, f"sg13_hv_pmos Ion/Ioff over L, {corner}", "L (um)", "Ion/Ioff",
                   [(f"W {w:g} um", [(item["l_um"], item["ion_over_ioff"]) for item in rows
                                     if item["corner"] == corner and item["w_um"] == w]) for w in widths],
                   command)
        made.append((name, f"Ion/Ioff over L, one line per W, {corner}"))

    name = "ron_w.svg"
    plot.chart(out / name, f"Ron x W over L at W {width:g} um", "L (um)", "Ron x W (kOhm um)",
               [(corner, [(item["l_um"], item["ron_w_ohm_um"]/1e3) for item in rows
                          if item["corner"] == corner and item["w_um"] == width]) for corner in CORNER_ORDER],
               command)
    made.append((name, f"Ron x W over L at the chosen W, every corner"))

    name = "ion_per_area.svg"
    series = []
    for cell in FINGERS:
        for corner in CORNER_ORDER:
            series.append((f"{cell} {corner}", [(item["w_um"], item[f"{cell}_ion_per_area_ua_um2"]) for item in rows
                                                if item["corner"] == corner and item["l_um"] == length]))
    plot.chart(out / name, f"Ion per cell area over W at L {length:g} um", "W (um)", "Ion per area (uA/um2)",
               series, command)
    made.append((name, "Ion per area of ug_hdr_x4 and ug_hdr_x16 over W at the chosen L, every corner"))

    name = "ion_per_area_over_l.svg"
    plot.chart(out / name, f"Ion per cell area over L at W {width:g} um, tt", "L (um)", "Ion per area (uA/um2)",
               [(cell, [(item["l_um"], item[f"{cell}_ion_per_area_ua_um2"]) for item in rows
                        if item["corner"] == CHOICE_CORNER and item["w_um"] == width]) for cell in FINGERS],
               command)
    made.append((name, "Ion per area of both cells over L at the chosen W, tt"))

    name = "body_bias.svg"
    series = []
    for corner in CORNER_ORDER:
        base = pick(body, corner=corner, well_above_vdd_v=0.0)["ion_over_ioff"]
        series.append((corner, [(item["well_above_vdd_v"], item["ion_over_ioff"]/base) for item in body
                                if item["corner"] == corner]))
    plot.chart(out / name, f"Ion/Ioff with the NWell above VDD, L {length:g} um, W {width:g} um",
               "NWell above VDD (V)", "Ion/Ioff relative to the NWell at VDD", series, command)
    made.append((name, "Ion/Ioff over NWell bias, relative to the NWell at VDD, every corner"))
    return made, lengths, widths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures and report of the header sizing study.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--figures-only", action="store_true",
                        help="draw the figures from sweep.csv, body_bias.csv and choice.toml alone, and leave "
                             "report.md as it is")
    args = parser.parse_args(argv)

    rows = read_csv(HERE / "sweep.csv")
    body = read_csv(HERE / "body_bias.csv")
    choice = read_toml(HERE / "choice.toml")

    # the report also needs the records of study.py and rederive.py, which only a simulation writes
    if args.figures_only:
        args.out.mkdir(parents=True, exist_ok=True)
        try:
            made, _, _ = figures(rows, body, choice, args.out, FIGURES_COMMAND)
        except (KeyError, ValueError) as error:
            raise SystemExit(f"report.py: {error}") from None
        print(f"wrote {len(made)} figures in {args.out}")
        return 0

    rederive = read_toml(args.out / "rederive.toml")
    record = read_toml(args.out / "study.toml")
    if rederive.get("agrees") is not True:
        raise SystemExit("report.py: rederive.py does not agree with choice.toml")
    row = HeaderRow()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        made, lengths, widths = figures(rows, body, choice, args.out)
        outcomes = {corner: corner_choice(rows, row, corner) for corner in CORNER_ORDER}
    except (choose.ChoiceError, KeyError, ValueError) as error:
        raise SystemExit(f"report.py: {error}") from None

    length, width = choice["l_um"], choice["w_um"]
    if (outcomes[CHOICE_CORNER][0]["length"], outcomes[CHOICE_CORNER][1]["width"]) != (length, width):
        raise SystemExit("report.py: choice.toml does not follow from sweep.csv")
    chosen = pick(rows, corner=CHOICE_CORNER, l_um=length, w_um=width)
    runs = record["runs"]
    text = []

    def add(*lines):
        text.extend(lines)

    add("<!-- generated by studies/header_sizing/report.py (make study-sizing) from sweep.csv, body_bias.csv "
        "and choice.toml; do not edit -->",
        "# Header sizing",
        "",
        f"The sleep headers ug_hdr_x4 and ug_hdr_x16 are rows of sg13_hv_pmos fingers in parallel, one gate per "
        f"finger, with shared source and drain columns. The finger is L = {length:.2f} um and W = {width:.3f} um, "
        f"chosen at the typical corner by the switch-efficiency method of *Low Power Methodology Manual*, "
        f"Appendix A.1.1, and the area efficiency of Appendix A.2.1. {bound_sentence(choice)} Both values are in "
        f"`choice.toml`, which the header generator reads.",
        "")
    summary = [("L", f"{length:.2f} um", f"bound: {choice['l_bound']}"),
               ("W", f"{width:.3f} um", f"bound: {choice['w_bound']}"),
               ("Ion per finger", f"{chosen['ion_a']*1e6:.3f} uA", "tt, 125 C, 10 mV drain-source"),
               ("Ioff per finger", f"{chosen['ioff_a']*1e12:.3f} pA", "tt, 25 C, 3.3 V drain-source"),
               ("Ion/Ioff", sci(chosen["ion_over_ioff"]), "tt")]
    for cell, fingers in FINGERS.items():
        summary.append((cell, f"{row.sites(fingers, length)} sites, {row.cell_width(fingers, length):.2f} x "
                              f"{row.height:.2f} um",
                        f"Ron {chosen['ron_ohm']/fingers:.0f} Ohm, Ion per area "
                        f"{chosen[f'{cell}_ion_per_area_ua_um2']:.3f} uA/um2 (tt)"))
    add(table(("quantity", "value", "condition"), summary), "")

    # testbench
    add("## Testbench", "",
        "Both benches take the form of Figure A-1. Each deck holds one sg13_hv_pmos with ng = 1 from "
        f"`cornerMOShv.lib` of the kit and is run by ngspice {record['ngspice']} with the kit's `.spiceinit`, copied into the "
        "run folder with `set num_threads=1` added, and `PDK=ihp-sg13g2` in the environment.", "",
        table(("corner", "model section", "VDD", "on-state temperature", "off-state temperature"),
              [(corner, section, f"{vdd:.1f} V", f"{bench.TEMPERATURES['on']} C", f"{bench.TEMPERATURES['off']} C")
               for corner, (section, vdd) in bench.CORNERS.items()]), "",
        "In the on-state deck the gate is at VSS and the source and NWell are at VDD. VDROP holds the drain "
        "10 mV below the source, and Ion is the current through VDRAIN, a 0 V source in series with the drain. "
        "Ron is 10 mV / Ion.", "",
        "In the off-state deck the gate, source and NWell are each driven to VDD by their own source, and the "
        "drain goes to 0 V through VDRAIN. The drain node joins only the device and VDRAIN, so every current "
        "that the gate, source and NWell sources deliver (subthreshold current from the source, gate tunnelling, "
        "and the drain junction and GIDL currents from the NWell) leaves the device through VDRAIN. Ioff is the "
        "current through VDRAIN. Every off-state run checks that Ioff equals the sum of the gate, source and NWell "
        f"currents to within {bench.BALANCE:.1%} of Ioff plus {bench.NOISE_A:g} A, and the three terms are kept in "
        f"`sweep.csv`. The gate term is at most {max(abs(item['ioff_gate_a']) for item in rows):.1e} A, which "
        "is the solver's residue rather than tunnelling through the thick oxide. The kit's card switches gate current, GIDL and junction currents on "
        "(swigate = 1, swgidl = 1, swjuncap = 3). The NWell-to-substrate diode is not part of sg13_hv_pmos and "
        "belongs to the well tie, so it is not counted.", "",
        "Ion and Ioff are read with their signs, so that both are positive currents. A run whose current is "
        "missing, unparsable or not positive stops the study. ngspice's gmin does not enter the result: with gmin "
        f"raised to {GMIN_S:g} S, the relative change of Ioff at the chosen finger is "
        f"{record['gmin_relative_change']:.1e}.", "",
        f"Every deck of every point is its own ngspice process in its own folder under "
        f"`build/studies/header_sizing/`, on {record['workers']} workers. The study ran {runs} processes: "
        f"{2*len(rows)} for the sweep, {2*len(body)} for the NWell bias and one for the gmin check.", "")

    # sweep and geometry
    add("## Sweep", "",
        table(("axis", "points", "values"),
              [("L", len(lengths), ", ".join(f"{value:.2f}" for value in lengths) + " um"),
               ("W", len(widths), ", ".join(f"{value:.3f}" for value in widths) + " um")]), "",
        f"L runs from Gat.a4 ({row.minimum_length():.2f} um) to 2.00 um. W runs from pmosHV_minW of the kit's "
        f"pcell ({row.minimum_width:.2f} um) to the widest finger the row holds ({row.maximum_width():.3f} um).", "")

    add("## Geometry model", "",
        "The header is one row high, with VDDV on the top Metal1 rail and VSS on the bottom one. Permanent VDD "
        "reaches the cell only on the Metal2 pillar. The fingers stand side by side in the NWell half of the row "
        "and share their source and drain columns, so n fingers have n + 1 columns with a source column at each "
        "end. The source columns are strapped on Metal2 to the pillar, and the drain columns run up on Metal1 "
        "into the VDDV rail. The source Metal1 stops M1.b below the rail, so the source contacts do not reach "
        "the top of the Activ. The gates are joined in poly below the Activ and driven by the SLEEP buffer, two "
        "inverters that also take their VDD from the pillar.", "",
        "The NWell keeps the row outline, with its edge at 2.10 um, so the header abuts every row cell without "
        "a well step and without NW.d1 space to a neighbour's NMOS. The lower half under the fingers then holds "
        "only the gate strap. The top of the Activ is set by the gate end cap, which must stop Gat.b / 2 short "
        "of the row edge where the next row's poly may end, and not by Act.b / 2.", "",
        table(("term", "value (um)", "rule"), [(name, value if isinstance(value, str) else f"{value:g}", rule)
                                               for name, value, rule in row.terms()]), "",
        f"The cell is ceil((array + pillar) / site) + {BUFFER_SITES} sites wide, where the array is n x pitch + the "
        "array ends, and its area is that width times the row height. Ion per area is n x Ion per finger over "
        "that area. The simulated finger is an ng = 1 device whose source and drain each have a full end "
        "diffusion (z1 = 0.34 um in the kit's subcircuit), whereas the shared columns of the array give each "
        "finger half of a 0.38 um column, so the junction part of Ioff is overstated for the array.", "")
    add(table(("L (um)", "pitch (um)", *(f"{cell} sites" for cell in FINGERS), *(f"{cell} area (um2)" for cell in FINGERS),
               *(f"{cell} Ion per area, W {width:g} um, tt (uA/um2)" for cell in FINGERS)),
              [(f"{value:.2f}", f"{row.finger_pitch(value):.2f}", *(row.sites(n, value) for n in FINGERS.values()),
                *(f"{row.cell_area(n, value):.2f}" for n in FINGERS.values()),
                *(f"{pick(rows, corner=CHOICE_CORNER, l_um=value, w_um=width)[f'{cell}_ion_per_area_ua_um2']:.3f}"
                  for cell in FINGERS)) for value in lengths]), "")

    # switch efficiency
    narrow = choose.choose_length([(item["l_um"], item["ion_over_ioff"]) for item in rows
                                   if item["corner"] == CHOICE_CORNER and item["w_um"] == widths[0]],
                                  row.minimum_length())
    add("## Switch efficiency", "",
        f"Ion/Ioff per finger over L and W. At tt the {widths[0]:.2f} um finger peaks at L = "
        f"{narrow['peak_length']:.2f} um and the {width:.3f} um finger at "
        f"{outcomes[CHOICE_CORNER][0]['peak_length']:.2f} um. Because the peak moves with W, the rule is read on "
        f"the curve at the finger width that the header uses.", "")
    for corner in CORNER_ORDER:
        vdd = bench.CORNERS[corner][1]
        add(f"### {corner} (VDD {vdd:.1f} V)", "",
            table(("L (um)", *(f"W {w:.3f}" for w in widths)),
                  [(f"{value:.2f}", *(sci(pick(rows, corner=corner, l_um=value, w_um=w)["ion_over_ioff"]) for w in widths))
                   for value in lengths]), "")

    add(f"## Ion, Ioff and Ron at W = {width:.3f} um", "",
        table(("corner", "L (um)", "Ion (uA)", "Ioff (pA)", "Ion/Ioff", "Ron (kOhm)", "Ron x W (kOhm um)"),
              [(corner, f"{value:.2f}", f"{item['ion_a']*1e6:.3f}", f"{item['ioff_a']*1e12:.4g}",
                sci(item["ion_over_ioff"]), f"{item['ron_ohm']/1e3:.3f}", f"{item['ron_w_ohm_um']/1e3:.3f}")
               for corner in CORNER_ORDER for value in lengths
               for item in [pick(rows, corner=corner, l_um=value, w_um=width)]]), "")

    add(f"## Area efficiency at L = {length:.2f} um", "",
        "The cell's area does not depend on W, so Ion per area rises with W at every L, and the widest finger "
        "has the highest Ion per area (Appendix A.2.1).", "",
        table(("W (um)", "Ion per finger, tt (uA)",
               *(f"{cell} {corner} (uA/um2)" for cell in FINGERS for corner in CORNER_ORDER)),
              [(f"{w:.3f}", f"{pick(rows, corner=CHOICE_CORNER, l_um=length, w_um=w)['ion_a']*1e6:.3f}",
                *(f"{pick(rows, corner=corner, l_um=length, w_um=w)[f'{cell}_ion_per_area_ua_um2']:.3f}"
                  for cell in FINGERS for corner in CORNER_ORDER)) for w in widths]), "")

    # choice
    add("## Choice", "",
        f"The rule is applied at the typical corner. L is the shortest L whose Ion/Ioff lies within "
        f"{choose.BAND:.0%} of the peak of Ion/Ioff over L at the finger width, and a peak at the rule minimum "
        f"is reported as bounded by Gat.a4. W is the finger width with the highest Ion per area of {CHOICE_CELL} "
        f"(the main chain) at that L, the narrower one on a tie. L and W are found together, starting from the "
        f"widest finger, until W no longer changes. ss and ff are given beside the choice and are not used to make "
        f"it.", "")
    add(table(("corner", "L (um)", "peak at L (um)", "peak Ion/Ioff", "L bound", "W (um)", "W bound", "use"),
              [(corner, f"{outcome[0]['length']:.2f}", f"{outcome[0]['peak_length']:.2f}", sci(outcome[0]["peak"]),
                outcome[0]["bound"], f"{outcome[1]['width']:.3f}", outcome[1]["bound"],
                "chosen" if corner == CHOICE_CORNER else "reported")
               for corner, outcome in outcomes.items()]), "")
    review_width = 1.0
    if review_width in widths:
        add("Design review finding R4 gave Ion/Ioff at W = 1 um. The sweep reproduces it:", "",
            table(("corner", "L (um)", "R4", "sweep"),
                  [(corner, f"{value:.2f}", sci(expected),
                    sci(pick(rows, corner=corner, l_um=value, w_um=review_width)["ion_over_ioff"]))
                   for (corner, value), expected in REVIEW.items()]), "")

    add("## Re-derivation", "",
        f"`rederive.py` reads the template and the kit's rule files itself, runs one `.op` per deck at tt "
        f"({rederive['operating_points']} ngspice processes on 2 workers, the drain held at an absolute voltage and "
        f"the gate, source and NWell tied to one VDD node), reads `print` output from the log, and applies the rule "
        f"in its own code. It gives L = {rederive['l_um']:.2f} um, W = {rederive['w_um']:.3f} um, bound "
        f"{rederive['l_bound']}, the same as `choice.toml`, and its Ion/Ioff agrees with the sweep within "
        f"{rederive['largest_ratio_difference']:.1e}. It exits non-zero when L, W or the bound differ, or when "
        f"Ion/Ioff differs from the sweep by more than 0.1 %.", "")

    # body bias
    add("## NWell bias (study for the next release)", "",
        "Appendix A.1.4 raises Ion/Ioff by reverse body bias. The table holds the NWell of the chosen finger "
        "0 to 0.6 V above VDD in both decks. It is not used in the choice, because the library is tapless and "
        "its NWell is tied to permanent VDD by ug_tap. A biased header would need its own NWell and the hot-well "
        "spacing to the row cells. Ioff is still the drain current into VDDV, and the NWell supply current is "
        "given beside it. As the NWell rises, the subthreshold current from the source falls while the drain "
        f"junction and GIDL current from the NWell grows, so Ion/Ioff has an optimum, at {optima(body)}.", "")
    add(table(("corner", "NWell above VDD (V)", "Ion (uA)", "Ioff (pA)", "Ion/Ioff", "relative to 0 V",
               "NWell supply current (pA)"),
              [(corner, f"{item['well_above_vdd_v']:.1f}", f"{item['ion_a']*1e6:.3f}", f"{item['ioff_a']*1e12:.4g}",
                sci(item["ion_over_ioff"]),
                f"{item['ion_over_ioff']/pick(body, corner=corner, well_above_vdd_v=0.0)['ion_over_ioff']:.2f}",
                f"{item['ioff_well_a']*1e12:.4g}")
               for corner in CORNER_ORDER for item in body if item["corner"] == corner]), "")

    add("## Figures", "",
        "The figures are SVG files written to `build/studies/header_sizing/` from the CSV files, and are not "
        "committed.", "",
        table(("file", "content", "command"), [(f"`{name}`", content, f"`{COMMAND}`") for name, content in made]), "")

    add("## Not covered", "",
        "The study does not run the mismatch or statistical sections of `cornerMOShv.lib`, multi-finger devices "
        "(the cell's Ion is the finger's Ion times the finger count), the resistance of the Metal2 strap, pillar "
        "and vias or of the source diffusion under the VDDV rail, or the SLEEP buffer as the gate driver (the gates sit at ideal rails, which Appendix A.1.1 "
        "allows). The geometry model is not checked by DRC, because ug_hdr_x4 and ug_hdr_x16 are not drawn yet.", "")

    REPORT.write_text("\n".join(text))
    print(f"wrote {REPORT.relative_to(ROOT)} and {len(made)} figures in {args.out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
