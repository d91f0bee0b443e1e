# ----------------------------------------------------------------------------
# test_pin_capacitance.py : the latch's least pin capacitance by hand
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from shade import liberty_reader
from shade.characterise import cell, deck, run
from shade.characterise.measure import MeasureError, read_printed

ROOT      = Path(__file__).resolve().parent.parent
TYPICAL   = ROOT / "lib" / "shade33_tt_3p30V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
VDD       = 3.3
RAMP_NS   = 0.05 / 0.6

# ---------------------------------------------------------------- hand decks
HEADER = """* {title}
.lib {models} mos_tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.include {latch}
.include {inverter}
vvdd vdd 0 3.3
vvss vss 0 0
"""

# The measured source's edge starts at 3 ns, and its charge is integrated
# up to the edge's midpoint.
CHARGE = """vgate gate 0 {gate}
vd d 0 {data}
xlatch q d gate vdd vss shade33_dlat_1
cq q 0 1f
.control
tran 0.001n 4n 0 0.005n
meas tran charge integ i({source}) from=3n to={middle}n
print charge
quit
.endc
.end
"""

# D rises with GATE closed on a stored 0, which is D's lightest state, and
# GATE falls with D high, its lightest state for a falling edge.
EDGES = {
    "D":    {"gate": "pwl(0 3.3 1n 3.3 1.1667n 0)", "data": "pwl(0 0 3n 0 {stop}n 3.3)", "source": "vd"},
    "GATE": {"gate": "pwl(0 3.3 3n 3.3 {stop}n 0)", "data": "3.3", "source": "vgate"},
}

# An inverter from a 0.1 ns ramp into GATE, or into a lumped capacitor.
DRIVEN = """vin in 0 pwl(0 0 3n 0 3.1667n 3.3)
vd d 0 3.3
xinvert gate in vdd vss shade33_inv_1
{load}
.control
tran 0.001n 5n 0 0.005n
meas tran delay trig v(in) val=1.65 rise=1 targ v(gate) val=1.65 fall=1
print delay
quit
.endc
.end
"""


def hand_run(folder, title, body, name):
    text = HEADER.format(title=title, models=deck.kit_root() / deck.MODELS,
                         latch=EXTRACTED / "shade33_dlat_1.spice", inverter=EXTRACTED / "shade33_inv_1.spice")
    log = run.run(run.Task(folder, text + body), run.ngspice())
    return read_printed(log, [name])[name]


def least(pin, edge):
    found = liberty_reader.read(TYPICAL).subgroup("cell", "shade33_dlat_1").subgroup("pin", pin)
    return float(found.complex_values(f"{edge}_capacitance_range")[0])


@pytest.fixture(scope="module", autouse=True)
def netlists():
    assert (EXTRACTED / "shade33_dlat_1.spice").is_file(), "build/extracted is missing: run make lib"


# ---------------------------------------------------------------- charge to the midpoint

@pytest.mark.parametrize("pin, edge", [("D", "rise"), ("GATE", "fall")])
def test_least_capacitance_is_the_charge_to_the_midpoint(tmp_path, pin, edge):
    stop = 3 + RAMP_NS
    drives = {name: text.format(stop=stop) for name, text in EDGES[pin].items()}
    charge = hand_run(tmp_path, f"{pin} charge", CHARGE.format(middle=3 + RAMP_NS / 2, **drives), "charge")
    hand = abs(charge) / (VDD / 2) * 1e12
    assert least(pin, edge) == pytest.approx(hand, rel=0.02)


# An inverter reaches GATE's midpoint as it reaches the midpoint of the
# least capacitance, within 5%, and the greatest capacitance is later.
def test_inverter_into_gate_is_timed_by_the_least_capacitance(tmp_path):
    pin = hand_run(tmp_path / "pin", "inverter into GATE",
                   DRIVEN.format(load="xlatch q d gate vdd vss shade33_dlat_1\ncq q 0 1f"), "delay")
    lumped = hand_run(tmp_path / "least", "inverter into the least capacitance",
                      DRIVEN.format(load=f"cgate gate 0 {least('GATE', 'fall') * 1e3:.6g}f"), "delay")
    greatest = float(liberty_reader.read(TYPICAL).subgroup("cell", "shade33_dlat_1").subgroup("pin", "GATE")
                     .value("fall_capacitance"))
    late = hand_run(tmp_path / "greatest", "inverter into the greatest capacitance",
                    DRIVEN.format(load=f"cgate gate 0 {greatest * 1e3:.6g}f"), "delay")
    assert lumped == pytest.approx(pin, rel=0.05)
    assert late > pin * 1.05


# ---------------------------------------------------------------- bench code

def write_state(path, rise_pc, fall_pc, rise_share=0.25, fall_share=0.25):
    """A state file of a rising and a falling edge of 1 ns each, whose source
    takes the edge's share of its charge before the pin's midpoint."""
    rows = []
    for step in range(401):
        time = step * 0.005
        into = time if time <= 1.0 else time - 1.0
        early = rise_share if time <= 1.0 else fall_share
        share = early if into <= 0.5 else 1 - early
        charge = rise_pc if time <= 1.0 else fall_pc
        voltage = VDD * into if time <= 1.0 else VDD * (1.0 - into)
        current = share * charge * 1e-12 / 0.5e-9
        rows.append(f"{time * 1e-9:.9g} {voltage:.9g} {-current if time <= 1.0 else current:.9g}")
    path.write_text("time v(a) i(va)\n" + "\n".join(rows) + "\n")


class Edges:
    edges = [(0.0, 1.0), (1.0, 2.0)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["light state first", "light state last"])
def test_bench_takes_the_greatest_total_and_the_least_early_charge(tmp_path, order):
    charges = [(1.0, 1.2), (3.0, 2.5)]
    for number, index in enumerate(order):
        write_state(tmp_path / f"state_{number}.txt", *charges[index])
    found = cell.pin_capacitance(tmp_path, "A", [0, 1], Edges(), VDD)
    assert (found.rise, found.fall) == pytest.approx((3.0 / VDD, 2.5 / VDD), rel=0.02)
    assert (found.least_rise, found.least_fall) == pytest.approx((0.5 / VDD, 0.6 / VDD), rel=0.02)


@pytest.mark.parametrize("shares", [(0.52, 0.25), (0.25, 0.52)], ids=["rise", "fall"])
def test_least_above_the_greatest_fails(tmp_path, shares):
    write_state(tmp_path / "state_0.txt", 1.0, 1.0, *shares)
    with pytest.raises(MeasureError, match="less charge over the whole edge"):
        cell.pin_capacitance(tmp_path, "A", [0], Edges(), VDD)


def test_least_just_below_the_greatest_passes(tmp_path):
    write_state(tmp_path / "state_0.txt", 1.0, 1.0, 0.48, 0.48)
    found = cell.pin_capacitance(tmp_path, "A", [0], Edges(), VDD)
    assert found.least_rise < found.rise and found.least_fall < found.fall
