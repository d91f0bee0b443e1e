# ----------------------------------------------------------------------------
# test_study.py : netlists, defects, production test and coverage
# ----------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from shade.characterise import deck
from shade.characterise.measure import MeasureError
from shade.characterise.run import RunError
from shade.study import production, runner
from shade.study.defects import defect_set, expected_count, external_bridges, inject, opens
from shade.study.figures import FigureError, defect_coverage
from shade.study.netlist import NetlistError, parse, read

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
TINY      = CASES / "study" / "tiny_latch.cdl"
PLAIN     = CASES / "latch" / "shade33_dlat_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "shade33_dlat_1.spice"
SCHEMATIC = ROOT / "cells" / "shade33_dlat_1.cdl"
STANDIN   = CASES / "study" / "tmr_standin.cdl"
CORNER    = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")
VDD       = 3.3


def subckt(*lines, ports="Q D GATE VDD VSS"):
    return "\n".join([f".subckt cell {ports}", *lines, ".ends cell", ""])


# ---------------------------------------------------------------- reading

def test_tiny_latch_is_read():
    netlist = read(TINY)
    assert netlist.name == "tiny_latch"
    assert netlist.ports == ["Q", "D", "GATE", "VDD", "VSS"]
    assert len(netlist.devices) == 8
    assert sorted(netlist.internal) == ["d_n", "gate_n", "store"]


def test_plain_latch_netlist_is_read_with_its_capacitors():
    text = PLAIN.read_text().replace(".ends", "Cw0 D GATE 7.23e-17\nCw1 store store_n 1.02883e-15\n.ends")
    netlist = parse(text, "plain")
    assert len(netlist.devices) == 12
    assert len(netlist.passives) == 2
    assert sorted(netlist.internal) == ["gate_n", "stack_n", "stack_p", "store", "store_n"]


def test_continuation_lines_are_joined():
    netlist = parse(subckt("X0 Q D VSS VSS sg13_hv_nmos", "+ w=0.74u l=0.45u"))
    assert netlist.lines[1] == "X0 Q D VSS VSS sg13_hv_nmos w=0.74u l=0.45u"


