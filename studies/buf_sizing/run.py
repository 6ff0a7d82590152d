#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import corners as tables
from char.pool import workers
from char.spice import SimulationError, kit_folder

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CDL = ROOT / "cells" / "ug_buf_2" / "ug_buf_2.cdl"
INVERTER_CDL = ROOT / "cells" / "ug_inv_1" / "ug_inv_1.cdl"
LIMITS = ROOT / "signoff" / "ughvsync.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
EXTRACT = "signoff extract signoff/ughvsync.toml ug_buf_2 ug_inv_1"

# the characteriser's table indices, input slew (20 to 80 %) in ns and load in F
SLEWS = tables.SLEWS
LOADS = tuple(load*1e-12 for load in tables.LOADS)
SLEW_TARGET = 0.2
SWEEP_LOAD = 0.05e-12

# sweep grid in um; the second stage is two fingers, and 1.13 um is the widest device flexcell's
# buffer can hold under its three poly rows
LEAST_WIDTH = 0.76
WIDEST = 1.13
FIRST_WIDTHS = (0.76, 0.85, 0.94, 1.04, 1.13)
SECOND_WIDTHS = (0.76, 0.94, 1.13)

# bench
RISE_AT = 1.0
FALL_AT = 6.0
STOP = 11.0
STEP = 0.002
EDGES = ("rise", "fall")
SWEEP_COLUMNS = ("corner", "first_n_um", "first_p_um", "second_n_um", "second_p_um", "load_ff", "slew_ns",
                 "rise_ps", "fall_ps", "mean_ps", "inverters_rise_ps", "inverters_fall_ps", "beats_inverters")
LIBERTY_COLUMNS = ("corner", "slew_ns", "load_ff", "buffer_rise_ps", "buffer_fall_ps", "inverters_rise_ps",
                   "inverters_fall_ps", "beats_inverters")
COMPARE_COLUMNS = ("corner", "load_ff", "slew_ns", "old_rise_ps", "old_fall_ps", "new_rise_ps", "new_fall_ps",
                   "inverters_rise_ps", "inverters_fall_ps", "new_beats_inverters")


def kit():
    try:
        return kit_folder()
    except SimulationError as error:
        raise SystemExit(f"run.py: {error}") from None


def corners(path=LIMITS):
    try:
        with Path(path).open("rb") as handle:
            rows = tomllib.load(handle)["corner"]
        return {row["process"]: {"name": row["name"], "section": f"mos_{row['process']}", "vdd": float(row["vdd"]),
                                 "temp": float(row["temp"])} for row in rows}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: no corners ({error})") from None


def nearest_slew(target=SLEW_TARGET, slews=SLEWS):
    if not slews:
        raise SystemExit("run.py: no slews to choose from")
    return min(slews, key=lambda slew: (abs(slew - target), slew))


def sized_cdl(text, first_n, first_p, second_n, second_p, name):
    """The hand CDL with the given widths in um, renamed to name; every device must be found."""
    widths = {"MN_IN": first_n, "MP_IN": first_p, "MN_X0": second_n, "MN_X1": second_n, "MP_X0": second_p,
              "MP_X1": second_p}
    for width in widths.values():
        if not LEAST_WIDTH - 1e-9 <= width <= WIDEST + 1e-9:
            raise ValueError(f"width {width} um is outside {LEAST_WIDTH} to {WIDEST} um")
    seen = set()

    def size(match):
        seen.add(match.group(1))
        return f"{match.group(1)}{match.group(2)}w={widths[match.group(1)]:.3f}u"

    text = re.sub(r"(?m)^(" + "|".join(widths) + r")(\s.*?)w=\S+", size, text)
    if seen != set(widths):
        raise ValueError(f"devices not found in the CDL: {', '.join(sorted(set(widths) - seen))}")
    text, count = re.subn(r"(?mi)^(\.subckt|\.ends)\s+ug_buf_2\b", rf"\1 {name}", text)
    if count != 2:
        raise ValueError("the CDL has no .SUBCKT and .ENDS of ug_buf_2")
    return text


def simulation_view(text, rename=None):
    # the kit's MOS devices are subcircuits, so CDL M cards become X instances (Magic already writes X)
    lines = ["X" + line if line[:1] in ("M", "m") else line for line in text.splitlines()]
    text = "\n".join(lines) + "\n"
    if rename:
        old, new = rename
        text, count = re.subn(rf"(?mi)^(\.subckt|\.ends)\s+{old}\b", rf"\1 {new}", text)
        if count != 2:
            raise ValueError(f"no .subckt and .ends of {old}")
    return text


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    layout = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file() or not layout.is_file() or layout.stat().st_mtime > path.stat().st_mtime:
        raise SystemExit(f"{path}: missing, or older than {layout}; run '{EXTRACT}' first")
    return path.read_text()


