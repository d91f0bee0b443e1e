# ----------------------------------------------------------------------------
# test_register.py : setup and hold of the latch-pair register
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from shade import liberty_reader
from shade.block import register
from shade.block.register import RegisterError

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases" / "register"
MAP     = ROOT / "block" / "platform" / "cells_register.v"
TYPICAL = ROOT / "lib" / "shade33_tt_3p30V_25C.lib"

SLEW_NS = 0.1
SHARE   = 0.02


def report(name):
    return (CASES / f"{name}.rpt").read_text()


# ---------------------------------------------------------------- netlist

def test_map_becomes_module_register():
    text = register.netlist(MAP.read_text())
    assert re.search(r"\bmodule register \(input C, input D, output Q\);", text)
    assert "$_DFF_P_" not in text and "_TECHMAP_REPLACE_" not in text
    assert re.findall(r"^\s*(shade33_\w+)\s+(\w+) \(", text, re.M) == [
        ("shade33_inv_1", "clock_invert"), ("shade33_dlat_1", "master"), ("shade33_dlat_1", "slave")]


@pytest.mark.parametrize("text, message", [
    (MAP.read_text().replace("$_DFF_P_", "$_DFF_N_"), "0 times"),
    (MAP.read_text() * 2, "2 times"),
    (MAP.read_text().replace("_TECHMAP_REPLACE_.master", "_TECHMAP_REPLACE_.first"), "named master"),
], ids=["no register", "two registers", "no master"])
def test_unusable_map_fails(text, message):
    with pytest.raises(RegisterError, match=message):
        register.netlist(text)


# ---------------------------------------------------------------- reports

@pytest.mark.parametrize("name, setup", [("max_rise", -0.0268), ("max_fall", 0.0189)])
def test_setup_is_the_closing_edge_less_the_borrow_left(name, setup):
    assert register.setup_of(report(name)) == pytest.approx(setup, abs=1e-9)


@pytest.mark.parametrize("name, hold", [("min_rise", 0.0274), ("min_fall", -0.0183)])
def test_hold_is_the_negative_slack(name, hold):
    assert register.hold_of(report(name)) == hold


def test_two_setup_paths_fail():
    with pytest.raises(RegisterError, match="no single latch path"):
        register.setup_of(report("max_rise") + report("max_fall"))


def test_two_hold_paths_fail():
    with pytest.raises(RegisterError, match="no single path"):
        register.hold_of(report("min_rise") + report("min_fall"))


# ---------------------------------------------------------------- hand figures

def along(index, values, point):
    """Linear through the two index points about the point, or the first two below it."""
    upper = next((number for number in range(1, len(index)) if point <= index[number]), len(index) - 1)
    low, high = index[upper - 1], index[upper]
    return values[upper - 1] + (point - low) * (values[upper] - values[upper - 1]) / (high - low)


def at(table, first, second):
    """A table at one of its first index points, linear along the second index."""
    return along(table.index_2, table.values[table.index_1.index(first)], second)


def closing(library, early=False):
    """Delay and slew of the inverter as C rises and the master's GATE falls.

    A late clock loads the inverter with GATE's fall_capacitance, and an early
    one with the least of its fall_capacitance_range.
    """
    gate = library.subgroup("cell", "shade33_dlat_1").subgroup("pin", "GATE")
    load = float(gate.complex_values("fall_capacitance_range")[0] if early else gate.value("fall_capacitance"))
    arc = library.subgroup("cell", "shade33_inv_1").subgroup("pin", "Y").subgroup("timing")
    assert arc.table("cell_fall").variables == ("input_net_transition", "total_output_net_capacitance")
    return at(arc.table("cell_fall"), SLEW_NS, load), at(arc.table("fall_transition"), SLEW_NS, load)


def constraint(library, kind, table, gate_slew):
    """A check of the latch's D against GATE at D slew SLEW_NS."""
    pin = library.subgroup("cell", "shade33_dlat_1").subgroup("pin", "D")
    arc = next(timing for timing in pin.subgroups("timing") if timing.value("timing_type") == kind)
    assert arc.table(table).variables == ("constrained_pin_transition", "related_pin_transition")
    return at(arc.table(table), SLEW_NS, gate_slew)


@pytest.fixture(scope="module")
def typical():
    return liberty_reader.read(TYPICAL)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return register.measure("tt", TYPICAL, MAP, tmp_path_factory.mktemp("register"))


def test_hold_rise_against_the_tables(typical, measured):
    delay, slew = closing(typical)
    hand = delay + constraint(typical, "hold_falling", "rise_constraint", slew)
    assert hand == pytest.approx(0.0288, abs=0.0005)
    assert measured.hold_rise == pytest.approx(hand, rel=SHARE)
    assert measured.hold_fall != pytest.approx(hand, rel=SHARE)


# D falls late in the master's open phase and is checked against the GATE
# falling one early inverter fall delay after C rises. That is the
# setup_falling fall_constraint with the inverter's fall_transition as the
# GATE slew, and the setup at C is that check less the inverter's cell_fall.
def test_setup_fall_against_the_tables(typical, measured):
    delay, slew = closing(typical, early=True)
    hand = constraint(typical, "setup_falling", "fall_constraint", slew) - delay
    assert measured.setup_fall == pytest.approx(hand, rel=SHARE)
    assert measured.setup_rise != pytest.approx(hand, rel=SHARE)


def test_register_takes_the_worse_edges(measured):
    assert measured.setup_ns == max(measured.setup_rise, measured.setup_fall)
    assert measured.hold_ns == measured.hold_rise


# ---------------------------------------------------------------- failures

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RegisterError, match="no Liberty file"):
        register.measure("tt", tmp_path / "shade33_tt_3p30V_25C.lib", MAP, tmp_path / "work")


def test_missing_sta_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RegisterError, match="sta is not on PATH"):
        register.measure("tt", TYPICAL, MAP, tmp_path / "work")
