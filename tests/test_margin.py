# ----------------------------------------------------------------------------
# test_margin.py : setup margin with the latch borrow left
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from shade.block import margin
from shade.block.critical_path import PathError, read_paths

CASES  = Path(__file__).parent / "cases" / "margin"
PATHS  = CASES / "setup_paths_slow.rpt"
PERIOD = CASES / "least_period_slow.rpt"

BORROWING = "charge_time[0]$_SDFFE_PP0P_.master"
WAITING   = "alarm_count[2]$_SDFFE_PP0P_.master"
MAX_LINE  = "max time borrow                         2.5787\n"
REAL_LINE = "actual time borrow                      0.1207\n"


def chunks():
    """The case's paths by endpoint, each with its own text."""
    found = {}
    for chunk in re.split(r"(?m)^(?=Startpoint: )", PATHS.read_text())[1:]:
        found[read_paths(chunk)[0].end] = chunk
    return found


def by_end(text):
    return {found.path.end: found for found in margin.margins(text)}


def retimed(chunk, old, new):
    assert old in chunk
    return chunk.replace(old, new)


def period_line():
    """The period search as the flow writes it, without the case's comments."""
    return "".join(line + "\n" for line in PERIOD.read_text().splitlines() if not line.startswith("#"))


# ---------------------------------------------------------------- endpoints

def test_case_holds_four_endpoints():
    assert list(by_end(PATHS.read_text())) == [BORROWING, WAITING, "status[1]", "status[0]"]


def test_borrowing_latch_keeps_the_borrow_left():
    found = by_end(PATHS.read_text())[BORROWING]
    assert (found.path.slack_ns, found.max_borrow_ns, found.borrowed_ns) == (0.0, 2.5787, 0.1207)
    assert found.margin_ns == pytest.approx(0.0 + 2.5787 - 0.1207)


def test_latch_without_borrow_keeps_the_whole_borrow():
    found = by_end(PATHS.read_text())[WAITING]
    assert found.borrowed_ns == 0.0
    assert found.margin_ns == pytest.approx(0.2132 + 2.5515)


def test_output_port_margin_is_its_slack():
    found = by_end(PATHS.read_text())["status[1]"]
    assert found.max_borrow_ns is None
    assert found.margin_ns == 0.4072


def test_borrow_past_the_limit_gives_the_slack_only():
    text = retimed(chunks()[BORROWING], REAL_LINE, "actual time borrow                      2.6000\n")
    text = retimed(text, "0.0000   slack (MET)", "-0.0213   slack (VIOLATED)")
    assert margin.margins(text)[0].margin_ns == -0.0213


# ---------------------------------------------------------------- least

def test_least_margin_is_not_the_least_slack():
    worst = margin.least(margin.margins(PATHS.read_text()))
    assert (worst.path.end, worst.margin_ns) == ("status[1]", 0.4072)


@pytest.mark.parametrize("order", [("status[1]", BORROWING), (BORROWING, "status[1]")])
def test_least_margin_in_either_order(order):
    paths = chunks()
    worst = margin.least(margin.margins("".join(paths[end] for end in order)))
    assert worst.path.end == "status[1]"


@pytest.mark.parametrize("order", [("status[1]", "status[0]"), ("status[0]", "status[1]")])
def test_tie_gives_the_first(order):
    paths = chunks()
    paths["status[0]"] = retimed(paths["status[0]"], "0.4258   slack (MET)", "0.4072   slack (MET)")
    worst = margin.least(margin.margins("".join(paths[end] for end in order)))
    assert worst.path.end == order[0]


def test_least_of_nothing_fails():
    with pytest.raises(PathError, match="no path"):
        margin.least([])


# ---------------------------------------------------------------- borrow lines

@pytest.mark.parametrize("removed", [[MAX_LINE, REAL_LINE], [MAX_LINE], [REAL_LINE]],
                         ids=["both", "max", "actual"])
def test_latch_without_borrow_lines_fails(removed):
    text = chunks()[BORROWING]
    for line in removed:
        text = retimed(text, line, "")
    with pytest.raises(PathError, match="no complete time borrowing"):
        margin.margins(text)


def test_borrow_lines_on_an_output_port_fail():
    paths = chunks()
    borrow = paths[BORROWING][paths[BORROWING].index("Time Borrowing Information"):]
    with pytest.raises(PathError, match="does not end at a latch"):
        margin.margins(paths["status[1]"].rstrip("\n") + "\n\n" + borrow)


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Startpoint: status_alarm\n"],
                         ids=["empty", "no paths", "cut short"])
def test_unread_report_fails(text):
    with pytest.raises(PathError):
        margin.margins(text)


# ---------------------------------------------------------------- command

def port_path(tmp_path, slack):
    report = tmp_path / "setup_paths_slow.rpt"
    report.write_text(retimed(chunks()["status[1]"], "0.4072   slack (MET)", slack))
    return report


def test_case_and_period_pass(tmp_path, capsys):
    period = tmp_path / "least_period_slow.rpt"
    period.write_text(period_line())
    assert margin.main([str(PATHS), "--period", str(period)]) == 0
    out = capsys.readouterr().out
    assert "least period 4.0186 ns against 5.0000 ns stated" in out
    assert "least margin 0.4072 ns at status[1]" in out


def test_margin_just_below_zero_fails(tmp_path, capsys):
    assert margin.main([str(port_path(tmp_path, "-0.0001   slack (VIOLATED)"))]) == 1
    assert "status[1] misses its setup by 0.0001 ns" in capsys.readouterr().err


def test_margin_of_zero_passes(tmp_path):
    assert margin.main([str(port_path(tmp_path, "0.0000   slack (MET)"))]) == 0


def test_missing_report_fails(tmp_path, capsys):
    assert margin.main([str(tmp_path / "setup_paths_slow.rpt")]) == 1
    assert "setup_paths_slow.rpt" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "setup_paths_slow.rpt"
    report.write_text(PATHS.read_text().replace("slack (MET)", "slack"))
    assert margin.main([str(report)]) == 1


# ---------------------------------------------------------------- period search

def test_period_line_of_the_flow_reads():
    assert margin.least_period(period_line()) == (4.0186, 5.0)


@pytest.mark.parametrize("text", [
    "least period not bracketed between 1.25 and 10.0 ns\n",
    "least period 4.0186 ns, bracket 4.0164 to 4.0186 ns after 12 steps, stated 5.0000 ns\n" * 2,
    "",
    "least period 4.0164 ns, bracket 4.0164 to 4.0186 ns after 12 steps, stated 5.0000 ns\n",
], ids=["not bracketed", "two lines", "empty", "least off the bracket"])
def test_unread_period_search_fails(text):
    with pytest.raises(PathError):
        margin.least_period(text)


def test_period_search_with_comments_fails():
    with pytest.raises(PathError, match="cannot read the period search"):
        margin.least_period(PERIOD.read_text())
