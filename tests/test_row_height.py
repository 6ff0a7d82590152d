import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import row_height  # noqa: E402


def _report(tmp_path, categories):
    items = "".join(f"<item><category>'{name}'</category></item>" for name in categories)
    path = tmp_path / "x_full.lyrdb"
    path.write_text(f"<?xml version='1.0'?><report-database><items>{items}</items></report-database>")
    return path


def test_latch_up_alone_is_clean(tmp_path):
    assert row_height.count_violations(_report(tmp_path, ["LU.a", "LU.b", "LU.a"])) == (0, 3)


def test_one_other_rule_counts(tmp_path):
    assert row_height.count_violations(_report(tmp_path, ["LU.a", "Gat.b"])) == (1, 2)
    assert row_height.count_violations(_report(tmp_path, ["Gat.b", "LU.a"])) == (1, 2)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "bad.lyrdb"
    path.write_text("not a report")
    with pytest.raises(RuntimeError, match="bad.lyrdb"):
        row_height.count_violations(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        row_height.count_violations(tmp_path / "none.lyrdb")


def test_written_run_reads_back(tmp_path):
    import tomllib
    results = [{"tracks": 12, "digibnd": False, "drc_errors": 0, "latch_up": 7},
               {"tracks": 12, "digibnd": True, "drc_errors": 2, "latch_up": 7}]
    row_height.write(results, tmp_path / "run.toml")
    with open(tmp_path / "run.toml", "rb") as handle:
        assert tomllib.load(handle)["variant"][1] == {"tracks": 12, "digibnd": True, "drc_errors": 2, "latch_up": 7}
