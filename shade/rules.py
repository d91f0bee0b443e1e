# ----------------------------------------------------------------------------
# rules.py : the kit's table of layout rule values
# ----------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DBU_UM = 0.001


class RuleError(Exception):
    pass


def table_path(kit=KIT, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    kit_dir = Path(root) / kit
    if not kit_dir.is_dir():
        raise RuleError(f"kit {kit} is not installed under {root}")
    return kit_dir / TABLE


class Rules:
    """Rule values of one kit, by the layout rules' names (Cnt.a or Cnt_a)."""

    def __init__(self, values, source):
        self.values = values
        self.source = source

    @staticmethod
    def key(name):
        return name.replace(".", "_")

    def um(self, name):
        key = self.key(name)
        if key not in self.values:
            raise RuleError(f"rule {name} is not in {self.source}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} in {self.source} is not a number: {value!r}")
        return float(value)

    def nm(self, name):
        """The rule in database units of 1 nm, rounded up to the manufacturing grid."""
        grid = round(self.um("grid") / DBU_UM)
        steps = math.ceil(round(self.um(name) / DBU_UM / grid, 6))
        return steps * grid

    def __contains__(self, name):
        return self.key(name) in self.values


def load(path=None, kit=KIT, pdk_root=None):
    path = Path(path) if path else table_path(kit, pdk_root)
    if not path.is_file():
        raise RuleError(f"rule table {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"rule table {path} is not valid JSON: {error}") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise RuleError(f"rule table {path} has no drc_rules object")
    rules = Rules(values, path)
    rules.um("grid")
    return rules
