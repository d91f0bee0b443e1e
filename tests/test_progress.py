# ----------------------------------------------------------------------------
# test_progress.py : progress lines of the characteriser and the study
# ----------------------------------------------------------------------------

import io
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from shade.characterise import __main__ as characterise
from shade.characterise import liberty_writer, run
from shade.characterise.measure import MeasureError
from shade.study import __main__ as study
from shade.study import production, runner, strike

TESTS   = Path(__file__).resolve().parent
ROOT    = TESTS.parent
TINY    = TESTS / "cases" / "study" / "tiny_latch.cdl"
DIVIDER = ("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
           ".control\nop\nlet half = v(b)\nprint half\nquit\n.endc\n.end\n")

LINE    = re.compile(r"^progress: (.+?)( done)?, (\d+) of (\d+) tasks, (\d+\.\d\d) CPU minutes, "
                     r"(\d+\.\d\d) wall minutes$")


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def progress_of(labels, **settings):
    stream, clock = io.StringIO(), Clock()
    return run.Progress(labels, stream=stream, clock=clock, **settings), stream, clock


def printed(stream):
    return stream.getvalue().splitlines()


def fields(text):
    """(label, done, count, total, CPU minutes, wall minutes) of one progress line."""
    found = LINE.match(text)
    assert found, text
    label, done, count, total, cpu, wall = found.groups()
    return label, bool(done), int(count), int(total), float(cpu), float(wall)


class Composite:
    """A task that makes its own runs, standing in for a search; it may fail."""

    def __init__(self, value, error=None):
        self.value, self.error, self.ran = value, error, False

    def perform(self, program):
        self.ran = True
        if self.error:
            raise self.error
        return self.value


# ---------------------------------------------------------------- the line

def test_first_and_last_task_of_the_pool():
    progress, stream, clock = progress_of(["tt shade33_inv_1", "tt shade33_inv_1", "tt shade33_dlat_1"])
    clock.now = 15.0
    progress.finished(2, 30.0)
    clock.now = 45.0
    progress.finished(0, 6.0)
    progress.finished(1, 12.0)
    assert printed(stream) == [
        "progress: tt shade33_dlat_1 done, 1 of 3 tasks, 0.50 CPU minutes, 0.25 wall minutes",
        "progress: tt shade33_inv_1 done, 3 of 3 tasks, 0.80 CPU minutes, 0.75 wall minutes",
    ]


def test_wall_time_counts_from_the_start_given():
    progress, stream, clock = progress_of(["tt shade33_tiehi"], started=-30.0)
    clock.now = 30.0
    progress.finished(0, 0.0)
    assert fields(printed(stream)[0])[5] == 1.0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_cpu_sums_the_finished_tasks_in_either_order(order):
    seconds = [6.0, 12.0, 30.0]
    progress, stream, _ = progress_of(["first", "second", "third"])
    for number in order:
        progress.finished(number, seconds[number])

    lines = [fields(text) for text in printed(stream)]
    assert [label for label, *_ in lines] == [["first", "second", "third"][number] for number in order]
    assert [count for _, _, count, *_ in lines] == [1, 2, 3]
    sums = [sum(seconds[number] for number in order[:count]) / 60 for count in (1, 2, 3)]
    assert [cpu for *_, cpu, _ in lines] == pytest.approx(sums, abs=0.005)
    assert progress.cpu == pytest.approx(48.0)


def test_stage_prints_a_bounded_count_of_lines():
    progress, stream, _ = progress_of(["production test"] * 25, every=3)
    for number in range(25):
        progress.finished(number, 1.0)
    lines = [fields(text) for text in printed(stream)]
    assert [count for _, _, count, *_ in lines] == [3, 6, 9, 12, 15, 18, 21, 24, 25]
    assert [done for _, done, *_ in lines] == [False] * 8 + [True]
    assert lines[-1][:4] == ("production test", True, 25, 25)


