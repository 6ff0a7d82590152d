from ughvsync.build import generator_main
from ughvsync.canvas import Buf, write_cell

PINS = {"i": "A", "q": "X"}


def build(template, out_dir, rules=None):
    # every device at the widest the buffer's three poly rows allow (1.13 um); the first stage at the
    # least width left the A falling to X falling arc slower than two ug_inv_1 at 50 fF
    return write_cell("ug_buf_2", Buf, PINS, template, out_dir, rules, drive_first=1, drive_second=2)


if __name__ == "__main__":
    generator_main(build, "ug_buf_2")
