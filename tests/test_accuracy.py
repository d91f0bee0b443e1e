# ----------------------------------------------------------------------------
# test_accuracy.py : bench settings against a finer simulation
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from shade import liberty_reader as reader
from shade import logic
from shade.characterise import deck, grid, latch, run
from shade.characterise.measure import crossing, edge, read_printed, read_waveforms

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


def test_latch_setup_and_hold_agree_with_a_finer_run(tmp_path, monkeypatch):
    assert LATCH_NETLIST.is_file(), f"{LATCH_NETLIST} is missing: run make lib"
    cell = logic.load("shade33_dlat_1")
    monkeypatch.setattr(grid, "CONSTRAINT_SLEWS_NS", [0.1])
    program = run.ngspice()
    points = latch.constraint_points("setup", False) + latch.constraint_points("hold", False)
    usual = latch.Search(tmp_path / "usual", cell, CORNER, LATCH_NETLIST, points).perform(program)

    # a twenty-fifth of the largest step and a tenth of the tolerances, every step on that deck
    fine = latch.Precision("fine", FINE, FINE_STEP_NS, latch.FULL.observe_ns, latch.FULL.steady_ns)
    monkeypatch.setattr(latch, "FULL", fine)
    finer = latch.Search(tmp_path / "fine", cell, CORNER, LATCH_NETLIST, points, cheap_steps=0).perform(program)
    for entry in usual:
        assert usual[entry] == pytest.approx(finer[entry], abs=AGREE_NS), entry


# ---------------------------------------------------------------- published constraints

LIBERTY = ROOT / "lib" / "shade33_tt_3p30V_25C.lib"

# A bench written apart from shade.characterise.latch, with the characteriser's
# solver settings. GATE closes with its midpoint at 3 ns, and 0.1 ns edges take
# 1/6 ns rail to rail. D moves with its midpoint at 'moved'.
SECOND = """* {title}
.lib {models} mos_tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=1 gmin=1e-15
.include {netlist}
.param r={{0.1/0.6}} moved={moved}
xdut q d gate vdd vss shade33_dlat_1
vvdd vdd 0 3.3
vvss vss 0 0
vgate gate 0 pwl({gate})
vd d 0 pwl(0 {old} '(moved-r/2)*1n' {old} '(moved+r/2)*1n' {new})
cload q 0 10f
.control
tran 2p 8n 0 20p
{measures}
meas tran measured_final find v(q) at=8n
{copies}
print {names} final
quit
.endc
.end
"""
CLOSING = "0 3.3 '(3-r/2)*1n' 3.3 '(3+r/2)*1n' 0"
OPEN    = "0 3.3 8n 3.3"


def published(kind, rising):
    library = reader.parse(LIBERTY.read_text())
    pin = library.subgroup("cell", "shade33_dlat_1").subgroup("pin", "D")
    (timing,) = [t for t in pin.subgroups("timing") if t.value("timing_type") == f"{kind}_falling"]
    table = timing.table("rise_constraint" if rising else "fall_constraint")
    return table.values[table.index_1.index(0.1)][table.index_2.index(0.1)]


# meas prints its own result, so each is copied to a name that is printed once
MEASURES = {
    "arrival": "meas tran measured_arrival trig v(d) val=1.65 {sense}=1 targ v(q) val=1.65 {sense}=1",
    "lowest":  "meas tran measured_lowest min v(q) from=0.5n to=8n",
    "highest": "meas tran measured_highest max v(q) from=0.5n to=8n",
}


def second_runs(folder, cases):
    """Printed figures of each (title, GATE pwl, D rising, D midpoint, figures) bench."""
    tasks = []
    for title, gate, rising, moved, names in cases:
        sense = "rise" if rising else "fall"
        text = SECOND.format(title=title, models=deck.kit_root() / deck.MODELS, netlist=LATCH_NETLIST, gate=gate,
                             moved=f"{moved:.9g}", old=0 if rising else 3.3, new=3.3 if rising else 0,
                             measures="\n".join(MEASURES[name].format(sense=sense) for name in names),
                             copies="\n".join(f"let {name} = measured_{name}" for name in names + ["final"]),
                             names=" ".join(names))
        tasks.append(run.Task(folder / title.replace(" ", "_"), text))
    logs = run.run_all(tasks, 2)
    return [read_printed(log, names + ["final"]) for log, (*_, names) in zip(logs, cases)]


@pytest.mark.parametrize("rising", [True, False])
def test_published_setup_and_hold_by_a_bench_of_their_own(tmp_path, rising):
    assert LATCH_NETLIST.is_file(), f"{LATCH_NETLIST} is missing: run make lib"
    setup, hold = published("setup", rising), published("hold", rising)
    far, at_setup, at_hold = second_runs(tmp_path, [
        ("far from the closing edge", OPEN, rising, 1.0, ["arrival"]),
        ("at the setup", CLOSING, rising, 3.0 - setup, ["arrival"]),
        ("at the hold", CLOSING, rising, 3.0 + hold, ["lowest", "highest"]),
    ])

    # the reference is the Liberty's D to Q at 0.1 ns and 10 fF
    library = reader.parse(LIBERTY.read_text())
    (arc,) = [t for t in library.subgroup("cell", "shade33_dlat_1").subgroup("pin", "Q").subgroups("timing")
              if t.value("related_pin") == "D"]
    table = arc.table("cell_rise" if rising else "cell_fall")
    assert far["arrival"] * 1e9 == pytest.approx(table.values[table.index_1.index(0.1)][table.index_2.index(0.01)],
                                                 rel=0.02)

    assert at_setup["arrival"] <= far["arrival"] * (1 + latch.PUSHOUT_SHARE)
    assert at_setup["final"] == pytest.approx(3.3 if rising else 0.0, abs=0.033)
    glitch = at_hold["highest"] if rising else 3.3 - at_hold["lowest"]
    assert glitch <= latch.GLITCH_SHARE * 3.3
    assert at_hold["final"] == pytest.approx(0.0 if rising else 3.3, abs=0.033)
