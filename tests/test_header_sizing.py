import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "studies" / "header_sizing"


def load(name):
    spec = importlib.util.spec_from_file_location(f"header_sizing_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_report():
    """report.py imports its neighbours by plain name, as it does when run as a script."""
    neighbours = ("bench", "choose", "geometry", "plot", "study")
    taken = [name for name in neighbours if name in sys.modules]
    assert not taken, f"modules {taken} already imported, so report.py would not get the study's own"
    sys.path.insert(0, str(STUDY))
    try:
        return load("report")
    finally:
        sys.path.remove(str(STUDY))
        for name in neighbours:
            sys.modules.pop(name, None)


bench = load("bench")
choose = load("choose")
geometry = load("geometry")
plot = load("plot")
rederive = load("rederive")
report = load_report()

approx = pytest.approx
MINIMUM = 0.40


# L on synthetic curves

def test_peak_at_rule_minimum():
    result = choose.choose_length([(0.4, 10.0), (0.5, 9.0), (0.6, 8.0)], MINIMUM)
    assert result["length"] == 0.4
    assert result["peak_length"] == 0.4
    assert result["bound"] == "Gat.a4"


def test_peak_at_longest_length():
    result = choose.choose_length([(0.4, 8.0), (0.5, 9.0), (0.6, 9.9), (0.8, 10.0)], MINIMUM)
    assert result["length"] == 0.6
    assert result["bound"] == "sweep"


def test_inner_peak_is_not_bound():
    result = choose.choose_length([(0.4, 8.0), (0.5, 10.0), (0.6, 9.0)], MINIMUM)
    assert (result["length"], result["bound"]) == (0.5, "none")


@pytest.mark.parametrize("order", [1, -1])
def test_two_lengths_in_band_either_order(order):
    curve = [(0.4, 90.0), (0.5, 98.5), (0.6, 100.0), (0.8, 99.0), (1.0, 95.0)]
    result = choose.choose_length(curve[::order], MINIMUM)
    assert result["length"] == 0.5
    assert result["peak_length"] == 0.6


def test_band_edge_is_inside():
    result = choose.choose_length([(0.4, 97.9), (0.5, 98.0), (0.6, 100.0)], MINIMUM)
    assert result["length"] == 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_tie(order):
    curve = [(0.4, 90.0), (0.6, 100.0), (0.8, 100.0)]
    result = choose.choose_length(curve[::order], MINIMUM)
    assert (result["length"], result["peak_length"], result["bound"]) == (0.6, 0.6, "none")
    width = choose.choose_width([(0.6, 2.0), (1.2, 2.0), (0.3, 1.0)][::order], 1.21)
    assert (width["width"], width["bound"]) == (0.6, "none")


@pytest.mark.parametrize("bad", [None, "7.2e6", "abc", math.nan, math.inf, 0.0, -1.0, True])
def test_bad_current_fails(bad):
    with pytest.raises(choose.ChoiceError):
        choose.choose_length([(0.4, 10.0), (0.5, bad)], MINIMUM)
    with pytest.raises(choose.ChoiceError):
        choose.choose_width([(0.6, 1.0), (1.2, bad)], 1.21)


def test_missing_point_fails():
    with pytest.raises(choose.ChoiceError):
        choose.choose_length([], MINIMUM)
    with pytest.raises(choose.ChoiceError):
        choose.choose_length([(0.4, 10.0), (0.4, 9.0)], MINIMUM)
    with pytest.raises(choose.ChoiceError):
        choose.choose_header({1.2: [(0.4, 10.0)]}, {0.4: [(0.6, 2.0), (0.9, 3.0)]}, MINIMUM, 1.2)


def test_header_settles_and_rederive_agrees():
    widths = [0.3, 0.6, 1.21]
    lengths = [0.4, 0.5, 0.6, 0.8]
    ion = {(l, w): w/l*1e-6 for l in lengths for w in widths}
    ratio = {0.4: 95.0, 0.5: 99.0, 0.6: 100.0, 0.8: 97.0}
    ioff = {(l, w): ion[l, w]/ratio[l] for l in lengths for w in widths}
    efficiency = {w: [(l, ion[l, w]/ioff[l, w]) for l in lengths] for w in widths}
    area = {l: [(w, 16*ion[l, w]/(10 + 16*l)) for w in widths] for l in lengths}
    length, width = choose.choose_header(efficiency, area, MINIMUM, 1.21)
    assert (length["length"], width["width"], width["bound"]) == (0.5, 1.21, "row")

    facts = {"Gat.a4": 0.4, "Cnt.f": 0.11, "Cnt.a": 0.16, "Cnt.c": 0.07, "Act.b": 0.21, "M1.b": 0.18,
             "pillar": 0.7, "site": 0.48, "height": 4.2}
    saved = rederive.LENGTHS
    rederive.LENGTHS = lengths
    try:
        assert rederive.derive(ion, ioff, facts, widths) == (0.5, 1.21, "none")
    finally:
        rederive.LENGTHS = saved


# bench output

def test_parse_garbled_and_missing(tmp_path):
    data = tmp_path / "off.dat"
    with pytest.raises(bench.BenchError):
        bench.parse(data, ["i(vdrain)"])
    data.write_text(" v-sweep i(vdrain)\n 0.0 1.2e-13\n")
    assert bench.parse(data, ["i(vdrain)"]) == {"i(vdrain)": 1.2e-13}
    with pytest.raises(bench.BenchError):
        bench.parse(data, ["i(vgate)"])
    data.write_text(" v-sweep i(vdrain)\n 0.0 1.2e-1x\n")
    with pytest.raises(bench.BenchError):
        bench.parse(data, ["i(vdrain)"])
    data.write_text(" v-sweep i(vdrain)\n 0.0 nan\n")
    with pytest.raises(bench.BenchError):
        bench.parse(data, ["i(vdrain)"])
    data.write_text(" v-sweep i(vdrain)\n 0.0\n")
    with pytest.raises(bench.BenchError):
        bench.parse(data, ["i(vdrain)"])


@pytest.mark.parametrize("value", [0.0, -2.7e-13, math.nan])
def test_non_positive_current_fails(value):
    with pytest.raises(bench.BenchError):
        bench.positive(value, "Ioff", "test")
    with pytest.raises(bench.BenchError):
        bench.ron(value)


def test_wrong_kit_fails():
    with pytest.raises(bench.BenchError):
        bench.models("nokit")


def test_off_drain_only_on_collecting_source():
    deck = bench.deck(bench.Point("off", "tt", 0.4, 1.0), Path("/kit"))
    elements = [line.split() for line in deck.splitlines() if line[:1] in ("V", "X")]
    on_drain = [words[0] for words in elements if "drain" in words[1:3] or
                (words[0].startswith("X") and words[1] == "drain")]
    assert on_drain == ["VDRAIN", "XSWITCH"]
    device = next(words for words in elements if words[0] == "XSWITCH")
    sources = {words[1]: words[0] for words in elements if words[0].startswith("V")}
    assert [sources[node] for node in device[2:5]] == ["VGATE", "VSOURCE", "VWELL"]
    assert "VDRAIN drain 0 0" in deck


# hand comparisons

def test_ron_against_hand_deck(tmp_path):
    ion = bench.run(bench.Point("on", "tt", 0.4, 1.0), tmp_path / "bench")["ion"]

    # a separate deck with the drain at an absolute 3.29 V, and Ron worked out by hand
    folder = tmp_path / "hand"
    folder.mkdir()
    kit = bench.models()
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "hand.sp").write_text("\n".join([
        "hand check of Ron", f".lib {kit}/models/cornerMOShv.lib mos_tt", ".temp 125",
        "VS s 0 3.3", "VG g 0 0", "VD d 0 3.29", "X1 d g s s sg13_hv_pmos w=1u l=0.4u ng=1",
        ".control", "op", "print i(vd)", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^i\(vd\)\s*=\s*(\S+)", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    hand_ron = 0.010/float(found[0])

    assert 1e3 < hand_ron < 2e4
    assert bench.ron(ion) == approx(hand_ron, rel=1e-3)


def test_ion_per_area_by_hand():
    row = geometry.HeaderRow()

    # Activ from 2.10 + 0.62 up to 4.20 - 0.18 / 2 - 0.18
    assert row.maximum_width() == approx(1.21)
    assert row.finger_pitch(0.4) == approx(0.78)

    # 16 x 0.78 + 0.16 + 2 x 0.07 + 0.21 = 12.99, pillar 0.70 + 0.18, 13.87 / 0.48 -> 29 sites, buffer 6
    assert row.sites(16, 0.4) == 35
    assert row.cell_area(16, 0.4) == approx(35*0.48*4.2)
    assert row.ion_per_area(16, 0.4, 2.0e-6) == approx(16*2.0/70.56, rel=1e-6)

    # 4 x 0.78 + 0.51 + 0.88 = 4.51 -> 10 sites, buffer 6
    assert row.sites(4, 0.4) == 16
    assert row.ion_per_area(4, 0.4, 2.0e-6) == approx(4*2.0/32.256, rel=1e-6)

    with pytest.raises(ValueError):
        row.ion_per_area(16, 0.4, -2.0e-6)


def test_choice_file():
    text = (STUDY / "choice.toml").read_text()
    assert text.startswith("# generated by studies/header_sizing/study.py")
    choice = tomllib.loads(text)
    assert choice["corner"] == "tt"
    assert {"rule", "l_um", "w_um", "l_bound", "w_bound"} <= choice.keys()
    assert choice["l_um"] >= MINIMUM


# figures

FIGURES = ("switch_efficiency_tt.svg", "switch_efficiency_ss.svg", "switch_efficiency_ff.svg", "ron_w.svg",
           "ion_per_area.svg", "ion_per_area_over_l.svg", "body_bias.svg")


def run_report(*arguments):
    return subprocess.run([sys.executable, str(STUDY / "report.py"), *arguments], cwd=ROOT, capture_output=True,
                          text=True)


def test_chart_is_the_same_on_a_rerun(tmp_path):
    series = [("W 0.3 um", [(0.6, 5.1e6), (0.4, 4.0e6), (0.5, 5.2e6)]), ("W 1.21 um", [(0.4, 7.4e6), (0.5, 7.0e6)])]
    for name in ("first.svg", "second.svg"):
        plot.chart(tmp_path / name, "Ion/Ioff", "L (um)", "Ion/Ioff", series, "the test")
    text = (tmp_path / "first.svg").read_text()
    assert (tmp_path / "second.svg").read_text() == text
    assert text.count('id="series_') == 2
    assert "made by the test" in text


@pytest.mark.parametrize("series", [[], [("empty", [])], [("not finite", [(0.4, math.nan)])],
                                    [("not a number", [(0.4, "7.2e6")])]])
def test_chart_refuses_what_it_cannot_draw(tmp_path, series):
    with pytest.raises(ValueError):
        plot.chart(tmp_path / "chart.svg", "title", "x", "y", series, "the test")
    assert not (tmp_path / "chart.svg").exists()


def test_figures_from_the_committed_csv_files(tmp_path):
    for folder in ("first", "second"):
        done = run_report("--figures-only", "--out", str(tmp_path / folder))
        assert done.returncode == 0, done.stderr
    widths = {row["w_um"] for row in report.read_csv(STUDY / "sweep.csv")}
    expected = {"switch_efficiency_tt.svg": len(widths), "switch_efficiency_ss.svg": len(widths),
                "switch_efficiency_ff.svg": len(widths), "ron_w.svg": 3, "ion_per_area.svg": 6,
                "ion_per_area_over_l.svg": 2, "body_bias.svg": 3}
    assert sorted(path.name for path in (tmp_path / "first").iterdir()) == sorted(FIGURES)
    for name, count in expected.items():
        text = (tmp_path / "first" / name).read_text()
        assert (tmp_path / "second" / name).read_text() == text, name
        assert text.count('id="series_') == count, name
        assert "made by .venv/bin/python studies/header_sizing/report.py --figures-only" in text, name


def test_report_without_the_study_records_fails(tmp_path):
    done = run_report("--out", str(tmp_path))
    assert done.returncode != 0
    assert "rederive.toml" in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("old, new", [("tt,3.300,0.400,0.300,6.340855e-07,", "tt,3.300,0.400,0.300,6.34O855e-07,"),
                                      ("tt,3.300,0.400,0.300,6.340855e-07,", "tt,3.300,0.400,0.300,nan,"),
                                      ("tt,3.300,0.400,0.300,6.340855e-07,", "tt,3.300,0.400,0.300,")])
def test_garbled_csv_fails(tmp_path, old, new):
    text = (STUDY / "sweep.csv").read_text()
    assert old in text
    path = tmp_path / "sweep.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SystemExit, match="sweep.csv"):
        report.read_csv(path)


def test_missing_or_empty_csv_fails(tmp_path):
    with pytest.raises(SystemExit, match="No such file"):
        report.read_csv(tmp_path / "sweep.csv")
    (tmp_path / "sweep.csv").write_text("# generated by studies/header_sizing/study.py (make study-sizing)\n"
                                        "corner,vdd_v,l_um\n")
    with pytest.raises(SystemExit, match="no rows"):
        report.read_csv(tmp_path / "sweep.csv")
