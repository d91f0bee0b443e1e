# ----------------------------------------------------------------------------
# latch.py : latch benches, constraint searches and their results
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shade.characterise import cell as benches
from shade.characterise import deck, grid, liberty_writer
from shade.characterise.deck import DeckError
from shade.characterise.measure import MeasureError, crossing, read_printed, read_waveforms
from shade.characterise.run import Task, run

# ---------------------------------------------------------------- bench constants
WRITE_SLEW_NS      = 0.1     # edges that only set up a state
GAP_NS             = 1.0     # quiet time after such an edge
CONSTRAINT_LOAD_PF = 0.01
MARGIN_NS          = 1.0     # search bounds keep the two edges this far apart
PULSE_FLOOR        = 0.125   # lower pulse bound in ramps: GATE peaks at VDD / 8
DRIVE_SHARE        = 1e-3    # simulated inputs may stray this share of VDD from the drive

# ---------------------------------------------------------------- criteria
PUSHOUT_SHARE = 0.10         # Q's arrival may exceed its arrival at the upper bound by this share
GLITCH_SHARE  = 0.10         # the held Q may stray this share of VDD

# ---------------------------------------------------------------- search constants
STEPS          = 12
CHEAP_STEPS    = 10          # first bisection steps, on the cheap deck
WIDENINGS      = 4           # moves of a bracket that the full deck rejects
SHORT_SHARE    = 0.3
SHORT_FLOOR_NS = 0.01        # least step to the 30%-short check


# ---------------------------------------------------------------- drives

@dataclass
class Edge:
    start:  float           # ns, where the ramp begins
    slew:   float           # ns, 20% to 80%
    rising: bool

    @classmethod
    def centred(cls, middle, slew, rising):
        return cls(middle - deck.ramp_ns(slew) / 2, slew, rising)

    @property
    def stop(self):
        return self.start + deck.ramp_ns(self.slew)


def corners(high, edges, vdd):
    """PWL corners of a drive that starts at one rail and makes the edges in turn.

    A ramp that begins before the previous one has ended, as in a pulse narrower
    than its ramp, cuts the previous ramp there. The drive holds the level reached
    until the previous ramp would have ended, and the new ramp then runs at its own
    slope to its own end, so the midpoint crossings keep their distance and the
    peak falls in proportion to the width.
    """
    points = [(0.0, vdd if high else 0.0)]
    for edge in edges:
        if edge.rising == high:
            raise DeckError(f"edge at {edge.start:g} ns does not leave the level it starts from")
        before, after = (0.0, vdd) if edge.rising else (vdd, 0.0)
        last_time, last_value = points[-1]
        if edge.start > last_time:
            points.append((edge.start, before))
        elif edge.start < last_time:
            if len(points) < 2 or edge.start <= points[-2][0]:
                raise DeckError(f"edge at {edge.start:g} ns begins before the previous one")
            first_time, first_value = points[-2]
            cut = first_value + (last_value - first_value) * (edge.start - first_time) / (last_time - first_time)
            points[-1] = (edge.start, cut)
            points.append((last_time, cut))
        points.append((edge.stop, after))
        high = edge.rising
    return points


def pwl(points):
    return " ".join(f"{time * 1e-9:.12g} {value:.6g}" for time, value in points)


def check_drive(time, value, points, vdd, name):
    """Fails unless the simulated input follows its drive; guards the alter of each point."""
    times, values = zip(*points)
    stray = np.max(np.abs(value - np.interp(time, times, values)))
    if stray > DRIVE_SHARE * vdd:
        raise MeasureError(f"{name} strays {stray:.3g} V from its drive")


def names(cell):
    """Data, enable and output nodes of a latch, as the benches name them."""
    functions = [function.text for function in cell.outputs.values()]
    if functions != [cell.latch.state]:
        raise DeckError(f"{cell.name}: the latch benches need one output that is {cell.latch.state}, "
                        f"not {functions}")
    return cell.latch.data_in.lower(), cell.latch.enable.lower(), next(iter(cell.outputs)).lower()


def sources(cell, corner, netlist, title, load):
    data, enable, output = names(cell)
    return [
        deck.header(f"{cell.name} {title}", corner, netlist),
        deck.instance(cell),
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"v{data} {data} 0 pwl(0 0 1n 0)",
        f"v{enable} {enable} 0 pwl(0 0 1n 0)",
        f"cload {output} 0 {load:g}p",
    ]


# ---------------------------------------------------------------- GATE to Q

