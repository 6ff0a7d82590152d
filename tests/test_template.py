import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "template" / "derive.py"
CASE = ROOT / "tests" / "cases" / "template" / "row_height_12clean.toml"

assert "PDK_ROOT" in os.environ, "PDK_ROOT must point at the kits"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KIT_RULES = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
KIT_DECK = KIT_RULES.with_name("sg13g2_maximal.drc")
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

spec = importlib.util.spec_from_file_location("template_derive", SCRIPT)
template = importlib.util.module_from_spec(spec)
spec.loader.exec_module(template)

approx = pytest.approx


@pytest.fixture
def kit(tmp_path):
    rules = tmp_path / "rules.json"
    lef = tmp_path / "tech.lef"
    shutil.copy(KIT_RULES, rules)
    shutil.copy(KIT_LEF, lef)
    return rules, lef


def set_rules(path, **values):
    data = json.loads(path.read_text())
    for name, value in values.items():
        if value is None:
            del data["drc_rules"][name]
        else:
            data["drc_rules"][name] = value
    path.write_text(json.dumps(data))


def edit_layer(path, layer, old, new):
    text = path.read_text()
    block = re.search(rf"^LAYER {layer}\n.*?^END {layer}", text, re.S | re.M)
    assert block and old in block.group(0)
    path.write_text(text[:block.start()] + block.group(0).replace(old, new, 1) + text[block.end():])


def row_run(tmp_path, *variants):
    lines = ["# test row run"]
    for tracks, digibnd, errors in variants:
        lines += ["[[variant]]", f"tracks = {tracks}", f"digibnd = {str(digibnd).lower()}",
                  f"drc_errors = {errors}"]
    path = tmp_path / "row_height.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(tmp_path, rules, lef, row, *extra):
    return template.main([
        "--rules", str(rules), "--lef", str(lef), "--row-run", str(row),
        "--out", str(tmp_path / "template.toml"), "--site-lef", str(tmp_path / "ug_site.lef"), *extra,
    ])


# values against hand arithmetic

def test_site_and_row(kit):
    result = template.derive(*kit, CASE)
    assert result["site"] == {"name": "ug_core", "width_um": 0.48, "height_um": approx(12*0.42)}
    assert result["row"]["tracks"] == 12
    assert result["row"]["metal1_pitch_um"] == 0.42
    assert result["row"]["digibnd"] is False
    assert result["row"]["min_tracks"] == math.ceil((2*0.50 + 2*0.18 + 0.62 + 0.62 + 2*0.30)/0.42) == 8


def test_rail_and_pins(kit):
    result = template.derive(*kit, CASE)
    assert result["rail"] == {"layer": "Metal1", "width_in_cell_um": approx(max((2*0.19 + 0.22 + 2*0.05)/2, 0.41 + 0.18/2))}
    assert result["rail"]["width_in_cell_um"] == 0.50
    pins = result["pins"]
    assert pins["track_pitch_um"] == 0.48
    assert pins["track_offset_um"] == approx(0.48/2)
    assert pins["via1_landing_um"] == approx([0.19 + 2*0.01, 0.19 + 2*0.05])


def test_wells(kit):
    wells = template.derive(*kit, CASE)["wells"]
    assert wells["nwell_edge_um"] == approx(12*0.42/2)
    assert wells["psd_edge_um"] == wells["nwell_edge_um"]
    assert wells["nwell_overhang_um"] == 0.62
    assert wells["thickgateox_overhang_um"] == 0.27
    assert wells["body_pins"] == ["VNW"]


def test_pillar(kit):
    pillar = template.derive(*kit, CASE)["pillar"]
    assert pillar["width_um"] == approx(2*0.19 + 0.22 + 2*0.05)
    # in nm, because 0.82 // 0.41 is 1.0 in floating point
    via = (700 - 2*50 + 220)//(190 + 220)
    top = (700 - 2*100 + 420)//(420 + 420)
    assert pillar["cuts_per_via"] == {"Via1": via, "Via2": via, "Via3": via, "Via4": via, "TopVia1": top}
    assert (via, top) == (2, 1)
    # Via3 also carries a commented-out RESISTANCE 0.68 in the kit LEF
    assert pillar["via_resistance_ohm"] == {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0}


