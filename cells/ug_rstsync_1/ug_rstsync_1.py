import argparse
from pathlib import Path

from ughvsync import template as templates
from ughvsync.rules import Rules
from ughvsync.stages import flop_stages, join_stages

# ports on the flexcell pins of stage 1 and stage 2
OUTER = {(1, "clk"): "CLK", (1, "nrst"): "RESET_B", (2, "q"): "Q"}

# Metal2 straps between the stages: net, end of the pin columns that takes the Via1 cuts, stage pins
LINKS = [
    ("CLK", "top", [(1, "clk"), (2, "clk")]),
    ("RESET_B", "top", [(1, "nrst"), (2, "nrst")]),
    ("q1", "bottom", [(1, "q"), (2, "i")]),
]

# stage pins tied to a rail
TIES = {(1, "i"): "VDD"}


def build(template, out_dir, rules=None):
    layout, cell, pins = flop_stages("ug_rstsync_1", 2, template)
    join_stages(layout, cell, pins, OUTER, LINKS, TIES, template, rules or Rules())
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "ug_rstsync_1.gds"
    cell.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the ug_rstsync_1 layout.")
    parser.add_argument("--template", default=str(templates.DEFAULT))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    print(build(templates.load(args.template), args.out))


if __name__ == "__main__":
    main()
