# ----------------------------------------------------------------------------
# options.py : strike option sets side by side
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path

from shade.characterise.run import Progress, run_all
from shade.study import runner, strike
from shade.study.strength import upsetting
from shade.study.vulnerability import STORED, timed

# The strike start moves by a step that no pulse time or ngspice step divides,
# so that each offset meets the time grid at a different phase.
OFFSET_STEP_NS = 0.0123

FAST_BEFORE    = strike.Method("fast_before",   "trtol=7", "coarse", strike.FAST_STEP_NS)
REPEAT_BEFORE  = strike.Method("repeat_before", None,      "fine",   strike.LITERAL_STEP_NS)
SETS           = (FAST_BEFORE, strike.FAST, REPEAT_BEFORE, strike.REPEAT)

# each set against the one it replaces, with the same pulse and largest step,
# and the repeat's verdicts against the fast method's, whose stalls it stands in for
BEFORE         = {strike.FAST.name: FAST_BEFORE, strike.REPEAT.name: REPEAT_BEFORE}
ACROSS         = (strike.FAST.name, strike.REPEAT.name)


# ---------------------------------------------------------------- tasks

@dataclass
class SettleRun:
    task: strike.FastTask

    def perform(self, program):
        return self.task.settle(program)


@dataclass
class StrikeRun:
    """Every fault of one cell and stored value from settled voltages, with no repeat."""
    task:    strike.FastTask
    settled: dict

    def perform(self, program):
        self.task.place()
        return self.task.strike(program, self.settled, self.task.faults, self.task.charge)


@dataclass
class Search:
    """The critical charge of one storage fault under one option set."""
    task:    strike.FastTask
    settled: dict
    fault:   strike.Fault
    high:    float
    steps:   int

    def perform(self, program):
        self.task.place()
        try:
            return strike.critical_charge(self.task, program, self.fault, 0.0, self.high, self.steps, self.settled)
        except strike.Stalled as stall:
            return stall


# ---------------------------------------------------------------- verdicts

@dataclass
class SetResult:
    method:      strike.Method
    verdicts:    dict           # (offset, cell, stored, fault) to (2 ns verdict, settled verdict)
    lost:        dict           # (offset, cell, stored) to lost
    stalls:      list           # (offset, cell, stored, fault) of strikes that stalled
    cpu_seconds: float
    critical:    dict = field(default_factory=dict)     # (net, stored) to (held, upset) in C, or None if stalled

    @property
    def cpu_a_verdict(self):
        if not self.verdicts:
            raise runner.StudyError(f"{self.method.name} gave no verdict")
        return self.cpu_seconds / len(self.verdicts)


def collect(method, keys, outcomes, cpu):
    """Verdicts, lost states and stalls of one set, keyed by offset, cell and stored value."""
    if len(keys) != len(outcomes):
        raise runner.StudyError(f"{method.name}: {len(outcomes)} outcomes for {len(keys)} runs")
    verdicts, lost, stalls = {}, {}, []
    for (offset, cell, stored), outcome in zip(keys, outcomes):
        lost[(offset, cell, stored)] = outcome.lost
        for judged in outcome.judged:
            verdicts[(offset, cell, stored, judged.fault.name)] = (judged.early, judged.upset)
        stalls += [(offset, cell, stored, fault.name) for fault in outcome.stalled]
    return SetResult(method, verdicts, lost, stalls, cpu)


def differences(reference, other):
    """Strikes and states judged by both sets whose verdicts differ, as text.

    A strike that stalled in either set has no verdict there and is counted with that set's stalls.
    """
    found = []
    for key in sorted(set(reference.lost) | set(other.lost)):
        if key not in reference.lost or key not in other.lost:
            raise runner.StudyError(f"{' '.join(map(str, key))} was run by one set only")
        if reference.lost[key] != other.lost[key]:
            found.append(f"{other.method.name} {' '.join(map(str, key))}: lost {other.lost[key]} against "
                         f"{reference.lost[key]}")
    for key in sorted(set(reference.verdicts) & set(other.verdicts)):
        if reference.verdicts[key] != other.verdicts[key]:
            found.append(f"{other.method.name} {' '.join(map(str, key))}: {other.verdicts[key]} against "
                         f"{reference.verdicts[key]} (2 ns, settled)")
    return found


def critical_differences(before, after, step):
    """Storage searches of the new set more than one bisection step from the old one's, or stalled.

    A search that stalled in the old set is that set's stall and compares nothing.
    """
    if set(before.critical) != set(after.critical):
        raise runner.StudyError(f"{before.method.name} and {after.method.name} searched different faults")
    found = []
    for key in sorted(before.critical):
        old, new = before.critical[key], after.critical[key]
        if new is None:
            found.append(f"{after.method.name} {key[0]} stored {key[1]}: the search stalled")
        elif old is not None and abs(old[1] - new[1]) > step * (1 + 1e-9):
            found.append(f"{after.method.name} {key[0]} stored {key[1]}: upset at {new[1] * 1e15:.4f} fC "
                         f"against {old[1] * 1e15:.4f} fC")
    return found


# ---------------------------------------------------------------- comparison

@dataclass
class Comparison:
    cells:       list
    offsets:     list           # strike start of each offset in ns
    results:     list           # SetResult of each set, in SETS order
    differences: list
    critical:    list
    step:        float          # bisection step of the searches in C