def test_tap(kit):
    tap = template.derive(*kit, CASE)["tap"]
    assert (tap["lu_a_um"], tap["lu_b_um"]) == (20.0, 20.0)
    assert tap["width_sites"] == 2
    assert tap["width_um"] == approx(2*0.48)
    assert tap["tie_offset_um"] == approx(0.96/2)
    assert tap["tapcell_distance_um"] == approx(math.floor((20.0 - 0.96)/2/0.48)*0.48) == 9.12


# rule values moved past a limit

@pytest.mark.parametrize("lu_a, lu_b, distance", [
    (19.20, 20.0, 9.12),
    (19.195, 20.0, 8.64),
    (20.0, 19.195, 8.64),
    (19.20, 19.195, 8.64),
    (19.195, 19.20, 8.64),
])
def test_tapcell_distance_limit(kit, lu_a, lu_b, distance):
    set_rules(kit[0], LU_a=lu_a, LU_b=lu_b)
    assert template.derive(*kit, CASE)["tap"]["tapcell_distance_um"] == approx(distance)


def test_latchup_leaves_no_site(kit):
    set_rules(kit[0], LU_a=1.92)
    assert template.derive(*kit, CASE)["tap"]["tapcell_distance_um"] == approx(0.48)
    set_rules(kit[0], LU_a=1.915)
    with pytest.raises(template.DeriveError, match="rules.json"):
        template.derive(*kit, CASE)


def test_via1_space_widens_rail_and_pillar(kit):
    set_rules(kit[0], V1_b=0.225, Gat_b=0.0)
    result = template.derive(*kit, CASE)
    assert result["rail"]["width_in_cell_um"] == approx(0.41)
    set_rules(kit[0], V1_b=0.225)
    result = template.derive(*kit, CASE)
    assert result["pillar"]["width_um"] == approx(0.71)
    assert result["pillar"]["cuts_per_via"]["Via1"] == 2


def test_gate_space_widens_rail(kit):
    set_rules(kit[0], Gat_b=0.185)
    assert template.derive(*kit, CASE)["rail"]["width_in_cell_um"] == approx(0.41 + 0.19/2)
    set_rules(kit[0], Gat_b=0.0, V1_b=0.40)
    assert template.derive(*kit, CASE)["rail"]["width_in_cell_um"] == approx((2*0.19 + 0.40 + 2*0.05)/2)


def test_lef_via1_spacing_drops_a_cut(kit):
    edit_layer(kit[1], "Via1", "SPACING\t0.22 ;", "SPACING\t0.225 ;")
    assert template.derive(*kit, CASE)["pillar"]["cuts_per_via"]["Via1"] == 1


def test_topvia1_enclosure_limit(kit):
    edit_layer(kit[1], "TopVia1", "ENCLOSURE BELOW 0.1 0.1 ;", "ENCLOSURE BELOW 0.14 0.14 ;")
    assert template.derive(*kit, CASE)["pillar"]["cuts_per_via"]["TopVia1"] == 1
    edit_layer(kit[1], "TopVia1", "ENCLOSURE BELOW 0.14 0.14 ;", "ENCLOSURE BELOW 0.145 0.145 ;")
    with pytest.raises(template.DeriveError, match="tech.lef.*TopVia1"):
        template.derive(*kit, CASE)


def test_pillar_must_fit_tap(kit):
    set_rules(kit[0], V1_a=0.32)
    assert template.derive(*kit, CASE)["pillar"]["width_um"] == approx(0.96)
    set_rules(kit[0], V1_a=0.325)
    with pytest.raises(template.DeriveError, match="rules.json.*tap"):
        template.derive(*kit, CASE)


