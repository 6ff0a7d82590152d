import os
import sys
import time
from pathlib import Path

from char.corners import Corner
from char.pool import run_all, workers
from char.search import SearchError
from char.spice import SimulationError

from . import tau

# the captured side only, one offset a decade, for both D edges
OFFSETS = tuple(10.0**-power for power in range(13, 21))
# signoff runs both corners at once, so each takes half the cores
WORKERS = max(1, workers()//2)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SystemExit(f"sync2_tau: SIGNOFF_{name} is not set; signoff sets it for each corner")
    return value


def main():
    corner = Corner(setting("CORNER"), setting("PROCESS"), float(setting("VDD")), float(setting("TEMP")))
    folder, netlist, header = Path(setting("DIR")), Path(setting("NETLIST")), Path(setting("HEADER"))
    for path in (netlist, header):
        if not path.is_file():
            raise SystemExit(f"sync2_tau: {path} is missing")

    started = time.monotonic()
    case = tau.Case(tau.sync2(netlist), corner, folder / "runs", offsets=OFFSETS, sides=("captured",), header=header)
    try:
        sweeps = tau.measure([case], lambda jobs: run_all(jobs, WORKERS))[0]
        fits = {(measure, sweep.edge): tau.side_fit(sweep, "captured", measure)
                for measure in tau.MEASURES for sweep in sweeps}
    except (SimulationError, SearchError, tau.TauError) as error:
        print(f"sync2_tau: {error}", file=sys.stderr)
        return 1
    runs = sum(sweep.balance.runs + 1 + len(sweep.points) for sweep in sweeps)

    for measure, prefix in (("output", "tau"), ("latch", "tau_latch")):
        _, found = tau.worst({edge: fit for (kind, edge), fit in fits.items() if kind == measure})
        print(f"{prefix}_ps = {found.tau*1e12:.3f}")
    for sweep in sweeps:
        for measure, prefix in (("output", "tau"), ("latch", "tau_latch")):
            found = fits[(measure, sweep.edge)]
            print(f"{prefix}_{sweep.edge}_ps = {found.tau*1e12:.3f}")
            print(f"{prefix}_{sweep.edge}_residual_ps = {found.residual*1e12:.3f}")
        print(f"dt0_{sweep.edge}_ps = {sweep.balance.dt0*1e12:.3f}")
    print(f"runs = {runs}")
    print(f"minutes = {(time.monotonic() - started)/60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
