# ----------------------------------------------------------------------------
# test_latch.py : latch benches, constraint searches and latch Liberty
# ----------------------------------------------------------------------------

import math
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from shade import liberty_reader as reader
from shade import logic
from shade.characterise import cell as benches
from shade.characterise import deck, grid, latch, liberty_writer, run
from shade.characterise.__main__ import plan_of
from shade.characterise.deck import DeckError
from shade.characterise.measure import MeasureError, read_printed

VDD     = 3.3
CELL    = logic.load("shade33_dlat_1")
CORNER  = deck.Corner("tt", "tt", VDD, 25, "shade33_tt_3p30V_25C")
NETLIST = Path(__file__).resolve().parent / "cases" / "latch" / "shade33_dlat_1.spice"


def crossings(points, level=VDD / 2):
    """Times at which a PWL drive passes the level, in order."""
    found = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 - level) * (v2 - level) < 0 or (v2 == level and v1 != level):
            found.append(t1 + (level - v1) / (v2 - v1) * (t2 - t1))
    return found


# ---------------------------------------------------------------- drives

def test_pulse_narrower_than_its_ramp_is_cut_at_a_level():
    ramp = deck.ramp_ns(2.5)
    for width in (0.6 * ramp, 1.5 * ramp):
        edges = [latch.Edge.centred(5.0, 2.5, True), latch.Edge.centred(5.0 + width, 2.5, False)]
        points = latch.corners(False, edges, VDD)
        assert max(value for _, value in points) == pytest.approx(VDD * min(width / ramp, 1.0))
        assert crossings(points) == pytest.approx([5.0, 5.0 + width])
        assert points[-1][0] == pytest.approx(5.0 + width + ramp / 2)


def test_pulse_of_no_width_fails():
    edges = [latch.Edge.centred(5.0, 2.5, True), latch.Edge.centred(5.0, 2.5, False)]
    with pytest.raises(DeckError, match="begins before the previous one"):
        latch.corners(False, edges, VDD)


def test_edge_that_does_not_leave_its_level_fails():
    with pytest.raises(DeckError, match="does not leave"):
        latch.corners(True, [latch.Edge(0.1, 0.1, True)], VDD)


@pytest.mark.parametrize("cheap_steps", [latch.CHEAP_STEPS, 0])
def test_one_search_holds_every_table_and_can_run_on_the_full_deck_alone(tmp_path, cheap_steps):
    (search,) = [task for task in latch.plan(CELL, CORNER, NETLIST, tmp_path, cheap_steps)
                 if isinstance(task, latch.Search)]
    assert search.cheap_steps == cheap_steps
    assert len(search.points) == 4 * len(grid.CONSTRAINT_SLEWS_NS) ** 2 + 2 * len(grid.CONSTRAINT_SLEWS_NS)
    assert len({point.entry for point in search.points}) == 4 * len(grid.CONSTRAINT_SLEWS_NS) ** 2 + len(
        grid.CONSTRAINT_SLEWS_NS)


@pytest.mark.parametrize("full_deck, cheap_steps", [(False, latch.CHEAP_STEPS), (True, 0)])
def test_full_deck_option_reaches_the_search(tmp_path, full_deck, cheap_steps):
    tasks = plan_of(CELL, CORNER, NETLIST, Namespace(full_deck=full_deck, work=tmp_path))
    assert [task.cheap_steps for task in tasks if isinstance(task, latch.Search)] == [cheap_steps]


def test_latch_whose_output_is_not_the_state_fails():
    inverted = logic.Cell(CELL.name, CELL.ports, CELL.inputs, {"Q": logic.Expression("IQN")}, latch=CELL.latch)
    with pytest.raises(DeckError, match="one output that is IQ"):
        latch.constraint_deck(inverted, CORNER, NETLIST, [])


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
def test_data_moves_before_the_closing_edge_for_setup_and_after_for_hold(kind, sign):
    point = latch.Point(kind, True, 0.5, 0.1, (1, 0))
    bench = latch.constraint_bench(point, 0.2, VDD)
    (data,), (gate,) = crossings(bench.data), crossings(bench.gate)
    assert data - gate == pytest.approx(sign * 0.2)
    assert (bench.old, bench.expected) == (False, kind == "setup")
    assert min(bench.data[1][0], bench.gate[1][0]) == pytest.approx(grid.START_NS)


def test_pulse_bench_opens_gate_for_the_width_on_data_written_while_closed():
    bench = latch.constraint_bench(latch.Point("pulse", False, 0.1, 0.5, (1,)), 0.6, VDD)
    closing, opening, reclosing = crossings(bench.gate)
    (data,) = crossings(bench.data)
    assert closing < data < opening
    assert reclosing - opening == pytest.approx(0.6)
    assert (bench.old, bench.expected) == (True, False)


