import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from ughvsync import template as templates

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CDL = ROOT / "cells" / "ug_hdr_x4" / "ug_hdr_x4.cdl"
SWEEP = ROOT / "studies" / "header_sizing" / "sweep.csv"
DC = ROOT / "benches" / "hdr_dc.sp"
WAKE = ROOT / "benches" / "hdr_wake.sp"
CORNERS = {"tt": ("mos_tt", 3.3, 25), "ss": ("mos_ss", 3.0, 125)}
FINGERS = 4
TEMPLATE = templates.load(ROOT / "template" / "template.toml")
FIGURE = re.compile(r"(?m)^(ron_ohm|ioff_na|wake_ns|sleepout_ns) = (.*)$")


def kit():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (folder / ".spiceinit").is_file(), f"{folder / '.spiceinit'} is missing"
    return folder


def run(folder, bench, cell, corner="tt", record=None):
    """The deck behind a header like the one signoff writes, so its own lines see vdd only as a .param."""
    models = kit()
    section, vdd, temp = CORNERS[corner]
    shutil.copyfile(models / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    # the kit's devices are subcircuits, so the CDL's M cards become X instances
    (folder / "cell.sp").write_text(re.sub(r"(?m)^M", "XM", cell))
    lines = bench.read_text().splitlines()
    body = lines[1:]
    if record:
        body.insert(body.index(".endc"), f"wrdata wave.txt {record}")
    header = [f".lib {models}/models/cornerMOShv.lib {section}", f".temp {temp}", f".param vdd={vdd}", ".include cell.sp"]
    (folder / "deck.sp").write_text("\n".join([lines[0], *header, *body]) + "\n")

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for name, text in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(text.strip())
    return figures, result.stdout, result.stderr


def number(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name} printed as {figures.get(name)}"
    value = float(figures[name][0])
    assert math.isfinite(value)
    return value


def study_row(corner):
    with open(SWEEP) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        found = [row for row in rows if row["corner"] == corner
                 and float(row["l_um"]) == pytest.approx(0.40) and float(row["w_um"]) == pytest.approx(1.21)]
    assert len(found) == 1, f"{SWEEP}: {len(found)} rows for {corner}, L 0.40 um, W 1.21 um"
    return found[0]


def crossings(time, wave, level, rising):
    above = wave > level
    steps = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - wave[steps])/(wave[steps + 1] - wave[steps])
    return time[steps] + share*(time[steps + 1] - time[steps])


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hdr_wake")
    figures, output, errors = run(folder, WAKE, CDL.read_text(), record="v(sleep) v(sleepout) v(vddv)")
    assert not re.search(r"(?mi)^\s*error", output + errors), errors
    data = numpy.loadtxt(folder / "wave.txt")
    return figures, data[:, 0], data[:, 1], data[:, 3], data[:, 5]


# figures at tt

@pytest.mark.parametrize("bench, names", [(DC, ["ron_ohm", "ioff_na"]), (WAKE, ["wake_ns", "sleepout_ns"])])
def test_bench_prints_its_figures(tmp_path, bench, names):
    figures, output, errors = run(tmp_path, bench, CDL.read_text())
    assert not re.search(r"(?mi)^\s*error", output + errors), errors
    assert sorted(figures) == sorted(names)
    assert all(number(figures, name) > 0 for name in names)


# dc against the sizing study

def test_ron_is_a_quarter_of_the_study_finger_at_ss(tmp_path):
    # the study's on-state runs are at 125 C and 3.0 V for ss, which is the slow corner of the library
    figures, _, _ = run(tmp_path, DC, CDL.read_text(), corner="ss")
    finger = float(study_row("ss")["ron_ohm"])
    assert number(figures, "ron_ohm") == pytest.approx(finger/FINGERS, rel=0.02)


def test_ioff_is_of_the_order_of_four_study_fingers_at_tt(tmp_path):
    # the study's off-state runs are at 25 C and 3.3 V for tt, the typical corner of the library.
    # A factor of 2 leaves room for shared diffusion in a later CDL, and it catches a unit slip,
    # a sign, or a probe that misses the junction term (about 60 % of Ioff at tt).
    figures, _, _ = run(tmp_path, DC, CDL.read_text(), corner="tt")
    reference = 1e9*FINGERS*float(study_row("tt")["ioff_a"])
    ioff = number(figures, "ioff_na")
    assert ioff > 0
    assert 0.5 < ioff/reference < 2


