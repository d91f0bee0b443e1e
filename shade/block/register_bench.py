# ----------------------------------------------------------------------------
# register_bench.py : register and latch timing, transistors against OpenSTA
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shade import logic
from shade.block import register
from shade.block.critical_path import PathError
from shade.block.register import RegisterError
from shade.characterise import conditions, deck, grid
from shade.characterise.deck import Corner, DeckError
from shade.characterise.latch import Edge, check_drive, corners, pwl
from shade.characterise.measure import MeasureError, read_waveforms
from shade.characterise.run import RunError, Task, run_all
from shade.logic import LogicError
from shade.study.bench import signoff_corner
from shade.study.runner import StudyError

LATCH  = "shade33_dlat_1"
BUFFER = "shade33_buf_1"
INVERT = "shade33_inv_1"

NETLIST_CELLS = (LATCH, BUFFER, INVERT)

# ---------------------------------------------------------------- bench constants
SLEW_NS     = 0.1       # every source edge, 20% to 80%
LOAD_PF     = 0.01      # on Q
EDGE_NS     = 5.0       # source midpoint of the clock edge under test
PRIMED_NS   = 4.0       # Q holds the old value here, before any D edge
REACH_NS    = 0.9       # D moves at most this far from EDGE_NS, so after PRIMED_NS
OBSERVE_NS  = 3.0       # run time after the clock edge under test
STEADY_NS   = 0.5       # Q must sit on one rail over this stretch before the end
SPAN_NS     = 0.256     # each search runs this far either side of OpenSTA's value
STEPS       = 10
MAX_STEP_NS = 0.02

# The register is primed with a clock pulse that stores the old D, and the
# clock under test rises at EDGE_NS. The latch is open from the start and
# closes at EDGE_NS.
PRIMING_NS = (1.0, 3.0)

# ---------------------------------------------------------------- OpenSTA constants
PERIOD_NS        = 10.0
REGISTER_MAX_NS  = 9.0      # setup data arrives in the master's open phase
LATCH_MAX_NS     = 4.0      # and in the latch's, which closes at half the period


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Circuit:
    name:         str
    register:     bool      # the register of cells_register.v, else the latch alone
    clock_buffer: bool      # a buf_1 drives the clock pin from the source
    data_buffer:  bool      # a buf_1 drives D from the source

    @property
    def closing_ns(self):
        """Where OpenSTA's capturing latch closes, for the setup's borrow."""
        return PERIOD_NS if self.register else PERIOD_NS / 2

    @property
    def arrival_ns(self):
        return REGISTER_MAX_NS if self.register else LATCH_MAX_NS

    @property
    def endpoint(self):
        return "master/D" if self.register else "latch/D"


CIRCUITS = [
    Circuit("register_buffered",       True,  True,  True),
    Circuit("register_clock_buffered", True,  True,  False),
    Circuit("register",                True,  False, False),
    Circuit("latch_buffered",          False, False, True),
    Circuit("latch",                   False, False, False),
]


@dataclass(frozen=True)
class Case:
    circuit: Circuit
    kind:    str        # setup or hold
    rising:  bool       # D moves to 1

    @property
    def expected(self):
        """Q at the end of a run that passes: the new D for setup, the old for hold."""
        return self.rising if self.kind == "setup" else not self.rising

    def __str__(self):
        return f"{self.circuit.name} {self.kind} D {'rising' if self.rising else 'falling'}"


CASES = [Case(circuit, kind, rising) for circuit in CIRCUITS for kind in ("setup", "hold")
         for rising in (True, False)]


# ---------------------------------------------------------------- drives

def drives(case, value, vdd):
    """PWL corners of the clock and data sources of one case.

    Setup moves D value ns before the clock edge under test, hold value ns
    after it, midpoint to midpoint at the sources.
    """
    if abs(value) > REACH_NS:
        raise BenchError(f"{case}: {value:g} ns is beyond the bench's reach of {REACH_NS:g} ns")
    if case.circuit.register:
        clock = corners(False, [Edge.centred(PRIMING_NS[0], SLEW_NS, True),
                                Edge.centred(PRIMING_NS[1], SLEW_NS, False),
                                Edge.centred(EDGE_NS, SLEW_NS, True)], vdd)
    else:
        clock = corners(True, [Edge.centred(EDGE_NS, SLEW_NS, False)], vdd)
    moved = EDGE_NS - value if case.kind == "setup" else EDGE_NS + value
    data = corners(not case.rising, [Edge.centred(moved, SLEW_NS, case.rising)], vdd)
    return clock, data


