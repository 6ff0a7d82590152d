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
from ughvsync.header import Header, load_choice
from ughvsync.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CDL = {4: ROOT / "cells" / "ug_hdr_x4" / "ug_hdr_x4.cdl", 16: ROOT / "cells" / "ug_hdr_x16" / "ug_hdr_x16.cdl"}
SWEEP = ROOT / "studies" / "header_sizing" / "sweep.csv"
DC = ROOT / "benches" / "hdr_dc.sp"
WAKE = ROOT / "benches" / "hdr_wake.sp"
CORNERS = {"tt": ("mos_tt", 3.3, 25), "ss": ("mos_ss", 3.0, 125)}
HEADERS = (4, 16)
TEMPLATE = templates.load(ROOT / "template" / "template.toml")
FIGURE = re.compile(r"(?m)^((?:ron|ioff|wake|sleepout)_x(?:4|16)_(?:ohm|na|ns)) = (.*)$")
# Metal1 sheet resistance of the tech LEF, Ohm per square
METAL1_SHEET = 0.135


def both(x4=None, x16=None):
    """Subcircuits of both headers for a bench, the hand CDL of each unless a stand-in is given."""
    return "\n".join(text if text is not None else CDL[fingers].read_text()
                     for fingers, text in ((4, x4), (16, x16)))


def renamed(text, fingers):
    """A stand-in written for ug_hdr_x4, as the subcircuit of another header."""
    return text.replace("ug_hdr_x4", f"ug_hdr_x{fingers}")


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
    figures, output, errors = run(folder, WAKE, both(),
                                  record="v(sleep) v(sleepout4) v(vddv4) v(sleepout16) v(vddv16)")
    assert not re.search(r"(?mi)^\s*error", output + errors), errors
    data = numpy.loadtxt(folder / "wave.txt")
    waves = {4: (data[:, 3], data[:, 5]), 16: (data[:, 7], data[:, 9])}
    return figures, data[:, 0], data[:, 1], waves


# figures at tt

@pytest.mark.parametrize("bench, names", [
    (DC, ["ron_x4_ohm", "ron_x16_ohm", "ioff_x4_na", "ioff_x16_na"]),
    (WAKE, ["wake_x4_ns", "wake_x16_ns", "sleepout_x4_ns", "sleepout_x16_ns"])])
def test_bench_prints_its_figures(tmp_path, bench, names):
    figures, output, errors = run(tmp_path, bench, both())
    assert not re.search(r"(?mi)^\s*error", output + errors), errors
    assert sorted(figures) == sorted(names)
    assert all(number(figures, name) > 0 for name in names)


# dc against the sizing study

def test_ron_is_the_study_finger_over_the_finger_count_at_ss(tmp_path):
    # the study's on-state runs are at 125 C and 3.0 V for ss, which is the slow corner of the library
    figures, _, _ = run(tmp_path, DC, both(), corner="ss")
    finger = float(study_row("ss")["ron_ohm"])
    for fingers in HEADERS:
        assert number(figures, f"ron_x{fingers}_ohm") == pytest.approx(finger/fingers, rel=0.02)


def test_ioff_is_of_the_order_of_the_study_fingers_at_tt(tmp_path):
    # the study's off-state runs are at 25 C and 3.3 V for tt, the typical corner of the library.
    # A factor of 2 leaves room for shared diffusion in a later CDL, and it catches a unit slip,
    # a sign, or a probe that misses the junction term (about 60 % of Ioff at tt).
    figures, _, _ = run(tmp_path, DC, both(), corner="tt")
    for fingers in HEADERS:
        reference = 1e9*fingers*float(study_row("tt")["ioff_a"])
        ioff = number(figures, f"ioff_x{fingers}_na")
        assert ioff > 0
        assert 0.5 < ioff/reference < 2


# wake against the recorded waveform

@pytest.mark.parametrize("fingers", HEADERS)
def test_wake_at_99_percent_against_the_waveform(recorded, fingers):
    figures, time, sleep, waves = recorded
    vddv = waves[fingers][1]
    vdd = CORNERS["tt"][1]
    assert vddv[0] < 0.01*vdd
    falls = crossings(time, sleep, vdd/2, False)
    assert len(falls) == 1
    awake = crossings(time, vddv, 0.99*vdd, True)
    awake = awake[awake > falls[0]]
    assert len(awake) == 1
    assert number(figures, f"wake_x{fingers}_ns") == pytest.approx(1e9*(awake[0] - falls[0]), rel=0.01)

    # the tail from 90 % to 99 % is several nanoseconds, so a bench that took 90 % would fail above
    early = crossings(time, vddv, 0.9*vdd, True)
    assert awake[0] - early[early > falls[0]][0] > 1e-9


