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
         "ug_tielo", "ug_nand2_1", "ug_nor2_1")
CHECKS = 125
PERIOD = 20.0

# the three watch checks that close each case, from its first: DOUT X, DOUT not clamped, region flop clocked on X state
WATCH_FIRST = {1: 9, 2: 8, 3: 2, 4: 7, 5: 6, 6: 6, 7: 8, 8: 7, 9: 7, 10: 9, 11: 9, 12: 9, 13: 9}
DOUT_UNKNOWN, DOUT_UNCLAMPED, STATE_CLOCKED = range(3)

# requests of one to four edges, each with its full sleep (design review B6)
REQUEST_CHECKS = {f"{case}.{index}" for case in range(10, 14) for index in range(1, 12)}

CLEAR = "ug_nor2_1 u_swclr (.A(sleep), .B(rst), .Y(swclr_b));"
CLAMP = "ug_nand2_1 u_iso (.A(sw_q_5), .B(sw_rst_b), .Y(dout_b));"
RELEASE_0 = "ug_dfrbp_1 u_swrst_0 (.CLK(CLK), .D(AWAKE), .RESET_B(swclr_b),"
RELEASE_1 = "ug_dfrbp_1 u_swrst_1 (.CLK(CLK), .D(swrst_0_q), .RESET_B(swclr_b),"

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
def test_requests_of_one_to_four_edges_pass(tmp_path, specify):
    results = passes(simulate(tmp_path, specify=specify))
    assert REQUEST_CHECKS <= set(results)


def watch(kind, cases=tuple(WATCH_FIRST)):
    return {f"{case}.{WATCH_FIRST[case] + kind}" for case in cases}


def case_failures(failed, case):
    return {name for name in failed if name.split(".")[0] == str(case)}


@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_clear_without_the_request_fails_the_one_edge_case(tmp_path, specify):
    """With A tied low, swclr_b follows rst_b alone, so sw_rst_b falls only at S+7 through u_swrst_0 and
    u_swrst_1. The one-edge request fails 10.2 (swclr_b never moves), 10.3 (sw_rst_b f7 r8) and 10.4 (DOUT
    falls at S+5, when the last one leaves the region), and its full sleep fails 10.7, 10.9 (DOUT X from S+3
    with sw_rst_b high) and 10.11 (region clocked on X state)."""
    netlist = planted(NETLIST.read_text(), CLEAR, CLEAR.replace(".A(sleep)", ".A(1'b0)"))
    failed = failures(simulate(tmp_path, netlist, specify))
    assert case_failures(failed, 10) == {"10.2", "10.3", "10.4", "10.7", "10.9", "10.11"}, failed


@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_release_flops_on_the_controller_reset_bring_b6_back(tmp_path, specify):
    """u_swrst_0 and u_swrst_1 reset by rst_b, as before the clear. The three-edge request then leaves every
    header off over [S+3, S+4) while sw_rst_b stays high until S+7, so DOUT goes to X at S+3 (12.4, 12.9)
    and the region is clocked on lost state (12.11)."""
    netlist = planted(NETLIST.read_text(), RELEASE_0, RELEASE_0.replace("(swclr_b)", "(rst_b)"))
    netlist = planted(netlist, RELEASE_1, RELEASE_1.replace("(swclr_b)", "(rst_b)"))
    failed = failures(simulate(tmp_path, netlist, specify))
    assert case_failures(failed, 12) == {"12.2", "12.3", "12.4", "12.7", "12.9", "12.11"}, failed
    assert {"4.5", "6.5"} <= set(failed), failed


@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_clamp_removed_fails_the_clamp_checks(tmp_path, specify):
    """With B tied high, DOUT follows sw_reg_5, which is X from every cut of the supply until the next
    sw_clk edge resets it. The DOUT checks fail in every case that cuts the supply (4 with its wake in 5,
    7 to 9, and the full sleeps of 10 to 13), DOUT goes to X in the three- and four-edge requests (12.4,
    13.4), and the region flop checks still pass."""
    netlist = planted(NETLIST.read_text(), CLAMP, CLAMP.replace(".B(sw_rst_b)", ".B(1'b1)"))
    failed = set(failures(simulate(tmp_path, netlist, specify)))
    cuts = (4, 5, 7, 8, 9, 10, 11, 12, 13)
    dout_checks = watch(DOUT_UNKNOWN) | watch(DOUT_UNCLAMPED)
    assert failed & dout_checks == watch(DOUT_UNKNOWN, cuts) | watch(DOUT_UNCLAMPED, cuts), failed
    assert {"7.2", "10.7", "12.4", "13.4"} <= failed and {"10.4", "11.4"}.isdisjoint(failed), failed
    assert failed.isdisjoint(watch(STATE_CLOCKED)), failed


