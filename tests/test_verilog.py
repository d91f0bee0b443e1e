# ----------------------------------------------------------------------------
# test_verilog.py : Verilog models from small Liberty libraries
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from shade import liberty_reader
from shade import verilog
from shade.verilog import VerilogError

SCHEMATICS = {
    "shade33_inv_1":   ("Y A VDD VSS",      "A:I Y:O VDD:B VSS:B"),
    "shade33_nand2_1": ("Y A B VDD VSS",    "A:I B:I Y:O VDD:B VSS:B"),
    "shade33_tiehi":   ("L_HI VDD VSS",     "L_HI:O VDD:B VSS:B"),
    "shade33_fill_1":  ("VDD VSS",          "VDD:B VSS:B"),
    "shade33_dlat_1":  ("Q D GATE VDD VSS", "D:I GATE:I Q:O VDD:B VSS:B"),
}

LATCH = Path(__file__).parent / "cases" / "verilog" / "shade33_dlat_1.lib"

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
    return verilog.library_text(liberty_reader.parse(text), "shade33_test.lib", "shade33.v", cdl)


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
    "flip-flop":            (lambda: library(cell("shade33_inv_1", pin("A", "input"), pin("Y", "output", "!A"),
                                                  lines=['    ff (IQ, IQN) { next_state : "A" ; clocked_on : "A" ; }'])),
                             "ff group"),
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


# ---------------------------------------------------------------- latch

SPECIFY = {
    "path":      re.compile(r"^    \((?P<input>\w+) => (?P<output>\w+)\) = \((?P<rise>[-\d.]+), (?P<fall>[-\d.]+)\);$"),
    "edge":      re.compile(r"^    \((?P<edge>posedge|negedge) (?P<input>\w+) => \((?P<output>\w+) : (?P<data>\w+)\)\) = "
                            r"\((?P<rise>[-\d.]+), (?P<fall>[-\d.]+)\);$"),
    "setuphold": re.compile(r"^    \$setuphold \((?P<edge>posedge|negedge) (?P<reference>\w+), "
                            r"(?P<data_edge>posedge|negedge) (?P<data>\w+), (?P<setup>\S+), (?P<hold>\S+), notifier\);$"),
    "width":     re.compile(r"^    \$width \((?P<edge>posedge|negedge) (?P<pin>\w+), (?P<limit>\S+), 0, notifier\);$"),
}

DELAY_POINT = {"input_net_transition": 0.1, "total_output_net_capacitance": 0.01}
CHECK_POINT = {"constrained_pin_transition": 0.1, "related_pin_transition": 0.1}
SUFFIX      = {"posedge": "rising", "negedge": "falling"}
CONSTRAINT  = {"posedge": "rise_constraint", "negedge": "fall_constraint"}


def specify(text):
    """Each specify line of the text as its kind and fields; a line of no known kind fails."""
    body = text[text.index("  specify\n") + len("  specify\n"):text.index("  endspecify\n")]
    found = []
    for line in body.splitlines():
        kinds = [(kind, pattern.match(line)) for kind, pattern in SPECIFY.items() if pattern.match(line)]
        assert len(kinds) == 1, f"cannot read the specify line '{line}'"
        found.append((kinds[0][0], kinds[0][1].groupdict()))
    return found


def timing_of(cell, pin, related, kind):
    groups = [timing for timing in cell.subgroup("pin", pin).subgroups("timing")
              if timing.value("related_pin") == related and timing.value("timing_type", "combinational") == kind]
    assert len(groups) == 1, f"{len(groups)} {kind} groups from {related} on {pin}"
    return groups[0]


def entry(timing, name, point):
    """The table entry at the point, found by the table's own variable names."""
    table = timing.table(name)
    indices = (table.index_1, table.index_2)[:len(table.variables)]
    places = [index.index(point[variable]) for index, variable in zip(indices, table.variables)]
    return table.values[places[0]][places[1]] if len(places) == 2 else table.values[0][places[0]]


def latch_model(cdl, text=None):
    return generate(LATCH.read_text() if text is None else text, cdl)


def edit(text, old, new):
    assert old in text, old
    return text.replace(old, new)


def cut(text, marker, after=None):
    """The text less the innermost group around the first line with marker, looked for after the line with after."""
    lines = text.splitlines(keepends=True)
    start = 0 if after is None else next(number for number, line in enumerate(lines) if after in line)
    first = next(number for number in range(start, len(lines)) if marker in lines[number])
    depth = 0
    while True:
        depth += lines[first].count("{") - lines[first].count("}")
        if depth > 0:
            break
        first -= 1
    last, depth = first, 0
    while True:
        depth += lines[last].count("{") - lines[last].count("}")
        if depth == 0:
            break
        last += 1
    return "".join(lines[:first] + lines[last + 1:])


