import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block" / "pgctl"
BENCH = BLOCK / "tb_pgctl.v"
NETLIST = BLOCK / "pgctl.v"
CELLS = ("ug_rstsync_1", "ug_sync2rbp_1", "ug_hdr_x4", "ug_hdr_x16", "ug_dfrbp_1", "ug_inv_1", "ug_buf_2", "ug_tiehi",
         "ug_tielo")
CHECKS = 54
B6_CHECKS = ("10.1", "10.2", "10.3")
PERIOD = 20.0

CHECK_LINE = re.compile(r"(PASS|FAIL) (\d+\.\d+|watchdog|plusarg) \S.*")
SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
# vvp's own lines after the summary: $finish, or $fatal and its scope line
TRAILER = re.compile(r"\S+: \$finish called at \d+ \(1ps\)|FATAL: \S+: ?|\s+Time: \d+\s+Scope: \S+")
CHAIN = re.compile(r"PASS 4\.4 main chain takes (\d+\.\d+) ns")

FLOP_DELAY = re.compile(r"\(posedge CLK => \(Q : D\)\) = \(([\d.]+), ([\d.]+)\);")
HEADER_DELAY = re.compile(r"\(SLEEP => SLEEPOUT\) = \([^)]*\);")

POWERUP_STATES = [f"{state:04b}" for state in range(16)]


def model(cell):
    return ROOT / "cells" / cell / f"{cell}.v"


