# ----------------------------------------------------------------------------
# test_study_strike.py : strike pulse, verdicts, search and vulnerability figures
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from shade.characterise import deck
from shade.characterise.run import RunError, Task, ngspice, run
from shade.study import figures, strike, vulnerability
from shade.study.defects import defect_set, inject
from shade.study.figures import FigureError
from shade.study.netlist import read
from shade.study.strike import Fault, Judged, StateOutcome, Strike, StrikeError

TESTS          = Path(__file__).resolve().parent
ROOT           = TESTS.parent
TINY           = TESTS / "cases" / "study" / "tiny_latch.cdl"
EXTRACTED      = ROOT / "build" / "extracted" / "shade33_dlat_1.spice"
PLAIN          = ROOT / "cells" / "shade33_dlat_1.cdl"
PLAIN_CHARGE   = 112.4023e-15
SEVEN_DIGITS   = TESTS / "faults" / "strike_seven_digits.patch"
CORNER         = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")
VDD            = 3.3
NETS           = ["d_n", "gate_n", "store"]
CHARGE         = 23.125e-15
COARSE_STEP_NS = 50.0
HIGH_C         = 40e-15
STEPS          = 7

POSITIVE = Fault("store", "positive")
NEGATIVE = Fault("store", "negative")


def trapezoid(points):
    return math.fsum((points[k][1] + points[k + 1][1]) / 2 * (points[k + 1][0] - points[k][0])
                     for k in range(len(points) - 1))


# ---------------------------------------------------------------- pulse

@pytest.mark.parametrize("points", ["fine", "coarse"])
@pytest.mark.parametrize("charge", [CHARGE, -CHARGE])
@pytest.mark.parametrize("start_s", [0.0, strike.LEAD_NS * 1e-9])
def test_pulse_integral_is_the_charge(points, charge, start_s):
    assert trapezoid(strike.pulse(charge, start_s, points)) == pytest.approx(charge, rel=1e-12, abs=0)


@pytest.mark.parametrize("points", ["fine", "coarse"])
def test_pulse_integral_at_a_microsecond_offset(points):
    # Times near 1 us round to about 2e-22 s, which moves the area by about 1e-12 of the charge.
    assert trapezoid(strike.pulse(CHARGE, 1030e-9, points)) == pytest.approx(CHARGE, rel=1e-11, abs=0)


@pytest.mark.parametrize("charge", [CHARGE, -CHARGE])
def test_double_exponential_integrates_to_the_charge(charge):
    time = np.linspace(0.0, 1e-9, 100001)
    current = np.array([strike.double_exponential(charge, value) for value in time])
    step = time[1] - time[0]
    simpson = step / 3 * (current[0] + current[-1] + 4 * current[1:-1:2].sum() + 2 * current[2:-1:2].sum())
    assert simpson == pytest.approx(charge, rel=1e-9)
    assert strike.double_exponential(charge, 0.0) == 0.0


def test_fine_pulse_peaks_near_nine_picoseconds():
    points = strike.pulse(CHARGE, 0.0, "fine")
    time, peak = max(points, key=lambda point: point[1])
    assert time == pytest.approx(9.2e-12, abs=1.1e-12)
    assert peak == pytest.approx(0.4725 * CHARGE / 15e-12, rel=0.01)


@pytest.mark.parametrize("points", ["fine", "coarse"])
def test_pulse_starts_and_ends_at_zero_current(points):
    found = strike.pulse(CHARGE, 1e-9, points)
    assert found[0] == (1e-9, 0.0)
    assert found[-1][1] == 0.0
    assert found[-1][0] == pytest.approx(1e-9 + strike.PULSE_SPAN_S, rel=1e-12)


@pytest.mark.parametrize("points", ["fine", "coarse"])
@pytest.mark.parametrize("start_ns", [1010.0, 10010.0])
def test_pwl_text_round_trips_at_an_offset(points, start_ns):
    values = strike.pulse(-CHARGE, start_ns * 1e-9, points)
    fields = strike.pwl_text(values).split()
    times = [float(text) for text in fields[0::2]]
    currents = [float(text) for text in fields[1::2]]
    assert list(zip(times, currents)) == [(0.0, 0.0)] + values
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_unknown_pulse_fails():
    with pytest.raises(StrikeError, match="no pulse named medium"):
        strike.pulse(CHARGE, 0.0, "medium")


