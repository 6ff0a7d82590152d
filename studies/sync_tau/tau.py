import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from char.corners import DELAY_THRESHOLD, LIMITS, Corner, load, ramp
from char.search import boundary
from char.spice import SimulationError, kit_folder, preset, simulate

ROOT = Path(__file__).resolve().parents[2]

# input ramps of the characteriser, 20 to 80 % in ns
SLEW = 0.4

# timeline in ns: a preparing CLK pulse stores the old D, then the measured edge, held high long enough for the
# slowest bisection run to resolve before CLK falls
PREPARE_RISE = 0.2
PREPARE_FALL = 1.2
EDGE = 5.0
HIGH = 6.0

# bisection window of dt (D crossing minus CLK crossing, ns): the early end captures, the late end does not
WINDOW = (-0.8, 0.2)
STEPS = 43

# sweep offsets |dt - dt0| in seconds, two a decade
OFFSETS = tuple(10.0**(-12 - index/2) for index in range(17))
# the nominal run has D this far ahead of the balance point (ns)
NOMINAL_LEAD = 1.0

# a fit takes the points slower than the nominal delay by more than BAND_MARGIN times that delay
BAND_MARGIN = 1.0
MIN_POINTS = 4
# a fit whose RMS residual exceeds this share of its tau does not describe an exponential resolution
LINE = 0.1
# a net within this share of the supply from a rail is at that rail
LEVEL = 0.1

EDGES = ("rise", "fall")
SIDES = ("captured", "kept")
# output: CLK to the last 50 % crossing of the output; latch: CLK to the latch's first node reaching a rail
MEASURES = ("output", "latch")


class TauError(Exception):
    """A sweep, fit or search that cannot give a resolution time constant."""


@dataclass(frozen=True)
class Numerics:
    reltol: float = 1e-5
    abstol: float = 1e-15
    vntol: float = 1e-9
    max_step_ps: float = 5.0

    def lines(self):
        return [f".options reltol={self.reltol:g} abstol={self.abstol:g} vntol={self.vntol:g}"]

    def analysis(self, stop):
        return f"tran 1p {stop!r} 0 {self.max_step_ps:g}p"

    def __str__(self):
        return (f"reltol {self.reltol:g}, abstol {self.abstol:g} A, vntol {self.vntol:g} V, "
                f"largest step {self.max_step_ps:g} ps")


BASE = Numerics()
TIGHT = Numerics(reltol=1e-6, abstol=1e-15, vntol=1e-10, max_step_ps=1.0)


@dataclass(frozen=True)
class Flop:
    name: str
    netlist: Path
    ports: tuple
    # probed output and whether it is the complement of the stored D
    output: str
    inverted: bool
    # the resolving latch (the node that D drives through the master's input gate, then its complement), then the
    # nodes that it drives through the open slave
    loop: tuple
    models: str = "hv"
    nets: dict = field(default_factory=dict)

    def instance(self):
        return f"XDUT {' '.join(self.nets.get(port, port.lower()) for port in self.ports)} {self.name}"

    def extra_models(self, corner):
        """The thin-oxide corner for a kit cell; char's deck writer already loads the thick-oxide one."""
        if self.models == "hv":
            return []
        return [f".lib {kit_folder() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}"]


def sync2(netlist=None):
    return Flop("ug_sync2rbp_1", Path(netlist or ROOT / "build" / "extracted" / "ug_sync2rbp_1.spice"),
                ("CLK", "D", "RESET_B", "Q", "VDD", "VNW", "VSS"), "xdut.q1", False,
                ("xdut.s1_mst", "xdut.s1_y", "xdut.s1_slv", "xdut.q1"), nets={"VDD": "vdd", "VNW": "vdd", "VSS": "0"})