@pytest.mark.parametrize("fingers", HEADERS)
def test_sleepout_delay_is_the_larger_edge(recorded, fingers):
    figures, time, sleep, waves = recorded
    sleepout = waves[fingers][0]
    vdd = CORNERS["tt"][1]
    falls, rises = crossings(time, sleep, vdd/2, False), crossings(time, sleep, vdd/2, True)
    assert len(falls) == 1 and len(rises) == 1 and falls[0] < rises[0]
    out_falls, out_rises = crossings(time, sleepout, vdd/2, False), crossings(time, sleepout, vdd/2, True)
    assert len(out_falls) == 1 and len(out_rises) == 1
    delays = [out_falls[0] - falls[0], out_rises[0] - rises[0]]
    assert all(0 < delay < 2e-9 for delay in delays)

    # the two edges must differ by more than the tolerance, or taking one edge alone would pass
    assert abs(delays[0] - delays[1]) > 0.1*max(delays)
    assert number(figures, f"sleepout_x{fingers}_ns") == pytest.approx(1e9*max(delays), rel=0.01)


def test_x16_load_is_four_times_the_x4_load():
    loads = dict(re.findall(r"(?m)^([CR]LOAD\d+) \S+ 0 (\S+)$", WAKE.read_text()))
    value = {"1p": 1e-12, "4p": 4e-12, "330k": 330e3, "82.5k": 82.5e3}
    assert value[loads["CLOAD16"]] == pytest.approx(4*value[loads["CLOAD4"]])
    assert value[loads["RLOAD16"]] == pytest.approx(value[loads["RLOAD4"]]/4)


# failed measures

def test_ngspice_keeps_the_old_value_after_a_failed_meas(tmp_path):
    _, output, errors = run(tmp_path, CASES / "meas_failure.sp", "")
    assert re.search(r"(?m)^ meas tran t_kept when .* failed!$", output)
    assert re.search(r"(?m)^Error: measure +t_kept +when\(WHEN\) : out of interval", errors)
    assert re.search(r"(?m)^t_kept = -1$", output)
    assert re.search(r"(?m)^delay_ns = $", output)
    assert re.search(r"(?m)^Error: &delay_ns: no such variable", errors)


@pytest.mark.parametrize("weak, good", [(4, 16), (16, 4)])
def test_wake_short_of_99_percent_prints_no_number(tmp_path, weak, good):
    # the header that falls short comes first or second, so a crossing kept from the other one is seen
    stand_in = renamed((CASES / "ug_hdr_x4_weak.sp").read_text(), weak)
    figures, output, _ = run(tmp_path, WAKE, both(**{f"x{weak}": stand_in}))
    # ngspice printed " meas tran t_vddv_awake when v(vddvN)=3.267000e+00 ... failed!", and the deck "failed"
    assert re.search(r"(?m)^ meas tran t_vddv_awake when .* failed!$", output)
    assert figures[f"wake_x{weak}_ns"] == ["failed"]
    assert number(figures, f"wake_x{good}_ns") > 0
    assert number(figures, f"sleepout_x{weak}_ns") > 0


@pytest.mark.parametrize("level, passes", [(0.985, False), (0.995, True)])
def test_wake_threshold_just_either_side_of_99_percent(tmp_path, level, passes):
    stand_in = (CASES / "ug_hdr_x4_weak.sp").read_text().replace("VDD SLEEP 0.8", f"VDD SLEEP {level}")
    assert stand_in != (CASES / "ug_hdr_x4_weak.sp").read_text()
    figures, _, _ = run(tmp_path, WAKE, both(x4=stand_in))
    if passes:
        assert number(figures, "wake_x4_ns") > 0
    else:
        assert figures["wake_x4_ns"] == ["failed"]


@pytest.mark.parametrize("stuck, good", [(4, 16), (16, 4)])
def test_stuck_sleepout_prints_no_number(tmp_path, stuck, good):
    stand_in = renamed((CASES / "ug_hdr_x4_stuck.sp").read_text(), stuck)
    # in place of the x16 it drives four times the load, so a quarter of the resistance keeps VDDV past 99 %
    if stuck == 16:
        stand_in = stand_in.replace("RHEADER open VDDV 1k", "RHEADER open VDDV 250")
    figures, output, _ = run(tmp_path, WAKE, both(**{f"x{stuck}": stand_in}))
    # ngspice printed " meas tran t_sleepout_fall ... failed!" and the same for the rise, and the deck "failed"
    for edge in ("fall", "rise"):
        assert re.search(rf"(?m)^ meas tran t_sleepout_{edge} when .* failed!$", output)
    assert figures[f"sleepout_x{stuck}_ns"] == ["failed"]
    assert number(figures, f"sleepout_x{good}_ns") > 0
    assert number(figures, f"wake_x{stuck}_ns") > 0