# ---------------------------------------------------------------- charge check

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [0.981, 1.019])
def test_charge_within_two_percent_passes(sign, share):
    assert strike.charge_error(sign * share * CHARGE, sign * CHARGE) == pytest.approx(0.019, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [0.979, 1.021, -1.0, 0.0])
def test_charge_beyond_two_percent_fails(sign, share):
    with pytest.raises(StrikeError, match="injected"):
        strike.charge_error(sign * share * CHARGE, sign * CHARGE)


@pytest.mark.parametrize("measured, charge, message", [
    (CHARGE,   0.0,      "needs a charge"),
    (math.nan, CHARGE,   "injected"),
    (CHARGE,   math.nan, "injected"),
])
def test_missing_charge_fails(measured, charge, message):
    with pytest.raises(StrikeError, match=message):
        strike.charge_error(measured, charge)


# ---------------------------------------------------------------- result lines

LOG = """Circuit: * tiny_latch strikes from the settled state at tt, 3.3 V, 25 C
result none none 0 0 3.3 3.3
result store positive 2.3125e-14 2.3125E-14 -5.63561E-05 -5.9939E-07
result store negative 2.3125e-14 -2.3125E-14 3.3 3.3
ngspice-45 done
"""


def test_result_lines_are_read():
    found = strike.results(LOG, "run")
    assert [result.fault for result in found] == [None, POSITIVE, NEGATIVE]
    assert found[0] == Strike(None, 0.0, 3.3, 3.3)
    assert found[1].injected == pytest.approx(CHARGE)
    assert found[2].injected == pytest.approx(-CHARGE)
    assert found[1].final == pytest.approx(-5.9939e-07)


@pytest.mark.parametrize("line, message", [
    ("result store positive 2.3125e-14 2.3125E-1x -5.6E-05 -6E-07",   "unreadable result line"),
    ("result store sideways 2.3125e-14 2.3125E-14 -5.6E-05 -6E-07",   "unknown polarity sideways"),
    ("result store positive 2.3125e-14 2.3125E-14 -5.6E-05",          "unreadable result line"),
    ("result store positive 2.3125e-14 2.3125E-14 -5.6E-05 -6E-07 0", "unreadable result line"),
    ("result store",                                                  "unreadable result line"),
    ("result store positive 2.3125e-14 2.2637E-14 -5.6E-05 -6E-07",   "injected"),
    ("result store positive 2.3125e-14 2.3613E-14 -5.6E-05 -6E-07",   "injected"),
    ("result store positive 2.3125e-14 -2.3125E-14 -5.6E-05 -6E-07",  "injected"),
    ("result store negative 2.3125e-14 2.3125E-14 3.3 3.3",           "injected"),
])
def test_garbled_result_line_fails(line, message):
    log = LOG.replace("result store positive 2.3125e-14 2.3125E-14 -5.63561E-05 -5.9939E-07", line)
    with pytest.raises(StrikeError, match=message):
        strike.results(log, "run")


def test_stalled_strike_is_set_apart():
    log = LOG.replace("-2.3125E-14 3.3 3.3", "-2.3125E-14 3.3")
    found, stalled = strike.results(log, "run", stalls=True)
    assert [result.fault for result in found] == [None, POSITIVE]
    assert stalled == [NEGATIVE]


STALL = (TESTS / "cases" / "study" / "stalled_strike.txt").read_text()


FALLBACK = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
            "Warning: source stepping failed\nNote: Transient op started\n")


@pytest.mark.parametrize("extra, alone", [
    ("",                                                        True),
    ("Warning: Model issue on line 239\n",                     False),
    ("Error: measure  injected  find(AT) : out of interval\n", False),
    ("Error: no such vector as v(ramp).\n",                    False),
    (FALLBACK + "Note: Transient op finished successfully\n", True),
    (FALLBACK,                                                  False),
])
def test_stall_is_told_from_other_failures(extra, alone):
    assert strike.stall_only(RunError("stalled", STALL + extra)) is alone


