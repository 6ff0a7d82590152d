#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

from char.spice import SimulationError, kit_folder

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
EXTRACT = "signoff extract signoff/ughvsync.toml ug_dfrbp_1"

# the commit whose flop the issue measured, before the wider clock inverters and the smaller Q_N inverter
BEFORE = "a225f62"
CDL = Path("cells") / "ug_dfrbp_1" / "ug_dfrbp_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "ug_dfrbp_1.spice"

# bench
VDD = 3.3
TEMP = 25
SECTION = "mos_tt"
LOAD = 10e-15
RAMP = 0.2e-9
PERIOD = 20e-9
STEP = 5e-12
STOP = 80e-9
RISE_EDGE = 50e-9
FALL_EDGE = 70e-9

# a Q edge later than this after its CLK edge belongs to no measured edge
WINDOW = 5e-9

# pin names of the flops, in any case, to bench nets
NETS = {"clk": "clk", "d": "d", "i": "d", "reset_b": "reset_b", "nrst": "reset_b", "q": "q", "q_n": "q_n",
        "vdd": "vdd", "vnw": "vdd", "vss": "0"}
COLUMNS = ("flop", "netlist", "rise_ps", "fall_ps")


def kit():
    try:
        return kit_folder()
    except SimulationError as error:
        raise SystemExit(f"run.py: {error}") from None


def c4m_netlist():
    from c4m.pdk.ihpsg13g2 import stdcell3v3lib
    from c4m.pdk.ihpsg13g2.spice import netlistfab

    return netlistfab.export_circuit(stdcell3v3lib.cells["dffnr_x1"].circuit)