# ---------------------------------------------------------------- deck

def circuit_lines(case, cells):
    """The case's circuit with its clock and data sources and its load."""
    circuit = case.circuit

    def instance(name, cell, pins):
        nodes = {"VDD": "vdd", "VSS": "vss", **pins}
        return f"x{name} {' '.join(nodes[port] for port in cells[cell].ports)} {cell}"

    lines = ["vclock_source clock_source 0 pwl(0 0 1n 0)", "vdata_source data_source 0 pwl(0 0 1n 0)"]
    clock = "clock" if circuit.clock_buffer else "clock_source"
    data = "data" if circuit.data_buffer else "data_source"
    if circuit.clock_buffer:
        lines.append(instance("clock_buffer", BUFFER, {"A": "clock_source", "X": clock}))
    if circuit.data_buffer:
        lines.append(instance("data_buffer", BUFFER, {"A": "data_source", "X": data}))
    if circuit.register:
        lines += [instance("clock_invert", INVERT, {"A": clock, "Y": "clock_low"}),
                  instance("master", LATCH, {"D": data, "GATE": "clock_low", "Q": "master_q"}),
                  instance("slave", LATCH, {"D": "master_q", "GATE": clock, "Q": "q"})]
    else:
        lines.append(instance("latch", LATCH, {"D": data, "GATE": clock, "Q": "q"}))
    lines.append(f"cload q 0 {LOAD_PF * 1e3:g}f")
    return lines


PROBES = ["v(clock_source)", "v(data_source)", "v(q)"]