def test_log_without_failures_is_no_stall():
    assert not strike.stall_only(RunError("other", "No. of Data Rows : 90\n"))


def test_operating_point_fallback_alone_is_no_stall():
    assert not strike.stall_only(RunError("fallback", FALLBACK + "Note: Transient op finished successfully\n"))


@pytest.mark.parametrize("stalls", [False, True])
def test_stalled_unstruck_run_fails(stalls):
    with pytest.raises(StrikeError, match="unreadable result line"):
        strike.results(LOG.replace("result none none 0 0 3.3 3.3", "result none none 0"), "run", stalls=stalls)


@pytest.mark.parametrize("early, final", [("nan", "3.3"), ("3.3", "nan")])
def test_result_line_without_a_voltage_fails(early, final):
    log = LOG.replace("-2.3125E-14 3.3 3.3", f"-2.3125E-14 {early} {final}")
    with pytest.raises(StrikeError):
        strike.results(log, "run")


# ---------------------------------------------------------------- verdicts

def twin(early=VDD, final=VDD):
    return Strike(None, 0.0, early, final)


@pytest.mark.parametrize("count", [0, 2])
def test_judge_needs_one_unstruck_run(count):
    strikes = [twin()] * count + [Strike(POSITIVE, CHARGE, VDD, VDD)]
    with pytest.raises(StrikeError, match=f"{count} unstruck runs for stored 1"):
        strike.judge(1, strikes, VDD)


@pytest.mark.parametrize("stored, final, lost", [
    (1, 1.64, True),
    (1, 1.66, False),
    (0, 1.66, True),
    (0, 1.64, False),
])
def test_judge_finds_a_state_lost_unstruck(stored, final, lost):
    outcome = strike.judge(stored, [twin(final, final)], VDD)
    assert outcome.stored == stored
    assert outcome.lost is lost
    assert outcome.judged == []


def test_judge_compares_each_strike_with_the_unstruck_run():
    strikes = [Strike(POSITIVE, CHARGE, 1.64, 1.66), twin(), Strike(NEGATIVE, -CHARGE, 1.66, 1.64)]
    outcome = strike.judge(1, strikes, VDD)
    assert outcome.judged == [Judged(POSITIVE, True, False), Judged(NEGATIVE, False, True)]


def test_judge_of_a_lost_state_reads_against_the_unstruck_run():
    outcome = strike.judge(1, [twin(0.0, 0.0), Strike(POSITIVE, CHARGE, 0.0, 0.0)], VDD)
    assert outcome.lost
    assert outcome.judged == [Judged(POSITIVE, False, False)]


FAULTS = strike.faults_of(["d_n", "store"])


def held(stored, *upset):
    return StateOutcome(stored, False, [Judged(fault, fault in upset, fault in upset) for fault in FAULTS])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fault_counts_when_either_state_is_upset(order):
    states = {0: held(0, NEGATIVE), 1: held(1, POSITIVE)}
    upset = strike.vulnerable([states[stored] for stored in order], FAULTS)
    assert upset == {Fault("d_n", "positive"): False, Fault("d_n", "negative"): False,
                     POSITIVE: True, NEGATIVE: True}


def test_verdict_on_a_fault_outside_the_list_fails():
    stray = StateOutcome(0, False, [Judged(fault, False, False) for fault in FAULTS[:-1]] +
                         [Judged(Fault("gate_n", "negative"), False, True)])
    with pytest.raises(StrikeError, match="other faults than the fault list"):
        strike.vulnerable([held(1), stray], FAULTS)


def test_fault_without_a_verdict_fails():
    partial = StateOutcome(0, False, [Judged(fault, False, False) for fault in FAULTS[:-1]])
    with pytest.raises(StrikeError):
        strike.vulnerable([partial, partial], FAULTS)


def test_faults_are_a_net_and_a_polarity():
    assert [fault.name for fault in strike.faults_of(["store", "Q"])] == [
        "store:positive", "store:negative", "Q:positive", "Q:negative"]
    assert (POSITIVE.sign, NEGATIVE.sign) == (1, -1)
    assert strike.struck_nets(read(TINY)) == ["gate_n", "d_n", "store"]
    assert strike.struck_nets(read(TINY), strike_q=True)[-1] == "Q"
    assert (strike.node("Q"), strike.node("store")) == ("q", "xdut.store")


