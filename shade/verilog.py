# ----------------------------------------------------------------------------
# verilog.py : Verilog models of the cells from the Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from shade import liberty_reader
from shade.lef import LefError, read_ports
from shade.liberty_reader import LibertyError
from shade.logic import Expression, LogicError

TRANSITION_NS = 0.1
LOAD_PF       = 0.01
MATCH         = 1e-9
SUPPLIES      = ("VDD", "VSS")
AXES          = ("input_net_transition", "total_output_net_capacitance")
TRANSITIONS   = ("constrained_pin_transition", "related_pin_transition")
UNMODELLED    = ("ff", "ff_bank", "latch_bank", "statetable")
LATCH_KEYS    = ("data_in", "enable")
EDGES         = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS        = {"setup_rising":  ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
                 "hold_rising":   ("hold", "posedge"),  "hold_falling":  ("hold", "negedge")}
DATA_EDGES    = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
PULSE_WIDTH   = "min_pulse_width"
NOTIFIER      = "notifier"
PRIMITIVE     = "shade33_latch"
IDENTIFIER    = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
KEYWORDS      = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
RULE          = "// " + "-" * 76

# Every row reacts to an edge, so a notifier edge sends the state unknown
# even when the enable falls in the same time step. A level row would take
# precedence over it and let the latch keep the late data.
PRIMITIVE_LINES = [
    f"primitive {PRIMITIVE} (state, {NOTIFIER}, enable, data);",
    "",
    "  output state;",
    "  reg    state;",
    f"  input  {NOTIFIER}, enable, data;",
    "",
    "  table",
    "  // notifier  enable  data  :  state  :  next",
    "     *         ?       ?     :  ?      :  x ;",
    "     ?         (?1)    0     :  ?      :  0 ;",
    "     ?         (?1)    1     :  ?      :  1 ;",
    "     ?         1       (?0)  :  ?      :  0 ;",
    "     ?         1       (?1)  :  ?      :  1 ;",
    "     ?         (?0)    ?     :  ?      :  - ;",
    "     ?         0       *     :  ?      :  - ;",
    "     ?         (?x)    0     :  0      :  - ;",
    "     ?         (?x)    1     :  1      :  - ;",
    "     ?         x       (?0)  :  0      :  - ;",
    "     ?         x       (?1)  :  1      :  - ;",
    "  endtable",
    "",
    "endprimitive",
]


class VerilogError(Exception):
    pass


@dataclass
class Latch:
    state:   str
    inverse: str
    data:    Expression
    enable:  Expression


# ---------------------------------------------------------------- tables

def check_units(library):
    time_unit = library.value("time_unit")
    load_unit = [word.strip().lower() for word in library.complex_values("capacitive_load_unit") or []]
    if time_unit != "1ns":
        raise VerilogError(f"time_unit of {library.name} is {time_unit}, not 1ns")
    if load_unit != ["1", "pf"]:
        raise VerilogError(f"capacitive_load_unit of {library.name} is {load_unit}, not (1, pf)")


def grid_index(points, value, what, where):
    found = [number for number, point in enumerate(points) if abs(point - value) <= MATCH]
    if not found:
        raise VerilogError(f"{where}: {what} {value:g} is not an index point of {points}")
    return found[0]


def delay(timing, kind, where):
    """Table entry of a timing group at the grid point, in ns."""
    if not timing.subgroups(kind):
        raise VerilogError(f"{where}: timing group on line {timing.line} has no {kind}")
    table = timing.table(kind)
    if table.variables != AXES:
        raise VerilogError(f"{where}: {kind} runs over {table.variables}, not {AXES}")
    row = grid_index(table.index_1, TRANSITION_NS, "input transition", f"{where} {kind}")
    column = grid_index(table.index_2, LOAD_PF, "load", f"{where} {kind}")
    return table.values[row][column]


