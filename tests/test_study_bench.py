# ----------------------------------------------------------------------------
# test_study_bench.py : strike strength and the benches signoff runs
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from shade.characterise import deck
from shade.characterise.run import ngspice
from shade.study import bench, production, runner, strength, vulnerability
from shade.study.netlist import parse, read
from shade.study.strike import Fault, Judged, StateOutcome, StrikeError

TESTS     = Path(__file__).resolve().parent
ROOT      = TESTS.parent
TINY      = TESTS / "cases" / "study" / "tiny_latch.cdl"
PLAIN     = ROOT / "cells" / "shade33_dlat_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "shade33_dlat_1.spice"
STRENGTH  = ROOT / "doc" / "study" / "shade33_dlat_1" / "strength.toml"
CORNER    = deck.Corner("tt", "tt", 3.3, 25, "shade33_tt_3p30V_25C")
VDD       = 3.3
SWITCHING = 17.2838e-15
HIGH_FC   = 200.0
STEPS     = 12
KIT_LINE  = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"


# ---------------------------------------------------------------- signoff's environment

SIGNOFF = {
    "SIGNOFF_NETLIST": "/signoff/shade33_dlat_1.spice",
    "SIGNOFF_HEADER":  "/signoff/ss/header.spice",
    "SIGNOFF_DIR":     "/signoff/ss/seu_dlat",
    "SIGNOFF_CORNER":  "ss",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD":     "3.0",
    "SIGNOFF_TEMP":    "125",
}


def test_signoff_environment_gives_corner_netlist_and_folder():
    assert set(SIGNOFF) == set(bench.ENVIRONMENT)
    corner, netlist, folder = bench.signoff_corner(SIGNOFF)
    assert corner == deck.Corner("ss", "ss", 3.0, 125.0, "", "/signoff/ss/header.spice")
    assert netlist == Path("/signoff/shade33_dlat_1.spice")
    assert folder == Path("/signoff/ss/seu_dlat")


@pytest.mark.parametrize("value", [None, ""])
@pytest.mark.parametrize("name", bench.ENVIRONMENT)
def test_missing_signoff_variable_fails(name, value):
    environment = {key: text for key, text in SIGNOFF.items() if key != name}
    if value is not None:
        environment[name] = value
    with pytest.raises(runner.StudyError, match=f"signoff did not set {name}$"):
        bench.signoff_corner(environment)


@pytest.mark.parametrize("vdd, message", [
    ("3.3V", "unreadable supply or temperature"),
    ("nan",  "signoff gave nan V"),
    ("0",    "signoff gave 0.0 V"),
    ("-3.3", "signoff gave -3.3 V"),
])
def test_unusable_supply_fails(vdd, message):
    with pytest.raises(runner.StudyError, match=message):
        bench.signoff_corner({**SIGNOFF, "SIGNOFF_VDD": vdd})


def test_garbled_temperature_fails():
    with pytest.raises(runner.StudyError, match="unreadable supply or temperature"):
        bench.signoff_corner({**SIGNOFF, "SIGNOFF_TEMP": "125C"})


# ---------------------------------------------------------------- polarity

@pytest.mark.parametrize("voltage, polarity", [
    (3.3,    "negative"),
    (1.6501, "negative"),
    (1.6499, "positive"),
    (0.0,    "positive"),
])
def test_upsetting_polarity_pushes_toward_the_other_rail(voltage, polarity):
    assert strength.upsetting(voltage, VDD) == polarity


def test_polarity_of_an_unread_node_fails():
    with pytest.raises(runner.StudyError, match="cannot tell the upsetting polarity"):
        strength.upsetting(math.nan, VDD)


# ---------------------------------------------------------------- charge scale

@pytest.mark.parametrize("share", [1.099, 0.901])
def test_undriven_charge_within_ten_percent_passes(share):
    assert strength.charge_scale(share * SWITCHING, SWITCHING) == pytest.approx(0.099, rel=1e-9)


@pytest.mark.parametrize("share", [1.101, 0.899])
def test_undriven_charge_beyond_ten_percent_fails(share):
    with pytest.raises(runner.StudyError, match="10.1% from the switching charge"):
        strength.charge_scale(share * SWITCHING, SWITCHING)


