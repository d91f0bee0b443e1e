# ----------------------------------------------------------------------------
# test_gatesim.py : hand netlist against its RTL in Icarus Verilog
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from shade.block import gatesim
from shade.block.gatesim import GatesimError, Port

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "gatesim"
RTL    = CASES / "toggle.v"
MODELS = ROOT / "verilog" / "shade33.v"

WIDE = """
module wide (
    input  wire       clock,   // rising edge
    input  wire       clear,
    input  wire [7:0] level,
    /* a comment, with a comma */
    output reg  [3:0] count,
    output wire       flag
);
endmodule
"""


def toggle_ports():
    return gatesim.ports_of(RTL.read_text(), "toggle")


def make_bench(**changes):
    given = dict(top="toggle", ports=toggle_ports(), clock="clock", reset="reset", period_ns=5.0,
                 cycles=10, seed=1, biases={}, strobes=())
    given.update(changes)
    return gatesim.bench(**given)


def run(tmp_path, netlist=CASES / "toggle_netlist.v", cycles=300, period_ps=5000):
    return gatesim.main(["--netlist", str(netlist), "--rtl", str(RTL), "--models", str(MODELS),
                         "--top", "toggle", "--clock", "clock", "--reset", "reset", "--period-ps", str(period_ps),
                         "--cycles", str(cycles), "--seed", "1", "--work", str(tmp_path / "work")])


# ---------------------------------------------------------------- ports

def test_ansi_ports_with_widths_and_comments():
    assert gatesim.ports_of(WIDE, "wide") == [
        Port("clock", "input", 1), Port("clear", "input", 1), Port("level", "input", 8),
        Port("count", "output", 4), Port("flag", "output", 1)]


def test_toggle_ports_in_order():
    assert [(port.name, port.direction) for port in toggle_ports()] == [
        ("clock", "input"), ("reset", "input"), ("enable", "input"), ("a", "input"), ("q", "output"), ("y", "output")]


def test_non_ansi_header_fails():
    with pytest.raises(GatesimError, match="cannot read the port"):
        gatesim.ports_of((CASES / "toggle_netlist.v").read_text(), "toggle")


def test_missing_module_fails():
    with pytest.raises(GatesimError, match="no module counter"):
        gatesim.ports_of(RTL.read_text(), "counter")


def test_port_not_ending_at_bit_zero_fails():
    with pytest.raises(GatesimError, match="level of wide does not end at bit 0"):
        gatesim.ports_of(WIDE.replace("[7:0]", "[7:1]"), "wide")


@pytest.mark.parametrize("text, count", [("", 0), (RTL.read_text() * 2, 2)])
def test_rename_needs_one_declaration(text, count):
    with pytest.raises(GatesimError, match=f"declares module toggle {count} times"):
        gatesim.renamed(text, "toggle")


def test_rename_reaches_every_module_and_instance():
    text = (RTL.read_text() + "\nmodule stage (input wire a, output wire y);\n    assign y = a;\nendmodule\n"
            + "\nmodule pair (input wire a, output wire y);\n    stage first (.a(a), .y(y));\nendmodule\n")
    renamed = gatesim.renamed(text, "toggle")
    assert "module toggle_rtl" in renamed and "module stage_rtl" in renamed and "module pair_rtl" in renamed
    assert "    stage_rtl first (.a(a), .y(y));" in renamed
    assert "module toggle " not in renamed and "module stage " not in renamed


# ---------------------------------------------------------------- bench

@pytest.mark.parametrize("changes", [
    {"clock": "clk"}, {"reset": "rst"}, {"biases": {"start": 0.5}}, {"strobes": ["load"]},
], ids=["clock", "reset", "bias", "strobe"])
def test_unknown_port_fails(changes):
    with pytest.raises(GatesimError, match="has no input"):
        make_bench(**changes)


def test_bias_on_an_output_fails():
    with pytest.raises(GatesimError, match="has no input q other than its clock"):
        make_bench(biases={"q": 0.5})


@pytest.mark.parametrize("share", [1.0001, -0.0001])
def test_bias_just_outside_fails(share):
    with pytest.raises(GatesimError, match="outside 0 to 1"):
        make_bench(biases={"enable": share})


@pytest.mark.parametrize("share", [0.0, 1.0])
def test_bias_at_either_end_passes(share):
    assert "module gatesim_bench;" in make_bench(biases={"enable": share})


def test_strobe_on_the_clock_fails():
    with pytest.raises(GatesimError, match="has no input clock other than its clock"):
        make_bench(strobes=["clock"])


def test_strobe_on_the_reset_fails():
    with pytest.raises(GatesimError, match="strobe reset"):
        make_bench(strobes=["reset"])


