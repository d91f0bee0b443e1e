# ----------------------------------------------------------------------------
# test_study_tiny.py : harness against the hand-worked tiny latch
# ----------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import pytest

from shade.characterise import deck
from shade.study import runner
from shade.study.defects import defect_set, expected_count
from shade.study.netlist import read

CASES    = Path(__file__).resolve().parent / "cases" / "study"
TINY     = CASES / "tiny_latch.cdl"
EXPECTED = tomllib.loads((CASES / "tiny_latch.toml").read_text())
CORNER   = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    work = tmp_path_factory.mktemp("tiny_latch")
    return runner.production_test(TINY, CORNER, work, os.cpu_count())


def test_defect_count_equals_the_hand_count():
    netlist = read(TINY)
    assert len(defect_set(netlist)) == expected_count(netlist) == EXPECTED["defect_count"]


def test_defect_names_equal_the_hand_table():
    assert sorted(defect.name for defect in defect_set(read(TINY))) == sorted(EXPECTED["detected_by_defect"])


@pytest.mark.parametrize("defect, found", list(EXPECTED["detected_by_defect"].items()))
def test_detection_equals_the_hand_result(outcome, defect, found):
    assert outcome.detections[defect] is found


def test_gate_complement_bridged_to_vss_is_detected(outcome):
    assert outcome.detections["bridge:gate_n:VSS"]


def test_coverage_equals_the_hand_result(outcome):
    assert sum(outcome.detections.values()) == EXPECTED["detected"]
    assert 100 * outcome.dc == pytest.approx(EXPECTED["dc_pct"], abs=1e-9)
