# ----------------------------------------------------------------------------
# test_hold.py : hold slack of every latch in a routed block
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from shade.block import hold
from shade.block.critical_path import PathError

CASES   = Path(__file__).parent / "cases" / "block"
REPORT  = CASES / "hold_paths.rpt"
LATCHES = CASES / "latches.rpt"

MASTER_SLACK = "             0.0993   slack (MET)"
SLAVE_SLACK  = "             0.3962   slack (MET)"


def run(tmp_path, report=None, latches=None):
    report_file = tmp_path / "hold_paths_fast.rpt"
    report_file.write_text(REPORT.read_text() if report is None else report)
    latches_file = tmp_path / "latches.rpt"
    latches_file.write_text(LATCHES.read_text() if latches is None else latches)
    return hold.main(["--latches", str(latches_file), str(report_file)])


def with_slacks(master, slave):
    return (REPORT.read_text().replace(MASTER_SLACK, f"{master:>19.4f}   slack (MET)")
            .replace(SLAVE_SLACK, f"{slave:>19.4f}   slack (MET)"))


# ---------------------------------------------------------------- passing

def test_copied_report_passes(tmp_path, capsys):
    assert run(tmp_path) == 0
    assert "3 endpoints, 2 of 2 latches, worst hold slack 0.0993 ns at droop[14]$_DFF_P_.master" \
        in capsys.readouterr().out


def test_zero_slack_passes(tmp_path):
    assert run(tmp_path, with_slacks(0.0, 0.3962)) == 0


@pytest.mark.parametrize("master, slave, end", [
    (0.05, 0.02, "low$_DFF_P_.slave"),
    (0.02, 0.05, "droop[14]$_DFF_P_.master"),
])
def test_worst_is_the_least_in_either_order(master, slave, end):
    assert hold.worst(hold.hold_paths(with_slacks(master, slave))).end == end


# ---------------------------------------------------------------- failing

def test_slack_just_below_zero_fails(tmp_path, capsys):
    assert run(tmp_path, with_slacks(0.3, -0.0001)) == 1
    assert "low$_DFF_P_.slave misses its hold by 0.0001 ns" in capsys.readouterr().err


def test_latch_without_a_path_fails(tmp_path, capsys):
    latches = LATCHES.read_text() + "latch low_count[0]$_SDFFE_PP0P_.master\n"
    assert run(tmp_path, latches=latches) == 1
    captured = capsys.readouterr()
    assert "2 of 3 latches" in captured.out
    assert "no hold path ends at the latch low_count[0]$_SDFFE_PP0P_.master" in captured.err


def test_setup_report_fails(tmp_path, capsys):
    assert run(tmp_path, REPORT.read_text().replace("Path Type: min", "Path Type: max")) == 1
    assert "is not a hold (min) path" in capsys.readouterr().err


def test_second_path_to_an_endpoint_fails():
    text = REPORT.read_text()
    with pytest.raises(PathError, match="more than one path to an endpoint"):
        hold.hold_paths(text + text[text.index("Startpoint"):])


# ---------------------------------------------------------------- inputs

@pytest.mark.parametrize("text, message", [
    ("", "lists no latch"),
    ("register droop[14]$_DFF_P_.master\n", "cannot read the latch line"),
    ("latch a\nlatch a\n", "names an instance twice"),
], ids=["empty", "garbled", "twice"])
def test_bad_latch_list_fails(text, message):
    with pytest.raises(PathError, match=message):
        hold.latches(text)


def test_garbled_report_fails(tmp_path, capsys):
    assert run(tmp_path, REPORT.read_text().replace("slack (MET)", "slack")) == 1
    assert "slack lines" in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    assert hold.main(["--latches", str(LATCHES), str(tmp_path / "hold_paths_fast.rpt")]) == 1
    assert "No such file" in capsys.readouterr().err