# ---------------------------------------------------------------- cells

def test_lost_cell_counts_every_fault():
    lost = StateOutcome(0, True, [Judged(fault, False, False) for fault in FAULTS])
    cell = vulnerability.CellStrikes("bridge:store:VSS", FAULTS, [lost, held(1)])
    assert cell.lost
    assert cell.upsets == {fault.name: True for fault in FAULTS}
    assert cell.sev == 1.0


def test_held_cell_counts_its_upsetting_faults():
    early = StateOutcome(1, False, [Judged(fault, False, False) for fault in FAULTS[:2]] +
                         [Judged(POSITIVE, True, True), Judged(NEGATIVE, True, False)])
    cell = vulnerability.CellStrikes("none", FAULTS, [held(0, NEGATIVE), early])
    assert not cell.lost
    assert cell.upsets == {"d_n:positive": False, "d_n:negative": False,
                           "store:positive": True, "store:negative": True}
    assert cell.sev == 0.5
    assert cell.differing == 1


def test_cells_are_the_free_cell_and_the_named_defects():
    netlist = read(TINY)
    cells = vulnerability.cells_of(netlist, defect_set(netlist), {"bridge:gate_n:VDD", "open:nmos:GATE:VSS:gate_n"})
    assert [name for name, _, _ in cells] == ["none", "open:nmos:GATE:VSS:gate_n", "bridge:gate_n:VDD"]
    assert cells[0][1] is None and cells[0][2] == inject(netlist)
    assert "Rdefect gate_n VDD 1" in cells[2][2]


def test_fast_tasks_write_the_opposite_value_first(tmp_path):
    netlist = read(TINY)
    cells = vulnerability.cells_of(netlist, defect_set(netlist), {"bridge:gate_n:VDD"})
    keyed = vulnerability.fast_tasks(netlist, cells, CORNER, tmp_path, NETS, CHARGE)
    assert [key for key, _ in keyed] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert [task.written for _, task in keyed] == [(1, 0), (0, 1)] * 2
    assert keyed[3][1].folder == tmp_path / "001" / "stored1"
    assert len(keyed[0][1].faults) == 2 * len(NETS)


def test_literal_tasks_add_an_unstruck_run_to_every_state(tmp_path):
    netlist = read(TINY)
    cells = vulnerability.cells_of(netlist, defect_set(netlist), set())
    keyed = vulnerability.literal_tasks(netlist, cells, CORNER, tmp_path, NETS, CHARGE)
    assert len(keyed) == 2 * (2 * len(NETS) + 1)
    assert [task.fault for _, task in keyed[:2]] == [None, Fault("d_n", "positive")]


def test_gather_judges_literal_strikes():
    cells = [("none", None, "")]
    nets = ["store"]
    keyed = [((0, 0), None)] * 3 + [((0, 1), None)]
    quiet = StateOutcome(1, False, [Judged(POSITIVE, False, False), Judged(NEGATIVE, False, False)])
    verdicts = [twin(0.0, 0.0), Strike(POSITIVE, CHARGE, VDD, VDD), Strike(NEGATIVE, -CHARGE, 0.0, 0.0), quiet]
    [cell] = vulnerability.gather(cells, keyed, verdicts, nets, VDD)
    assert cell.upsets == {"store:positive": True, "store:negative": False}


def test_gather_without_a_stored_value_fails():
    with pytest.raises(StrikeError, match="none: no verdicts for stored 1"):
        vulnerability.gather([("none", None, "")], [((0, 0), None)], [held(0)], ["store"], VDD)


# ---------------------------------------------------------------- strike deck

@pytest.mark.parametrize("method, printed", [
    (strike.FAST,   "tran 5.0n 101.0n 0 50.0n"),
    (strike.REPEAT, "tran 0.1n 101.0n 0 1.0n"),
], ids=["fast", "repeat"])
def test_strike_deck_prints_at_a_tenth_of_the_largest_step(method, printed):
    text = strike.fast_deck(read(TINY), Path("latch.spice"), CORNER, 1, ["store"], [POSITIVE], CHARGE,
                            {"Q": VDD, "store": 0.0}, strike.FAST_WINDOW_NS, method)
    assert [line for line in text.splitlines() if line.startswith("tran ")] == [printed, printed]


