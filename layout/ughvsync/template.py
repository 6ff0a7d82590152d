import tomllib
from pathlib import Path

DEFAULT = Path("template") / "template.toml"


def load(path=DEFAULT):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SystemExit(f"{path}: no such template") from None
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"{path}: not valid TOML ({error})") from None


def height_um(template):
    return round(template["row"]["tracks"]*template["row"]["metal1_pitch_um"], 3)