def constraint(timing, kind, where):
    """Table entry of a constraint group with every transition at the grid point, in ns."""
    if not timing.subgroups(kind):
        raise VerilogError(f"{where}: timing group on line {timing.line} has no {kind}")
    table = timing.table(kind)
    variables = table.variables
    if not variables or len(set(variables)) != len(variables) or set(variables) - set(TRANSITIONS):
        raise VerilogError(f"{where}: {kind} runs over {variables}, not the pin transitions {TRANSITIONS}")
    places = [grid_index(index, TRANSITION_NS, variable, f"{where} {kind}")
              for index, variable in zip((table.index_1, table.index_2), variables)]

    # A table of one index holds its entries in one row.
    if len(places) == 1:
        return table.values[0][places[0]]
    return table.values[places[0]][places[1]]


# Constraints keep every digit of the Liberty. Their entry at 0.1 ns lies in
# a corner of the table, where rounding to 0.1 ps could leave the table's
# range that sign-off checks.
def exact(value):
    return repr(value)


# ---------------------------------------------------------------- latch

def latch_of(cell, ports, inputs):
    """The cell's latch group read into a Latch, or None for a combinational cell."""
    groups = cell.subgroups("latch")
    if not groups:
        return None
    if len(groups) > 1:
        raise VerilogError(f"{cell.name} holds {len(groups)} latch groups, and one is modelled")
    group = groups[0]
    where = f"{cell.name} latch group on line {group.line}"

    names = group.arguments
    if len(names) != 2 or not all(IDENTIFIER.fullmatch(name) for name in names) or len(set(names)) != 2:
        raise VerilogError(f"{where} names {names}, not a state and its inverse")
    taken = sorted(set(names) & {*ports, NOTIFIER, *(f"{port}_function" for port in ports)})
    if taken:
        raise VerilogError(f"{where}: state names {taken} are taken by the module")

    others = sorted({*group.attributes, *(item.name for item in group.complex), *(child.type for child in group.groups)}
                    - set(LATCH_KEYS))
    if others:
        raise VerilogError(f"{where}: {', '.join(others)} is not modelled")
    found = {}
    for key in LATCH_KEYS:
        text = group.value(key)
        if text is None:
            raise VerilogError(f"{where} has no {key}")
        found[key] = Expression(text)
        unknown = found[key].pins() - set(inputs)
        if unknown:
            raise VerilogError(f"{where}: {key} names {sorted(unknown)}, which are not inputs")
    return Latch(names[0], names[1], found["data_in"], found["enable"])


# ---------------------------------------------------------------- specify

def paths(cell, pin, inputs, latch):
    """Specify lines of an output pin's delay groups, and the inputs of its plain and its edge paths."""
    lines, used, plain, edges = [], set(), set(), set()
    for timing in pin.subgroups("timing"):
        kind = timing.value("timing_type", "combinational")
        if kind != "combinational" and not (latch and kind in EDGES):
            raise VerilogError(f"{cell.name} pin {pin.name}: timing type {kind} is not modelled")
        related = (timing.value("related_pin") or "").split()
        if not related:
            raise VerilogError(f"{cell.name} pin {pin.name}: timing group on line {timing.line} has no related_pin")
        where = f"{cell.name} arc {' '.join(related)} to {pin.name}"
        rise = delay(timing, "cell_rise", where)
        fall = delay(timing, "cell_fall", where)

        # A 'when' arc becomes a state-dependent path; two plain arcs would clash.
        when = timing.value("when")
        guard = ""
        if when is not None:
            expression = Expression(when)
            unknown = expression.pins() - set(inputs)
            if unknown:
                raise VerilogError(f"{where}: when condition names {sorted(unknown)}, which are not inputs")
            condition = expression.verilog()
            guard = f"if {condition} " if condition.startswith("(") else f"if ({condition}) "
        for name in related:
            if name not in inputs:
                raise VerilogError(f"{cell.name} pin {pin.name}: related pin {name} is not an input")
            if when is None:
                if (name, kind) in used:
                    raise VerilogError(f"{cell.name}: two arcs from {name} to {pin.name} without a when condition")
                used.add((name, kind))
            if kind == "combinational":
                plain.add(name)
                lines.append(f"    {guard}({name} => {pin.name}) = ({rise:.4f}, {fall:.4f});")
                continue
            if name not in latch.enable.pins():
                raise VerilogError(f"{where}: {kind} arc from {name}, which does not enable the latch")
            edges.add(name)
            source = f"{EDGES[kind]} {name} => ({pin.name} : {latch.data.verilog()})"
            lines.append(f"    {guard}({source}) = ({rise:.4f}, {fall:.4f});")
    return lines, plain, edges


