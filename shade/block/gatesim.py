# ----------------------------------------------------------------------------
# gatesim.py : routed netlist against its RTL in Icarus Verilog
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

COMMENTS = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
DECLARED = re.compile(r"\bmodule\s+([A-Za-z_]\w*)")
HEADER   = re.compile(r"\bmodule\s+(?P<name>\w+)\s*\((?P<ports>.*?)\)\s*;", re.S)
PORT     = re.compile(r"^(?P<direction>input|output)\s+(?:wire\s+|reg\s+)?"
                      r"(?:\[\s*(?P<msb>\d+)\s*:\s*(?P<lsb>\d+)\s*\]\s*)?(?P<name>[A-Za-z_]\w*)$")
RESULT   = re.compile(r"^gatesim: (?P<compared>\d+) samples compared, (?P<mismatches>\d+) mismatches$", re.M)

# Samples are taken this long before each clock edge. Inputs change on the
# falling edge, half a period away from the registers' capture window, and a
# strobe falls on the rising edge, half a period after the inputs settled.
SAMPLE_NS        = 0.05
RESOLUTION       = 65536
SHOWN_MISMATCHES = 10

# Names that the testbench declares beside the ports
BENCH_NAMES      = {"clock_in", "seed", "cycle", "compared", "mismatches", "rtl_model", "netlist_model",
                    "compare", "drive", "gatesim_bench"}

# Cycles of reset before the first sample
RESET_CYCLES     = 2


class GatesimError(Exception):
    pass


@dataclass
class Port:
    name:      str
    direction: str
    width:     int

    @property
    def declared(self):
        return f"[{self.width - 1}:0] " if self.width > 1 else ""


# ---------------------------------------------------------------- ports

def ports_of(rtl_text, top):
    """Ports of an ANSI module header, in their order."""
    text = COMMENTS.sub("", rtl_text)
    header = next((match for match in HEADER.finditer(text) if match.group("name") == top), None)
    if header is None:
        raise GatesimError(f"the RTL has no module {top} with an ANSI port list")
    found = []
    for item in header.group("ports").split(","):
        item = " ".join(item.split())
        match = PORT.match(item)
        if not match:
            raise GatesimError(f"cannot read the port '{item}' of {top}")
        msb, lsb = match.group("msb"), match.group("lsb")
        if msb is not None and int(lsb) != 0:
            raise GatesimError(f"port {match.group('name')} of {top} does not end at bit 0")
        width = int(msb) + 1 if msb is not None else 1
        found.append(Port(match.group("name"), match.group("direction"), width))
    if not any(port.direction == "output" for port in found):
        raise GatesimError(f"module {top} has no output")
    return found


def renamed(rtl_text, top, suffix="_rtl"):
    """The RTL with every module it declares renamed, so that it sits beside the netlist."""
    declared = DECLARED.findall(COMMENTS.sub("", rtl_text))
    count = declared.count(top)
    if count != 1:
        raise GatesimError(f"the RTL declares module {top} {count} times")

    # A hierarchical netlist keeps the RTL's submodules under their own names
    text = rtl_text
    for name in set(declared):
        text = re.sub(rf"\bmodule\s+{name}\b", f"module {name}{suffix}", text)
        text = re.sub(rf"^(\s*){name}(\s+(?:#\s*\(|[A-Za-z_]))", rf"\g<1>{name}{suffix}\g<2>", text, flags=re.M)
    return text


# ---------------------------------------------------------------- bench