@pytest.mark.parametrize("critical, switching", [
    (0.0,        SWITCHING),
    (SWITCHING,  0.0),
    (-SWITCHING, SWITCHING),
    (SWITCHING,  -SWITCHING),
    (math.nan,   SWITCHING),
    (SWITCHING,  math.nan),
])
def test_charge_scale_without_positive_charges_fails(critical, switching):
    with pytest.raises(runner.StudyError, match="needs positive charges"):
        strength.charge_scale(critical, switching)


# ---------------------------------------------------------------- undriven node

# the cut terminal and far net of each channel on store in the plain latch's schematic
FAR       = {"MN1": ("drain", "D"), "MP1": ("drain", "D"), "MN3": ("source", "stack_n"), "MP3": ("source", "stack_p")}
TERMINALS = ("drain", "gate", "source", "bulk")


def test_undriven_store_cuts_each_channel_at_its_far_end():
    netlist = read(PLAIN)
    text = strength.undriven(netlist, "store")
    cut = parse(text, "undriven")
    assert not [line for line in text.splitlines() if line.startswith("M")]
    assert [device.name for device in cut.devices] == ["X" + device.name for device in netlist.devices]

    # devices
    nodes = {}
    for device, after in zip(netlist.devices, cut.devices):
        terminal, far = FAR.get(device.name, (None, None))
        if terminal:
            assert getattr(device, terminal) == far
            nodes[device.name] = getattr(after, terminal)
        assert all(getattr(after, other) == getattr(device, other) for other in TERMINALS if other != terminal)
    assert set(nodes) == set(FAR)
    assert len(set(nodes.values())) == 4
    assert all(re.fullmatch(r"cut\d+", node) for node in nodes.values())

    # resistors
    ends = next(index for index, line in enumerate(cut.lines) if line.lower().startswith(".ends"))
    assert sorted(passive.nodes for passive in cut.passives) == sorted(
        (FAR[name][1], node) for name, node in nodes.items())
    for passive in cut.passives:
        assert passive.line < ends
        assert float(cut.lines[passive.line].split()[3]) == strength.CUT_OHMS


def test_undriven_port_fails():
    with pytest.raises(runner.StudyError, match="Q is not an internal net"):
        strength.undriven(read(PLAIN), "Q")


def test_undriven_netlist_that_uses_the_cut_name_fails():
    netlist = parse(PLAIN.read_text().replace("stack_n", "cut0"), "renamed")
    with pytest.raises(runner.StudyError, match="cut0 is already used"):
        strength.undriven(netlist, "store")


# ---------------------------------------------------------------- strike charge report

