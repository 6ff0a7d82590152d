import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]


def _tie_contacts(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    shapes = {name: kdb.Region(cell.shapes(layout.find_layer(*number)))
              for name, number in {"Activ": (1, 0), "Cont": (6, 0), "NWell": (31, 0)}.items()}
    return (shapes["Cont"] & shapes["Activ"] & shapes["NWell"]).count()


def test_tap_no_vdd_contact_patch_removes_the_tie(tmp_path):
    # stands in for signoff, whose lvs of a lone tap does not judge its well ties
    for part in ("layout", "template", "tests/faults"):
        shutil.copytree(ROOT / part, tmp_path / part)
    clean = tmp_path / "clean.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "tap.py"), "--out", str(clean)], check=True)
    assert _tie_contacts(clean) == 2

    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/tap_no_vdd_contact.patch"], cwd=tmp_path, check=True)
    broken = tmp_path / "broken.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "tap.py"), "--out", str(broken)], check=True)
    assert _tie_contacts(broken) == 0
