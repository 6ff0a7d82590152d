import os
import re
import sys
import time
from pathlib import Path

from char.corners import Corner
from char.pool import run_all, workers
from char.spice import SimulationError
from pgctl import headers

from . import experiments, report, run

TRICKLE = "ug_hdr_x4"

# signoff runs both corners at once, so each takes half the cores
WORKERS = max(1, workers()//2)
PRINTED = ("trickle_t95_ns", "t99_ns", "inrush_ma", "reset_inrush_ma", "main_step_mv", "droop_mv",
           "region_sleep_vdd_na", "region_sleep_input_pa", "region_sleep_vddv_mv", "entered_vddv_mv")


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SystemExit(f"wakeup: SIGNOFF_{name} is not set; signoff sets it for each corner")
    return value


def counts(netlist=run.NETLIST):
    try:
        trickle, main, _ = headers.census(headers.read_netlist(netlist), netlist)
    except headers.HeaderError as error:
        raise SystemExit(f"wakeup: {error}") from None
    if trickle < 1:
        raise SystemExit(f"wakeup: {netlist} holds no trickle header")
    return trickle, main


def main():
    corner = Corner(setting("CORNER"), setting("PROCESS"), float(setting("VDD")), float(setting("TEMP")))
    folder = Path(setting("DIR"))
    trickle, main = counts()

    # the trickle header comes from the netlist that signoff hands over, the other cells from signoff extract
    netlist = Path(setting("NETLIST"))
    try:
        cell_text = netlist.read_text()
    except OSError as error:
        raise SystemExit(f"wakeup: {netlist}: {error.strerror}") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{TRICKLE}\s", cell_text):
        raise SystemExit(f"wakeup: {netlist} holds no .subckt {TRICKLE}")
    try:
        found = report.headers(main)
    except report.ReportError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    started = time.monotonic()
    region = run.build(run.DEF, run.SPEF, run.EXTRACTED, trickle)
    swapped = [netlist if Path(path).stem == TRICKLE else path for path in region.netlists]
    if swapped == region.netlists:
        raise SystemExit(f"wakeup: the region takes no {TRICKLE} netlist to replace")
    region.netlists = swapped
    jobs = experiments.jobs(region, corner, folder / "runs")
    try:
        figures, _ = experiments.merge(run_all(jobs, WORKERS))
    except SimulationError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    for name in PRINTED:
        print(f"{name} = {figures[name]:.6g}")
    print(f"trickle_headers = {trickle}")
    print(f"headers_ioff_na = {found.summed_na(trickle):.6g}")
    print(f"region_sleep_vdd_limit_na = {report.SLEEP_IOFF_FACTOR*found.summed_na(trickle):.6g}")
    print(f"runs = {len(jobs)}")
    print(f"minutes = {(time.monotonic() - started)/60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