def test_wide_strobe_fails():
    with pytest.raises(GatesimError, match="strobe level"):
        gatesim.bench("wide", gatesim.ports_of(WIDE, "wide"), "clock", "clear", 5.0, 10, 1, {}, ["level"])


def test_port_named_like_a_bench_signal_fails():
    ports = toggle_ports() + [Port("seed", "input", 1)]
    with pytest.raises(GatesimError, match="port seed of toggle has the name of a testbench signal"):
        make_bench(ports=ports)


def test_period_of_four_sample_offsets_fails():
    with pytest.raises(GatesimError, match="period over four sample offsets"):
        make_bench(period_ns=4 * gatesim.SAMPLE_NS)
    assert "module gatesim_bench;" in make_bench(period_ns=0.201)


@pytest.mark.parametrize("cycles", [0, 2])
def test_no_cycle_after_reset_fails(cycles):
    with pytest.raises(GatesimError, match="more than 2 cycles"):
        make_bench(cycles=cycles)
    assert "module gatesim_bench;" in make_bench(cycles=3)


# ---------------------------------------------------------------- iverilog

def test_hand_netlist_matches_its_rtl(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "300 cycles of 5000 ps, seed 1, 596 samples compared, 0 mismatches" in out


@pytest.mark.parametrize("cycles", [3, 40])
def test_every_cycle_after_reset_compared_twice(tmp_path, cycles):
    netlist = CASES / "toggle_netlist.v"
    compared, mismatches, _ = gatesim.simulate(netlist, RTL, MODELS, "toggle", "clock", "reset", 5.0, cycles, 1,
                                               {}, [], tmp_path / "work")
    assert (compared, mismatches) == (2 * (cycles - 2), 0)


CLOCK_WATCH = """`timescale 1ns/1ps
module clock_watch;
    always @(gatesim_bench.clock_in) $display("clock %b at %0.3f", gatesim_bench.clock_in, $realtime);
endmodule
"""


def test_bench_clock_has_the_given_period_and_half_of_it_high(tmp_path):
    assert run(tmp_path, cycles=6, period_ps=3700) == 0

    # the written bench again, with a module that prints each clock edge
    work = tmp_path / "work"
    (tmp_path / "clock_watch.v").write_text(CLOCK_WATCH)
    sources = [work / "bench.v", work / "reference.v", CASES / "toggle_netlist.v", MODELS, tmp_path / "clock_watch.v"]
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "watch.vvp"), *map(str, sources)],
                   check=True, capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "watch.vvp")], check=True, capture_output=True, text=True)
    edges = [(line.split()[1], float(line.split()[3])) for line in ran.stdout.splitlines()
             if line.startswith("clock ")]
    rises = [time for level, time in edges if level == "1"]
    falls = [time for level, time in edges if level == "0" and time > rises[0]]
    assert len(rises) == 6 and len(falls) == 6
    assert [later - earlier for earlier, later in zip(rises, rises[1:])] == pytest.approx([3.7] * 5, abs=1e-6)
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([1.85] * 6, abs=1e-6)


def test_second_run_into_one_work_folder(tmp_path, capsys):
    assert run(tmp_path, cycles=20) == 0
    assert run(tmp_path, cycles=30) == 0
    assert "30 cycles of 5000 ps, seed 1, 56 samples compared, 0 mismatches" in capsys.readouterr().out
    assert "gatesim: 56 samples compared, 0 mismatches" in (tmp_path / "work" / "gatesim.out").read_text()


def test_ignored_reset_is_caught(tmp_path, capsys):
    case = tmp_path / "gatesim"
    shutil.copytree(CASES, case)
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", "reset_ignored.patch"],
                             cwd=case, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert run(tmp_path, case / "toggle_netlist.v") == 1
    assert "gatesim: mismatch at" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "toggle_netlist.v") == 1
    assert "no file" in capsys.readouterr().err


def test_netlist_without_top_fails(tmp_path, capsys):
    netlist = tmp_path / "toggle_netlist.v"
    netlist.write_text((CASES / "toggle_netlist.v").read_text().replace("module toggle ", "module toggled "))
    assert run(tmp_path, netlist) == 1
    assert "has no module toggle" in capsys.readouterr().err


def test_missing_iverilog_fails(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert run(tmp_path) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_relative_work_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert gatesim.main(["--netlist", str(CASES / "toggle_netlist.v"), "--rtl", str(RTL), "--models", str(MODELS),
                         "--top", "toggle", "--clock", "clock", "--reset", "reset", "--period-ps", "5000",
                         "--cycles", "20", "--seed", "1", "--work", "work"]) == 0