def test_reference_of_setup_moves_data_with_gate_open_and_of_pulse_never_closes():
    setup = latch.reference_bench(latch.Point("setup", True, 0.5, 2.5, (1, 2)), VDD)
    assert crossings(setup.gate) == [] and crossings(setup.data) == pytest.approx([setup.moved])
    pulse = latch.reference_bench(latch.Point("pulse", False, 0.1, 0.5, (1,)), VDD)
    closing, opening = crossings(pulse.gate)
    assert closing < crossings(pulse.data)[0] < opening == pytest.approx(pulse.moved)
    assert (pulse.old, pulse.expected) == (True, False)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_slew, gate_slew", [(0.1, 2.5), (2.5, 0.1)])
def test_search_bounds_keep_the_two_ramps_a_margin_apart(kind, data_slew, gate_slew):
    point = latch.Point(kind, True, data_slew, gate_slew, (0, 0))
    lower, upper = point.bounds()
    for value in (lower, upper):
        bench = latch.constraint_bench(point, value, VDD)
        data, gate = (bench.data[-2][0], bench.data[-1][0]), (bench.gate[-2][0], bench.gate[-1][0])
        first, second = sorted([data, gate])
        assert second[0] - first[1] == pytest.approx(latch.MARGIN_NS)

        # the upper bound moves D clear of the closing GATE, before it for setup and after it for hold
        assert (data < gate) == ((value == upper) == (kind == "setup"))


def test_points_share_a_reference_only_where_the_run_is_the_same():
    setup = [latch.Point("setup", True, 0.1, gate, (0, column)) for column, gate in enumerate((0.1, 0.5, 2.5))]
    assert len({point.reference for point in setup}) == 1
    assert latch.Point("setup", False, 0.1, 0.1, (0, 0)).reference != setup[0].reference
    pulse = [latch.Point("pulse", True, 0.1, gate, (column,)) for column, gate in enumerate((0.1, 0.5, 2.5))]
    assert len({point.reference for point in pulse}) == 3


@pytest.mark.parametrize("precision", [latch.FULL, latch.CHEAP])
def test_cheap_deck_is_looser_and_shorter_than_the_full_deck(precision):
    bench = latch.constraint_bench(latch.Point("hold", True, 0.1, 0.1, (0, 0)), 0.2, VDD, precision)
    text = latch.constraint_deck(CELL, CORNER, NETLIST, [bench], precision)
    assert f".option {precision.options}\n" in text
    assert f" 0 {precision.max_step_ns:.4g}n\n" in text
    assert bench.stop == pytest.approx(0.1 + deck.ramp_ns(0.1) / 2 + 0.2 + deck.ramp_ns(0.1) / 2 + precision.observe_ns)
    assert latch.CHEAP.observe_ns < latch.FULL.observe_ns and latch.CHEAP.max_step_ns > latch.FULL.max_step_ns


# ---------------------------------------------------------------- what Q shows