# planted faults

@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_region_without_wake_reset_fails_check_7(tmp_path, specify):
    # sw_rst_b rises once after rst_b and never falls again
    netlist = planted(NETLIST.read_text(), ".D(swrst_0_q), .RESET_B(swclr_b)", ".D(1'b1), .RESET_B(rst_b)")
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

    # SLEEP_ACK never rises, so the full sleeps of cases 10 to 13 give up their wait and fail
    assert {"4.1", "4.2", "4.3", "10.7", "13.7"} <= set(failed), failed


def test_one_edge_region_release_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), ".D(swrst_0_q)", ".D(AWAKE)")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.5", "5.4", "7.5", "10.3"} <= set(failed), failed


def test_three_edge_region_release_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), ".Q(sw_rst_b), .Q_N(swrst_1_q_n));",
                      ".Q(sw_rst_early), .Q_N(swrst_1_q_n));\n"
                      "  ug_dfrbp_1 u_late (.CLK(CLK), .D(sw_rst_early), .RESET_B(swclr_b), .Q(sw_rst_b), .Q_N());")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.5", "5.4", "7.5"} <= set(failed), failed


def test_buffer_for_the_awake_inverter_fails_check_14_1(tmp_path):
    # the buffer drives the port alone, because u_swrst_0 takes AWAKE too and must keep the inverter
    netlist = planted(NETLIST.read_text(), "ug_inv_1 u_awake (.A(SLEEP_ACK), .Y(AWAKE));",
                      "ug_inv_1 u_awake (.A(SLEEP_ACK), .Y(awake_inner));\n"
                      "  ug_buf_2 u_awake_port (.A(SLEEP_ACK), .X(AWAKE));")
    netlist = planted(netlist, ".D(AWAKE)", ".D(awake_inner)")
    assert failures(simulate(tmp_path, netlist)) == ["14.1"]


@pytest.mark.parametrize("old, new", [
    # READY one edge early: its flop is reset by RESET_B, which is released before the clock starts
    ("u_ready (.CLK(CLK), .D(ready_d), .RESET_B(rst_b)", "u_ready (.CLK(CLK), .D(ready_d), .RESET_B(RESET_B)"),
    # READY one edge late: a second flop after the tie
    ("u_ready (.CLK(CLK), .D(ready_d),", "u_early (.CLK(CLK), .D(ready_d), .RESET_B(rst_b), .Q(ready_early), .Q_N());\n"
                                         "  ug_dfrbp_1 u_ready (.CLK(CLK), .D(ready_early),"),
], ids=["early", "late"])
def test_ready_one_edge_off_fails(tmp_path, old, new):
    failed = failures(simulate(tmp_path, planted(NETLIST.read_text(), old, new)))
    assert {"2.6", "14.2"} <= set(failed), failed


def test_ready_that_never_rises_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_tiehi u_tiehi (.L_HI(ready_d));", "ug_tielo u_tiehi (.L_LO(ready_d));")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.6", "2.7", "14.2"} <= set(failed), failed


def test_revision_bit_tied_high_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_tielo u_tielo (.L_LO(rev_d));", "ug_tiehi u_tielo (.L_HI(rev_d));")
    assert failures(simulate(tmp_path, netlist)) == ["14.2", "2.7"]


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


@pytest.mark.parametrize("absent", ["ug_hdr_x16", "ug_nand2_1", "ug_nor2_1"])
def test_one_missing_model_fails(tmp_path, monkeypatch, absent):
    for cell in CELLS:
        if cell != absent:
            (tmp_path / "cells" / cell).mkdir(parents=True)
            shutil.copy(model(cell), tmp_path / "cells" / cell)
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(pytest.fail.Exception, match=rf"no Verilog model cells/{absent}/{absent}.v; "):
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
