# ----------------------------------------------------------------------------
# test_study_options.py : strike option sets compared
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from shade.characterise import deck
from shade.study import options, runner, strike, vulnerability
from shade.study.netlist import read
from shade.study.strike import Fault, Judged, StateOutcome

TESTS  = Path(__file__).resolve().parent
TINY   = TESTS / "cases" / "study" / "tiny_latch.cdl"
CORNER = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")
CHARGE = 23.125e-15
STEP   = 1e-15

POSITIVE = Fault("store", "positive")
NEGATIVE = Fault("store", "negative")


def outcome(stored, verdicts, stalled=(), lost=False):
    judged = [Judged(fault, early, upset) for fault, (early, upset) in verdicts.items()]
    return StateOutcome(stored, lost, judged, stalled=list(stalled))


def result(name, verdicts, stalled=(), lost=False, critical=None):
    method = strike.Method(name, None, "fine", 1.0)
    found = options.collect(method, [(0, "none", 1)], [outcome(1, verdicts, stalled, lost)], 2.0)
    found.critical = critical or {}
    return found


# ---------------------------------------------------------------- verdicts

def test_collect_keys_verdicts_and_stalls():
    found = result("fast", {POSITIVE: (True, True)}, stalled=[NEGATIVE])
    assert found.verdicts == {(0, "none", 1, "store:positive"): (True, True)}
    assert found.stalls == [(0, "none", 1, "store:negative")]
    assert found.lost == {(0, "none", 1): False}
    assert found.cpu_a_verdict == 2.0


def test_collect_with_a_missing_outcome_fails():
    with pytest.raises(runner.StudyError, match="1 outcomes for 2 runs"):
        options.collect(strike.FAST, [(0, "none", 0), (0, "none", 1)], [outcome(0, {})], 1.0)


def test_set_without_verdicts_has_no_cost_a_verdict():
    with pytest.raises(runner.StudyError, match="gave no verdict"):
        result("fast", {}, stalled=[POSITIVE]).cpu_a_verdict


@pytest.mark.parametrize("first, second", [((True, True), (True, False)), ((True, False), (True, True))])
def test_differing_verdict_is_found_in_either_order(first, second):
    reference = result("repeat_before", {POSITIVE: first, NEGATIVE: (False, False)})
    other = result("fast", {POSITIVE: second, NEGATIVE: (False, False)})
    [text] = options.differences(reference, other)
    assert text == f"fast 0 none 1 store:positive: {second} against {first} (2 ns, settled)"


def test_early_verdict_alone_differs():
    reference = result("repeat_before", {POSITIVE: (False, True)})
    assert options.differences(reference, result("fast", {POSITIVE: (True, True)}))


def test_stalled_strike_is_not_compared():
    reference = result("repeat_before", {POSITIVE: (True, True)}, stalled=[NEGATIVE])
    other = result("fast", {POSITIVE: (True, True), NEGATIVE: (True, True)})
    assert options.differences(reference, other) == []


def test_differing_lost_state_is_found():
    [text] = options.differences(result("repeat_before", {}, lost=False), result("fast", {}, lost=True))
    assert text == "fast 0 none 1: lost True against False"


def test_state_run_by_one_set_only_fails():
    reference = result("repeat_before", {})
    other = options.collect(strike.FAST, [(1, "none", 1)], [outcome(1, {})], 1.0)
    with pytest.raises(runner.StudyError, match="run by one set only"):
        options.differences(reference, other)


# ---------------------------------------------------------------- searches

@pytest.mark.parametrize("order", [0, 1])
def test_searches_one_step_apart_are_equal_and_just_past_differ(order):
    near = [(10e-15, 11e-15), (11e-15, 12e-15)]
    far = [(10e-15, 11e-15), (11.01e-15, 12.01e-15)]
    if order:
        near.reverse()
        far.reverse()
    key = ("store", 1)
    assert options.critical_differences(result("a", {}, critical={key: near[0]}),
                                        result("b", {}, critical={key: near[1]}), STEP) == []
    [text] = options.critical_differences(result("a", {}, critical={key: far[0]}),
                                          result("b", {}, critical={key: far[1]}), STEP)
    assert text.startswith("b store stored 1: upset at")


