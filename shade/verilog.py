# ----------------------------------------------------------------------------
# verilog.py : Verilog models of the cells from the Liberty
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from shade import liberty
from shade.lef import LefError, read_ports
from shade.liberty import LibertyError
from shade.logic import Expression, LogicError

TRANSITION_NS = 0.1
LOAD_PF       = 0.01
MATCH         = 1e-9
SUPPLIES      = ("VDD", "VSS")
AXES          = ("input_net_transition", "total_output_net_capacitance")
SEQUENTIAL    = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
KEYWORDS      = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
RULE          = "// " + "-" * 76


class VerilogError(Exception):
    pass


# ---------------------------------------------------------------- delays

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


# ---------------------------------------------------------------- modules

def paths(cell, pin, inputs):
    """Specify lines of the combinational timing groups of an output pin, and their inputs."""
    lines, plain, related_pins = [], set(), set()
    for timing in pin.subgroups("timing"):
        kind = timing.value("timing_type", "combinational")
        if kind != "combinational":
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
                if name in plain:
                    raise VerilogError(f"{cell.name}: two arcs from {name} to {pin.name} without a when condition")
                plain.add(name)
            related_pins.add(name)
            lines.append(f"    {guard}({name} => {pin.name}) = ({rise:.4f}, {fall:.4f});")
    return lines, related_pins


def module(cell, cdl_dir):
    """Lines of one cell's module, ports in its CDL subcircuit order."""
    for kind in SEQUENTIAL:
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
        if port not in outputs and pins[port].subgroups("timing"):
            raise VerilogError(f"{cell.name} pin {port} has timing groups, which only outputs may have here")

    lines = ["`celldefine", f"module {cell.name} ({', '.join(ports)});", ""]
    lines += [f"  {KEYWORDS[directions[port]]:<6} {port};" for port in ports]

    # function
    functions = {}
    for port in outputs:
        text = pins[port].value("function")
        if text is None:
            raise VerilogError(f"{cell.name} output {port} has no function")
        functions[port] = Expression(text)
        unknown = functions[port].pins() - set(inputs)
        if unknown:
            raise VerilogError(f"{cell.name}: function of {port} names {sorted(unknown)}, which are not inputs")
    if outputs:
        lines.append("")
        lines += [f"  wire {port}_function;" for port in outputs]
        lines.append("")
        for port in outputs:
            lines.append(f"  assign {port}_function = {functions[port].verilog()};")
            lines.append(f"  buf ({port}, {port}_function);")

    # timing
    arcs = []
    for port in outputs:
        found, related_pins = paths(cell, pins[port], inputs)
        missing = sorted(functions[port].pins() - related_pins)
        if missing:
            raise VerilogError(f"{cell.name}: no timing arc from {', '.join(missing)} to {port}")
        arcs += found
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
    for cell in library.subgroups("cell"):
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
        text = library_text(liberty.read(args.liberty), Path(args.liberty).name, out.name, args.cdl)
    except (LibertyError, VerilogError, LogicError, LefError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, newline="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