def report(path, charge, *critical):
    lines = [f"q_strike_fc = {charge}"]
    for value in critical:
        lines += ["", "[[store]]", f"critical_fc = {value}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_strike_charge_is_read_in_coulombs(tmp_path):
    path = report(tmp_path / "strength.toml", 23.125, 11.5625, 10.9375)
    assert strength.strike_charge_of(path) == pytest.approx(23.125e-15, rel=1e-12)


def test_committed_report_gives_a_positive_strike_charge():
    charge = strength.strike_charge_of(STRENGTH)
    assert charge > 0
    assert charge == pytest.approx(tomllib.loads(STRENGTH.read_text())["q_strike_fc"] * 1e-15, rel=1e-12)


BAD_REPORTS = {
    "garbled":           ("q_strike_fc = 23.125\n[[store]\ncritical_fc = 11.5625\n",   "cannot read"),
    "no charge":         ("[[store]]\ncritical_fc = 11.5625\n",                        "no positive q_strike_fc"),
    "negative":          ("q_strike_fc = -23.125\n[[store]]\ncritical_fc = 11.5625\n", "no positive q_strike_fc"),
    "nan":               ("q_strike_fc = nan\n[[store]]\ncritical_fc = 11.5625\n",     "no positive q_strike_fc"),
    "no stores":         ("q_strike_fc = 23.125\n",                                    "lists no positive critical charge"),
    "one [store] table": ("q_strike_fc = 23.125\n[store]\ncritical_fc = 11.5625\n",    "must be \\[\\[store\\]\\] tables"),
    "negative store":    ("q_strike_fc = 23.125\n[[store]]\ncritical_fc = -11.5625\n", "lists no positive critical charge"),
}


@pytest.mark.parametrize("text, message", BAD_REPORTS.values(), ids=BAD_REPORTS.keys())
def test_bad_strength_report_fails(tmp_path, text, message):
    path = tmp_path / "strength.toml"
    path.write_text(text)
    with pytest.raises(runner.StudyError, match=message):
        strength.strike_charge_of(path)


def test_missing_strength_report_fails(tmp_path):
    with pytest.raises(runner.StudyError, match="cannot read"):
        strength.strike_charge_of(tmp_path / "absent.toml")


@pytest.mark.parametrize("critical", [(11.5625, 10.9375), (10.9375, 11.5625)])
def test_charge_not_twice_the_largest_critical_charge_fails(tmp_path, critical):
    path = report(tmp_path / "strength.toml", 21.875, *critical)
    with pytest.raises(runner.StudyError, match="not twice the largest critical charge"):
        strength.strike_charge_of(path)


def test_whole_femtocoulombs_are_read(tmp_path):
    # TOML reads a whole number of fC as an integer, which is as good a charge as a float
    path = report(tmp_path / "strength.toml", 24, 12)
    assert strength.strike_charge_of(path) == pytest.approx(24e-15, rel=1e-12)


# ---------------------------------------------------------------- storage strikes

STORAGE = ["store", "store_n"]
FAULTS  = [Fault(net, polarity) for net in STORAGE for polarity in ("positive", "negative")]
LEVELS  = {0: {"store": 3.3, "store_n": 0.0, "Q": 0.0}, 1: {"store": 0.0, "store_n": 3.3, "Q": 3.3}}

# Each state also upsets on one fault of the wrong polarity, so a wrong pick shows.
UPSETS   = {0: {Fault("store", "negative"), Fault("store_n", "negative")},
            1: {Fault("store_n", "negative"), Fault("store", "negative")}}
EXPECTED = {
    0: [bench.StorageStrike("store", 0, "negative", True), bench.StorageStrike("store_n", 0, "positive", False)],
    1: [bench.StorageStrike("store", 1, "positive", False), bench.StorageStrike("store_n", 1, "negative", True)],
}


def state(stored, faults=FAULTS, settled=None):
    judged = [Judged(fault, fault in UPSETS[stored], fault in UPSETS[stored]) for fault in faults]
    return StateOutcome(stored, False, judged, settled=LEVELS[stored] if settled is None else settled)


def free(*states):
    return vulnerability.CellStrikes("none", FAULTS, list(states))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_storage_strike_takes_the_polarity_of_each_state(order):
    found = bench.storage_strikes(free(*(state(stored) for stored in order)), STORAGE, VDD)
    assert found == [item for stored in order for item in EXPECTED[stored]]


def test_outcome_without_settled_voltages_fails():
    with pytest.raises(StrikeError, match="stored 1 has no settled voltages"):
        bench.storage_strikes(free(state(0), state(1, settled={})), STORAGE, VDD)


def test_storage_net_that_was_not_settled_fails():
    partial = {"store": 3.3, "Q": 0.0}
    with pytest.raises(StrikeError, match="store_n is not a struck net"):
        bench.storage_strikes(free(state(0, settled=partial), state(1)), STORAGE, VDD)


def test_missing_verdict_on_the_upsetting_fault_fails():
    faults = [fault for fault in FAULTS if fault != Fault("store", "negative")]
    with pytest.raises(StrikeError, match="stored 0 has no verdict on store:negative"):
        bench.storage_strikes(free(state(1), state(0, faults)), STORAGE, VDD)


# ---------------------------------------------------------------- strike tables

HEADING = "# strikes of shade33_dlat_1 at tt, one row a defect"
HEADER  = "defect,detected,lost_unstruck,sev_pct,differing_at_2ns,upsetting_faults"
ROWS    = [
    "open:nmos:GATE:VSS:gate_n,1,,,,",
    "open:nmos:GATE:store:D,0,0,50.0000,0,store:positive store:negative store_n:positive store_n:negative",
    "open:pmos:gate_n:store:D,0,0,40.0000,0,store:positive store:negative store_n:positive",
]


def table(path, rows, header=HEADER):
    path.write_text("\n".join([HEADING, header, *rows]) + "\n")
    return path


def test_table_rows_are_keyed_by_defect(tmp_path):
    rows = bench.table_rows(table(tmp_path / "strikes.csv", ROWS))
    assert list(rows) == [row.split(",")[0] for row in ROWS]
    assert rows["open:nmos:GATE:store:D"]["sev_pct"] == "50.0000"
    assert rows["open:nmos:GATE:VSS:gate_n"]["upsetting_faults"] == ""


def test_equal_tables_do_not_differ(tmp_path):
    committed = table(tmp_path / "committed.csv", ROWS)
    fresh = table(tmp_path / "fresh.csv", ROWS)
    assert bench.table_differences(committed, fresh) == []


def test_changed_field_is_named(tmp_path):
    committed = table(tmp_path / "committed.csv", ROWS)
    fresh = table(tmp_path / "fresh.csv", [ROWS[0], ROWS[1].replace("50.0000", "60.0000"), ROWS[2]])
    assert bench.table_differences(committed, fresh) == ["open:nmos:GATE:store:D: sev_pct differ"]


@pytest.mark.parametrize("dropped", ["fresh", "committed"])
def test_defect_in_one_table_only_is_reported(tmp_path, dropped):
    paths = {name: table(tmp_path / f"{name}.csv", ROWS if name != dropped else ROWS[:-1])
             for name in ("committed", "fresh")}
    assert bench.table_differences(paths["committed"], paths["fresh"]) == [
        f"open:pmos:gate_n:store:D: not in {paths[dropped]}"]


NO_DEFECT  = HEADER.replace("defect,", "cell,", 1)
SHORT_ROW  = ROWS[1].rsplit(",", 1)[0]
BAD_TABLES = {
    "duplicate":   (HEADER,    ROWS + [ROWS[1]],              "lists open:nmos:GATE:store:D twice"),
    "short row":   (HEADER,    [ROWS[0], SHORT_ROW],          "wrong number of fields"),
    "long row":    (HEADER,    [ROWS[0] + ",extra", ROWS[1]], "wrong number of fields"),
    "no defect":   (NO_DEFECT, ROWS,                          "no defect column"),
    "header only": (HEADER,    [],                            "has no rows"),
}


@pytest.mark.parametrize("header, rows, message", BAD_TABLES.values(), ids=BAD_TABLES.keys())
def test_bad_strike_table_fails(tmp_path, header, rows, message):
    with pytest.raises(runner.StudyError, match=message):
        bench.table_rows(table(tmp_path / "strikes.csv", rows, header))


def test_empty_strike_table_fails(tmp_path):
    empty = tmp_path / "strikes.csv"
    empty.write_text("")
    with pytest.raises(runner.StudyError, match="no defect column"):
        bench.table_rows(empty)


def test_missing_strike_table_fails(tmp_path):
    with pytest.raises(runner.StudyError, match="cannot read"):
        bench.table_differences(tmp_path / "absent.csv", table(tmp_path / "fresh.csv", ROWS))


# ---------------------------------------------------------------- deck header

def test_signoff_models_replace_the_kit_line_and_temperature(tmp_path):
    models = tmp_path / "header.spice"
    lines = deck.header("bench", replace(CORNER, models=str(models)), TINY).splitlines()
    assert f".include {models.resolve()}" in lines
    assert not [line for line in lines if line.startswith((".lib", ".temp"))]


def test_kit_models_and_temperature_without_signoff():
    lines = deck.header("bench", CORNER, TINY).splitlines()
    assert f".lib {deck.kit_root() / deck.MODELS} mos_tt" in lines
    assert ".temp 25" in lines


def test_seed_is_set_only_without_signoff_models():
    assert production.seed_lines(CORNER) == [f".option seed={production.SEED}"]
    assert production.seed_lines(replace(CORNER, models="header.spice")) == []


# ---------------------------------------------------------------- command line

def study(*arguments, environment=None):
    """The study command with no SIGNOFF_ variable but those given."""
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "shade.study", *arguments], cwd=ROOT,
                          env={**clean, **(environment or {})}, capture_output=True, text=True)


