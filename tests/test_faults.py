import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb

from ughvsync import template as templates
from ughvsync.build import build_cell
from ughvsync.draw import LAYERS

ROOT = Path(__file__).resolve().parents[1]


def tie_contacts(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    shapes = {name: kdb.Region(cell.shapes(layout.find_layer(*LAYERS[name]))) for name in ("Activ", "Cont", "NWell")}
    return (shapes["Cont"] & shapes["Activ"] & shapes["NWell"]).count()


def test_tap_no_vdd_contact_patch_removes_the_tie(tmp_path):
    # the patch must remove every tie contact, because signoff judges the tap's ties only in the routed block
    template = templates.load(ROOT / "template" / "template.toml")
    shutil.copytree(ROOT / "cells" / "ug_tap", tmp_path / "cells" / "ug_tap")
    shutil.copytree(ROOT / "tests" / "faults", tmp_path / "tests" / "faults")
    assert tie_contacts(build_cell("ug_tap", template, tmp_path / "clean", tmp_path)) >= 1

    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/tap_no_vdd_contact.patch"], cwd=tmp_path, check=True)
    assert tie_contacts(build_cell("ug_tap", template, tmp_path / "broken", tmp_path)) == 0
