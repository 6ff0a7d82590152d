import argparse
import json
import sys
import tomllib
from pathlib import Path

from . import checks
from .diffusion import load


def read_text(path, what, failures):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        failures.append(f"{what}: cannot read {path}: {error}")
        return None


def latchup_limits(path, failures):
    """LU.a and LU.b in um from the template's [tap] table."""
    try:
        tap = tomllib.loads(Path(path).read_text())["tap"]
        return {"LU.a": float(tap["lu_a_um"]), "LU.b": float(tap["lu_b_um"])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        failures.append(f"template: no [tap] lu_a_um and lu_b_um in {path}: {error}")
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pgctl.floorplan",
                                     description="Floorplan and power-grid checks of pgctl after the PDN step.")
    parser.add_argument("--facts", required=True, help="JSON written by block/pgctl/facts.py")
    parser.add_argument("--netlist", required=True, help="Verilog netlist of the block")
    parser.add_argument("--log", required=True, help="log of the PDN step")
    parser.add_argument("--gds", required=True, help="folder of the cells' GDS")
    parser.add_argument("--template", default="template/template.toml", help="template with the LU.a and LU.b limits")
    args = parser.parse_args(argv)

    failures = []
    facts_text = read_text(args.facts, "facts", failures)
    netlist_text = read_text(args.netlist, "netlist", failures)
    log_text = read_text(args.log, "pdn log", failures)
    limits = latchup_limits(args.template, failures)

    facts = None
    if facts_text is not None:
        try:
            facts = json.loads(facts_text)
        except json.JSONDecodeError as error:
            failures.append(f"facts: {args.facts} is not JSON: {error}")

    design = None
    if facts is not None and limits is not None:
        masters = facts.get("masters") if isinstance(facts, dict) else None
        diffusion, missing = load(args.gds, masters if isinstance(masters, dict) else {})
        failures += missing
        found, design = checks.run(facts, netlist_text, log_text, diffusion, limits)
        failures += found

    for line in failures:
        print(line)
    if failures or design is None:
        if not failures:
            print("floorplan: no facts to check")
        return 1

    count = checks.counts(design)
    chains = ", ".join(f"{name} {length}" for name, length in count["chains"].items())
    print(f"floorplan: pass on header chains, links, region clear, DOUT clamp, region outputs, region, membership, "
          f"power pins, rail and pillar vias, row taps, latch-up and PDN log; instances {count['instances']}, "
          f"headers {count['headers']} ({chains}), clamp {checks.ISO} on {', '.join(count['clamp'])}, "
          f"taps {count['taps']}, fills {count['fills']}, rows {count['rows']}, VDD rail pieces {count['rails']}, "
          f"pillars {count['pillars']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
