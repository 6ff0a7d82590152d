import argparse
import time
from pathlib import Path

from . import constraints, delay, liberty, static
from .cells import CELLS, PASSIVE
from .corners import load
from .pool import run_all, workers

LIBRARY = "ughvsync"


def jobs(cell, corner, work):
    """Every job of one cell at one corner, each tagged with the part of the Liberty data it fills."""
    tagged = []
    for part, maker in (("arcs", delay.arc_jobs), ("constraints", constraints.constraint_jobs),
                        ("pulses", constraints.pulse_jobs), ("capacitance", static.capacitance_jobs),
                        ("leakage", static.leakage_jobs), ("pin_energy", static.pin_energy_jobs)):
        # a buffer's input edge always moves its output, so its energy is the output arc's alone; a tie has
        # nothing but its leakage
        if (cell.kind in PASSIVE or (cell.kind in ("buffer", "logic") and part in ("constraints", "pulses", "pin_energy"))
                or (cell.kind == "tie" and part != "leakage")):
            continue
        tagged += [(cell.name, corner.name, part, job) for job in maker(cell, corner, work)]
    return tagged


def gather(tagged, results):
    data = {}
    for (cell, corner, part, _), result in zip(tagged, results):
        entry = data.setdefault((corner, cell), {"arcs": [], "constraints": [], "pulses": {}, "capacitance": {},
                                                 "leakage": [], "pin_energy": {}, "raw_arcs": []})
        if part == "arcs":
            entry["raw_arcs"].append(result)
        elif part == "constraints":
            entry["constraints"].append(result)
        elif part == "pulses":
            entry["pulses"].setdefault(result["pin"], {}).update(
                {side: result[side] for side in ("high", "low") if side in result})
        elif part == "capacitance":
            entry["capacitance"][result["pin"]] = result
        elif part == "leakage":
            entry["leakage"].append(result)
        elif part == "pin_energy":
            entry["pin_energy"][result["pin"]] = result
    for entry in data.values():
        entry["arcs"] = delay.collect(entry.pop("raw_arcs"))
        entry["constraints"] = constraints.merge(entry["constraints"])
    return data


def empty():
    return {"arcs": [], "constraints": [], "pulses": {}, "capacitance": {}, "leakage": [], "pin_energy": {}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the library's cells on their extracted netlists.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--workers", type=int, default=workers())
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        raise SystemExit(f"no cell description for {' '.join(unknown)}")
    cells = [CELLS[name] for name in args.cells]
    corners = load()
    for cell in cells:
        if cell.kind not in PASSIVE and not cell.netlist().is_file():
            raise SystemExit(f"{cell.netlist()}: missing; run signoff extract first")

    started = time.monotonic()
    tagged = [item for corner in corners for cell in cells for item in jobs(cell, corner, Path(args.work))]
    results = run_all([job for *_, job in tagged], args.workers)
    data = gather(tagged, results)
    for corner in corners:
        name = f"{LIBRARY}_{corner.name}"
        path = liberty.write(Path(args.out) / f"{name}.lib", name, corner, cells,
                             {cell.name: data.get((corner.name, cell.name), empty()) for cell in cells})
        print(path)
    print(f"{len(tagged)} jobs on {args.workers} workers in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
