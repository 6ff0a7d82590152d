from ughvsync.build import generator_main
from ughvsync.rules import Rules
from ughvsync.stages import build_stages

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
    return build_stages("ug_rstsync_1", OUTER, LINKS, TIES, template, out_dir, rules or Rules())


if __name__ == "__main__":
    generator_main(build, "ug_rstsync_1")
