# ----------------------------------------------------------------------------
# test_register_bench.py : register and latch timing against OpenSTA
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from shade import liberty_reader, logic
from shade.block import register, register_bench
from shade.block.critical_path import PathError
from shade.block.register import RegisterError
from shade.block.register_bench import CASES, CIRCUITS, BenchError, Found, search
from shade.characterise import deck, run
from shade.characterise.measure import MeasureError

ROOT      = Path(__file__).resolve().parent.parent
TYPICAL   = ROOT / "lib" / "shade33_tt_3p30V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
MAP       = ROOT / "block" / "platform" / "cells_register.v"
CORNER    = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")
VDD       = CORNER.vdd
STEP_NS   = 2 * register_bench.SPAN_NS / 2 ** register_bench.STEPS


def circuit(name):
    return next(item for item in CIRCUITS if item.name == name)


def case(name, kind, rising):
    return next(item for item in CASES if item.circuit.name == name and item.kind == kind and item.rising == rising)


# ---------------------------------------------------------------- search

def thresholds_pass(thresholds, calls=None):
    """A stand-in for the transistors: each case passes from its threshold up."""
    def passes(label, runs):
        if calls is not None:
            calls.append(label)
        return [[value >= threshold for value, threshold in zip(values, thresholds)] for values in runs]
    return passes


def test_search_brackets_each_need_within_a_step():
    thresholds = [0.013 * number - 0.1 for number in range(len(CASES))]
    calls = []
    found = search([value + 0.05 for value in thresholds], thresholds_pass(thresholds, calls))
    assert calls == ["bounds"] + [f"step_{step:02d}" for step in range(register_bench.STEPS)]
    for item, threshold in zip(found, thresholds):
        assert item.lower < threshold <= item.upper
        assert item.upper - item.lower == pytest.approx(STEP_NS)
        assert item.works
        assert item.spare_ps == pytest.approx(50, abs=STEP_NS * 1e3)


def test_openstas_value_just_short_of_the_need_fails_and_just_past_it_works():
    thresholds = [0.02] * len(CASES)
    short = search([0.02 - 1e-5] * len(CASES), thresholds_pass(thresholds))
    past = search([0.02 + 1e-5] * len(CASES), thresholds_pass(thresholds))
    assert not any(item.works for item in short)
    assert all(item.spare_ps < 0 for item in short)
    assert all(item.works for item in past)
    assert all(0 <= item.spare_ps < STEP_NS * 1e3 for item in past)


def test_case_that_passes_a_span_below_openstas_value_fails():
    thresholds = [0.0] * len(CASES)
    thresholds[3] = -0.3
    with pytest.raises(BenchError, match=f"{CASES[3]} passes 0.256 ns below"):
        search([0.0] * len(CASES), thresholds_pass(thresholds))


def test_case_that_fails_a_span_above_openstas_value_fails():
    thresholds = [0.0] * len(CASES)
    thresholds[5] = 0.3
    with pytest.raises(BenchError, match=f"{CASES[5]} fails 0.256 ns above"):
        search([0.0] * len(CASES), thresholds_pass(thresholds))


def test_search_needs_a_value_for_every_case():
    with pytest.raises(BenchError, match="OpenSTA values for"):
        search([0.0] * (len(CASES) - 1), thresholds_pass([0.0] * len(CASES)))


# ---------------------------------------------------------------- figures

def found(spares_ps):
    return [Found(CASES[number], 0.0, 0.01, 0.01 + spare / 1e3, spare >= 0) for number, spare in enumerate(spares_ps)]


@pytest.mark.parametrize("spares, least", [([3.0, -2.0, 7.0], "-2.0"), ([-2.0, 3.0, -5.0], "-5.0")],
                         ids=["least in the middle", "least last"])
def test_figures_count_the_optimistic_cases_and_take_the_least_spare(spares, least):
    lines = register_bench.figures(found(spares))
    assert lines[0] == "cases = 3"
    assert lines[1] == f"optimistic_cases = {sum(spare < 0 for spare in spares)}"
    assert lines[2] == f"least_spare_ps = {least}"


def test_table_marks_a_case_that_fails_at_openstas_value():
    lines = register_bench.table(found([4.0, -1.5]))
    assert lines[1].endswith("works") and lines[2].endswith("FAILS")
    assert str(CASES[1]) in lines[2]


# ---------------------------------------------------------------- drives