@dataclass
class GateSequence:
    """Writes the opposite value through GATE, then opens GATE on D high and on D low.

    Q therefore rises on the first measured GATE edge and falls on the second,
    each time from a value the latch stored itself.
    """
    slew_ns: float
    load_pf: float

    def layout(self):
        write = deck.ramp_ns(WRITE_SLEW_NS)
        window = deck.window_ns(self.slew_ns, self.load_pf)
        time = grid.START_NS
        gate, data, windows = [], [], []
        for new in (True, False):
            gate.append(Edge(time, WRITE_SLEW_NS, False))
            time += write + GAP_NS
            data.append(Edge(time, WRITE_SLEW_NS, new))
            time += write + GAP_NS
            gate.append(Edge(time, self.slew_ns, True))
            windows.append((time, time + window))
            time += window
        return gate, data, windows, time

    def drives(self, vdd):
        gate, data, _, _ = self.layout()
        return corners(False, data, vdd), corners(True, gate, vdd)

    @property
    def windows(self):
        return self.layout()[2]

    def tran(self):
        step = deck.window_ns(self.slew_ns, self.load_pf) / 200
        return f"tran {step / 4:.4g}n {self.layout()[3] + step:.6g}n 0 {step:.4g}n"


def gate_deck(cell, corner, netlist, points):
    """GATE to Q over many grid points in one ngspice process; each writes point_N.txt."""
    data, enable, output = names(cell)
    lines = sources(cell, corner, netlist, f"{enable} to {output}", points[0][1])
    probes = f"v({data}) v({enable}) v({output}) i(vvdd)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}"]
    for number, (slew, load) in enumerate(points):
        sequence = GateSequence(slew, load)
        data_drive, gate_drive = sequence.drives(corner.vdd)
        drives = [(data, pwl(data_drive)), (enable, pwl(gate_drive))]
        lines += deck.point_lines(number, drives, load, sequence.tran(), probes)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_tables(folder, cell, vdd):
    """Delay, transition and energy tables of GATE to Q from the point files."""
    data, enable, output = names(cell)
    shape = (len(grid.SLEWS_NS), len(grid.LOADS_PF))
    tables = {key: np.zeros(shape) for key in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}

    for number, (slew, load) in enumerate(benches.grid_points()):
        path = Path(folder) / f"point_{number}.txt"
        waves = read_waveforms(path, [f"v({data})", f"v({enable})", f"v({output})", "i(vvdd)"])
        time = waves["time"] * 1e9
        sequence = GateSequence(slew, load)
        data_drive, gate_drive = sequence.drives(vdd)
        check_drive(time, waves[f"v({data})"], data_drive, vdd, f"{path}: {data}")
        check_drive(time, waves[f"v({enable})"], gate_drive, vdd, f"{path}: {enable}")
        row, column = divmod(number, len(grid.LOADS_PF))
        for rising, window in zip((True, False), sequence.windows):
            held = np.interp(window[0], time, waves[f"v({output})"])
            if abs(held - (0.0 if rising else vdd)) > grid.SETTLED_SHARE * vdd:
                raise MeasureError(f"{path}: Q is {held:.4g} V before GATE opens, not the value written")
            figures = benches.edge_figures(time, waves, enable, output, window, True, rising, load, vdd)
            kind = "rise" if rising else "fall"
            tables[f"cell_{kind}"][row, column] = figures[0]
            tables[f"{kind}_transition"][row, column] = figures[1]
            tables[f"{kind}_power"][row, column] = figures[2]
    return tables


# ---------------------------------------------------------------- constraint decks

@dataclass(frozen=True)
class Precision:
    """Error control and length of a constraint run.

    The transient's time step is set by the error control of the options; the
    largest step only bounds it across the quiet stretches after the edges.
    """
    name:        str
    options:     str
    max_step_ns: float       # bound on the time step
    observe_ns:  float       # run time after the last input edge has ended
    steady_ns:   float       # Q must sit in the settled band this long before the end


# Q's arrival and glitch decide a run, so the window after the last edge only
# shows that Q stays put. 1.5 ns gave every stated value that 3 ns gave at tt,
# ss and ff, and saved under 10% of a search's CPU, within the scatter of runs.
FULL  = Precision("full", deck.OPTIONS, 0.05, 1.5, 0.5)

