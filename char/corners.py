import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff") / "ughvsync.limits.toml"

# thresholds stated in the Liberty header, in share of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# table indices for 3.3 V thick-oxide drive: input slew (ns, 20 to 80 %) and output load (pF)
SLEWS = (0.05, 0.15, 0.4, 1.0, 2.5)
LOADS = (0.002, 0.008, 0.02, 0.05, 0.12)
CONSTRAINT_SLEWS = (0.05, 0.4, 2.5)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load(path=LIMITS):
    """The locked corners of the specification."""
    try:
        with Path(path).open("rb") as handle:
            rows = tomllib.load(handle)["corner"]
        return [Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])) for row in rows]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: no corners ({error})") from None


def ramp(slew):
    """Full 0 to 100 % time of a straight ramp whose 20 to 80 % time is slew."""
    return slew/(SLEW_HIGH - SLEW_LOW)