# ---------------------------------------------------------------- search

THRESHOLD = 7.3


def upsets_at(charge):
    return charge >= THRESHOLD


@pytest.mark.parametrize("low, high, steps", [(0.0, 20.0, 8), (1.0, 20.0, 6), (7.29, 7.3, 4), (0.0, 7.3, 7)])
def test_bracket_holds_the_threshold(low, high, steps):
    held_at, upset_at = strike.critical_bracket(upsets_at, low, high, steps)
    assert held_at < THRESHOLD <= upset_at
    assert upset_at - held_at == pytest.approx((high - low) / 2 ** steps, rel=1e-9)


@pytest.mark.parametrize("low, calls", [(0.0, 9), (1.0, 10)])
def test_bracket_runs_each_step_and_each_checked_bound_once(low, calls):
    charges = []

    def counted(charge):
        charges.append(charge)
        return upsets_at(charge)

    strike.critical_bracket(counted, low, 20.0, 8)
    assert len(charges) == calls


def test_bracket_whose_upper_end_holds_fails():
    with pytest.raises(StrikeError, match="does not upset"):
        strike.critical_bracket(upsets_at, 0.0, 7.29, 8)


def test_bracket_whose_lower_end_upsets_fails():
    with pytest.raises(StrikeError, match="already upsets"):
        strike.critical_bracket(upsets_at, 7.3, 20.0, 8)


@pytest.mark.parametrize("charges", [[10.9375e-15, 11.5625e-15], [11.5625e-15, 10.9375e-15]])
def test_strike_charge_is_twice_the_larger(charges):
    assert strike.strike_charge(charges) == 23.125e-15


@pytest.mark.parametrize("charges", [[], [0.0, 11e-15], [11e-15, -1e-15], [math.nan, 11e-15]])
def test_strike_charge_without_positive_charges_fails(charges):
    with pytest.raises(StrikeError, match="positive critical charges"):
        strike.strike_charge(charges)


# ---------------------------------------------------------------- figures

def test_vulnerability_is_the_share_of_upsetting_faults():
    assert figures.vulnerability({"a": True, "b": False, "c": True}) == pytest.approx(2 / 3, abs=1e-15)
    assert figures.vulnerability({"a": True, "b": False}, {"a": 0.25, "b": 0.75}) == 0.25


@pytest.mark.parametrize("upsets, weights, message", [
    ({},                     None,                 "no faults"),
    ({"a": True},            {"b": 1.0},           "different faults"),
])
def test_bad_vulnerability_input_fails(upsets, weights, message):
    with pytest.raises(FigureError, match=message):
        figures.vulnerability(upsets, weights)


@pytest.mark.parametrize("weights", [{"a": 0.9, "b": 0.9}, {"a": 1.5, "b": -0.5}])
def test_vulnerability_with_bad_weights_fails(weights):
    with pytest.raises(FigureError):
        figures.vulnerability({"a": True, "b": False}, weights)


def test_ptvf_is_zero_where_nothing_escapes():
    assert figures.post_test_vulnerability({"a": True, "b": True}, {}) == 0.0


@pytest.mark.parametrize("vulnerabilities", [{"b": 0.5, "c": 0.25}, {"b": 0.25, "c": 0.5}])
def test_ptvf_with_unequal_sevs(vulnerabilities):
    detections = {"a": True, "b": False, "c": False, "d": True}
    assert figures.post_test_vulnerability(detections, vulnerabilities) == pytest.approx(0.375, abs=1e-15)


def test_ptvf_with_stated_weights():
    detections = {"a": True, "b": False, "c": False}
    weights = {"a": 0.5, "b": 0.3, "c": 0.2}
    assert figures.post_test_vulnerability(detections, {"b": 1.0, "c": 0.5}, weights) == pytest.approx(0.8)