# wake against the recorded waveform

def test_wake_against_the_waveform(recorded):
    figures, time, sleep, _, vddv = recorded
    vdd = CORNERS["tt"][1]
    assert vddv[0] < 0.01*vdd
    falls = crossings(time, sleep, vdd/2, False)
    assert len(falls) == 1
    awake = crossings(time, vddv, 0.9*vdd, True)
    awake = awake[awake > falls[0]]
    assert len(awake) == 1
    assert number(figures, "wake_ns") == pytest.approx(1e9*(awake[0] - falls[0]), rel=0.01)


def test_sleepout_delay_is_the_larger_edge(recorded):
    figures, time, sleep, sleepout, _ = recorded
    vdd = CORNERS["tt"][1]
    falls, rises = crossings(time, sleep, vdd/2, False), crossings(time, sleep, vdd/2, True)
    assert len(falls) == 1 and len(rises) == 1 and falls[0] < rises[0]
    out_falls, out_rises = crossings(time, sleepout, vdd/2, False), crossings(time, sleepout, vdd/2, True)
    assert len(out_falls) == 1 and len(out_rises) == 1
    delays = [out_falls[0] - falls[0], out_rises[0] - rises[0]]
    assert all(0 < delay < 2e-9 for delay in delays)

    # the two edges must differ by more than the tolerance, or taking one edge alone would pass
    assert abs(delays[0] - delays[1]) > 0.1*max(delays)
    assert number(figures, "sleepout_ns") == pytest.approx(1e9*max(delays), rel=0.01)


# failed measures

def test_ngspice_keeps_the_old_value_after_a_failed_meas(tmp_path):
    _, output, errors = run(tmp_path, CASES / "meas_failure.sp", "")
    assert re.search(r"(?m)^ meas tran t_kept when .* failed!$", output)
    assert re.search(r"(?m)^Error: measure +t_kept +when\(WHEN\) : out of interval", errors)
    assert re.search(r"(?m)^t_kept = -1$", output)
    assert re.search(r"(?m)^delay_ns = $", output)
    assert re.search(r"(?m)^Error: &delay_ns: no such variable", errors)


def test_wake_short_of_ninety_percent_prints_no_number(tmp_path):
    figures, output, _ = run(tmp_path, WAKE, (CASES / "ug_hdr_x4_weak.sp").read_text())
    # ngspice printed " meas tran t_vddv_awake when v(vddv)=2.970000e+00 ... failed!", and the deck "failed"
    assert re.search(r"(?m)^ meas tran t_vddv_awake when .* failed!$", output)
    assert figures["wake_ns"] == ["failed"]
    assert number(figures, "sleepout_ns") > 0


def test_stuck_sleepout_prints_no_number(tmp_path):
    figures, output, _ = run(tmp_path, WAKE, (CASES / "ug_hdr_x4_stuck.sp").read_text())
    # ngspice printed " meas tran t_sleepout_fall ... failed!" and the same for the rise, and the deck "failed"
    for edge in ("fall", "rise"):
        assert re.search(rf"(?m)^ meas tran t_sleepout_{edge} when .* failed!$", output)
    assert figures["sleepout_ns"] == ["failed"]
    assert number(figures, "wake_ns") > 0


# extracted Ron against a hand calculation

def test_extracted_ron_against_the_hand_calculation(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    subprocess.run(["signoff", "extract", "signoff/ughvsync.toml", "ug_hdr_x4"], cwd=ROOT, check=True,
                   capture_output=True)
    netlist = ROOT / "build" / "extracted" / "ug_hdr_x4.spice"
    figures, _, _ = run(tmp_path, DC, netlist.read_text(), corner="ss")

    # four study fingers in parallel, then the pillar's Via1 cuts in parallel at the tech LEF's resistance
    pillar = TEMPLATE["pillar"]
    cuts = pillar["via_resistance_ohm"]["Via1"]/pillar["cuts_per_via"]["Via1"]
    hand = float(study_row("ss")["ron_ohm"])/FINGERS + cuts
    assert number(figures, "ron_ohm") == pytest.approx(hand, rel=0.10)
