# ----------------------------------------------------------------------------
# coverage.py : check that a block names every row cell
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

MACRO    = re.compile(r"^MACRO\s+(\S+)\s*$")
CLASS    = re.compile(r"^\s*CLASS\s+([^;]+?)\s*;")
END      = re.compile(r"^END\s+(\S+)\s*$")
FILLERS  = re.compile(r"^\s*(?:export\s+)?FILL_CELLS\s*[:?+]?=(.*)$")
COMMENTS = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(?:#\s*\(.*?\)\s*)?[A-Za-z_]\w*\s*\(", re.M | re.S)


class BlockError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def row_cells(lef_text):
    """Row cells of a LEF as name to class, CORE macros only."""
    cells = {}
    name = None
    for line in lef_text.splitlines():
        match = MACRO.match(line)
        if match:
            if name is not None:
                raise BlockError(f"macro {name} has no END before {match.group(1)}")
            name, cells[match.group(1)] = match.group(1), None
            continue
        if name is None:
            continue
        match = CLASS.match(line)
        if match and cells[name] is None:
            cells[name] = match.group(1).split()
            continue
        match = END.match(line)
        if match and match.group(1) == name:
            if cells[name] is None:
                raise BlockError(f"macro {name} has no CLASS")
            name = None
    if name is not None:
        raise BlockError(f"macro {name} has no END")
    if not cells:
        raise BlockError("the LEF holds no MACRO")
    return {cell: kind for cell, kind in cells.items() if kind[0] == "CORE"}


def fill_cells(config_text):
    names = None
    for line in config_text.splitlines():
        match = FILLERS.match(line)
        if match:
            names = match.group(1).split()
    if not names:
        raise BlockError("the platform sets no FILL_CELLS")
    return names


def instantiated(rtl_text):
    return set(INSTANCE.findall(COMMENTS.sub("", rtl_text)))


# ---------------------------------------------------------------- check

def missing(cells, fillers, modules):
    """Row cells that the block would not place, with the reason."""
    misses = []
    for cell, kind in sorted(cells.items()):
        if "SPACER" in kind:
            if cell not in fillers:
                misses.append(f"{cell}: filler not in FILL_CELLS")
        elif cell not in modules:
            misses.append(f"{cell}: not instantiated in the RTL")
    for cell in fillers:
        if cell not in cells:
            misses.append(f"{cell}: in FILL_CELLS but not a row cell of the LEF")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shade.block.coverage")
    parser.add_argument("--lef", required=True, type=Path)
    parser.add_argument("--platform", required=True, type=Path)
    parser.add_argument("rtl", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        cells = row_cells(args.lef.read_text())
        fillers = fill_cells(args.platform.read_text())
        modules = set()
        for path in args.rtl:
            modules |= instantiated(path.read_text())
    except (OSError, BlockError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    misses = missing(cells, fillers, modules)
    for line in misses:
        print(f"block: {line}", file=sys.stderr)
    if misses:
        return 1
    print(f"block: {len(cells)} row cells, every one named")
    return 0


if __name__ == "__main__":
    sys.exit(main())