@pytest.mark.parametrize("vulnerabilities, message", [
    ({"b": 0.5},                "no SEV for the escaped defect c"),
    ({"b": 0.5, "c": 1.01},     "in \\[0, 1\\]"),
    ({"b": -0.01, "c": 0.5},    "in \\[0, 1\\]"),
    ({"b": math.nan, "c": 0.5}, "in \\[0, 1\\]"),
])
def test_bad_ptvf_input_fails(vulnerabilities, message):
    with pytest.raises(FigureError, match=message):
        figures.post_test_vulnerability({"a": True, "b": False, "c": False}, vulnerabilities)


def test_yield_and_quality_by_hand():
    assert figures.cell_yield(2e7, 2.5) == pytest.approx(math.exp(-0.5), rel=1e-12)
    assert figures.cell_yield(31.0464, 0.0) == 1.0
    assert figures.product_quality(2e7, 2.5, 0.6) == pytest.approx(math.exp(-0.2), rel=1e-12)
    assert figures.product_quality(31.0464, 1.0, 22 / 26) == pytest.approx(1 - 4.7764e-8, abs=1e-12)
    assert figures.product_quality(2e7, 2.5, 1.0) == 1.0


@pytest.mark.parametrize("area, density, coverage, message", [
    (31.0464,  1.0,  1.01,     "DC must lie"),
    (31.0464,  1.0,  -0.01,    "DC must lie"),
    (31.0464,  1.0,  math.nan, "DC must lie"),
    (-31.0464, 1.0,  0.5,      "positive area"),
    (0.0,      1.0,  0.5,      "positive area"),
    (31.0464,  -0.1, 0.5,      "density"),
])
def test_bad_quality_input_fails(area, density, coverage, message):
    with pytest.raises(FigureError, match=message):
        figures.product_quality(area, density, coverage)


def test_effective_vulnerability_by_hand():
    assert figures.effective_vulnerability(0.9, 0.2, 0.7) == pytest.approx(0.25, abs=1e-15)
    assert figures.effective_vulnerability(0.2, 0.9, 0.7) == pytest.approx(0.74, abs=1e-15)


@pytest.mark.parametrize("values", [(1.01, 0.2, 0.7), (0.9, -0.01, 0.7), (0.9, 0.2, 1.01), (0.9, 0.2, math.nan)])
def test_effective_vulnerability_outside_the_unit_range_fails(values):
    with pytest.raises(FigureError, match="must lie in \\[0, 1\\]"):
        figures.effective_vulnerability(*values)


# ---------------------------------------------------------------- injected charge in ngspice