def simulate(tmp_path, netlist=None, specify=False, main_header=None, plusargs=()):
    """Compiles the bench on a netlist text (the block's own by default) and runs vvp in tmp_path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the pgctl gate-level testbench cannot run")

    source = NETLIST
    if netlist is not None:
        source = tmp_path / "pgctl.v"
        source.write_text(netlist)
    models = [model(cell) for cell in CELLS]
    if main_header is not None:
        models[CELLS.index("ug_hdr_x16")] = tmp_path / "ug_hdr_x16.v"
        models[CELLS.index("ug_hdr_x16")].write_text(main_header)
    missing = [str(path.relative_to(ROOT)) for path in models if not path.is_file()]
    if missing:
        pytest.fail(f"no Verilog model {', '.join(missing)}; make views copies them from make lib")

    flags = ["-g2012"] + (["-gspecify"] if specify else [])
    command = ["iverilog", *flags, "-s", "tb_pgctl", "-o", "tb_pgctl.vvp", str(BENCH), str(source), *map(str, models)]
    compiled = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    return subprocess.run(["vvp", "-n", "tb_pgctl.vvp", *plusargs], cwd=tmp_path, capture_output=True, text=True)


def outcome(stdout):
    """Check lines by name and the closing counts; any other line, or counts that disagree, fail."""
    lines = stdout.splitlines()
    closing = [index for index, line in enumerate(lines) if SUMMARY.fullmatch(line)]
    assert len(closing) == 1, f"expected one closing count line, found {len(closing)}:\n{stdout}"
    body, trailer = lines[:closing[0]], lines[closing[0] + 1:]

    results = {}
    for line in body:
        match = CHECK_LINE.fullmatch(line)
        assert match, f"line not understood: {line!r}"
        assert match[2] not in results, f"check {match[2]} reported twice"
        results[match[2]] = match[1]
    for line in trailer:
        assert TRAILER.fullmatch(line), f"line not understood after the counts: {line!r}"

    passed, failed = map(int, SUMMARY.fullmatch(lines[closing[0]]).groups())
    counted = list(results.values())
    assert (passed, failed) == (counted.count("PASS"), counted.count("FAIL")), \
        f"closing line {passed} passed, {failed} failed disagrees with the check lines"
    return results


def failures(result):
    results = outcome(result.stdout)
    assert result.returncode != 0, "vvp exits 0 although checks failed"
    return sorted(name for name, verdict in results.items() if verdict == "FAIL")


def passes(result, checks=CHECKS):
    assert result.returncode == 0, result.stdout + result.stderr
    results = outcome(result.stdout)
    assert f"{checks} passed, 0 failed" in result.stdout.splitlines()
    assert len(results) == checks
    return results


def planted(text, old, new):
    assert text.count(old) == 1, f"planted fault not placed: {old!r}"
    return text.replace(old, new)


# the block

@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_bench_passes(tmp_path, specify):
    result = simulate(tmp_path, specify=specify)
    passes(result)

    # the main chain only takes time when the specify paths are in
    chain = float(CHAIN.search(result.stdout)[1])
    assert (chain > 0) if specify else (chain == 0)


@pytest.mark.parametrize("specify, state", [(False, state) for state in POWERUP_STATES]
                         + [(True, "0000"), (True, "1111")],
                         ids=[f"zero_delay-{state}" for state in POWERUP_STATES] + ["specify-0000", "specify-1111"])
def test_every_powerup_state_passes(tmp_path, specify, state):
    passes(simulate(tmp_path, specify=specify, plusargs=[f"+powerup={state}"]))


@pytest.mark.parametrize("plusarg", ["+powerup=01x1", "+powerup=101", "+powerup=10101", "+powerup=", "+powerup"],
                         ids=["x_digit", "three_digits", "five_digits", "empty", "no_value"])
def test_garbled_powerup_state_fails(tmp_path, plusarg):
    assert failures(simulate(tmp_path, plusargs=[plusarg])) == ["plusarg"]


# design review B6

@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_short_request_fails_only_the_b6_checks(tmp_path, specify):
    """A request that three rising edges sample leaves every header off over [S+3, S+4) while sw_rst_b
    stays high until S+7. The trickle chain powers the region again at S+4 on the state that the cut
    destroyed, so 10.1 (DOUT never X with a header on and sw_rst_b high) and 10.2 (no region flop clocked
    on X state with a header on and sw_rst_b high) fail, and nothing else does."""
    result = simulate(tmp_path, specify=specify, plusargs=["+b6"])
    assert failures(result) == ["10.1", "10.2"]
    assert len(outcome(result.stdout)) == CHECKS + len(B6_CHECKS)


@pytest.mark.xfail(strict=True, reason="design review B6 open: signoff/pending review:pgctl_short_request")
def test_short_request_passes(tmp_path):
    """10.1 and 10.2 fail until B6 is fixed, for the reason given in the case above."""
    passes(simulate(tmp_path, plusargs=["+b6"]), CHECKS + len(B6_CHECKS))


# planted faults

@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_region_without_wake_reset_fails_check_7(tmp_path, specify):
    netlist = planted(NETLIST.read_text(), ".D(swrst_0_q_n)", ".D(1'b1)")
    failed = failures(simulate(tmp_path, netlist, specify))
    assert {"7.4", "7.6"} <= set(failed), failed


def test_swapped_header_outputs_fail_checks_4_and_5(tmp_path):
    # u_hdr_m0 then drives main_off, so the acknowledge skips u_hdr_m1, whose SLEEP is left floating
    netlist = NETLIST.read_text()
    netlist = planted(netlist, "u_hdr_m0 (.SLEEP(main_sleep), .SLEEPOUT(main_0))",
                      "u_hdr_m0 (.SLEEP(main_sleep), .SLEEPOUT(main_off))")
    netlist = planted(netlist, "u_hdr_m1 (.SLEEP(main_0), .SLEEPOUT(main_off))", "u_hdr_m1 (.SLEEP(main_0), .SLEEPOUT(main_0))")
    failed = failures(simulate(tmp_path, netlist, specify=True))
    assert {"4.2", "5.3"} <= set(failed), failed


ACKSYNC = "ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(main_off), .RESET_B(sync_hi), .Q(SLEEP_ACK));"
MAINSYNC = "ug_sync2rbp_1 u_mainsync (.CLK(CLK), .D(trickle_off), .RESET_B(sync_hi), .Q(main_sleep));"


def test_one_stage_acknowledge_fails_latency(tmp_path):
    # u_acksync is left in without a load, because the bench deposits its power-up state
    netlist = planted(NETLIST.read_text(), ACKSYNC,
                      ACKSYNC.replace(".Q(SLEEP_ACK)", ".Q(ack_unused)") + "\n"
                      "  ug_dfrbp_1 u_ackone (.CLK(CLK), .D(main_off), .RESET_B(sync_hi), .Q(SLEEP_ACK), .Q_N());")
    failed = failures(simulate(tmp_path, netlist))
    assert {"4.1", "5.1"} <= set(failed), failed


def test_three_stage_acknowledge_fails_latency(tmp_path):
    netlist = planted(NETLIST.read_text(), ACKSYNC,
                      "ug_dfrbp_1 u_late (.CLK(CLK), .D(main_off), .RESET_B(sync_hi), .Q(main_late), .Q_N());\n"
                      "  ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(main_late), .RESET_B(sync_hi), .Q(SLEEP_ACK));")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.4", "4.1", "5.1"} <= set(failed), failed


def test_bypassed_main_synchroniser_fails_the_two_edges_and_latency(tmp_path):
    netlist = planted(NETLIST.read_text(), "u_hdr_m0 (.SLEEP(main_sleep),", "u_hdr_m0 (.SLEEP(trickle_off),")
    failed = failures(simulate(tmp_path, netlist))
    assert {"4.1", "4.3", "5.1", "5.2"} <= set(failed), failed


def test_three_stage_main_synchroniser_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), MAINSYNC,
                      "ug_dfrbp_1 u_late (.CLK(CLK), .D(trickle_off), .RESET_B(sync_hi), .Q(trickle_late), .Q_N());\n"
                      "  ug_sync2rbp_1 u_mainsync (.CLK(CLK), .D(trickle_late), .RESET_B(sync_hi), .Q(main_sleep));")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.3", "4.1", "4.3"} <= set(failed), failed


def test_main_synchroniser_on_the_controller_reset_fails_c1_with_the_clock_stopped(tmp_path):
    netlist = planted(NETLIST.read_text(), MAINSYNC, MAINSYNC.replace(".RESET_B(sync_hi)", ".RESET_B(rst_b)"))
    failed = failures(simulate(tmp_path, netlist, plusargs=["+powerup=0000"]))
    assert {"9.1", "9.2"} <= set(failed), failed


def test_acknowledge_on_the_controller_reset_fails_c1(tmp_path):
    netlist = planted(NETLIST.read_text(), ACKSYNC, ACKSYNC.replace(".RESET_B(sync_hi)", ".RESET_B(rst_b)"))
    failed = failures(simulate(tmp_path, netlist, plusargs=["+powerup=0000"]))
    assert {"8.3", "9.3"} <= set(failed), failed


def test_request_synchroniser_off_the_controller_reset_fails_c1(tmp_path):
    request = "ug_sync2rbp_1 u_reqsync (.CLK(CLK), .D(SLEEP_REQ), .RESET_B(rst_b), .Q(sleep));"
    netlist = planted(NETLIST.read_text(), request, request.replace(".RESET_B(rst_b)", ".RESET_B(sync_hi)"))
    failed = failures(simulate(tmp_path, netlist))
    assert {"1.6", "8.1", "8.2", "9.1"} <= set(failed), failed


def test_synchroniser_tie_low_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_tiehi u_tiehi_sync (.L_HI(sync_hi));", "ug_tielo u_tiehi_sync (.L_LO(sync_hi));")
    failed = failures(simulate(tmp_path, netlist))
    assert {"4.1", "4.2", "4.3"} <= set(failed), failed


def test_one_edge_region_release_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), ".D(swrst_0_q_n)", ".D(~SLEEP_ACK)")
    failed = failures(simulate(tmp_path, netlist))
    assert {"4.5", "5.4", "7.5"} <= set(failed), failed


def test_three_edge_region_release_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), ".Q(sw_rst_b), .Q_N(swrst_1_q_n));",
                      ".Q(sw_rst_early), .Q_N(swrst_1_q_n));\n"
                      "  ug_dfrbp_1 u_late (.CLK(CLK), .D(sw_rst_early), .RESET_B(rst_b), .Q(sw_rst_b), .Q_N());")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.5", "5.4", "7.5"} <= set(failed), failed


def test_buffer_for_the_awake_inverter_fails_check_11_1(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_inv_1 u_awake (.A(SLEEP_ACK), .Y(AWAKE));",
                      "ug_buf_2 u_awake (.A(SLEEP_ACK), .X(AWAKE));")
    assert failures(simulate(tmp_path, netlist)) == ["11.1"]


@pytest.mark.parametrize("old, new", [
    # READY one edge early: its flop is reset by RESET_B, which is released before the clock starts
    ("u_ready (.CLK(CLK), .D(ready_d), .RESET_B(rst_b)", "u_ready (.CLK(CLK), .D(ready_d), .RESET_B(RESET_B)"),
    # READY one edge late: a second flop after the tie
    ("u_ready (.CLK(CLK), .D(ready_d),", "u_early (.CLK(CLK), .D(ready_d), .RESET_B(rst_b), .Q(ready_early), .Q_N());\n"
                                         "  ug_dfrbp_1 u_ready (.CLK(CLK), .D(ready_early),"),
], ids=["early", "late"])
def test_ready_one_edge_off_fails(tmp_path, old, new):
    failed = failures(simulate(tmp_path, planted(NETLIST.read_text(), old, new)))
    assert {"2.6", "11.2"} <= set(failed), failed


def test_ready_that_never_rises_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_tiehi u_tiehi (.L_HI(ready_d));", "ug_tielo u_tiehi (.L_LO(ready_d));")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.6", "2.7", "11.2"} <= set(failed), failed


def test_revision_bit_tied_high_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_tielo u_tielo (.L_LO(rev_d));", "ug_tiehi u_tielo (.L_HI(rev_d));")
    assert failures(simulate(tmp_path, netlist)) == ["11.2", "2.7"]


def main_header_case(per_header):
    text = model("ug_hdr_x16").read_text()
    return planted(text, HEADER_DELAY.search(text)[0], f"(SLEEP => SLEEPOUT) = ({per_header:.4f}, {per_header:.4f});")


def chain_budget():
    """Per-header delay at which the slower clock-to-Q of u_mainsync and both main headers fill the period."""
    rise, fall = FLOP_DELAY.search(model("ug_sync2rbp_1").read_text()).groups()
    return (PERIOD - max(float(rise), float(fall))) / 2


def test_main_chain_just_inside_the_period_passes(tmp_path):
    passes(simulate(tmp_path, specify=True, main_header=main_header_case(chain_budget() - 0.05)))


def test_main_chain_just_past_the_period_fails(tmp_path):
    failed = failures(simulate(tmp_path, specify=True, main_header=main_header_case(chain_budget() + 0.05)))
    assert {"4.1", "4.4"} <= set(failed), failed


# the runner and the reader

def test_missing_cell_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="no Verilog model cells/ug_rstsync_1/ug_rstsync_1.v"):
        simulate(tmp_path)


def test_missing_main_header_model_fails(tmp_path, monkeypatch):
    for cell in CELLS:
        if cell != "ug_hdr_x16":
            (tmp_path / "cells" / cell).mkdir(parents=True)
            shutil.copy(model(cell), tmp_path / "cells" / cell)
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(pytest.fail.Exception, match=r"no Verilog model cells/ug_hdr_x16/ug_hdr_x16.v; "):
        simulate(tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        simulate(tmp_path)


def test_unknown_cell_fails_to_compile(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_hdr_x16 u_hdr_m1", "ug_hdr_x9 u_hdr_m1")
    with pytest.raises(pytest.fail.Exception, match="iverilog failed"):
        simulate(tmp_path, netlist)


def test_missing_closing_line_fails():
    with pytest.raises(AssertionError, match="one closing count line"):
        outcome("PASS 1.1 no rising CLK edge during reset (0 seen)\n")


def test_second_closing_line_fails():
    with pytest.raises(AssertionError, match="one closing count line"):
        outcome("PASS 1.1 no rising CLK edge\n1 passed, 0 failed\n1 passed, 0 failed\n")


def test_garbled_line_fails():
    with pytest.raises(AssertionError, match="line not understood"):
        outcome("PASS 1.1 no rising CLK edge\nPAS 1.2 rst_b low\n2 passed, 0 failed\n")


def test_closing_counts_against_the_check_lines_fail():
    with pytest.raises(AssertionError, match="disagrees"):
        outcome("PASS 1.1 no rising CLK edge\nFAIL 1.2 rst_b low (x)\n2 passed, 0 failed\n")


def test_failures_with_a_zero_exit_fail():
    result = subprocess.CompletedProcess([], 0, "FAIL 1.2 rst_b low (x)\n0 passed, 1 failed\n", "")
    with pytest.raises(AssertionError, match="exits 0"):
        failures(result)
