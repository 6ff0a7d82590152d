import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+) = (.*)$")
SENTINEL = -1


class SimulationError(Exception):
    """An ngspice run that gave no usable figure; the message names its folder."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root) / KIT
    if not (folder / ".spiceinit").is_file():
        raise SimulationError(f"{folder / '.spiceinit'} is missing")
    return folder


def write_deck(folder, title, netlist, corner, body):
    kit = kit_folder()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    lines = [title, f".lib {kit}/models/cornerMOShv.lib mos_{corner.process}", f".temp {corner.temp}",
             f".param vdd={corner.vdd}", f".include {Path(netlist).resolve()}", *body, ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    return folder / "deck.sp"


def parse(folder, text, names, optional=()):
    """Figures printed as "name = value"; an optional one may be missing or failed, and reads as None."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{folder}: {match.group(1)} printed twice")
            found[match.group(1)] = match.group(2).strip()
    values = {}
    for name in names:
        text = found.get(name)
        if text is None or text in ("", "failed"):
            if name in optional:
                values[name] = None
                continue
            raise SimulationError(f"{folder}: no value for {name} (a measure that never triggered?)")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{folder}: unparsable value for {name}: {text!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{folder}: value for {name} is {text}")
        if value == SENTINEL:
            if name in optional:
                values[name] = None
                continue
            raise SimulationError(f"{folder}: the measure {name} never triggered")
        values[name] = value
    return values


def simulate(folder, title, netlist, corner, body, names, optional=()):
    """One ngspice run in its own folder, one thread; the figures it printed, by name."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    deck = write_deck(folder, title, netlist, corner, body)
    folder = deck.parent
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    return parse(folder, text, names, optional)


def preset(names):
    """Control lines that set each measure to the sentinel first, because a failed meas keeps the old value."""
    return [f"let {name} = {SENTINEL}" for name in names]


def report(names):
    return [f'echo "{name} = $&{name}"' for name in names]
