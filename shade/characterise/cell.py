# ----------------------------------------------------------------------------
# cell.py : benches of one cell at one corner, and their results
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shade.characterise import deck, grid
from shade.characterise.measure import (MeasureError, crossing, edge, integral, read_printed,
                                        read_waveforms, worst)
from shade.characterise.run import Task


STATIC_SHARE = 0.02


@dataclass
class Timing:
    pin:    str
    output: str
    sense:  str
    tables: dict            # cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power
    kind:   str = "combinational"


@dataclass
class Constraint:
    pin:     str
    related: str
    kind:    str            # setup_falling, hold_falling or min_pulse_width
    tables:  dict           # rise_constraint, fall_constraint


@dataclass
class Result:
    cell:            object
    corner:          object
    area:            float
    timings:         list = field(default_factory=list)
    capacitance:     dict = field(default_factory=dict)     # pin: PinCapacitance
    leakage:         list = field(default_factory=list)     # (state, pW)
    max_capacitance: dict = field(default_factory=dict)     # output: pF
    constraints:     list = field(default_factory=list)


def grid_points():
    return [(slew, load) for slew in grid.SLEWS_NS for load in grid.LOADS_PF]


# ---------------------------------------------------------------- planning

def plan(cell, corner, netlist, work):
    """Every ngspice task of the cell at the corner."""
    folder = Path(work) / corner.name / cell.name
    tasks = plan_arcs(cell, corner, netlist, folder)
    for pin in cell.inputs:
        text, states, pulse = deck.capacitance_deck(cell, pin, corner, netlist)
        tasks.append(Task(folder / f"capacitance_{pin}", text,
                          meta={"kind": "capacitance", "pin": pin, "states": states, "pulse": pulse}))
    if not cell.filler:
        text, states = deck.leakage_deck(cell, corner, netlist)
        tasks.append(Task(folder / "leakage", text, meta={"kind": "leakage", "states": states}))
    return tasks


def plan_arcs(cell, corner, netlist, folder):
    tasks = []
    for arc in cell.arcs():
        for number, side in enumerate(arc.sides):
            name = f"arc_{arc.pin}_{arc.output}_{number}"
            text = deck.arc_deck(cell, arc, side, corner, netlist, grid_points())
            tasks.append(Task(folder / name, text, meta={"kind": "arc", "arc": arc, "side": side}))
    return tasks


# ---------------------------------------------------------------- arcs

def arc_tables(folder, arc, vdd):
    """Delay, transition and energy tables of one side state from its point files."""
    pin, output = arc.pin.lower(), arc.output.lower()
    names = [f"v({pin})", f"v({output})", "i(vvdd)"]
    shape = (len(grid.SLEWS_NS), len(grid.LOADS_PF))
    tables = {key: np.zeros(shape) for key in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}

    for number, (slew, load) in enumerate(grid_points()):
        waves = read_waveforms(Path(folder) / f"point_{number}.txt", names)
        time = waves["time"] * 1e9
        pulse = deck.Pulse(slew, load)
        row, column = divmod(number, len(grid.LOADS_PF))
        for index, (start, stop) in enumerate(pulse.edges):
            input_rising = index == 0
            output_rising = input_rising == (arc.sense == "positive_unate")
            figures = edge_figures(time, waves, pin, output, (start, stop), input_rising, output_rising,
                                   load, vdd)
            kind = "rise" if output_rising else "fall"
            tables[f"cell_{kind}"][row, column] = figures[0]
            tables[f"{kind}_transition"][row, column] = figures[1]
            tables[f"{kind}_power"][row, column] = figures[2]
    return tables


def edge_figures(time, waves, pin, output, window, input_rising, output_rising, load, vdd):
    """Delay and transition in ns and internal energy in pJ of one output edge in its window."""
    start, stop = window
    launched = crossing(time, waves[f"v({pin})"], grid.DELAY_SHARE * vdd, input_rising, start, stop)
    arrived, transition = edge(time, waves[f"v({output})"], output_rising, vdd, start, stop)

    # energy from VDD, less its static draw and the load's CV2 when charged;
    # the draw is read a little before the window ends, because the next
    # edge's coupling current starts at the window's last instant
    supply = -vdd * waves["i(vvdd)"]
    quiet = stop - STATIC_SHARE * (stop - start)
    energy = integral(time, supply, start, stop) * 1e-9
    energy -= np.interp(quiet, time, supply) * (stop - start) * 1e-9
    if output_rising:
        energy -= load * 1e-12 * vdd ** 2
    return arrived - launched, transition, energy * 1e12


