import argparse
import tempfile
import time
import tomllib
from pathlib import Path

from . import constraints, delay, static
from .cells import CELLS, PASSIVE
from .corners import CONSTRAINT_SLEWS, LOADS, SLEWS, load
from .pool import workers

# the whole of .ci/run on 8 cores, and what its other stages took on this machine (venv, build, extraction,
# pytest and signoff run, from the stage times that .ci/run prints)
BUDGET_MINUTES = 60
OTHER_STAGES_MINUTES = 8
KINDS = ("delay", "constraint", "static")
# stage times of whole .ci/run runs on a clean clone, pinned to a number of cores
RECORDS = Path("char") / "ci_runs.toml"
STAGES = ("venv", "lib", "test")


def planned_runs(cells, corners):
    """ngspice runs of a whole characterisation by kind. A constraint search that has to widen its window
    costs at most two runs more a point, which the count leaves out."""
    counts = dict.fromkeys(KINDS, 0)
    for cell in cells:
        if cell.kind in PASSIVE:
            continue
        counts["delay"] += delay.planned_runs(cell)*len(corners)
        counts["constraint"] += constraints.planned_runs(cell)*len(corners)
        counts["static"] += static.planned_runs(cell)*len(corners)
    return counts


def seconds_per_run(corner, work):
    """Time of one run of each kind, on one thread. The delay run is the mean of two-stage clock runs at 1 ns
    and each table load, because the time step follows the load; the others are a constraint reference run and
    a CLK edge run."""
    for name in ("ug_sync2rbp_1", "ug_dfrbp_1"):
        if not CELLS[name].netlist().is_file():
            raise SystemExit(f"{CELLS[name].netlist()}: missing; run signoff extract first")
    two_stage, flop = CELLS["ug_sync2rbp_1"], CELLS["ug_dfrbp_1"]
    work = Path(work)

    def timed(action):
        started = time.monotonic()
        action()
        return time.monotonic() - started

    middle = CONSTRAINT_SLEWS[len(CONSTRAINT_SLEWS)//2]
    race = constraints.races(constraints.cell_of(two_stage))[0]
    bench = constraints.RaceBench(constraints.cell_of(two_stage), corner, race, work / "constraint")
    return {
        "delay": sum(timed(lambda index=index, load=load: delay.point(two_stage, corner, "clock", "Q", SLEWS[3], load,
                                                                      work / f"delay_{index}", "."))
                     for index, load in enumerate(LOADS))/len(LOADS),
        "constraint": timed(lambda: bench.reference(middle, middle)),
        "static": timed(lambda: static.edge_run(flop, corner, work / "static", "CLK", static.CAPACITANCE_SLEW, ".")),
    }


def estimate(runs, per_run, cores, other=OTHER_STAGES_MINUTES):
    """Minutes of .ci/run with every kind of run spread over cores single-thread workers."""
    if cores < 1 or set(runs) != set(per_run):
        raise ValueError(f"{cores} cores, runs of {sorted(runs)} and times of {sorted(per_run)}")
    seconds = 0.0
    for kind, count in runs.items():
        if count < 0 or per_run[kind] <= 0:
            raise ValueError(f"{count} {kind} runs at {per_run[kind]} s each")
        seconds += count*per_run[kind]
    return seconds/cores/60 + other


def read_records(path=RECORDS):
    """The measured runs, newest last: {cores: record} keeps the newest of each core count."""
    try:
        with Path(path).open("rb") as handle:
            runs = tomllib.load(handle)["run"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: no measured runs ({error})") from None
    records = {}
    for index, run in enumerate(runs):
        where = f"{path}: run {index + 1}"
        try:
            cores = int(run["cores"])
            seconds = {stage: float(run["seconds"][stage]) for stage in STAGES}
            planned = {kind: int(run["planned"][kind]) for kind in KINDS}
            commit = str(run["commit"])
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"{where}: needs cores, commit, seconds of {', '.join(STAGES)} and planned "
                             f"runs of {', '.join(KINDS)} ({error})") from None
        if cores < 1 or min(seconds.values()) < 0 or min(planned.values()) < 0 or not sum(planned.values()):
            raise SystemExit(f"{where}: {cores} cores, seconds {seconds}, planned {planned}")
        records[cores] = {"commit": commit, "seconds": seconds, "planned": planned}
    if not records:
        raise SystemExit(f"{path}: no measured runs")
    return records


def scaled(record, runs, per_run):
    """Minutes of .ci/run as a measured run took, its lib stage scaled by the planned work now against then."""
    now = sum(runs[kind]*per_run[kind] for kind in KINDS)
    then = sum(record["planned"][kind]*per_run[kind] for kind in KINDS)
    seconds = record["seconds"]
    return (seconds["venv"] + seconds["test"] + seconds["lib"]*now/then)/60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a whole characterisation fits the CI budget.")
    parser.add_argument("--cores", type=int, default=workers())
    parser.add_argument("--budget", type=float, default=BUDGET_MINUTES)
    parser.add_argument("--records", default=str(RECORDS))
    args = parser.parse_args(argv)

    records = read_records(args.records)
    corners = load()
    runs = planned_runs(list(CELLS.values()), corners)
    with tempfile.TemporaryDirectory(prefix="budget", dir="build") as work:
        per_run = seconds_per_run(corners[-1], work)
    for kind in KINDS:
        print(f"budget: {runs[kind]} {kind} runs at {per_run[kind]:.2f} s each (measured at {corners[-1].name})")
    total = estimate(runs, per_run, args.cores)
    print(f"budget: {total:.1f} min of CI on {args.cores} cores from the run times, budget {args.budget:g} min")

    over = []
    if total > args.budget:
        over.append(f"{total:.1f} min on {args.cores} cores")
    for cores, record in sorted(records.items()):
        minutes = scaled(record, runs, per_run)
        print(f"budget: {minutes:.1f} min of CI on {cores} cores, from the measured run at {record['commit']}")
        if minutes > args.budget:
            over.append(f"{minutes:.1f} min on {cores} cores")
    if over:
        raise SystemExit(f"budget: {' and '.join(over)} over the {args.budget:g} min budget")


if __name__ == "__main__":
    main()
