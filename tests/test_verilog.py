# ----------------------------------------------------------------------------
# test_verilog.py : Verilog models from small Liberty libraries
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from shade import liberty, verilog
from shade.verilog import VerilogError

SCHEMATICS = {
    "shade33_inv_1":   ("Y A VDD VSS",    "A:I Y:O VDD:B VSS:B"),
    "shade33_nand2_1": ("Y A B VDD VSS",  "A:I B:I Y:O VDD:B VSS:B"),
    "shade33_tiehi":   ("L_HI VDD VSS",   "L_HI:O VDD:B VSS:B"),
    "shade33_fill_1":  ("VDD VSS",        "VDD:B VSS:B"),
}

TRANSITIONS = "0.02, 0.05, 0.1, 0.5"
LOADS       = "0.005, 0.01, 0.05"

# Rows by input transition, columns by load. Every entry differs from the
# others, so the entry at (0.1 ns, 0.01 pF) tells a wrong lookup apart.
RISE = [
    [0.0311, 0.0427, 0.0902],
    [0.0368, 0.0481, 0.0957],
    [0.0443, 0.0562, 0.1038],
    [0.0815, 0.0944, 0.1433],
]
FALL = [
    [0.0254, 0.0346, 0.0741],
    [0.0297, 0.0392, 0.0788],
    [0.0361, 0.0458, 0.0853],
    [0.0690, 0.0797, 0.1215],
]
RISE_AT_POINT = "0.0562"
FALL_AT_POINT = "0.0458"

PATH = re.compile(r"^\s+(?:if \((?P<when>.+?)\) )?\((?P<input>\w+) => (?P<output>\w+)\) = \((?P<rise>[\d.]+), (?P<fall>[\d.]+)\);$")


# ---------------------------------------------------------------- libraries

def table(kind, rows, transitions=TRANSITIONS, loads=LOADS):
    values = ", \\\n              ".join('"' + ", ".join(f"{value:.4f}" for value in row) + '"' for row in rows)
    return [
        f"        {kind} (delay_4x3) {{",
        f'          index_1 ("{transitions}") ;',
        f'          index_2 ("{loads}") ;',
        f"          values ({values}) ;",
        "        }",
    ]


def timing(related, rise=RISE, fall=FALL, lines=(), **indices):
    return [
        "      timing () {",
        f'        related_pin : "{related}" ;',
        *lines,
        *table("cell_rise", rise, **indices),
        *table("cell_fall", fall, **indices),
        "      }",
    ]


def pin(name, direction, function=None, arcs=()):
    lines = [f"    pin ({name}) {{", f"      direction : {direction} ;"]
    if function:
        lines.append(f'      function : "{function}" ;')
    lines += [line for arc in arcs for line in arc]
    return lines + ["    }"]


def cell(name, *pins, lines=()):
    return [f"  cell ({name}) {{", *lines, *[line for pin_lines in pins for line in pin_lines], "  }"]


def library(*cells, time_unit="1ns", variables=("input_net_transition", "total_output_net_capacitance")):
    return "\n".join([
        "library (shade33_test) {",
        "  delay_model : table_lookup ;",
        f'  time_unit : "{time_unit}" ;',
        "  capacitive_load_unit (1, pf) ;",
        "  lu_table_template (delay_4x3) {",
        f"    variable_1 : {variables[0]} ;",
        f"    variable_2 : {variables[1]} ;",
        f'    index_1 ("{TRANSITIONS}") ;',
        f'    index_2 ("{LOADS}") ;',
        "  }",
        *[line for cell_lines in cells for line in cell_lines],
        "}",
    ]) + "\n"


def inverter(**arc):
    return cell("shade33_inv_1", pin("A", "input"), pin("Y", "output", "!A", [timing("A", **arc)]))


