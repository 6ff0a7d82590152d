import argparse
import importlib.util
import tomllib
from pathlib import Path

from . import template as templates
from .lef import write_lef

CONFIG = Path("signoff") / "ughvsync.toml"


def library_cells(config=CONFIG):
    try:
        with Path(config).open("rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"{config}: no [library] cells ({error})") from None
    return list(cells)


def generator(cell, root="."):
    """The cell's own generator module, cells/<cell>/<cell>.py."""
    path = Path(root) / "cells" / cell / f"{cell}.py"
    if not path.is_file():
        raise SystemExit(f"{path}: no generator for {cell}")
    spec = importlib.util.spec_from_file_location(f"ughvsync_cell_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generator_main(build, cell, argv=None):
    """Command line of one cell's generator: python cells/<cell>/<cell>.py [--template] [--out]."""
    parser = argparse.ArgumentParser(description=f"Generate the {cell} layout.")
    parser.add_argument("--template", default=str(templates.DEFAULT))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    print(build(templates.load(args.template), args.out))


def build_cell(cell, template, gds_dir, root="."):
    return Path(generator(cell, root).build(template, gds_dir))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the GDS and LEF of every listed cell.")
    parser.add_argument("cells", nargs="*", help="default: every cell of [library] in --config")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--template", default=str(templates.DEFAULT))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)

    template = templates.load(args.template)
    for cell in args.cells or library_cells(args.config):
        gds = build_cell(cell, template, args.gds)
        lef = Path(args.lef) / f"{cell}.lef"
        write_lef(gds, lef, Path("cells") / cell / f"{cell}.cdl", template)
        print(gds, lef)


if __name__ == "__main__":
    main()
