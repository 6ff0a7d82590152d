from ughvsync.build import generator_main
from ughvsync.canvas import Nor, write_cell

PINS = {"i0": "A", "i1": "B", "nq": "Y"}


def build(template, out_dir, rules=None):
    return write_cell("ug_nor2_1", Nor, PINS, template, out_dir, rules, drive=1, inputs=2)


if __name__ == "__main__":
    generator_main(build, "ug_nor2_1")
