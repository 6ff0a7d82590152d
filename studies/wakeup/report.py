import csv
import re
from dataclasses import dataclass
from pathlib import Path

from . import experiments

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SWEEP_CSV = HERE / "sweep.csv"
REPORT = HERE / "report.md"
COMMAND = "studies/wakeup/report.py (make study-wakeup)"
DATASHEET = {"ug_hdr_x4": ROOT / "cells" / "ug_hdr_x4" / "datasheet.md",
             "ug_hdr_x16": ROOT / "cells" / "ug_hdr_x16" / "datasheet.md"}
IOFF_COLUMN = "slow_3p00V_125C extracted"

TYPICAL, SLOW, FAST = "typ_3p30V_25C", "slow_3p00V_125C", experiments.FF.name
LOCKED = (TYPICAL, SLOW)
CORNERS = (TYPICAL, SLOW, FAST)

# half the trickle phase at 40 MHz
T95_LIMIT_NS = experiments.MAIN_DELAY_NS/2
INRUSH_LIMIT_MA = 2.0
DROOP_SHARE = 0.05
SLEEP_IOFF_FACTOR = 2.0
INPUT_LIMIT_PA = 1000.0
SETTLED_MV = 1.0

# figures of the report, with their spec names
FIGURES = {
    "trickle_t95_ns": ("wakeup.trickle_t95_ns", "ns", "trickle SLEEP falling to VDDV at 95 % at every cell, main chain off"),
    "t99_ns": ("wakeup.t99_ns", "ns",
               "trickle SLEEP falling to the last crossing of VDDV through 99 % at every cell, main chain 50 ns later"),
    "inrush_ma": ("wakeup.inrush_ma", "mA", "peak VDD current during wake-up, SW_CLK stopped"),
    "reset_inrush_ma": ("wakeup.reset_inrush_ma", "mA", "peak VDD current when the controller is reset asleep"),
    "main_step_mv": ("wakeup.main_step_mv", "mV", "largest VDDV step as the main chain turns on"),
    "droop_mv": ("droop.vddv_min_mv", "mV", "VDD less the least VDDV at any cell over ten cycles at 40 MHz"),
    "region_sleep_vdd_na": ("region_sleep.vdd_na", "nA", "VDD current asleep after 10 us"),
    "region_sleep_input_pa": ("region_sleep.input_pa", "pA", "largest current of a held input asleep"),
    "region_sleep_vddv_mv": ("region_sleep.vddv_mv", "mV", "highest VDDV 10 us after VDDV was at 0 V, asleep"),
    "entered_vddv_mv": ("region_sleep.entered_vddv_mv", "mV",
                        "least VDDV 10 us after the headers turn off from the on state"),
}
CHOICE = ("trickle_t95_ns", "inrush_ma", "reset_inrush_ma")


class ReportError(Exception):
    """A sweep or a kit figure that the report cannot use."""


@dataclass(frozen=True)
class Headers:
    ioff_trickle_na: float
    ioff_main_na: float
    main: int

    def summed_na(self, trickle):
        return trickle*self.ioff_trickle_na + self.main*self.ioff_main_na


