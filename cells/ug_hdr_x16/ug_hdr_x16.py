from ughvsync.build import generator_main
from ughvsync.header import build_header
from ughvsync.rules import Rules


def build(template, out_dir, rules=None):
    return build_header("ug_hdr_x16", 16, template, out_dir, rules or Rules())


if __name__ == "__main__":
    generator_main(build, "ug_hdr_x16")
