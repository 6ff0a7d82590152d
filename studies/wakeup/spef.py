import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
MAP_ENTRY = re.compile(r"^(\*\d+)\s+(\S+)$")
D_NET = re.compile(r"^\*D_NET\s+(\S+)\s+([-+0-9.eE]+)$")


class SpefError(ValueError):
    """A SPEF file that cannot be read; the message names the file and line."""


@dataclass
class Parasitics:
    path: Path
    names: dict
    totals: dict

    def capacitance(self, net):
        return self.totals[net]


def read_spef(path):
    """Total capacitance (F) of every *D_NET, by net name through the name map."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpefError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or not lines[0].startswith("*SPEF"):
        raise SpefError(f"{path}: no *SPEF header line")

    scale = None
    names = {}
    totals = {}
    in_map = False
    open_net = None
    for number, raw in enumerate(lines, 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        if line.startswith("*C_UNIT"):
            words = line.split()
            try:
                scale = float(words[1])*UNITS[words[2].upper()]
            except (IndexError, KeyError, ValueError):
                raise SpefError(f"{path}:{number}: cannot parse {line!r}") from None
            if len(words) != 3:
                raise SpefError(f"{path}:{number}: cannot parse {line!r}")
            continue
        if line == "*NAME_MAP":
            in_map = True
            continue
        if in_map and line.startswith("*") and not line.startswith("*D_NET") and line.split()[0][1:].isdigit():
            match = MAP_ENTRY.match(line)
            if not match or match.group(1) in names:
                raise SpefError(f"{path}:{number}: cannot parse name map entry {line!r}")
            names[match.group(1)] = match.group(2)
            continue
        in_map = False
        if line.startswith("*D_NET"):
            if open_net is not None:
                raise SpefError(f"{path}:{number}: *D_NET {open_net} has no *END")
            match = D_NET.match(line)
            if not match:
                raise SpefError(f"{path}:{number}: cannot parse {line!r}")
            if scale is None:
                raise SpefError(f"{path}:{number}: *D_NET before *C_UNIT")
            key = match.group(1)
            name = names.get(key) if key.startswith("*") else key
            if name is None:
                raise SpefError(f"{path}:{number}: {key} is not in the name map")
            if name in totals:
                raise SpefError(f"{path}:{number}: net {name} has two *D_NET sections")
            try:
                totals[name] = float(match.group(2))*scale
            except ValueError:
                raise SpefError(f"{path}:{number}: cannot parse {line!r}") from None
            open_net = name
        elif line == "*END":
            if open_net is None:
                raise SpefError(f"{path}:{number}: *END outside a *D_NET")
            open_net = None
    if open_net is not None:
        raise SpefError(f"{path}: *D_NET {open_net} has no *END")
    if scale is None:
        raise SpefError(f"{path}: no *C_UNIT line")
    if not totals:
        raise SpefError(f"{path}: no *D_NET section")
    return Parasitics(path, names, totals)


def extract_spef(odb, folder, rules=None):
    """A SPEF of a routed database by OpenROAD's extractor, one thread, in its own folder."""
    odb = Path(odb).resolve()
    folder = Path(folder)
    if shutil.which("openroad") is None:
        raise SpefError("openroad is not on PATH, so no SPEF can be extracted")
    if not odb.is_file():
        raise SpefError(f"{odb}: no such database")
    if rules is None:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise SpefError("FLOW_HOME is not set, so the extraction rules cannot be found")
        rules = Path(home) / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
    rules = Path(rules).resolve()
    if not rules.is_file():
        raise SpefError(f"{rules}: no such extraction rules file")
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder.resolve() / f"{odb.stem}.spef"
    script = folder / "extract.tcl"
    script.write_text(f"read_db {odb}\nextract_parasitics -ext_model_file {rules}\nwrite_spef {spef}\n")
    with open(folder / "extract.log", "w") as log:
        result = subprocess.run(["openroad", "-no_splash", "-threads", "1", "-exit", script.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not spef.is_file():
        raise SpefError(f"{folder}: openroad exited with {result.returncode} and wrote no SPEF")
    return spef