def strike_bench(folder, polarity, strike_ns, stop_ns, points, step_ns, options=None):
    """One strike on the store of the tiny latch held by DC sources, read by the product's own parser."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = read(TINY)
    path = folder / "latch.spice"
    path.write_text(inject(netlist))
    fault = Fault("store", polarity)
    lines = (strike.common(netlist, path, CORNER, "tiny latch strike charge", options) +
             ["vgate gate 0 0", f"vd d 0 {VDD:g}"] + strike.strike_sources(NETS) + [".control"] +
             strike.struck_run(NETS, fault, CHARGE, strike_ns, stop_ns, points, step_ns) +
             ["quit", ".endc", ".end", ""])
    log = run(Task(folder / "run", "\n".join(lines)), ngspice())
    return strike.results(log, folder)


# The stops sit where ngspice can read Q at the transient's last point; the test after
# this one shows stops where it cannot.
STRIKES = {
    "1 ns coarse":  (strike.LEAD_NS, 101.0,   "coarse", strike.FAST_STEP_NS,    strike.FAST.options),
    "1 ns fine":    (strike.LEAD_NS, 101.0,   "fine",   strike.LITERAL_STEP_NS, None),
    "1 us coarse":  (1010.0,         1100.0,  "coarse", COARSE_STEP_NS,         strike.FAST.options),
    "1 us fine":    (1010.0,         1100.0,  "fine",   COARSE_STEP_NS,         None),
    "10 us coarse": (10010.0,        10100.0, "coarse", COARSE_STEP_NS,         strike.FAST.options),
}


@pytest.mark.parametrize("polarity", strike.POLARITIES)
@pytest.mark.parametrize("strike_ns, stop_ns, points, step_ns, options", STRIKES.values(), ids=STRIKES.keys())
def test_simulated_strike_injects_the_charge(tmp_path, polarity, strike_ns, stop_ns, points, step_ns, options):
    [found] = strike_bench(tmp_path, polarity, strike_ns, stop_ns, points, step_ns, options)
    sign = Fault("store", polarity).sign
    assert found.fault == Fault("store", polarity)
    assert abs(found.injected - sign * CHARGE) <= 0.02 * CHARGE
    assert strike.transient(stop_ns, step_ns) in (tmp_path / "run" / "deck.sp").read_text()


def test_strike_on_a_net_bridged_to_a_port_injects_the_charge(tmp_path):
    # At this start a free step ends just short of the coarse pulse's 10 ps corner.
    # A PWL current source then lost its later corners and injected 5.9% too much.
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing; run make extract"
    netlist = read(EXTRACTED)
    defect = next(defect for defect in defect_set(netlist, read(PLAIN)) if defect.name == "bridge:stack_p:GATE")
    faults = [Fault("stack_p", "positive"), Fault("stack_p", "negative")]
    task = strike.FastTask(tmp_path, netlist, inject(netlist, defect), defect, CORNER, strike.history(1),
                           ["stack_p"], faults, PLAIN_CHARGE, lead_ns=strike.LEAD_NS + 12 * 0.0123)
    outcome = task.perform(ngspice())
    assert [judged.fault for judged in outcome.judged] == faults
    log = (tmp_path / "strikes" / "deck.log").read_text()
    injected = [float(line.split()[4]) for line in log.splitlines() if line.startswith("result stack_p")]
    assert injected == [pytest.approx(PLAIN_CHARGE, rel=0.005), pytest.approx(-PLAIN_CHARGE, rel=0.005)]


@pytest.mark.parametrize("stop_ns", [1090.0, 1110.0])
def test_strike_is_read_at_any_stop_time(tmp_path, stop_ns):
    [found] = strike_bench(tmp_path, "positive", 1010.0, stop_ns, "coarse", strike.FAST_STEP_NS)
    assert found.injected == pytest.approx(CHARGE, rel=0.02)


def test_strike_at_seven_digits_fails(tmp_path):
    """The seven-digit patch applied to a copy of shade, struck at a 10 us offset.

    At 1.01 us seven digits leave a 1 ps grid that keeps the coarse pulse's times apart and its charge
    within 0.8%, so the bug does not show there. At 10 us the 10 ps grid merges points of the rise,
    ngspice warns of non-increasing PWL time points, and the run fails on that warning before its result
    is read. The log's result line, with the merged points' charge, still fails the charge check.
    """
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "shade", copy / "shade", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(SEVEN_DIGITS)], cwd=copy, check=True,
                   capture_output=True)
    assert "{time:.7g}" in (copy / "shade" / "study" / "strike.py").read_text()

    folder = tmp_path / "struck"
    script = ("import test_study_strike as bench\n"
              "print(bench.strike.__file__)\n"
              f"bench.strike_bench({str(folder)!r}, 'positive', 10010.0, 10100.0, 'coarse', {COARSE_STEP_NS!r})\n")
    finished = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                              env={**os.environ, "PYTHONPATH": os.pathsep.join([str(copy), str(TESTS)])})
    assert finished.stdout.startswith(str(copy))
    assert finished.returncode != 0
    assert "RunError" in finished.stderr and "Warning" in finished.stderr

    log = (folder / "run" / "deck.log").read_text()
    assert "non-increasing PWL time points" in log
    with pytest.raises(StrikeError, match="injected 23.931 fC against 23.125 fC"):
        strike.results(log, folder)


# ---------------------------------------------------------------- defective cells in ngspice

@pytest.fixture(scope="module")
def program():
    return ngspice()


@pytest.fixture(scope="module")
def netlist():
    return read(TINY)


def fast_task(folder, netlist, defect_name, written, nets, faults, charge):
    defect = next((defect for defect in defect_set(netlist) if defect.name == defect_name), None)
    return strike.FastTask(folder, netlist, inject(netlist, defect), defect, CORNER, written, nets, faults, charge)


def in_parallel(function, items):
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        return list(pool.map(function, items))


def test_open_on_q_recovers_after_the_early_verdict(tmp_path, netlist, program):
    """Q pulled up through 10 MOhm is still low 2 ns after the strike and back high 1 us later."""
    fault = Fault("Q", "negative")
    task = fast_task(tmp_path, netlist, "open:pmos:store:VDD:Q", strike.history(1),
                     strike.struck_nets(netlist, strike_q=True), [fault], CHARGE)
    assert strike.window_of(task.defect) == strike.OPEN_WINDOW_NS
    outcome = task.perform(program)
    assert not outcome.lost
    assert outcome.judged == [Judged(fault, True, False)]
    assert vulnerability.CellStrikes(task.defect.name, [fault], [outcome]).differing == 1


@pytest.fixture(scope="module")
def histories(tmp_path_factory, netlist, program):
    """Critical charges of the store with MN2's source open, after the written history and without it."""
    work = tmp_path_factory.mktemp("histories")
    tasks = {written: fast_task(work / "".join(map(str, written)), netlist, "open:nmos:GATE:d_n:store", written,
                                strike.struck_nets(netlist), [POSITIVE], 0.0)
             for written in (strike.history(1), (1,))}
    brackets = in_parallel(lambda task: strike.critical_charge(task, program, POSITIVE, 0.0, HIGH_C, STEPS),
                           tasks.values())
    return tasks, dict(zip(tasks, brackets))


