# ----------------------------------------------------------------------------
# test_platform.py : registers and synthesis period of the flow platform
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).parent.parent
PLATFORM  = ROOT / "block" / "platform"
PERIODS   = Path(__file__).parent / "cases" / "clock_period"
REGISTERS = Path(__file__).parent / "cases" / "registers"
BUILT     = ROOT / "build" / "platform"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

LIBRARY_LOGIC = {"shade33_dlat_1", "shade33_inv_1", "shade33_nand2_1", "shade33_buf_1",
                 "shade33_tiehi", "shade33_tielo"}
INSTANCE      = re.compile(r"^\s*(\S+)\s+\S+\s*\($", re.M)


def period(sdc):
    return subprocess.run(["tclsh", str(PLATFORM / "clock_period.tcl"), str(sdc)],
                          capture_output=True, text=True)


# ---------------------------------------------------------------- clock period

@pytest.mark.parametrize("case, picoseconds", [
    ("literal", "2500"),
    ("variable", "2800"),
    ("expression", "4000"),
    ("two_clocks", "3000"),
    ("two_clocks_reversed", "3000"),
])
def test_period_in_every_form(case, picoseconds):
    ran = period(PERIODS / f"{case}.sdc")
    assert ran.returncode == 0, ran.stderr
    assert ran.stdout.strip() == picoseconds


def test_period_of_island_ctrl():
    ran = period(ROOT / "block" / "island_ctrl" / "island_ctrl.sdc")
    assert ran.returncode == 0, ran.stderr
    assert int(ran.stdout) > 0


@pytest.mark.parametrize("case, message", [
    ("no_period", "create_clock without -period"),
    ("text_period", "-period fast is not a positive number"),
    ("zero_period", "-period 0 is not a positive number"),
    ("garbled", "missing close-brace"),
])
def test_bad_period_fails(case, message):
    ran = period(PERIODS / f"{case}.sdc")
    assert ran.returncode == 1
    assert ran.stdout == ""
    assert message in ran.stderr


def test_period_just_over_a_picosecond_passes(tmp_path):
    (tmp_path / "fast.sdc").write_text("create_clock -name fast -period 0.0006\n")
    (tmp_path / "faster.sdc").write_text("create_clock -name faster -period 0.0004\n")
    assert period(tmp_path / "fast.sdc").stdout.strip() == "1"
    ran = period(tmp_path / "faster.sdc")
    assert ran.returncode == 1 and "rounds to 0 ps" in ran.stderr


def test_sdc_without_clock_fails():
    ran = period(REGISTERS / "unclocked.sdc")
    assert ran.returncode == 1
    assert "no create_clock sets a period" in ran.stderr


def test_missing_sdc_fails(tmp_path):
    ran = period(tmp_path / "absent.sdc")
    assert ran.returncode == 1
    assert "no SDC file" in ran.stderr


def configured(tmp_path, sdc, period_variable=None):
    """ABC_CLOCK_PERIOD_IN_PS as the platform's config.mk sets it."""
    (tmp_path / "show.mk").write_text("show:\n\t@echo period=$(ABC_CLOCK_PERIOD_IN_PS)\n")
    command = ["make", "--no-print-directory", "-f", str(PLATFORM / "config.mk"), "-f", str(tmp_path / "show.mk"),
               f"PLATFORM_DIR={PLATFORM}", f"FLOW_HOME={FLOW_HOME}", f"SDC_FILE={sdc}", "show"]
    if period_variable is not None:
        command.append(f"ABC_CLOCK_PERIOD_IN_PS={period_variable}")
    return subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)


def test_platform_reads_period(tmp_path):
    ran = configured(tmp_path, PERIODS / "variable.sdc")
    assert ran.returncode == 0, ran.stderr
    assert "period=2800" in ran.stdout


def test_platform_stops_without_period(tmp_path):
    sdc = REGISTERS / "unclocked.sdc"
    ran = configured(tmp_path, sdc)
    assert ran.returncode != 0
    assert f"no clock period for ABC from the SDC '{sdc}'" in ran.stderr


def test_platform_stops_on_empty_period(tmp_path):
    ran = configured(tmp_path, PERIODS / "literal.sdc", period_variable="")
    assert ran.returncode != 0
    assert "no clock period for ABC" in ran.stderr


# ---------------------------------------------------------------- synthesis

def synthesise(tmp_path, case, sdc="clocked"):
    """The flow's synthesis of one register case on the built platform."""
    if not (BUILT / "config.mk").is_file():
        pytest.fail("build/platform is missing; make platform builds it")
    ran = subprocess.run(["make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
                          f"DESIGN_CONFIG={REGISTERS / 'config.mk'}", f"PLATFORM_DIR={BUILT}",
                          f"FLOW_HOME={FLOW_HOME}", f"REGISTER_CASE={case}", f"REGISTER_SDC={sdc}",
                          "NUM_CORES=1", "synth"],
                         capture_output=True, text=True, cwd=tmp_path, env={**os.environ, "TMPDIR": "/tmp"})
    netlist = tmp_path / "results" / "shade33" / case / "base" / "1_2_yosys.v"
    return ran, netlist


def test_register_with_enable_and_reset_maps_to_latch_pairs(tmp_path):
    ran, netlist = synthesise(tmp_path, "counter")
    assert ran.returncode == 0, ran.stdout[-3000:] + ran.stderr[-3000:]
    cells = INSTANCE.findall(netlist.read_text())
    kinds = {cell for cell in cells if cell != "module"}
    assert kinds <= LIBRARY_LOGIC, kinds - LIBRARY_LOGIC
    assert cells.count("shade33_dlat_1") == 6
    assert cells.count("shade33_inv_1") >= 3


@pytest.mark.parametrize("case, sdc, message", [
    ("cleared", "clocked", "register cleared/count has an asynchronous set or reset"),
    ("initialised", "clocked", "register initialised/count has an initial value"),
    ("counter", "unclocked", "no clock period for ABC from the SDC"),
])
def test_synthesis_stops_with_its_reason(tmp_path, case, sdc, message):
    ran, netlist = synthesise(tmp_path, case, sdc)
    assert ran.returncode != 0
    assert message in ran.stdout + ran.stderr
    assert not netlist.exists()


def test_map_file_module_names_are_unescaped():
    text = (PLATFORM / "cells_register.v").read_text()
    assert re.findall(r"^module\s+(\S+)", text, re.M) == ["$_DFF_P_"]
