# ----------------------------------------------------------------------------
# test_critical_path.py : the block's worst path against ngspice
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from shade import liberty_reader
from shade.block import critical_path
from shade.characterise import conditions
from shade.characterise.run import RunError
from shade.block.critical_path import PathError

ROOT     = Path(__file__).parent.parent
CASE     = Path(__file__).parent / "cases" / "critical_path" / "worst_path_slow.rpt"
PATHS    = Path(__file__).parent / "cases" / "block" / "worst_paths_slow.rpt"
LIVE     = ROOT / "build" / "block" / "island_ctrl" / "flow" / "reports" / "shade33" / "island_ctrl" / "base" / "worst_paths_slow.rpt"
SLOW_LIB = ROOT / "build" / "lib" / "shade33_ss_3p00V_125C.lib"
NETLISTS = ROOT / "build" / "extracted"


def case_text():
    return CASE.read_text()


def ss_corner():
    return next(corner for corner in conditions.corners(ROOT / "signoff" / "shade33.toml") if corner.name == "ss")


# ---------------------------------------------------------------- report

def test_case_reads_as_fourteen_stages():
    path = critical_path.stages(critical_path.read_report(case_text()))
    assert len(path) == 14
    assert (path[0].instance, path[0].pin, path[0].output) == ("input10", "A", "X")
    assert not path[0].enter.rising
    assert path[1].leave.rising
    assert path[-1].leave.load_pf == pytest.approx(0.0115)
    assert critical_path.reported(path)[-1] == pytest.approx(2.9535 - 0.8463)


def test_unread_line_fails():
    text = case_text().replace("   0.0102    0.1447    0.1607    1.2358 ^ _098_/Y (shade33_inv_1)",
                               "   0.0102    0.1447    0.1607    1.2358 ^ _098_/Y shade33_inv_1")
    with pytest.raises(PathError, match="cannot read"):
        critical_path.read_report(text)


def test_report_without_heading_fails():
    with pytest.raises(PathError, match="heading"):
        critical_path.read_report(case_text().replace("Description", "Pin"))


def test_report_cut_before_arrival_fails():
    text = case_text()
    with pytest.raises(PathError, match="no data arrival time"):
        critical_path.read_report(text[:text.index("data arrival time")].rsplit("\n", 1)[0])


def test_path_from_a_register_fails():
    with pytest.raises(PathError, match="input port"):
        critical_path.read_report(case_text().replace("v mode[1] (in)", "v mode[1] (shade33_inv_1)"))


def test_stage_edges_in_opposite_senses_fail():
    text = case_text().replace("1.2364 ^ _099_/A", "1.2364 v _099_/A")
    with pytest.raises(PathError, match="opposite senses"):
        critical_path.stages(critical_path.read_report(text))


def test_output_without_load_fails():
    text = case_text().replace("   0.0099    0.1739    0.1800    1.4164 v _099_/Y",
                               "             0.1739    0.1800    1.4164 v _099_/Y")
    with pytest.raises(PathError, match="no load"):
        critical_path.stages(critical_path.read_report(text))


# ---------------------------------------------------------------- choice

LATCH_START = "Startpoint: status_over (positive level-sensitive latch clocked by strobe_clock)"
PORT_START  = "Startpoint: mode[1] (input port clocked by island_clock)"

# OpenSTA puts a long end on two lines
WRAPPED_START = "Startpoint: status_over\n            (positive level-sensitive latch clocked by strobe_clock)"


def retimed(text, slack, start=PORT_START):
    """The case path with another start and slack."""
    assert PORT_START in text and "0.2460   slack (MET)" in text
    return text.replace(PORT_START, start).replace("0.2460   slack (MET)", f"{slack:.4f}   slack (MET)")


def test_case_holds_one_port_path():
    timed = critical_path.read_paths(case_text())
    assert [(path.start, path.end, path.slack_ns) for path in timed] == [("mode[1]", "parity", 0.246)]
    assert critical_path.choose(timed) == (timed[0], [])


@pytest.mark.parametrize("start", [LATCH_START, WRAPPED_START], ids=["one line", "wrapped"])
def test_worse_latch_path_is_passed_over(start):
    timed = critical_path.read_paths(retimed(case_text(), 0.1784, start) + case_text())
    chosen, passed = critical_path.choose(timed)
    assert (chosen.start, chosen.slack_ns) == ("mode[1]", 0.246)
    assert [(path.start, path.start_kind) for path in passed] == [
        ("status_over", "positive level-sensitive latch clocked by strobe_clock")]
    assert critical_path.read_report(chosen.text)[0].pin == "mode[1]"


def test_port_path_chosen_by_slack_not_by_order():
    text = case_text() + retimed(case_text(), 0.3000, LATCH_START) + retimed(case_text(), 0.1500)
    chosen, passed = critical_path.choose(critical_path.read_paths(text))
    assert chosen.slack_ns == 0.15
    assert passed == []