def write_run(path, bench, q_points, gate=None, stop=None):
    """Waveforms of a constraint run: the planned drives and a Q given by its corners."""
    stop = bench.stop if stop is None else stop
    time = np.linspace(0.0, stop, 4001)
    columns = [np.interp(time, *zip(*bench.data)), np.interp(time, *zip(*(gate or bench.gate))),
               np.interp(time, *zip(*q_points))]
    lines = [" time v(d) v(gate) v(q)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time * 1e-9, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


SETUP = latch.Point("setup", True, 0.1, 0.1, (0, 0))
HOLD  = latch.Point("hold", True, 0.1, 0.1, (0, 0))


@pytest.fixture
def setup_bench():
    return latch.constraint_bench(SETUP, 0.2, VDD)


def seen(tmp_path, bench, q_points):
    return latch.observe(write_run(tmp_path / "q.txt", bench, q_points), CELL, bench, VDD)


def test_settled_just_inside_and_just_outside_the_band(tmp_path, setup_bench):
    band = grid.SETTLED_SHARE
    for share, expected in ((1 - band + 0.001, True), (1 - band - 0.001, False)):
        q = [(0, 0), (1.0, 0), (1.2, VDD * share), (setup_bench.stop, VDD * share)]
        assert seen(tmp_path, setup_bench, q).settled is expected


def test_q_must_be_steady_for_the_whole_last_stretch(tmp_path, setup_bench):
    begin = setup_bench.stop - setup_bench.steady
    for dip, expected in ((begin + 0.01, False), (begin - 0.01, True)):
        q = [(0, 0), (1.0, 0), (1.2, VDD), (dip - 0.001, VDD), (dip, 0.9 * VDD), (dip + 0.001, VDD),
             (setup_bench.stop, VDD)]
        assert seen(tmp_path, setup_bench, q).settled is expected


def test_arrival_is_taken_from_the_last_midpoint_crossing(tmp_path, setup_bench):
    moved = setup_bench.moved
    q = [(0, 0), (moved + 0.1, 0), (moved + 0.2, VDD), (moved + 0.3, VDD), (moved + 0.35, 0.4 * VDD),
         (moved + 0.4, 0.4 * VDD), (moved + 0.5, VDD), (setup_bench.stop, VDD)]
    assert seen(tmp_path, setup_bench, q).arrival == pytest.approx(0.4 + 0.1 / 6, abs=1e-3)
    assert seen(tmp_path, setup_bench, [(0, 0), (setup_bench.stop, 0)]).arrival is None


@pytest.mark.parametrize("pushout, expected", [(latch.PUSHOUT_SHARE - 0.002, True), (latch.PUSHOUT_SHARE + 0.002, False)])
def test_setup_just_inside_and_just_past_the_pushout(tmp_path, setup_bench, pushout, expected):
    reference = 0.25
    arrived = setup_bench.moved + reference * (1 + pushout)
    q = [(0, 0), (setup_bench.moved, 0), (arrived - 0.01, 0.5 * VDD - 0.2), (arrived + 0.01, 0.5 * VDD + 0.2),
         (arrived + 0.2, VDD), (setup_bench.stop, VDD)]
    assert latch.judge(SETUP, seen(tmp_path, setup_bench, q), reference) is expected


@pytest.mark.parametrize("glitch, expected", [(latch.GLITCH_SHARE - 0.002, True), (latch.GLITCH_SHARE + 0.002, False)])
def test_hold_just_inside_and_just_past_the_glitch_limit(tmp_path, glitch, expected):
    bench = latch.constraint_bench(HOLD, 0.0, VDD)
    q = [(0, 0), (0.5, 0), (0.6, glitch * VDD), (0.8, 0), (bench.stop, 0)]
    assert latch.judge(HOLD, seen(tmp_path, bench, q)) is expected


def test_run_that_does_not_settle_fails_whatever_its_arrival_or_glitch(tmp_path, setup_bench):
    late = seen(tmp_path, setup_bench, [(0, 0), (setup_bench.moved, 0), (setup_bench.moved + 0.1, VDD),
                                        (setup_bench.stop, 0.5 * VDD)])
    assert latch.judge(SETUP, late, 10.0) is False
    bench = latch.constraint_bench(HOLD, 0.0, VDD)
    assert latch.judge(HOLD, seen(tmp_path, bench, [(0, 0), (0.5, 0), (bench.stop, 0.05 * VDD)])) is False


def test_timed_point_without_its_reference_fails(tmp_path, setup_bench):
    q = [(0, 0), (setup_bench.moved, 0), (setup_bench.moved + 0.2, VDD), (setup_bench.stop, VDD)]
    with pytest.raises(MeasureError, match="no reference arrival"):
        latch.judge(SETUP, seen(tmp_path, setup_bench, q))


def test_run_whose_gate_strays_from_its_drive_fails(tmp_path, setup_bench):
    late = [(time + 0.01 if 0 < index < len(setup_bench.gate) else time, value)
            for index, (time, value) in enumerate(setup_bench.gate)]
    path = write_run(tmp_path / "q.txt", setup_bench, [(0, 0), (setup_bench.stop, VDD)], gate=late)
    with pytest.raises(MeasureError, match="strays"):
        latch.observe(path, CELL, setup_bench, VDD)


def test_run_that_does_not_start_from_the_held_value_fails(tmp_path, setup_bench):
    path = write_run(tmp_path / "q.txt", setup_bench, [(0, VDD), (setup_bench.stop, VDD)])
    with pytest.raises(MeasureError, match="not the value held"):
        latch.observe(path, CELL, setup_bench, VDD)


def test_run_that_ends_early_fails(tmp_path, setup_bench):
    path = write_run(tmp_path / "q.txt", setup_bench, [(0, 0), (setup_bench.stop, VDD)], stop=setup_bench.stop - 0.5)
    with pytest.raises(MeasureError, match="ends at"):
        latch.observe(path, CELL, setup_bench, VDD)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("v(q)", "v(qn)")] + lines[1:],
    lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:],
    lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:],
    lambda lines: [],
])
def test_garbled_waveform_file_fails(tmp_path, setup_bench, garble):
    path = write_run(tmp_path / "q.txt", setup_bench, [(0, 0), (1.0, 0), (1.2, VDD), (setup_bench.stop, VDD)])
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError):
        latch.observe(path, CELL, setup_bench, VDD)


