# ----------------------------------------------------------------------------
# critical_path.py : a block's timed path simulated again in ngspice
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from shade import liberty_reader
from shade import logic
from shade.characterise import conditions, deck, grid, measure, run
from shade.characterise.deck import DeckError
from shade.characterise.measure import MeasureError
from shade.characterise.run import RunError, Task
from shade.liberty_reader import LibertyError
from shade.logic import LogicError

NUMBER  = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT   = re.compile(rf"^\s*(?:(?P<cap>{NUMBER})\s+)?(?P<slew>{NUMBER})\s+(?P<delay>{NUMBER})\s+"
                     rf"(?P<time>{NUMBER})\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
SKIPPED = re.compile(rf"^\s*(?:{NUMBER}\s+)*(?:[\^v]\s+)?(?:clock \S+ \((?:rise|fall) edge\)|clock network delay"
                     rf" \((?:ideal|propagated)\)|input external delay|\S+ \(net\))\s*$")
ARRIVAL = re.compile(r"data arrival time\s*$")
HEADING = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
ENDS    = re.compile(r"^(?P<side>Startpoint|Endpoint): (?P<name>\S+) \((?P<kind>[^)]*)\)\s*$")
SLACK   = re.compile(rf"^\s*(?P<slack>{NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")

SETTLE_NS = 2.0
STEPS     = 4000

# Agreement asked of the report with the simulation, as a share of the
# report's delay of each stage and of the whole path
STAGE_SHARE = 0.10
PATH_SHARE  = 0.05


class PathError(Exception):
    pass


@dataclass
class Timed:
    start:      str
    start_kind: str
    end:        str
    end_kind:   str
    slack_ns:   float
    text:       str

    def between_ports(self):
        return self.start_kind.startswith("input port") and self.end_kind.startswith("output port")

    def __str__(self):
        return f"{self.start} ({self.start_kind}) to {self.end} ({self.end_kind}), slack {self.slack_ns:.4f} ns"


@dataclass
class Point:
    pin:     str
    cell:    str
    rising:  bool
    slew_ns: float
    time_ns: float
    load_pf: float = None


@dataclass
class Stage:
    instance: str
    cell:     str
    pin:      str
    output:   str
    enter:    Point
    leave:    Point


# ---------------------------------------------------------------- report

def read_paths(text):
    """Every path of an OpenSTA report by its two ends and its slack, in the report's order."""
    chunks = re.split(r"(?m)^(?=Startpoint: )", text)
    for line in chunks[0].splitlines():
        if line.strip() and not line.startswith("#"):
            raise PathError(f"cannot read the report line '{line.strip()}' before the first path")
    found = []
    for chunk in chunks[1:]:
        lines = chunk.splitlines()

        # OpenSTA wraps a long end onto an indented second line
        header = []
        for line in lines:
            if line.startswith("Path Group:") or not line.strip():
                break
            if line[0].isspace() and header:
                header[-1] += " " + line.strip()
            else:
                header.append(line)
        ends = [ENDS.match(line) for line in header]
        if len(ends) != 2 or not all(ends) or [end.group("side") for end in ends] != ["Startpoint", "Endpoint"]:
            raise PathError(f"cannot read the path ends '{' '.join(header)}'")
        slacks = [match for match in map(SLACK.match, lines) if match]
        start, end = ends
        if len(slacks) != 1:
            raise PathError(f"the path from {start.group('name')} to {end.group('name')} has {len(slacks)} slack lines")
        found.append(Timed(start.group("name"), start.group("kind"), end.group("name"), end.group("kind"),
                           float(slacks[0].group("slack")), chunk))
    if not found:
        raise PathError("the report holds no path")
    return found


def choose(timed):
    """The worst path from an input port to an output port, and the worse paths passed over."""
    ordered = sorted(timed, key=lambda path: path.slack_ns)
    for number, path in enumerate(ordered):
        if path.between_ports():
            return path, ordered[:number]
    raise PathError("the report holds no path from an input port to an output port")


def read_report(text):
    """Points of the first path of an OpenSTA full report with the Cap field."""
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines) if HEADING.match(line)), None)
    if start is None:
        raise PathError("the report has no Cap, Slew, Delay, Time heading")
    points = []
    for line in lines[start + 1:]:
        if ARRIVAL.search(line):
            break
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        match = POINT.match(line)
        if match:
            cap = match.group("cap")
            points.append(Point(match.group("pin"), match.group("cell"), match.group("edge") == "^",
                                float(match.group("slew")), float(match.group("time")),
                                float(cap) if cap is not None else None))
        elif not SKIPPED.match(line):
            raise PathError(f"cannot read the report line '{line.strip()}'")
    else:
        raise PathError("the report has no data arrival time")
    if len(points) < 3 or points[0].cell != "in" or points[-1].cell != "out":
        raise PathError("the path does not run from an input port to an output port")
    return points


