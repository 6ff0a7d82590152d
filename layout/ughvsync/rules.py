import json
import os
from pathlib import Path

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class Rules:
    """The kit's rule values in um, by their manual names (NW.e1, Cnt.a)."""

    def __init__(self, path=None):
        if path is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise SystemExit("PDK_ROOT is not set, so the kit's rule values cannot be read")
            path = Path(root) / RULE_FILE
        self.path = Path(path)
        try:
            self.values = json.loads(self.path.read_text())["drc_rules"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SystemExit(f"{self.path}: cannot read the rule values ({error})") from None

    def __getitem__(self, name):
        value = self.values.get(self._key(name))
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SystemExit(f"{self.path}: rule {name} missing or not a number")
        return value

    def _key(self, name):
        # the JSON holds Metal2 to Metal5 once, as Mn, and has no Mn.c1. The maximal deck checks
        # that endcap at 0.05 um, the JSON's Vn.c1, so Vn.c1 stands in for it.
        group, dot, rule = name.partition(".")
        if dot and group in ("M2", "M3", "M4", "M5"):
            group = "Vn" if rule == "c1" else "Mn"
        return f"{group}{dot}{rule}".replace(".", "_")