@pytest.mark.parametrize("total, lines", [(1, 1), (9, 9), (10, 10), (11, 6), (1000, 10), (1001, 10)])
def test_counted_stage_prints_tens_of_lines_not_thousands(total, lines):
    stream = io.StringIO()
    progress = run.Progress.counted("fast strikes", total, stream=stream)
    for number in reversed(range(total)):
        progress.finished(number, 0.5)
    assert len(printed(stream)) == lines
    assert fields(printed(stream)[-1])[:4] == ("fast strikes", True, total, total)


# ---------------------------------------------------------------- garbled counts

@pytest.mark.parametrize("number", [-1, 3, 1.5])
def test_task_outside_the_pool_fails(number):
    progress, _, _ = progress_of(["a", "b", "c"])
    with pytest.raises(run.RunError, match="not in the pool"):
        progress.finished(number, 1.0)


def test_task_that_ends_twice_fails():
    progress, stream, _ = progress_of(["a", "a"])
    progress.finished(0, 1.0)
    with pytest.raises(run.RunError, match="ended already"):
        progress.finished(0, 1.0)
    assert progress.done == 1 and printed(stream) == []


@pytest.mark.parametrize("cpu", [-0.1, float("nan"), float("inf"), None, "2.0", True])
def test_unreadable_cpu_fails(cpu):
    progress, _, _ = progress_of(["a"])
    with pytest.raises(run.RunError, match="CPU seconds"):
        progress.finished(0, cpu)
    assert progress.done == 0


@pytest.mark.parametrize("labels", [["a", ""], ["a", "  "], ["a", None]])
def test_task_without_a_group_fails(labels):
    with pytest.raises(run.RunError, match="group name"):
        run.Progress(labels)


@pytest.mark.parametrize("every", [-1, 2.5, "3", True])
def test_unreadable_line_interval_fails(every):
    with pytest.raises(run.RunError, match="every"):
        run.Progress(["a"], every=every)


def test_stage_of_no_lines_fails():
    with pytest.raises(run.RunError, match="at least one line"):
        run.Progress.counted("settle", 4, lines=0)


# ---------------------------------------------------------------- the pool

def test_pool_refuses_a_progress_of_another_size():
    tasks = [Composite("first"), Composite("second")]
    with pytest.raises(run.RunError, match="counts 3 tasks of a pool of 2"):
        run.run_all(tasks, 1, run.Progress(["a", "a", "a"]))
    assert not any(task.ran for task in tasks)


def test_failed_task_is_counted_before_the_pool_fails(monkeypatch):
    monkeypatch.setattr(run, "ngspice", lambda: "ngspice")
    stream = io.StringIO()
    progress = run.Progress(["fine", "bad"], stream=stream)
    with pytest.raises(run.RunError, match="1 of 2 ngspice runs failed.*lower bound"):
        run.run_all([Composite("fine"), Composite(None, MeasureError("passes at its lower bound"))], 1, progress)
    assert progress.done == 2
    assert sorted(fields(text)[0] for text in printed(stream)) == ["bad", "fine"]


def test_pool_cpu_is_the_sum_of_its_ngspice_runs(tmp_path):
    tasks = [run.Task(tmp_path / f"divider{number}", DIVIDER) for number in range(3)]
    stream = io.StringIO()
    progress = run.Progress(["dividers"] * 3, every=1, stream=stream)
    run.run_all(tasks, 2, progress)

    lines = [fields(text) for text in printed(stream)]
    assert [count for _, _, count, *_ in lines] == [1, 2, 3]
    assert lines[-1][:4] == ("dividers", True, 3, 3)
    assert all(task.cpu > 0 for task in tasks)
    assert progress.cpu == pytest.approx(sum(task.cpu for task in tasks))


def test_search_hears_of_each_strike(tmp_path, capsys):
    """A stand-in task whose strikes each run a divider, upsetting at 5 fC and above."""
    steps, divided = 3, []

    class Struck:
        folder, stored = tmp_path, 1

        def strike(self, program, settled, faults, charge, name):
            divider = run.Task(tmp_path / name, DIVIDER)
            run.run(divider, program)
            divided.append(divider.cpu)
            upset = charge >= 5e-15
            return strike.StateOutcome(1, False, [strike.Judged(faults[0], upset, upset)])

    progress = run.Progress.counted("store search", steps + 1, lines=steps + 1)
    low, high = strike.critical_charge(Struck(), run.ngspice(), strike.Fault("store", "positive"), 0.0, 16e-15,
                                       steps, {}, progress)
    assert (low, high) == pytest.approx((4e-15, 6e-15))

    lines = [fields(text) for text in capsys.readouterr().out.splitlines()]
    assert [count for _, _, count, *_ in lines] == [1, 2, 3, 4]
    assert lines[-1][:4] == ("store search", True, 4, 4)
    assert progress.cpu == pytest.approx(sum(divided))