# extracted Ron against hand calculations

def line_resistance(taps, centre, width_um):
    """Resistance of a Metal1 line fed at centre, each tap drawing its share, as the power it dissipates."""
    total = 0.0
    for side in (-1, 1):
        points = sorted((x for x in taps if (x - centre)*side > 0), key=lambda x: abs(x - centre))
        previous = centre
        for index, x in enumerate(points):
            current = sum(taps[point] for point in points[index:])
            total += current**2*METAL1_SHEET*abs(x - previous)/width_um
            previous = x
    return total


def wiring(fingers):
    """Pillar, source bus and VDDV rail of one header in Ohm, from the generator's geometry."""
    header = Header(fingers, TEMPLATE, Rules(), *load_choice(ROOT / "studies" / "header_sizing" / "choice.toml"))
    contact = header.r["Cnt.a"]
    pillar = TEMPLATE["pillar"]
    cut = pillar["via_resistance_ohm"]["Via1"]/pillar["cuts_per_via"]["Via1"]

    # end source columns feed one finger, the others two
    sources = [(x + contact/2)/1000 for x in header.sources]
    shares = {x: (1 if index in (0, len(sources) - 1) else 2)/fingers for index, x in enumerate(sources)}
    bus = line_resistance(shares, header.middle/1000, (header.bus[1] - header.bus[0])/1000)

    # every drain column carries two fingers to the rail, whose pin is in the middle of the cell
    drains = {(x + contact/2)/1000: 2/fingers for x in header.drains}
    rail = line_resistance(drains, header.cell_width/2000, header.rail/1000)
    return cut, bus, rail


def test_line_resistance_against_a_hand_sum():
    # two taps of half the current each, 1 and 3 um either side of the feed, on a line 0.5 um wide
    hand = METAL1_SHEET*(0.25*1/0.5 + 0.25*3/0.5)
    assert line_resistance({-1.0: 0.5, 3.0: 0.5}, 0.0, 0.5) == pytest.approx(hand, rel=1e-12)
    # one tap takes everything through two segments in series
    hand = METAL1_SHEET*(1.0*2/0.5 + 0.25*2/0.5)
    assert line_resistance({2.0: 0.5, 4.0: 0.5}, 0.0, 0.5) == pytest.approx(hand, rel=1e-12)


def test_wiring_difference_is_the_stated_figure():
    # cells/ug_hdr_x16/README.md and the hdr16_ron limit state 8.1 Ohm
    x4, x16 = wiring(4), wiring(16)
    assert x4[0] == x16[0] == pytest.approx(10.0)
    difference = sum(x16) - sum(x4)/4
    assert difference == pytest.approx(8.12, abs=0.01)
    config = (ROOT / "signoff" / "ughvsync.toml").read_text()
    limit = re.search(r'figure = "hdr_dc.ron_x16_ohm"\nmax = (\S+)', config)
    x4_limit = re.search(r'figure = "hdr_dc.ron_x4_ohm"\nmax = (\S+)', config)
    assert float(limit[1]) == pytest.approx(float(x4_limit[1])/4 + difference, abs=0.05)


@pytest.fixture(scope="module")
def extracted_ss(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH"
    subprocess.run(["signoff", "extract", "signoff/ughvsync.toml", "ug_hdr_x4", "ug_hdr_x16"], cwd=ROOT,
                   check=True, capture_output=True)
    netlists = [ROOT / "build" / "extracted" / f"ug_hdr_x{fingers}.spice" for fingers in HEADERS]
    figures, _, _ = run(tmp_path_factory.mktemp("hdr_dc"), DC, "\n".join(path.read_text() for path in netlists),
                        corner="ss")
    return figures


def test_extracted_ron_against_the_hand_calculation(extracted_ss):
    # the study's fingers in parallel, then the pillar's Via1 cuts in parallel at the tech LEF's resistance
    for fingers in HEADERS:
        hand = float(study_row("ss")["ron_ohm"])/fingers + wiring(fingers)[0]
        assert number(extracted_ss, f"ron_x{fingers}_ohm") == pytest.approx(hand, rel=0.10)


def test_extracted_x16_within_five_percent_of_a_quarter_x4(extracted_ss):
    target = number(extracted_ss, "ron_x4_ohm")/4 + sum(wiring(16)) - sum(wiring(4))/4
    assert number(extracted_ss, "ron_x16_ohm") == pytest.approx(target, rel=0.05)