def checks(cell, pins, inputs, latch):
    """Timing check lines from the setup, hold and pulse width groups of a latch's inputs."""
    pairs, widths, width_pins = {}, [], set()
    for port in inputs:
        for timing in pins[port].subgroups("timing"):
            kind = timing.value("timing_type", "combinational")
            if latch is None or (kind not in CHECKS and kind != PULSE_WIDTH):
                raise VerilogError(f"{cell.name} pin {port}: timing type {kind} on an input is not modelled")
            where = f"{cell.name} pin {port} {kind}"
            if timing.value("when") is not None:
                raise VerilogError(f"{where}: a when condition on a timing check is not modelled")
            related = (timing.value("related_pin") or "").split()
            if len(related) != 1 or related[0] not in inputs:
                raise VerilogError(f"{where}: related_pin {related} is not one input")
            reference = related[0]

            # pulse width
            if kind == PULSE_WIDTH:
                if reference != port:
                    raise VerilogError(f"{where}: related pin {reference} is not the pin itself")
                found = [(edge, constraint(timing, table, where)) for table, edge in DATA_EDGES.items()
                         if timing.subgroups(table)]
                if not found:
                    raise VerilogError(f"{where}: timing group on line {timing.line} has no rise_constraint "
                                       "or fall_constraint")
                widths += [f"    $width ({edge} {port}, {exact(value)}, 0, {NOTIFIER});" for edge, value in found]
                width_pins.add(port)
                continue

            # setup and hold
            check, edge = CHECKS[kind]
            entry = pairs.setdefault((port, reference, edge), {})
            if check in entry:
                raise VerilogError(f"{where}: a second {check} group against {edge} {reference}")
            entry[check] = {table: constraint(timing, table, where) for table in DATA_EDGES}

    lines = []
    for (port, reference, edge), entry in pairs.items():
        for check in ("setup", "hold"):
            if check not in entry:
                raise VerilogError(f"{cell.name} pin {port}: no {check} group against {edge} {reference}")
        for table, data_edge in DATA_EDGES.items():
            setup, hold = exact(entry["setup"][table]), exact(entry["hold"][table])
            lines.append(f"    $setuphold ({edge} {reference}, {data_edge} {port}, {setup}, {hold}, {NOTIFIER});")

    # checks that every latch needs
    checked = {(port, reference) for port, reference, _ in pairs}
    for port in sorted(latch.data.pins() if latch else ()):
        for reference in sorted(latch.enable.pins()):
            if (port, reference) not in checked:
                raise VerilogError(f"{cell.name}: no setup and hold of {port} against {reference}")
    for port in sorted(latch.enable.pins() if latch else ()):
        if port not in width_pins:
            raise VerilogError(f"{cell.name}: no {PULSE_WIDTH} group on {port}")
    return lines + widths


# ---------------------------------------------------------------- modules