def midpoint(points, rising):
    times, values = zip(*points)
    level = VDD / 2
    for (before, low), (after, high) in zip(points, points[1:]):
        if (low < level <= high) if rising else (low > level >= high):
            return before + (level - low) * (after - before) / (high - low)
    raise AssertionError("no crossing")


@pytest.mark.parametrize("kind, moved", [("setup", 5.0 - 0.03), ("hold", 5.0 + 0.03)])
def test_setup_moves_d_before_the_clock_edge_and_hold_after(kind, moved):
    clock, data = register_bench.drives(case("register", kind, True), 0.03, VDD)
    assert midpoint(data, True) == pytest.approx(moved)
    assert midpoint(clock[4:], True) == pytest.approx(register_bench.EDGE_NS)


def test_register_is_primed_by_a_clock_pulse_and_the_latch_closes_once():
    clock, _ = register_bench.drives(case("register", "hold", False), 0.0, VDD)
    assert clock[0] == (0.0, 0.0)
    assert midpoint(clock, True) == pytest.approx(register_bench.PRIMING_NS[0])
    assert midpoint(clock[2:], False) == pytest.approx(register_bench.PRIMING_NS[1])
    gate, data = register_bench.drives(case("latch", "hold", False), 0.0, VDD)
    assert gate[0] == (0.0, VDD) and len(gate) == 3
    assert midpoint(gate, False) == pytest.approx(register_bench.EDGE_NS)
    assert data[0] == (0.0, VDD)


def test_value_beyond_the_reach_fails():
    with pytest.raises(BenchError, match="beyond the bench's reach"):
        register_bench.drives(CASES[0], register_bench.REACH_NS + 0.001, VDD)


# ---------------------------------------------------------------- circuits

def spice_connections(item):
    """Each instance of a case's copy in ngspice as {pin: net}, from its cell's port order."""
    cells = {name: logic.load(name) for name in register_bench.NETLIST_CELLS}
    found = {}
    for line in register_bench.circuit_lines(item, cells):
        fields = line.split()
        if fields[0].startswith("x"):
            pins = [pin for pin in cells[fields[-1]].ports if pin not in ("VDD", "VSS")]
            found[fields[0][1:]] = dict(zip(pins, fields[1:]))
    return found


def verilog_connections(item):
    found = {}
    for match in re.finditer(r"^\s*shade33_\w+ (\w+) \((.*)\);$", register_bench.verilog(item.circuit), re.M):
        found[match.group(1)] = dict(re.findall(r"\.(\w+)\((\w+)\)", match.group(2)))
    return found


# The Verilog's ports C and D are the ngspice copy's sources.
@pytest.mark.parametrize("name", [circuit.name for circuit in CIRCUITS])
def test_ngspice_copy_and_verilog_connect_the_same_pins(name):
    item = case(name, "hold", True)
    sources = {"clock_source": "C", "data_source": "D", "q": "Q"}
    spice = {instance: {pin: sources.get(net, net) for pin, net in pins.items()}
             for instance, pins in spice_connections(item).items()}
    assert spice == verilog_connections(item)
    assert ("clock_buffer" in spice, "data_buffer" in spice) == (item.circuit.clock_buffer, item.circuit.data_buffer)
    assert ("master" in spice) == item.circuit.register


# ---------------------------------------------------------------- verdict

