import json

import pytest

from ughvsync.rules import Rules


def rule_file(tmp_path, values):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": values}))
    return path


def test_metal2_reads_the_shared_metal_rules(tmp_path):
    rules = Rules(rule_file(tmp_path, {"Mn_b": 0.21, "Vn_c1": 0.05, "M1_b": 0.18, "Mn_c1": 0.9}))
    assert rules["M2.b"] == 0.21
    assert rules["M5.b"] == 0.21
    assert rules["M1.b"] == 0.18
    assert rules["M2.c1"] == 0.05


def test_missing_or_garbled_rule_fails(tmp_path):
    rules = Rules(rule_file(tmp_path, {"M1_b": "wide", "NW_e1": True}))
    for name in ("M1.b", "NW.e1", "Cnt.a"):
        with pytest.raises(SystemExit, match=name.replace(".", r"\.")):
            rules[name]


def test_unreadable_rule_file_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"M1_b": 0.18,')
    with pytest.raises(SystemExit, match="rules.json"):
        Rules(path)
    with pytest.raises(SystemExit, match="none.json"):
        Rules(tmp_path / "none.json")
