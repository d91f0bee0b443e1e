# ----------------------------------------------------------------------------
# test_views.py : committed Liberty and Verilog against their sources
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from shade import liberty_reader
from shade import logic, verilog
from shade.characterise import conditions, deck, grid, run
from shade.characterise.measure import edge, read_waveforms

ROOT      = Path(__file__).resolve().parent.parent
TYPICAL   = ROOT / "lib" / "shade33_tt_3p30V_25C.lib"
MODELS    = ROOT / "verilog" / "shade33.v"
EXTRACTED = ROOT / "build" / "extracted"

PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", re.M)
MODULE = re.compile(r"^module (\w+) \(.*?^endmodule", re.M | re.S)


def corners():
    return conditions.corners(ROOT / conditions.CONFIG)


# ---------------------------------------------------------------- specify

def test_specify_delays_are_their_table_entries():
    library = liberty_reader.read(TYPICAL)
    text = MODELS.read_text()
    checked = 0
    for match in MODULE.finditer(text):
        cell = library.subgroup("cell", match.group(1))
        for pin, output, rise, fall in PATH.findall(match.group(0)):
            timing = [t for t in cell.subgroup("pin", output).subgroups("timing")
                      if t.value("related_pin") == pin]
            assert len(timing) == 1
            tables = {kind: timing[0].table(kind) for kind in ("cell_rise", "cell_fall")}
            row = tables["cell_rise"].index_1.index(verilog.TRANSITION_NS)
            column = tables["cell_rise"].index_2.index(verilog.LOAD_PF)
            assert float(rise) == pytest.approx(tables["cell_rise"].values[row][column], abs=1e-4)
            assert float(fall) == pytest.approx(tables["cell_fall"].values[row][column], abs=1e-4)
            checked += 1
    assert checked == 5


SETUPHOLD = re.compile(r"^\s*\$setuphold \(negedge GATE, (posedge|negedge) D, ([-\d.e]+), ([-\d.e]+), notifier\);", re.M)
WIDTH = re.compile(r"^\s*\$width \(posedge GATE, ([-\d.e]+), 0, notifier\);", re.M)


def constraint(cell, pin, kind, table, transitions):
    """Entry of one constraint table at the given transitions, looked up by value."""
    groups = [t for t in cell.subgroup("pin", pin).subgroups("timing") if t.value("timing_type") == kind]
    assert len(groups) == 1
    found = groups[0].table(table)
    row = found.index_1.index(transitions[0])
    if len(transitions) == 1:
        return found.values[0][row] if len(found.values) == 1 else found.values[row][0]
    return found.values[row][found.index_2.index(transitions[1])]


def test_latch_checks_are_their_table_entries():
    cell = liberty_reader.read(TYPICAL).subgroup("cell", "shade33_dlat_1")
    module = next(m.group(0) for m in MODULE.finditer(MODELS.read_text()) if m.group(1) == "shade33_dlat_1")
    at = (verilog.TRANSITION_NS, verilog.TRANSITION_NS)
    pairs = SETUPHOLD.findall(module)
    assert sorted(edge for edge, _, _ in pairs) == ["negedge", "posedge"]
    for data_edge, setup, hold in pairs:
        table = "rise_constraint" if data_edge == "posedge" else "fall_constraint"
        assert float(setup) == constraint(cell, "D", "setup_falling", table, at)
        assert float(hold) == constraint(cell, "D", "hold_falling", table, at)
        assert float(setup) != float(hold)
    (width,) = WIDTH.findall(module)
    assert float(width) == constraint(cell, "GATE", "min_pulse_width", "rise_constraint", at[:1])


def test_specify_rise_and_fall_differ_so_that_a_swap_shows():
    for _, _, rise, fall in PATH.findall(MODELS.read_text()):
        assert abs(float(rise) - float(fall)) >= 1e-4


# ---------------------------------------------------------------- max_capacitance

def limited_outputs():
    """(corner, cell, output pin group) of every output that has a max_capacitance."""
    found = []
    for corner in corners():
        library = liberty_reader.read(ROOT / "lib" / f"{corner.library}.lib")
        for cell in library.subgroups("cell"):
            for pin in cell.subgroups("pin"):
                if pin.value("max_capacitance") is not None:
                    found.append((corner, cell, pin))
    return found


def slowest_row(pin, load):
    """Input slew whose interpolated transition at the load is the greatest."""
    worst, chosen = -1.0, None
    for timing in pin.subgroups("timing"):
        for kind in ("rise_transition", "fall_transition"):
            table = timing.table(kind)
            for slew, values in zip(table.index_1, table.values):
                value = np.interp(load, table.index_2, values)
                if value > worst:
                    worst, chosen = value, slew
    return chosen


def test_every_output_with_arcs_has_a_max_capacitance():
    assert len(limited_outputs()) == 3 * 4


def test_max_capacitance_meets_its_rule_in_a_second_simulation(tmp_path):
    """At max_capacitance the slower output edge takes max_transition.

    Where the rule stops at the table's last load, the edge must be faster.
    """
    tasks, cases = [], []
    for corner, cell, pin in limited_outputs():
        load = float(pin.value("max_capacitance"))
        slew = slowest_row(pin, load)
        entry = logic.load(cell.name)
        arc = next(a for a in entry.arcs() if a.output == pin.name)
        netlist = EXTRACTED / f"{cell.name}.spice"
        assert netlist.is_file(), f"{netlist} is missing: run make lib"
        text = deck.arc_deck(entry, arc, arc.sides[0], corner, netlist, [(slew, load)])
        tasks.append(run.Task(tmp_path / f"{corner.name}_{cell.name}", text))
        cases.append((corner, arc, slew, load))
    run.run_all(tasks, 4)

    for task, (corner, arc, slew, load) in zip(tasks, cases):
        waves = read_waveforms(task.folder / "point_0.txt",
                               [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vvdd)"])
        time = waves["time"] * 1e9
        pulse = deck.Pulse(slew, load)
        slowest = 0.0
        for index, (start, stop) in enumerate(pulse.edges):
            rising = (index == 0) == (arc.sense == "positive_unate")
            slowest = max(slowest, edge(time, waves[f"v({arc.output.lower()})"], rising,
                                        corner.vdd, start, stop)[1])
        where = f"{arc.output} at {corner.name}, {load * 1000:.1f} fF"
        if load < grid.LOADS_PF[-1]:
            assert slowest == pytest.approx(grid.MAX_TRANSITION_NS, rel=0.05), where
        else:
            assert slowest <= grid.MAX_TRANSITION_NS * 1.05, where
