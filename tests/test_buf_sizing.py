import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("buf_sizing", ROOT / "studies" / "buf_sizing" / "run.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

LIBERTY = {corner: ROOT / "views" / "lib" / f"ughvsync_{corner}.lib" for corner in ("typ_3p30V_25C", "slow_3p00V_125C")}
SLEW = 0.15

# loads (fF) at which the committed Liberty has ug_buf_2 slower than two ug_inv_1 at SLEW on either edge;
# the buffer's first stage cannot be wider than 1.13 um under flexcell's three poly rows
SLOWER = {("typ_3p30V_25C", 2), ("typ_3p30V_25C", 8), ("typ_3p30V_25C", 20),
          ("slow_3p00V_125C", 2), ("slow_3p00V_125C", 8), ("slow_3p00V_125C", 20)}


def _log(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    return path


def test_parse_reads_every_value(tmp_path):
    log = _log(tmp_path, "d_old_50f_rise = 3.1e-10\nbsz old_50f_rise 3.1E-10\nbsz old_50f_fall -2.5e-12\n")
    assert study.parse(log, ("old_50f_rise", "old_50f_fall")) == {"old_50f_rise": 3.1e-10, "old_50f_fall": -2.5e-12}


def test_parse_missing_value_fails(tmp_path):
    with pytest.raises(SystemExit, match="no value for new_2f_fall"):
        study.parse(_log(tmp_path, "bsz new_2f_rise 1e-10\n"), ("new_2f_rise", "new_2f_fall"))


def test_parse_failed_measure_fails(tmp_path):
    with pytest.raises(SystemExit, match="unparsable value for new_2f_rise"):
        study.parse(_log(tmp_path, "bsz new_2f_rise \n"), ("new_2f_rise",))


@pytest.mark.parametrize("text", ["1e-10.5", "1e-10 s", "$&d_new_2f_rise", "nan", "inf"])
def test_parse_garbled_value_fails(tmp_path, text):
    with pytest.raises(SystemExit, match="unparsable value for new_2f_rise"):
        study.parse(_log(tmp_path, f"bsz new_2f_rise {text}\n"), ("new_2f_rise",))


def test_parse_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="none.log"):
        study.parse(tmp_path / "none.log", ("new_2f_rise",))


def test_nearest_slew_in_either_order():
    assert study.nearest_slew(0.2, (0.05, 0.15, 0.4)) == 0.15
    assert study.nearest_slew(0.2, (0.4, 0.15, 0.05)) == 0.15
    assert study.nearest_slew(0.3, (0.4, 0.15)) == 0.4
    assert study.nearest_slew() == 0.15


def test_nearest_slew_of_nothing_fails():
    with pytest.raises(SystemExit):
        study.nearest_slew(0.2, ())


def test_beats_needs_both_edges_strictly_faster():
    inverters = {"rise": 100.0, "fall": 100.0}
    assert study.beats({"rise": 99.999, "fall": 99.999}, inverters)
    assert not study.beats({"rise": 100.0, "fall": 99.0}, inverters)
    assert not study.beats({"rise": 99.0, "fall": 100.001}, inverters)
    assert not study.beats({"rise": 100.001, "fall": 99.0}, inverters)


def _row(mean, first=1.13):
    return {"mean_ps": mean, "first_n_um": first, "first_p_um": first, "second_n_um": 1.13, "second_p_um": 1.13}


def test_least_picks_the_lower_mean_in_either_order():
    low, high = _row(277.9), _row(279.2)
    assert study.least([low, high]) is low
    assert study.least([high, low]) is low


def test_least_breaks_a_tie_on_narrower_devices():
    narrow, wide = _row(280.0, 0.94), _row(280.0, 1.13)
    assert study.least([wide, narrow]) is narrow
    assert study.least([narrow, wide]) is narrow


def test_least_of_nothing_fails():
    with pytest.raises(SystemExit):
        study.least([])


def test_sized_cdl_sets_every_width():
    text = study.sized_cdl(study.CDL.read_text(), 0.94, 1.04, 0.76, 1.13, "buf")
    widths = {line.split()[0]: line.split()[6] for line in text.splitlines() if line[:1] == "M"}
    assert widths == {"MN_IN": "w=0.940u", "MP_IN": "w=1.040u", "MN_X0": "w=0.760u", "MN_X1": "w=0.760u",
                      "MP_X0": "w=1.130u", "MP_X1": "w=1.130u"}
    assert ".SUBCKT buf A X VDD VNW VSS" in text and ".ENDS buf" in text


@pytest.mark.parametrize("width", [study.LEAST_WIDTH - 0.001, study.WIDEST + 0.001])
def test_sized_cdl_refuses_a_width_just_outside_the_layout(width):
    with pytest.raises(ValueError, match="outside"):
        study.sized_cdl(study.CDL.read_text(), width, 1.13, 1.13, 1.13, "buf")


def test_sized_cdl_refuses_a_cdl_without_the_devices():
    text = study.CDL.read_text().replace("MP_X1", "MP_XX")
    with pytest.raises(ValueError, match="MP_X1"):
        study.sized_cdl(text, 1.13, 1.13, 1.13, 1.13, "buf")


def test_simulation_view_renames_one_subcircuit():
    text = ".subckt ug_buf_2 A X VDD VNW VSS\nMN X A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends ug_buf_2\n"
    lines = study.simulation_view(text, ("ug_buf_2", "ug_buf_2_old")).splitlines()
    assert lines == [".subckt ug_buf_2_old A X VDD VNW VSS", "XMN X A VSS VSS sg13_hv_nmos w=1u l=0.45u",
                     ".ends ug_buf_2_old"]
    with pytest.raises(ValueError):
        study.simulation_view(text, ("ug_inv_1", "ug_inv_1_old"))


def _table(index_1, index_2, function):
    return SimpleNamespace(index_1=index_1, index_2=index_2,
                           values=[[function(x, y) for y in index_2] for x in index_1])


def test_table_value_inside_and_outside():
    table = _table([0.05, 0.15, 0.4], [0.002, 0.02, 0.12], lambda x, y: 0.1 + 0.5*x + 3.0*y)
    for slew, load in ((0.1, 0.01), (0.15, 0.02), (0.01, 0.001), (2.5, 0.2)):
        assert study.table_value(table, slew, load) == pytest.approx(0.1 + 0.5*slew + 3.0*load)


def test_table_value_refuses_a_garbled_index():
    with pytest.raises(ValueError):
        study.table_value(_table([0.15, 0.05], [0.002, 0.02], lambda x, y: x + y), 0.1, 0.01)


def test_bench_measures_an_rc_delay(tmp_path, monkeypatch):
    # an ideal buffer through 10 kOhm: the 50 % delay of a ramp through one RC pole, worked out here
    stub = ".subckt rc A X VDD VNW VSS\nEBUF mid 0 A 0 1\nROUT mid X 10k\n.ends rc\n"
    corner = study.corners()["tt"]
    load = 0.02e-12
    values = study.delays(tmp_path, corner, SLEW, {"rc": study.BUFFER.replace("{cell}", "rc")}, stub, (load,))
    tau, full = 10e3*load, study.tables.ramp(SLEW)*1e-9

    def response(time):
        if time <= full:
            return (time - tau*(1 - math.exp(-time/tau)))/full
        return 1 - tau/full*(1 - math.exp(-full/tau))*math.exp(-(time - full)/tau)

    low, high = 0.0, 20*tau
    for _ in range(100):
        middle = (low + high)/2
        low, high = (middle, high) if response(middle) < 0.5 else (low, middle)
    expected = low - full/2
    assert values["rc_20f_rise"] == pytest.approx(expected, rel=0.01)
    assert values["rc_20f_fall"] == pytest.approx(expected, rel=0.01)


def test_liberty_rows_refuse_a_library_without_the_inverter(tmp_path):
    text = LIBERTY["typ_3p30V_25C"].read_text().replace("cell (ug_inv_1)", "cell (ug_inv_9)")
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(SystemExit, match="ug_inv_1"):
        study.liberty_rows(path, "typ_3p30V_25C")


def test_liberty_rows_refuse_a_missing_library(tmp_path):
    with pytest.raises(SystemExit):
        study.liberty_rows(tmp_path / "none.lib", "typ_3p30V_25C")


@pytest.fixture(scope="module")
def liberty():
    return {corner: study.liberty_rows(path, corner) for corner, path in LIBERTY.items()}


def _cases():
    for corner in LIBERTY:
        for load in (2, 8, 20, 50, 120):
            marks = [pytest.mark.xfail(reason="the buffer's input stage is slower than an inverter's at light load",
                                       strict=False)] if (corner, load) in SLOWER else []
            yield pytest.param(corner, load, marks=marks, id=f"{corner}-{load}fF")


@pytest.mark.parametrize("corner, load", list(_cases()))
def test_committed_buffer_beats_two_inverters(liberty, corner, load):
    rows = [row for row in liberty[corner] if math.isclose(row["slew_ns"], SLEW) and math.isclose(row["load_ff"], load)]
    assert len(rows) == 1
    row = rows[0]
    assert row["buffer_rise_ps"] < row["inverters_rise_ps"]
    assert row["buffer_fall_ps"] < row["inverters_fall_ps"]