def waves(path, item, value, q, stop=None, stray=0.0):
    """A run file with the case's drives and the given Q over time."""
    stop = register_bench.EDGE_NS + register_bench.OBSERVE_NS if stop is None else stop
    time = np.linspace(0.0, stop, 4001)
    clock, data = register_bench.drives(item, value, VDD)
    columns = [time * 1e-9, np.interp(time, *zip(*clock)) + stray, np.interp(time, *zip(*data)), q(time)]
    lines = ["time " + " ".join(register_bench.PROBES)]
    lines += [" ".join(f"{number:.9g}" for number in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def held_then(end):
    return lambda time: np.where(time < 5.2, 0.0, end)


@pytest.mark.parametrize("end, passed", [(VDD * 0.991, True), (VDD * 0.989, False)],
                         ids=["just inside the band", "just outside"])
def test_setup_passes_when_q_ends_within_the_band_of_the_new_value(tmp_path, end, passed):
    item = case("register", "setup", True)
    assert register_bench.verdict(waves(tmp_path / "run.txt", item, 0.05, held_then(end)), item, 0.05, VDD) is passed


def test_hold_passes_when_q_ends_on_the_old_value(tmp_path):
    item = case("latch", "hold", True)
    assert register_bench.verdict(waves(tmp_path / "run.txt", item, 0.05, held_then(0.0)), item, 0.05, VDD)
    assert not register_bench.verdict(waves(tmp_path / "run.txt", item, 0.05, held_then(VDD)), item, 0.05, VDD)


def test_q_that_did_not_hold_the_old_value_fails(tmp_path):
    item = case("register", "setup", True)
    path = waves(tmp_path / "run.txt", item, 0.05, lambda time: np.full_like(time, VDD))
    with pytest.raises(MeasureError, match="before D moves"):
        register_bench.verdict(path, item, 0.05, VDD)


def test_run_that_ends_early_fails(tmp_path):
    item = CASES[0]
    path = waves(tmp_path / "run.txt", item, 0.05, held_then(VDD), stop=7.0)
    with pytest.raises(MeasureError, match="ends at 7"):
        register_bench.verdict(path, item, 0.05, VDD)


def test_clock_off_its_drive_fails(tmp_path):
    item = CASES[0]
    path = waves(tmp_path / "run.txt", item, 0.05, held_then(VDD), stray=0.01)
    with pytest.raises(MeasureError, match="clock strays"):
        register_bench.verdict(path, item, 0.05, VDD)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="was not written"):
        register_bench.verdict(tmp_path / "run.txt", CASES[0], 0.05, VDD)
    (tmp_path / "run.txt").write_text("time v(q)\n0 0\n1 0\n2 0\n3 0\n")
    with pytest.raises(MeasureError, match="columns"):
        register_bench.verdict(tmp_path / "run.txt", CASES[0], 0.05, VDD)


# ---------------------------------------------------------------- OpenSTA

@pytest.fixture(scope="module")
def accepted(tmp_path_factory):
    values = register_bench.sta_values(TYPICAL, tmp_path_factory.mktemp("sta"))
    return {str(item): value for item, value in zip(CASES, values)}


def constraint(kind, table):
    pin = liberty_reader.read(TYPICAL).subgroup("cell", "shade33_dlat_1").subgroup("pin", "D")
    arc = next(timing for timing in pin.subgroups("timing") if timing.value("timing_type") == kind)
    found = arc.table(table)
    return found.values[found.index_1.index(0.1)][found.index_2.index(0.1)]


# The latch alone with ideal 0.1 ns edges is the tables' own condition, so
# OpenSTA must give the table's entry at 0.1 ns on both axes.
@pytest.mark.parametrize("kind, rising", [("setup", True), ("setup", False), ("hold", True), ("hold", False)])
def test_latch_alone_takes_the_table_entry(accepted, kind, rising):
    table = "rise_constraint" if rising else "fall_constraint"
    assert accepted[str(case("latch", kind, rising))] == pytest.approx(constraint(f"{kind}_falling", table), abs=1e-4)


def test_register_alone_agrees_with_make_register(accepted, tmp_path):
    measured = register.measure("tt", TYPICAL, MAP, tmp_path)
    assert accepted[str(case("register", "setup", True))] == pytest.approx(measured.setup_rise, abs=1e-4)
    assert accepted[str(case("register", "setup", False))] == pytest.approx(measured.setup_fall, abs=1e-4)
    assert accepted[str(case("register", "hold", True))] == pytest.approx(measured.hold_rise, abs=1e-4)
    assert accepted[str(case("register", "hold", False))] == pytest.approx(measured.hold_fall, abs=1e-4)


def test_clock_buffer_moves_the_register_by_the_buffer_delay(accepted):
    buffered = accepted[str(case("register_clock_buffered", "hold", True))]
    alone = accepted[str(case("register", "hold", True))]
    assert 0.08 < buffered - alone < 0.3


def test_setup_report_without_one_latch_path_fails():
    with pytest.raises((RegisterError, PathError)):
        register.setup_of("Startpoint: garbled\n", circuit("register").closing_ns, circuit("register").arrival_ns)
    with pytest.raises(RegisterError, match="no single latch path"):
        register.setup_of((ROOT / "tests/cases/register/max_rise.rpt").read_text() * 2, 5.0, 4.0)


# The latch alone closes at half the period, with data 4 ns after the clock
# rises, so the same report gives a setup 5 ns less than the register's.
def test_setup_takes_the_circuits_closing_edge_and_arrival():
    text = (ROOT / "tests/cases/register/max_rise.rpt").read_text()
    latch = circuit("latch")
    assert register.setup_of(text, latch.closing_ns, latch.arrival_ns) == pytest.approx(register.setup_of(text))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="no Liberty file"):
        register_bench.sta_values(tmp_path / "shade33_tt_3p30V_25C.lib", tmp_path / "sta")