def test_missing_waveform_files_fail(tmp_path, setup_bench, monkeypatch):
    with pytest.raises(MeasureError, match="was not written"):
        latch.observe(tmp_path / "absent.txt", CELL, setup_bench, VDD)
    monkeypatch.setattr(grid, "SLEWS_NS", [0.1])
    monkeypatch.setattr(grid, "LOADS_PF", [0.01])
    with pytest.raises(MeasureError, match="was not written"):
        latch.gate_tables(tmp_path, CELL, VDD)


# ---------------------------------------------------------------- search

POINT = latch.Point("setup", True, 0.1, 0.1, (0, 0))
LOWER, UPPER = POINT.bounds()
SPAN = (UPPER - LOWER) / 2 ** latch.CHEAP_STEPS
CELL_NS = (UPPER - LOWER) / 2 ** latch.STEPS


def threshold(full, cheap=None, short=None):
    """A cell that passes from 'full' up on the full deck and from 'cheap' up on the
    cheap deck; 'short' is where the full deck starts to pass below the stated value."""
    calls = []

    def passes(label, pairs, precision):
        calls.append((label, precision.name, len(pairs)))
        cut = full if precision is latch.FULL else (full if cheap is None else cheap)
        return [value >= cut or (precision is latch.FULL and short is not None and short <= value < full - 0.02)
                for _, value in pairs]
    return passes, calls


def test_search_finds_the_least_passing_value():
    passes, calls = threshold(0.0421)
    stated, _ = latch.search([POINT], passes)
    assert 0.0421 <= stated[(0, 0)] <= 0.0421 + CELL_NS + 1e-6
    assert [label for label, _, _ in calls] == [f"cheap_{step:02d}" for step in range(latch.CHEAP_STEPS)] + [
        f"full_0_{step:02d}" for step in range(latch.CHEAP_STEPS, latch.STEPS)] + ["check_0"]
    assert {deck for label, deck, _ in calls if label.startswith("cheap")} == {"cheap"}
    assert {deck for label, deck, _ in calls if not label.startswith("cheap")} == {"full"}


@pytest.mark.parametrize("full", [0.0421, -0.3, 0.7, LOWER + 3 * CELL_NS, UPPER - 3 * CELL_NS])
@pytest.mark.parametrize("bias", [-2.5, -1.5, -0.6, 0.0, 0.6, 1.5, 2.5])
def test_cheap_deck_gives_the_full_deck_search_its_value(full, bias):
    """A bracket that the full deck rejects moves until the full deck agrees, so the
    value is that of a search on the full deck alone, whichever way the cheap deck errs."""
    cheap = min(max(full + bias * SPAN, LOWER + CELL_NS / 3), UPPER - CELL_NS / 3)
    alone, _ = latch.search([POINT], threshold(full)[0], cheap_steps=0)
    stated, record = latch.search([POINT], threshold(full, cheap)[0])
    assert stated == alone
    moves = int(record[1].split()[-1])
    assert moves <= math.ceil(abs(cheap - full) / SPAN) + 1


@pytest.mark.parametrize("bias", [-1.5, 1.5])
def test_bracket_the_full_deck_rejects_moves_and_is_judged_again(bias):
    passes, calls = threshold(0.2, cheap=0.2 + bias * SPAN)
    stated, record = latch.search([POINT], passes)
    assert stated == latch.search([POINT], threshold(0.2)[0], cheap_steps=0)[0]
    assert int(record[1].split()[-1]) >= 1
    assert len([label for label, _, _ in calls if label.startswith("check")]) >= 2


def test_upper_bound_that_never_moved_is_still_checked():
    passes, calls = threshold(UPPER + 0.001, cheap=UPPER)
    with pytest.raises(MeasureError, match="fails at its upper bound"):
        latch.search([POINT], passes)
    assert ("check_0", "full", 2) in calls


def test_lower_bound_that_never_moved_is_still_checked():
    passes, calls = threshold(LOWER, cheap=LOWER + 1e-9)
    with pytest.raises(MeasureError, match="passes at its lower bound"):
        latch.search([POINT], passes)
    assert calls[-1][0] == "check_0"


def test_bracket_that_keeps_moving_fails():
    passes, _ = threshold(0.2 + (latch.WIDENINGS + 1.5) * SPAN, cheap=0.2)
    with pytest.raises(MeasureError, match=f"still disagrees after {latch.WIDENINGS} moves"):
        latch.search([POINT], passes)
    passes, _ = threshold(0.2 + (latch.WIDENINGS - 0.5) * SPAN, cheap=0.2)
    latch.search([POINT], passes)


