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
CELLS = ("ug_rstsync_1", "ug_sync2rbp_1", "ug_hdr_x4", "ug_dfrbp_1", "ug_inv_1", "ug_buf_2", "ug_tiehi", "ug_tielo")
CHECKS = 34
PERIOD = 20.0

CHECK_LINE = re.compile(r"(PASS|FAIL) (\d\.\d|watchdog) \S.*")
SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
# vvp's own lines after the summary: $finish, or $fatal and its scope line
TRAILER = re.compile(r"\S+: \$finish called at \d+ \(1ps\)|FATAL: \S+: ?|\s+Time: \d+\s+Scope: \S+")
CHAIN = re.compile(r"PASS 4\.3 header chain takes (\d+\.\d+) ns")

FLOP_DELAY = re.compile(r"\(posedge CLK => \(Q : D\)\) = \(([\d.]+), ([\d.]+)\);")
HEADER_DELAY = re.compile(r"\(SLEEP => SLEEPOUT\) = \([^)]*\);")


def model(cell):
    return ROOT / "cells" / cell / f"{cell}.v"


def simulate(tmp_path, netlist=None, specify=False, header=None):
    """Compiles the bench on a netlist text (the block's own by default) and runs vvp in tmp_path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the pgctl gate-level testbench cannot run")

    source = NETLIST
    if netlist is not None:
        source = tmp_path / "pgctl.v"
        source.write_text(netlist)
    models = [model(cell) for cell in CELLS]
    if header is not None:
        models[CELLS.index("ug_hdr_x4")] = tmp_path / "ug_hdr_x4.v"
        models[CELLS.index("ug_hdr_x4")].write_text(header)
    missing = [str(path.relative_to(ROOT)) for path in models if not path.is_file()]
    if missing:
        pytest.fail(f"no Verilog model {', '.join(missing)}; make views copies them from make lib")

    flags = ["-g2012"] + (["-gspecify"] if specify else [])
    command = ["iverilog", *flags, "-s", "tb_pgctl", "-o", "tb_pgctl.vvp", str(BENCH), str(source), *map(str, models)]
    compiled = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    return subprocess.run(["vvp", "-n", "tb_pgctl.vvp"], cwd=tmp_path, capture_output=True, text=True)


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


def planted(text, old, new):
    assert text.count(old) == 1, f"planted fault not placed: {old!r}"
    return text.replace(old, new)


# the block

@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_bench_passes(tmp_path, specify):
    result = simulate(tmp_path, specify=specify)
    assert result.returncode == 0, result.stdout + result.stderr
    results = outcome(result.stdout)
    assert f"{CHECKS} passed, 0 failed" in result.stdout.splitlines()
    assert len(results) == CHECKS

    # the header chain only takes time when the specify paths are in
    chain = float(CHAIN.search(result.stdout)[1])
    assert (chain > 0) if specify else (chain == 0)


# planted faults

@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
def test_region_without_wake_reset_fails_check_7(tmp_path, specify):
    netlist = planted(NETLIST.read_text(), ".D(swrst_0_q_n)", ".D(1'b1)")
    failed = failures(simulate(tmp_path, netlist, specify))
    assert {"7.4", "7.6"} <= set(failed), failed


def test_swapped_header_outputs_fail_checks_4_and_5(tmp_path):
    # u_hdr_2 then drives sleep_done, so the acknowledge skips u_hdr_3, whose SLEEP is left floating
    netlist = NETLIST.read_text()
    netlist = planted(netlist, "u_hdr_2 (.SLEEP(sleep_1), .SLEEPOUT(sleep_2))", "u_hdr_2 (.SLEEP(sleep_1), .SLEEPOUT(sleep_done))")
    netlist = planted(netlist, "u_hdr_3 (.SLEEP(sleep_2), .SLEEPOUT(sleep_done))", "u_hdr_3 (.SLEEP(sleep_2), .SLEEPOUT(sleep_2))")
    failed = failures(simulate(tmp_path, netlist, specify=True))
    assert {"4.2", "5.2"} <= set(failed), failed


def test_one_stage_acknowledge_fails_latency(tmp_path):
    netlist = planted(NETLIST.read_text(),
                      "ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(sleep_done), .RESET_B(rst_b), .Q(SLEEP_ACK));",
                      "ug_dfrbp_1 u_acksync (.CLK(CLK), .D(sleep_done), .RESET_B(rst_b), .Q(SLEEP_ACK), .Q_N());")
    failed = failures(simulate(tmp_path, netlist))
    assert {"4.1", "5.1"} <= set(failed), failed


def test_three_stage_acknowledge_fails_latency(tmp_path):
    netlist = planted(NETLIST.read_text(),
                      "ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(sleep_done), .RESET_B(rst_b), .Q(SLEEP_ACK));",
                      "ug_dfrbp_1 u_late (.CLK(CLK), .D(sleep_done), .RESET_B(rst_b), .Q(sleep_late), .Q_N());\n"
                      "  ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(sleep_late), .RESET_B(rst_b), .Q(SLEEP_ACK));")
    failed = failures(simulate(tmp_path, netlist))
    assert {"4.1", "5.1"} <= set(failed), failed


def test_one_edge_region_release_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), ".D(swrst_0_q_n)", ".D(~SLEEP_ACK)")
    failed = failures(simulate(tmp_path, netlist))
    assert {"4.4", "5.3", "7.5"} <= set(failed), failed


def test_three_edge_region_release_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), ".Q(sw_rst_b), .Q_N(swrst_1_q_n));",
                      ".Q(sw_rst_early), .Q_N(swrst_1_q_n));\n"
                      "  ug_dfrbp_1 u_late (.CLK(CLK), .D(sw_rst_early), .RESET_B(rst_b), .Q(sw_rst_b), .Q_N());")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.3", "5.3", "7.5"} <= set(failed), failed


def test_buffer_for_the_awake_inverter_fails_check_8(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_inv_1 u_awake (.A(SLEEP_ACK), .Y(AWAKE));",
                      "ug_buf_2 u_awake (.A(SLEEP_ACK), .X(AWAKE));")
    assert failures(simulate(tmp_path, netlist)) == ["8.1"]


@pytest.mark.parametrize("old, new", [
    # READY one edge early: its flop is reset by RESET_B, which is released before the clock starts
    ("u_ready (.CLK(CLK), .D(ready_d), .RESET_B(rst_b)", "u_ready (.CLK(CLK), .D(ready_d), .RESET_B(RESET_B)"),
    # READY one edge late: a second flop after the tie
    ("u_ready (.CLK(CLK), .D(ready_d),", "u_early (.CLK(CLK), .D(ready_d), .RESET_B(rst_b), .Q(ready_early), .Q_N());\n"
                                         "  ug_dfrbp_1 u_ready (.CLK(CLK), .D(ready_early),"),
], ids=["early", "late"])
def test_ready_one_edge_off_fails_check_2_4(tmp_path, old, new):
    failed = failures(simulate(tmp_path, planted(NETLIST.read_text(), old, new)))
    assert "2.4" in failed, failed


def test_ready_that_never_rises_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_tiehi u_tiehi (.L_HI(ready_d));", "ug_tielo u_tiehi (.L_LO(ready_d));")
    failed = failures(simulate(tmp_path, netlist))
    assert {"2.4", "2.5", "8.2"} <= set(failed), failed


def test_revision_bit_tied_high_fails(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_tielo u_tielo (.L_LO(rev_d));", "ug_tiehi u_tielo (.L_HI(rev_d));")
    assert failures(simulate(tmp_path, netlist)) == ["2.5", "8.2"]


def header_chain_case(per_header):
    return planted(model("ug_hdr_x4").read_text(),
                   HEADER_DELAY.search(model("ug_hdr_x4").read_text())[0],
                   f"(SLEEP => SLEEPOUT) = ({per_header:.4f}, {per_header:.4f});")


def chain_budget():
    """Per-header delay that fills the period left after the slower clock-to-Q of u_reqsync."""
    rise, fall = FLOP_DELAY.search(model("ug_sync2rbp_1").read_text()).groups()
    return (PERIOD - max(float(rise), float(fall))) / 4


def test_header_chain_just_inside_the_period_passes(tmp_path):
    result = simulate(tmp_path, specify=True, header=header_chain_case(chain_budget() - 0.05))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(outcome(result.stdout)) == CHECKS


def test_header_chain_just_past_the_period_fails(tmp_path):
    failed = failures(simulate(tmp_path, specify=True, header=header_chain_case(chain_budget() + 0.05)))
    assert {"4.1", "4.3"} <= set(failed), failed


# the runner and the reader

def test_missing_cell_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="no Verilog model cells/ug_rstsync_1/ug_rstsync_1.v"):
        simulate(tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        simulate(tmp_path)


def test_unknown_cell_fails_to_compile(tmp_path):
    netlist = planted(NETLIST.read_text(), "ug_hdr_x4 u_hdr_3", "ug_hdr_x9 u_hdr_3")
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