def source(vdd, slew):
    full = tables.ramp(slew)
    return (f"pwl(0 0 {RISE_AT:g}n 0 {RISE_AT + full:.6g}n {vdd} {FALL_AT:g}n {vdd} "
            f"{FALL_AT + full:.6g}n 0)")


def label(kind, load):
    return f"{kind}_{round(load*1e15)}f"


def deck(corner, slew, duts, loads):
    """One run at one corner and slew; duts maps a kind to the instance line of a buffer from a to {out}."""
    vdd = corner["vdd"]
    lines = [f"buffer delay bench {corner['section']} {corner['temp']:g} C slew {slew:g} ns",
             f".lib {kit() / 'models' / 'cornerMOShv.lib'} {corner['section']}",
             ".include duts.sp",
             f".temp {corner['temp']:g}",
             f"VVDD vdd 0 {vdd}",
             f"VA a 0 {source(vdd, slew)}"]
    for kind, instance in duts.items():
        for load in loads:
            name = label(kind, load)
            lines.append(instance.format(name=name, out=name))
            lines.append(f"C{name} {name} 0 {load:g}")

    control = [f"tran {STEP:g}n {STOP:g}n"]
    for kind in duts:
        for load in loads:
            name = label(kind, load)
            for edge in EDGES:
                control.append(f"meas tran d_{name}_{edge} trig v(a) val={vdd/2:g} {edge}=1 "
                               f"targ v({name}) val={vdd/2:g} {edge}=1")
                control.append(f'echo "bsz {name}_{edge} $&d_{name}_{edge}"')
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


def run_ngspice(folder, text, netlists):
    ngspice = kit()
    if shutil.which("ngspice") is None:
        raise SystemExit("run.py: ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    shutil.copyfile(ngspice / ".spiceinit", init)
    with init.open("a") as stream:
        stream.write("\nset num_threads=1\n")
    (folder / "duts.sp").write_text(netlists)
    (folder / "deck.sp").write_text(text)

    # the kit's .spiceinit finds its OSDI models through $PDK, which may name another kit here
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"{log}: ngspice exited with {result.returncode}")
    return log


def parse(log, names):
    """Delays in s from the bench's echo lines; a missing, failed or garbled one stops the run. A negative
    delay is kept, because a slow input can cross 50 % after the output does."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise SystemExit(f"{log}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "bsz":
            found[words[1]] = words[2:]

    values = {}
    for name in names:
        if name not in found:
            raise SystemExit(f"{log}: no value for {name}")
        words = found[name]
        try:
            if len(words) != 1:
                raise ValueError
            value = float(words[0])
        except ValueError:
            raise SystemExit(f"{log}: unparsable value for {name}: {' '.join(words)!r}") from None
        if not math.isfinite(value):
            raise SystemExit(f"{log}: unparsable value for {name}: {words[0]!r}")
        values[name] = value
    return values


def delays(folder, corner, slew, duts, netlists, loads):
    log = run_ngspice(folder, deck(corner, slew, duts, loads), netlists)
    names = [f"{label(kind, load)}_{edge}" for kind in duts for load in loads for edge in EDGES]
    return parse(log, names)


def least(rows):
    """The sizing with the least mean of the rise and fall delays; a tie goes to the narrower devices."""
    if not rows:
        raise SystemExit("run.py: no sweep rows to rank")
    return min(rows, key=lambda row: (row["mean_ps"], row["first_n_um"] + row["first_p_um"] + row["second_n_um"]
                                      + row["second_p_um"]))


def beats(new, inverters):
    return all(new[edge] < inverters[edge] for edge in EDGES)


def pairs(index, value):
    """The two index points around value, or the last two on its side, for linear extrapolation."""
    if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
        raise ValueError(f"index {index} does not rise through at least two points")
    position = 0
    while position < len(index) - 2 and value > index[position + 1]:
        position += 1
    return position, position + 1


def table_value(table, slew, load):
    """Bilinear in slew and load inside the table, extrapolated linearly outside it as an STA tool does."""
    low_1, high_1 = pairs(table.index_1, slew)
    low_2, high_2 = pairs(table.index_2, load)
    weight_1 = (slew - table.index_1[low_1])/(table.index_1[high_1] - table.index_1[low_1])
    weight_2 = (load - table.index_2[low_2])/(table.index_2[high_2] - table.index_2[low_2])
    values = table.values
    near = values[low_1][low_2]*(1 - weight_2) + values[low_1][high_2]*weight_2
    far = values[high_1][low_2]*(1 - weight_2) + values[high_1][high_2]*weight_2
    return near*(1 - weight_1) + far*weight_1


def liberty_arcs(liberty, cell, output):
    from char.datasheet import DatasheetError, cell_group, delay_arcs, number_of, pin_groups

    try:
        group = cell_group(liberty, cell)
        arcs = delay_arcs(liberty, cell, group)
        capacitance = number_of(pin_groups(group)["A"], "capacitance", f"{liberty.path}: {cell}/A")
    except (DatasheetError, KeyError) as error:
        raise SystemExit(f"{liberty.path}: {cell}: {error}") from None
    tables = {}
    for edge in EDGES:
        key = (output, "A", "combinational", edge)
        if key not in arcs:
            raise SystemExit(f"{liberty.path}: {cell} has no {edge} arc from A to {output}")
        tables[edge] = arcs[key]
    return tables, capacitance


def liberty_rows(path, corner):
    """ug_buf_2 against two ug_inv_1 in series at every slew and load of the buffer's tables, in ps.

    The first inverter drives the second's input capacitance, and its output transition is the
    second's input slew."""
    from char.datasheet import DatasheetError, load_liberty

    try:
        liberty = load_liberty(path, corner)
    except (DatasheetError, OSError) as error:
        raise SystemExit(f"{path}: {error}") from None
    buffer, _ = liberty_arcs(liberty, "ug_buf_2", "X")
    inverter, capacitance = liberty_arcs(liberty, "ug_inv_1", "Y")
    # time in ns and capacitance in fF per library unit
    scale = liberty.time*1e3
    other = {"rise": "fall", "fall": "rise"}

    rows = []
    for slew in buffer["rise"][0].index_1:
        for load in buffer["rise"][0].index_2:
            row = {"corner": corner, "slew_ns": slew*liberty.time, "load_ff": load*liberty.capacitance}
            found = {}
            for edge in EDGES:
                delay, transition = inverter[other[edge]]
                first = table_value(delay, slew, capacitance)
                between = table_value(transition, slew, capacitance)
                second = table_value(inverter[edge][0], between, load)
                found[edge] = (table_value(buffer[edge][0], slew, load)*scale, (first + second)*scale)
                row[f"buffer_{edge}_ps"], row[f"inverters_{edge}_ps"] = found[edge]
            row["beats_inverters"] = beats({edge: found[edge][0] for edge in EDGES},
                                           {edge: found[edge][1] for edge in EDGES})
            rows.append(row)
    return rows