def stages(points):
    """Cell stages of a port to port path, each an input point and an output point."""
    inner = points[1:-1]
    if len(inner) % 2:
        raise PathError("the path's cell pins do not pair into stages")
    found = []
    for enter, leave in zip(inner[0::2], inner[1::2]):
        instance, _, pin = enter.pin.rpartition("/")
        other, _, output = leave.pin.rpartition("/")
        if not instance or instance != other or enter.cell != leave.cell:
            raise PathError(f"{enter.pin} and {leave.pin} are not one cell's input and output")
        if leave.load_pf is None:
            raise PathError(f"{leave.pin} has no load capacitance in the report")
        found.append(Stage(instance, enter.cell, pin, output, enter, leave))
    for before, after in zip(found, found[1:]):
        if before.leave.rising != after.enter.rising:
            raise PathError(f"{before.leave.pin} and {after.enter.pin} change in opposite senses")
    return found


# ---------------------------------------------------------------- bench

def pin_capacitance(library, cell, pin):
    value = library.subgroup("cell", cell).subgroup("pin", pin).value("capacitance")
    if value is None:
        raise PathError(f"{cell} pin {pin} has no capacitance in the Liberty")
    return float(value)


def bench(path, corner, netlists, library, functions=logic.FUNCTIONS):
    """An ngspice deck of the path's cells in a chain, its node names and its stop time in ns."""
    cells = {}
    for stage in path:
        if stage.cell not in cells:
            cells[stage.cell] = logic.load(stage.cell, functions)
    includes = sorted({str(Path(netlists) / f"{name}.spice") for name in cells})
    lines = [deck.header("critical path", corner, includes[0])]
    lines += [f".include {Path(name).resolve()}" for name in includes[1:]]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]

    nodes = [f"n{number}" for number in range(len(path) + 1)]
    for number, stage in enumerate(path):
        cell = cells[stage.cell]
        arc = next((arc for arc in cell.arcs() if arc.pin == stage.pin and arc.output == stage.output), None)
        if arc is None:
            raise PathError(f"{stage.cell} has no arc from {stage.pin} to {stage.output}")
        inverting = arc.sense == "negative_unate"
        if stage.leave.rising != (stage.enter.rising != inverting):
            raise PathError(f"{stage.instance}: the report's edges contradict the {arc.sense} arc")
        connections = {stage.pin: nodes[number], stage.output: nodes[number + 1],
                       "VDD": "vdd", "VSS": "vss"}
        for name, value in arc.sides[0].items():
            connections[name] = "vdd" if value else "vss"
        unknown = [port for port in cell.ports if port not in connections]
        if unknown:
            raise PathError(f"{stage.instance}: pins {unknown} are left open")
        lines.append(f"x{number} {' '.join(connections[port] for port in cell.ports)} {cell.name}")

        # The next stage's own gate is in the chain, so its Liberty pin
        # capacitance comes off the reported load.
        load = stage.leave.load_pf
        if number + 1 < len(path):
            after = path[number + 1]
            load -= pin_capacitance(library, after.cell, after.pin)
        if load < 0:
            raise PathError(f"{stage.leave.pin}: load {stage.leave.load_pf} pF is below the next pin's")
        lines.append(f"c{number} {nodes[number + 1]} 0 {load * 1e3:.6g}f")

    first = path[0].enter
    ramp = deck.ramp_ns(first.slew_ns)
    begin, end = (0.0, corner.vdd) if first.rising else (corner.vdd, 0.0)
    stop = grid.START_NS + ramp + (path[-1].leave.time_ns - first.time_ns) * 2 + SETTLE_NS
    lines.append(f"vin {nodes[0]} 0 pwl(0 {begin:g} {grid.START_NS:g}n {begin:g} "
                 f"{grid.START_NS + ramp:.6g}n {end:g})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(f'v({node})' for node in nodes)}",
              f"tran {stop / STEPS:.4g}n {stop:.6g}n",
              f"wrdata path.txt {' '.join(f'v({node})' for node in nodes)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), nodes, stop


def simulate(path, corner, netlists, library, folder, functions=logic.FUNCTIONS):
    """Arrival of each stage's output after the path's first input, in ns."""
    text, nodes, stop = bench(path, corner, netlists, library, functions)
    task = Task(Path(folder), text)
    run.run(task, run.ngspice())
    names = [f"v({node})" for node in nodes]
    data = measure.read_waveforms(task.folder / "path.txt", names)
    time = data["time"] * 1e9
    middle = grid.DELAY_SHARE * corner.vdd
    start = measure.crossing(time, data[names[0]], middle, path[0].enter.rising, 0, stop)
    arrivals = []
    for stage, name in zip(path, names[1:]):
        measure.settled(time, data[name], corner.vdd if stage.leave.rising else 0.0, corner.vdd, stop)
        arrivals.append(measure.crossing(time, data[name], middle, stage.leave.rising, start, stop) - start)
    return arrivals


def reported(path):
    """Arrival of each stage's output after the path's first input, from the report."""
    return [stage.leave.time_ns - path[0].enter.time_ns for stage in path]


def increments(arrivals):
    return [after - before for before, after in zip([0.0] + arrivals[:-1], arrivals)]


def compare(path, report, simulated):
    """Stages and path whose reported delay is off the simulated one by more than allowed."""
    if len(report) != len(path) or len(simulated) != len(path):
        raise PathError("the report and the simulation differ in stage count")
    misses = []
    for stage, told, seen in zip(path, increments(report), increments(simulated)):
        if told <= 0 or abs(seen / told - 1) > STAGE_SHARE:
            misses.append(f"{stage.instance}: {told:.4f} ns reported, {seen:.4f} ns simulated")
    if abs(simulated[-1] / report[-1] - 1) > PATH_SHARE:
        misses.append(f"path: {report[-1]:.4f} ns reported, {simulated[-1]:.4f} ns simulated")
    return misses


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shade.block.critical_path")
    parser.add_argument("report", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--liberty", required=True, type=Path)
    parser.add_argument("--netlists", default="build/extracted", type=Path)
    parser.add_argument("--work", default="build/critical_path", type=Path)
    args = parser.parse_args(argv)

    try:
        corner = next((c for c in conditions.corners() if c.name == args.corner), None)
        if corner is None:
            raise PathError(f"no corner {args.corner}")
        chosen, passed = choose(read_paths(args.report.read_text()))
        path = stages(read_report(chosen.text))
        library = liberty_reader.read(args.liberty)
        simulated = simulate(path, corner, args.netlists, library, args.work)
    except (OSError, PathError, LibertyError, LogicError, DeckError, RunError, MeasureError,
            conditions.ConditionsError) as error:
        print(f"critical_path: {error}", file=sys.stderr)
        return 1

    for timed in passed:
        print(f"passed over: {timed}")
    print(f"simulated:   {chosen}")
    report = reported(path)
    print(f"{'stage':<12} {'cell':<18} {'edge':<5} {'report (ns)':>12} {'ngspice (ns)':>13} {'share':>8}")
    for stage, told, seen in zip(path, increments(report), increments(simulated)):
        edge = "rise" if stage.leave.rising else "fall"
        print(f"{stage.instance:<12} {stage.cell:<18} {edge:<5} {told:>12.4f} {seen:>13.4f} {seen / told - 1:>+8.1%}")
    print(f"{'path':<12} {'':<18} {'':<5} {report[-1]:>12.4f} {simulated[-1]:>13.4f} {simulated[-1] / report[-1] - 1:>+8.1%}")

    try:
        misses = compare(path, report, simulated)
    except PathError as error:
        print(f"critical_path: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"critical_path: {line}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