def bench_deck(corner, netlists, cells, case, values):
    """One case at several values in one ngspice process; run N writes run_N.txt."""
    lines = [deck.header(str(case), corner, netlists[LATCH])]
    lines += [f".include {Path(netlists[name]).resolve()}" for name in NETLIST_CELLS if name != LATCH]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += circuit_lines(case, cells)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(PROBES)}"]
    for number, value in enumerate(values):
        clock, data = drives(case, value, corner.vdd)
        lines.append(f"alter @vclock_source[pwl] = [ {pwl(clock)} ]")
        lines.append(f"alter @vdata_source[pwl] = [ {pwl(data)} ]")
        lines.append(f"tran {MAX_STEP_NS / 4:.4g}n {EDGE_NS + OBSERVE_NS:.6g}n 0 {MAX_STEP_NS:.4g}n")
        lines.append(f"wrdata run_{number}.txt {' '.join(PROBES)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def verdict(path, case, value, vdd):
    """Whether Q ends on the case's expected value; fails when a drive strays or
    Q did not hold the old value before D moved."""
    waves = read_waveforms(path, PROBES)
    time, q = waves["time"] * 1e9, waves["v(q)"]
    stop = EDGE_NS + OBSERVE_NS
    if time[-1] < stop - 1e-6:
        raise MeasureError(f"{path} ends at {time[-1]:g} ns, before {stop:g} ns")
    clock, data = drives(case, value, vdd)
    check_drive(time, waves["v(clock_source)"], clock, vdd, f"{path}: {case} clock")
    check_drive(time, waves["v(data_source)"], data, vdd, f"{path}: {case} data")
    band = grid.SETTLED_SHARE * vdd
    primed = np.interp(PRIMED_NS, time, q)
    if abs(primed - deck.level(not case.rising, vdd)) > band:
        raise MeasureError(f"{path}: {case} holds Q at {primed:.4g} V before D moves, not the old value")
    steady = np.concatenate(([np.interp(stop - STEADY_NS, time, q)], q[time > stop - STEADY_NS]))
    return bool(np.all(np.abs(steady - deck.level(case.expected, vdd)) <= band))


# ---------------------------------------------------------------- search

@dataclass
class Found:
    case:     Case
    lower:    float         # ns, fails
    upper:    float         # ns, passes: the least value the transistors need
    accepted: float         # ns, the least value that OpenSTA accepts
    works:    bool          # the transistors pass at the accepted value

    @property
    def spare_ps(self):
        """How far OpenSTA's value lies beyond the transistors' need; negative where it is optimistic."""
        return (self.accepted - self.upper) * 1e3


def search(accepted, passes, steps=STEPS, span=SPAN_NS):
    """The transistors' least passing value of every case by bisection, and their
    verdict at OpenSTA's value.

    Each bracket is centred on OpenSTA's value, so that the first step is the
    verdict there. passes(label, runs) takes a list of runs, each a value for
    every case, and returns a verdict for every case of every run.
    """
    if len(accepted) != len(CASES):
        raise BenchError(f"{len(accepted)} OpenSTA values for {len(CASES)} cases")
    lower = [value - span for value in accepted]
    upper = [value + span for value in accepted]
    ends = passes("bounds", [lower, upper])
    for case, low, high, value in zip(CASES, ends[0], ends[1], accepted):
        if low:
            raise BenchError(f"{case} passes {span:g} ns below OpenSTA's {value:g} ns")
        if not high:
            raise BenchError(f"{case} fails {span:g} ns above OpenSTA's {value:g} ns")

    works = None
    for step in range(steps):
        middle = [(low + high) / 2 for low, high in zip(lower, upper)]
        found = passes(f"step_{step:02d}", [middle])[0]
        if works is None:
            works = found
        for index, passed in enumerate(found):
            if passed:
                upper[index] = middle[index]
            else:
                lower[index] = middle[index]
    return [Found(case, low, high, value, bool(passed))
            for case, low, high, value, passed in zip(CASES, lower, upper, accepted, works)]


@dataclass
class Transistors:
    """The bench's ngspice runs at one corner: each search step runs every case
    in its own process, in a pool of jobs workers."""
    corner:   Corner
    netlists: dict
    folder:   Path
    jobs:     int = 1
    cpu:      float = 0.0

    def passes(self, label, runs):
        cells = {name: logic.load(name) for name in self.netlists}
        tasks = [Task(self.folder / label / f"case_{index:02d}",
                      bench_deck(self.corner, self.netlists, cells, case, [values[index] for values in runs]))
                 for index, case in enumerate(CASES)]
        try:
            run_all(tasks, self.jobs)
        finally:
            self.cpu += sum(task.cpu for task in tasks)
        found = [[verdict(task.folder / f"run_{number}.txt", case, values[index], self.corner.vdd)
                  for index, (case, task) in enumerate(zip(CASES, tasks))]
                 for number, values in enumerate(runs)]
        return found


# ---------------------------------------------------------------- OpenSTA

def verilog(circuit):
    """The circuit as a gate netlist with ports C, D and Q."""
    wires, lines = ["clock", "data"], []
    clock = "clock" if circuit.clock_buffer else "C"
    data = "data" if circuit.data_buffer else "D"
    if circuit.clock_buffer:
        lines.append(f"  {BUFFER} clock_buffer (.A(C), .X(clock));")
    if circuit.data_buffer:
        lines.append(f"  {BUFFER} data_buffer (.A(D), .X(data));")
    if circuit.register:
        wires += ["clock_low", "master_q"]
        lines += [f"  {INVERT} clock_invert (.A({clock}), .Y(clock_low));",
                  f"  {LATCH} master (.D({data}), .GATE(clock_low), .Q(master_q));",
                  f"  {LATCH} slave (.D(master_q), .GATE({clock}), .Q(Q));"]
    else:
        lines.append(f"  {LATCH} latch (.D({data}), .GATE({clock}), .Q(Q));")
    return "\n".join([f"module {circuit.name} (input C, input D, output Q);",
                      f"  wire {', '.join(wires)};", *lines, "endmodule", ""])


def sta_script(circuit, liberty, netlist, kind, reports):
    """Setup reports data that arrives late in the open phase; hold reports data
    launched at the clock edge under test, C rising for the register and the
    closing edge for the latch."""
    if kind == "setup":
        delay = f"set_input_delay -max {circuit.arrival_ns} -clock clock [get_ports D]"
    else:
        edge = "" if circuit.register else " -clock_fall"
        delay = f"set_input_delay -min 0 -clock clock{edge} [get_ports D]"
    path = "max" if kind == "setup" else "min"
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {circuit.name}",
        f"create_clock -name clock -period {PERIOD_NS} [get_ports C]",
        "set_propagated_clock [get_clocks clock]",
        f"set_input_transition {SLEW_NS} [get_ports {{C D}}]",
        delay,
        f"set_load {LOAD_PF} [get_ports Q]",
        *[f"report_checks -path_delay {path} -{edge}_to [get_pins {circuit.endpoint}] -format full -digits 4 "
          f"> {reports[edge]}" for edge in ("rise", "fall")],
        "",
    ])