def before_cdl():
    result = subprocess.run(["git", "show", f"{BEFORE}:{CDL.as_posix()}"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"run.py: git show {BEFORE}:{CDL.as_posix()} failed: {result.stderr.strip()}")
    return result.stdout


def extracted(path, hint=True):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: not found" + (f" (run '{EXTRACT}' in {ROOT})" if hint else ""))
    layout = ROOT / "build" / "gds" / "ug_dfrbp_1.gds"
    if hint and (not layout.is_file() or layout.stat().st_mtime > path.stat().st_mtime):
        raise SystemExit(f"{path}: older than {layout}, or that layout is missing (run '{EXTRACT}' in {ROOT})")
    return path.read_text()


def subcircuit(text, name):
    """The one subcircuit of a netlist renamed to name, with its ports; CDL M cards become X instances."""
    found = re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    if len(found) != 1:
        raise SystemExit(f"{name}: expected one .subckt, found {len(found)}")
    cell, ports = found[0]
    ports = ports.split()
    if not ports or not re.search(rf"(?im)^\.ends\b", text):
        raise SystemExit(f"{name}: subcircuit {cell} has no ports or no .ends")
    unknown = [port for port in ports if port.lower() not in NETS]
    if unknown:
        raise SystemExit(f"{name}: subcircuit {cell} has ports the bench does not know: {' '.join(unknown)}")

    # the kit's MOS devices are subcircuits, so CDL M cards become X instances (Magic already writes X)
    body = re.sub(r"(?im)^(\.subckt\s+)\S+", rf"\g<1>{name}", text)
    body = re.sub(r"(?im)^(\.ends)\b.*$", rf"\1 {name}", body)
    body = re.sub(r"(?m)^([Mm])", r"X\1", body)
    return body, ports


def ramp(events, vdd):
    points = ["0 0"]
    level = 0
    for time, high in events:
        points += [f"{time:g} {level}", f"{time + RAMP:g} {vdd if high else 0}"]
        level = vdd if high else 0
    return "pwl(" + " ".join(points) + ")"


def deck(models, flops):
    """One ngspice deck with every flop on the same sources, each with its own load on Q."""
    clock = []
    for edge in range(int(STOP/PERIOD) + 1):
        clock += [(PERIOD/2 + edge*PERIOD, True), (PERIOD + edge*PERIOD, False)]
    clock = [event for event in clock if event[0] < STOP]

    # D changes half a period ahead of each edge, so Q rises at 10 and 50 ns and falls at 30 and 70 ns
    data = [(time - PERIOD/4, index % 2 == 0) for index, (time, high) in enumerate(event for event in clock if event[1])]
    lines = [
        "CLK to Q of ug_dfrbp_1 beside c4m dffnr_x1",
        f".lib {models}/cornerMOShv.lib {SECTION}",
        *[f".include {name}.sp" for name in flops],
        f".temp {TEMP}",
        "",
        f"VVDD vdd 0 {VDD}",
        f"VCLK clk 0 {ramp(clock, VDD)}",
        f"VD d 0 {ramp(data, VDD)}",
        f"VRESET reset_b 0 {ramp([(3e-9, True)], VDD)}",
        "",
    ]
    for name, ports in flops.items():
        nets = [NETS[port.lower()] for port in ports]
        nets = [f"{net}_{name}" if net in ("q", "q_n") else net for net in nets]
        lines += [f"X{name} {' '.join(nets)} {name}", f"CLOAD_{name} q_{name} 0 {LOAD:g}"]
    lines += ["", ".control", f"tran {STEP:g} {STOP:g}"]
    half = VDD/2
    for name in flops:
        for edge, time, kind in (("rise", RISE_EDGE, "rise"), ("fall", FALL_EDGE, "fall")):
            start = time - PERIOD/4
            lines.append(f"meas tran {edge}_{name} trig v(clk) val={half:g} rise=1 td={start:g} "
                         f"targ v(q_{name}) val={half:g} {kind}=1 td={start:g}")
            lines.append(f'echo "clkq {edge} {name} $&{edge}_{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, names):
    """Rise and fall delay of every flop in seconds; a missing, doubled, garbled or late figure fails."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("clkq "):
            continue
        words = line.split()
        if len(words) not in (3, 4) or words[1] not in ("rise", "fall") or words[2] not in names:
            raise SystemExit(f"run.py: unreadable line '{line}'")

        # a failed measure leaves no vector, and echo then prints nothing after the name
        try:
            value = float(words[3]) if len(words) == 4 else None
        except ValueError:
            value = None
        if value is None:
            raise SystemExit(f"run.py: no {words[1]} delay for {words[2]}, its measure failed ('{line}')")
        if (words[2], words[1]) in found:
            raise SystemExit(f"run.py: two {words[1]} delays for {words[2]}")
        if not 0 < value < WINDOW:
            raise SystemExit(f"run.py: {words[1]} delay of {words[2]} is {value:g} s, outside 0 to {WINDOW:g} s")
        found[(words[2], words[1])] = value
    missing = [f"{name} {edge}" for name in names for edge in ("rise", "fall") if (name, edge) not in found]
    if missing:
        raise SystemExit(f"run.py: no delay for {', '.join(missing)}")
    return {name: (found[(name, "rise")], found[(name, "fall")]) for name in names}


def simulate(folder, netlists):
    """netlists maps a flop name to its netlist text; returns the rise and fall delays of each."""
    ngspice = kit()
    if shutil.which("ngspice") is None:
        raise SystemExit("run.py: ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ngspice / ".spiceinit", folder / ".spiceinit")
    with (folder / ".spiceinit").open("a") as stream:
        stream.write("\nset num_threads=1\n")
    flops = {}
    for name, text in netlists.items():
        body, ports = subcircuit(text, name)
        (folder / f"{name}.sp").write_text(body)
        flops[name] = ports
    (folder / "deck.sp").write_text(deck(ngspice / "models", flops))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"run.py: ngspice exited {result.returncode}, see {folder / 'ngspice.log'}")
    return parse(result.stdout, list(netlists))


def main(argv=None):
    parser = argparse.ArgumentParser(description="CLK to Q of ug_dfrbp_1 beside c4m dffnr_x1, in one ngspice run")
    parser.add_argument("--before-extracted", type=Path,
                        help=f"extracted netlist of ug_dfrbp_1 at {BEFORE}, kept from an earlier extraction")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "study_clk_to_q")
    parser.add_argument("--out", type=Path, default=HERE / "results.csv")
    args = parser.parse_args(argv)

    rows = {
        "c4m_dffnr_x1": ("c4m dffnr_x1", "schematic from PDKMaster", c4m_netlist()),
        "before_cdl": ("ug_dfrbp_1", f"CDL at {BEFORE}", before_cdl()),
        "cdl": ("ug_dfrbp_1", "CDL", (ROOT / CDL).read_text()),
    }
    if args.before_extracted:
        rows["before_extracted"] = ("ug_dfrbp_1", f"extracted at {BEFORE}", extracted(args.before_extracted, False))
    rows["extracted"] = ("ug_dfrbp_1", "extracted", extracted(EXTRACTED))

    if args.work.exists():
        shutil.rmtree(args.work)
    delays = simulate(args.work, {name: text for name, (_, _, text) in rows.items()})

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with args.out.open("w", newline="") as stream:
        stream.write("# generated by studies/clk_to_q/run.py, do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for name, (flop, netlist, _) in rows.items():
            rise, fall = delays[name]
            writer.writerow((flop, netlist, f"{rise*1e12:.1f}", f"{fall*1e12:.1f}"))
    print(args.out.read_text(), end="")


if __name__ == "__main__":
    main()