def test_rows_below_rule_bound(kit, tmp_path):
    assert template.derive(*kit, row_run(tmp_path, (8, False, 0)))["row"]["tracks"] == 8
    with pytest.raises(template.DeriveError, match="row_height.toml.*7 tracks"):
        template.derive(*kit, row_run(tmp_path, (7, False, 0)))


# row choice

@pytest.mark.parametrize("variants, tracks, digibnd", [
    ([(12, False, 0), (13, False, 0)], 12, False),
    ([(13, False, 0), (12, False, 0)], 12, False),
    ([(12, False, 1), (13, False, 0)], 13, False),
    ([(13, False, 0), (12, False, 1)], 13, False),
    ([(12, True, 0), (12, False, 0)], 12, False),
    ([(12, False, 0), (12, True, 0)], 12, False),
])
def test_lowest_clean_row(kit, tmp_path, variants, tracks, digibnd):
    row = template.derive(*kit, row_run(tmp_path, *variants))["row"]
    assert (row["tracks"], row["digibnd"]) == (tracks, digibnd)


@pytest.mark.parametrize("variants", [
    [(12, False, 3), (12, True, 0), (13, False, 0)],
    [(13, False, 0), (12, True, 0), (12, False, 3)],
])
def test_digibnd_only_clean_row(kit, tmp_path, variants):
    shutil.copy(KIT_DECK, kit[0].with_name(KIT_DECK.name))
    result = template.derive(*kit, row_run(tmp_path, *variants))
    assert (result["row"]["tracks"], result["row"]["digibnd"]) == (12, True)
    assert result["wells"]["nwell_overhang_um"] == 0.31
    assert result["row"]["min_tracks"] == math.ceil((2*0.50 + 2*0.18 + 0.31 + 0.31 + 2*0.30)/0.42) == 7


def test_digibnd_rule_from_json(kit, tmp_path):
    set_rules(kit[0], NW_c1_digibnd=0.30, NW_d1_digibnd=0.30)
    result = template.derive(*kit, row_run(tmp_path, (12, True, 0)))
    assert result["wells"]["nwell_overhang_um"] == 0.30


def test_no_clean_row(kit, tmp_path):
    with pytest.raises(template.DeriveError, match="row_height.toml"):
        template.derive(*kit, row_run(tmp_path, (12, False, 2), (12, True, 1), (13, False, 4)))


def test_duplicate_row(kit, tmp_path):
    with pytest.raises(template.DeriveError, match="given twice"):
        template.derive(*kit, row_run(tmp_path, (12, False, 0), (12, False, 1)))


# broken inputs

def _drop_pitch(layer):
    def edit(rules, lef, row):
        edit_layer(lef, layer, "PITCH\t\t0.4", "#PITCH\t\t0.4")
        return "tech.lef"
    return edit


def _missing_rules(rules, lef, row):
    rules.unlink()
    return "rules.json"


def _garbled_rules(rules, lef, row):
    rules.write_text('{"drc_rules": {"NW_c1": 0.62,')
    return "rules.json"


def _rules_without_key(rules, lef, row):
    set_rules(rules, NW_c1=None)
    return "rules.json"


def _missing_lef(rules, lef, row):
    lef.unlink()
    return "tech.lef"


def _missing_row_run(rules, lef, row):
    row.unlink()
    return "row_height.toml"


def _row_run_without_variant(rules, lef, row):
    row.write_text("# generated by layout/row_height.py\n")
    return "row_height.toml"


def _garbled_row_run(rules, lef, row):
    row.write_text("[[variant]\ntracks = 12\n")
    return "row_height.toml"


def _digibnd_without_deck(rules, lef, row):
    row.write_text("[[variant]]\ntracks = 12\ndigibnd = true\ndrc_errors = 0\n")
    return "sg13g2_maximal.drc"


