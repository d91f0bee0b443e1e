# ----------------------------------------------------------------------------
# test_study_paths.py : study reports, command exits and strike bookkeeping
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from shade.characterise import deck
from shade.characterise.run import RunError
from shade.study import runner, strength, strike, vulnerability
from shade.study.__main__ import lef_area
from shade.study.defects import inject
from shade.study.netlist import read
from shade.study.strike import Fault, Judged, StateOutcome, Strike, StrikeError

TESTS    = Path(__file__).resolve().parent
ROOT     = TESTS.parent
TINY     = TESTS / "cases" / "study" / "tiny_latch.cdl"
CELLS    = TESTS / "cases" / "study" / "tiny_cells.lef"
CORNER   = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")
VDD      = 3.3
CHARGE   = 23.125e-15
SETTLED  = {"Q": VDD, "gate_n": VDD, "d_n": 0.0, "store": 0.0}

POSITIVE = Fault("store", "positive")
NEGATIVE = Fault("store", "negative")


def study(*arguments):
    return subprocess.run([sys.executable, "-m", "shade.study", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# ---------------------------------------------------------------- strength report

# Each value prints exactly at four decimals in fC, and every pair of fields differs.
STORES = [
    strength.Store("store", 1, "positive", (10.9375e-15, 11.5625e-15), (8.0e-15, 8.5e-15),
                   8.3e-15, 1.6, 0.0),
    strength.Store("store_n", 0, "negative", (12.5e-15, 13.125e-15), (9.0e-15, 9.25e-15),
                   9.1e-15, 1.7, 3.3),
]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_writes_each_charge_to_its_own_field(tmp_path, order):
    stores = [STORES[index] for index in order]
    path = tmp_path / "strength.toml"
    charge = strength.write_report(path, stores, "python -m shade.study strength x", "x.cdl", CORNER,
                                   40e-15, 3)
    report = tomllib.loads(path.read_text())

    written = {table["net"]: table for table in report["store"]}
    assert [table["net"] for table in report["store"]] == [store.net for store in stores]
    for store in stores:
        table = written[store.net]
        assert table["held_fc"] == pytest.approx(store.driven[0] * 1e15, abs=1e-9)
        assert table["critical_fc"] == pytest.approx(store.driven[1] * 1e15, abs=1e-9)
        assert table["undriven_held_fc"] == pytest.approx(store.undriven[0] * 1e15, abs=1e-9)
        assert table["undriven_critical_fc"] == pytest.approx(store.undriven[1] * 1e15, abs=1e-9)
        assert (table["stored"], table["polarity"]) == (store.stored, store.polarity)

    assert report["q_strike_fc"] == pytest.approx(26.25, rel=1e-12)
    assert charge == pytest.approx(26.25e-15, rel=1e-12)
    assert (report["search_high_fc"], report["search_steps"]) == (40, 3)


# ---------------------------------------------------------------- command line

def test_critical_command_prints_the_bracket_and_exits_zero(tmp_path):
    finished = study("critical", TINY, "--net", "store", "--polarity", "positive", "--stored", 1,
                     "--high", 40, "--steps", 3, "--out", tmp_path)
    assert finished.returncode == 0, finished.stderr
    found = re.search(r"held at (\S+) fC, upset at (\S+) fC after 3 steps", finished.stdout)
    assert found
    held, upset = (float(text) for text in found.groups())
    assert upset - held == pytest.approx(40 / 2 ** 3, abs=1e-4)
    assert "slow ramp" not in finished.stdout


def test_critical_command_with_switching_prints_the_ramp_charge_and_threshold(tmp_path):
    finished = study("critical", TINY, "--net", "store", "--polarity", "positive", "--stored", 1,
                     "--high", 40, "--steps", 3, "--switching", "--out", tmp_path)
    assert finished.returncode == 0, finished.stderr
    upset = float(re.search(r"upset at (\S+) fC", finished.stdout).group(1))
    found = re.search(r"a slow ramp moves store to (\S+) V, where Q switches, with (\S+) fC, "
                      r"and the upsetting charge is (\S+) times that", finished.stdout)
    assert found, finished.stdout
    threshold, charge, ratio = (float(text) for text in found.groups())
    assert 0.3 * VDD < threshold < 0.7 * VDD
    assert charge > 0
    assert ratio == pytest.approx(upset / charge, abs=1e-3)


@pytest.mark.parametrize("dropped", ["--net", "--polarity", "--stored"])
def test_critical_command_without_a_search_option_stops_before_any_run(tmp_path, dropped):
    given = {"--net": "store", "--polarity": "positive", "--stored": 1}
    options = [item for name, value in given.items() if name != dropped for item in (name, value)]
    finished = study("critical", TINY, *options, "--high", 40, "--steps", 1, "--out", tmp_path)
    assert finished.returncode == 1
    assert finished.stderr.strip() == "study: the search needs --net, --polarity and --stored"
    assert not (tmp_path / "critical").exists()


def test_critical_command_whose_upper_charge_holds_exits_one(tmp_path):
    finished = study("critical", TINY, "--net", "store", "--polarity", "positive", "--stored", 1,
                     "--high", 2, "--steps", 3, "--out", tmp_path)
    assert finished.returncode == 1
    [line] = finished.stderr.strip().splitlines()
    assert line.startswith("study: ") and "does not upset" in line


def test_test_command_writes_only_the_named_defect(tmp_path):
    finished = study("test", TINY, "--only", "bridge:store:VSS", "--out", tmp_path, "--jobs", 2)
    assert finished.returncode == 0, finished.stderr
    rows = (tmp_path / "defects.csv").read_text().splitlines()[2:]
    assert [row.split(",")[:2] for row in rows] == [["bridge:store:VSS", "1"]]
    summary = tomllib.loads((tmp_path / "summary.toml").read_text())
    assert summary["defect_count"] == 1


def test_strike_command_studies_only_the_named_defects(tmp_path):
    named = ["bridge:gate_n:VDD", "bridge:store:VSS"]
    finished = study("strike", TINY, "--charge", 23.125, "--area", 31.0464, "--only", named[0], "--only", named[1],
                     "--out", tmp_path, "--jobs", 2)
    assert finished.returncode == 0, finished.stderr
    rows = [line.split(",") for line in (tmp_path / "strikes.csv").read_text().splitlines()[2:]]
    assert [row[:2] for row in rows] == [[named[0], "0"], [named[1], "1"]]
    summary = tomllib.loads((tmp_path / "strikes.toml").read_text())
    assert (summary["defect_count"], summary["escapes"]) == (2, 1)
    struck = {folder.name for folder in (tmp_path / "work" / "fast").iterdir()}
    assert struck == {"000", "001"}


def test_test_command_with_a_shift_onto_a_gate_edge_stops_before_any_run(tmp_path):
    finished = study("test", TINY, "--sensitivity", 0.3, "--out", tmp_path)
    assert finished.returncode == 1
    assert "moves a D edge onto a GATE edge" in finished.stderr
    assert not (tmp_path / "work").exists()


def test_strike_command_with_an_unknown_defect_stops(tmp_path):
    finished = study("strike", TINY, "--charge", 23.125, "--area", 31.0464, "--only", "bridge:gate_n:VPP",
                     "--out", tmp_path)
    assert finished.returncode == 1
    assert finished.stderr.strip() == "study: no defect named bridge:gate_n:VPP"
    assert not (tmp_path / "strikes.csv").exists()


@pytest.mark.parametrize("arguments, option", [
    (["test", TINY, "--charge", 20], "--charge"),
    (["test", TINY, "--strength", "x.toml"], "--strength"),
    (["list", TINY, "--out", "x"], "--out"),
    (["critical", TINY, "--net", "store", "--polarity", "positive", "--stored", 1, "--jobs", 2], "--jobs"),
    (["strike", TINY, "--charge", 20, "--storage", "store"], "--storage"),
    (["compare", TINY, "--charge", 20, "--sensitivity", 0.2], "--sensitivity"),
    (["strength", TINY, "--storage", "store", "--strike-q"], "--strike-q"),
    (["seu", "--strength", "x.toml", "--out", "x"], "--out"),
    (["defects", "--strength", "x.toml", "--density", 2], "--density"),
    (["list", TINY, "--corner", "tt"], "--corner"),
    (["list", TINY, f"--jobs={os.cpu_count()}"], "--jobs"),
])
def test_option_that_the_action_does_not_read_is_refused(tmp_path, arguments, option):
    finished = study(*arguments)
    assert finished.returncode == 1
    assert finished.stderr.strip() == f"study: {arguments[0]} does not use {option}"


def test_strength_command_writes_both_stored_values_and_the_strike_charge(tmp_path):
    # Four steps from 40 fC are the fewest that bring the tiny store's undriven
    # bracket within the 10% scale check.
    finished = study("strength", TINY, "--storage", "store", "--high", 40, "--steps", 4, "--jobs", 2,
                     "--out", tmp_path)
    assert finished.returncode == 0, finished.stderr
    path = tmp_path / "strength.toml"
    report = tomllib.loads(path.read_text())
    assert [(store["net"], store["stored"], store["polarity"]) for store in report["store"]] == [
        ("store", 0, "negative"), ("store", 1, "positive")]
    for store in report["store"]:
        assert store["critical_fc"] - store["held_fc"] == pytest.approx(40 / 2 ** 4, abs=1e-4)
    largest = max(store["critical_fc"] for store in report["store"])
    assert report["q_strike_fc"] == pytest.approx(2 * largest, rel=1e-4)
    assert (report["search_high_fc"], report["search_steps"]) == (40, 4)
    assert strength.strike_charge_of(path) == pytest.approx(2 * largest * 1e-15, rel=1e-4)
    assert f"study: Q_strike {report['q_strike_fc']:.4f} fC, written to {path}" in finished.stdout


# ---------------------------------------------------------------- cell area

def test_area_is_read_from_the_named_macro_of_the_lef():
    assert lef_area("tiny_latch", CELLS) == pytest.approx(6.72 * 4.62, rel=1e-12)
    assert lef_area("tiny_inverter", CELLS) == pytest.approx(1.44 * 4.62, rel=1e-12)
    for cell in ("tiny_buffer", "tiny_flop"):
        with pytest.raises(runner.StudyError, match=f"gives no size for {cell}; give --area"):
            lef_area(cell, CELLS)


# ---------------------------------------------------------------- fake ngspice

class Runs:
    """Stands in for strike.run, answering each run folder by name; nothing is written."""

    def __init__(self, answers):
        self.answers = answers
        self.folders = []

    def __call__(self, task, program):
        name = Path(task.folder).name
        self.folders.append(name)
        answer = self.answers[name]
        if isinstance(answer, Exception):
            raise answer
        return answer


UNSTRUCK = "result none none 0 0 3.3 3.3\n"
HELD     = "result store positive 2.3125e-14 2.3125E-14 3.3 3.3\n"
FLIPPED  = "result store negative 2.3125e-14 -2.3125E-14 0.1 0.1\n"

# a stalled strike's lines, then its result line lacking Q
STALL = ((TESTS / "cases" / "study" / "stalled_strike.txt").read_text() +
         "result store negative 2.3125e-14 -2.3125E-14\n")


def stalled():
    return RunError("ngspice stalled", UNSTRUCK + HELD + STALL)


# ---------------------------------------------------------------- literal method

def literal_task(folder):
    netlist = read(TINY)
    return strike.LiteralTask(folder, netlist, inject(netlist), CORNER, strike.history(1), ["store"],
                              POSITIVE, CHARGE)


def test_literal_run_reads_its_result_line(tmp_path, monkeypatch):
    monkeypatch.setattr(strike, "run", Runs({"run": "result store positive 2.3125e-14 2.31e-14 0.1 3.2\n"}))
    found = literal_task(tmp_path / "run").perform("ngspice")
    assert found == Strike(POSITIVE, 2.31e-14, 0.1, 3.2)


@pytest.mark.parametrize("log, count", [("", 0), (HELD + HELD, 2)])
def test_literal_run_without_one_result_line_fails(tmp_path, monkeypatch, log, count):
    monkeypatch.setattr(strike, "run", Runs({"run": log}))
    with pytest.raises(StrikeError, match=f"{count} results for one run"):
        literal_task(tmp_path / "run").perform("ngspice")


# ---------------------------------------------------------------- fast method

def fast_task(folder):
    netlist = read(TINY)
    return strike.FastTask(folder, netlist, inject(netlist), None, CORNER, strike.history(1), ["store"],
                           [POSITIVE, NEGATIVE], CHARGE)


def test_stalled_strike_takes_the_verdict_of_its_repeat(tmp_path, monkeypatch):
    runs = Runs({"strikes": stalled(), "strikes_again00": UNSTRUCK + FLIPPED})
    monkeypatch.setattr(strike, "run", runs)
    outcome = fast_task(tmp_path).strike("ngspice", SETTLED, [POSITIVE, NEGATIVE], CHARGE)
    assert runs.folders == ["strikes", "strikes_again00"]
    assert outcome.repeated == ["store:negative"]
    assert not outcome.lost
    assert outcome.judged == [Judged(POSITIVE, False, False), Judged(NEGATIVE, True, True)]


def test_repeat_that_stalls_again_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(strike, "run", Runs({"strikes": stalled(), "strikes_again00": stalled()}))
    with pytest.raises(RunError, match="stalled"):
        fast_task(tmp_path).strike("ngspice", SETTLED, [POSITIVE, NEGATIVE], CHARGE)


def test_stall_without_a_repeat_is_left_without_a_verdict(tmp_path, monkeypatch):
    runs = Runs({"strikes": stalled()})
    monkeypatch.setattr(strike, "run", runs)
    task = fast_task(tmp_path)
    task.repeat = None
    outcome = task.strike("ngspice", SETTLED, [POSITIVE, NEGATIVE], CHARGE)
    assert runs.folders == ["strikes"]
    assert outcome.stalled == [NEGATIVE] and outcome.repeated == []
    assert outcome.judged == [Judged(POSITIVE, False, False)]


def test_missing_result_line_is_counted_in_the_message(tmp_path, monkeypatch):
    monkeypatch.setattr(strike, "run", Runs({"strikes": UNSTRUCK + HELD}))
    with pytest.raises(StrikeError, match="strikes: 2 results for 3 runs$"):
        fast_task(tmp_path).strike("ngspice", SETTLED, [POSITIVE, NEGATIVE], CHARGE)


# ---------------------------------------------------------------- methods compared

def hand_upset(fault, stored):
    """A positive strike upsets a low store, which holds 1, and a negative one a high store."""
    return fault.net == "store" and stored == (1 if fault.polarity == "positive" else 0)


def test_methods_agree_on_the_defect_free_store(tmp_path):
    netlist = read(TINY)
    cells = vulnerability.cells_of(netlist, [], set())
    report = vulnerability.compare_methods(netlist, cells, CORNER, tmp_path, os.cpu_count(), ["store"], CHARGE)
    assert report.cells == ["none"]
    assert report.count == 2 * 2
    assert (report.upsets, report.early) == (2, 0)
    assert report.differences == []
    assert set(report.cpu) == set(vulnerability.METHODS)


def hand_verdicts(differing, wrong):
    """Verdicts by the hand rule, early verdicts held, with one method wrong on store:negative with 1 stored.

    A task's method is read from its folder, WORK/METHOD/CELL/STORED.
    """
    def timed(tasks, jobs, stage="strikes"):
        verdicts = []
        for task in tasks:
            if isinstance(task, strike.LiteralTask):
                level = VDD * task.stored
                final = VDD - level if task.fault and hand_upset(task.fault, task.stored) else level
                injected = task.fault.sign * task.charge if task.fault else 0.0
                verdicts.append(Strike(task.fault, injected, level, final))
                continue
            judged = []
            for fault in task.faults:
                upset = hand_upset(fault, task.stored)
                if Path(task.folder).parts[-3] == differing and task.stored == 1 and fault == NEGATIVE:
                    judged.append(Judged(fault, *wrong))
                else:
                    judged.append(Judged(fault, False, upset))
            verdicts.append(StateOutcome(task.stored, False, judged))
        return verdicts, 1.0

    return timed


@pytest.mark.parametrize("wrong", [(True, False), (False, True)], ids=["early", "settled"])
@pytest.mark.parametrize("method", ["fast-fine", "fast"])
def test_one_differing_strike_is_named_once(tmp_path, monkeypatch, method, wrong):
    monkeypatch.setattr(vulnerability, "timed", hand_verdicts(method, wrong))
    netlist = read(TINY)
    cells = vulnerability.cells_of(netlist, [], set())
    report = vulnerability.compare_methods(netlist, cells, CORNER, tmp_path, 1, ["store"], CHARGE)
    assert (report.count, report.upsets, report.early) == (4, 2, 2)
    [difference] = report.differences
    assert difference.startswith(f"{method} none 1 store:negative: {wrong + (False,)} against literal "
                                 "(False, False, False)")
