# ----------------------------------------------------------------------------
# test_synthesis.py : ABC runs of a Yosys log
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from shade.block import synthesis
from shade.block.synthesis import SynthesisError

CASES   = Path(__file__).parent / "cases" / "synthesis"
ABORT   = CASES / "abc_abort.txt"
CLEAN9  = CASES / "abc9_clean.txt"
CLASSIC = CASES / "abc_clean.txt"

RETURN_CODE = ('Warning: ABC: execution of command ""/usr/local/bin/yosys-abc" -s -f '
               '/tmp/yosys-abc-WOkhjw/abc.script 2>&1" failed: return code 134.')


def run(tmp_path, text):
    log = tmp_path / "1_2_yosys.log"
    log.write_text(text)
    return synthesis.main([str(log)])


def boxed(text, boxes):
    return text.replace("box = 0", f"box = {boxes}")


# ---------------------------------------------------------------- clean runs

def test_abc9_run_with_its_check_proved_passes(capsys):
    assert synthesis.main([str(CLEAN9)]) == 0
    assert "1 ABC runs, 1 clean, 1 of 1 equivalence checks proved, largest box count 0" in capsys.readouterr().out


def test_classic_run_without_a_check_passes(capsys):
    assert synthesis.main([str(CLASSIC)]) == 0
    assert "1 ABC runs, 1 clean, 0 of 0 equivalence checks proved" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(2, 23), (23, 2)])
def test_largest_box_count_in_either_order(first, second):
    text = boxed(CLEAN9.read_text(), first) + boxed(CLEAN9.read_text(), second)
    found = synthesis.runs(text)
    assert [run.boxes for run in found] == [first, second]
    assert max(run.boxes for run in found) == 23


# ---------------------------------------------------------------- failures

def test_copied_abort_fails(capsys):
    assert synthesis.main([str(ABORT)]) == 1
    captured = capsys.readouterr()
    assert "Assertion `Gia_ObjIsAnd(pObj)' failed" in captured.err
    assert "1 ABC runs, 0 clean, 0 of 1 equivalence checks proved, largest box count 23" in captured.out


def test_return_code_alone_fails(tmp_path, capsys):
    text = CLEAN9.read_text().replace("ABC: Networks are equivalent.", RETURN_CODE)
    assert run(tmp_path, text) == 1
    assert "failed: return code 134" in capsys.readouterr().err


def test_unproved_check_fails(tmp_path, capsys):
    text = CLEAN9.read_text().replace("Networks are equivalent.", "Networks are NOT EQUIVALENT.")
    assert run(tmp_path, text) == 1
    assert "proved 0 of its 1 equivalence checks" in capsys.readouterr().err


def test_unfinished_run_fails(tmp_path, capsys):
    text = CLASSIC.read_text().replace("ABC: YOSYS_ABC_DONE", "ABC:")
    assert run(tmp_path, text) == 1
    assert "did not finish" in capsys.readouterr().err


def test_second_run_failing_fails(tmp_path, capsys):
    assert run(tmp_path, CLEAN9.read_text() + ABORT.read_text()) == 1
    assert "2 ABC runs, 1 clean" in capsys.readouterr().out


# ---------------------------------------------------------------- inputs

def test_log_without_a_run_fails(tmp_path, capsys):
    assert run(tmp_path, "16. Printing statistics.\n") == 1
    assert "holds no ABC run" in capsys.readouterr().err


def test_failure_before_any_run_fails():
    with pytest.raises(SynthesisError, match="before any ABC run"):
        synthesis.runs(RETURN_CODE + "\n" + CLEAN9.read_text())


def test_missing_log_fails(tmp_path, capsys):
    assert synthesis.main([str(tmp_path / "1_2_yosys.log")]) == 1
    assert "No such file" in capsys.readouterr().err