@pytest.mark.parametrize("breakage", [
    _missing_rules, _garbled_rules, _rules_without_key, _missing_lef, _drop_pitch("Metal1"),
    _drop_pitch("Metal2"), _missing_row_run, _row_run_without_variant, _garbled_row_run,
    _digibnd_without_deck,
], ids=lambda breakage: breakage.__name__.strip("_"))
def test_broken_input_fails(kit, tmp_path, capsys, breakage):
    row = row_run(tmp_path, (12, False, 0))
    name = breakage(*kit, row)
    assert run_main(tmp_path, *kit, row) != 0
    assert name in capsys.readouterr().err
    assert not (tmp_path / "template.toml").exists()
    assert not (tmp_path / "ug_site.lef").exists()


def test_body_pins(kit, tmp_path, capsys):
    assert run_main(tmp_path, *kit, CASE, "--body-pins", "VNW,VPW") == 0
    written = tomllib.loads((tmp_path / "template.toml").read_text())
    assert written["wells"]["body_pins"] == ["VNW", "VPW"]
    assert run_main(tmp_path, *kit, CASE, "--body-pins", "VNW,VXX") != 0
    assert "--body-pins" in capsys.readouterr().err


# written files

def test_template_file(kit, tmp_path):
    assert run_main(tmp_path, *kit, CASE) == 0
    text = (tmp_path / "template.toml").read_text()
    assert text.startswith("# generated by template/derive.py from rules.json and tech.lef; do not edit\n")
    assert tomllib.loads(text) == template.derive(*kit, CASE)

    lines = text.splitlines()
    for index, line in enumerate(lines):
        key = re.match(r"^(\w+) = [-\d\[{tf]", line)
        if key and key.group(1) not in ("layers",):
            assert "#" in line or lines[index - 1].startswith("#"), f"no source on: {line}"