# Trapezoidal integration at reltol 5e-4 and trtol 3 took 0.3 to 0.4 of the full
# deck's CPU on the extracted latch at tt and ss when it was chosen, and moved the
# pushout ratio at 2.5 ns transitions by under 0.2%; Gear at reltol 1e-3 and trtol
# 7 moved it by 3%, so that the full deck rejected many more brackets.
CHEAP = Precision("cheap", deck.OPTIONS.replace("method=gear", "method=trap").replace("reltol=1e-4", "reltol=5e-4")
                  .replace("trtol=1", "trtol=3"), 0.2, 1.0, 0.3)


# ---------------------------------------------------------------- constraint benches

@dataclass(frozen=True)
class Point:
    """One entry of a constraint table, for one direction of the new D value."""
    kind:      str          # setup, hold or pulse
    rising:    bool         # D moves to 1
    data_slew: float
    gate_slew: float
    entry:     tuple        # table entry that the point decides

    def bounds(self):
        """Lower value that must fail and upper value that must pass, in ns."""
        if self.kind == "pulse":
            return PULSE_FLOOR * deck.ramp_ns(self.gate_slew), deck.ramp_ns(self.gate_slew) + MARGIN_NS
        apart = (deck.ramp_ns(self.data_slew) + deck.ramp_ns(self.gate_slew)) / 2 + MARGIN_NS
        return -apart, apart

    @property
    def timed(self):
        """Setup and pulse width are judged by Q's arrival, hold by the held Q."""
        return self.kind != "hold"

    @property
    def reference(self):
        """Points of one reference run, which has no closing edge."""
        return self.kind, self.rising, self.data_slew if self.kind == "setup" else self.gate_slew

    def __str__(self):
        edge = "rising" if self.rising else "falling"
        return f"{self.kind} of D {edge} at {self.data_slew:g} ns, GATE at {self.gate_slew:g} ns"


@dataclass
class Bench:
    """Drives of one constraint run and what Q must show."""
    data:     list          # PWL corners
    gate:     list
    old:      bool          # Q before the run
    expected: bool          # Q of a run that passes
    ready:    float         # ns, Q still holds the old value here
    stop:     float         # ns, end of the run
    steady:   float         # ns, Q must be settled over this stretch before the stop
    moved:    float = None  # ns, midpoint of the edge that Q's arrival is timed from


def constraint_bench(point, value, vdd, precision=FULL):
    """Setup and hold: D moves value ns before or after GATE's closing midpoint.
    Pulse: GATE opens for value ns, midpoint to midpoint, on a D written while closed.
    """
    old, new = not point.rising, point.rising
    gate_ramp = deck.ramp_ns(point.gate_slew)
    if point.kind == "pulse":
        write = deck.ramp_ns(WRITE_SLEW_NS)
        opened = grid.START_NS + 2 * (write + GAP_NS) + gate_ramp / 2
        gate = [Edge(grid.START_NS, WRITE_SLEW_NS, False),
                Edge.centred(opened, point.gate_slew, True),
                Edge.centred(opened + value, point.gate_slew, False)]
        data = [Edge(grid.START_NS + write + GAP_NS, WRITE_SLEW_NS, new)]
        stop = opened + value + gate_ramp / 2 + precision.observe_ns
        return Bench(corners(old, data, vdd), corners(True, gate, vdd), old, new,
                     opened - gate_ramp / 2, stop, precision.steady_ns, opened)

    data_ramp = deck.ramp_ns(point.data_slew)
    offset = -value if point.kind == "setup" else value
    closed = grid.START_NS + max(gate_ramp / 2, data_ramp / 2 - offset)
    gate = [Edge.centred(closed, point.gate_slew, False)]
    data = [Edge.centred(closed + offset, point.data_slew, new)]
    stop = max(closed + gate_ramp / 2, closed + offset + data_ramp / 2) + precision.observe_ns
    if point.kind == "setup":
        return Bench(corners(old, data, vdd), corners(True, gate, vdd), old, new, grid.START_NS, stop,
                     precision.steady_ns, closed + offset)
    return Bench(corners(old, data, vdd), corners(True, gate, vdd), old, old, grid.START_NS, stop,
                 precision.steady_ns)


