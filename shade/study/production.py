# ----------------------------------------------------------------------------
# production.py : exhaustive production test of a latch
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shade.characterise import deck
from shade.characterise.measure import MeasureError, read_waveforms

PERIOD_NS    = 20.0
EDGE_NS      = 0.1
RAIL_OHMS    = 10.0
LOAD_F       = 10e-15
WRITE_NS     = 2.0      # D takes the new value this long after GATE rises
AWAY_NS      = 0.3      # D turns opposite this long after GATE falls
RETURN_NS    = 0.3      # D returns to the stored value this long before GATE rises
WRITTEN      = (0, 1, 0)
STEP_NS      = 0.05
SEED         = 1
PORTS        = ("Q", "D", "GATE", "VDD", "VSS")
WAVEFORM     = "q.txt"


class ProductionError(Exception):
    pass


def detected(longest_ns, period_ns=PERIOD_NS):
    """The quarter-period rule: wrong for longer than a quarter of the clock period."""
    return longest_ns > period_ns / 4


# ---------------------------------------------------------------- stimulus

@dataclass
class Sequence:
    """GATE and D of the test, as edges of (start in ns, new level)."""
    written:   tuple = WRITTEN
    period_ns: float = PERIOD_NS
    gate:      list = field(init=False, default_factory=list)
    data:      list = field(init=False, default_factory=list)

    def __post_init__(self):
        half = self.period_ns / 2
        level = self.written[0]
        for cycle, value in enumerate(self.written):
            start = cycle * self.period_ns
            if cycle:
                self.gate.append((start, 1))
            if value != level:
                self.data.append((start + WRITE_NS, value))
            self.gate.append((start + half, 0))
            self.data.append((start + half + AWAY_NS, 1 - value))
            self.data.append((start + self.period_ns - RETURN_NS, value))
            level = value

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