BUFFER = "X{name} a {out} vdd vdd 0 {cell}"
CHAIN = "X{name}_1 a {name}_mid vdd vdd 0 ug_inv_1\nX{name}_2 {name}_mid {out} vdd vdd 0 ug_inv_1"


def sweep(out, process):
    corner = corners()[process]
    slew = nearest_slew()
    hand = CDL.read_text()
    points = [(first_n, first_p, second_n, second_p) for first_n in FIRST_WIDTHS for first_p in FIRST_WIDTHS
              for second_n in SECOND_WIDTHS for second_p in SECOND_WIDTHS]

    def job(index, point):
        netlists = simulation_view(sized_cdl(hand, *point, "buf"))
        folder = Path(out) / "sweep" / process / f"point{index:03d}"
        return delays(folder, corner, slew, {"buf": BUFFER.replace("{cell}", "buf")}, netlists, LOADS)

    def reference():
        netlists = simulation_view(INVERTER_CDL.read_text())
        folder = Path(out) / "sweep" / process / "inverters"
        return delays(folder, corner, slew, {"inverters": CHAIN}, netlists, LOADS)

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        chain = pool.submit(reference)
        runs = list(pool.map(job, range(len(points)), points))
        chain = chain.result()

    rows = []
    for point, values in zip(points, runs):
        for load in LOADS:
            buffer = {edge: values[f"{label('buf', load)}_{edge}"]*1e12 for edge in EDGES}
            inverters = {edge: chain[f"{label('inverters', load)}_{edge}"]*1e12 for edge in EDGES}
            rows.append({"corner": corner["name"], "first_n_um": point[0], "first_p_um": point[1],
                         "second_n_um": point[2], "second_p_um": point[3], "load_ff": load*1e15, "slew_ns": slew,
                         "rise_ps": buffer["rise"], "fall_ps": buffer["fall"], "mean_ps": sum(buffer.values())/len(EDGES),
                         "inverters_rise_ps": inverters["rise"], "inverters_fall_ps": inverters["fall"],
                         "beats_inverters": beats(buffer, inverters)})
    return rows


