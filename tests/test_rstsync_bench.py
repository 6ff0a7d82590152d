import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "rstsync.sp"
CDL = ROOT / "cells" / "ug_rstsync_1" / "ug_rstsync_1.cdl"
VDD = 3.3


def limits():
    with open(ROOT / "signoff" / "ughvsync.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["rstsync_release_edge"], rows["rstsync_assert_no_clock"]


def run(tmp_path, cdl_text, record=False):
    """The bench at tt on a CDL, as signoff feeds it: models, supply and cell put in front of the deck."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copyfile(models / ".spiceinit", tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    # the kit's devices are subcircuits, so the CDL's M cards become X instances
    (tmp_path / "dut.sp").write_text(re.sub(r"(?m)^M", "XM", cdl_text))
    lines = BENCH.read_text().replace("{vdd}", str(VDD)).splitlines()
    body = lines[1:]
    if record:
        body.insert(body.index(".endc"), "wrdata wave.txt v(clk) v(reset_b) v(q)")
    deck = [lines[0], f".lib {models}/models/cornerMOShv.lib mos_tt", ".include dut.sp", *body]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = {}
    for name, value in re.findall(r"(?m)^(release_edge|assert_ns) = (\S+)$", result.stdout):
        figures.setdefault(name, []).append(float(value))
    return figures, result.stdout


def crossings(time, wave, rising):
    above = wave > VDD/2
    step = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return time[step + 1]


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rstsync")
    figures, _ = run(folder, CDL.read_text(), record=True)
    data = numpy.loadtxt(folder / "wave.txt")
    return figures, data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def test_release_counted_by_hand_on_the_waveform(recorded):
    figures, time, clk, reset, q = recorded
    edges = crossings(time, clk, True)
    releases = crossings(time, reset, True)
    rises = crossings(time, q, True)
    counted = []
    for release in releases:
        rise = rises[rises > release][0]
        counted.append(int(numpy.sum((edges > release) & (edges < rise))))
    assert counted == [2, 2]
    assert figures["release_edge"] == counted


def test_assert_delay_against_the_waveform(recorded):
    figures, time, clk, reset, q = recorded
    falls = crossings(time, reset, False)
    q_falls = crossings(time, q, False)
    delays = [q_falls[q_falls > fall][0] - fall for fall in falls]
    # clock stopped low for the first assertion, high for the second
    levels = [clk[numpy.searchsorted(time, fall)] > VDD/2 for fall in falls]
    assert levels == [False, True]
    assert len(figures["assert_ns"]) == 1
    assert figures["assert_ns"][0] == pytest.approx(1e9*max(delays), rel=0.02)
    assert 0 < figures["assert_ns"][0] <= limits()[1]["max"]


def test_one_stage_release_reads_as_a_failure(tmp_path):
    # stage 2 fed from the constant that feeds stage 1, so Q rises on the first edge
    text = re.sub(r"(?m)^(M[NP]_S2_DIN s2_d_n) q1 ", r"\1 VDD ", CDL.read_text())
    assert text != CDL.read_text()
    figures, _ = run(tmp_path, text)
    row = limits()[0]
    assert figures["release_edge"] == [1, 1]
    assert all(not row["min"] <= value <= row["max"] for value in figures["release_edge"])


def test_missing_assertion_prints_no_figure(tmp_path):
    # a stage 2 that ignores RESET_B keeps Q high with the clock stopped, so nothing may read as zero
    text = re.sub(r"(?m)^(M\w+_S2_\w+ .*?) RESET_B ", r"\1 VDD ", CDL.read_text())
    assert text != CDL.read_text()
    figures, output = run(tmp_path, text)
    assert "assert_ns" not in figures
    assert re.search(r"(?i)q_fall_low.*fail|fail.*q_fall_low|meas.*fail", output)