def ioff_na(path, column=IOFF_COLUMN):
    """Ioff of a header from the DC table of its datasheet, in nA."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None
    header = next((line for line in lines if line.startswith("| figure |")), None)
    row = next((line for line in lines if line.startswith("| Ioff |")), None)
    if header is None or row is None:
        raise ReportError(f"{path}: no table with an Ioff row")
    names = [cell.strip() for cell in header.strip("|").split("|")]
    values = [cell.strip() for cell in row.strip("|").split("|")]
    if column not in names or len(values) != len(names):
        raise ReportError(f"{path}: no column {column!r} in the Ioff row")
    match = re.fullmatch(r"([0-9.eE+-]+) nA", values[names.index(column)])
    if not match:
        raise ReportError(f"{path}: Ioff {values[names.index(column)]!r} is not in nA")
    return float(match.group(1))


def headers(main, datasheet=DATASHEET):
    return Headers(ioff_na(datasheet["ug_hdr_x4"]), ioff_na(datasheet["ug_hdr_x16"]), main)


def limit(figure, corner, vdd, trickle, found):
    """Upper limit of a figure at a corner, or None where it is reported only."""
    if figure == "trickle_t95_ns" and corner in LOCKED:
        return T95_LIMIT_NS
    if figure in ("inrush_ma", "reset_inrush_ma") and corner == TYPICAL:
        return INRUSH_LIMIT_MA
    if figure == "droop_mv" and corner == SLOW:
        return DROOP_SHARE*vdd*1e3
    if figure == "region_sleep_vdd_na" and corner == SLOW:
        return SLEEP_IOFF_FACTOR*found.summed_na(trickle)
    if figure == "region_sleep_input_pa" and corner in LOCKED:
        return INPUT_LIMIT_PA
    return None


def meets(value, bound):
    return bound is None or value <= bound


def judged(table, trickle, figure, vdd, found):
    """(corner, value, limit) where the figure is judged, for one trickle count."""
    rows = []
    for corner, figures in table[trickle].items():
        bound = limit(figure, corner, vdd[corner], trickle, found)
        if bound is None:
            continue
        if figure not in figures:
            raise ReportError(f"Nt={trickle} {corner}: no {figure}")
        rows.append((corner, figures[figure], bound))
    if not rows:
        raise ReportError(f"Nt={trickle}: {figure} is judged at no corner of the sweep")
    return rows


def passes(table, trickle, vdd, found, figures=CHOICE):
    return all(meets(value, bound) for figure in figures for _, value, bound in judged(table, trickle, figure, vdd, found))


def choose(table, vdd, found):
    """The least trickle count that meets the trickle and in-rush limits at every corner they are judged at."""
    for trickle in sorted(table):
        if passes(table, trickle, vdd, found):
            return trickle
    return None


def shortfall(table, vdd, found):
    """What would let some count pass when none does."""
    least = min(table)
    remedies = []
    if not passes(table, least, vdd, found, ("inrush_ma", "reset_inrush_ma")):
        remedies.append(f"a weaker trickle header, because even Nt = {least} draws more in-rush than "
                        f"{INRUSH_LIMIT_MA:g} mA")
    fitting = [trickle for trickle in sorted(table) if passes(table, trickle, vdd, found, ("inrush_ma", "reset_inrush_ma"))]
    if fitting:
        slowest = max(value for _, value, _ in judged(table, fitting[-1], "trickle_t95_ns", vdd, found))
        remedies.append(f"a longer trickle phase, because Nt = {fitting[-1]}, the most that meets the in-rush limit, "
                        f"needs {slowest:.1f} ns to reach 95 %, so the phase would have to be at least "
                        f"{2*slowest:.0f} ns")
    return remedies


# sweep

COLUMNS = ("nt", "corner", "process", "vdd_v", "temp_c", "figure", "value", "unit", "where", "run")


def unit(figure):
    suffix = figure.rsplit("_", 1)[-1]
    return {"ns": "ns", "ma": "mA", "mv": "mV", "ua": "uA", "na": "nA", "pa": "pA", "ohm": "Ohm"}.get(suffix, "count")


def read(path=SWEEP_CSV):
    try:
        with open(path, newline="") as handle:
            first = handle.readline()
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None
    if not first.startswith("# generated by"):
        raise ReportError(f"{path}: the first line does not say what generated it")
    facts = dict(re.findall(r"(\w+)=([^,\s]+)", first.split(":", 1)[1] if ":" in first else ""))
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows, facts


def tables(rows, path=SWEEP_CSV):
    """{nt: {corner: {figure: value}}}, the runs by the same keys, the supplies and the rail figures by nt."""
    table, runs, vdd, rail = {}, {}, {}, {}
    try:
        for row in rows:
            trickle, value = int(row["nt"]), float(row["value"])
            if row["corner"] == "layout":
                rail.setdefault(trickle, {})[row["figure"]] = value
                continue
            table.setdefault(trickle, {}).setdefault(row["corner"], {})[row["figure"]] = value
            runs.setdefault(trickle, {}).setdefault(row["corner"], {})[row["figure"]] = (row["run"], row["where"])
            vdd[row["corner"]] = float(row["vdd_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: a garbled row ({error!r})") from None
    for trickle, corners in table.items():
        for corner in CORNERS:
            missing = [figure for figure in FIGURES if figure not in corners.get(corner, {})]
            if missing:
                raise ReportError(f"{path}: Nt={trickle} {corner} lacks {', '.join(missing)}")
    return table, runs, vdd, rail


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def results(table, runs, vdd, found):
    lines = ["| figure | Nt | corner | value | limit | verdict | worst at | run |", "|---|---|---|---|---|---|---|---|"]
    for figure, (name, units, _) in FIGURES.items():
        for trickle in sorted(table):
            for corner in CORNERS:
                value = table[trickle][corner][figure]
                bound = limit(figure, corner, vdd[corner], trickle, found)
                verdict = "reported" if bound is None else ("meets" if meets(value, bound) else "fails")
                run, where = runs[trickle][corner][figure]
                lines.append(f"| `{name}` | {trickle} | {corner} | {number(value)} {units} | "
                             f"{'' if bound is None else f'{number(bound)} {units}'} | {verdict} | {where} | `{run}` |")
    return lines


def checks(table):
    lines = ["| Nt | corner | main delay in reset (ns) | reset SLEEP gap to CLK (ns) | average VDD current at 40 MHz (uA) | "
             "DIN toggles | VDDV drift over the last 1 us asleep (mV) |", "|---|---|---|---|---|---|---|"]
    for trickle in sorted(table):
        for corner in CORNERS:
            figures = table[trickle][corner]
            lines.append(f"| {trickle} | {corner} | {figures['reset_main_delay_ns']:.2f} | "
                         f"{figures['reset_edge_gap_ns']:.2f} | {figures['droop_supply_ua']:.2f} | "
                         f"{figures['droop_din_toggles']:.0f} | {figures['region_sleep_vddv_drift_mv']:.3f} |")
    return lines


def drift_text(table):
    """A note where VDDV is still moving at the end of the sleep run."""
    drift, trickle, corner = max((table[trickle][corner]["region_sleep_vddv_drift_mv"], trickle, corner)
                                 for trickle in table for corner in CORNERS)
    entered = min((table[count][name]["entered_vddv_mv"], count, name) for count in table for name in CORNERS)
    floats = (f" The region that enters sleep from the on state (run entered) floats near VDD instead, with VDDV "
              f"at least {entered[0]:.0f} mV after 10 us (Nt = {entered[1]}, {entered[2]}). Its currents are not "
              f"reported, because they changed by up to a factor of ten when the largest step of one such run was "
              f"cut from 10 ns to 1 ns, while VDDV kept five digits.")
    if drift < SETTLED_MV:
        return "\n" + floats.strip() + "\n"
    return (f"\nVDDV is still rising at the end of the sleep run, by up to {drift:.1f} mV in the last microsecond "
            f"(Nt = {trickle}, {corner}). The sleep figures are therefore those 10 us after VDDV was at 0 V, and not "
            f"those at the balance of header and region leakage, which lies higher. With VDDV low every header "
            f"sees its whole VDS and every held input its largest bias, so the limited currents are taken "
            f"there.{floats}\n")


def rail_lines(rail):
    if not rail:
        raise ReportError(f"{SWEEP_CSV}: no rail figures")
    names = sorted({name for figures in rail.values() for name in figures})
    lines = ["| Nt | " + " | ".join(names) + " |", "|---|" + "---|"*len(names)]
    for trickle in sorted(rail):
        lines.append(f"| {trickle} | " + " | ".join(f"{rail[trickle].get(name, float('nan')):.4g}" for name in names) + " |")
    return lines


def main():
    rows, facts = read()
    table, runs, vdd, rail = tables(rows)
    found = headers(int(facts.get("main", 0)) or 2)
    chosen = choose(table, vdd, found)
    counts = ", ".join(str(trickle) for trickle in sorted(table))
    if chosen is None:
        choice = ("No trickle count of the sweep meets both the trickle and the in-rush limits. Either of these would: "
                  + " or ".join(shortfall(table, vdd, found)) + ".")
    else:
        t95 = max(value for _, value, _ in judged(table, chosen, "trickle_t95_ns", vdd, found))
        inrush = table[chosen][TYPICAL]["inrush_ma"]
        choice = (f"Nt = {chosen} is the least count that meets the trickle and in-rush limits. It reaches 95 % in at "
                  f"most {t95:.1f} ns at the locked corners and draws {inrush:.2f} mA at {TYPICAL} with SW_CLK stopped.")
    start, stop = experiments.droop_window()
    trickle_ns, main_ns = experiments.reset_times()

    text = f"""<!-- generated by {COMMAND} from sweep.csv; do not edit -->
