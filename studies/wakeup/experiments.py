import random
from dataclasses import dataclass, field
from pathlib import Path

from char.corners import Corner, ramp
from char.spice import SimulationError, preset, report, simulate

SLEW_NS = 0.4
PERIOD_NS = 25.0
MAIN_DELAY_NS = 2*PERIOD_NS
FF = Corner("ff_3p60V_m40C", "ff", 3.6, -40.0)

PORTS = ("VDD", "VSS", "TRICKLE_SLEEP", "MAIN_SLEEP", "SW_CLK", "DIN", "SW_RST_B", "Q5")
INPUTS = ("TRICKLE_SLEEP", "MAIN_SLEEP", "SW_CLK", "DIN", "SW_RST_B")

# timelines in ns, all fixed
MAX_STEP_PS = 20
SLEEP_MAX_STEP_NS = 10
START_NS = 5.0
TRICKLE_STOP_NS = 200.0
WAKE_STOP_NS = 250.0
FIRST_EDGE_NS = PERIOD_NS/2
RESET_EDGE = 1
RESET_LEAD_NS = 2.0
RESET_STOP_NS = 250.0
SETTLE_CYCLES = 2
DROOP_CYCLES = 10
SLEEP_STOP_NS = 10000.0
SLEEP_DRIFT_NS = 9000.0

# DIN pattern of the droop run
ACTIVITY = 0.1
SEED = 2024

T95 = 0.95
T99 = 0.99


class MeasurementError(SimulationError):
    """A figure that the experiment's runs do not give."""


@dataclass
class Run:
    name: str
    folder: Path
    figures: dict
    where: dict = field(default_factory=dict)


def nodes(region):
    """The distinct VDDV nodes of the region cells, in first-seen order, with the cells on each."""
    cells = dict(region.cells)
    if not cells:
        raise MeasurementError("the region names no cells on VDDV")
    found = {}
    for cell, node in cells.items():
        found.setdefault(str(node).lower(), []).append(cell)
    return found


def probe(node):
    return f"v(xregion.{node})"


