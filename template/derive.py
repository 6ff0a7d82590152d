#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
ROW_RUN = ROOT / "template" / "row_height.toml"
OUT = ROOT / "template" / "template.toml"
SITE_LEF = ROOT / "views" / "lef" / "ug_site.lef"
DIGIBND_DECK = "sg13g2_maximal.drc"

SITE_NAME = "ug_core"
TAP_SITES = 2
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
BODY_PINS = ("VNW", "VPW")

# the rule JSON has no thick-oxide width rule (Gat.a3 and Gat.a4 are lengths), so the
# minimum W of the sg13_hv_nmos/sg13_hv_pmos models is used for both devices
HV_MIN_WIDTH_UM = 0.30
FLEXCELL_POLY_PAST_RAIL_UM = 0.41


class DeriveError(Exception):
    def __init__(self, path, text):
        super().__init__(f"{path}: {text}")


def nm(value):
    return round(value*1000)


def um(value):
    return value/1000


def ceil_to(value, step):
    return -(-value//step)*step


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DeriveError(path, "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeriveError(path, f"cannot read ({error})") from None


# kit rule values

def load_rules(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DeriveError(path, f"not valid JSON ({error})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise DeriveError(path, 'no "drc_rules" table')
    return rules


def rule(rules, path, name):
    value = rules.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeriveError(path, f"rule {name} missing or not a number")
    return nm(value)


def digibnd_rule(rules, path, name):
    # the rule JSON holds only some DigiBnd values (NW_f1_digibnd), the others are
    # written into the kit's maximal deck that sits beside it
    key = name.replace(".", "_") + "_digibnd"
    if key in rules:
        return rule(rules, path, key)
    deck = Path(path).with_name(DIGIBND_DECK)
    pattern = rf'output\("{re.escape(name)}\.dig",\s*"[^"]*=\s*([0-9.]+)"\)'
    match = re.search(pattern, read_text(deck))
    if match is None:
        raise DeriveError(deck, f"no {name}.dig rule and no {key} in {path}")
    return nm(float(match.group(1)))


# tech LEF

def load_lef(path):
    layers, vias = {}, {}
    grid = None
    block = None
    buffer = ""
    for raw in read_text(path).splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()

        if block is None:
            keyword = words[0].upper()
            if keyword == "LAYER" and len(words) == 2:
                block = ("layer", words[1], [])
                layers[words[1]] = block[2]
            elif keyword == "VIA" and len(words) >= 2:
                block = ("via", words[1], [])
                vias[words[1]] = block[2]
            elif keyword in ("UNITS", "PROPERTYDEFINITIONS", "VIARULE", "SITE", "MACRO",
                             "NONDEFAULTRULE"):
                name = words[1] if keyword in ("VIARULE", "SITE", "MACRO", "NONDEFAULTRULE") else words[0]
                block = ("skip", name, [])
            elif keyword == "MANUFACTURINGGRID" and len(words) >= 2:
                grid = _number(path, words[1], "MANUFACTURINGGRID")
            continue

        kind, name, statements = block
        if words[:2] == ["END", name] and not buffer.strip():
            block = None
            continue
        if kind == "skip":
            continue
        buffer += " " + line
        while ";" in buffer:
            statement, buffer = buffer.split(";", 1)
            if statement.split():
                statements.append(statement.split())

    if block is not None:
        raise DeriveError(path, f"{block[1]} has no END")
    if grid is None:
        raise DeriveError(path, "no MANUFACTURINGGRID")
    return {"grid": nm(grid), "layers": layers, "vias": vias}


def _number(path, word, what):
    try:
        return float(word)
    except ValueError:
        raise DeriveError(path, f"{what} value {word!r} is not a number") from None


def _statements(lef, path, layer, keyword):
    if layer not in lef["layers"]:
        raise DeriveError(path, f"no LAYER {layer}")
    return [words for words in lef["layers"][layer] if words[0] == keyword]


def lef_value(lef, path, layer, keyword):
    found = [words for words in _statements(lef, path, layer, keyword) if len(words) >= 2]
    if not found:
        raise DeriveError(path, f"LAYER {layer} has no {keyword}")
    return nm(_number(path, found[0][1], f"{layer} {keyword}"))


def cut_rule(lef, path, layer):
    widths = _statements(lef, path, layer, "WIDTH")
    if widths:
        cut = lef_value(lef, path, layer, "WIDTH")
    else:
        # Via1 in the kit LEF has no WIDTH, so the cut is taken from a fixed VIA
        cut = None
        for statements in lef["vias"].values():
            current = None
            for words in statements:
                if words[0] == "LAYER" and len(words) == 2:
                    current = words[1]
                elif words[0] == "RECT" and current == layer and len(words) == 5:
                    x1, y1, x2, y2 = (nm(_number(path, word, f"{layer} RECT")) for word in words[1:])
                    if x2 - x1 != y2 - y1:
                        raise DeriveError(path, f"{layer} cut in a VIA is not square")
                    cut = x2 - x1
                    break
            if cut is not None:
                break
        if cut is None:
            raise DeriveError(path, f"LAYER {layer} has no WIDTH and no VIA holds a {layer} cut")

    spacings = [words for words in _statements(lef, path, layer, "SPACING") if len(words) == 2]
    if not spacings:
        raise DeriveError(path, f"LAYER {layer} has no plain SPACING")
    space = nm(_number(path, spacings[0][1], f"{layer} SPACING"))

    below = []
    for words in _statements(lef, path, layer, "ENCLOSURE"):
        values = words[1:]
        if values and values[0] in ("BELOW", "ABOVE"):
            if values[0] == "ABOVE":
                continue
            values = values[1:]
        if len(values) != 2:
            raise DeriveError(path, f"LAYER {layer} ENCLOSURE needs two values")
        below.append([nm(_number(path, value, f"{layer} ENCLOSURE")) for value in values])
    if not below:
        raise DeriveError(path, f"LAYER {layer} has no ENCLOSURE")

    resistances = [words for words in _statements(lef, path, layer, "RESISTANCE") if len(words) == 2]
    if not resistances:
        raise DeriveError(path, f"LAYER {layer} has no RESISTANCE")
    resistance = _number(path, resistances[0][1], f"{layer} RESISTANCE")

    return {
        "cut": cut, "space": space, "resistance": resistance,
        "enclosure": (min(below[0]), max(below[0])),
    }


# row-height run

def pick_row(path):
    """Lowest clean (tracks, digibnd): every cell of the run drawn and free of DRC errors there."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DeriveError(path, f"not valid TOML ({error})") from None
    variants = data.get("variant")
    if not isinstance(variants, list) or not variants:
        raise DeriveError(path, "no [[variant]] entries")

    clean = {}
    for index, variant in enumerate(variants, 1):
        if not isinstance(variant, dict):
            raise DeriveError(path, f"variant {index}: not a table")
        cell = variant.get("cell", "")
        tracks = variant.get("tracks")
        digibnd = variant.get("digibnd")
        count = variant.get("drc_errors")
        failure = variant.get("error")
        if not isinstance(cell, str):
            raise DeriveError(path, f"variant {index}: cell must be a name")
        if isinstance(tracks, bool) or not isinstance(tracks, int) or tracks <= 0:
            raise DeriveError(path, f"variant {index}: tracks must be a positive integer")
        if not isinstance(digibnd, bool):
            raise DeriveError(path, f"variant {index}: digibnd must be true or false")
        if failure is not None:
            # the generator could not draw the cell at this height
            if not isinstance(failure, str) or not failure.strip() or count is not None:
                raise DeriveError(path, f"variant {index}: error must be a message, with no drc_errors")
        elif isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise DeriveError(path, f"variant {index}: drc_errors must be a count")
        if (cell, tracks, digibnd) in clean:
            raise DeriveError(path, f"variant {index}: {cell + ', ' if cell else ''}tracks = {tracks},"
                                    f" digibnd = {str(digibnd).lower()} given twice")
        clean[cell, tracks, digibnd] = failure is None and count == 0

    # lowest clean height first, and at that height the variant without DigiBnd
    cells = {cell for cell, _, _ in clean}
    heights = sorted({(tracks, digibnd) for _, tracks, digibnd in clean})
    passing = [key for key in heights if all(clean.get((cell, *key), False) for cell in cells)]
    if not passing:
        raise DeriveError(path, "no height is free of DRC errors for every cell")
    return passing[0]


# derivation

def derive(rules_path, lef_path, row_run_path, body_pins=("VNW",)):
    return _derive(rules_path, lef_path, row_run_path, body_pins)[0]


def _derive(rules_path, lef_path, row_run_path, body_pins):
    tracks, digibnd = pick_row(row_run_path)
    return _derive_at(rules_path, lef_path, tracks, digibnd, body_pins, row_run_path)


def derive_at(rules_path, lef_path, tracks, digibnd, body_pins=("VNW",)):
    """The template at a given height, as the row-height run tries it."""
    return _derive_at(rules_path, lef_path, tracks, digibnd, body_pins, "--tracks")[0]


def _derive_at(rules_path, lef_path, tracks, digibnd, body_pins, row_run_path):
    rules = load_rules(rules_path)
    lef = load_lef(lef_path)
    grid = lef["grid"]

    for pin in body_pins:
        if pin not in BODY_PINS:
            raise DeriveError("--body-pins", f"{pin!r} is not one of {', '.join(BODY_PINS)}")
    if not body_pins or len(set(body_pins)) != len(body_pins):
        raise DeriveError("--body-pins", "needs distinct pin names")

    m1_pitch = lef_value(lef, lef_path, "Metal1", "PITCH")
    m2_pitch = lef_value(lef, lef_path, "Metal2", "PITCH")
    cuts = {name: cut_rule(lef, lef_path, name) for name in VIAS}

    v1_a = rule(rules, rules_path, "V1_a")
    v1_b = rule(rules, rules_path, "V1_b")
    v1_c1 = rule(rules, rules_path, "V1_c1")
    m1_b = rule(rules, rules_path, "M1_b")
    tgo_a = rule(rules, rules_path, "TGO_a")
    lu_a = rule(rules, rules_path, "LU_a")
    lu_b = rule(rules, rules_path, "LU_b")
    if digibnd:
        nw_c1 = digibnd_rule(rules, rules_path, "NW.c1")
        nw_d1 = digibnd_rule(rules, rules_path, "NW.d1")
    else:
        nw_c1 = rule(rules, rules_path, "NW_c1")
        nw_d1 = rule(rules, rules_path, "NW_d1")

    # site and rails
    height = tracks*m1_pitch
    two_cuts = 2*v1_a + v1_b + 2*v1_c1
    gat_b = rule(rules, rules_path, "Gat_b")
    # flexcell ends the gate poly this far past the inner edge of the rail (measured on the
    # generated flop); flipped rows meet at the rail centre, so the poly must stay Gat.b/2 inside
    rail = max(ceil_to(two_cuts, 2*grid)//2, nm(FLEXCELL_POLY_PAST_RAIL_UM) + ceil_to(gat_b, 2*grid)//2)
    nwell_edge = height//2//grid*grid

    # rule bound on the row height
    hv_width = nm(HV_MIN_WIDTH_UM)
    stack = 2*rail + 2*m1_b + 2*hv_width + nw_d1 + nw_c1
    min_tracks = -(-stack//m1_pitch)
    if tracks < min_tracks:
        raise DeriveError(row_run_path, f"{tracks} tracks is below the rule bound of {min_tracks} tracks")

    # pillar, centred on a site, so its width stays a whole number of double grid steps
    pillar = ceil_to(two_cuts, 2*grid)
    per_via = {}
    for name, cut in cuts.items():
        count = (pillar - 2*cut["enclosure"][1] + cut["space"])//(cut["cut"] + cut["space"])
        if count < 1:
            raise DeriveError(lef_path, f"no {name} cut fits a {um(pillar)} um pillar")
        per_via[name] = count

    # taps
    tap = TAP_SITES*m2_pitch
    if pillar > tap:
        raise DeriveError(rules_path, f"the {um(pillar)} um pillar does not fit the {um(tap)} um tap")
    steps = (min(lu_a, lu_b) - tap)//(2*m2_pitch)
    if steps < 1:
        raise DeriveError(rules_path, "LU.a/LU.b leave no room for one site between taps")

    # routing tracks: vertical layers on site centres, horizontal ones half a pitch off the row edges
    tracks_table = {}
    for layer in ROUTING_LAYERS:
        pitch = lef_value(lef, lef_path, layer, "PITCH")
        direction = [words for words in _statements(lef, lef_path, layer, "DIRECTION") if len(words) >= 2]
        if not direction or direction[0][1].upper() not in ("HORIZONTAL", "VERTICAL"):
            raise DeriveError(lef_path, f"LAYER {layer} has no DIRECTION HORIZONTAL or VERTICAL")
        tracks_table[layer] = {"direction": direction[0][1].lower(), "pitch_um": um(pitch), "offset_um": um(pitch//2)}

    via1 = cuts["Via1"]
    result = {
        "site": {"name": SITE_NAME, "width_um": um(m2_pitch), "height_um": um(height)},
        "row": {
            "tracks": tracks, "metal1_pitch_um": um(m1_pitch), "grid_um": um(grid),
            "min_tracks": min_tracks, "digibnd": digibnd,
        },
        "rail": {"layer": "Metal1", "width_in_cell_um": um(rail)},
        "pins": {
            "layer": "Metal1", "track_layer": "Metal2",
            "track_pitch_um": um(m2_pitch), "track_offset_um": um(m2_pitch//2),
            "via1_landing_um": [
                um(via1["cut"] + 2*via1["enclosure"][0]), um(via1["cut"] + 2*via1["enclosure"][1]),
            ],
        },
        "wells": {
            "nwell_edge_um": um(nwell_edge), "nwell_overhang_um": um(nw_c1),
            "psd_edge_um": um(nwell_edge), "thickgateox_overhang_um": um(tgo_a),
            "body_pins": list(body_pins),
        },
        "pillar": {
            "layers": ["Metal1", "Metal2"], "width_um": um(pillar),
            "cuts_per_via": per_via,
            "via_resistance_ohm": {name: cut["resistance"] for name, cut in cuts.items()},
        },
        "tap": {
            "lu_a_um": um(lu_a), "lu_b_um": um(lu_b), "width_sites": TAP_SITES,
            "width_um": um(tap), "tie_offset_um": um(tap//2),
            "tapcell_distance_um": um(steps*m2_pitch),
        },
        "tracks": tracks_table,
    }
    return result, {"hv_width": hv_width, "stack": stack, "cuts": cuts}


# output

def shown(path):
    path = Path(path).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root and path.is_relative_to(Path(pdk_root).resolve()):
        return "$PDK_ROOT/" + path.relative_to(Path(pdk_root).resolve()).as_posix()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    return path.name


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, int):
        return str(item)
    if isinstance(item, float):
        text = f"{item:.6f}".rstrip("0")
        return text + "0" if text.endswith(".") else text
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(item)


def render(result, work, rules_path, lef_path, row_run_path):
    site, row, rail, pins = result["site"], result["row"], result["rail"], result["pins"]
    wells, pillar, tap = result["wells"], result["pillar"], result["tap"]
    v = value
    dig = ".dig" if row["digibnd"] else ""
    overhang_source = "NW.c1.dig (DigiBnd)" if row["digibnd"] else "NW.c1"

    lines = [
        f"# generated by template/derive.py from {shown(rules_path)} and {shown(lef_path)}; do not edit",
        f"# row height from {shown(row_run_path)}",
        "",
        "[site]",
        f"name = {v(site['name'])}",
        f"width_um = {v(site['width_um'])}  # Metal2 PITCH",
        f"height_um = {v(site['height_um'])}  # {row['tracks']} x Metal1 PITCH",
        "",
        "[row]",
        f"tracks = {row['tracks']}  # lowest height at which every cell is free of DRC errors in {shown(row_run_path)}",
        f"metal1_pitch_um = {v(row['metal1_pitch_um'])}  # Metal1 PITCH",
        f"grid_um = {v(row['grid_um'])}  # MANUFACTURINGGRID",
        f"# 2 x rail + 2 x M1.b + NW.d1{dig} + NW.c1{dig} + 2 x hv minimum W {v(um(work['hv_width']))}"
        f" (sg13_hv_nmos/pmos model, no JSON rule) = {v(um(work['stack']))} um, over Metal1 PITCH, rounded up",
        f"min_tracks = {row['min_tracks']}",
        f"digibnd = {v(row['digibnd'])}  # {'only the DigiBnd variant is clean' if row['digibnd'] else 'clean without DigiBnd'} at this height",
        "",
        "[rail]",
        f"layer = {v(rail['layer'])}",
        "# the larger of half a shared rail with two rows of Via1 cuts, (2 x V1.a + V1.b + 2 x V1.c1) / 2,"
        f" and flexcell's gate poly past the rail ({FLEXCELL_POLY_PAST_RAIL_UM} um) plus Gat.b / 2,"
        " rounded up to MANUFACTURINGGRID",
        f"width_in_cell_um = {v(rail['width_in_cell_um'])}",
        "",
        "[pins]",
        f"layer = {v(pins['layer'])}",
        f"track_layer = {v(pins['track_layer'])}",
        f"track_pitch_um = {v(pins['track_pitch_um'])}  # Metal2 PITCH",
        f"track_offset_um = {v(pins['track_offset_um'])}  # Metal2 PITCH / 2, tracks on site centres",
        f"via1_landing_um = {v(pins['via1_landing_um'])}  # Via1 cut + 2 x Via1 ENCLOSURE BELOW, wide by high",
        "",
        "[wells]",
        f"nwell_edge_um = {v(wells['nwell_edge_um'])}  # site height / 2 on MANUFACTURINGGRID",
        f"nwell_overhang_um = {v(wells['nwell_overhang_um'])}  # {overhang_source}",
        f"psd_edge_um = {v(wells['psd_edge_um'])}  # nwell_edge_um",
        "# TGO.a, drawn past every cell edge so abutted cells merge their ThickGateOx (TGO.e, TGO.f)",
        f"thickgateox_overhang_um = {v(wells['thickgateox_overhang_um'])}",
        f"body_pins = {v(wells['body_pins'])}  # --body-pins",
        "",
        "[pillar]",
        f"layers = {v(pillar['layers'])}",
        "# two Via1 cuts across: 2 x V1.a + V1.b + 2 x V1.c1, rounded up to 2 x MANUFACTURINGGRID",
        f"width_um = {v(pillar['width_um'])}",
        "# cuts in a row across the pillar: (width - 2 x larger ENCLOSURE BELOW + SPACING) / (cut + SPACING),"
        " rounded down (cut is WIDTH, or the Via1 RECT of the fixed Via1 VIAs)",
    ]
    for name, cut in work["cuts"].items():
        lines.append(
            f"#   {name}: ({v(pillar['width_um'])} - 2 x {v(um(cut['enclosure'][1]))} + {v(um(cut['space']))})"
            f" / ({v(um(cut['cut']))} + {v(um(cut['space']))}) -> {pillar['cuts_per_via'][name]}"
        )
    lines += [
        f"cuts_per_via = {v(pillar['cuts_per_via'])}",
        f"via_resistance_ohm = {v(pillar['via_resistance_ohm'])}  # LAYER RESISTANCE per cut",
        "",
        "[tap]",
        f"lu_a_um = {v(tap['lu_a_um'])}  # LU.a",
        f"lu_b_um = {v(tap['lu_b_um'])}  # LU.b",
        f"width_sites = {tap['width_sites']}  # library choice, must hold the pillar",
        f"width_um = {v(tap['width_um'])}  # width_sites x Metal2 PITCH",
        f"tie_offset_um = {v(tap['tie_offset_um'])}  # width_um / 2",
        "# tapcell -distance D leaves a cell up to 2 x D from a tie, so D is the largest whole number of",
        "# sites with 2 x D + width_um <= min(LU.a, LU.b):"
        f" floor((min({v(tap['lu_a_um'])}, {v(tap['lu_b_um'])}) - {v(tap['width_um'])}) / 2 / {v(site['width_um'])})"
        f" x {v(site['width_um'])}",
        f"tapcell_distance_um = {v(tap['tapcell_distance_um'])}",
        "",
        "[tracks]",
        "# routing tracks of the block flow, offset PITCH / 2",
    ]
    for layer, track in result["tracks"].items():
        lines.append(f"{layer} = {{direction = {v(track['direction'])}, pitch_um = {v(track['pitch_um'])},"
                     f" offset_um = {v(track['offset_um'])}}}  # {layer} PITCH and DIRECTION")
    return "\n".join(lines) + "\n"


def render_site(result):
    site = result["site"]
    return (
        "# generated by template/derive.py; do not edit\n"
        "VERSION 5.7 ;\n"
        'BUSBITCHARS "[]" ;\n'
        'DIVIDERCHAR "/" ;\n'
        f"SITE {site['name']}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY X Y ;\n"
        f"  SIZE {value(site['width_um'])} BY {value(site['height_um'])} ;\n"
        f"END {site['name']}\n"
        "END LIBRARY\n"
    )


def kit_path(text):
    if "$PDK_ROOT" in text and not os.environ.get("PDK_ROOT"):
        raise DeriveError(text, "PDK_ROOT is not set")
    return Path(os.path.expandvars(text))


def write(path, text):
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise DeriveError(path, f"cannot write ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Derive the ughvsync cell template from the kit rules.")
    parser.add_argument("--rules", default=RULES)
    parser.add_argument("--lef", default=TECH_LEF)
    parser.add_argument("--row-run", default=str(ROW_RUN))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--site-lef", default=str(SITE_LEF))
    parser.add_argument("--body-pins", default="VNW", help="comma-separated, for example VNW,VPW")
    args = parser.parse_args(argv)

    try:
        rules_path = kit_path(args.rules)
        lef_path = kit_path(args.lef)
        row_run_path = Path(args.row_run)
        body_pins = tuple(pin.strip() for pin in args.body_pins.split(","))
        result, work = _derive(rules_path, lef_path, row_run_path, body_pins)
        write(Path(args.out), render(result, work, rules_path, lef_path, row_run_path))
        write(Path(args.site_lef), render_site(result))
    except DeriveError as error:
        print(f"derive.py: {error}", file=sys.stderr)
        return 1

    print(f"derive.py: {result['row']['tracks']} tracks, site {value(result['site']['width_um'])} x"
          f" {value(result['site']['height_um'])} um, tapcell distance {value(result['tap']['tapcell_distance_um'])} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