def compare(out, process, old):
    corner = corners()[process]
    slew = nearest_slew()
    netlists = simulation_view(Path(old).read_text(), ("ug_buf_2", "ug_buf_2_old"))
    netlists += simulation_view(extracted("ug_buf_2")) + simulation_view(extracted("ug_inv_1"))
    duts = {"old": BUFFER.replace("{cell}", "ug_buf_2_old"), "new": BUFFER.replace("{cell}", "ug_buf_2"),
            "inverters": CHAIN}
    values = delays(Path(out) / "compare" / process, corner, slew, duts, netlists, LOADS)

    rows = []
    for load in LOADS:
        figures = {kind: {edge: values[f"{label(kind, load)}_{edge}"]*1e12 for edge in EDGES} for kind in duts}
        row = {"corner": corner["name"], "load_ff": load*1e15, "slew_ns": slew}
        for kind in duts:
            for edge in EDGES:
                row[f"{kind}_{edge}_ps"] = figures[kind][edge]
        row["new_beats_inverters"] = beats(figures["new"], figures["inverters"])
        rows.append(row)
    return rows


def write_csv(rows, path, columns, command):
    with Path(path).open("w", newline="") as stream:
        stream.write(f"# generated by studies/buf_sizing/run.py ({command}), do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            text = {key: (f"{value:.1f}" if key.endswith("_ps") else f"{value:g}") if isinstance(value, float)
                    else value for key, value in row.items()}
            for key in ("new_beats_inverters", "beats_inverters"):
                if key in row:
                    text[key] = "yes" if row[key] else "no"
            writer.writerow(text)


def main():
    parser = argparse.ArgumentParser(description="stage sizes of ug_buf_2 against two ug_inv_1 in series")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep_parser = commands.add_parser("sweep", help="sizes swept on the hand CDL")
    sweep_parser.add_argument("--corner", default="tt", choices=("tt", "ss"))
    compare_parser = commands.add_parser("compare", help="old and new extracted buffer and two extracted inverters")
    compare_parser.add_argument("--old", required=True, type=Path, help="extracted netlist of the old ug_buf_2")
    liberty_parser = commands.add_parser("liberty", help="the committed Liberty's buffer against two inverters")
    liberty_parser.add_argument("--lib", nargs="+", type=Path, default=[
        ROOT / "views" / "lib" / f"ughvsync_{corner['name']}.lib" for corner in corners().values()])
    for sub in (sweep_parser, compare_parser):
        sub.add_argument("--out", default=ROOT / "build" / "studies" / "buf_sizing", type=Path)
    args = parser.parse_args()

    if args.command == "sweep":
        rows = sweep(args.out, args.corner)
        write_csv(rows, HERE / f"sweep_{args.corner}.csv", SWEEP_COLUMNS, f"sweep --corner {args.corner}")
        best = least([row for row in rows if math.isclose(row["load_ff"], SWEEP_LOAD*1e15)])
        print(f"least mean delay at {SWEEP_LOAD*1e15:g} fF: first stage {best['first_n_um']}/"
              f"{best['first_p_um']} um, second stage 2 x {best['second_n_um']}/{best['second_p_um']} um, "
              f"{best['rise_ps']:.1f}/{best['fall_ps']:.1f} ps")
        return

    if args.command == "liberty":
        rows = []
        for path in args.lib:
            name = Path(path).stem.removeprefix("ughvsync_")
            rows += liberty_rows(path, name)
        write_csv(rows, HERE / "liberty.csv", LIBERTY_COLUMNS, "liberty")
        for row in rows:
            print(f"{row['corner']:16} {row['slew_ns']:4g} ns {row['load_ff']:5g} fF  buffer {row['buffer_rise_ps']:6.1f}/"
                  f"{row['buffer_fall_ps']:6.1f}  two inverters {row['inverters_rise_ps']:6.1f}/"
                  f"{row['inverters_fall_ps']:6.1f} ps  {'faster' if row['beats_inverters'] else 'SLOWER'}")
        return

    if not args.old.is_file():
        raise SystemExit(f"{args.old}: not found")
    rows = [row for process in ("tt", "ss") for row in compare(args.out, process, args.old)]
    write_csv(rows, HERE / "compare.csv", COMPARE_COLUMNS, "compare")
    for row in rows:
        print(f"{row['corner']:16} {row['load_ff']:5g} fF  old {row['old_rise_ps']:6.1f}/{row['old_fall_ps']:6.1f}  "
              f"new {row['new_rise_ps']:6.1f}/{row['new_fall_ps']:6.1f}  two inverters "
              f"{row['inverters_rise_ps']:6.1f}/{row['inverters_fall_ps']:6.1f} ps")
    if not all(row["new_beats_inverters"] for row in rows):
        raise SystemExit("run.py: the new ug_buf_2 is not faster than two ug_inv_1 at every load and edge")


if __name__ == "__main__":
    main()
