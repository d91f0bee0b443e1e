# ----------------------------------------------------------------------------
# test_accuracy.py : bench settings against a finer simulation
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from shade import logic
from shade.characterise import deck, grid, latch, run
from shade.characterise.measure import crossing, edge, read_waveforms

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "shade33_nand2_1.spice"
POINTS  = [(0.02, 0.001), (0.02, 0.2), (2.5, 0.001), (2.5, 0.2), (0.1, 0.01)]
FINE    = "method=gear reltol=1e-5 abstol=1e-13 chgtol=1e-17 trtol=1"
CORNER  = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")


def measured(folder, arc):
    pin, output = arc.pin.lower(), arc.output.lower()
    figures = []
    for number, (slew, load) in enumerate(POINTS):
        waves = read_waveforms(folder / f"point_{number}.txt", [f"v({pin})", f"v({output})", "i(vvdd)"])
        time = waves["time"] * 1e9
        for index, (start, stop) in enumerate(deck.Pulse(slew, load).edges):
            launched = crossing(time, waves[f"v({pin})"], grid.DELAY_SHARE * CORNER.vdd, index == 0, start, stop)
            arrived, transition = edge(time, waves[f"v({output})"], index != 0, CORNER.vdd, start, stop)
            figures += [arrived - launched, transition]
    return figures


def test_bench_settings_agree_with_a_finer_run(tmp_path, monkeypatch):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make lib"
    nand = logic.load("shade33_nand2_1")
    arc = nand.arcs()[0]
    usual = run.Task(tmp_path / "usual", deck.arc_deck(nand, arc, arc.sides[0], CORNER, NETLIST, POINTS))

    # ten times the steps and a tenth of the tolerances
    monkeypatch.setattr(deck, "OPTIONS", FINE)
    monkeypatch.setattr(deck.Pulse, "tran", lambda pulse: (
        f"tran {pulse.window / 8000:.4g}n {pulse.stop_ns + pulse.window / 2000:.6g}n 0 {pulse.window / 2000:.4g}n"))
    fine = run.Task(tmp_path / "fine", deck.arc_deck(nand, arc, arc.sides[0], CORNER, NETLIST, POINTS))
    run.run_all([usual, fine], 2)

    for coarse, exact in zip(measured(usual.folder, arc), measured(fine.folder, arc)):
        assert coarse == pytest.approx(exact, rel=0.01)


# ---------------------------------------------------------------- latch constraints

LATCH_NETLIST = ROOT / "build" / "extracted" / "shade33_dlat_1.spice"
FINE_STEP_NS  = 0.002
AGREE_NS      = 0.002


def test_latch_setup_agrees_with_a_finer_run(tmp_path, monkeypatch):
    assert LATCH_NETLIST.is_file(), f"{LATCH_NETLIST} is missing: run make lib"
    cell = logic.load("shade33_dlat_1")
    monkeypatch.setattr(grid, "CONSTRAINT_SLEWS_NS", [0.1])
    program = run.ngspice()
    found = {}
    for kind in ("setup", "hold"):
        search = latch.Search(tmp_path / f"usual_{kind}", cell, CORNER, LATCH_NETLIST,
                              latch.constraint_points(kind, False))
        found[kind] = search.perform(program)[(0, 0)]

    # a twenty-fifth of the largest step and a tenth of the tolerances
    monkeypatch.setattr(deck, "OPTIONS", FINE)
    monkeypatch.setattr(latch, "CONSTRAINT_STEP_NS", FINE_STEP_NS)
    for kind in ("setup", "hold"):
        search = latch.Search(tmp_path / f"fine_{kind}", cell, CORNER, LATCH_NETLIST,
                              latch.constraint_points(kind, False))
        assert found[kind] == pytest.approx(search.perform(program)[(0, 0)], abs=AGREE_NS)