def reference_bench(point, vdd, precision=FULL):
    """Q's arrival with no closing edge. Setup: D moves while GATE stays open.
    Pulse: GATE opens on a D written while closed, and stays open."""
    old, new = not point.rising, point.rising
    if point.kind == "setup":
        data_ramp = deck.ramp_ns(point.data_slew)
        moved = grid.START_NS + data_ramp / 2
        stop = moved + data_ramp / 2 + precision.observe_ns
        data = corners(old, [Edge.centred(moved, point.data_slew, new)], vdd)
        gate = [(0.0, vdd), (stop + GAP_NS, vdd)]
        return Bench(data, gate, old, new, grid.START_NS, stop, precision.steady_ns, moved)

    write, gate_ramp = deck.ramp_ns(WRITE_SLEW_NS), deck.ramp_ns(point.gate_slew)
    opened = grid.START_NS + 2 * (write + GAP_NS) + gate_ramp / 2
    gate = [Edge(grid.START_NS, WRITE_SLEW_NS, False), Edge.centred(opened, point.gate_slew, True)]
    data = [Edge(grid.START_NS + write + GAP_NS, WRITE_SLEW_NS, new)]
    stop = opened + gate_ramp / 2 + precision.observe_ns
    return Bench(corners(old, data, vdd), corners(True, gate, vdd), old, new, opened - gate_ramp / 2, stop,
                 precision.steady_ns, opened)