@pytest.mark.parametrize("cheap_steps", [-1, latch.STEPS])
def test_cheap_steps_outside_the_search_fail(cheap_steps):
    with pytest.raises(MeasureError, match="cheap steps"):
        latch.search([POINT], threshold(0.2)[0], cheap_steps=cheap_steps)


def test_run_just_short_of_the_30_percent_check():
    stated, _ = latch.search([POINT], threshold(0.2)[0])
    short = latch.short_of(stated[(0, 0)])
    assert short == pytest.approx(0.7 * stated[(0, 0)])
    latch.search([POINT], threshold(0.2, short=short + 1e-9)[0])
    with pytest.raises(MeasureError, match="30% short"):
        latch.search([POINT], threshold(0.2, short=short)[0])


def test_entry_of_two_points_takes_the_greater_in_both_orders():
    rising, falling = latch.Point("pulse", True, 0.1, 0.1, (0,)), latch.Point("pulse", False, 0.1, 0.1, (0,))
    least = {True: 0.15, False: 0.25}

    def passes(label, pairs, precision):
        return [value >= least[point.rising] for point, value in pairs]
    for points in ([rising, falling], [falling, rising]):
        stated, _ = latch.search(points, passes)
        assert stated[(0,)] == pytest.approx(0.25, abs=1e-3)
        assert stated[(0,)] >= 0.25


def test_lesser_point_that_fails_at_the_stated_value_moves():
    """The cheap deck puts the falling point below the rising one, the full deck above it."""
    rising, falling = latch.Point("pulse", True, 0.1, 0.1, (0,)), latch.Point("pulse", False, 0.1, 0.1, (0,))
    span = (rising.bounds()[1] - rising.bounds()[0]) / 2 ** latch.CHEAP_STEPS
    least = {(True, "full"): 0.2, (False, "full"): 0.2 + 0.5 * span, (True, "cheap"): 0.2, (False, "cheap"): 0.2 - span}

    def passes(label, pairs, precision):
        return [value >= least[(point.rising, precision.name)] for point, value in pairs]
    stated, record = latch.search([rising, falling], passes)
    assert 0.2 + 0.5 * span <= stated[(0,)] <= 0.2 + 0.75 * span


def test_lesser_point_seen_only_at_a_greater_stated_value_is_run_again_when_that_value_falls():
    """The falling point decides the entry at first and then moves down past the rising
    point, whose upper end the full deck has passed only at the falling point's value."""
    rising, falling = latch.Point("pulse", True, 0.1, 0.1, (0,)), latch.Point("pulse", False, 0.1, 0.1, (0,))
    span = (rising.bounds()[1] - rising.bounds()[0]) / 2 ** latch.CHEAP_STEPS
    least = {(True, "cheap"): 0.2, (True, "full"): 0.2 + 1.2 * span,
             (False, "cheap"): 0.2 + 2.5 * span, (False, "full"): 0.2 - 1.5 * span}

    def passes(label, pairs, precision):
        return [value >= least[(point.rising, precision.name)] for point, value in pairs]
    alone, _ = latch.search([rising, falling], lambda label, pairs, precision: passes(label, pairs, latch.FULL),
                            cheap_steps=0)
    stated, _ = latch.search([rising, falling], passes)
    assert stated == alone and stated[(0,)] >= 0.2 + 1.2 * span


def test_short_of_uses_the_floor_near_zero():
    assert latch.short_of(0.1) == pytest.approx(0.07)
    assert latch.short_of(-0.1) == pytest.approx(-0.13)
    edge = latch.SHORT_FLOOR_NS / latch.SHORT_SHARE
    assert latch.short_of(edge * 1.01) == pytest.approx(edge * 1.01 * (1 - latch.SHORT_SHARE))
    assert latch.short_of(edge * 0.99) == pytest.approx(edge * 0.99 - latch.SHORT_FLOOR_NS)
    assert latch.short_of(0.0) == -latch.SHORT_FLOOR_NS


@pytest.mark.parametrize("value", [0.1234561, 0.1234566, -0.1234561, -0.1234566, 0.0999999999, 1.5e-3, 0.0])
def test_published_value_is_printed_exactly_and_not_below_the_found_one(value):
    shown = latch.published(value)
    assert shown >= value
    assert float(liberty_writer.number(shown)) == shown
    assert shown - value <= 10 ** (math.floor(math.log10(abs(value) or 1)) - 5) + 1e-15


# ---------------------------------------------------------------- capacitance and leakage

def test_capacitance_states_free_the_stored_value_only_while_opaque():
    assert latch.capacitance_states(CELL, "D") == [({"GATE": 0}, 0), ({"GATE": 0}, 1), ({"GATE": 1}, 0)]
    assert latch.capacitance_states(CELL, "GATE") == [({"D": 0}, 0), ({"D": 0}, 1), ({"D": 1}, 0), ({"D": 1}, 1)]