def test_written_history_lowers_the_critical_charge(histories):
    _, brackets = histories
    assert brackets[strike.history(1)][1] < 0.5 * brackets[(1,)][0]


def test_strike_between_the_critical_charges_upsets_only_after_the_history(histories, program):
    tasks, brackets = histories
    charge = (brackets[strike.history(1)][1] + brackets[(1,)][0]) / 2
    outcomes = {written: task.strike(program, task.settle(program), [POSITIVE], charge, name="between")
                for written, task in tasks.items()}
    assert [outcome.judged[0].upset for outcome in outcomes.values()] == [True, False]
    assert not any(outcome.lost for outcome in outcomes.values())


@pytest.fixture(scope="module")
def bridged(tmp_path_factory, netlist):
    """The free cell and the store bridged to VSS, struck by the fast method in both stored values."""
    work = tmp_path_factory.mktemp("bridged")
    cells = vulnerability.cells_of(netlist, defect_set(netlist), {"bridge:store:VSS"})
    found, _, count = vulnerability.strike_cells(netlist, cells, CORNER, work, os.cpu_count(),
                                                 strike.struck_nets(netlist), CHARGE)
    return found, count


def test_cell_that_loses_its_state_unstruck_counts_every_fault(bridged):
    found, count = bridged
    free, defective = found
    assert count == 2 * 2 * 2 * 3
    assert defective.defect == "bridge:store:VSS"
    assert [state.lost for state in defective.states] == [True, False]
    assert defective.lost
    assert defective.sev == 1.0
    assert all(defective.upsets.values()) and len(defective.upsets) == 6
    assert not free.lost


@pytest.fixture(scope="module")
def undriven(tmp_path_factory, netlist, program):
    """Critical and switching charge of the free store with each value stored."""
    work = tmp_path_factory.mktemp("undriven")

    def measure(stored):
        fault = POSITIVE if stored else NEGATIVE
        task = fast_task(work / f"stored{stored}", netlist, None, strike.history(stored), ["store"], [fault], 0.0)
        settled = task.settle(program)
        return (strike.critical_charge(task, program, fault, 0.0, HIGH_C, STEPS, settled),
                strike.switching_charge(task, program, "store", settled))

    return dict(zip((0, 1), in_parallel(measure, (0, 1))))


@pytest.mark.parametrize("stored", [0, 1])
def test_undriven_critical_charge_equals_the_switching_charge(undriven, stored):
    (held_at, upset_at), (switching, threshold) = undriven[stored]
    assert upset_at - held_at == pytest.approx(HIGH_C / 2 ** STEPS)
    assert (held_at + upset_at) / 2 == pytest.approx(switching, rel=0.10)
    assert 0.3 * VDD < threshold < 0.7 * VDD