def test_latch_module(cdl):
    text = latch_model(cdl)
    body = text[text.index("`celldefine"):]

    assert f"primitive {verilog.PRIMITIVE} (state, notifier, enable, data);" in text
    assert body.splitlines()[:14] == [
        "`celldefine",
        "module shade33_dlat_1 (Q, D, GATE);",
        "",
        "  output Q;",
        "  input  D;",
        "  input  GATE;",
        "",
        "  reg  notifier;",
        "  wire IQ;",
        "  wire Q_function;",
        "",
        f"  {verilog.PRIMITIVE} (IQ, notifier, GATE, D);",
        "  assign Q_function = IQ;",
        "  buf (Q, Q_function);",
    ]
    assert [kind for kind, _ in specify(text)] == ["path", "edge", "setuphold", "setuphold", "width"]


# The second index set puts 0.1 ns in the middle of each constraint table.
@pytest.mark.parametrize("points", ["0.1, 0.5, 2.5", "0.02, 0.1, 2.5"], ids=["corner", "middle"])
def test_latch_values_are_table_entries(points, cdl):
    text = edit(LATCH.read_text(), '"0.1, 0.5, 2.5"', f'"{points}"')
    cell = liberty_reader.parse(text).subgroup("cell", "shade33_dlat_1")

    # written value, table entry, allowed difference
    pairs = []
    for kind, line in specify(latch_model(cdl, text)):
        if kind == "path":
            timing = timing_of(cell, line["output"], line["input"], "combinational")
            pairs += [(line["rise"], entry(timing, "cell_rise", DELAY_POINT), 0.5e-4),
                      (line["fall"], entry(timing, "cell_fall", DELAY_POINT), 0.5e-4)]
        elif kind == "edge":
            assert line["data"] == "D"
            timing = timing_of(cell, line["output"], line["input"], f"{SUFFIX[line['edge']]}_edge")
            pairs += [(line["rise"], entry(timing, "cell_rise", DELAY_POINT), 0.5e-4),
                      (line["fall"], entry(timing, "cell_fall", DELAY_POINT), 0.5e-4)]
        elif kind == "setuphold":
            table = CONSTRAINT[line["data_edge"]]
            for check in ("setup", "hold"):
                timing = timing_of(cell, line["data"], line["reference"], f"{check}_{SUFFIX[line['edge']]}")
                pairs.append((line[check], entry(timing, table, CHECK_POINT), 0.0))
        else:
            timing = timing_of(cell, line["pin"], line["pin"], "min_pulse_width")
            pairs.append((line["limit"], entry(timing, CONSTRAINT[line["edge"]], CHECK_POINT), 0.0))

    # Entries apart by more than the rounding, so a swap cannot pass
    entries = [table_entry for _, table_entry, _ in pairs]
    assert len(pairs) == 9
    assert len({round(value, 4) for value in entries}) == len(entries)
    for written, table_entry, allowed in pairs:
        assert abs(float(written) - table_entry) <= allowed, (written, table_entry)


def test_latch_inverse_output(cdl):
    text = edit(LATCH.read_text(), 'function : "IQ" ;', 'function : "IQN" ;')
    model = latch_model(cdl, text)

    assert "  wire IQN;\n" in model
    assert "  not (IQN, IQ);\n  assign Q_function = IQN;\n" in model