def greatest(values):
    """(key, value) of the largest value; equal values go to the first key."""
    if not values:
        raise MeasurementError("no values to choose from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    if not values:
        raise MeasurementError("no values to choose from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def per_cell(region, values, prefix):
    """Each cell's value from the measure of its node."""
    found = {}
    for index, (node, cells) in enumerate(nodes(region).items()):
        for cell in cells:
            found[cell] = values[f"{prefix}{index}"]
    return found


# stimulus

def edge(t50, before, after):
    """PWL points of one straight ramp centred on t50 (ns)."""
    half = ramp(SLEW_NS)/2
    return [(t50 - half, before), (t50 + half, after)]


def pwl(start, points):
    text = " ".join(f"{time:.6g}n {level:.6g}" for time, level in [(0.0, start), *points])
    return f"pwl({text})"


def clock(vdd, first=FIRST_EDGE_NS):
    full = ramp(SLEW_NS)
    return (f"pulse(0 {vdd:g} {first - full/2:.6g}n {full:.6g}n {full:.6g}n {PERIOD_NS/2 - full:.6g}n "
            f"{PERIOD_NS:g}n)")


def din_pattern(cycles, settle=SETTLE_CYCLES, seed=SEED, activity=ACTIVITY):
    """D level in each cycle, with round(activity*cycles) toggles at cycles after the settling ones drawn from a
    seeded generator."""
    count = round(activity*(cycles - settle))
    toggles = set(random.Random(seed).sample(range(settle, cycles), count))
    level, levels = 0, []
    for cycle in range(cycles):
        if cycle in toggles:
            level = 1 - level
        levels.append(level)
    return levels


def din_wave(vdd, levels):
    """DIN changes at the falling CLK edges, half a period away from the rising ones."""
    points, level = [], 0
    for cycle, new in enumerate(levels):
        if new != level:
            points += edge(PERIOD_NS*(cycle + 1), level*vdd, new*vdd)
            level = new
    return pwl(0.0, points) if points else "dc 0"


def sources(corner, waves):
    """Ideal sources on every port; each input and VDD pass a 0 V probe so that its current is known."""
    lines = [f"VVDD vdd_source 0 {corner.vdd:g}", "VPVDD vdd_source vdd 0"]
    for name in INPUTS:
        net = name.lower()
        lines += [f"V{name} {net}_source 0 {waves[name]}", f"VP{name} {net}_source {net} 0"]
    lines.append("XREGION vdd 0 trickle_sleep main_sleep sw_clk din sw_rst_b q5 wakeup_region")
    return lines


def discharged(region):
    """The region starts asleep with VDDV at 0 V, set by .ic on the rail's nodes for the operating point."""
    wanted = list(nodes(region)) + [str(node).lower() for node in region.vddv_ends]
    return [".ic " + " ".join(f"v(xregion.{node})=0" for node in dict.fromkeys(wanted))]


def write_region(region, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* wake-up region"] + [f".include {Path(path).resolve()}" for path in region.netlists] + [region.text]
    path = folder / "region.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(folder, title, region, corner, body, names):
    netlist = write_region(region, folder)
    return simulate(folder, title, netlist, corner, body, names)


def control(stop_ns, step_ns, names, measures, extra=()):
    return [".control", *preset(names), f"tran {step_ns:g}n {stop_ns:g}n 0 {step_ns:g}n", *measures,
            *report(names), *extra, ".endc"]


def waves_file(region):
    """wrdata of the VDD current and every cell's VDDV, for the plots."""
    vectors = " ".join(["i(vpvdd)", *(probe(node) for node in nodes(region))])
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata waves.txt {vectors}"]


# experiments

def trickle(region, corner, folder):
    """Trickle chain alone: t95 and t99 at every cell and the peak VDD current, main chain held off."""
    vdd = corner.vdd
    waves = {"TRICKLE_SLEEP": pwl(vdd, edge(START_NS, vdd, 0)), "MAIN_SLEEP": f"dc {vdd:g}", "SW_CLK": "dc 0",
             "DIN": "dc 0", "SW_RST_B": "dc 0"}
    found = nodes(region)
    names = ["t_sleep", "peak"] + [f"{kind}{index}" for kind in ("t95_", "t99_") for index in range(len(found))]
    measures = [f"meas tran t_sleep when v(trickle_sleep)={vdd/2:.6g} fall=1",
                f"meas tran peak max i(vpvdd) from={START_NS - 1:g}n to={TRICKLE_STOP_NS:g}n"]
    for index, node in enumerate(found):
        measures += [f"meas tran t95_{index} when {probe(node)}={T95*vdd:.6g} rise=last",
                     f"meas tran t99_{index} when {probe(node)}={T99*vdd:.6g} rise=last"]
    body = [*sources(corner, waves), *discharged(region),
            *control(TRICKLE_STOP_NS, MAX_STEP_PS/1000, names, measures)]
    values = run_deck(folder, "wake-up region: trickle chain alone", region, corner, body, names)
    return trickle_figures(region, values, folder)


def trickle_figures(region, values, folder):
    t95 = {cell: value - values["t_sleep"] for cell, value in per_cell(region, values, "t95_").items()}
    t99 = {cell: value - values["t_sleep"] for cell, value in per_cell(region, values, "t99_").items()}
    cell, worst = greatest(t95)
    cell99, worst99 = greatest(t99)
    return Run("trickle", Path(folder), {"trickle_t95_ns": worst*1e9, "trickle_t99_ns": worst99*1e9,
                                         "trickle_inrush_ma": values["peak"]*1e3},
               {"trickle_t95_ns": cell, "trickle_t99_ns": cell99})


def wakeup(region, corner, folder, curves=True):
    """Trickle chain on at START_NS and the main chain MAIN_DELAY_NS later, CLK stopped low."""
    vdd = corner.vdd
    main = START_NS + MAIN_DELAY_NS
    waves = {"TRICKLE_SLEEP": pwl(vdd, edge(START_NS, vdd, 0)), "MAIN_SLEEP": pwl(vdd, edge(main, vdd, 0)),
             "SW_CLK": "dc 0", "DIN": "dc 0", "SW_RST_B": "dc 0"}
    found = nodes(region)
    kinds = ("t99_", "at_", "top_", "low_")
    names = ["t_sleep", "t_main", "peak"] + [f"{kind}{index}" for kind in kinds for index in range(len(found))]
    measures = [f"meas tran t_sleep when v(trickle_sleep)={vdd/2:.6g} fall=1",
                f"meas tran t_main when v(main_sleep)={vdd/2:.6g} fall=1",
                f"meas tran peak max i(vpvdd) from={START_NS - 1:g}n to={WAKE_STOP_NS:g}n"]
    for index, node in enumerate(found):
        measures += [f"meas tran t99_{index} when {probe(node)}={T99*vdd:.6g} rise=last",
                     f"meas tran at_{index} find {probe(node)} at={main:g}n",
                     f"meas tran top_{index} max {probe(node)} from={main:g}n to={WAKE_STOP_NS:g}n",
                     f"meas tran low_{index} min {probe(node)} from={main:g}n to={WAKE_STOP_NS:g}n"]
    extra = waves_file(region) if curves else []
    body = [*sources(corner, waves), *discharged(region),
            *control(WAKE_STOP_NS, MAX_STEP_PS/1000, names, measures, extra)]
    values = run_deck(folder, "wake-up region: trickle then main chain", region, corner, body, names)
    return wakeup_figures(region, values, folder)


def wakeup_figures(region, values, folder):
    t99 = {cell: value - values["t_sleep"] for cell, value in per_cell(region, values, "t99_").items()}
    at, top, low = (per_cell(region, values, kind) for kind in ("at_", "top_", "low_"))
    step = {cell: max(top[cell] - at[cell], at[cell] - low[cell]) for cell in at}
    cell99, worst99 = greatest(t99)
    cell_step, worst_step = greatest(step)
    return Run("wakeup", Path(folder), {"t99_ns": worst99*1e9, "inrush_ma": values["peak"]*1e3,
                                        "main_step_mv": worst_step*1e3,
                                        "main_delay_ns": (values["t_main"] - values["t_sleep"])*1e9},
               {"t99_ns": cell99, "main_step_mv": cell_step})


def reset_times():
    """Trickle and main SLEEP at 50 % in a controller reset: the trickle just ahead of a rising CLK edge, the
    main at the second rising edge after it."""
    trickle_ns = FIRST_EDGE_NS + RESET_EDGE*PERIOD_NS - RESET_LEAD_NS
    main_ns = FIRST_EDGE_NS + (RESET_EDGE + 1)*PERIOD_NS
    return trickle_ns, main_ns


def reset(region, corner, folder):
    """Controller reset while the region sleeps, CLK running."""
    vdd = corner.vdd
    trickle_ns, main_ns = reset_times()
    waves = {"TRICKLE_SLEEP": pwl(vdd, edge(trickle_ns, vdd, 0)), "MAIN_SLEEP": pwl(vdd, edge(main_ns, vdd, 0)),
             "SW_CLK": clock(vdd), "DIN": "dc 0", "SW_RST_B": "dc 0"}
    found = nodes(region)
    names = ["t_sleep", "t_main", "t_edge", "peak"] + [f"t99_{index}" for index in range(len(found))]
    measures = [f"meas tran t_sleep when v(trickle_sleep)={vdd/2:.6g} fall=1",
                f"meas tran t_main when v(main_sleep)={vdd/2:.6g} fall=1",
                f"meas tran t_edge when v(sw_clk)={vdd/2:.6g} rise={RESET_EDGE + 2}",
                f"meas tran peak max i(vpvdd) from={trickle_ns - 1:g}n to={RESET_STOP_NS:g}n"]
    measures += [f"meas tran t99_{index} when {probe(node)}={T99*vdd:.6g} rise=1" for index, node in enumerate(found)]
    body = [*sources(corner, waves), *discharged(region),
            *control(RESET_STOP_NS, MAX_STEP_PS/1000, names, measures)]
    values = run_deck(folder, "wake-up region: controller reset while asleep", region, corner, body, names)
    return reset_figures(region, values, folder)


def reset_figures(region, values, folder):
    t99 = {cell: value - values["t_sleep"] for cell, value in per_cell(region, values, "t99_").items()}
    cell, worst = greatest(t99)
    return Run("reset", Path(folder), {"reset_inrush_ma": values["peak"]*1e3, "reset_t99_ns": worst*1e9,
                                       "reset_main_delay_ns": (values["t_main"] - values["t_sleep"])*1e9,
                                       "reset_edge_gap_ns": (values["t_main"] - values["t_edge"])*1e9},
               {"reset_t99_ns": cell})


def droop_window():
    return SETTLE_CYCLES*PERIOD_NS, (SETTLE_CYCLES + DROOP_CYCLES)*PERIOD_NS


def droop(region, corner, folder):
    """Both chains on from the operating point, CLK at 40 MHz and the DIN pattern, SW_RST_B high."""
    vdd = corner.vdd
    start, stop = droop_window()
    levels = din_pattern(SETTLE_CYCLES + DROOP_CYCLES)
    waves = {"TRICKLE_SLEEP": "dc 0", "MAIN_SLEEP": "dc 0", "SW_CLK": clock(vdd), "DIN": din_wave(vdd, levels),
             "SW_RST_B": f"dc {vdd:g}"}
    found = nodes(region)
    names = ["supply", "peak"] + [f"low_{index}" for index in range(len(found))]
    measures = [f"meas tran supply avg i(vpvdd) from={start:g}n to={stop:g}n",
                f"meas tran peak max i(vpvdd) from={start:g}n to={stop:g}n"]
    measures += [f"meas tran low_{index} min {probe(node)} from={start:g}n to={stop:g}n"
                 for index, node in enumerate(found)]
    body = [*sources(corner, waves), *control(stop + 1, MAX_STEP_PS/1000, names, measures)]
    values = run_deck(folder, "wake-up region: supply droop at 40 MHz", region, corner, body, names)
    return droop_figures(region, corner, values, folder, levels)


def droop_figures(region, corner, values, folder, levels):
    cell, lowest = least(per_cell(region, values, "low_"))
    toggles = sum(1 for before, after in zip([0, *levels], levels) if before != after)
    return Run("droop", Path(folder), {"droop_mv": (corner.vdd - lowest)*1e3, "droop_supply_ua": values["supply"]*1e6,
                                       "droop_peak_ma": values["peak"]*1e3, "droop_din_toggles": toggles},
               {"droop_mv": cell})


def held(region, stop_ns, drift_ns, currents):
    """Names and measures of a run held asleep: VDDV of every cell at stop_ns and drift_ns, and the supply and
    input currents at stop_ns where currents is set."""
    found = nodes(region)
    names = [f"{kind}{index}" for kind in ("vddv_", "drift_") for index in range(len(found))]
    measures = []
    if currents:
        names = ["supply", *(f"in_{index}" for index in range(len(INPUTS))), *names]
        measures = [f"meas tran supply find i(vpvdd) at={stop_ns:g}n"]
        measures += [f"meas tran in_{index} find i(vp{name.lower()}) at={stop_ns:g}n"
                     for index, name in enumerate(INPUTS)]
    for index, node in enumerate(found):
        measures += [f"meas tran vddv_{index} find {probe(node)} at={stop_ns:g}n",
                     f"meas tran drift_{index} find {probe(node)} at={drift_ns:g}n"]
    return names, measures


def sleep(region, corner, folder):
    """Every header off, CLK low, DIN and SW_RST_B high, from VDDV at 0 V for 10 us.

    With VDDV low every header sees its whole VDS and every held input its largest bias, so the limited
    currents are taken here."""
    vdd = corner.vdd
    waves = {"TRICKLE_SLEEP": f"dc {vdd:g}", "MAIN_SLEEP": f"dc {vdd:g}", "SW_CLK": "dc 0", "DIN": f"dc {vdd:g}",
             "SW_RST_B": f"dc {vdd:g}"}
    names, measures = held(region, SLEEP_STOP_NS, SLEEP_DRIFT_NS, currents=True)
    body = [*sources(corner, waves), *discharged(region),
            *control(SLEEP_STOP_NS + SLEEP_MAX_STEP_NS, SLEEP_MAX_STEP_NS, names, measures)]
    values = run_deck(folder, "wake-up region: asleep with inputs held", region, corner, body, names)
    return sleep_figures(region, values, folder)


def sleep_figures(region, values, folder):
    inputs = {name: abs(values[f"in_{index}"]) for index, name in enumerate(INPUTS)}
    pin, largest = greatest(inputs)
    vddv = per_cell(region, values, "vddv_")
    drift = per_cell(region, values, "drift_")
    cell, highest = greatest(vddv)
    return Run("sleep", Path(folder), {"region_sleep_vdd_na": values["supply"]*1e9, "region_sleep_input_pa": largest*1e12,
                                       "region_sleep_vddv_mv": highest*1e3,
                                       "region_sleep_vddv_drift_mv": (highest - drift[cell])*1e3},
               {"region_sleep_input_pa": pin, "region_sleep_vddv_mv": cell})


def entered(region, corner, folder, stop_ns=SLEEP_STOP_NS, drift_ns=SLEEP_DRIFT_NS):
    """Every header on, then off at 5 ns with CLK low and DIN and SW_RST_B high, for 10 us.

    VDDV starts at its operating point near VDD and floats where header and region leakage balance."""
    vdd = corner.vdd
    off = pwl(0, edge(START_NS, 0, vdd))
    waves = {"TRICKLE_SLEEP": off, "MAIN_SLEEP": off, "SW_CLK": "dc 0", "DIN": f"dc {vdd:g}",
             "SW_RST_B": f"dc {vdd:g}"}
    names, measures = held(region, stop_ns, drift_ns, currents=False)
    body = [*sources(corner, waves), *control(stop_ns + SLEEP_MAX_STEP_NS, SLEEP_MAX_STEP_NS, names, measures)]
    values = run_deck(folder, "wake-up region: asleep from the on state with inputs held", region, corner, body, names)
    return entered_figures(region, values, folder)


def entered_figures(region, values, folder):
    # VDDV floats near VDD here, so the few pA of leakage that reach it are lost in the integration error of
    # the 10 ns steps: at 1 ns the currents of this run changed by up to a factor of ten, while VDDV kept five digits
    vddv = per_cell(region, values, "vddv_")
    drift = per_cell(region, values, "drift_")
    cell, lowest = least(vddv)
    return Run("entered", Path(folder), {"entered_vddv_mv": lowest*1e3,
                                         "entered_vddv_drift_mv": (lowest - drift[cell])*1e3},
               {"entered_vddv_mv": cell})


EXPERIMENTS = {"trickle": trickle, "wakeup": wakeup, "reset": reset, "droop": droop, "sleep": sleep, "entered": entered}


def jobs(region, corner, folder):
    """One job a run, each in its own folder."""
    folder = Path(folder)
    return [lambda name=name, function=function: function(region, corner, folder / name)
            for name, function in EXPERIMENTS.items()]


def merge(runs):
    """The figures of one region and corner, each with the run that made it."""
    figures, made_by = {}, {}
    for run in runs:
        for name, value in run.figures.items():
            if name in figures:
                raise MeasurementError(f"{run.folder}: {name} given by two runs")
            figures[name], made_by[name] = value, run
    return figures, made_by
