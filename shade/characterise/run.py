# ----------------------------------------------------------------------------
# run.py : ngspice runs, one folder and one thread each, and progress
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from shade.characterise.deck import DeckError, kit_root
from shade.characterise.measure import MeasureError

SPICEINIT = "libs.tech/ngspice/.spiceinit"

# ngspice exits 0 after most errors inside .control and after ignoring a line
# it cannot read, so its log is read too and any warning fails the run
FAILURES = re.compile(r"^\s*(error|fatal|warning|.*simulation\(s\) aborted|.*timestep too small)", re.I | re.M)

STAGE_LINES = 10        # progress lines of one study stage

# ngspice CPU is summed by the thread that waited for it, so that a task in
# the pool knows its own share whatever runs beside it
spent = threading.local()


class RunError(Exception):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


# failures of one task, raised once the whole pool has ended
TASK_ERRORS = (RunError, MeasureError, DeckError, OSError)


@dataclass
class Task:
    folder: Path
    deck:   str
    meta:   dict = field(default_factory=dict)
    files:  dict = field(default_factory=dict)     # more inputs, by file name
    cpu:    float = 0.0                            # seconds of ngspice, once run


def ngspice():
    program = shutil.which("ngspice")
    if not program:
        raise RunError("ngspice is not on the PATH")
    return program


def ngspice_seconds():
    """CPU seconds of every ngspice process that this thread has waited for."""
    return getattr(spent, "seconds", 0.0)


def prepare(task):
    folder = Path(task.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit_init = (kit_root() / SPICEINIT).read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    (folder / "deck.sp").write_text(task.deck)
    for name, text in task.files.items():
        (folder / name).write_text(text)


def run(task, program):
    prepare(task)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(task.folder / "deck.log", "w") as log:
        process = subprocess.Popen([program, "-b", "deck.sp"], cwd=task.folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

        # wait4 gives this process's own CPU time, which other threads' runs do not blur
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    task.cpu = usage.ru_utime + usage.ru_stime
    spent.seconds = ngspice_seconds() + task.cpu
    text = (task.folder / "deck.log").read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"ngspice exited {process.returncode} in {task.folder}")
    failure = FAILURES.search(text)
    if failure:
        raise RunError(f"ngspice in {task.folder}: {failure.group(0).strip()}", text)
    return text


def perform(task, program):
    """A Task is one ngspice run; any other task makes its own runs one after another."""
    if isinstance(task, Task):
        return run(task, program)
    return task.perform(program)


def measured(task, program):
    """(result, failure, ngspice CPU seconds) of one task; its failure is returned, not raised."""
    before = ngspice_seconds()
    try:
        result, failure = perform(task, program), None
    except TASK_ERRORS as error:
        result, failure = None, error
    return result, failure, ngspice_seconds() - before


def run_all(tasks, jobs, progress=None):
    """Runs every task; the first failure is raised after all have ended.

    Tasks that make several runs in turn are started first, since they take longest.
    The progress, if given, hears of each task as it ends.
    """
    if progress is not None and progress.total != len(tasks):
        raise RunError(f"the progress counts {progress.total} tasks of a pool of {len(tasks)}")
    program = ngspice()
    order = sorted(range(len(tasks)), key=lambda number: isinstance(tasks[number], Task))
    results, errors = [None] * len(tasks), {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(measured, tasks[number], program): number for number in order}
        for future in as_completed(futures):
            number = futures[future]
            results[number], failure, cpu = future.result()
            if failure is not None:
                errors[number] = failure
            if progress is not None:
                progress.finished(number, cpu)
    if errors:
        raise RunError(f"{len(errors)} of {len(tasks)} ngspice runs failed, first: {errors[min(errors)]}")
    return results


# ---------------------------------------------------------------- progress

class Progress:
    """Tasks of one pool as they end, one line as each group of them completes.

    labels names the group of each task, in the pool's order. A line is also
    printed every `every` tasks, so that a pool of one large group is heard
    from. CPU is summed over the tasks that have ended, and wall time counts
    from the start given, or else from creation.
    """

    def __init__(self, labels, every=0, started=None, stream=None, clock=time.monotonic):
        self.labels = list(labels)
        if not all(isinstance(label, str) and label.strip() for label in self.labels):
            raise RunError("every task of the progress needs a group name")
        if isinstance(every, bool) or not isinstance(every, int) or every < 0:
            raise RunError(f"the progress cannot print every {every!r} tasks")
        self.every = every
        self.stream = stream
        self.clock = clock
        self.started = clock() if started is None else started
        self.left = Counter(self.labels)
        self.ended = set()
        self.cpu = 0.0

    @classmethod
    def counted(cls, label, total, lines=STAGE_LINES, **settings):
        """One group of tasks, with a line after about each total / lines of them."""
        if lines < 1:
            raise RunError(f"the progress of {label} needs at least one line, not {lines}")
        return cls([label] * total, every=math.ceil(total / lines), **settings)

    @property
    def total(self):
        return len(self.labels)

    @property
    def done(self):
        return len(self.ended)

    def finished(self, number, cpu):
        """Counts task number with the ngspice CPU seconds it took, and prints any line that is due."""
        if not isinstance(number, int) or number in self.ended or not 0 <= number < self.total:
            raise RunError(f"task {number} of {self.total} has ended already or is not in the pool")
        if isinstance(cpu, bool) or not isinstance(cpu, (int, float)) or not math.isfinite(cpu) or cpu < 0:
            raise RunError(f"task {number} took {cpu!r} CPU seconds")
        self.ended.add(number)
        self.cpu += cpu
        label = self.labels[number]
        self.left[label] -= 1
        if self.left[label] == 0:
            self.report(f"{label} done")
        elif self.every and self.done % self.every == 0:
            self.report(label)

    def line(self, label):
        return (f"progress: {label}, {self.done} of {self.total} tasks, {self.cpu / 60:.2f} CPU minutes, "
                f"{(self.clock() - self.started) / 60:.2f} wall minutes")

    def report(self, label):
        print(self.line(label), file=self.stream or sys.stdout, flush=True)