# Wake-up of the pgctl switched region

The switched region of pgctl (rows 2 and 3 of the routed block) is supplied on VDDV through two chains of headers.
The trickle chain of Nt `ug_hdr_x4` turns on first and charges VDDV, and the main chain of {found.main}
`ug_hdr_x16` follows two clock edges ({experiments.MAIN_DELAY_NS:g} ns at 40 MHz) later. The region holds six
`ug_dfrbp_1` clocked by `sw_clk` and reset by `sw_rst_b`. This study simulates the region as extracted from the
routed block for Nt = {counts} and chooses Nt.

{choice}

## Testbench

The region is one subcircuit (`wakeup_region`) built from the routed DEF, its SPEF and the extracted cell
netlists. Every port is driven by an ideal source, and VDD and every input pass a 0 V source so that their
currents are known. Every edge is a straight ramp of {experiments.SLEW_NS:g} ns (20 to 80 %). Each run is one
ngspice run in its own folder with one thread. The largest time step is {experiments.MAX_STEP_PS:g} ps, or
{experiments.SLEEP_MAX_STEP_NS:g} ns in the sleep run. Runs that start asleep set every VDDV node to 0 V with
`.ic` for the operating point.

| run | stimulus | length |
|---|---|---|
| trickle | trickle SLEEP falls at {experiments.START_NS:g} ns, main SLEEP high, SW_CLK, DIN and SW_RST_B low | {experiments.TRICKLE_STOP_NS:g} ns |
| wakeup | as trickle, and main SLEEP falls {experiments.MAIN_DELAY_NS:g} ns after the trickle SLEEP | {experiments.WAKE_STOP_NS:g} ns |
| reset | SW_CLK at 40 MHz, trickle SLEEP falls at {trickle_ns:g} ns ({experiments.RESET_LEAD_NS:g} ns ahead of a rising edge), main SLEEP at the second rising edge after it ({main_ns:g} ns), DIN and SW_RST_B low | {experiments.RESET_STOP_NS:g} ns |
| droop | both chains on from the operating point, SW_CLK at 40 MHz, DIN pattern, SW_RST_B high, measured from {start:g} to {stop:g} ns | {stop + 1:g} ns |
| sleep | every SLEEP high, SW_CLK low, DIN and SW_RST_B high, figures at {experiments.SLEEP_STOP_NS/1000:g} us | {experiments.SLEEP_STOP_NS/1000 + experiments.SLEEP_MAX_STEP_NS/1000:g} us |
| entered | every header on, then every SLEEP high at {experiments.START_NS:g} ns, SW_CLK low, DIN and SW_RST_B high, VDDV at {experiments.SLEEP_STOP_NS/1000:g} us | {experiments.SLEEP_STOP_NS/1000 + experiments.SLEEP_MAX_STEP_NS/1000:g} us |

