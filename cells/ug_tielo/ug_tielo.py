from ughvsync.build import generator_main
from ughvsync.canvas import Constant, write_cell

PINS = {"zero": "L_LO"}


def build(template, out_dir, rules=None):
    return write_cell("ug_tielo", Constant, PINS, template, out_dir, rules, zero_pin=True, one_pin=False)


if __name__ == "__main__":
    generator_main(build, "ug_tielo")
