# ----------------------------------------------------------------------------
# hold.py : hold slack of every latch in a routed block
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from shade.block.critical_path import PathError, read_paths

LATCH    = re.compile(r"^latch (?P<name>\S+)\s*$")
MINIMUM  = re.compile(r"^Path Type: min\s*$", re.M)
LATCH_AT = re.compile(r"level-sensitive latch")


# ---------------------------------------------------------------- inputs

def latches(text):
    """Latch instances of a block, one 'latch NAME' line each."""
    names = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = LATCH.match(line)
        if not match:
            raise PathError(f"cannot read the latch line '{line.strip()}'")
        names.append(match.group("name"))
    if not names:
        raise PathError("the block lists no latch")
    if len(set(names)) != len(names):
        raise PathError("the latch list names an instance twice")
    return names


def hold_paths(text):
    """The hold paths of an OpenSTA report, one for each endpoint."""
    found = read_paths(text)
    for path in found:
        if not MINIMUM.search(path.text):
            raise PathError(f"the path to {path.end} is not a hold (min) path")
    ends = [path.end for path in found]
    if len(set(ends)) != len(ends):
        raise PathError("the report has more than one path to an endpoint")
    return found


# ---------------------------------------------------------------- check

def unchecked(found, names):
    """Latches of the block with no hold path ending at them."""
    ends = {path.end for path in found if LATCH_AT.search(path.end_kind)}
    return [name for name in names if name not in ends]


def worst(found):
    """The path of least hold slack, the first of equals."""
    if not found:
        raise PathError("no path to judge")
    return min(found, key=lambda path: path.slack_ns)


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shade.block.hold")
    parser.add_argument("reports", nargs="+", type=Path,
                        help="OpenSTA hold reports of one corner each, with one path for each endpoint")
    parser.add_argument("--latches", required=True, type=Path, help="the block's latches, 'latch NAME' a line")
    args = parser.parse_args(argv)

    try:
        names = latches(args.latches.read_text())
    except (OSError, PathError) as error:
        print(f"hold: {args.latches}: {error}", file=sys.stderr)
        return 1

    failed = False
    for report in args.reports:
        try:
            found = hold_paths(report.read_text())
            least = worst(found)
        except (OSError, PathError) as error:
            print(f"hold: {report}: {error}", file=sys.stderr)
            return 1
        missing = unchecked(found, names)
        print(f"{report}: {len(found)} endpoints, {len(names) - len(missing)} of {len(names)} latches, "
              f"worst hold slack {least.slack_ns:.4f} ns at {least.end}")
        if missing:
            print(f"hold: {report}: no hold path ends at the latch {', '.join(missing)}", file=sys.stderr)
            failed = True
        if least.slack_ns < 0:
            print(f"hold: {report}: {least.end} misses its hold by {-least.slack_ns:.4f} ns", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