def constraint_deck(cell, corner, netlist, runs, precision=FULL):
    """Many constraint runs in one ngspice process; run N writes point_N.txt."""
    data, enable, output = names(cell)
    lines = sources(cell, corner, netlist, "constraints", CONSTRAINT_LOAD_PF)
    lines[0] = deck.header(f"{cell.name} constraints, {precision.name} deck", corner, netlist, precision.options)
    probes = f"v({data}) v({enable}) v({output})"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}"]
    step = precision.max_step_ns
    for number, bench in enumerate(runs):
        lines.append(f"alter @v{data}[pwl] = [ {pwl(bench.data)} ]")
        lines.append(f"alter @v{enable}[pwl] = [ {pwl(bench.gate)} ]")
        lines.append(f"tran {step / 4:.4g}n {bench.stop:.9g}n 0 {step:.4g}n")
        lines.append(f"wrdata point_{number}.txt {probes}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Seen:
    """What Q did in one constraint run."""
    settled: bool           # in the settled band of the expected rail over the steady stretch
    arrival: float          # ns from the moved edge to Q's last midpoint crossing, or None
    glitch:  float          # greatest distance from the old rail, as a share of VDD


def observe(path, cell, bench, vdd):
    """Q's settling, arrival and glitch in a run; fails when the run is not as planned."""
    data, enable, output = names(cell)
    waves = read_waveforms(path, [f"v({data})", f"v({enable})", f"v({output})"])
    time, q = waves["time"] * 1e9, waves[f"v({output})"]
    check_drive(time, waves[f"v({data})"], bench.data, vdd, f"{path}: {data}")
    check_drive(time, waves[f"v({enable})"], bench.gate, vdd, f"{path}: {enable}")
    if time[-1] < bench.stop - 1e-6:
        raise MeasureError(f"{path} ends at {time[-1]:g} ns, before {bench.stop:g} ns")

    band = grid.SETTLED_SHARE * vdd
    old = deck.level(bench.old, vdd)
    before = np.interp(bench.ready, time, q)
    if abs(before - old) > band:
        raise MeasureError(f"{path}: Q is {before:.4g} V at {bench.ready:g} ns, not the value held")
    begin = bench.stop - bench.steady
    steady = np.concatenate(([np.interp(begin, time, q)], q[(time > begin) & (time <= bench.stop)]))
    settled = bool(np.all(np.abs(steady - deck.level(bench.expected, vdd)) <= band))

    after = (time >= bench.ready) & (time <= bench.stop)
    glitch = float(np.max(np.abs(q[after] - old))) / vdd
    arrival = None
    if bench.moved is not None:
        try:
            arrival = crossing(time, q, grid.DELAY_SHARE * vdd, bench.expected, bench.moved, bench.stop) - bench.moved
        except MeasureError:
            arrival = None
    return Seen(settled, arrival, glitch)


def judge(point, seen, reference=None):
    """Setup and pulse width pass when Q settles on the new value and arrives no more
    than the pushout later than in the reference run; hold passes when Q settles on
    the held value and no glitch exceeds the glitch share."""
    if not seen.settled:
        return False
    if point.timed:
        if reference is None:
            raise MeasureError(f"{point} has no reference arrival to be judged against")
        return bool(seen.arrival is not None and seen.arrival <= reference * (1 + PUSHOUT_SHARE))
    return bool(seen.glitch <= GLITCH_SHARE)


# ---------------------------------------------------------------- search

def published(value):
    """The value as the Liberty prints it, rounded up so that it still passes."""
    shown = float(liberty_writer.number(value))
    if shown >= value:
        return shown
    return float(liberty_writer.number(shown + 10 ** (math.floor(math.log10(abs(shown))) - 5)))


def short_of(value):
    """The value 30% short of a constraint, or SHORT_FLOOR_NS short near zero."""
    return value - max(SHORT_SHARE * abs(value), SHORT_FLOOR_NS)


def search(points, passes, steps=STEPS, cheap_steps=CHEAP_STEPS):
    """Least passing value of each table entry, checked 30% short of it.

    passes(label, [(point, value), ...], precision) runs the values on that deck
    and returns a verdict for each; every step and every check is one call. The
    first cheap_steps steps run on the cheap deck and the rest on the full deck.
    An end of a final bracket that only the cheap deck has judged is run on the
    full deck in the check, the upper end at the stated value. Where the full deck
    disagrees, the bracket moves by its width after the cheap steps, beyond the
    end that it rejected, and the full steps run again for that point. An entry
    decided by several points takes the greatest of their values, and 30% short
    of it at least one of them must fail.
    """
    if not 0 <= cheap_steps < steps:
        raise MeasureError(f"{cheap_steps} cheap steps of {steps}")
    # brackets count in cells of the last step, so both decks share one grid
    bounds = [point.bounds() for point in points]
    cells, span = 2 ** steps, 2 ** (steps - cheap_steps)
    lower, upper = [0] * len(points), [cells] * len(points)
    full_lower, full_upper = [False] * len(points), [False] * len(points)

    def value(index, cell):
        low, high = bounds[index]
        return low + cell * (high - low) / cells

    def bisect(label, chosen, precision):
        middle = {index: (lower[index] + upper[index]) // 2 for index in chosen}
        verdicts = passes(label, [(points[index], value(index, middle[index])) for index in chosen], precision)
        for index, passed in zip(chosen, verdicts):
            if passed:
                upper[index], full_upper[index] = middle[index], precision is FULL
            else:
                lower[index], full_lower[index] = middle[index], precision is FULL

    # cheap steps
    everything = list(range(len(points)))
    for step in range(cheap_steps):
        bisect(f"cheap_{step:02d}", everything, CHEAP)
    cheap = [value(index, upper[index]) for index in everything]

    # full steps and check, until the full deck has judged both ends of every bracket
    moved, chosen, checked, disturbed = [0] * len(points), everything, {}, {}
    for attempt in range(WIDENINGS + 1):
        for step in range(cheap_steps, steps):
            bisect(f"full_{attempt}_{step:02d}", chosen, FULL)

        stated = {}
        for index, point in enumerate(points):
            stated[point.entry] = max(stated.get(point.entry, -math.inf), value(index, upper[index]))
        stated = {entry: published(found) for entry, found in stated.items()}
        short = {entry: short_of(found) for entry, found in stated.items()}
        runs = [(index, "stated", stated[point.entry]) for index, point in enumerate(points) if not full_upper[index]]
        runs += [(index, "lower", value(index, lower[index])) for index in everything if not full_lower[index]]
        runs += [(index, "short", short[point.entry]) for index, point in enumerate(points)
                 if checked.get(point.entry) != stated[point.entry]]
        verdicts = passes(f"check_{attempt}", [(points[index], amount) for index, _, amount in runs], FULL)
        found = {(index, kind): passed for (index, kind, _), passed in zip(runs, verdicts)}

        chosen = []
        for index, point in enumerate(points):
            late, early = not found.get((index, "stated"), True), found.get((index, "lower"), False)
            if late and upper[index] == cells:
                raise MeasureError(f"{point} fails at its upper bound {bounds[index][1]:g} ns")
            if early and lower[index] == 0:
                raise MeasureError(f"{point} passes at its lower bound {bounds[index][0]:g} ns")
            if late:
                lower[index], upper[index] = upper[index], min(upper[index] + span, cells)
                full_lower[index], full_upper[index] = True, False
            elif early:
                lower[index], upper[index] = max(lower[index] - span, 0), lower[index]
                full_lower[index], full_upper[index] = False, True
            else:
                # a pass at another point's greater value does not vouch for this end
                full_lower[index] = True
                if (index, "stated") in found:
                    full_upper[index] = stated[point.entry] == published(value(index, upper[index]))
                continue
            moved[index] += 1
            chosen.append(index)

        # an entry whose points all stand is settled at this stated value
        for entry in stated:
            members = [index for index, point in enumerate(points) if point.entry == entry]
            if any(index in chosen for index in members) or checked.get(entry) == stated[entry]:
                continue
            checked[entry] = stated[entry]
            disturbed[entry] = any(not found[(index, "short")] for index in members)
        if not chosen:
            break
    else:
        raise MeasureError(f"the full deck still disagrees after {WIDENINGS} moves of the bracket of "
                           f"{', '.join(str(points[index]) for index in chosen)}")

    for point in points:
        if not disturbed[point.entry]:
            raise MeasureError(f"{point} still passes at {short[point.entry]:g} ns, 30% short of "
                               f"{stated[point.entry]:g} ns")

    record = [f"{'point':<58} {'lower':>10} {'upper':>10} {'cheap':>10} {'found':>10} {'stated':>10} "
              f"{'short':>10} {'moved':>5}"]
    for index, point in enumerate(points):
        low, high = bounds[index]
        record.append(f"{str(point):<58} {low:>10.5f} {high:>10.5f} {cheap[index]:>10.5f} "
                      f"{value(index, upper[index]):>10.5f} "
                      f"{stated[point.entry]:>10.5f} {short[point.entry]:>10.5f} {moved[index]:>5d}")
    return stated, record


@dataclass
class Search:
    """A constraint search that runs its own ngspice processes one after another."""
    folder:      Path
    cell:        object
    corner:      object
    netlist:     Path
    points:      list
    meta:        dict = field(default_factory=dict)
    cheap_steps: int = CHEAP_STEPS
    runs:        int = 0
    cpu:         float = 0.0
    costs:       list = field(default_factory=list)     # (process, runs, CPU seconds)
    references:  dict = field(default_factory=dict)     # deck name: {reference: arrival}

    def passes(self, label, pairs, precision, program):
        """Verdicts of the pairs; the first call on a deck also runs the reference
        benches, whose arrivals the pushout is taken from."""
        vdd = self.corner.vdd
        fresh = [] if precision.name in self.references else list(dict.fromkeys(
            point.reference for point in self.points if point.timed))
        example = {point.reference: point for point in self.points}
        planned = [reference_bench(example[key], vdd, precision) for key in fresh]
        planned += [constraint_bench(point, value, vdd, precision) for point, value in pairs]
        task = Task(self.folder / label, constraint_deck(self.cell, self.corner, self.netlist, planned, precision))
        self.runs += 1
        try:
            run(task, program)
        finally:
            self.cpu += task.cpu
            self.costs.append((label, len(planned), task.cpu))
        seen = [observe(task.folder / f"point_{number}.txt", self.cell, bench, vdd)
                for number, bench in enumerate(planned)]

        references = self.references.setdefault(precision.name, {})
        for key, found in zip(fresh, seen):
            if not found.settled or found.arrival is None:
                raise MeasureError(f"{example[key]}: Q does not settle on the new value with no closing edge "
                                   f"on the {precision.name} deck")
            references[key] = found.arrival
        return [judge(point, found, references.get(point.reference))
                for (point, _), found in zip(pairs, seen[len(fresh):])]

    def perform(self, program):
        stated, record = search(self.points, lambda label, pairs, precision: self.passes(label, pairs, precision, program),
                                cheap_steps=self.cheap_steps)
        record += ["", f"{'process':<12} {'runs':>5} {'CPU s':>8}"]
        record += [f"{label:<12} {runs:>5d} {cpu:>8.2f}" for label, runs, cpu in self.costs]
        Path(self.folder).mkdir(parents=True, exist_ok=True)
        (Path(self.folder) / "search.txt").write_text("\n".join(record) + "\n")
        return stated


def constraint_points(kind, rising):
    """Points of one table; an entry names its table, so that one search can hold several."""
    slews = grid.CONSTRAINT_SLEWS_NS
    if kind == "pulse":
        return [Point(kind, new, WRITE_SLEW_NS, slew, (kind, None, column))
                for column, slew in enumerate(slews) for new in (True, False)]
    return [Point(kind, rising, data_slew, gate_slew, (kind, rising, row, column))
            for row, data_slew in enumerate(slews) for column, gate_slew in enumerate(slews)]


# ---------------------------------------------------------------- capacitance and leakage

@dataclass
class Measured:
    edges:  list            # (start, stop) in ns of the rising and the falling edge
    drives: list            # PWL corners of the pin in each state


def capacitance_states(cell, pin):
    """(other inputs, stored bit) in which the pin's edges are measured; the stored
    bit is free wherever the latch is opaque before the first edge."""
    enable = cell.latch.enable
    states = []
    for state in cell.states():
        if state[pin]:
            continue
        others = {name: value for name, value in state.items() if name != pin}
        if pin != enable and state[enable]:
            states.append((others, 0))
        else:
            states += [(others, 0), (others, 1)]
    return states


def capacitance_deck(cell, pin, corner, netlist):
    """The pin's edges after the state is written through GATE; writes state_N.txt."""
    data, enable, output = names(cell)
    states = capacitance_states(cell, pin)
    write = deck.ramp_ns(WRITE_SLEW_NS)
    window = deck.window_ns(grid.CAPACITANCE_SLEW_NS, grid.CAPACITANCE_LOAD_PF)
    measured = grid.START_NS + 2 * (write + GAP_NS)
    edges = [(measured, measured + window), (measured + window, measured + 2 * window)]
    pulse = [Edge(measured, grid.CAPACITANCE_SLEW_NS, True), Edge(measured + window, grid.CAPACITANCE_SLEW_NS, False)]

    lines = sources(cell, corner, netlist, f"capacitance of {pin}", grid.CAPACITANCE_LOAD_PF)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save v({pin.lower()}) i(v{pin.lower()})"]
    measured_drives = []
    for number, (others, stored) in enumerate(states):
        state = {**others, pin: 0}
        gate = [] if state[cell.latch.enable] else [Edge(grid.START_NS, WRITE_SLEW_NS, False)]
        move = [] if state[cell.latch.data_in] == stored else [
            Edge(grid.START_NS + write + GAP_NS, WRITE_SLEW_NS, bool(state[cell.latch.data_in]))]
        drives = {data: corners(bool(stored), move + (pulse if pin == cell.latch.data_in else []), corner.vdd),
                  enable: corners(True, gate + (pulse if pin == cell.latch.enable else []), corner.vdd)}
        for node, points in drives.items():
            lines.append(f"alter @v{node}[pwl] = [ {pwl(points)} ]")
        measured_drives.append(drives[pin.lower()])
        step = window / 200
        lines.append(f"tran {step / 4:.4g}n {edges[1][1] + step:.6g}n 0 {step:.4g}n")
        lines.append(f"wrdata state_{number}.txt v({pin.lower()}) i(v{pin.lower()})")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states, Measured(edges, measured_drives)


def check_capacitance(folder, pin, measured, vdd):
    """Fails unless each state file shows the pin on its planned drive."""
    for number, drive in enumerate(measured.drives):
        path = Path(folder) / f"state_{number}.txt"
        waves = read_waveforms(path, [f"v({pin.lower()})", f"i(v{pin.lower()})"])
        check_drive(waves["time"] * 1e9, waves[f"v({pin.lower()})"], drive, vdd, f"{path}: {pin.lower()}")


def leakage_deck(cell, corner, netlist):
    """Every reachable state as its own copy of the cell, solved by one DC sweep.

    The sweep closes GATE on D at the stored value and then moves D to its level,
    so each opaque copy ends on the state that it stored through GATE, continued
    point by point rather than picked by the solver from the loop's two solutions.
    """
    data, enable = cell.latch.data_in, cell.latch.enable
    output = next(iter(cell.outputs))
    held = cell.held_states()
    lines = [deck.header(f"{cell.name} leakage", corner, netlist), "vsweep sweep 0 0"]
    printed, states = [], []
    for number, (inputs, stored) in enumerate(held):
        prefix = f"s{number}_"
        lines.append(deck.instance(cell, prefix))
        lines.append(f"v{prefix}vdd {prefix}vdd 0 {corner.vdd:g}")
        lines.append(f"v{prefix}vss {prefix}vss 0 0")
        closing = "1" if inputs[enable] else "1 - min(max(v(sweep), 0), 1)"
        start, end = deck.level(stored, corner.vdd), deck.level(inputs[data], corner.vdd)
        shapes = {enable: f"{corner.vdd:g} * ({closing})",
                  data: f"{start:g} + ({end - start:g}) * min(max(v(sweep) - 1, 0), 1)"}
        terms = [f"{corner.vdd:g} * i(v{prefix}vdd)[last]"]
        for name in cell.inputs:
            node = f"{prefix}{name.lower()}"
            lines.append(f"b{node} {node}_drive 0 v = {shapes[name]}")
            lines.append(f"v{node} {node} {node}_drive 0")
            terms.append(f"v({node})[last] * i(v{node})[last]")
        printed.append(f"let power_{number} = -({' + '.join(terms)})")
        printed.append(f"let q_{number} = v({prefix}{output.lower()})[last]")
        states.append({**inputs, output: cell.value(output, inputs, stored)})
    lines += [".control", "set numdgt=10", "dc vsweep 0 2 0.02", "let last = length(v(sweep)) - 1"]
    lines += printed
    lines += [f"print power_{number} q_{number}" for number in range(len(held))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states


def leakage(log, states, cell, vdd):
    """(state with Q, pW) of each copy; fails when a copy does not hold its Q."""
    output = next(iter(cell.outputs))
    values = read_printed(log, [f"{kind}_{number}" for number in range(len(states)) for kind in ("power", "q")])
    found = []
    for number, state in enumerate(states):
        held = values[f"q_{number}"]
        if abs(held - deck.level(state[output], vdd)) > grid.SETTLED_SHARE * vdd:
            raise MeasureError(f"leakage state {number} holds {output} at {held:.4g} V, not {state[output]}")
        found.append((state, values[f"power_{number}"] * 1e12))
    return found


# ---------------------------------------------------------------- planning and results

TABLES = [("setup", True), ("setup", False), ("hold", True), ("hold", False), ("pulse", None)]


def plan(cell, corner, netlist, work, cheap_steps=CHEAP_STEPS):
    """Every ngspice task of the latch at the corner.

    All constraint tables share one search, so that each of its steps is one
    ngspice process and the models load once a step.
    """
    folder = Path(work) / corner.name / cell.name
    tasks = benches.plan_arcs(cell, corner, netlist, folder)
    tasks.append(Task(folder / "arc_gate", gate_deck(cell, corner, netlist, benches.grid_points()),
                      meta={"kind": "gate"}))
    for pin in cell.inputs:
        text, states, pulse = capacitance_deck(cell, pin, corner, netlist)
        tasks.append(Task(folder / f"capacitance_{pin}", text,
                          meta={"kind": "capacitance", "pin": pin, "states": states, "pulse": pulse}))
    text, states = leakage_deck(cell, corner, netlist)
    tasks.append(Task(folder / "leakage", text, meta={"kind": "leakage", "states": states}))
    points = [point for kind, rising in TABLES for point in constraint_points(kind, rising)]
    tasks.append(Search(folder / "constraints", cell, corner, netlist, points, meta={"kind": "search"},
                        cheap_steps=cheap_steps))
    return tasks


def table_of(stated, kind, rising):
    size = len(grid.CONSTRAINT_SLEWS_NS)
    if kind == "pulse":
        return np.array([stated[(kind, None, column)] for column in range(size)])
    return np.array([[stated[(kind, rising, row, column)] for column in range(size)] for row in range(size)])


def collect(cell, corner, area, tasks, logs):
    result = benches.Result(cell, corner, area)
    found = {}
    enable, data = cell.latch.enable, cell.latch.data_in
    output = next(iter(cell.outputs))
    result.timings = benches.arc_timings(tasks, corner.vdd)
    for task, log in zip(tasks, logs):
        kind = task.meta["kind"]
        if kind == "gate":
            gate = gate_tables(task.folder, cell, corner.vdd)
        elif kind == "capacitance":
            check_capacitance(task.folder, task.meta["pin"], task.meta["pulse"], corner.vdd)
            result.capacitance[task.meta["pin"]] = benches.pin_capacitance(
                task.folder, task.meta["pin"], task.meta["states"], task.meta["pulse"], corner.vdd)
        elif kind == "leakage":
            result.leakage = leakage(log, task.meta["states"], cell, corner.vdd)
        elif kind == "search":
            found = {(table, rising): table_of(log, table, rising) for table, rising in TABLES}

    result.timings.append(benches.Timing(enable, output, "non_unate", gate, "rising_edge"))
    for kind in ("hold", "setup"):
        result.constraints.append(benches.Constraint(
            data, enable, f"{kind}_falling",
            {"rise_constraint": found[(kind, True)], "fall_constraint": found[(kind, False)]}))
    result.constraints.append(benches.Constraint(enable, enable, "min_pulse_width",
                                                 {"rise_constraint": found[("pulse", None)]}))
    benches.limit_outputs(result)
    return result
