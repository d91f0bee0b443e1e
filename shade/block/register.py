# ----------------------------------------------------------------------------
# register.py : setup and hold of the latch-pair register at its clock
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from shade.block.critical_path import PathError, read_paths
from shade.block.margin import margins

MAP_MODULE = re.compile(r"\bmodule\s+\$_DFF_P_\b")
REPLACE    = "\\_TECHMAP_REPLACE_."

# The register is timed alone with ideal edges of the characterisation's
# 0.1 ns slew. Setup data arrives late in the master's open phase, so the
# setup is the closing edge less the borrow that is left.
PERIOD_NS  = 10.0
ARRIVAL_NS = 9.0
SLEW_NS    = 0.1
LOAD_PF    = 0.01


class RegisterError(Exception):
    pass


@dataclass
class Register:
    corner:       str
    setup_rise:   float
    setup_fall:   float
    hold_rise:    float
    hold_fall:    float

    @property
    def setup_ns(self):
        return max(self.setup_rise, self.setup_fall)

    @property
    def hold_ns(self):
        return max(self.hold_rise, self.hold_fall)


# ---------------------------------------------------------------- netlist

def netlist(map_text):
    """The map file's register as a plain gate netlist named register."""
    text, count = MAP_MODULE.subn("module register", map_text)
    if count != 1:
        raise RegisterError(f"the map file declares $_DFF_P_ {count} times")
    text = text.replace(REPLACE, "")
    for instance in ("master", "slave"):
        if not re.search(rf"\bshade33_dlat_1\s+{instance}\s*\(", text):
            raise RegisterError(f"the map file has no shade33_dlat_1 named {instance}")
    return text


def script(liberty, verilog, reports):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {verilog}",
        "link_design register",
        f"create_clock -name clock -period {PERIOD_NS} [get_ports C]",
        "set_propagated_clock [get_clocks clock]",
        f"set_input_transition {SLEW_NS} [get_ports {{C D}}]",
        f"set_input_delay -max {ARRIVAL_NS} -clock clock [get_ports D]",
        "set_input_delay -min 0 -clock clock [get_ports D]",
        f"set_load {LOAD_PF} [get_ports Q]",
        *[f"report_checks -path_delay {delay} -{edge}_to [get_pins master/D] -format full -digits 4 > {reports[delay, edge]}"
          for delay, edge in reports],
        "",
    ])


# ---------------------------------------------------------------- figures

def setup_of(text, closing_ns=PERIOD_NS, arrival_ns=ARRIVAL_NS):
    """The closing edge less the data's arrival and the borrow that is left."""
    found = margins(text)
    if len(found) != 1 or found[0].max_borrow_ns is None:
        raise RegisterError("the setup report holds no single latch path")
    return closing_ns - arrival_ns - found[0].margin_ns


def hold_of(text):
    found = read_paths(text)
    if len(found) != 1:
        raise RegisterError("the hold report holds no single path")
    return -found[0].slack_ns


def measure(corner, liberty, map_file, work):
    if shutil.which("sta") is None:
        raise RegisterError("sta is not on PATH")
    if not liberty.is_file():
        raise RegisterError(f"no Liberty file {liberty}")
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "register.v"
    verilog.write_text(netlist(map_file.read_text()))
    reports = {(delay, edge): folder / f"{delay}_{edge}.rpt" for delay in ("max", "min") for edge in ("rise", "fall")}
    for report in reports.values():
        report.unlink(missing_ok=True)
    (folder / "register.tcl").write_text(script(liberty.resolve(), verilog.resolve(),
                                                {key: path.resolve() for key, path in reports.items()}))
    ran = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "register.tcl")],
                         capture_output=True, text=True)
    (folder / "sta.out").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "Error" in ran.stdout + ran.stderr:
        raise RegisterError(f"sta failed on {liberty}, see {folder / 'sta.out'}")
    text = {key: path.read_text() for key, path in reports.items()}
    return Register(corner, setup_of(text["max", "rise"]), setup_of(text["max", "fall"]),
                    hold_of(text["min", "rise"]), hold_of(text["min", "fall"]))


def corner_file(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=LIBERTY")
    return name, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shade.block.register")
    parser.add_argument("--map", required=True, type=Path, help="the platform's DFF_MAP_FILE")
    parser.add_argument("--liberty", required=True, action="append", type=corner_file, help="CORNER=LIBERTY")
    parser.add_argument("--work", default="build/register", type=Path)
    args = parser.parse_args(argv)

    try:
        measured = [measure(corner, liberty, args.map, args.work) for corner, liberty in args.liberty]
    except (OSError, RegisterError, PathError) as error:
        print(f"register: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<8} {'setup rise':>11} {'setup fall':>11} {'hold rise':>10} {'hold fall':>10} "
          f"{'setup':>8} {'hold':>8}   (ns at C)")
    for register in measured:
        print(f"{register.corner:<8} {register.setup_rise:>11.4f} {register.setup_fall:>11.4f} "
              f"{register.hold_rise:>10.4f} {register.hold_fall:>10.4f} "
              f"{register.setup_ns:>8.4f} {register.hold_ns:>8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
