# ----------------------------------------------------------------------------
# test_rules.py : reading the kit's rule table
# ----------------------------------------------------------------------------

import json

import pytest

from shade import rules
from shade.rules import RuleError


def write_table(folder, values, name="table.json"):
    path = folder / name
    path.write_text(json.dumps({"drc_rules": values}))
    return path


# ---------------------------------------------------------------- kit table

def test_kit_table_values():
    table = rules.load()
    assert table.um("Cnt.a") == pytest.approx(0.16)
    assert table.nm("Cnt.a") == 160
    assert table.nm("Cnt_a") == 160
    assert table.nm("grid") == 5


# ---------------------------------------------------------------- failures

def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="does not exist"):
        rules.load(tmp_path / "absent.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"drc_rules": {"grid": 0.005,')
    with pytest.raises(RuleError, match="is not valid JSON"):
        rules.load(path)


def test_json_without_rules(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text(json.dumps({"layers": {}}))
    with pytest.raises(RuleError, match="has no drc_rules object"):
        rules.load(path)


def test_missing_rule(tmp_path):
    table = rules.load(write_table(tmp_path, {"grid": 0.005}))
    with pytest.raises(RuleError, match=r"rule Cnt\.a is not in"):
        table.um("Cnt.a")


@pytest.mark.parametrize("value", ["0.16", None, True, [0.16]])
def test_rule_not_a_number(tmp_path, value):
    table = rules.load(write_table(tmp_path, {"grid": 0.005, "Cnt_a": value}))
    with pytest.raises(RuleError, match=r"rule Cnt\.a in .* is not a number"):
        table.nm("Cnt.a")


def test_kit_not_installed():
    with pytest.raises(RuleError, match="kit nokit is not installed"):
        rules.load(kit="nokit")


# ---------------------------------------------------------------- grid

@pytest.mark.parametrize("um, nm", [
    (0.16,   160),
    (0.1601, 165),     # just past a grid step
    (0.1649, 165),
    (0.165,  165),
    (4.025,  4025),    # 4.025 / 0.001 / 5 is 805.0000000000001 in floating point
    (0.001,  5),
])
def test_nm_rounds_up_to_grid(tmp_path, um, nm):
    table = rules.load(write_table(tmp_path, {"grid": 0.005, "X_a": um}))
    assert table.nm("X.a") == nm
