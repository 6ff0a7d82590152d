import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("row_height", ROOT / "template" / "row_height.py")
row_height = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(row_height)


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


def test_generator_error_is_recorded(tmp_path):
    kit = (row_height.derive.kit_path(row_height.derive.RULES), row_height.derive.kit_path(row_height.derive.TECH_LEF))
    record = row_height.draw("ug_nocell", 10, False, tmp_path, kit)
    assert "no generator for ug_nocell" in record["error"]
    assert "gds" not in record


def test_written_run_reads_back(tmp_path):
    results = [
        {"cell": "ug_dfrbp_1", "tracks": 8, "digibnd": False, "error": 'AssertionError "left < right"'},
        {"cell": "ug_dfrbp_1", "tracks": 9, "digibnd": True, "drc_errors": 2, "latch_up": 7,
         "rules": {"M1.b": 2}},
    ]
    row_height.write(results, tmp_path / "run.toml")
    with open(tmp_path / "run.toml", "rb") as handle:
        variants = tomllib.load(handle)["variant"]
    assert variants[0] == {"cell": "ug_dfrbp_1", "tracks": 8, "digibnd": False, "error": 'AssertionError "left < right"'}
    assert variants[1]["drc_errors"] == 2 and variants[1]["rules"] == {"M1.b": 2}
    with pytest.raises(row_height.derive.DeriveError, match="no height is free"):
        row_height.derive.pick_row(tmp_path / "run.toml")