def test_missing_sta_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(BenchError, match="sta is not on PATH"):
        register_bench.sta_values(TYPICAL, tmp_path / "sta")


# ---------------------------------------------------------------- transistors

HAND = """* latch hold by hand
.lib {models} mos_tt
.temp 25
.option method=gear reltol=1e-4
.include {netlist}
vvdd vdd 0 3.3
vvss vss 0 0
vgate gate 0 pwl(0 3.3 {gate_start}n 3.3 {gate_stop}n 0)
vd d 0 pwl(0 0 {data_start}n 0 {data_stop}n 3.3)
xlatch q d gate vdd vss shade33_dlat_1
cq q 0 10f
.control
tran 0.005n 8n 0 0.02n
meas tran q_end find v(q) at=7.9n
quit
.endc
.end
"""


def hand_q(folder, hold_ns):
    """Q at the end of a hand-written run of the latch, D rising hold_ns after GATE falls."""
    ramp = 0.1 / 0.6
    text = HAND.format(models=deck.kit_root() / deck.MODELS, netlist=EXTRACTED / "shade33_dlat_1.spice",
                       gate_start=5.0 - ramp / 2, gate_stop=5.0 + ramp / 2,
                       data_start=5.0 + hold_ns - ramp / 2, data_stop=5.0 + hold_ns + ramp / 2)
    log = run.run(run.Task(folder, text), run.ngspice())
    return next(float(line.split("=")[1]) for line in log.splitlines() if line.startswith("q_end"))


# The latch alone at tt with D rising at its table hold, and 10 ps short of
# it, against a deck written here: the bench must keep Q low at the first
# and lose it at the second, as the hand deck does.
def test_transistor_verdicts_agree_with_a_hand_deck(tmp_path, monkeypatch):
    netlists = {name: EXTRACTED / f"{name}.spice" for name in register_bench.NETLIST_CELLS}
    assert all(path.is_file() for path in netlists.values()), "build/extracted is missing: run make lib"
    item = case("latch", "hold", True)
    hold = constraint("hold_falling", "rise_constraint")
    monkeypatch.setattr(register_bench, "CASES", [item])
    verdicts = register_bench.Transistors(CORNER, netlists, tmp_path / "bench").passes("check", [[hold], [hold - 0.01]])
    assert verdicts == [[True], [False]]
    assert hand_q(tmp_path / "at", hold) < 0.01 * VDD
    assert hand_q(tmp_path / "short", hold - 0.01) > 0.99 * VDD


# ---------------------------------------------------------------- planted fault

PLANTED = ROOT / "tests" / "faults" / "drop_data_capacitance_range.patch"


def bench_figures(liberty, work, capsys):
    assert register_bench.main(["--corner", "tt", "--liberty", str(liberty), "--work", str(work)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


# The register with buf_1 drivers at tt, holding D rising: the committed
# Liberty passes it, and with D's capacitance range removed it must fail.
def test_planted_data_pin_without_its_range_is_caught(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PLANTED)], cwd=tmp_path, check=True)
    monkeypatch.setattr(register_bench, "CASES", [case("register_buffered", "hold", True)])
    assert bench_figures(TYPICAL, tmp_path / "committed", capsys)["optimistic_cases"] == "0"
    planted = bench_figures(tmp_path / "lib" / TYPICAL.name, tmp_path / "planted", capsys)
    assert planted["optimistic_cases"] == "1"
    assert float(planted["least_spare_ps"]) < 0


# ---------------------------------------------------------------- command

def test_command_without_signoff_or_a_corner_fails(capsys):
    assert register_bench.main([], environment={}) == 1
    assert "signoff did not set SIGNOFF_NETLIST" in capsys.readouterr().err
    environment = {name: "x" for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                          "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    assert register_bench.main([], environment=environment) == 1
    assert "unreadable supply or temperature" in capsys.readouterr().err


def test_command_with_a_missing_netlist_fails(tmp_path, capsys):
    assert register_bench.main(["--corner", "tt", "--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "shade33_dlat_1.spice is missing" in capsys.readouterr().err


def test_command_with_an_unknown_corner_fails(tmp_path, capsys):
    assert register_bench.main(["--corner", "typical", "--work", str(tmp_path)]) == 1
    assert "no corner typical" in capsys.readouterr().err
