from ughvsync.build import generator_main
from ughvsync.canvas import Fill, write_cell


def build(template, out_dir, rules=None):
    return write_cell("ug_fill_4", Fill, {}, template, out_dir, rules, width=4)


if __name__ == "__main__":
    generator_main(build, "ug_fill_4")
