import subprocess
import sys
from pathlib import Path

import pytest

from pgctl import slack

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BLOCK = ROOT / "build" / "block" / "pgctl"
REAL = [BLOCK / f"7_sta_{corner}.rpt" for corner in ("typ", "slow")]
OUTPUTS = {"SLEEP_ACK", "AWAKE", "READY", "REV0", "DOUT"}


def run(*reports):
    done = subprocess.run([sys.executable, "-m", "pgctl.slack", *map(str, reports)], capture_output=True,
                          text=True, cwd=ROOT)
    return done.returncode, done.stdout.splitlines()


# negative slack, just past zero

@pytest.mark.parametrize("kind, endpoint, startpoint", [
    ("setup", "DOUT", "u_swrst_1"),
    ("hold", "sw_reg_2/D", "sw_reg_1"),
    ("recovery", "u_swrst_1/RESET_B", "u_rstsync"),
    ("removal", "sw_reg_2/RESET_B", "u_swrst_1"),
])
def test_a_negative_slack_fails_naming_kind_corner_and_endpoint(kind, endpoint, startpoint):
    code, lines = run(CASES / f"slack_negative_{kind}.rpt")
    assert code == 1
    failures = [line for line in lines if "fails" in line]
    assert failures == [f"slack: {kind} at slow fails by 0.0001 ns at {endpoint} from {startpoint}"]


def test_zero_slack_passes():
    code, lines = run(CASES / "slack_zero.rpt")
    assert code == 0
    assert "slack: slow setup 0.000 ns at DOUT from u_swrst_1" in lines


# the worst of each kind, whatever the order

@pytest.mark.parametrize("case", ["slack_worst_first.rpt", "slack_worst_last.rpt"])
def test_the_worst_path_of_each_kind_is_taken(case):
    corner, worst = slack.read(CASES / case)
    assert corner == "typ"
    assert worst == {"setup": slack.Worst(13.5489, "DOUT", "u_swrst_1"),
                     "hold": slack.Worst(0.4765, "sw_reg_2/D", "sw_reg_1"),
                     "recovery": slack.Worst(23.8284, "u_swrst_1/RESET_B", "u_rstsync"),
                     "removal": slack.Worst(0.5021, "sw_reg_2/RESET_B", "u_swrst_1")}


def test_every_corner_is_printed():
    code, lines = run(CASES / "slack_worst_first.rpt", CASES / "slack_slow.rpt")
    assert code == 0
    assert lines == [
        "slack: typ setup 13.549 ns at DOUT from u_swrst_1",
        "slack: typ hold 0.476 ns at sw_reg_2/D from sw_reg_1",
        "slack: typ recovery 23.828 ns at u_swrst_1/RESET_B from u_rstsync",
        "slack: typ removal 0.502 ns at sw_reg_2/RESET_B from u_swrst_1",
        "slack: slow setup 12.710 ns at DOUT from u_swrst_1",
        "slack: slow hold 0.736 ns at sw_reg_2/D from sw_reg_1",
        "slack: slow recovery 23.057 ns at u_swrst_1/RESET_B from u_rstsync",
        "slack: slow removal 0.808 ns at sw_reg_2/RESET_B from u_swrst_1",
    ]


# a kind without paths must be stated

def test_a_stated_kind_without_paths_passes():
    code, lines = run(CASES / "slack_no_recovery_path.rpt")
    assert code == 0
    assert "slack: slow recovery no path" in lines


def test_a_kind_left_out_fails():
    code, lines = run(CASES / "slack_no_removal.rpt")
    assert code == 1
    assert lines[-1].startswith("slack: removal at slow is not reported in ")


def test_a_kind_with_paths_and_none_fails():
    code, lines = run(CASES / "slack_removal_and_none.rpt")
    assert code == 1
    assert "removal at slow has paths and says none" in lines[-1]


# missing and garbled reports

def test_a_missing_report_fails(tmp_path):
    code, lines = run(CASES / "slack_slow.rpt", tmp_path / "7_sta_typ.rpt")
    assert code == 1
    assert lines[-1].startswith("slack: cannot read ")


def test_a_garbled_line_fails():
    code, lines = run(CASES / "slack_garbled.rpt")
    assert code == 1
    assert lines == [f"slack: {CASES / 'slack_garbled.rpt'} line 6 is not a slack line: 'hold 1.5424 u_acksync/D'"]


def test_a_report_without_its_corner_fails():
    code, lines = run(CASES / "slack_no_corner.rpt")
    assert code == 1
    assert "comes before the corner line" in lines[-1]


def test_a_corner_read_twice_fails():
    code, lines = run(CASES / "slack_slow.rpt", CASES / "slack_slow.rpt")
    assert code == 1
    assert lines[-1].startswith("slack: corner slow is in ")


# reports of the last make block

def test_the_routed_block_meets_timing():
    code, lines = run(*REAL)
    assert code == 0, "\n".join(lines)
    assert len(lines) == 8
    assert not any(line.endswith("no path") for line in lines)


@pytest.mark.parametrize("report", REAL, ids=lambda path: path.stem)
def test_the_routed_constraints_reach_every_port(report):
    endpoints = {line.split()[2] for line in report.read_text().splitlines() if line.startswith("setup ")}
    assert OUTPUTS | {"sw_reg_0/D"} <= endpoints
    assert "u_reqsync/D" not in endpoints
