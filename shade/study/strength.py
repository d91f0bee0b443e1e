# ----------------------------------------------------------------------------
# strength.py : strike charge from the plain latch's stores
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from shade.characterise.run import Progress, run_all
from shade.study import runner, strike
from shade.study.vulnerability import STORED
from shade.study.defects import inject, retarget, with_resistors

CUT_OHMS        = 1e15     # against 1e-15 S of gmin, so the cut carries no more than a junction
SCALE_TOLERANCE = 0.10
HIGH_FC         = 200.0
STEPS           = 12


# ---------------------------------------------------------------- polarity

def upsetting(voltage, vdd):
    """The polarity that pushes a held node toward the other rail."""
    if not math.isfinite(voltage) or not 0 < vdd:
        raise runner.StudyError(f"cannot tell the upsetting polarity of a node at {voltage} V")
    return "negative" if voltage > vdd / 2 else "positive"


# ---------------------------------------------------------------- undriven node

def undriven(netlist, net):
    """The netlist with every channel that reaches the net cut at its far end.

    The cut devices keep their junctions and gates on the net, so the net keeps
    its capacitance while nothing can restore it.
    """
    if net not in netlist.internal:
        raise runner.StudyError(f"{netlist.origin}: {net} is not an internal net")
    taken = {name.lower() for name in netlist.nets}
    lines = list(netlist.lines)
    resistors = []
    for device in netlist.devices:
        ends = (device.drain, device.source)
        if ends.count(net) != 1:
            continue
        terminal, far = ("source", device.source) if device.drain == net else ("drain", device.drain)
        cut = f"cut{len(resistors)}"
        if cut in taken:
            raise runner.StudyError(f"{netlist.origin}: the net {cut} is already used")
        if not retarget(lines, device, terminal, far, cut):
            raise runner.StudyError(f"{netlist.origin}: cannot cut device {device.name}")
        resistors.append(f"Rcut{len(resistors)} {far} {cut} {CUT_OHMS:g}")
    if not resistors:
        raise runner.StudyError(f"{netlist.origin}: no channel reaches {net}")
    return with_resistors(netlist, lines, resistors)


def charge_scale(critical, switching, tolerance=SCALE_TOLERANCE):
    """The undriven node's critical charge against C times its switching step."""
    if not switching > 0 or not critical > 0:
        raise runner.StudyError("the charge scale needs positive charges")
    error = abs(critical / switching - 1)
    if not error <= tolerance:
        raise runner.StudyError(f"the undriven critical charge {critical * 1e15:.3f} fC is {100 * error:.1f}% "
                                f"from the switching charge {switching * 1e15:.3f} fC, beyond "
                                f"{100 * tolerance:g}%")
    return error


# ---------------------------------------------------------------- one store

@dataclass
class Store:
    """One storage node in one stored value, driven and undriven."""
    net:        str
    stored:     int
    polarity:   str
    driven:     tuple       # (held, upset) in C
    undriven:   tuple
    switching:  float       # C times the step to the switching point
    threshold:  float       # node voltage where Q switches
    start:      float       # node voltage before the strike

    @property
    def critical(self):
        return self.driven[1]

    @property
    def capacitance(self):
        return self.switching / abs(self.threshold - self.start)

    @property
    def ratio(self):
        return self.critical / self.switching

    @property
    def scale_error(self):
        return charge_scale(sum(self.undriven) / 2, self.switching)


@dataclass
class StoreTask:
    folder:  Path
    netlist: object
    corner:  object
    net:     str
    stored:  int
    high:    float
    steps:   int

    def perform(self, program):
        free = strike.FastTask(Path(self.folder) / "driven", self.netlist, inject(self.netlist), None,
                               self.corner, strike.history(self.stored), [self.net], [], 0.0)
        settled = free.settle(program)
        fault = strike.Fault(self.net, upsetting(settled[self.net], self.corner.vdd))
        driven = strike.critical_charge(free, program, fault, 0.0, self.high, self.steps, settled)

        # the cut netlist starts from the driven cell's settled state, since its store cannot be written
        cut = strike.FastTask(Path(self.folder) / "undriven", self.netlist, undriven(self.netlist, self.net),
                              None, self.corner, strike.history(self.stored), [self.net], [], 0.0)
        cut.place()
        held = strike.critical_charge(cut, program, fault, 0.0, self.high, self.steps, settled)
        switching, threshold = strike.switching_charge(cut, program, self.net, settled)
        return Store(self.net, self.stored, fault.polarity, driven, held, switching, threshold, settled[self.net])


def measure(netlist, corner, work, jobs, nets, high=HIGH_FC * 1e-15, steps=STEPS):
    """Every storage net in both stored values; each search runs as one task."""
    tasks = [StoreTask(Path(work).resolve() / f"{net}_stored{stored}", netlist, corner, net, stored, high, steps)
             for net in nets for stored in STORED]
    return run_all(tasks, jobs, Progress.counted("storage searches", len(tasks)))


# ---------------------------------------------------------------- report

def write_report(path, stores, command, netlist_path, corner, high, steps):
    charge = strike.strike_charge([store.critical for store in stores])
    pairs = [
        ("command",       f'"{command}"'),
        ("commit",        f'"{runner.commit()}"'),
        ("corner",        f'"{corner.name}"'),
        ("netlist",       f'"{netlist_path}"'),
        ("search_high_fc", f"{high * 1e15:g}"),
        ("search_steps",  f"{steps}"),
        ("q_strike_fc",   f"{charge * 1e15!r}"),
    ]
    tail = []
    for store in stores:
        tail += [
            "",
            "[[store]]",
            f'net                  = "{store.net}"',
            f"stored               = {store.stored}",
            f'polarity             = "{store.polarity}"',
            f"held_fc              = {store.driven[0] * 1e15:.4f}",
            f"critical_fc          = {store.driven[1] * 1e15:.4f}",
            f"undriven_held_fc     = {store.undriven[0] * 1e15:.4f}",
            f"undriven_critical_fc = {store.undriven[1] * 1e15:.4f}",
            f"switching_fc         = {store.switching * 1e15:.4f}",
            f"start_v              = {store.start:.4f}",
            f"threshold_v          = {store.threshold:.4f}",
            f"capacitance_ff       = {store.capacitance * 1e15:.4f}",
            f"scale_error_pct      = {100 * store.scale_error:.2f}",
            f"driven_ratio         = {store.ratio:.3f}",
        ]
    runner.write_pairs(path, "critical charges of the storage nodes and the strike charge", pairs, tail)
    return charge


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def strike_charge_of(path):
    """Q_strike in C from a committed report."""
    try:
        report = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise runner.StudyError(f"cannot read {path}: {error}") from error
    value = report.get("q_strike_fc")
    if not number(value) or not value > 0:
        raise runner.StudyError(f"{path} gives no positive q_strike_fc")
    stores = report.get("store", [])
    if not isinstance(stores, list) or any(not isinstance(store, dict) for store in stores):
        raise runner.StudyError(f"{path}: the stores must be [[store]] tables")
    critical = [store.get("critical_fc") for store in stores]
    if not critical or any(not number(charge) or not charge > 0 for charge in critical):
        raise runner.StudyError(f"{path} lists no positive critical charge")
    if not math.isclose(value, 2 * max(critical), rel_tol=1e-4):
        raise runner.StudyError(f"{path}: q_strike_fc {value} is not twice the largest critical charge")
    return value * 1e-15