def test_command_line(tmp_path):
    out = tmp_path / "template.toml"
    site = tmp_path / "ug_site.lef"
    command = [sys.executable, str(SCRIPT), "--rules", str(KIT_RULES), "--lef", str(KIT_LEF),
               "--out", str(out), "--site-lef", str(site)]
    done = subprocess.run([*command, "--row-run", str(CASE)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert tomllib.loads(out.read_text())["site"]["height_um"] == 5.04
    assert out.read_text().splitlines()[0].startswith("# generated by template/derive.py from $PDK_ROOT/ihp-sg13g2/")
    assert site.read_text() == (
        "# generated by template/derive.py; do not edit\n"
        "VERSION 5.7 ;\n"
        'BUSBITCHARS "[]" ;\n'
        'DIVIDERCHAR "/" ;\n'
        "SITE ug_core\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY X Y ;\n"
        "  SIZE 0.48 BY 5.04 ;\n"
        "END ug_core\n"
        "END LIBRARY\n"
    )

    missing = tmp_path / "absent_row_height.toml"
    done = subprocess.run([*command, "--row-run", str(missing)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "absent_row_height.toml" in done.stderr


# row choice over several cells

def cell_run(tmp_path, *variants):
    lines = []
    for cell, tracks, digibnd, outcome in variants:
        lines += ["[[variant]]", f'cell = "{cell}"', f"tracks = {tracks}", f"digibnd = {str(digibnd).lower()}"]
        lines.append(f'error = "{outcome}"' if isinstance(outcome, str) else f"drc_errors = {outcome}")
    path = tmp_path / "row_height.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("variants, expected", [
    # a height the flop generator could not draw is not clean, though the tap is
    ([("ug_tap", 8, False, 0), ("ug_dfrbp_1", 8, False, "AssertionError"),
      ("ug_tap", 10, False, 0), ("ug_dfrbp_1", 10, False, 0)], (10, False)),
    ([("ug_dfrbp_1", 10, False, 0), ("ug_tap", 10, False, 0),
      ("ug_dfrbp_1", 8, False, "AssertionError"), ("ug_tap", 8, False, 0)], (10, False)),
    # one cell unclean at a height holds the row up
    ([("ug_tap", 9, False, 1), ("ug_dfrbp_1", 9, False, 0),
      ("ug_tap", 11, False, 0), ("ug_dfrbp_1", 11, False, 0)], (11, False)),
    ([("ug_dfrbp_1", 11, False, 0), ("ug_tap", 11, False, 0),
      ("ug_dfrbp_1", 9, False, 0), ("ug_tap", 9, False, 1)], (11, False)),
    # a cell missing at a height leaves that height unclean
    ([("ug_dfrbp_1", 9, False, 0), ("ug_tap", 10, False, 0), ("ug_dfrbp_1", 10, False, 0)], (10, False)),
])
def test_lowest_clean_row_over_cells(tmp_path, variants, expected):
    assert template.pick_row(cell_run(tmp_path, *variants)) == expected


def test_no_clean_height_over_cells(tmp_path):
    run = cell_run(tmp_path, ("ug_tap", 9, False, 0), ("ug_dfrbp_1", 9, False, 4),
                   ("ug_tap", 8, False, 0), ("ug_dfrbp_1", 8, False, "AssertionError"))
    with pytest.raises(template.DeriveError, match="row_height.toml: no height is free of DRC errors"):
        template.pick_row(run)


@pytest.mark.parametrize("text", [
    '[[variant]]\ncell = "ug_tap"\ntracks = 10\ndigibnd = false\nerror = ""\n',
    '[[variant]]\ncell = "ug_tap"\ntracks = 10\ndigibnd = false\nerror = "x"\ndrc_errors = 0\n',
    '[[variant]]\ncell = 3\ntracks = 10\ndigibnd = false\ndrc_errors = 0\n',
])
def test_garbled_cell_variant_fails(tmp_path, text):
    path = tmp_path / "row_height.toml"
    path.write_text(text)
    with pytest.raises(template.DeriveError, match="row_height.toml: variant 1"):
        template.pick_row(path)


# tech LEF forms the kit's own file does not use

def derived(tmp_path, rules, lef):
    assert run_main(tmp_path, rules, lef, CASE) == 0
    return (tmp_path / "template.toml").read_text()


def test_via_without_default(kit, tmp_path):
    # Via1 has no WIDTH in the kit, so its cut comes from the VIAs, which must be read without DEFAULT too
    rules, lef = kit
    expected = derived(tmp_path, rules, lef)
    text, count = re.subn(r"(?mi)^(via\s+\S+)\s+DEFAULT\s*$", r"\1", lef.read_text())
    assert count > 0
    lef.write_text(text)
    assert derived(tmp_path, rules, lef) == expected


def test_two_statements_on_one_line(kit, tmp_path):
    rules, lef = kit
    expected = derived(tmp_path, rules, lef)
    edit_layer(lef, "Metal1", "PITCH\t\t0.42 ;\n  OFFSET\t0.0 ;", "PITCH\t\t0.42 ; OFFSET\t0.0 ;")
    assert derived(tmp_path, rules, lef) == expected


@pytest.mark.parametrize("edit, message", [
    (lambda lef: edit_layer(lef, "Metal1", "PITCH\t\t0.42 ;", "PITCH ;"), "LAYER Metal1 has no PITCH"),
    (lambda lef: lef.write_text(lef.read_text().replace("MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID")),
     "no MANUFACTURINGGRID"),
    (lambda lef: lef.write_text(lef.read_text().replace("MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID ;")),
     "MANUFACTURINGGRID value ';' is not a number"),
], ids=["pitch", "grid", "grid-semicolon"])
def test_keyword_without_value_is_refused(kit, tmp_path, capsys, edit, message):
    rules, lef = kit
    edit(lef)
    assert run_main(tmp_path, rules, lef, CASE) == 1
    error = capsys.readouterr().err
    assert f"{lef}: {message}" in error


def test_error_names_the_variant_and_exits_with_1(kit, tmp_path, capsys):
    row = tmp_path / "row_height.toml"
    row.write_text("[[variant]]\ntracks = 12\ndigibnd = false\ndrc_errors = 0\n"
                   "[[variant]]\ntracks = 0\ndigibnd = false\ndrc_errors = 0\n")
    assert run_main(tmp_path, *kit, row) == 1
    assert f"{row}: variant 2: tracks must be a positive integer" in capsys.readouterr().err
