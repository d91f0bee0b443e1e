# ----------------------------------------------------------------------------
# production.py : exhaustive production test of a latch
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shade.characterise import deck
from shade.characterise.measure import MeasureError, read_waveforms
from shade.characterise.run import FAILURES, RunError, Task, run

PERIOD_NS    = 20.0
EDGE_NS      = 0.1
RAIL_OHMS    = 10.0
LOAD_F       = 10e-15
WRITE_NS     = 2.0          # a write while open: D takes the new value this long after GATE rises
AWAY_NS      = 0.3          # D turns opposite this long after GATE falls
BACK_NS      = (1.0, 1.5)   # D back at the stored value over this stretch after GATE falls
RETURN_NS    = 0.3          # before a write while open, D returns this long before GATE rises
STEP_NS      = 0.05
SEED         = 1
PORTS        = ("Q", "D", "GATE", "VDD", "VSS")
WAVEFORM     = "q.txt"

# Each value is held after a write while GATE is high and after a write as
# GATE opens, the first value coming from the operating point.
START        = "start"
WHILE_OPEN   = "while open"
AS_OPENING   = "as opening"
WRITES       = ((0, START), (1, WHILE_OPEN), (0, WHILE_OPEN), (1, AS_OPENING), (0, AS_OPENING))


# When gmin and source stepping fail, ngspice finds the operating point by a
# transient from zero and says so in these lines. A bridge that joins two nets
# held only by off devices does that, and the point it finds is accepted.
FALLBACK_LINES = re.compile(r"^\s*Warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*$", re.I)
FALLBACK_DONE  = re.compile(r"^\s*Note: Transient op finished successfully\s*$", re.I | re.M)


class ProductionError(Exception):
    pass


def detected(longest_ns, period_ns=PERIOD_NS):
    """The quarter-period rule: wrong for longer than a quarter of the clock period."""
    return longest_ns > period_ns / 4


# ---------------------------------------------------------------- stimulus

def check_shift(shift_ns):
    """A hold shift keeps every D edge clear of GATE's edges."""
    least, most = EDGE_NS - AWAY_NS, RETURN_NS - EDGE_NS
    if not least - 1e-9 <= shift_ns <= most + 1e-9:
        raise ProductionError(f"a hold shift of {shift_ns:g} ns moves a D edge onto a GATE edge, "
                              f"and it must lie within {least:g} to {most:g} ns")


@dataclass
class Sequence:
    """GATE and D of the test, as edges of (start in ns, new level).

    Every D edge while GATE is low moves by hold_shift_ns, the test's sensitivity option.
    """
    writes:        tuple = WRITES
    period_ns:     float = PERIOD_NS
    hold_shift_ns: float = 0.0
    gate:          list = field(init=False, default_factory=list)
    data:          list = field(init=False, default_factory=list)

    def __post_init__(self):
        if self.writes[0][1] != START or any(mode not in (WHILE_OPEN, AS_OPENING) for _, mode in self.writes[1:]):
            raise ProductionError(f"the first write must come from the operating point, then {WHILE_OPEN} "
                                  f"or {AS_OPENING}: {self.writes}")
        if any(value == self.writes[cycle][0] for cycle, (value, _) in enumerate(self.writes[1:])):
            raise ProductionError(f"each write must change the stored value: {self.writes}")
        check_shift(self.hold_shift_ns)

        half, shift = self.period_ns / 2, self.hold_shift_ns
        for cycle, (value, mode) in enumerate(self.writes):
            start = cycle * self.period_ns
            if cycle:
                self.gate.append((start, 1))
            if mode == WHILE_OPEN:
                self.data.append((start + WRITE_NS, value))
            self.gate.append((start + half, 0))
            self.data += [(start + half + AWAY_NS + shift, 1 - value),
                          (start + half + BACK_NS[0] + shift, value),
                          (start + half + BACK_NS[1] + shift, 1 - value)]
            following = self.writes[cycle + 1][1] if cycle + 1 < len(self.writes) else None
            if following == WHILE_OPEN:
                self.data.append((start + self.period_ns - RETURN_NS + shift, value))

    @property
    def written(self):
        return tuple(value for value, _ in self.writes)

    @property
    def stop_ns(self):
        return len(self.written) * self.period_ns

    @staticmethod
    def initial(edges):
        return 1 - edges[0][1]

    def pwl(self, edges, vdd):
        level = self.initial(edges)
        points = [(0.0, level)]
        for start, new in edges:
            points += [(start, level), (start + EDGE_NS, new)]
            level = new
        return " ".join(f"{round(time, 6)!r}n {value * vdd:g}" for time, value in points)

    def ideal(self):
        """Changes of an ideal latch's Q as (time, level), taken at the input edges' middles."""
        events = sorted([(start + EDGE_NS / 2, "gate", new) for start, new in self.gate] +
                        [(start + EDGE_NS / 2, "data", new) for start, new in self.data])
        gate, data = 1, self.initial(self.data)
        output = data
        changes = [(0.0, output)]
        for time, name, new in events:
            if name == "gate":
                gate = new
            else:
                data = new
            if gate and data != output:
                output = data
                changes.append((time, output))
        return changes


