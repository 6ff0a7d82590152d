from ughvsync.build import generator_main
from ughvsync.canvas import Inv, write_cell

PINS = {"i": "A", "nq": "Y"}


def build(template, out_dir, rules=None):
    return write_cell("ug_inv_1", Inv, PINS, template, out_dir, rules, drive=1)


if __name__ == "__main__":
    generator_main(build, "ug_inv_1")