LATCH_REFUSED = {
    "no data_in":           (lambda text: edit(text, '      data_in : "D" ;\n', ""), "has no data_in"),
    "no enable":            (lambda text: edit(text, '      enable : "GATE" ;\n', ""), "has no enable"),
    "latch with clear":     (lambda text: edit(text, '      enable : "GATE" ;\n', '      enable : "GATE" ;\n      clear : "D" ;\n'),
                             "clear is not modelled"),
    "flip-flop":            (lambda text: edit(text, "    latch (IQ, IQN) {", "    ff (IQ, IQN) {"), "ff group"),
    "no latch group":       (lambda text: cut(text, "latch (IQ, IQN)"), r"names \['IQ'\], which are not inputs"),
    "no setup table":       (lambda text: cut(text, "rise_constraint", after="timing_type : setup_falling"),
                             r"setup_falling: timing group on line \d+ has no rise_constraint"),
    "no hold table":        (lambda text: cut(text, "fall_constraint", after="timing_type : hold_falling"),
                             r"hold_falling: timing group on line \d+ has no fall_constraint"),
    "no setup group":       (lambda text: cut(text, "timing_type : setup_falling"), "no setup group against negedge GATE"),
    "no hold group":        (lambda text: cut(text, "timing_type : hold_falling"), "no hold group against negedge GATE"),
    "no pulse width group": (lambda text: cut(text, "timing_type : min_pulse_width"), "no min_pulse_width group on GATE"),
    "no pulse width table": (lambda text: cut(text, "rise_constraint (shade33_width_3)"),
                             "has no rise_constraint or fall_constraint"),
    "no 0.1 ns point":      (lambda text: edit(text, '"0.1, 0.5, 2.5"', '"0.2, 0.5, 2.5"'),
                             "constrained_pin_transition 0.1 is not an index point"),
    "no 0.1 ns related":    (lambda text: edit(text, 'index_2 ("0.1, 0.5, 2.5")', 'index_2 ("0.2, 0.5, 2.5")'),
                             "related_pin_transition 0.1 is not an index point"),
    "constraint axes":      (lambda text: edit(text, "variable_1 : constrained_pin_transition ;\n    variable_2",
                                           "variable_1 : input_net_transition ;\n    variable_2"), "runs over"),
    "no D arc":             (lambda text: cut(text, "timing_type : combinational"), "no timing arc from D to Q"),
    "no GATE arc":          (lambda text: cut(text, "timing_type : rising_edge"),
                             "no rising_edge or falling_edge arc from GATE to Q"),
    "edge arc from D":      (lambda text: edit(text, "timing_type : combinational", "timing_type : rising_edge"),
                             "arc from D, which does not enable the latch"),
    "when on a check":      (lambda text: edit(text, "timing_type : setup_falling ;\n",
                                           'timing_type : setup_falling ;\n        when : "GATE" ;\n'),
                             "when condition on a timing check"),
}


@pytest.mark.parametrize("case", LATCH_REFUSED)
def test_latch_refused(case, cdl):
    change, message = LATCH_REFUSED[case]

    with pytest.raises(VerilogError, match=message):
        latch_model(cdl, change(LATCH.read_text()))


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


UNCHECKED = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH; the Verilog tests need Icarus Verilog"
    return path


def compile_models(folder, text, *extra, checks=0):
    """The compiled program; Icarus warns once for each timing check, which it parses but does not run."""
    models = folder / "shade33.v"
    models.write_text(text)
    result = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(folder / "sim"), str(models), *extra],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    warnings = result.stderr.splitlines()
    assert len(warnings) == checks and all(UNCHECKED.match(line) for line in warnings), result.stderr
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


# The setup time at 0.1 ns is 126 ps for a rising D, so D rising 60 ps
# before GATE falls violates it. Icarus parses timing checks but does not
# run them, so the bench toggles the notifier at that closing edge as a
# checker would.
LATCH_BENCH = """\
`timescale 1ps/1ps
module bench;
  reg  D, GATE;
  wire Q;
  shade33_dlat_1 latch (.Q(Q), .D(D), .GATE(GATE));
  always @(Q) $display("%0t %b", $time, Q);
  initial begin
    D = 1'b0; GATE = 1'b1;
    #1000 D = 1'b1;
    #1000 D = 1'b0;
    #1000 GATE = 1'b0;
    #1000 D = 1'b1;
    #1000 D = 1'b0;
    #1000 D = 1'b1;
    #1000 GATE = 1'b1;
    #1000 D = 1'b0;
    #940  D = 1'b1;
    #60   GATE = 1'b0;
          latch.notifier = latch.notifier === 1'b0;
    #1000 GATE = 1'b1;
    #1000 $finish;
  end
endmodule
"""


def test_latch_compiles(cdl, tmp_path):
    compile_models(tmp_path, latch_model(cdl), checks=3)


def test_latch_simulated(cdl, tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(LATCH_BENCH)
    model = latch_model(cdl)
    program = compile_models(tmp_path, model, str(bench), checks=3)

    setup = next(line["setup"] for kind, line in specify(model) if kind == "setuphold" and line["data_edge"] == "posedge")
    assert float(setup) * 1000 > 60

    result = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    events = [(int(time), value) for time, value in
              (line.split() for line in result.stdout.splitlines() if re.match(r"^\d+ [01xz]$", line))]

    # D to Q is 288 ps rising and 237 ps falling, GATE to Q 357 ps rising
    transparent = [(1288, "1"), (2237, "0")]
    reopened = [(7357, "1"), (8237, "0")]
    assert events[0][1] == "0"
    assert events[1:3] == transparent
    assert events[3:5] == reopened

    # The late D never reaches Q; the notifier leaves it unknown until GATE opens
    assert events[5][1] == "x" and 9000 <= events[5][0] < 10000
    assert events[6:] == [(10357, "1")]