def test_seu_outside_signoff_names_the_missing_variables():
    finished = study("seu", "--strength", str(STRENGTH), "--storage", "store")
    assert finished.returncode == 1
    assert all(name in finished.stderr for name in bench.ENVIRONMENT)
    assert finished.stdout == ""


def test_seu_with_a_netlist_fails():
    finished = study("seu", "some.spice", "--strength", str(STRENGTH), "--storage", "store")
    assert finished.returncode == 1
    assert "takes its netlist from signoff" in finished.stderr


def test_defects_without_a_strength_report_fails():
    finished = study("defects")
    assert finished.returncode == 1
    assert "--strength" in finished.stderr


# ---------------------------------------------------------------- ngspice: signoff's interface

FIGURE = re.compile(r"^(\w+) = (\S+)$")
COUNTS = {"differing_at_2ns", "strike_count", "repeated_strikes"}


def seu_figures(folder, charge, *critical):
    """Figures of the seu bench on the tiny latch, run as signoff runs it."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([KIT_LINE, ".temp 25", ".option seed=1", ""]))
    environment = {
        "SIGNOFF_NETLIST": str(TINY),
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_DIR":     str(folder / "run"),
        "SIGNOFF_CORNER":  "tt",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD":     "3.3",
        "SIGNOFF_TEMP":    "25",
    }
    strength_path = report(folder / "strength.toml", charge, *critical)
    finished = study("seu", "--strength", str(strength_path), "--storage", "store", environment=environment)
    assert finished.returncode == 0, finished.stderr

    # every deck reads signoff's header and sets no seed of its own
    decks = list((folder / "run" / "work").rglob("deck.sp"))
    assert decks
    for path in decks:
        text = path.read_text()
        assert f".include {header.resolve()}" in text
        assert ".option seed" not in text

    figures = dict(FIGURE.match(line).groups() for line in finished.stdout.splitlines() if FIGURE.match(line))
    assert set(figures) == COUNTS | {"storage_upset_pct", "sev_pct", "strike_charge_fc"}
    for name, text in figures.items():
        assert re.fullmatch(r"\d+" if name in COUNTS else r"\d+\.\d{4}", text), f"{name} = {text}"
    return figures


def test_seu_bench_upsets_the_tiny_latch_at_the_strike_charge(tmp_path):
    figures = seu_figures(tmp_path, 23.125, 11.5625, 10.9375)
    assert figures["storage_upset_pct"] == "100.0000"
    assert figures["strike_count"] == "12"
    assert figures["strike_charge_fc"] == "23.1250"


def test_seu_bench_holds_against_a_weak_strike(tmp_path):
    figures = seu_figures(tmp_path, 2.0, 1.0)
    assert figures["storage_upset_pct"] == "0.0000"
    assert figures["strike_charge_fc"] == "2.0000"


# ---------------------------------------------------------------- ngspice: committed report

def test_store_search_repeats_the_committed_report(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing; run make extract"
    committed = tomllib.loads(STRENGTH.read_text())
    assert (committed["search_high_fc"], committed["search_steps"]) == (HIGH_FC, STEPS)
    [expected] = [store for store in committed["store"] if (store["net"], store["stored"]) == ("store_n", 0)]

    task = strength.StoreTask(tmp_path, read(EXTRACTED), CORNER, "store_n", 0, HIGH_FC * 1e-15, STEPS)
    found = task.perform(ngspice())
    step = HIGH_FC / 2 ** STEPS
    assert found.polarity == expected["polarity"]
    assert abs(found.critical * 1e15 - expected["critical_fc"]) <= step
    assert abs(found.undriven[1] * 1e15 - expected["undriven_critical_fc"]) <= step
    assert found.switching * 1e15 == pytest.approx(expected["switching_fc"], rel=1e-3)
