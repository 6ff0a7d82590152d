from ughvsync.build import generator_main
from ughvsync.canvas import Buf, write_cell

PINS = {"i": "A", "q": "X"}


def build(template, out_dir, rules=None):
    # first stage at the least width, as flexcell's own buf_x2
    return write_cell("ug_buf_2", Buf, PINS, template, out_dir, rules, drive_first=0, drive_second=2)


if __name__ == "__main__":
    generator_main(build, "ug_buf_2")
