import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
CORNERS = {"tt": ("mos_tt", 3.3), "ss": ("mos_ss", 3.0), "ff": ("mos_ff", 3.6)}
TEMPERATURES = {"on": 125, "off": 25}
DROP_V = 0.010
WORKERS = 2
# the thick-oxide gate current is below the solver's noise (about 1.4e-17 A), so the sum of the
# terminal currents is checked to 0.1 % of Ioff plus that floor
BALANCE = 1e-3
NOISE_A = 1e-16
COLUMNS = {"on": ("i(vdrain)",), "off": ("i(vdrain)", "i(vgate)", "i(vsource)", "i(vwell)")}


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    state: str
    corner: str
    length: float
    width: float
    well: float = 0.0
    gmin: float | None = None

    @property
    def name(self):
        name = f"{self.state}_l{self.length:.3f}_w{self.width:.3f}_well{self.well:.2f}"
        return name if self.gmin is None else f"{name}_gmin{self.gmin:g}"


def models(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "ngspice"
    for part in (".spiceinit", "models/cornerMOShv.lib"):
        if not (folder / part).is_file():
            raise BenchError(f"{folder / part}: not found")
    return folder


def deck(point, folder):
    if point.state not in COLUMNS:
        raise BenchError(f"unknown state {point.state!r}")
    if point.corner not in CORNERS:
        raise BenchError(f"unknown corner {point.corner!r}")
    section, vdd = CORNERS[point.corner]
    temp = TEMPERATURES[point.state]
    device = f"XSWITCH drain sleep {'vdd' if point.state == 'on' else 'source'} well sg13_hv_pmos " \
             f"w={point.width:g}u l={point.length:g}u ng=1"
    lines = [
        f"sg13_hv_pmos {point.state}-state bench, {section} {temp} C, L {point.length:g} um, "
        f"W {point.width:g} um, NWell {point.well:g} V above VDD",
        f".lib {folder}/models/cornerMOShv.lib {section}",
        f".temp {temp}",
    ]
    if point.gmin is not None:
        lines.append(f".options gmin={point.gmin:g}")

    if point.state == "on":
        lines += [
            "",
            "* switch on, drain held below the source by VDROP",
            f"VSUPPLY vdd 0 {vdd:g}",
            f"VWELL well 0 {vdd + point.well:g}",
            "VSLEEP sleep 0 0",
            f"VDROP vdd drop {DROP_V:g}",
            "VDRAIN drain drop 0",
            device,
        ]
        sweep = f"dc VDROP {DROP_V:g} {DROP_V:g} 1"
    else:
        # gate, source and well each have their own source to ground, so whatever they
        # deliver to the device can only leave it through the drain and VDRAIN
        lines += [
            "",
            "* switch off, drain at 0 V through VDRAIN",
            f"VGATE sleep 0 {vdd:g}",
            f"VSOURCE source 0 {vdd:g}",
            f"VWELL well 0 {vdd + point.well:g}",
            "VDRAIN drain 0 0",
            device,
        ]
        sweep = "dc VDRAIN 0 0 1"

    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        sweep,
        f"wrdata {point.state}.dat {' '.join(COLUMNS[point.state])}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse(path, names):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: no ngspice data ({error})") from None
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{path}: expected a header and one row of equal length")
    values = {}
    for name, text in zip(lines[0], lines[1]):
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{path}: {name} is {text!r}, not a number") from None
    found = {}
    for name in names:
        if name not in values:
            raise BenchError(f"{path}: no column {name}")
        if not math.isfinite(values[name]):
            raise BenchError(f"{path}: {name} is {values[name]}")
        found[name] = values[name]
    return found


def positive(value, what, where):
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise BenchError(f"{where}: {what} is {value!r}, not a positive current")
    return value


def ron(ion):
    return DROP_V/positive(ion, "Ion", "Ron")


def run(point, out, folder=None):
    folder = models() if folder is None else folder
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    where = Path(out) / point.corner / point.name
    where.mkdir(parents=True, exist_ok=True)
    data = where / f"{point.state}.dat"
    data.unlink(missing_ok=True)

    init = where / ".spiceinit"
    shutil.copyfile(folder / ".spiceinit", init)
    with init.open("a") as stream:
        stream.write("\nset num_threads=1\n")
    (where / "deck.sp").write_text(deck(point, folder))

    # the kit's .spiceinit loads the PSP OSDI files from $PDK, which names another kit on this machine
    env = dict(os.environ, PDK=KIT)
    with (where / "ngspice.log").open("w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, env=env, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise BenchError(f"{where / 'ngspice.log'}: ngspice exited with {code}")

    values = parse(data, COLUMNS[point.state])
    if point.state == "on":
        return {"point": point, "ion": positive(values["i(vdrain)"], "Ion", data)}

    ioff = positive(values["i(vdrain)"], "Ioff", data)
    terms = {"gate": -values["i(vgate)"], "source": -values["i(vsource)"], "well": -values["i(vwell)"]}
    balance = ioff - sum(terms.values())
    if abs(balance) > BALANCE*ioff + NOISE_A:
        raise BenchError(f"{data}: Ioff {ioff:g} A is not the sum of the gate, source and well "
                         f"currents ({balance:g} A apart)")
    return {"point": point, "ioff": ioff, **terms}


def sweep(points, out, workers=WORKERS):
    folder = models()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: run(point, out, folder), points))