def module(cell, cdl_dir):
    """Lines of one cell's module, ports in its CDL subcircuit order."""
    for kind in UNMODELLED:
        if cell.subgroups(kind):
            raise VerilogError(f"{cell.name} holds a {kind} group, which this writer does not model")
    ports, directions = read_ports(Path(cdl_dir) / f"{cell.name}.cdl", cell.name)
    ports = [port for port in ports if port not in SUPPLIES]
    pins = {pin.name: pin for pin in cell.subgroups("pin")}

    if (cell.value("is_filler_cell") or "").lower() == "true":
        if ports or pins:
            raise VerilogError(f"{cell.name} is a filler cell but has pins {sorted(set(ports) | set(pins))}")
        return ["`celldefine", f"module {cell.name} ();", "endmodule", "`endcelldefine"]

    # pins against the CDL
    if sorted(pins) != sorted(ports):
        raise VerilogError(f"{cell.name}: Liberty pins {sorted(pins)} do not match the CDL ports {sorted(ports)}")
    for port in ports:
        given = (pins[port].value("direction") or "").upper()
        if given != directions[port]:
            raise VerilogError(f"{cell.name} pin {port} is {given or 'without direction'} in the Liberty, {directions[port]} in the CDL")
    inputs = [port for port in ports if directions[port] == "INPUT"]
    outputs = [port for port in ports if directions[port] == "OUTPUT"]
    for port in ports:
        if port not in outputs and port not in inputs and pins[port].subgroups("timing"):
            raise VerilogError(f"{cell.name} pin {port} has timing groups, which only outputs may have here")
    latch = latch_of(cell, ports, inputs)
    states = {latch.state, latch.inverse} if latch else set()

    lines = ["`celldefine", f"module {cell.name} ({', '.join(ports)});", ""]
    lines += [f"  {KEYWORDS[directions[port]]:<6} {port};" for port in ports]

    # function
    functions = {}
    for port in outputs:
        text = pins[port].value("function")
        if text is None:
            raise VerilogError(f"{cell.name} output {port} has no function")
        functions[port] = Expression(text)
        unknown = functions[port].pins() - set(inputs) - states
        if unknown:
            raise VerilogError(f"{cell.name}: function of {port} names {sorted(unknown)}, which are not inputs")
    named = set().union(*(function.pins() for function in functions.values()))
    if outputs:
        lines.append("")
        if latch:
            lines.append(f"  reg  {NOTIFIER};")
            lines.append(f"  wire {latch.state};")
            if latch.inverse in named:
                lines.append(f"  wire {latch.inverse};")
        lines += [f"  wire {port}_function;" for port in outputs]
        lines.append("")
        if latch:
            lines.append(f"  {PRIMITIVE} ({latch.state}, {NOTIFIER}, {latch.enable.verilog()}, {latch.data.verilog()});")
            if latch.inverse in named:
                lines.append(f"  not ({latch.inverse}, {latch.state});")
        for port in outputs:
            lines.append(f"  assign {port}_function = {functions[port].verilog()};")
            lines.append(f"  buf ({port}, {port}_function);")

    # timing
    arcs = []
    for port in outputs:
        found, plain, edges = paths(cell, pins[port], inputs, latch)
        held = bool(functions[port].pins() & states)
        needed = functions[port].pins() - states | (latch.data.pins() if held else set())
        missing = sorted(needed - plain)
        if missing:
            raise VerilogError(f"{cell.name}: no timing arc from {', '.join(missing)} to {port}")
        missing = sorted(latch.enable.pins() - edges) if held else []
        if missing:
            raise VerilogError(f"{cell.name}: no rising_edge or falling_edge arc from {', '.join(missing)} to {port}")
        arcs += found
    arcs += checks(cell, pins, inputs, latch)
    if arcs:
        lines += ["", "  specify", *arcs, "  endspecify"]

    lines += ["", "endmodule", "`endcelldefine"]
    return lines


# ---------------------------------------------------------------- file

def library_text(library, liberty_name, out_name, cdl_dir):
    """The model file; delays keep 0.1 ps, which the 1 ps precision rounds in simulation."""
    check_units(library)
    lines = [
        RULE,
        f"// {out_name} : Verilog models of the cells of {library.name}",
        f"// Generated by shade/verilog.py from {liberty_name}; do not edit by hand.",
        RULE,
        "",
        "`timescale 1ns/1ps",
    ]
    cells = library.subgroups("cell")
    if any(cell.subgroups("latch") for cell in cells):
        lines += ["", *PRIMITIVE_LINES]
    for cell in cells:
        lines.append("")
        lines += module(cell, cdl_dir)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the shade33 Verilog models from the typical Liberty")
    parser.add_argument("--liberty", default="build/lib/shade33_tt_3p30V_25C.lib")
    parser.add_argument("--cdl", default="cells")
    parser.add_argument("--out", default="build/verilog/shade33.v")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        text = library_text(liberty_reader.read(args.liberty), Path(args.liberty).name, out.name, args.cdl)
    except (LibertyError, VerilogError, LogicError, LefError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, newline="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
