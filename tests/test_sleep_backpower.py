import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("sleep_backpower", ROOT / "studies" / "sleep_backpower" / "run.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)


def _log(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    return path


def _row(vddv):
    return {"flop": "f", "vddv_v": vddv}


def _uses_of(cdl, cell, port):
    # M cards: name drain gate source bulk
    nets = []
    inside = False
    for line in (ROOT / cdl).read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
        elif words[:1] == [".ENDS"]:
            inside = False
        elif inside and words and words[0][0] in "Mm":
            nets.append((words[1], words[2], words[3]))
    assert nets, f"no devices in {cdl}"
    gates = [gate for _, gate, _ in nets if gate == port]
    channels = [net for drain, _, source in nets for net in (drain, source) if net == port]
    return gates, channels


def test_parse_reads_every_value(tmp_path):
    log = _log(tmp_path, "sbp_vddv = 2.4\nsbp vddv 2.40144\nsbp i_d 2.40144E-06\n")
    assert study.parse(log, ("vddv", "i_d")) == {"vddv": 2.40144, "i_d": 2.40144e-06}


def test_parse_missing_value_fails(tmp_path):
    log = _log(tmp_path, "sbp vddv 2.40144\n")
    with pytest.raises(SystemExit, match="no value for i_d"):
        study.parse(log, ("vddv", "i_d"))


def test_parse_failed_measure_fails(tmp_path):
    log = _log(tmp_path, "sbp vddv 2.40144\nsbp i_d \n")
    with pytest.raises(SystemExit, match="unparsable value for i_d"):
        study.parse(log, ("vddv", "i_d"))


@pytest.mark.parametrize("text", ["2.4.1", "2.4 V", "$&sbp_vddv", "nan", "inf"])
def test_parse_garbled_value_fails(tmp_path, text):
    log = _log(tmp_path, f"sbp vddv {text}\n")
    with pytest.raises(SystemExit, match="unparsable value for vddv"):
        study.parse(log, ("vddv",))


def test_parse_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="none.log"):
        study.parse(tmp_path / "none.log", ("vddv",))


def test_worst_picks_highest_vddv_in_either_order():
    low, high = _row(0.0006), _row(2.4)
    assert study.worst([low, high]) is high
    assert study.worst([high, low]) is high


def test_worst_of_nothing_fails():
    with pytest.raises(SystemExit):
        study.worst([])


def test_limits_are_the_documented_ones():
    assert study.VDDV_FRACTION == 0.1
    assert study.INPUT_CURRENT_LIMIT == 1e-9


@pytest.mark.parametrize("vdd", [3.3, 3.0])
def test_vddv_limit(vdd):
    limit = study.VDDV_FRACTION*vdd
    assert study.back_powered(vdd, limit*(1 + 1e-6), 0.0)
    assert not study.back_powered(vdd, limit*(1 - 1e-6), 0.0)


def test_input_current_limit():
    limit = study.INPUT_CURRENT_LIMIT
    assert study.back_powered(3.3, 0.0, limit*(1 + 1e-6))
    assert not study.back_powered(3.3, 0.0, limit*(1 - 1e-6))
    assert not study.back_powered(3.3, 0.0, -1e-6)


def test_drifting_region_is_not_settled():
    values = {"vddv": 0.5, "vddv_early": 0.5, "i_d": 1e-6, "i_d_early": 1e-6, "i_clk": 0.0, "i_clk_early": 0.0,
              "i_reset_b": 0.0, "i_reset_b_early": 0.0}
    assert study.settled(values)
    assert not study.settled({**values, "vddv_early": 0.5 - 2*study.SETTLE_VDDV})
    assert not study.settled({**values, "i_d_early": 1e-6 + 2*study.SETTLE_CURRENT})


def test_library_flop_takes_d_on_gates_only():
    gates, channels = _uses_of("cells/ug_dfrbp_1/ug_dfrbp_1.cdl", "ug_dfrbp_1", "D")
    assert len(gates) == 2 and channels == []


def test_reference_flop_passes_d_to_a_channel():
    gates, channels = _uses_of("studies/sleep_backpower/passgate_dff.cdl", "passgate_dff", "D")
    assert gates == [] and len(channels) == 2


def test_simulation_view_turns_m_cards_into_instances(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text("* MN is a comment\nMN1 a b c d sg13_hv_nmos w=1u l=0.45u\nX2 a b c d sg13_hv_pmos\n")
    study.simulation_view(source, tmp_path / "cell.sp")
    lines = (tmp_path / "cell.sp").read_text().splitlines()
    assert lines[1:] == ["* MN is a comment", "XMN1 a b c d sg13_hv_nmos w=1u l=0.45u", "X2 a b c d sg13_hv_pmos"]


def test_bench_reads_current_from_d_as_positive(tmp_path, monkeypatch):
    # a 1 MOhm resistor from D to the cell's VDD meets the region's 1 MOhm, so VDDV is VDD/2
    stub = tmp_path / "stub.cdl"
    stub.write_text(".SUBCKT stub CLK D RESET_B Q Q_N VDD VNW VSS\nRFEED D VDD 1meg\n.ENDS stub\n")
    monkeypatch.setitem(study.FLOPS, "stub", ("stub", stub))
    values = study.run_flop(tmp_path, "stub", "low", "tt", "op")
    assert values["vddv"] == pytest.approx(1.65, abs=0.01)
    assert values["i_d"] == pytest.approx(1.65e-6, rel=0.01)
    assert study.back_powered(3.3, values["vddv"], values["i_d"])
