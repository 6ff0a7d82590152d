from ughvsync.build import generator_main
from ughvsync.canvas import Constant, write_cell

PINS = {"one": "L_HI"}


def build(template, out_dir, rules=None):
    return write_cell("ug_tiehi", Constant, PINS, template, out_dir, rules, zero_pin=False, one_pin=True)


if __name__ == "__main__":
    generator_main(build, "ug_tiehi")
