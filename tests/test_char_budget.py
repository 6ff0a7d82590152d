from pathlib import Path

import pytest

from char import budget
from char.corners import Corner


def test_estimate_adds_the_kinds_over_the_cores():
    runs = {"delay": 100, "constraint": 300, "static": 20}
    per_run = {"delay": 6.0, "constraint": 1.0, "static": 3.0}
    assert budget.estimate(runs, per_run, 4, other=8) == pytest.approx((600 + 300 + 60)/4/60 + 8)
    assert budget.estimate(runs, per_run, 1, other=8) == pytest.approx((600 + 300 + 60)/60 + 8)


@pytest.mark.parametrize("runs, per_run, cores", [
    ({"delay": -1}, {"delay": 1.0}, 1),
    ({"delay": 10}, {"delay": 0.0}, 1),
    ({"delay": 10}, {"delay": 1.0}, 0),
    ({"delay": 10}, {"static": 1.0}, 1),
])
def test_estimate_refuses_nonsense(runs, per_run, cores):
    with pytest.raises(ValueError):
        budget.estimate(runs, per_run, cores)


RECORD = """
[[run]]
cores = 2
commit = "{commit}"
seconds = {{venv = 60, lib = {lib}, test = 120}}
planned = {{delay = 100, constraint = 0, static = 0}}
"""


def records(tmp_path, *runs):
    path = tmp_path / "ci_runs.toml"
    path.write_text("".join(RECORD.format(commit=commit, lib=lib) for commit, lib in runs))
    return path


def run_main(monkeypatch, tmp_path, delay_runs, argv, lib=600):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    argv = [*argv, "--records", str(records(tmp_path, ("abc1234", lib)))]
    monkeypatch.setattr(budget, "planned_runs",
                        lambda cells, corners: {"delay": delay_runs, "constraint": 0, "static": 0})
    monkeypatch.setattr(budget, "seconds_per_run",
                        lambda corner, work: {"delay": 60.0, "constraint": 1.0, "static": 1.0})
    monkeypatch.setattr(budget, "load", lambda: [Corner("slow_3p00V_125C", "ss", 3.0, 125)])
    budget.main(argv)


def test_delay_run_time_is_the_mean_over_the_loads(monkeypatch, tmp_path):
    clock, loads = [0.0], []

    def spend(seconds):
        clock[0] += seconds

    def point(cell, corner, kind, output, slew, load, folder, root):
        loads.append(load)
        spend(1000*load)
    monkeypatch.setattr(budget.time, "monotonic", lambda: clock[0])
    monkeypatch.setattr(budget.delay, "point", point)
    monkeypatch.setattr(budget.constraints.RaceBench, "reference", lambda self, clock_slew, pin_slew: spend(3.0))
    monkeypatch.setattr(budget.static, "edge_run", lambda *arguments: spend(5.0))
    monkeypatch.chdir(tmp_path)
    for name in ("ug_sync2rbp_1", "ug_dfrbp_1"):
        netlist = budget.CELLS[name].netlist()
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f".subckt {name}\n.ends\n")
    corner = Corner("slow_3p00V_125C", "ss", 3.0, 125)
    times = budget.seconds_per_run(corner, tmp_path / "work")
    assert loads == list(budget.LOADS)
    assert times["delay"] == pytest.approx(1000*sum(budget.LOADS)/len(budget.LOADS))
    assert times["constraint"] == pytest.approx(3.0) and times["static"] == pytest.approx(5.0)


def test_just_under_the_budget_passes(monkeypatch, tmp_path, capsys):
    # 8 cores, 60 s a run: 416 runs are 52 min, plus 8 min of other stages
    run_main(monkeypatch, tmp_path, 416, ["--cores", "8"])
    assert "60.0 min of CI on 8 cores" in capsys.readouterr().out


def test_just_past_the_budget_fails(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="over the 60 min budget"):
        run_main(monkeypatch, tmp_path, 417, ["--cores", "8"])


# the measured two-core run, scaled by the planned work

def test_scaled_run_follows_the_planned_work():
    record = {"commit": "abc1234", "seconds": {"venv": 60, "lib": 600, "test": 120},
              "planned": {"delay": 100, "constraint": 100, "static": 0}}
    per_run = {"delay": 3.0, "constraint": 1.0, "static": 1.0}
    # twice the delay runs: (200*3 + 100)/(100*3 + 100) of the lib stage
    assert budget.scaled(record, {"delay": 200, "constraint": 100, "static": 0}, per_run) == \
        pytest.approx((60 + 120 + 600*700/400)/60)


def test_two_cores_just_under_the_budget_passes(monkeypatch, tmp_path, capsys):
    # the planned work equals the measured run's, so its 60 + 3420 + 120 s are 60.0 min
    run_main(monkeypatch, tmp_path, 100, ["--cores", "8"], lib=3420)
    assert "60.0 min of CI on 2 cores, from the measured run at abc1234" in capsys.readouterr().out


def test_two_cores_just_past_the_budget_fails(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="60.1 min on 2 cores over the 60 min budget"):
        run_main(monkeypatch, tmp_path, 100, ["--cores", "8"], lib=3426)


def test_newest_run_of_a_core_count_counts(tmp_path):
    assert budget.read_records(records(tmp_path, ("old1234", 100), ("new5678", 900)))[2]["commit"] == "new5678"
    assert budget.read_records(records(tmp_path, ("new5678", 900), ("old1234", 100)))[2]["commit"] == "old1234"


@pytest.mark.parametrize("text, words", [
    (None, "no measured runs"),
    ("[[run]\ncores = 2\n", "no measured runs"),
    ("[[run]]\ncores = 2\ncommit = \"x\"\nseconds = {venv = 1, lib = 1}\nplanned = {delay = 1, constraint = 0, static = 0}\n",
     "needs cores, commit"),
    ("[[run]]\ncores = 0\ncommit = \"x\"\nseconds = {venv = 1, lib = 1, test = 1}\nplanned = {delay = 1, constraint = 0, static = 0}\n",
     "0 cores"),
    ("[[run]]\ncores = 2\ncommit = \"x\"\nseconds = {venv = 1, lib = 1, test = 1}\nplanned = {delay = 0, constraint = 0, static = 0}\n",
     "planned"),
])
def test_records_refuse_a_missing_or_garbled_file(tmp_path, text, words):
    path = tmp_path / "ci_runs.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit, match=words):
        budget.read_records(path)


@pytest.mark.parametrize("cores, accepted", [(1, True), (0, False)])
def test_a_record_at_one_core_reads_and_one_at_none_fails(tmp_path, cores, accepted):
    path = records(tmp_path, ("abc1234", 600))
    path.write_text(path.read_text().replace("cores = 2", f"cores = {cores}"))
    if accepted:
        assert budget.read_records(path) == {1: {"commit": "abc1234", "seconds": {"venv": 60.0, "lib": 600.0,
                                                                                  "test": 120.0},
                                                 "planned": {"delay": 100, "constraint": 0, "static": 0}}}
    else:
        with pytest.raises(SystemExit, match="run 1: 0 cores"):
            budget.read_records(path)


def test_committed_records_read():
    assert 2 in budget.read_records(Path(__file__).resolve().parents[1] / budget.RECORDS)


def test_workers_follow_taskset():
    import subprocess
    import sys
    done = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", "from char.pool import workers; print(workers())"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "1"