@pytest.mark.parametrize("text, message", [
    (subckt("X0 Q D VSS sg13_hv_nmos"), "cannot read device"),
    (subckt("X0 Q D VSS VSS sg13_lv_nmos w=1u"), "neither sg13_hv_nmos"),
    (subckt("X0 Q D VSS VSS sg13_hv_nmos w0.74u"), "cannot read parameter"),
    (subckt("X0 Q D VSS VSS sg13_hv_nmos", "L1 Q D 1n"), "cannot read 'L1"),
    (subckt("X0 Q D VSS VSS sg13_hv_nmos", "C1 Q D"), "cannot read 'C1"),
    (subckt("X0 Q D VSS VSS sg13_hv_nmos", "x0 Q D VDD VDD sg13_hv_pmos"), "used twice"),
    (subckt("C1 Q D 1f"), "no transistors"),
    ("X0 Q D VSS VSS sg13_hv_nmos\n" + subckt("X1 Q D VSS VSS sg13_hv_nmos"), "outside the subcircuit"),
    (".subckt cell Q D\nX0 Q D VSS VSS sg13_hv_nmos\n", "no .ends"),
    (subckt("X0 Q D VSS VSS sg13_hv_nmos") + subckt("X1 Q D VSS VSS sg13_hv_nmos"), "a second .subckt"),
    ("+ w=1u\n" + subckt("X0 Q D VSS VSS sg13_hv_nmos"), "continuation"),
    ("* nothing\n", "no .subckt"),
    (subckt("X0 Q D VSS VSS sg13_hv_nmos", ports="Q D Q VDD VSS"), "named twice"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        parse(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read(tmp_path / "absent.spice")


# ---------------------------------------------------------------- source rule

INVERTER = "X1 Q A VSS VSS sg13_hv_nmos"


def test_source_is_the_terminal_nearer_the_rail_in_either_order():
    written = parse(subckt(INVERTER, "X2 A GATE n1 VSS sg13_hv_nmos", "X3 n1 D VSS VSS sg13_hv_nmos"))
    swapped = parse(subckt(INVERTER, "X2 n1 GATE A VSS sg13_hv_nmos", "X3 VSS D n1 VSS sg13_hv_nmos"))
    assert {defect.name for defect in opens(written)} == {defect.name for defect in opens(swapped)}
    assert "open:nmos:GATE:n1:A" in {defect.name for defect in opens(swapped)}
    assert "open:nmos:D:VSS:n1" in {defect.name for defect in opens(swapped)}


def test_tie_is_broken_by_the_written_source_without_a_schematic():
    forward = opens(parse(subckt("X0 D GATE Q VSS sg13_hv_nmos")))
    backward = opens(parse(subckt("X0 Q GATE D VSS sg13_hv_nmos")))
    assert [defect.name for defect in forward] == ["open:nmos:GATE:Q:D"]
    assert [defect.name for defect in backward] == ["open:nmos:GATE:D:Q"]


def test_tie_is_broken_by_the_schematic():
    schematic = parse(subckt("MN0 D GATE Q VSS sg13_hv_nmos"))
    extracted = parse(subckt("X0 Q GATE D VSS sg13_hv_nmos"))
    [defect] = opens(extracted, schematic)
    assert defect.name == "open:nmos:GATE:Q:D"
    assert defect.terminal == "drain"


def test_tie_without_its_device_in_the_schematic_fails():
    schematic = parse(subckt("MN0 D D Q VSS sg13_hv_nmos"))
    with pytest.raises(NetlistError, match="ties and the schematic gives 0 sources"):
        opens(parse(subckt("X0 Q GATE D VSS sg13_hv_nmos")), schematic)


def test_extracted_plain_latch_gives_the_schematic_defect_names():
    schematic = read(Path(__file__).resolve().parent.parent / "cells" / "shade33_dlat_1.cdl")
    extracted = parse(PLAIN.read_text().replace("X2 D GATE store", "X2 store GATE D"), "extracted")
    assert [d.name for d in defect_set(extracted, schematic)] == [d.name for d in defect_set(schematic)]


# ---------------------------------------------------------------- defect set

def test_defect_counts_follow_the_plan():
    tiny, plain = read(TINY), read(PLAIN)
    assert len(defect_set(tiny)) == expected_count(tiny) == 26
    assert len(defect_set(plain)) == expected_count(plain) == 47


def test_defects_are_grouped_and_named_once():
    defects = defect_set(read(TINY))
    kinds = [defect.kind for defect in defects]
    assert kinds == ["open"] * 8 + ["bridge"] * 18
    assert len({defect.name for defect in defects}) == 26
    assert [defect.name for defect in external_bridges(read(TINY))][:5] == [
        "bridge:d_n:Q", "bridge:d_n:D", "bridge:d_n:GATE", "bridge:d_n:VDD", "bridge:d_n:VSS"]


def test_parallel_devices_are_numbered():
    netlist = parse(subckt("X0 Q D VSS VSS sg13_hv_nmos", "X1 Q D VSS VSS sg13_hv_nmos"))
    assert [defect.name for defect in opens(netlist)] == ["open:nmos:D:VSS:Q", "open:nmos:D:VSS:Q:2"]


# ---------------------------------------------------------------- injection

def test_open_moves_the_source_onto_a_resistor():
    netlist = parse(subckt("X0 VSS GATE stack VSS sg13_hv_nmos", "X1 stack D Q VSS sg13_hv_nmos"))
    defect = next(defect for defect in opens(netlist) if defect.device == "X0")
    assert defect.name == "open:nmos:GATE:VSS:stack"
    injected = parse(inject(netlist, defect))
    assert injected.device("X0").drain == "defect_open"
    assert [(passive.name, passive.nodes) for passive in injected.passives] == [("Rdefect", ("VSS", "defect_open"))]
    assert "Rdefect VSS defect_open 1e+07" in injected.lines


def test_bridge_adds_one_ohm_before_ends():
    netlist = read(TINY)
    defect = next(defect for defect in defect_set(netlist) if defect.name == "bridge:gate_n:VSS")
    lines = inject(netlist, defect).splitlines()
    assert lines[-2:] == ["Rdefect gate_n VSS 1", ".ENDS"]


def test_schematic_devices_become_subcircuit_calls():
    text = inject(read(TINY))
    assert "XMN0 gate_n GATE VSS VSS sg13_hv_nmos" in text
    assert not any(line.startswith("MN") for line in text.splitlines())


def test_injection_into_a_netlist_that_uses_the_defect_names_fails():
    netlist = parse(subckt("X0 Q D defect_open VSS sg13_hv_nmos"))
    with pytest.raises(NetlistError, match="already used"):
        inject(netlist, defect_set(netlist)[0])


# ---------------------------------------------------------------- sequence

def test_ideal_latch_follows_the_sequence():
    sequence = production.Sequence()
    times, levels = zip(*sequence.ideal())
    assert times == pytest.approx((0.0, 22.05, 42.05, 60.05, 80.05))
    assert levels == (0, 1, 0, 1, 0)
    assert sequence.gate == [(10.0, 0), (20.0, 1), (30.0, 0), (40.0, 1), (50.0, 0), (60.0, 1), (70.0, 0), (80.0, 1),
                             (90.0, 0)]
    assert sequence.data[:5] == [(10.3, 1), (11.0, 0), (11.5, 1), (19.7, 0), (22.0, 1)]
    assert sequence.pwl(sequence.gate, VDD).startswith("0.0n 3.3 10.0n 3.3 10.1n 0 ")
    assert sequence.stop_ns == 100.0


def test_each_value_is_held_after_a_write_while_open_and_after_a_write_as_gate_opens():
    sequence = production.Sequence()
    writes = dict(enumerate(sequence.writes))
    for value in (0, 1):
        modes = [mode for cycle, (written, mode) in writes.items() if written == value]
        assert production.WHILE_OPEN in modes and production.AS_OPENING in modes

    # a write as GATE opens finds D at the new value already
    for cycle, (value, mode) in writes.items():
        rise = cycle * 20
        level = [new for start, new in sequence.data if start < rise][-1] if cycle else value
        changes = [start for start, new in sequence.data if rise <= start < rise + 10]
        if mode == production.AS_OPENING:
            assert level == value and not changes
        elif mode == production.WHILE_OPEN:
            assert level == 1 - value and changes == [rise + production.WRITE_NS]


def test_every_hold_disturbs_the_store_with_d_back_for_half_a_nanosecond():
    sequence = production.Sequence()
    for cycle, value in enumerate(sequence.written):
        fall = cycle * 20 + 10
        hold = [(round(start - fall, 9), new) for start, new in sequence.data if fall < start < fall + 10]
        assert hold[:3] == [(0.3, 1 - value), (1.0, value), (1.5, 1 - value)]
        assert all(new == value for _, new in hold[3:])


@pytest.mark.parametrize("shift", [-0.2, 0.2])
def test_hold_shift_moves_every_hold_edge_and_no_write(shift):
    nominal, shifted = production.Sequence(), production.Sequence(hold_shift_ns=shift)
    assert shifted.gate == nominal.gate
    for (start, level), (moved, same) in zip(nominal.data, shifted.data):
        in_hold = (start % 20) >= 10
        assert same == level
        assert moved == pytest.approx(start + shift if in_hold else start)


@pytest.mark.parametrize("shift", [-0.21, 0.21])
def test_hold_shift_onto_a_gate_edge_fails(shift):
    with pytest.raises(production.ProductionError, match="onto a GATE edge"):
        production.Sequence(hold_shift_ns=shift)


@pytest.mark.parametrize("writes, message", [
    (((1, production.WHILE_OPEN), (0, production.AS_OPENING)), "operating point"),
    (((0, production.START), (0, production.AS_OPENING)), "change the stored value"),
    (((0, production.START), (1, "later")), "operating point"),
])
def test_bad_write_list_fails(writes, message):
    with pytest.raises(production.ProductionError, match=message):
        production.Sequence(writes)


def test_extracted_plain_latch_loses_a_held_one_with_stack_p_pulled_low(tmp_path):
    # MP3 draws the held 1 down to 1.59 V, just above the forward inverter's
    # threshold, and only a disturbed hold tips it over
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing; run make extract"
    bridges = ["bridge:stack_p:GATE", "bridge:stack_p:VSS"]
    outcome = runner.production_test(EXTRACTED, CORNER, tmp_path, 3, SCHEMATIC, only=bridges)
    assert [row.defect for row in outcome.rows] == bridges
    for row in outcome.rows:
        assert row.verdict.detected, f"{row.defect} escapes, wrong for {row.verdict.longest_ns:.3f} ns"
        assert row.verdict.longest_ns > 8


# ---------------------------------------------------------------- operating point

FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_operating_point_from_the_transient_fallback_is_accepted():
    assert production.fallback_only(FALLBACK + "Initial Transient Solution\n")


@pytest.mark.parametrize("log", [
    FALLBACK.replace("Note: Transient op finished successfully\n", "Error: Transient op failed, timestep too small\n"),
    FALLBACK.replace("Note: Transient op finished successfully\n", ""),
    FALLBACK + "Warning: vd: no DC value, transient time 0 value used\n",
    "Note: Transient op finished successfully\n",
    "",
], ids=["fallback failed", "no end", "another warning", "no stepping failed", "empty"])
def test_other_operating_point_logs_are_not_accepted(log):
    assert not production.fallback_only(log)


def test_run_whose_failure_is_not_the_fallback_still_fails(tmp_path):
    def simulate(task, program):
        raise RunError("ngspice in run: Warning: source stepping failed", FALLBACK.replace("finished", "stopped"))

    with pytest.raises(RunError, match="source stepping failed"):
        production.run_study(None, "ngspice", simulate)


def test_bridge_between_nets_held_by_off_devices_is_tested(tmp_path):
    # gmin and source stepping both fail on this bridge of the TMR stand-in
    bridge = "bridge:stack_p_a:vote_n"
    outcome = runner.production_test(STANDIN, CORNER, tmp_path, 2, only=[bridge])
    log = (tmp_path / "001" / "deck.log").read_text()
    assert "Warning: source stepping failed" in log and "Transient op finished successfully" in log
    [row] = outcome.rows
    assert row.defect == bridge and not row.verdict.detected
    assert 0 < row.verdict.longest_ns < 1


def test_bench_names_the_latch_ports_and_rail_resistors():
    text = production.bench_deck(read(TINY), Path("/tmp/latch.spice"), CORNER)
    assert "xdut q d gate vdd vss tiny_latch" in text
    assert "rsupply supply vdd 10" in text and "rground vss 0 10" in text
    assert "tran 0.01n 100n 0 0.05n" in text


def test_netlist_without_latch_ports_fails():
    with pytest.raises(production.ProductionError, match="a latch has"):
        production.bench_deck(parse(subckt(INVERTER, ports="Q A VDD VSS")), Path("x"), CORNER)


# ---------------------------------------------------------------- verdict

def write_q(folder, stretches, stop=100.0, heading="time v(q)", step=0.01):
    """q.txt of the ideal latch with Q inverted over the given stretches."""
    sequence = production.Sequence()
    time = np.arange(0.0, stop + step / 2, step)
    ideal = np.zeros_like(time)
    for start, level in sequence.ideal():
        ideal[time >= start] = level
    for start, end in stretches:
        inside = (time >= start) & (time < end)
        ideal[inside] = 1 - ideal[inside]
    rows = [heading] + [f"{t * 1e-9:.12e} {level * VDD:.6e}" for t, level in zip(time, ideal)]
    Path(folder, "q.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("wrong_ns, found", [(4.9, False), (5.1, True)])
def test_detection_rule_at_a_quarter_period(tmp_path, wrong_ns, found):
    write_q(tmp_path, [(12.0, 12.0 + wrong_ns)])
    verdict = production.verdict(tmp_path, VDD)
    assert verdict.longest_ns == pytest.approx(wrong_ns, abs=0.02)
    assert verdict.detected is found


def test_detection_rule_in_isolation():
    assert not production.detected(4.9)
    assert not production.detected(5.0)
    assert production.detected(5.1)


@pytest.mark.parametrize("stretches", [[(2.0, 5.0), (30.0, 36.0)], [(2.0, 8.0), (30.0, 33.0)]])
def test_longest_wrong_stretch_is_picked_in_either_order(tmp_path, stretches):
    write_q(tmp_path, stretches)
    verdict = production.verdict(tmp_path, VDD)
    longest = max(stretches, key=lambda stretch: stretch[1] - stretch[0])
    assert verdict.longest_ns == pytest.approx(6.0, abs=0.02)
    assert verdict.from_ns == pytest.approx(longest[0], abs=0.02)


@pytest.mark.parametrize("intervals", [[(1.0, 4.0), (10.0, 16.0)], [(10.0, 16.0), (1.0, 4.0)]])
def test_longest_interval_in_either_order(intervals):
    assert production.longest(intervals) == (6.0, 10.0)


def test_wrong_intervals_join_at_a_common_edge():
    actual = [(0.0, 1)]
    ideal = [(0.0, 0), (3.0, 0), (5.0, 1)]
    assert production.wrong_intervals(actual, ideal, 10.0) == [(0.0, 5.0)]


def test_missing_measure_fails(tmp_path):
    write_q(tmp_path, [], heading="time v(d)")
    with pytest.raises(MeasureError, match="columns"):
        production.verdict(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="was not written"):
        production.verdict(tmp_path, VDD)


def test_garbled_waveform_fails(tmp_path):
    write_q(tmp_path, [])
    path = tmp_path / "q.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="q.txt:201"):
        production.verdict(tmp_path, VDD)


def test_waveform_that_stops_early_fails(tmp_path):
    write_q(tmp_path, [], stop=30.0)
    with pytest.raises(MeasureError, match="not 0 to 100"):
        production.verdict(tmp_path, VDD)


# ---------------------------------------------------------------- coverage

def test_coverage_with_equal_weights():
    detections = {f"defect{number}": number < 22 for number in range(26)}
    assert defect_coverage(detections) == pytest.approx(22 / 26, abs=1e-12)


def test_coverage_with_stated_weights():
    assert defect_coverage({"a": True, "b": False}, {"a": 0.25, "b": 0.75}) == pytest.approx(0.25)
    assert defect_coverage({"a": False, "b": True}, {"a": 0.25, "b": 0.75}) == pytest.approx(0.75)


@pytest.mark.parametrize("detections, weights, message", [
    ({}, None, "no defects"),
    ({"a": True, "b": False}, {"a": 0.5, "b": 0.6}, "sum to"),
    ({"a": True, "b": False}, {"a": 1.0, "b": 0.0}, "in \\(0, 1\\]"),
    ({"a": True}, {"b": 1.0}, "different defects"),
])
def test_bad_coverage_input_fails(detections, weights, message):
    with pytest.raises(FigureError, match=message):
        defect_coverage(detections, weights)


# ---------------------------------------------------------------- runner

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on the PATH"):
        runner.production_test(TINY, CORNER, tmp_path / "work", 1, only=["bridge:gate_n:VSS"])


def test_netlist_that_ngspice_rejects_fails(tmp_path):
    broken = tmp_path / "broken.cdl"
    broken.write_text(TINY.read_text().replace("MN3 Q store VSS VSS sg13_hv_nmos w=0.74u",
                                               "MN3 Q store VSS VSS sg13_hv_nmos w=wide"))
    with pytest.raises(RunError, match="ngspice"):
        runner.production_test(broken, CORNER, tmp_path / "work", 2, only=["bridge:gate_n:VSS"])


def test_flow_through_cell_stops_the_run(tmp_path):
    inverting = tmp_path / "inverting.cdl"
    inverting.write_text(TINY.read_text().replace("Q store VSS", "Q d_n VSS").replace("Q store VDD", "Q d_n VDD"))
    with pytest.raises(runner.StudyError, match="defect-free tiny_latch fails the test"):
        runner.production_test(inverting, CORNER, tmp_path / "work", 2, only=["bridge:gate_n:VSS"])


def test_unknown_defect_name_fails(tmp_path):
    with pytest.raises(runner.StudyError, match="no defect named"):
        runner.production_test(TINY, CORNER, tmp_path / "work", 1, only=["bridge:gate_n:VPP"])


def outcome():
    verdicts = [production.Verdict(0.2, 42.05, False), production.Verdict(9.563, 30.588, True)]
    rows = [runner.Row("open:nmos:GATE:VSS:gate_n", verdicts[0]), runner.Row("bridge:gate_n:VSS", verdicts[1])]
    return runner.Outcome("tiny_latch", "tt", production.Verdict(0.207, 22.05, False), rows, 1.5)


def shifted(found):
    rows = [runner.Row(row.defect, production.Verdict(row.verdict.longest_ns, row.verdict.from_ns, found[row.defect]))
            for row in outcome().rows]
    return runner.Outcome("tiny_latch", "tt", outcome().clean, rows, 1.4, 0.2)


@pytest.mark.parametrize("found, names", [
    ({"open:nmos:GATE:VSS:gate_n": False, "bridge:gate_n:VSS": True},  []),
    ({"open:nmos:GATE:VSS:gate_n": True,  "bridge:gate_n:VSS": True},  ["open:nmos:GATE:VSS:gate_n"]),
    ({"open:nmos:GATE:VSS:gate_n": False, "bridge:gate_n:VSS": False}, ["bridge:gate_n:VSS"]),
])
def test_marginal_defects_change_their_verdict_in_either_direction(found, names):
    assert runner.marginal(outcome(), shifted(found)) == names


def test_shifted_test_of_other_defects_fails():
    other = shifted({"open:nmos:GATE:VSS:gate_n": False, "bridge:gate_n:VSS": True})
    other.rows = other.rows[:1]
    with pytest.raises(runner.StudyError, match="hold different defects"):
        runner.marginal(outcome(), other)


def test_summary_names_the_marginal_defects(tmp_path):
    found = {"open:nmos:GATE:VSS:gate_n": True, "bridge:gate_n:VSS": True}
    runner.write_summary(tmp_path / "summary.toml", outcome(), "python -m shade.study test x", "x.cdl", shifted(found))
    summary = tomllib.loads((tmp_path / "summary.toml").read_text())
    assert summary["marginal"] == ["open:nmos:GATE:VSS:gate_n"]
    assert (summary["hold_shift_ns"], summary["shifted_detected"]) == (0.2, 2)


def test_table_and_summary_are_written(tmp_path):
    runner.write_table(tmp_path / "defects.csv", outcome())
    runner.write_summary(tmp_path / "summary.toml", outcome(), "python -m shade.study test x", "x.cdl")
    assert (tmp_path / "defects.csv").read_text().splitlines()[1:] == [
        "defect,detected,longest_wrong_ns,wrong_from_ns",
        "open:nmos:GATE:VSS:gate_n,0,0.200,42.050",
        "bridge:gate_n:VSS,1,9.563,30.588",
    ]
    summary = tomllib.loads((tmp_path / "summary.toml").read_text())
    assert summary["defect_count"] == 2 and summary["detected"] == 1
    assert summary["dc_pct"] == pytest.approx(50.0)
    assert summary["seed"] == production.SEED and summary["corner"] == "tt"
    assert summary["commit"]


def test_command_lists_the_defects():
    listed = subprocess.run([sys.executable, "-m", "shade.study", "list", str(TINY)],
                            capture_output=True, text=True, check=True)
    assert len(listed.stdout.split()) == 26


def test_command_on_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(TINY.read_text().replace("MN1 d_n D VSS VSS", "MN1 d_n D VSS"))
    finished = subprocess.run([sys.executable, "-m", "shade.study", "test", str(garbled), "--out", str(tmp_path)],
                              capture_output=True, text=True)
    assert finished.returncode == 1
    assert "neither sg13_hv_nmos" in finished.stderr
    assert not (tmp_path / "defects.csv").exists()