def test_block_report_passes_over_its_latch_paths():
    """A report of the block with its latches, whose two worst paths start or end at one."""
    chosen, passed = critical_path.choose(critical_path.read_paths(PATHS.read_text()))
    assert [(path.start, path.end) for path in passed] == [("limit[0]", "status_alarm"), ("status_alarm", "status[1]")]
    assert passed[1].start_kind == "positive level-sensitive latch clocked by strobe_clock"
    assert (chosen.start, chosen.end, chosen.slack_ns) == ("mode[1]", "parity", 0.2422)
    assert len(critical_path.stages(critical_path.read_report(chosen.text))) == 14


def test_latch_paths_only_fail():
    with pytest.raises(PathError, match="no path from an input port to an output port"):
        critical_path.choose(critical_path.read_paths(retimed(case_text(), 0.1784, LATCH_START)))


def test_path_without_slack_fails():
    with pytest.raises(PathError, match="0 slack lines"):
        critical_path.read_paths(case_text().replace("slack (MET)", "slack"))


def test_unread_path_ends_fail():
    with pytest.raises(PathError, match="cannot read the path ends"):
        critical_path.read_paths(case_text().replace("Endpoint: parity (output port clocked by island_clock)",
                                                     "Endpoint: parity"))


def test_text_before_the_first_path_fails():
    with pytest.raises(PathError, match="before the first path"):
        critical_path.read_paths("No paths found.\n" + case_text())


def test_report_without_path_fails():
    with pytest.raises(PathError, match="no path"):
        critical_path.read_paths("# worst_paths_slow.rpt\n")


# ---------------------------------------------------------------- bench

def test_edges_against_the_arc_sense_fail():
    text = case_text().replace("1.2358 ^ _098_/Y", "1.2358 v _098_/Y").replace("1.2364 ^ _099_/A", "1.2364 v _099_/A")
    text = text.replace("1.4164 v _099_/Y", "1.4164 ^ _099_/Y").replace("1.4170 v _153_/A", "1.4170 ^ _153_/A")
    path = critical_path.stages(critical_path.read_report(text))
    with pytest.raises(PathError, match="contradict"):
        critical_path.bench(path, ss_corner(), NETLISTS, liberty_reader.read(SLOW_LIB))


def test_load_below_the_next_pin_fails():
    text = case_text().replace("   0.0102    0.1447    0.1607    1.2358 ^ _098_/Y",
                               "   0.0010    0.1447    0.1607    1.2358 ^ _098_/Y")
    path = critical_path.stages(critical_path.read_report(text))
    with pytest.raises(PathError, match="below the next pin"):
        critical_path.bench(path, ss_corner(), NETLISTS, liberty_reader.read(SLOW_LIB))


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    path = critical_path.stages(critical_path.read_report(case_text()))
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RunError, match="not on the PATH"):
        critical_path.simulate(path, ss_corner(), NETLISTS, liberty_reader.read(SLOW_LIB), tmp_path / "run")


# ---------------------------------------------------------------- limits

@pytest.fixture
def two_stages():
    return critical_path.stages(critical_path.read_report(case_text()))[:2]


def test_agreement_inside_both_limits_passes(two_stages):
    assert critical_path.compare(two_stages, [1.0, 2.0], [1.0, 2.0]) == []


# The second stage is ten times longer, so the path stays inside its limit
@pytest.mark.parametrize("first", [1.099, 0.901])
def test_stage_just_inside_its_limit_passes(two_stages, first):
    assert critical_path.compare(two_stages, [1.0, 11.0], [first, 11.0]) == []


@pytest.mark.parametrize("first", [1.101, 0.899])
def test_stage_just_past_its_limit_fails(two_stages, first):
    misses = critical_path.compare(two_stages, [1.0, 11.0], [first, 11.0])
    assert misses == [f"input10: 1.0000 ns reported, {first:.4f} ns simulated"]


@pytest.mark.parametrize("share", [1.051, 0.949])
def test_path_just_past_its_limit_fails(two_stages, share):
    simulated = [share, 2 * share]
    misses = critical_path.compare(two_stages, [1.0, 2.0], simulated)
    assert misses == [f"path: 2.0000 ns reported, {simulated[-1]:.4f} ns simulated"]


@pytest.mark.parametrize("share", [1.049, 0.951])
def test_path_just_inside_its_limit_passes(two_stages, share):
    assert critical_path.compare(two_stages, [1.0, 2.0], [share, 2 * share]) == []


def test_stage_count_mismatch_fails(two_stages):
    with pytest.raises(PathError, match="stage count"):
        critical_path.compare(two_stages, [1.0, 2.0], [1.0])


# ---------------------------------------------------------------- the routed block

def test_routed_worst_path_agrees_with_ngspice(tmp_path):
    """The flow's worst port to port setup path at the slow corner, simulated again at ss."""
    chosen, _ = critical_path.choose(critical_path.read_paths(LIVE.read_text()))
    path = critical_path.stages(critical_path.read_report(chosen.text))
    report = critical_path.reported(path)
    simulated = critical_path.simulate(path, ss_corner(), NETLISTS, liberty_reader.read(SLOW_LIB), tmp_path / "run")
    assert critical_path.compare(path, report, simulated) == []
