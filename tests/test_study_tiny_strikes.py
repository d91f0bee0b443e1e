# ----------------------------------------------------------------------------
# test_study_tiny_strikes.py : strike study against the hand-worked tiny latch
# ----------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import pytest

from shade.characterise import deck
from shade.characterise.run import ngspice
from shade.study import strike, vulnerability
from shade.study.defects import inject
from shade.study.netlist import read

CASES    = Path(__file__).resolve().parent / "cases" / "study"
TINY     = CASES / "tiny_latch.cdl"
EXPECTED = tomllib.loads((CASES / "tiny_latch.toml").read_text())
HAND     = EXPECTED["strike"]
CORNER   = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")
HIGH_C   = 40e-15
STEPS    = 7

# the store's two critical charges, each from the state its strike upsets
SEARCHES = {1: strike.Fault("store", "positive"), 0: strike.Fault("store", "negative")}


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """Critical charge brackets of the store and the strike charge they give."""
    work = tmp_path_factory.mktemp("tiny_critical")
    netlist = read(TINY)
    brackets = {}
    for stored, fault in SEARCHES.items():
        task = strike.FastTask(work / f"stored{stored}", netlist, inject(netlist), None, CORNER,
                               strike.history(stored), [fault.net], [fault], 0.0)
        brackets[stored] = strike.critical_charge(task, ngspice(), fault, 0.0, HIGH_C, STEPS)
    return brackets, strike.strike_charge([high for _, high in brackets.values()])


@pytest.fixture(scope="module")
def study(searched, tmp_path_factory):
    _, charge = searched
    work = tmp_path_factory.mktemp("tiny_strikes")
    return vulnerability.vulnerability_study(TINY, CORNER, work, os.cpu_count(), charge, HAND["area_um2"],
                                             HAND["defect_density_per_cm2"])


def test_strike_charge_is_twice_the_larger_upper_end(searched):
    brackets, charge = searched
    for low, high in brackets.values():
        assert 0 < low < high == pytest.approx(low + HIGH_C / 2 ** STEPS)
    assert charge == 2 * max(high for _, high in brackets.values())


def test_struck_nets_equal_the_hand_list(study):
    assert sorted(study.nets) == HAND["struck_nets"]
    assert len(study.free.faults) == HAND["fault_count"]


def test_defect_free_sev_equals_the_hand_result(study):
    assert not study.free.lost
    assert 100 * study.sev == pytest.approx(HAND["defect_free_sev_pct"], abs=1e-9)


def test_escapes_equal_the_hand_result(study):
    assert len(study.escapes) == HAND["escape_count"]
    assert study.lost == HAND["lost_unstruck"]


def test_ptvf_and_effective_sev_equal_the_hand_result(study):
    assert 100 * study.ptvf == pytest.approx(HAND["ptvf_pct"], abs=1e-9)
    assert 100 * study.sev_eff == pytest.approx(HAND["sev_eff_pct"], abs=1e-9)
    assert (study.area_um2, study.density_cm2) == (HAND["area_um2"], HAND["defect_density_per_cm2"])


def test_no_verdict_differs_at_two_nanoseconds(study):
    assert sum(cell.differing for cell in study.cells) == HAND["differing_at_2ns"]


def test_struck_cells_equal_the_hand_table(study):
    assert sorted(cell.defect for cell in study.cells) == sorted(HAND["upsetting_faults"])


@pytest.mark.parametrize("defect, upsetting", list(HAND["upsetting_faults"].items()))
def test_upsetting_faults_equal_the_hand_result(study, defect, upsetting):
    cell = next(cell for cell in study.cells if cell.defect == defect)
    assert sorted(name for name, upset in cell.upsets.items() if upset) == sorted(upsetting)
