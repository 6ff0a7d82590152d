#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
EXTRACT = "signoff extract signoff/ughvsync.toml ug_dfrbp_1"

# label: subcircuit, netlist
FLOPS = {
    "passgate_dff": ("passgate_dff", HERE / "passgate_dff.cdl"),
    "ug_dfrbp_1": ("ug_dfrbp_1", ROOT / "cells" / "ug_dfrbp_1" / "ug_dfrbp_1.cdl"),
    "ug_dfrbp_1_extracted": ("ug_dfrbp_1", ROOT / "build" / "extracted" / "ug_dfrbp_1.spice"),
}
CORNERS = {
    "tt": {"section": "mos_tt", "temp": 25, "vdd": 3.3},
    "ss": {"section": "mos_ss", "temp": 125, "vdd": 3.0},
}
CLOCKS = {"low": False, "high": True}
INPUTS = {"d": "vmd", "clk": "vmclk", "reset_b": "vmreset"}
COLUMNS = ("flop", "clk", "corner", "temp_c", "vdd_v", "q_reset_v", "q_awake_v", "vddv_v", "vddv_drift_v",
           "vddv_op_v", "mst_v", "i_d_a", "i_clk_a", "i_reset_b_a", "vth_v", "vdd_minus_vsg_v", "back_powered")

# back-power limits
VDDV_FRACTION = 0.1
INPUT_CURRENT_LIMIT = 1e-9

# settling limits over the last SETTLE_WINDOW of simulated time
SETTLE_WINDOW = 5e-6
SETTLE_VDDV = 1e-3
SETTLE_CURRENT = 1e-11

# bench
RESET_AT = 4e-9
AWAKE_AT = 40e-9
SLEEP_AT = 50e-9
EDGE = 1e-9
STOP = 20e-6
STEP = 5e-9
HEADER = "w=28.8u l=0.45u ng=8"
REGION_CAPACITANCE = 1e-12
REGION_RESISTANCE = 1e6
PROBE = "w=0.76u l=0.45u ng=1"
PROBE_CURRENT = 10e-9
WORKERS = 2


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("run.py: PDK_ROOT is not set")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for part in ("models/cornerMOShv.lib", ".spiceinit"):
        if not (ngspice / part).is_file():
            raise SystemExit(f"{ngspice / part}: not found")
    return ngspice


def netlist(label):
    cell, path = FLOPS[label]
    extracted = "extracted" in path.parts
    hint = f" (run '{EXTRACT}' in {ROOT})" if extracted else ""
    if not path.is_file():
        raise SystemExit(f"{path}: not found{hint}")

    # an extraction older than the layout would be simulated without notice
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    if extracted and (not layout.is_file() or layout.stat().st_mtime > path.stat().st_mtime):
        raise SystemExit(f"{path}: older than {layout}, or that layout is missing{hint}")
    return path


def simulation_view(path, out):
    # the kit's MOS devices are subcircuits, so CDL M cards become X instances (Magic already writes X)
    lines = [f"* simulation view of {Path(path).name}, written by studies/sleep_backpower/run.py"]
    lines += ["X" + line if line[:1] in ("M", "m") else line for line in Path(path).read_text().splitlines()]
    Path(out).write_text("\n".join(lines) + "\n")


def reset_source(vdd, analysis):
    if analysis == "op":
        return f"dc {vdd}"
    return f"pwl(0 0 5n 0 6n {vdd})"


def clock_source(vdd, high, analysis):
    if analysis == "op":
        return f"dc {vdd if high else 0}"

    # Q starts cleared, so only one rising edge that captures D=1 can set it before the header turns off
    if high:
        return f"pwl(0 0 10n 0 11n {vdd})"
    return f"pwl(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0)"


def measures(times):
    lines = []
    for suffix, time in times.items():
        lines.append(f"meas tran sbp_vddv{suffix} find v(vddv) at={time:g}")
        lines += [f"meas tran sbp_i_{name}{suffix} find i({probe}) at={time:g}" for name, probe in INPUTS.items()]
    return lines


def flop_values(analysis):
    names = ("vddv",) + tuple(f"i_{name}" for name in INPUTS)
    if analysis == "op":
        return names
    return names + tuple(f"{name}_early" for name in names) + ("q_reset", "q_awake", "mst")