# ---------------------------------------------------------------- runs

def failure_lines(log):
    return [line for line in log.splitlines() if FAILURES.match(line)]


def fallback_only(log, lines=None):
    """True when the failure lines are the operating point's fallback, which finished."""
    lines = failure_lines(log) if lines is None else lines
    return bool(lines) and all(FALLBACK_LINES.match(line) for line in lines) and bool(FALLBACK_DONE.search(log))


def run_study(task, program, simulate=run):
    """An ngspice run whose operating point may come from the transient fallback."""
    try:
        return simulate(task, program)
    except RunError as error:
        if not error.log or not fallback_only(error.log):
            raise
        return error.log


# ---------------------------------------------------------------- deck

def check_ports(netlist):
    if sorted(netlist.ports) != sorted(PORTS):
        raise ProductionError(f"{netlist.origin}: ports {' '.join(netlist.ports)}, a latch has {' '.join(PORTS)}")


def seed_lines(corner):
    """The study's seed, unless signoff's model lines set their own; ngspice rejects a second."""
    return [] if corner.models else [f".option seed={SEED}"]


def bench_deck(netlist, netlist_path, corner, sequence=None):
    """The test bench of one latch netlist, writing Q to q.txt."""
    check_ports(netlist)
    sequence = sequence or Sequence()
    nodes = " ".join(port.lower() for port in netlist.ports)
    step = STEP_NS / 5
    return "\n".join([
        deck.header(f"{netlist.name} production test", corner, netlist_path),
        *seed_lines(corner),
        f"vsupply supply 0 {corner.vdd:g}",
        f"rsupply supply vdd {RAIL_OHMS:g}",
        f"rground vss 0 {RAIL_OHMS:g}",
        f"vgate gate 0 pwl({sequence.pwl(sequence.gate, corner.vdd)})",
        f"vd d 0 pwl({sequence.pwl(sequence.data, corner.vdd)})",
        f"cload q 0 {LOAD_F:g}",
        f"xdut {nodes} {netlist.name}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(q)",
        f"tran {step:g}n {sequence.stop_ns:g}n 0 {STEP_NS:g}n",
        f"wrdata {WAVEFORM} v(q)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- verdict

def levels(time, value, threshold):
    """Changes of a waveform's logic level as (time, level), crossings interpolated."""
    high = value > threshold
    changes = [(float(time[0]), int(high[0]))]
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        share = (threshold - value[index]) / (value[index + 1] - value[index])
        changes.append((float(time[index] + share * (time[index + 1] - time[index])), int(high[index + 1])))
    return changes


def wrong_intervals(actual, ideal, stop):
    """Intervals of [0, stop] where two level histories differ."""
    def level_at(changes, time):
        level = changes[0][1]
        for start, new in changes:
            if start > time:
                break
            level = new
        return level

    cuts = sorted({0.0, stop} | {time for time, _ in actual + ideal if 0.0 < time < stop})
    intervals = []
    for start, end in zip(cuts[:-1], cuts[1:]):
        middle = (start + end) / 2
        if level_at(actual, middle) != level_at(ideal, middle):
            if intervals and intervals[-1][1] == start:
                intervals[-1] = (intervals[-1][0], end)
            else:
                intervals.append((start, end))
    return intervals


def longest(intervals):
    """The longest interval as (length, start); (0, None) when there is none."""
    best = (0.0, None)
    for start, end in intervals:
        if end - start > best[0]:
            best = (end - start, start)
    return best


@dataclass
class Verdict:
    longest_ns: float
    from_ns:    object
    detected:   bool


def verdict(folder, vdd, sequence=None):
    """Reads q.txt of a finished run and applies the detection rule."""
    sequence = sequence or Sequence()
    waves = read_waveforms(Path(folder) / WAVEFORM, ["v(q)"])
    time = waves["time"] * 1e9
    if time[0] > 1e-6 or time[-1] < sequence.stop_ns * (1 - 1e-9):
        raise MeasureError(f"{folder}: q.txt covers {time[0]:g} to {time[-1]:g} ns, "
                           f"not 0 to {sequence.stop_ns:g} ns")
    actual = levels(time, waves["v(q)"], vdd / 2)
    length, start = longest(wrong_intervals(actual, sequence.ideal(), sequence.stop_ns))
    return Verdict(length, start, detected(length, sequence.period_ns))