def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TauError("PDK_ROOT is not set, so the kit's cells cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_dfrbp(netlist=None):
    """The kit's flop, read in place. net1 is the inverter after its slave node, as q1 is in ug_sync2rbp_1, and
    holds the complement of D."""
    return Flop("sg13g2_dfrbp_1", Path(netlist or kit_netlist()), ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
                "xdut.net1", True, ("xdut.net6", "xdut.net4", "xdut.net5", "xdut.net1", "q_n"), models="lv",
                nets={"VDD": "vdd", "VSS": "0", "Q_N": "q_n"})


KIT_CORNERS = (Corner("typ_1p20V_25C", "tt", 1.2, 25), Corner("slow_1p08V_125C", "ss", 1.08, 125),
               Corner("fast_1p32V_m40C", "ff", 1.32, -40))
REPORT_ONLY = Corner("fast_3p60V_m40C", "ff", 3.6, -40)


def corners(flop):
    """The locked corners and the fast one for ug_sync2rbp_1; the kit's Liberty corners for its flop."""
    if flop == "sg13g2_dfrbp_1":
        return KIT_CORNERS
    return (*load(ROOT / LIMITS), REPORT_ONLY)


# one run

@dataclass(frozen=True)
class Run:
    dt: float
    delay: float | None
    clip: float
    far: float
    state: str
    # CLK to the latch's first node within LEVEL of a rail for the last time
    settle: float | None = None

    def value(self, measure):
        if self.state == "unresolved":
            return None
        return self.delay if measure == "output" else self.settle


def pwl(points):
    return "pwl(" + " ".join(f"{time!r} {value!r}" for time, value in points) + ")"


def times():
    """(start of the measured CLK ramp, its 50 % time, start of the falling ramp) in seconds."""
    full = ramp(SLEW)*1e-9
    return EDGE*1e-9 - full/2, EDGE*1e-9, (EDGE + HIGH)*1e-9 - full/2


def limit():
    """The time from the measured CLK edge to the next one, which ends every measurement."""
    _, middle, fall = times()
    return fall - middle


def sources(corner, edge, dt):
    vdd, full, nano = corner.vdd, ramp(SLEW)*1e-9, 1e-9
    start, middle, fall = times()
    clock = [(0.0, 0.0), (PREPARE_RISE*nano, 0.0), (PREPARE_RISE*nano + full, vdd), (PREPARE_FALL*nano, vdd),
             (PREPARE_FALL*nano + full, 0.0), (start, 0.0), (start + full, vdd), (fall, vdd), (fall + full, 0.0)]
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    data = [(0.0, old), (middle + dt - full/2, old), (middle + dt + full/2, new)]
    if data[1][0] <= PREPARE_FALL*nano + full or data[2][0] >= fall:
        raise TauError(f"dt = {dt:.4g} s puts the D edge outside the measured CLK pulse")
    return [f"VCLK clk 0 {pwl(clock)}", f"VD d 0 {pwl(data)}", "VRESET reset_b 0 {vdd}"]


NAMES = ("t_clk", "t_out", "delay", "t_low", "t_high", "q_before", "q_clip", "q_max", "q_min")
OPTIONAL = ("t_out", "delay", "t_low", "t_high")


def body(flop, corner, edge, dt, numerics):
    half = DELAY_THRESHOLD*corner.vdd
    start, _, fall = times()
    output = flop.output
    return [*flop.extra_models(corner), *numerics.lines(), "VVDD vdd 0 {vdd}", *sources(corner, edge, dt),
            flop.instance(), ".control", "set numdgt=15", *preset(NAMES), numerics.analysis(fall + 0.2e-9),
            f"meas tran t_clk when v(clk)={half!r} rise=2",
            f"meas tran t_out when v({output})={half!r} cross=last from={start!r} to={fall!r}",
            "let delay = t_out - t_clk",
            f"meas tran t_low when v({flop.loop[0]})={LEVEL*corner.vdd!r} cross=last from={start!r} to={fall!r}",
            f"meas tran t_high when v({flop.loop[0]})={(1 - LEVEL)*corner.vdd!r} cross=last from={start!r} to={fall!r}",
            f"meas tran q_before find v({output}) at={start!r}",
            f"meas tran q_clip find v({output}) at={fall!r}",
            f"meas tran q_max max v({output}) from={start!r} to={fall!r}",
            f"meas tran q_min min v({output}) from={start!r} to={fall!r}",
            *(f"print {name}" for name in NAMES), ".endc"]


def level(value, vdd):
    if abs(value) < LEVEL*vdd:
        return 0
    if abs(value - vdd) < LEVEL*vdd:
        return 1
    return None


def judge(flop, corner, edge, dt, values, folder):
    """The run's output at the next clock edge: new, old or unresolved."""
    new = int((edge == "rise") != flop.inverted)
    if level(values["q_before"], corner.vdd) != 1 - new:
        raise SimulationError(f"{folder}: {flop.output} is at {values['q_before']:.4g} V before the edge, "
                              "not at the old value")
    clip = level(values["q_clip"], corner.vdd)
    state = "unresolved" if clip is None else "new" if clip == new else "old"
    delay = values["delay"] if values["t_out"] is not None else None
    if delay is None and state == "new":
        raise SimulationError(f"{folder}: {flop.output} took the new value without crossing 50 %")
    if delay is not None and not 0 < delay < limit():
        raise SimulationError(f"{folder}: a delay of {delay:.4g} s lies outside the measured CLK pulse")
    far = values["q_max"] if new else values["q_min"]
    # the latch node passes one rail level for the last time as it resolves
    crossings = [values[name] for name in ("t_low", "t_high") if values[name] is not None]
    settle = max(crossings) - values["t_clk"] if crossings else None
    return Run(dt, delay, values["q_clip"], far, state, settle)


def simulate_point(flop, corner, edge, dt, folder, numerics=BASE, header=None):
    lines = body(flop, corner, edge, dt, numerics)
    if header:
        lines.insert(0, f".include {Path(header).resolve()}")
    title = f"{flop.name} D {edge} at dt = {dt!r} s, {corner.name}"
    values = simulate(folder, title, flop.netlist, corner, lines, list(NAMES),
                      optional=list(OPTIONAL))
    return judge(flop, corner, edge, dt, values, folder)


# balance point and sweep

@dataclass(frozen=True)
class Balance:
    dt0: float
    width: float
    runs: int


def balance(flop, corner, edge, folder, numerics=BASE, steps=STEPS, header=None, window=WINDOW):
    """dt0, between the last capturing and the first missing dt, by bisection in a fixed count of steps."""
    count = [0]

    def captures(dt_ns):
        count[0] += 1
        run = simulate_point(flop, corner, edge, dt_ns*1e-9, Path(folder)/f"step{count[0]:02d}", numerics, header)
        if run.state == "unresolved":
            raise TauError(f"{folder}: still unresolved when CLK falls at dt = {dt_ns!r} ns, so HIGH is too short")
        return run.state == "new"

    good = boundary(captures, window[0], window[1], steps)
    width = (window[1] - window[0])/2**steps
    # the capturing end of the window is the early one, so the balance is half a step later
    return Balance((good + width/2)*1e-9, width*1e-9, count[0])


@dataclass(frozen=True)
class Point:
    side: str
    offset: float
    run: Run

    @property
    def status(self):
        """Of the output: clipped (unresolved at the next clock edge), no crossing (it kept its side of 50 %) or
        resolved."""
        if self.run.state == "unresolved":
            return "clipped"
        if self.run.delay is None:
            return "no crossing"
        return "resolved"


def run_name(side, offset):
    return f"{side}_{-math.log10(offset):.1f}"


def sweep_dts(dt0, width, offsets, sides):
    if min(offsets) < 10*width:
        raise TauError(f"the least offset {min(offsets):.3g} s is within ten bisection steps ({width:.3g} s) of dt0")
    return [(side, offset, dt0 - offset if side == "captured" else dt0 + offset) for side in sides for offset in offsets]


@dataclass
class Case:
    flop: Flop
    corner: Corner
    folder: Path
    study: str = "base"
    edges: tuple = EDGES
    numerics: Numerics = BASE
    offsets: tuple = OFFSETS
    sides: tuple = SIDES
    steps: int = STEPS
    header: Path | None = None


@dataclass
class Sweep:
    case: Case
    edge: str
    balance: Balance
    nominal: float
    points: list

    @property
    def folder(self):
        return Path(self.case.folder) / self.edge


def nominal_run(case, edge, dt0):
    folder = Path(case.folder)/edge/"nominal"
    run = simulate_point(case.flop, case.corner, edge, dt0 - NOMINAL_LEAD*1e-9, folder, case.numerics, case.header)
    if run.state != "new" or run.delay is None:
        raise TauError(f"{folder}: D {NOMINAL_LEAD} ns ahead of the balance point was not captured")
    return run.delay


def measure(cases, pool):
    """The balance points of every case and edge, then their nominal runs and sweeps; one list of Sweep a case.

    pool runs a list of jobs and returns their results in order (char.pool.run_all)."""
    pairs = [(case, edge) for case in cases for edge in case.edges]
    found = pool([lambda case=case, edge=edge: balance(case.flop, case.corner, edge, Path(case.folder)/edge/"balance",
                                                        case.numerics, case.steps, case.header)
                  for case, edge in pairs])
    jobs, keys = [], []
    for (case, edge), point in zip(pairs, found):
        jobs.append(lambda case=case, edge=edge, point=point: nominal_run(case, edge, point.dt0))
        keys.append((id(case), edge, "nominal", None))
        for side, offset, dt in sweep_dts(point.dt0, point.width, case.offsets, case.sides):
            folder = Path(case.folder)/edge/run_name(side, offset)
            jobs.append(lambda case=case, edge=edge, dt=dt, folder=folder: simulate_point(
                case.flop, case.corner, edge, dt, folder, case.numerics, case.header))
            keys.append((id(case), edge, side, offset))
    results = dict(zip(keys, pool(jobs)))
    sweeps = []
    for case in cases:
        sweeps.append([Sweep(case, edge, point, results[(id(case), edge, "nominal", None)],
                             [Point(side, offset, results[(id(case), edge, side, offset)])
                              for side, offset, _ in sweep_dts(point.dt0, point.width, case.offsets, case.sides)])
                       for (owner, edge), point in zip(pairs, found) if owner is case])
    return sweeps


# fit

@dataclass(frozen=True)
class Fit:
    tau: float
    intercept: float
    residual: float
    used: tuple
    nominal: float
    limit: float

    @property
    def t0(self):
        """The window of offsets still unresolved at zero resolution time on the fitted line, both sides of dt0
        taken alike: MTBF = exp(t_r/tau)/(T0 f_clk f_data), t_r counted from the CLK edge."""
        return 2*math.exp(self.intercept/self.tau)

    def delay(self, offset):
        return self.intercept - self.tau*math.log(offset)


def in_band(delay, nominal, limit, margin=BAND_MARGIN):
    return delay is not None and nominal*(1 + margin) < delay < limit


def fit(points, nominal, limit, margin=BAND_MARGIN, minimum=MIN_POINTS):
    """t = t_c0 - tau ln|dt - dt0| (seconds) on the points (offset, delay or None) slower than the nominal delay by
    more than margin times it and faster than limit, the time left until the next clock edge."""
    if not (nominal and nominal > 0 and limit and limit > nominal):
        raise TauError(f"no fit with a nominal delay of {nominal} s and a limit of {limit} s")
    for offset, delay in points:
        if not (isinstance(offset, float | int) and offset > 0) or not (delay is None or math.isfinite(delay)):
            raise TauError(f"({offset}, {delay}) is not a sweep point")
    used = tuple(sorted((offset, delay) for offset, delay in points if in_band(delay, nominal, limit, margin)))
    if len(used) < minimum:
        raise TauError(f"only {len(used)} points lie in the metastable band ({nominal*(1 + margin)*1e12:.1f} to "
                       f"{limit*1e12:.1f} ps), and the fit needs {minimum}")
    x = numpy.log([offset for offset, _ in used])
    y = numpy.array([delay for _, delay in used])
    slope, intercept = numpy.polyfit(x, y, 1)
    if slope >= 0:
        raise TauError(f"the delay does not grow toward dt0 (slope {slope:.3g} s per neper)")
    residual = float(numpy.sqrt(numpy.mean((y - (intercept + slope*x))**2)))
    return Fit(float(-slope), float(intercept), residual, used, nominal, limit)


def fit_side(side, points, nominal, label, margin=BAND_MARGIN):
    """The fit of one side of a sweep. The captured side must fit; the kept side, where the output seldom crosses
    50 %, gives None unless enough of its points lie in the band."""
    if side != "captured" and sum(in_band(delay, nominal, limit(), margin) for _, delay in points) < MIN_POINTS:
        return None
    try:
        return fit(points, nominal, limit(), margin)
    except TauError as error:
        raise TauError(f"{label}, {side} side: {error}") from None


def side_fit(sweep, side, measure="output", margin=BAND_MARGIN):
    chosen = [(point.offset, point.run.value(measure)) for point in sweep.points if point.side == side]
    label = f"{sweep.case.flop.name} D {sweep.edge} at {sweep.case.corner.name}, {measure}"
    return fit_side(side, chosen, sweep.nominal, label, margin)


def straight(found):
    return found.residual <= LINE*found.tau


def worst(fits):
    """(label, Fit) of the largest tau in {label: Fit}, of the fits that are straight lines."""
    usable = {label: found for label, found in fits.items() if straight(found)}
    if not usable:
        raise TauError(f"none of {len(fits)} fits has a residual within {LINE:.0%} of its tau")
    return max(usable.items(), key=lambda item: item[1].tau)


def log10_mtbf(tau, t0, clock_hz, data_hz, resolve_s):
    """log10 of MTBF = exp(t_r/tau)/(T0 f_clk f_data) in seconds; the exponent overflows a float at useful t_r."""
    if not (tau > 0 and t0 > 0 and clock_hz > 0 and data_hz > 0):
        raise TauError("MTBF needs positive tau, T0 and rates")
    return resolve_s/(tau*math.log(10)) - math.log10(t0*clock_hz*data_hz)