# ---------------------------------------------------------------- commands keep their last line

def test_characteriser_prints_each_cell_and_corner_then_its_summary(tmp_path, monkeypatch, capsys):
    """The characteriser with planning, results and Liberty writing stubbed, and no ngspice."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    cells = ["shade33_inv_1", "shade33_dlat_1"]
    for name in cells:
        (netlists / f"{name}.spice").write_text("* stand-in\n")
    monkeypatch.setattr(run, "ngspice", lambda: "ngspice")
    monkeypatch.setattr(characterise, "plan_of", lambda entry, corner, netlist, args: [
        Composite(entry.name) for _ in range(1 if entry.name == "shade33_inv_1" else 2)])
    monkeypatch.setattr(characterise, "bench_of",
                        lambda entry: SimpleNamespace(collect=lambda entry, *rest: entry.name))
    monkeypatch.setattr(liberty_writer, "library", lambda corner, results, fillers, netlists: "library\n")
    monkeypatch.setattr(sys, "argv", ["characterise", "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work"),
                                      "--netlists", str(netlists), "--lef", str(ROOT / "lef" / "shade33.lef"),
                                      "--config", str(ROOT / "signoff" / "shade33.toml"), "--jobs", "2",
                                      "--corner", "tt", "--corner", "ff", *cells])

    assert characterise.main() == 0
    lines = capsys.readouterr().out.splitlines()
    summary = (tmp_path / "work" / "summary.txt").read_text().strip()
    assert lines[-1] == summary
    assert re.fullmatch(r"characterised 2 cells at tt, ff: 6 ngspice runs, 2 workers, \d+\.\d\d CPU minutes, "
                        r"0\.00 of them in constraint searches, \d+\.\d\d wall minutes", summary)

    progress = [fields(text) for text in lines[:-1]]
    assert sorted(label for label, *_ in progress) == sorted(f"{corner} {name}" for corner in ("tt", "ff")
                                                              for name in cells)
    assert all(done and total == 6 for _, done, _, total, *_ in progress)
    assert sorted(count for _, _, count, *_ in progress)[-1] == 6


def test_study_test_prints_its_stage_then_its_result(tmp_path, monkeypatch, capsys):
    """The study's production test with each defect's run stubbed: bridges are detected, opens escape."""
    monkeypatch.setattr(run, "ngspice", lambda: "ngspice")
    monkeypatch.setattr(runner.DefectTask, "perform", lambda task, program: production.Verdict(
        2.0 if task.defect.startswith("bridge") else 0.0, None, task.defect.startswith("bridge")))
    out = tmp_path / "out"
    monkeypatch.setattr(sys, "argv", ["study", "test", str(TINY), "--out", str(out), "--jobs", "2",
                                      "--config", str(ROOT / "signoff" / "shade33.toml")])

    assert study.main() == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(",")[0] for line in (out / "defects.csv").read_text().splitlines()[2:]]
    detected = sum(name.startswith("bridge") for name in names)
    assert 0 < detected < len(names)
    assert re.fullmatch(rf"study: tiny_latch at tt: {detected} of {len(names)} defects detected, "
                        rf"DC {100 * detected / len(names):.2f}%, ngspice \d+\.\d CPU s, tables in "
                        rf"{re.escape(str(out))}", lines[-1])

    progress = [fields(text) for text in lines[:-1]]
    total = len(names) + 1
    assert 1 < len(progress) <= run.STAGE_LINES + 1
    assert all(label == "production test" and count_total == total for label, _, _, count_total, *_ in progress)
    assert progress[-1][1:4] == (True, total, total)