def test_search_that_stalls_in_the_new_set_is_a_difference():
    key = ("store_n", 0)
    [text] = options.critical_differences(result("fast_before", {}, critical={key: (1e-15, 2e-15)}),
                                          result("fast", {}, critical={key: None}), STEP)
    assert text == "fast store_n stored 0: the search stalled"


def test_search_that_stalled_in_the_old_set_compares_nothing():
    key = ("store_n", 0)
    assert options.critical_differences(result("fast_before", {}, critical={key: None}),
                                        result("fast", {}, critical={key: (1e-15, 2e-15)}), STEP) == []


def test_searches_of_different_faults_fail():
    with pytest.raises(runner.StudyError, match="searched different faults"):
        options.critical_differences(result("a", {}, critical={("store", 0): (1e-15, 2e-15)}), result("b", {}), STEP)


# ---------------------------------------------------------------- report

def test_report_gives_each_sets_search_brackets(tmp_path):
    before = result("fast_before", {POSITIVE: (True, True)},
                    critical={("store", 0): (10e-15, 11e-15), ("store", 1): None})
    after = result("fast", {POSITIVE: (True, True)},
                   critical={("store", 0): (10.5e-15, 11.5e-15), ("store", 1): (9e-15, 10e-15)})
    report = options.Comparison(["none"], [strike.LEAD_NS], [before, after], [], [], STEP)
    path = tmp_path / "options.toml"
    options.write_report(path, report, "python -m shade.study options", TINY, CHARGE)
    written = tomllib.loads(path.read_text())
    searches = [{key: value for key, value in entry.items() if key.startswith("critical_")}
                for entry in written["set"]]
    assert searches == [
        {"critical_store_stored0": "10.0000 to 11.0000 fC", "critical_store_stored1": "stalled"},
        {"critical_store_stored0": "10.5000 to 11.5000 fC", "critical_store_stored1": "9.0000 to 10.0000 fC"},
    ]


# ---------------------------------------------------------------- ngspice

@pytest.mark.parametrize("offsets", [0, -1])
def test_comparison_needs_a_strike_start(tmp_path, offsets):
    netlist = read(TINY)
    with pytest.raises(runner.StudyError, match="at least one strike start"):
        options.compare(netlist, vulnerability.cells_of(netlist, [], set()), CORNER, tmp_path, 1, ["store"],
                        CHARGE, offsets)


@pytest.mark.parametrize("sets", [(strike.FAST,), (options.REPEAT_BEFORE, strike.FAST)])
def test_set_without_the_one_it_replaces_fails(tmp_path, sets):
    netlist = read(TINY)
    with pytest.raises(runner.StudyError, match="no set is compared with the one it replaces"):
        options.compare(netlist, vulnerability.cells_of(netlist, [], set()), CORNER, tmp_path, 1, ["store"],
                        CHARGE, 1, sets=sets)


def test_every_set_strikes_each_offset_and_searches_the_stores(tmp_path):
    netlist = read(TINY)
    sets = (options.FAST_BEFORE, strike.FAST)
    report = options.compare(netlist, vulnerability.cells_of(netlist, [], set()), CORNER, tmp_path, 4, ["store"],
                             CHARGE, 2, ["store"], 40e-15, 4, sets=sets)
    assert report.offsets == pytest.approx([strike.LEAD_NS, strike.LEAD_NS + options.OFFSET_STEP_NS])
    for found in report.results:
        assert len(found.verdicts) == 2 * 2 * 2 and found.stalls == []
        assert set(found.critical) == {("store", 0), ("store", 1)}
        assert found.verdicts[(0, "none", 1, "store:positive")][1]
        assert found.verdicts[(1, "none", 0, "store:negative")][1]
    assert report.differences == [] and report.critical == []

    # the second start reaches the deck
    deck_text = (tmp_path / "fast" / "offset01" / "001" / "strikes" / "deck.sp").read_text()
    start = f"{(strike.LEAD_NS + options.OFFSET_STEP_NS) * 1e-9!r}"
    assert start in deck_text

    path = tmp_path / "options.toml"
    options.write_report(path, report, "python -m shade.study options", TINY, CHARGE)
    written = tomllib.loads(path.read_text())
    assert [entry["name"] for entry in written["set"]] == ["fast_before", "fast"]
    assert written["set"][1]["options"] == strike.FAST.options
    assert written["differences"] == 0