def nand2(arc_lines=((), ())):
    later = [[value + 0.0100 for value in row] for row in RISE], [[value + 0.0100 for value in row] for row in FALL]
    return cell(
        "shade33_nand2_1",
        pin("A", "input"),
        pin("B", "input"),
        pin("Y", "output", "!(A&B)", [timing("A", lines=arc_lines[0]), timing("B", *later, lines=arc_lines[1])]),
    )


TIEHI  = cell("shade33_tiehi", pin("L_HI", "output", "1"))
FILLER = cell("shade33_fill_1", lines=["    is_filler_cell : true ;"])


@pytest.fixture
def cdl(tmp_path):
    folder = tmp_path / "cdl"
    folder.mkdir()
    for name, (ports, kinds) in SCHEMATICS.items():
        (folder / f"{name}.cdl").write_text(f"* {name} : test schematic\n.SUBCKT {name} {ports}\n*.PININFO {kinds}\n.ENDS\n")
    return folder


def generate(text, cdl):
    return verilog.library_text(liberty.parse(text), "shade33_test.lib", "shade33.v", cdl)


def paths(text):
    found = [PATH.match(line) for line in text.splitlines()]
    return [match.groupdict() for match in found if match]


# ---------------------------------------------------------------- modules

def test_delays_at_grid_point(cdl):
    entries = [value for rows in (RISE, FALL) for row in rows for value in row]
    assert len(set(entries)) == len(entries)

    text = generate(library(inverter()), cdl)

    assert paths(text) == [{"when": None, "input": "A", "output": "Y", "rise": RISE_AT_POINT, "fall": FALL_AT_POINT}]


def test_inverter_module(cdl):
    text = generate(library(inverter()), cdl)
    body = text[text.index("`celldefine"):]

    assert body.splitlines()[:8] == [
        "`celldefine",
        "module shade33_inv_1 (Y, A);",
        "",
        "  output Y;",
        "  input  A;",
        "",
        "  wire Y_function;",
        "",
    ]
    assert "  assign Y_function = ~A;\n  buf (Y, Y_function);\n" in body
    assert body.endswith("endmodule\n`endcelldefine\n")


def test_nand2_two_paths(cdl):
    text = generate(library(nand2()), cdl)

    assert "module shade33_nand2_1 (Y, A, B);" in text
    assert "  assign Y_function = ~(A & B);" in text
    assert [(path["input"], path["rise"], path["fall"]) for path in paths(text)] == [
        ("A", RISE_AT_POINT, FALL_AT_POINT),
        ("B", "0.0662", "0.0558"),
    ]


def test_when_conditions(cdl):
    text = generate(library(nand2(([' when : "B" ;'], [' when : "A" ;']))), cdl)

    assert [(path["when"], path["input"]) for path in paths(text)] == [("B", "A"), ("A", "B")]


def test_tie_and_filler(cdl):
    text = generate(library(TIEHI, FILLER), cdl)

    assert "  assign L_HI_function = 1'b1;\n  buf (L_HI, L_HI_function);\n" in text
    assert "specify" not in text
    assert "`celldefine\nmodule shade33_fill_1 ();\nendmodule\n`endcelldefine\n" in text


def test_file_layout(cdl, tmp_path):
    source = tmp_path / "shade33_test.lib"
    source.write_text(library(nand2(), inverter(), TIEHI, FILLER))
    first, second = tmp_path / "first" / "shade33.v", tmp_path / "second" / "shade33.v"

    for out in (first, second):
        assert verilog.main(["--liberty", str(source), "--cdl", str(cdl), "--out", str(out)]) == 0
    text = first.read_text()

    assert first.read_bytes() == second.read_bytes()
    assert text.splitlines()[:6] == [
        "// " + "-" * 76,
        "// shade33.v : Verilog models of the cells of shade33_test",
        "// Generated by shade/verilog.py from shade33_test.lib; do not edit by hand.",
        "// " + "-" * 76,
        "",
        "`timescale 1ns/1ps",
    ]
    assert re.findall(r"^module (\w+)", text, re.M) == ["shade33_nand2_1", "shade33_inv_1", "shade33_tiehi", "shade33_fill_1"]
    assert text.count("`celldefine\n") == text.count("`endcelldefine\n") == 4