def test_leakage_reads_each_state_and_checks_its_q():
    text, states = latch.leakage_deck(CELL, CORNER, NETLIST)
    assert text.count("shade33_dlat_1\n") == 6 and "dc vsweep 0 2 0.02" in text
    assert [liberty_writer.condition(state) for state in states] == [
        "!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]
    log = "".join(f"power_{n} = {n + 1}e-12\nq_{n} = {VDD * state['Q']:.6g}\n" for n, state in enumerate(states))
    assert [power for _, power in latch.leakage(log, states, CELL, VDD)] == pytest.approx([1, 2, 3, 4, 5, 6])
    with pytest.raises(MeasureError, match="holds Q"):
        latch.leakage(log.replace(f"q_1 = {VDD:.6g}", "q_1 = 1.6"), states, CELL, VDD)
    with pytest.raises(MeasureError, match="printed no q_5"):
        latch.leakage(log.replace("q_5", "r_5"), states, CELL, VDD)


# ---------------------------------------------------------------- Liberty

def latch_result():
    size = len(grid.CONSTRAINT_SLEWS_NS)
    shape = (len(grid.SLEWS_NS), len(grid.LOADS_PF))
    tables = {key: np.full(shape, 0.25) for key in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    result = benches.Result(CELL, CORNER, 31.0464)
    result.timings = [benches.Timing("D", "Q", "positive_unate", tables),
                      benches.Timing("GATE", "Q", "non_unate", tables, "rising_edge")]
    result.capacitance = {"D": benches.PinCapacitance(0.016, 0.017, 0.0018, 0.0019),
                          "GATE": benches.PinCapacitance(0.009, 0.01, 0.007, 0.006)}
    result.leakage = [({"D": 0, "GATE": 1, "Q": 0}, 3.0), ({"D": 1, "GATE": 0, "Q": 0}, 5.0)]
    result.max_capacitance = {"Q": 0.2}
    square = np.arange(size * size, dtype=float).reshape(size, size) / 100
    result.constraints = [
        benches.Constraint("D", "GATE", "hold_falling", {"rise_constraint": -square, "fall_constraint": -square}),
        benches.Constraint("D", "GATE", "setup_falling", {"rise_constraint": square, "fall_constraint": square}),
        benches.Constraint("GATE", "GATE", "min_pulse_width",
                           {"rise_constraint": np.linspace(-0.02, 0.15, size)})]
    return result


def test_latch_liberty_has_the_kit_shape():
    text = liberty_writer.library(CORNER, [latch_result()], {}, "build/extracted")
    library = reader.parse(text)
    template = library.subgroup("lu_table_template", liberty_writer.CONSTRAINT)
    assert template.value("variable_1") == "constrained_pin_transition"
    assert template.value("variable_2") == "related_pin_transition"
    cell = library.subgroup("cell", "shade33_dlat_1")
    assert cell.value("cell_leakage_power") == "4"
    assert [t.value("when") for t in cell.subgroups("leakage_power")] == ["!D&GATE&!Q", "D&!GATE&!Q"]
    assert cell.subgroup("latch").arguments == ["IQ", "IQN"]
    assert (cell.subgroup("latch").value("data_in"), cell.subgroup("latch").value("enable")) == ("D", "GATE")

    output = cell.subgroup("pin", "Q")
    assert output.value("function") == "IQ"
    kinds = [(t.value("related_pin"), t.value("timing_sense"), t.value("timing_type")) for t in output.subgroups("timing")]
    assert kinds == [("D", "positive_unate", "combinational"), ("GATE", "non_unate", "rising_edge")]
    assert [p.value("related_pin") for p in output.subgroups("internal_power")] == ["D", "GATE"]

    data = cell.subgroup("pin", "D")
    assert data.value("clock") is None
    assert [t.value("timing_type") for t in data.subgroups("timing")] == ["hold_falling", "setup_falling"]
    setup = data.subgroups("timing")[1].table("rise_constraint")
    assert setup.index_1 == setup.index_2 == grid.CONSTRAINT_SLEWS_NS
    assert setup.values[1][2] == pytest.approx((len(grid.CONSTRAINT_SLEWS_NS) + 2) / 100)
    assert data.value("rise_capacitance") == "0.016"
    assert data.complex_values("rise_capacitance_range") == ["0.0018", "0.016"]
    assert data.complex_values("fall_capacitance_range") == ["0.0019", "0.017"]

    gate = cell.subgroup("pin", "GATE")
    assert gate.value("clock") == "true"
    (pulse,) = gate.subgroups("timing")
    assert (pulse.value("related_pin"), pulse.value("timing_type")) == ("GATE", "min_pulse_width")
    assert pulse.table("rise_constraint").values[0] == pytest.approx(np.linspace(-0.02, 0.15, len(grid.CONSTRAINT_SLEWS_NS)),
                                                                     abs=1e-6)
    assert gate.complex_values("fall_capacitance_range") == ["0.006", "0.01"]


def test_verilog_point_stays_an_index_of_the_constraint_tables():
    assert 0.1 in grid.CONSTRAINT_SLEWS_NS


# ---------------------------------------------------------------- runs

class Counting:
    """A task that makes its own runs, as a search does."""

    def __init__(self, order, value, error=None):
        self.order, self.value, self.error, self.runs = order, value, error, 3

    def perform(self, program):
        self.order.append(self.value)
        if self.error:
            raise self.error
        return self.value


def test_searches_start_first_and_results_keep_their_order(tmp_path):
    order = []
    divider = run.Task(tmp_path / "divider", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                       ".control\nop\nlet half = v(b)\nprint half\nquit\n.endc\n.end\n")
    logs = run.run_all([divider, Counting(order, "first"), Counting(order, "second")], 1)
    assert order == ["first", "second"]
    assert read_printed(logs[0], ["half"])["half"] == pytest.approx(0.5)
    assert logs[1:] == ["first", "second"]
    with pytest.raises(run.RunError, match="1 of 2 ngspice runs failed.*lower bound"):
        run.run_all([Counting(order, "fine"), Counting(order, "bad", MeasureError("passes at its lower bound"))], 1)


# ---------------------------------------------------------------- live

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """The latch at tt on the pre-layout netlist, at one grid point of every table."""
    folder = tmp_path_factory.mktemp("latch")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(grid, "SLEWS_NS", [0.1])
        patch.setattr(grid, "LOADS_PF", [0.01])
        patch.setattr(grid, "CONSTRAINT_SLEWS_NS", [0.1])
        tasks = latch.plan(CELL, CORNER, NETLIST, folder)
        result = latch.collect(CELL, CORNER, 31.0464, tasks, run.run_all(tasks, 1))
        text = liberty_writer.library(CORNER, [result], {}, str(NETLIST.parent))
    return result, text


def test_latch_characterises_at_tt(characterised):
    result, text = characterised
    library = reader.parse(text)
    assert library.subgroup("cell", "shade33_dlat_1").subgroup("latch").arguments == ["IQ", "IQN"]
    data_to_q, gate_to_q = result.timings
    for timing in (data_to_q, gate_to_q):
        assert 0.1 < timing.tables["cell_rise"][0, 0] < 1.0
        assert 0.1 < timing.tables["cell_fall"][0, 0] < 1.0
    constraints = {c.kind: c.tables for c in result.constraints}
    assert 0.01 < constraints["setup_falling"]["rise_constraint"][0, 0] < 0.5
    assert 0.01 < constraints["min_pulse_width"]["rise_constraint"][0] < 0.5
    assert len(result.leakage) == 6 and all(power > 0 for _, power in result.leakage)


# Hand-set decks, written apart from shade.characterise.latch: GATE closes with its
# midpoint at 2 ns, and 0.1 ns edges take 1/6 ns rail to rail.
HAND = """* {title}
.lib {models} mos_tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=1 gmin=1e-15
.include {netlist}
.param value={start} r={{0.1/0.6}}
xdut q d gate vdd vss shade33_dlat_1
vvdd vdd 0 3.3
vvss vss 0 0
vgate gate 0 pwl({gate})
vd d 0 pwl({data})
cload q 0 10f
.control
foreach value {values}
  alterparam value = $value
  reset
  tran 1p 7n 0 5p
  meas tran q_end find v(q) at=7n
  print q_end
end
quit
.endc
.end
"""


def hand_runs(folder, cases):
    """Q at 7 ns of each (title, GATE pwl, D pwl, values) deck, value by value."""
    tasks = []
    for title, gate, data, values in cases:
        text = HAND.format(title=title, models=deck.kit_root() / deck.MODELS, netlist=NETLIST, gate=gate,
                           data=data, start=f"{values[0]:.6g}", values=" ".join(f"{value:.6g}" for value in values))
        tasks.append(run.Task(folder / title.split()[0], text))
    ends = []
    for log in run.run_all(tasks, 1):
        ends.append([float(line.split("=")[1]) for line in log.splitlines() if line.startswith("q_end =")])
    return ends


def test_constraints_hold_in_a_hand_set_deck(characterised, tmp_path):
    result, _ = characterised
    constraints = {c.kind: c.tables for c in result.constraints}
    setup = constraints["setup_falling"]["rise_constraint"][0, 0]
    hold = constraints["hold_falling"]["rise_constraint"][0, 0]
    pulse = constraints["min_pulse_width"]["rise_constraint"][0]

    def short(value):
        return value - max(0.3 * abs(value), 0.01)

    closing = "0 3.3 '(2-r/2)*1n' 3.3 '(2+r/2)*1n' 0"
    moving = "0 0 '(2{sign}value-r/2)*1n' 0 '(2{sign}value+r/2)*1n' 3.3"
    # GATE closes at 0.5 ns, D moves at 1 ns, and GATE opens for 'value' from a midpoint at 2 ns;
    # below one ramp the rise stops after 'value' and its level holds until one ramp has passed
    level = "3.3*min(value,r)/r"
    opening = (f"0 3.3 0.45n 3.3 '0.45n+r*1n' 0 '(2-r/2)*1n' 0 '(2-r/2+min(value,r))*1n' '{level}' "
               f"'(2-r/2+max(value,r)+1e-6)*1n' '{level}' '(2+r/2+value+1e-6)*1n' 0")
    rising, falling = "0 0 1n 0 '1n+r*1n' 3.3", "0 3.3 1n 3.3 '1n+r*1n' 0"
    ends = hand_runs(tmp_path, [
        ("setup of D rising", closing, moving.format(sign="-"), [setup, short(setup)]),
        ("hold of D rising", closing, moving.format(sign="+"), [hold, short(hold)]),
        ("pulse_rise of D rising", opening, rising, [pulse, short(pulse)]),
        ("pulse_fall of D falling", opening, falling, [pulse, short(pulse)]),
    ])
    high = [[end > 0.9 * VDD for end in values] for values in ends]
    low = [[end < 0.1 * VDD for end in values] for values in ends]
    assert high[0] == [True, False] and low[0][1], f"setup {setup} ns: Q ends at {ends[0]}"
    assert low[1] == [True, False] and high[1][1], f"hold {hold} ns: Q ends at {ends[1]}"
    assert high[2][0] and low[3][0], f"pulse {pulse} ns: Q ends at {ends[2]} and {ends[3]}"
    assert low[2][1] or high[3][1], f"pulse {short(pulse)} ns still writes: Q ends at {ends[2]} and {ends[3]}"


def test_gate_to_q_delay_and_leakage_by_second_methods(characterised, tmp_path):
    result, _ = characterised
    gate_to_q = result.timings[1].tables
    text = HAND.split(".control")[0].format(
        title="GATE to Q", models=deck.kit_root() / deck.MODELS, netlist=NETLIST, start=0,
        gate="0 3.3 0.5n 3.3 '0.5n+r*1n' 0 '(2-r/2)*1n' 0 '(2+r/2)*1n' 3.3 3.5n 3.3 '3.5n+r*1n' 0 "
             "'(5-r/2)*1n' 0 '(5+r/2)*1n' 3.3",
        data="0 0 1n 0 '1n+r*1n' 3.3 4n 3.3 '4n+r*1n' 0")
    text += (".control\ntran 0.5p 7n 0 2p\n"
             "meas tran rise_delay trig v(gate) val=1.65 td=1.5n rise=1 targ v(q) val=1.65 td=1.5n rise=1\n"
             "meas tran fall_delay trig v(gate) val=1.65 td=4.5n rise=1 targ v(q) val=1.65 td=4.5n fall=1\n"
             "print rise_delay fall_delay\nquit\n.endc\n.end\n")

    # the kit's operating point, which is unique while GATE is high
    states = [{"D": 0, "GATE": 1}, {"D": 1, "GATE": 1}]
    operating, _ = deck.leakage_deck(CELL, CORNER, NETLIST)
    tasks = [run.Task(tmp_path / "gate", text), run.Task(tmp_path / "operating", operating)]
    delays, points = run.run_all(tasks, 1)

    measured = read_printed(delays, ["rise_delay", "fall_delay"])
    assert gate_to_q["cell_rise"][0, 0] == pytest.approx(measured["rise_delay"] * 1e9, rel=0.01)
    assert gate_to_q["cell_fall"][0, 0] == pytest.approx(measured["fall_delay"] * 1e9, rel=0.01)
    powers = read_printed(points, [f"power_{number}" for number in range(4)])
    swept = {(state["D"], state["GATE"]): power for state, power in result.leakage}
    for state in states:
        number = 2 * state["D"] + state["GATE"]
        assert swept[(state["D"], state["GATE"])] == pytest.approx(powers[f"power_{number}"] * 1e12, rel=0.01)