def sta_values(liberty, folder):
    """OpenSTA's least setup and hold at the sources, in the order of CASES."""
    if shutil.which("sta") is None:
        raise BenchError("sta is not on PATH")
    if not Path(liberty).is_file():
        raise BenchError(f"no Liberty file {liberty}")
    values = {}
    for circuit in CIRCUITS:
        work = Path(folder) / circuit.name
        work.mkdir(parents=True, exist_ok=True)
        netlist = work / "netlist.v"
        netlist.write_text(verilog(circuit))
        for kind in ("setup", "hold"):
            reports = {edge: (work / f"{kind}_{edge}.rpt").resolve() for edge in ("rise", "fall")}
            for report in reports.values():
                report.unlink(missing_ok=True)
            script = work / f"{kind}.tcl"
            script.write_text(sta_script(circuit, Path(liberty).resolve(), netlist.resolve(), kind, reports))
            ran = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                 capture_output=True, text=True)
            (work / f"{kind}.out").write_text(ran.stdout + ran.stderr)
            if ran.returncode != 0 or "Error" in ran.stdout + ran.stderr:
                raise BenchError(f"sta failed on {circuit.name} {kind}, see {work / f'{kind}.out'}")
            for edge, report in reports.items():
                if not report.is_file():
                    raise BenchError(f"sta wrote no {report}")
                text = report.read_text()
                values[circuit, kind, edge == "rise"] = (
                    register.setup_of(text, circuit.closing_ns, circuit.arrival_ns) if kind == "setup"
                    else register.hold_of(text))
    return [values[case.circuit, case.kind, case.rising] for case in CASES]


# ---------------------------------------------------------------- report

def table(found):
    lines = [f"{'case':<42} {'need':>9} {'OpenSTA':>9} {'spare ps':>9}  at OpenSTA's value   (ns at the sources)"]
    for item in found:
        lines.append(f"{str(item.case):<42} {item.upper:>9.4f} {item.accepted:>9.4f} {item.spare_ps:>9.1f}  "
                     f"{'works' if item.works else 'FAILS'}")
    return lines


def figures(found):
    return [f"cases = {len(found)}",
            f"optimistic_cases = {sum(not item.works for item in found)}",
            f"least_spare_ps = {min(item.spare_ps for item in found):.1f}"]


# ---------------------------------------------------------------- command

def main(argv=None, environment=os.environ):
    parser = argparse.ArgumentParser(prog="python -m shade.block.register_bench")
    parser.add_argument("--corner", help="a corner of the specification; without it, signoff's run")
    parser.add_argument("--netlists", default="build/extracted", type=Path)
    parser.add_argument("--config", default=conditions.CONFIG)
    parser.add_argument("--work", default="build/register_bench", type=Path)
    parser.add_argument("--jobs", default=1, type=int)
    parser.add_argument("--liberty", type=Path, help="a Liberty file in place of the one the configuration names")
    args = parser.parse_args(argv)

    try:
        libraries = conditions.liberty_files(args.config)
        if args.corner:
            chosen = [corner for corner in conditions.corners(args.config) if corner.name == args.corner]
            if not chosen:
                raise BenchError(f"no corner {args.corner} in {args.config}")
            corner, folder = chosen[0], args.work / args.corner
            latch = args.netlists / f"{LATCH}.spice"
        else:
            corner, latch, folder = signoff_corner(environment)
        if corner.name not in libraries:
            raise BenchError(f"{args.config} names no Liberty file for {corner.name}")
        netlists = {LATCH: latch, BUFFER: args.netlists / f"{BUFFER}.spice",
                    INVERT: args.netlists / f"{INVERT}.spice"}
        for path in netlists.values():
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        accepted = sta_values(args.liberty or libraries[corner.name], folder / "sta")
        transistors = Transistors(corner, netlists, folder / "ngspice", args.jobs)
        found = search(accepted, transistors.passes)
    except (BenchError, RegisterError, StudyError, PathError, MeasureError, RunError, DeckError, LogicError,
            conditions.ConditionsError, OSError) as error:
        print(f"register_bench: {error}", file=sys.stderr)
        return 1

    lines = table(found) + [f"corner {corner.name}, {transistors.cpu / 60:.2f} ngspice CPU minutes"] + figures(found)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "register_bench.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
