import pytest

from char import budget
from char.corners import Corner


def test_estimate_adds_the_kinds_over_the_cores():
    runs = {"delay": 100, "constraint": 300, "static": 20}
    per_run = {"delay": 6.0, "constraint": 1.0, "static": 3.0}
    assert budget.estimate(runs, per_run, 4, other=8) == pytest.approx((600 + 300 + 60)/4/60 + 8)


@pytest.mark.parametrize("runs, per_run, cores", [
    ({"delay": -1}, {"delay": 1.0}, 1),
    ({"delay": 10}, {"delay": 0.0}, 1),
    ({"delay": 10}, {"delay": 1.0}, 0),
    ({"delay": 10}, {"static": 1.0}, 1),
])
def test_estimate_refuses_nonsense(runs, per_run, cores):
    with pytest.raises(ValueError):
        budget.estimate(runs, per_run, cores)


def run_main(monkeypatch, tmp_path, delay_runs, argv):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    monkeypatch.setattr(budget, "planned_runs",
                        lambda cells, corners: {"delay": delay_runs, "constraint": 0, "static": 0})
    monkeypatch.setattr(budget, "seconds_per_run",
                        lambda corner, work: {"delay": 60.0, "constraint": 1.0, "static": 1.0})
    monkeypatch.setattr(budget, "load", lambda: [Corner("slow_3p00V_125C", "ss", 3.0, 125)])
    budget.main(argv)


def test_just_under_the_budget_passes(monkeypatch, tmp_path, capsys):
    # 8 cores, 60 s a run: 416 runs are 52 min, plus 8 min of other stages
    run_main(monkeypatch, tmp_path, 416, ["--cores", "8"])
    assert "60.0 min of CI on 8 cores" in capsys.readouterr().out


def test_just_past_the_budget_fails(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="over the 60 min budget"):
        run_main(monkeypatch, tmp_path, 417, ["--cores", "8"])