def combine(sides):
    """The slowest side state, entry by entry, for every table."""
    return {key: worst([tables[key] for tables in sides]) for key in sides[0]}


def arc_timings(tasks, vdd):
    """One timing of each arc, from the tables of all its side states."""
    sides = {}
    for task in tasks:
        if task.meta["kind"] == "arc":
            arc = task.meta["arc"]
            sides.setdefault((arc.pin, arc.output), (arc, []))[1].append(arc_tables(task.folder, arc, vdd))
    return [Timing(pin, output, arc.sense, combine(tables)) for (pin, output), (arc, tables) in sides.items()]


# ---------------------------------------------------------------- pins and leakage

@dataclass
class PinCapacitance:
    """Greatest charge over swing of each edge, and least charge to the midpoint over half the swing, in pF."""
    rise:       float
    fall:       float
    least_rise: float
    least_fall: float


def pin_capacitance(folder, pin, states, pulse, vdd):
    """A pin's capacitances over every state of the measured edges.

    The least is the charge that the pin takes up to its midpoint, over half the
    swing, which is the lumped load that a driver would reach the midpoint with.
    """
    names = [f"v({pin.lower()})", f"i(v{pin.lower()})"]
    total, early = ([], []), ([], [])
    for number, _ in enumerate(states):
        waves = read_waveforms(Path(folder) / f"state_{number}.txt", names)
        time = waves["time"] * 1e9
        for index, (start, stop) in enumerate(pulse.edges):
            middle = crossing(time, waves[names[0]], grid.DELAY_SHARE * vdd, index == 0, start, stop)
            total[index].append(abs(integral(time, waves[names[1]], start, stop)) * 1e-9 / vdd * 1e12)
            early[index].append(abs(integral(time, waves[names[1]], start, middle)) * 1e-9
                                / (grid.DELAY_SHARE * vdd) * 1e12)
    found = PinCapacitance(max(total[0]), max(total[1]), min(early[0]), min(early[1]))
    if found.least_rise > found.rise or found.least_fall > found.fall:
        raise MeasureError(f"{folder}: {pin} takes less charge over the whole edge than up to its midpoint")
    return found


def leakage(log, states):
    values = read_printed(log, [f"power_{number}" for number in range(len(states))])
    return [(state, values[f"power_{number}"] * 1e12) for number, state in enumerate(states)]


# ---------------------------------------------------------------- limits

def max_capacitance(transitions, loads=None, limit=None):
    """Largest load at which no transition table of the output exceeds the limit.

    Between load points the worst transition is interpolated linearly; past the
    last point the table's last load stands.
    """
    loads = grid.LOADS_PF if loads is None else loads
    limit = grid.MAX_TRANSITION_NS if limit is None else limit
    by_load = np.max(np.array([np.max(table, axis=0) for table in transitions]), axis=0)
    if by_load[0] > limit:
        raise MeasureError(f"transition {by_load[0]:.4g} ns exceeds {limit:g} ns at the smallest load")
    for index in range(1, len(loads)):
        if by_load[index] > limit:
            low, high = by_load[index - 1], by_load[index]
            share = (limit - low) / (high - low)
            return loads[index - 1] + share * (loads[index] - loads[index - 1])
    return loads[-1]


# ---------------------------------------------------------------- results

def collect(cell, corner, area, tasks, logs):
    result = Result(cell, corner, area)
    result.timings = arc_timings(tasks, corner.vdd)
    for task, log in zip(tasks, logs):
        kind = task.meta["kind"]
        if kind == "capacitance":
            result.capacitance[task.meta["pin"]] = pin_capacitance(
                task.folder, task.meta["pin"], task.meta["states"], task.meta["pulse"], corner.vdd)
        elif kind == "leakage":
            result.leakage = leakage(log, task.meta["states"])

    limit_outputs(result)
    return result


def limit_outputs(result):
    for output in result.cell.outputs:
        transitions = [t.tables[key] for t in result.timings if t.output == output
                       for key in ("rise_transition", "fall_transition")]
        if transitions:
            result.max_capacitance[output] = max_capacitance(transitions)