def flop_deck(models, label, corner, clk, analysis):
    cell = FLOPS[label][0]
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    if analysis == "tran":
        sleep = f"pwl(0 0 {SLEEP_AT:g} 0 {SLEEP_AT + EDGE:g} {vdd})"
        control = [f"tran {STEP:g} {STOP:g}", *measures({"": STOP, "_early": STOP - SETTLE_WINDOW}),
                   f"meas tran sbp_q_reset find v(q) at={RESET_AT:g}",
                   f"meas tran sbp_q_awake find v(q) at={AWAKE_AT:g}",
                   f"meas tran sbp_mst find v(xflop.mst) at={STOP:g}"]
    else:
        sleep = f"dc {vdd}"
        control = ["op", "let sbp_vddv = v(vddv)"]
        control += [f"let sbp_i_{name} = i({probe})" for name, probe in INPUTS.items()]
    control += [f'echo "sbp {name} $&sbp_{name}"' for name in flop_values(analysis)]

    return "\n".join([
        f"sleep back-power bench {label} CLK {clk} {setting['section']} {setting['temp']} C {analysis}",
        f".lib {models}/cornerMOShv.lib {setting['section']}",
        f".include {label}.sp",
        f".temp {setting['temp']}",
        "",
        "* trapezoidal integration rings by a few 100 pA in the probe currents once the region is still",
        ".options method=gear",
        "",
        "* permanent supply and sleep header, off once SLEEP rises",
        f"VVDD vdd 0 {vdd}",
        f"VSLEEP sleep 0 {sleep}",
        f"XHEADER vddv sleep vdd vdd sg13_hv_pmos {HEADER}",
        "",
        "* decap and leakage of the rest of the region",
        f"CREGION vddv 0 {REGION_CAPACITANCE:g}",
        f"RREGION vddv 0 {REGION_RESISTANCE:g}",
        "",
        "* inputs held by the permanent domain, each through a current probe",
        f"VD d_source 0 {vdd}",
        f"VRESET reset_source 0 {reset_source(vdd, analysis)}",
        f"VCLK clk_source 0 {clock_source(vdd, CLOCKS[clk], analysis)}",
        "VMD d_source d 0",
        "VMRESET reset_source reset_b 0",
        "VMCLK clk_source clk 0",
        "",
        f"XFLOP clk d reset_b q q_n vddv vdd 0 {cell}",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def vsg_deck(models, corner, current):
    setting = CORNERS[corner]
    return "\n".join([
        f"sg13_hv_pmos source-gate voltage at {current:.4g} A {setting['section']} {setting['temp']} C",
        f".lib {models}/cornerMOShv.lib {setting['section']}",
        f".temp {setting['temp']}",
        f"VVDD vdd 0 {setting['vdd']}",
        f"XPROBE gate gate vdd vdd sg13_hv_pmos {PROBE}",
        f"IPROBE gate 0 {current:.6g}",
        ".control",
        "op",
        f"let sbp_vsg = {setting['vdd']} - v(gate)",
        'echo "sbp vsg $&sbp_vsg"',
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, deck, views=()):
    ngspice = kit()
    if shutil.which("ngspice") is None:
        raise SystemExit("run.py: ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    shutil.copyfile(ngspice / ".spiceinit", init)
    with init.open("a") as stream:
        stream.write("\nset num_threads=1\n")
    for name, path in views:
        simulation_view(path, folder / f"{name}.sp")
    (folder / "deck.sp").write_text(deck)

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
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise SystemExit(f"{log}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "sbp":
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


def back_powered(vdd, vddv, input_current):
    return vddv > VDDV_FRACTION*vdd or input_current > INPUT_CURRENT_LIMIT


def worst(rows):
    if not rows:
        raise SystemExit("run.py: no rows to rank")
    return max(rows, key=lambda row: row["vddv_v"])


def settled(values):
    drift = abs(values["vddv"] - values["vddv_early"]) <= SETTLE_VDDV
    return drift and all(abs(values[f"i_{name}"] - values[f"i_{name}_early"]) <= SETTLE_CURRENT
                         for name in INPUTS)


def probe_vsg(out, corner, current, name):
    folder = Path(out) / f"vsg-{corner}-{name}"
    return parse(run_ngspice(folder, vsg_deck(kit() / "models", corner, current)), ("vsg",))["vsg"]


def probe(out, corner):
    # the threshold at PROBE_CURRENT, then the drop at the region's current one threshold below VDD
    vdd = CORNERS[corner]["vdd"]
    vth = probe_vsg(out, corner, PROBE_CURRENT, "threshold")
    vsg = probe_vsg(out, corner, (vdd - vth)/REGION_RESISTANCE, "region")
    return {"vth": vth, "vsg": vsg}


def run_flop(out, label, clk, corner, analysis):
    folder = Path(out) / f"{label}-clk_{clk}-{corner}-{analysis}"
    deck = flop_deck(kit() / "models", label, corner, clk, analysis)
    return parse(run_ngspice(folder, deck, [(label, netlist(label))]), flop_values(analysis))


def row(label, clk, corner, tran, op, probed):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    if not settled(tran):
        raise SystemExit(f"{label} clk {clk} {corner}: not settled {SETTLE_WINDOW:g} s before the end "
                         f"(VDDV {tran['vddv_early']:.6g} -> {tran['vddv']:.6g} V), lengthen STOP")
    if tran["q_reset"] > 0.1*vdd or tran["q_awake"] < 0.9*vdd:
        raise SystemExit(f"{label} clk {clk} {corner}: Q is {tran['q_reset']:.3g} V in reset and "
                         f"{tran['q_awake']:.3g} V before sleep, so the flop did not capture D=1")
    currents = {f"i_{name}_a": tran[f"i_{name}"] for name in INPUTS}
    return {
        "flop": label, "clk": clk, "corner": corner, "temp_c": setting["temp"], "vdd_v": vdd,
        "q_reset_v": tran["q_reset"], "q_awake_v": tran["q_awake"], "vddv_v": tran["vddv"],
        "vddv_drift_v": tran["vddv"] - tran["vddv_early"], "vddv_op_v": op["vddv"], "mst_v": tran["mst"],
        **currents, "vth_v": probed["vth"], "vdd_minus_vsg_v": vdd - probed["vsg"],
        "back_powered": back_powered(vdd, tran["vddv"], max(currents.values())),
    }


def write_csv(rows, path):
    formats = {"q_reset_v": ".4f", "q_awake_v": ".4f", "vddv_v": ".4f", "vddv_drift_v": ".2e", "vddv_op_v": ".4f",
               "mst_v": ".4f", "i_d_a": ".3e", "i_clk_a": ".3e", "i_reset_b_a": ".3e", "vth_v": ".4f",
               "vdd_minus_vsg_v": ".4f"}
    with Path(path).open("w", newline="") as stream:
        stream.write("# generated by studies/sleep_backpower/run.py, do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for entry in rows:
            text = {key: format(value, formats[key]) if key in formats else value for key, value in entry.items()}
            text["back_powered"] = "yes" if entry["back_powered"] else "no"
            writer.writerow(text)


def main():
    parser = argparse.ArgumentParser(description="sleep back-power study of a held D input")
    parser.add_argument("--out", default=ROOT / "build" / "studies" / "sleep_backpower", type=Path)
    parser.add_argument("--csv", default=HERE / "results.csv", type=Path)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()

    cases = [(label, clk, corner) for corner in args.corners for label in FLOPS for clk in CLOCKS]
    for label in FLOPS:
        netlist(label)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        probes = {corner: pool.submit(probe, args.out, corner) for corner in args.corners}
        runs = {(case, analysis): pool.submit(run_flop, args.out, *case, analysis)
                for case in cases for analysis in ("tran", "op")}
        probes = {corner: future.result() for corner, future in probes.items()}
        runs = {key: future.result() for key, future in runs.items()}

    rows = [row(label, clk, corner, runs[(label, clk, corner), "tran"], runs[(label, clk, corner), "op"],
                probes[corner]) for label, clk, corner in cases]
    write_csv(rows, args.csv)

    for entry in rows:
        print(f"{entry['flop']:21} clk {entry['clk']:4} {entry['corner']}  VDDV {entry['vddv_v']:7.4f} V  "
              f"I(D) {entry['i_d_a']:10.3e} A  {'back-powered' if entry['back_powered'] else 'off'}")
    for corner, probed in probes.items():
        print(f"{corner}: Vth {probed['vth']:.4f} V at {PROBE_CURRENT:g} A, "
              f"VDD - Vsg {CORNERS[corner]['vdd'] - probed['vsg']:.4f} V at the region's current")
    for label in FLOPS:
        top = worst([entry for entry in rows if entry["flop"] == label])
        print(f"{label}: highest VDDV {top['vddv_v']:.4f} V (clk {top['clk']}, {top['corner']})")


if __name__ == "__main__":
    main()