def compare(netlist, cells, corner, work, jobs, nets, charge, offsets, storage=(), high=200e-15, steps=12,
            sets=SETS):
    """Each option set on every strike of the cells at each start offset, and on the storage searches."""
    if offsets < 1:
        raise runner.StudyError("the comparison needs at least one strike start")
    names = [method.name for method in sets]
    pairs = [(names.index(old.name), names.index(new)) for new, old in BEFORE.items()
             if new in names and old.name in names]
    if not pairs:
        raise runner.StudyError(f"no set is compared with the one it replaces: {', '.join(names)}")
    across = [tuple(names.index(name) for name in ACROSS)] if all(name in names for name in ACROSS) else []
    work = Path(work).resolve()
    faults = strike.faults_of(nets)
    starts = [strike.LEAD_NS + number * OFFSET_STEP_NS for number in range(offsets)]

    # one settle for every set and offset
    bases = {(name, stored): strike.FastTask(work / "settle" / f"{number:03d}" / f"stored{stored}", netlist,
                                             text, defect, corner, strike.history(stored), nets, faults, charge,
                                             repeat=None)
             for number, (name, defect, text) in enumerate(cells) for stored in STORED}
    keys = list(bases)
    settled = dict(zip(keys, run_all([SettleRun(bases[key]) for key in keys], jobs,
                                     Progress.counted("settle", len(keys)))))

    results = []
    for method in sets:
        runs, labels = [], []
        for offset, start in enumerate(starts):
            for number, (name, stored) in enumerate(keys):
                folder = work / method.name / f"offset{offset:02d}" / f"{number:03d}"
                task = replace(bases[(name, stored)], folder=folder, method=method, lead_ns=start)
                runs.append(StrikeRun(task, settled[(name, stored)]))
                labels.append((offset, name, stored))
        outcomes, cpu = timed(runs, jobs, f"{method.name} strikes")
        results.append(collect(method, labels, outcomes, cpu))

    # storage searches on the defect-free cell
    searches, labels = [], []
    for method in sets:
        for net in storage:
            for stored in STORED:
                voltages = settled[(cells[0][0], stored)]
                if net not in voltages:
                    raise runner.StudyError(f"{net} is not a net of {netlist.name}")
                fault = strike.Fault(net, upsetting(voltages[net], corner.vdd))
                folder = work / method.name / "search" / f"{net}_stored{stored}"
                task = replace(bases[(cells[0][0], stored)], folder=folder, method=method, faults=[fault])
                searches.append(Search(task, voltages, fault, high, steps))
                labels.append((method.name, net, stored))
    searched = run_all(searches, jobs, Progress.counted("storage searches", len(searches)))
    for (name, net, stored), found in zip(labels, searched):
        result = next(result for result in results if result.method.name == name)
        result.critical[(net, stored)] = None if isinstance(found, strike.Stalled) else found

    step = high / 2 ** steps
    return Comparison([name for name, _, _ in cells], starts, results,
                      [text for old, new in pairs + across for text in differences(results[old], results[new])],
                      [text for old, new in pairs for text in critical_differences(results[old], results[new], step)],
                      step)


# ---------------------------------------------------------------- report

def write_report(path, report, command, netlist_path, charge):
    pairs = [
        ("command",        f'"{command}"'),
        ("commit",         f'"{runner.commit()}"'),
        ("netlist",        f'"{netlist_path}"'),
        ("strike_fc",      f"{charge * 1e15:.4f}"),
        ("cells",          f"{len(report.cells)}"),
        ("offsets",        f"{len(report.offsets)}"),
        ("offset_step_ns", f"{OFFSET_STEP_NS:g}"),
        ("compared",       "[" + ", ".join([f'"{new} against {old.name}"' for new, old in BEFORE.items()] +
                                       [f'"{ACROSS[1]} against {ACROSS[0]}, verdicts only"']) + "]"),
        ("search_step_fc", f"{report.step * 1e15:.4f}"),
        ("differences",    f"{len(report.differences)}"),
    ]
    tail = []
    for result in report.results:
        tail += [
            "",
            "[[set]]",
            f'name                  = "{result.method.name}"',
            f'options               = "{result.method.options or ""}"',
            f'pulse                 = "{result.method.points}"',
            f"largest_step_ns       = {result.method.step_ns:g}",
            f"verdicts              = {len(result.verdicts)}",
            f"stalls                = {len(result.stalls)}",
            f"cpu_seconds           = {result.cpu_seconds:.1f}",
            f"cpu_seconds_a_verdict = {result.cpu_a_verdict:.4f}",
            "stalled               = [" + ", ".join(f'"{" ".join(map(str, key))}"' for key in result.stalls) + "]",
        ]
        for (net, stored), found in sorted(result.critical.items()):
            value = "stalled" if found is None else f"{found[0] * 1e15:.4f} to {found[1] * 1e15:.4f} fC"
            tail.append(f'critical_{net}_stored{stored}  = "{value}"')
    tail += ["", "[found]",
             "differences = [" + ", ".join(f'"{text}"' for text in report.differences) + "]",
             "critical    = [" + ", ".join(f'"{text}"' for text in report.critical) + "]"]
    runner.write_pairs(path, "strike option sets side by side", pairs, tail)