Times are taken from the 50 % crossing of the trickle SLEEP. A cell's VDDV is the node of the rail to which its
supply pins connect, and a figure of every cell is the worst over them. The reset run puts the trickle SLEEP just
ahead of a rising edge, the phase that leaves the trickle chain the least time, and the main SLEEP at the edge
itself without the synchroniser's delay. The DIN pattern holds {experiments.ACTIVITY*experiments.DROOP_CYCLES:.0f}
toggle in the ten measured cycles ({experiments.ACTIVITY:g} a cycle), placed by a generator with seed
{experiments.SEED}, and changes at the falling CLK edges. The main step is the largest excursion of VDDV at any
cell, up or down, from its value as the main SLEEP crosses 50 % to the end of the run.

| corner | models | VDD | temperature |
|---|---|---|---|
| {TYPICAL} | mos_tt | 3.3 V | 25 C |
| {SLOW} | mos_ss | 3.0 V | 125 C |
| {FAST} (report only) | mos_ff | 3.6 V | -40 C |

## Results

Every figure is from one run of `python -m wakeup.run` ({facts.get('runs', '?')} ngspice runs on
{facts.get('workers', '?')} workers in {facts.get('minutes', '?')} min). Run folders are named relative to
`{facts.get('out', '?')}`. The sleep current limit is {SLEEP_IOFF_FACTOR:g} times the headers' summed Ioff at
{SLOW} from their datasheets ({found.ioff_trickle_na:g} nA a `ug_hdr_x4`, {found.ioff_main_na:g} nA a `ug_hdr_x16`).

{chr(10).join(results(table, runs, vdd, found))}

Checks of the stimulus and the operating state:

{chr(10).join(checks(table))}
{drift_text(table)}

![VDDV during wake-up](vddv.svg)

![VDD current during wake-up](current.svg)

## Rail

The VDDV rail's end-to-end resistance as one strip of its width, length and sheet resistance, against the ladder
that the region's subcircuit holds:

{chr(10).join(rail_lines(rail))}
"""
    REPORT.write_text(text)
    return REPORT


if __name__ == "__main__":
    main()
