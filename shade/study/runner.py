# ----------------------------------------------------------------------------
# runner.py : production test of every defect of a latch
# ----------------------------------------------------------------------------

import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from shade.characterise.run import Progress, Task, run_all
from shade.study import production
from shade.study.defects import defect_set, inject
from shade.study.figures import defect_coverage
from shade.study.netlist import read

NETLIST = "latch.spice"
CLEAN   = "none"


class StudyError(Exception):
    pass


@dataclass
class DefectTask:
    """One netlist, defective or not, tested by one ngspice run in its own folder."""
    folder:  Path
    defect:  str
    netlist: str
    deck:     str
    vdd:      float
    sequence: production.Sequence

    def perform(self, program):
        production.run_study(Task(self.folder, self.deck, files={NETLIST: self.netlist}), program)
        return production.verdict(self.folder, self.vdd, self.sequence)


@dataclass
class Row:
    defect:   str
    verdict:  production.Verdict


@dataclass
class Outcome:
    cell:          str
    corner:        str
    clean:         production.Verdict
    rows:          list
    cpu_seconds:   float
    hold_shift_ns: float = 0.0

    @property
    def detections(self):
        return {row.defect: row.verdict.detected for row in self.rows}

    @property
    def dc(self):
        return defect_coverage(self.detections)


def tasks_of(netlist, defects, corner, work, sequence):
    work = Path(work).resolve()
    texts = [(CLEAN, inject(netlist))] + [(defect.name, inject(netlist, defect)) for defect in defects]
    tasks = []
    for number, (name, text) in enumerate(texts):
        folder = work / f"{number:03d}"
        bench = production.bench_deck(netlist, folder / NETLIST, corner, sequence)
        tasks.append(DefectTask(folder, name, text, bench, corner.vdd, sequence))
    return tasks


def select(defects, only):
    if not only:
        return defects
    known = {defect.name for defect in defects}
    unknown = [name for name in only if name not in known]
    if unknown:
        raise StudyError(f"no defect named {unknown[0]}")
    return [defect for defect in defects if defect.name in only]


def production_test(netlist_path, corner, work, jobs, schematic_path=None, only=None, hold_shift_ns=0.0):
    """Tests the defect-free cell and every defect; the defect-free cell must pass."""
    netlist = read(netlist_path)
    production.check_ports(netlist)
    schematic = read(schematic_path) if schematic_path else None
    defects = select(defect_set(netlist, schematic), only)
    sequence = production.Sequence(hold_shift_ns=hold_shift_ns)
    tasks = tasks_of(netlist, defects, corner, work, sequence)

    stage = "shifted production test" if hold_shift_ns else "production test"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    verdicts = run_all(tasks, jobs, Progress.counted(stage, len(tasks)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    clean = verdicts[0]
    if clean.detected:
        raise StudyError(f"the defect-free {netlist.name} fails the test: Q is wrong for "
                         f"{clean.longest_ns:.3f} ns from {clean.from_ns:.3f} ns")
    rows = [Row(task.defect, found) for task, found in zip(tasks[1:], verdicts[1:])]
    return Outcome(netlist.name, corner.name, clean, rows, cpu, hold_shift_ns)


def marginal(nominal, shifted):
    """Defects whose verdict differs between the nominal test and one with its hold-phase D edges moved."""
    before, after = nominal.detections, shifted.detections
    if set(before) != set(after):
        raise StudyError("the nominal and the shifted test hold different defects")
    return [name for name in before if before[name] != after[name]]


# ---------------------------------------------------------------- reports

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "none, not a git checkout"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def write_table(path, outcome):
    lines = [f"# production test of {outcome.cell} at {outcome.corner}, one row a defect",
             "defect,detected,longest_wrong_ns,wrong_from_ns"]
    for row in outcome.rows:
        start = "" if row.verdict.from_ns is None else f"{row.verdict.from_ns:.3f}"
        lines.append(f"{row.defect},{int(row.verdict.detected)},{row.verdict.longest_ns:.3f},{start}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_summary(path, outcome, command, netlist_path, shifted=None):
    detected = sum(outcome.detections.values())
    pairs = [
        ("command",                      f'"{command}"'),
        ("commit",                       f'"{commit()}"'),
        ("corner",                       f'"{outcome.corner}"'),
        ("seed",                         f"{production.SEED}"),
        ("netlist",                      f'"{netlist_path}"'),
        ("cell",                         f'"{outcome.cell}"'),
        ("defect_count",                 f"{len(outcome.rows)}"),
        ("detected",                     f"{detected}"),
        ("dc_pct",                       f"{100 * outcome.dc:.4f}"),
        ("defect_free_longest_wrong_ns", f"{outcome.clean.longest_ns:.3f}"),
        ("ngspice_cpu_seconds",          f"{outcome.cpu_seconds:.1f}"),
    ]
    if shifted:
        names = marginal(outcome, shifted)
        pairs += [
            ("hold_shift_ns",                f"{shifted.hold_shift_ns:g}"),
            ("shifted_detected",             f"{sum(shifted.detections.values())}"),
            ("marginal",                     "[" + ", ".join(f'"{name}"' for name in names) + "]"),
            ("shifted_ngspice_cpu_seconds",  f"{shifted.cpu_seconds:.1f}"),
        ]
    write_pairs(path, f"production test of {outcome.cell}", pairs)


def write_pairs(path, title, pairs, tail=()):
    """A small TOML file of aligned keys under a heading comment."""
    width = max(len(key) for key, _ in pairs)
    lines = [f"# {title}, written by the study runner"]
    lines += [f"{key:<{width}} = {value}" for key, value in pairs]
    Path(path).write_text("\n".join(lines + list(tail)) + "\n")