# ---------------------------------------------------------------- refusals

REFUSED = {
    "no 0.1 ns point":      (lambda: library(inverter(transitions="0.02, 0.05, 0.2, 0.5")), "input transition 0.1"),
    "0.1 ns point missed":  (lambda: library(inverter(transitions="0.02, 0.05, 0.10000001, 0.5")), "input transition 0.1"),
    "no 0.01 pF point":     (lambda: library(inverter(loads="0.005, 0.02, 0.05")), "load 0.01"),
    "ps time unit":         (lambda: library(inverter(), time_unit="1ps"), "time_unit"),
    "axes swapped":         (lambda: library(inverter(), variables=("total_output_net_capacitance", "input_net_transition")),
                             "runs over"),
    "edge arc":             (lambda: library(inverter(lines=["        timing_type : rising_edge ;"])), "rising_edge"),
    "arc missing":          (lambda: library(cell("shade33_inv_1", pin("A", "input"), pin("Y", "output", "!A"))),
                             "no timing arc from A"),
    "pin not in the CDL":   (lambda: library(cell("shade33_tiehi", pin("L_HI", "output", "1"), pin("Z", "output", "0"))),
                             "do not match the CDL"),
    "direction differs":    (lambda: library(cell("shade33_tiehi", pin("L_HI", "input"))), "INPUT in the Liberty"),
    "latch":                (lambda: library(cell("shade33_inv_1", pin("A", "input"), pin("Y", "output", "!A"),
                                                  lines=['    latch (IQ, IQN) { data_in : "A" ; }'])), "latch"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused(case, cdl):
    build, message = REFUSED[case]

    with pytest.raises(VerilogError, match=message):
        generate(build(), cdl)


def test_missing_cell_fall(cdl):
    text = library(inverter())
    start = text.index("        cell_fall")
    text = text[:start] + text[text.index("        }\n", start) + len("        }\n"):]

    with pytest.raises(VerilogError, match="no cell_fall"):
        generate(text, cdl)


def test_command_reports_error(cdl, tmp_path, capsys):
    source = tmp_path / "shade33_test.lib"
    source.write_text(library(inverter(loads="0.005, 0.02, 0.05")))
    out = tmp_path / "shade33.v"

    assert verilog.main(["--liberty", str(source), "--cdl", str(cdl), "--out", str(out)]) == 1
    assert "load 0.01" in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- simulation

TESTBENCH = """\
`timescale 1ps/1ps
module bench;
  reg  A;
  wire Y;
  shade33_inv_1 inverter (.Y(Y), .A(A));
  always @(Y) $display("%0t %b", $time, Y);
  initial begin
    A = 1'b0;
    #1000 A = 1'b1;
    #1000 A = 1'b0;
    #1000 $finish;
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH; the Verilog tests need Icarus Verilog"
    return path


def compile_models(folder, text, *extra):
    models = folder / "shade33.v"
    models.write_text(text)
    result = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(folder / "sim"), str(models), *extra],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return folder / "sim"


@pytest.mark.parametrize("cells", [(inverter(), nand2()), (TIEHI, FILLER)], ids=["inv nand2", "tiehi fill"])
def test_compiles(cells, cdl, tmp_path):
    compile_models(tmp_path, generate(library(*cells), cdl))


def test_simulated_delays(cdl, tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(TESTBENCH)
    program = compile_models(tmp_path, generate(library(inverter()), cdl), str(bench))

    result = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    events = [line.split() for line in result.stdout.splitlines() if re.match(r"^\d+ [01xz]$", line)]

    # The precision of 1 ps rounds the 4-decimal ns delays.
    rise, fall = round(float(RISE_AT_POINT) * 1000), round(float(FALL_AT_POINT) * 1000)
    assert (rise, fall) == (56, 46)
    assert events == [[str(rise), "1"], [str(1000 + fall), "0"], [str(2000 + rise), "1"]]