def bench(top, ports, clock, reset, period_ns, cycles, seed, biases, strobes=()):
    """Testbench text that drives both models and counts mismatching samples."""
    inputs  = [port for port in ports if port.direction == "input" and port.name != clock]
    outputs = [port for port in ports if port.direction == "output"]
    driven  = {port.name: port for port in inputs}
    if not any(port.name == clock and port.direction == "input" for port in ports):
        raise GatesimError(f"module {top} has no input {clock}")
    for name in [reset, *biases, *strobes]:
        if name not in driven:
            raise GatesimError(f"module {top} has no input {name} other than its clock")
    for name in strobes:
        if name == reset or driven[name].width != 1:
            raise GatesimError(f"strobe {name} must be a one-bit input other than the reset")
    for name, share in biases.items():
        if not 0.0 <= share <= 1.0:
            raise GatesimError(f"the bias of {name} is {share}, outside 0 to 1")
    if cycles <= RESET_CYCLES or period_ns <= 4 * SAMPLE_NS:
        raise GatesimError(f"the bench needs more than {RESET_CYCLES} cycles and a period over four sample offsets")
    for port in ports:
        if port.name in BENCH_NAMES:
            raise GatesimError(f"port {port.name} of {top} has the name of a testbench signal")
    half = period_ns / 2

    lines = ["`timescale 1ns/1ps", "", "module gatesim_bench;", ""]
    lines.append("    reg clock_in = 1'b0;")
    for port in inputs:
        lines.append(f"    reg  {port.declared}{port.name};")
    for port in outputs:
        lines.append(f"    wire {port.declared}{port.name}_rtl;")
        lines.append(f"    wire {port.declared}{port.name}_netlist;")
        lines.append(f"    reg  {port.declared}{port.name}_before;")
        lines.append(f"    integer {port.name}_changes = 0;")
    lines += ["", f"    integer seed       = {seed};", "    integer cycle;",
              "    integer compared   = 0;", "    integer mismatches = 0;", ""]

    for model, suffix in (("rtl_model", "rtl"), ("netlist_model", "netlist")):
        module = f"{top}_rtl" if suffix == "rtl" else top
        connections = [f".{clock}(clock_in)"]
        connections += [f".{port.name}({port.name})" for port in inputs]
        connections += [f".{port.name}({port.name}_{suffix})" for port in outputs]
        lines.append(f"    {module} {model} (")
        lines.append(",\n".join(f"        {item}" for item in connections))
        lines.append("    );")
        lines.append("")

    rtl = "{" + ", ".join(f"{port.name}_rtl" for port in outputs) + "}"
    netlist = "{" + ", ".join(f"{port.name}_netlist" for port in outputs) + "}"
    lines += [
        "    task compare;",
        "        begin",
        "            compared = compared + 1;",
        *[f"            if (compared > 1 && {port.name}_rtl !== {port.name}_before) "
          f"{port.name}_changes = {port.name}_changes + 1;" for port in outputs],
        *[f"            {port.name}_before = {port.name}_rtl;" for port in outputs],
        f"            if ({rtl} !== {netlist}) begin",
        "                mismatches = mismatches + 1;",
        f"                if (mismatches <= {SHOWN_MISMATCHES})",
        f"                    $display(\"gatesim: mismatch at %0t ps, cycle %0d: rtl %b, netlist %b\", $realtime, cycle, {rtl}, {netlist});",
        "            end",
        "        end",
        "    endtask",
        "",
        "    task drive;",
        "        begin",
    ]
    for port in inputs:
        share = biases.get(port.name)
        if share is None:
            lines.append(f"            {port.name} = $random(seed);")
        else:
            threshold = round(share * RESOLUTION)
            for bit in range(port.width):
                target = f"{port.name}[{bit}]" if port.width > 1 else port.name
                lines.append(f"            {target} = (($random(seed) & {RESOLUTION - 1}) < {threshold});")
    lines += [
        "        end",
        "    endtask",
        "",
        "    initial begin",
        "        drive;",
        f"        {reset} = 1'b1;",
        f"        for (cycle = 0; cycle < {cycles}; cycle = cycle + 1) begin",
        f"            #{half - SAMPLE_NS:.3f};",
        f"            if (cycle >= {RESET_CYCLES}) compare;",
        f"            #{SAMPLE_NS:.3f} clock_in = 1'b1;",
        *[f"            {name} = 1'b0;" for name in strobes],
        f"            #{half - SAMPLE_NS:.3f};",
        f"            if (cycle >= {RESET_CYCLES}) compare;",
        f"            #{SAMPLE_NS:.3f} clock_in = 1'b0;",
        "            drive;",
        f"            if (cycle < {RESET_CYCLES}) {reset} = 1'b1;",
        "        end",
        "        $display(\"gatesim: %0d samples compared, %0d mismatches\", compared, mismatches);",
        "        $display(\"gatesim: changes of the reference outputs:" + "".join(f" {port.name} %0d" for port in outputs)
        + "\", " + ", ".join(f"{port.name}_changes" for port in outputs) + ");",
        "        $finish;",
        "    end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- run

def simulate(netlist, rtl, models, top, clock, reset, period_ns, cycles, seed, biases, strobes, work):
    """Compile and run the bench, and return the samples compared and the mismatch lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise GatesimError(f"{tool} is not on PATH")
    for path in (netlist, rtl, models):
        if not path.is_file():
            raise GatesimError(f"no file {path}")
    netlist_text = netlist.read_text()
    if not re.search(rf"\bmodule\s+{top}\b", netlist_text):
        raise GatesimError(f"the netlist {netlist} has no module {top}")
    rtl_text = rtl.read_text()
    ports = ports_of(rtl_text, top)

    # vvp runs inside the work folder, so every path it is given is absolute
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "reference.v").write_text(renamed(rtl_text, top))
    (work / "bench.v").write_text(bench(top, ports, clock, reset, period_ns, cycles, seed, biases, strobes))
    sources = [work / "bench.v", work / "reference.v", netlist.resolve(), models.resolve()]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(work / "bench.vvp"),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise GatesimError(f"iverilog failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    ran = subprocess.run(["vvp", "-n", str(work / "bench.vvp")], capture_output=True, text=True, cwd=work)
    (work / "gatesim.out").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise GatesimError(f"vvp failed with exit {ran.returncode}: {ran.stderr.strip()}")

    results = RESULT.findall(ran.stdout)
    if len(results) != 1:
        raise GatesimError("the simulation printed no result line")
    compared, mismatches = map(int, results[0])
    expected = 2 * (cycles - RESET_CYCLES)
    if compared != expected:
        raise GatesimError(f"the simulation compared {compared} samples, not {expected}")
    shown = [line for line in ran.stdout.splitlines()
             if line.startswith("gatesim: mismatch") or line.startswith("gatesim: changes")]
    return compared, mismatches, shown


def bias(text):
    name, separator, value = text.partition("=")
    try:
        if not separator or not name:
            raise ValueError
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not PORT=SHARE")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shade.block.gatesim")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--rtl", required=True, type=Path)
    parser.add_argument("--models", required=True, type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--clock", required=True)
    parser.add_argument("--reset", required=True)
    parser.add_argument("--period-ps", required=True, type=int)
    parser.add_argument("--cycles", required=True, type=int)
    parser.add_argument("--seed", required=True, type=int)
    parser.add_argument("--bias", action="append", default=[], type=bias,
                        help="PORT=SHARE, the share of cycles with each bit of PORT high")
    parser.add_argument("--strobe", action="append", default=[],
                        help="a latch enable, raised with the inputs in a random share of cycles "
                             "and lowered on the rising clock edge")
    parser.add_argument("--work", default="build/gatesim", type=Path)
    args = parser.parse_args(argv)

    try:
        compared, mismatches, shown = simulate(args.netlist, args.rtl, args.models, args.top, args.clock,
                                               args.reset, args.period_ps / 1000, args.cycles, args.seed,
                                               dict(args.bias), args.strobe, args.work)
    except (OSError, GatesimError) as error:
        print(f"gatesim: {error}", file=sys.stderr)
        return 1

    for line in shown:
        print(line)
    print(f"gatesim: {args.cycles} cycles of {args.period_ps} ps, seed {args.seed}, "
          f"{compared} samples compared, {mismatches} mismatches")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
