# ----------------------------------------------------------------------------
# margin.py : setup margin of a block with the latch borrow left
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from shade.block.critical_path import NUMBER, PathError, Timed, read_paths

BORROWING = re.compile(r"^Time Borrowing Information\s*$", re.M)
BORROW    = re.compile(rf"^(?P<kind>max|actual) time borrow\s+(?P<value>{NUMBER})\s*$", re.M)
LATCH     = re.compile(r"level-sensitive latch")
PERIOD    = re.compile(rf"^least period (?P<least>{NUMBER}) ns, bracket (?P<low>{NUMBER}) to (?P<high>{NUMBER}) ns "
                       rf"after (?P<steps>\d+) steps, stated (?P<stated>{NUMBER}) ns$")


@dataclass
class Margin:
    path:          Timed
    max_borrow_ns: float = None
    borrowed_ns:   float = None

    @property
    def margin_ns(self):
        """How much later the data may arrive before some check fails at this endpoint."""
        if self.max_borrow_ns is None:
            return self.path.slack_ns
        return self.path.slack_ns + max(0.0, self.max_borrow_ns - self.borrowed_ns)


# ---------------------------------------------------------------- report

def margins(text):
    """Each setup path of an OpenSTA full report with the borrow its latch endpoint still allows."""
    found = []
    for path in read_paths(text):
        blocks = len(BORROWING.findall(path.text))
        values = {match.group("kind"): float(match.group("value")) for match in BORROW.finditer(path.text)}
        latch = bool(LATCH.search(path.end_kind))
        if not latch:
            if blocks or values:
                raise PathError(f"the path to {path.end} borrows but does not end at a latch")
            found.append(Margin(path))
            continue
        if blocks != 1 or len(BORROW.findall(path.text)) != 2 or set(values) != {"max", "actual"}:
            raise PathError(f"the latch path to {path.end} has no complete time borrowing information")
        if values["actual"] < 0 or values["max"] < 0:
            raise PathError(f"the latch path to {path.end} gives a negative borrow")
        found.append(Margin(path, values["max"], values["actual"]))
    return found


def least(found):
    """The endpoint of least margin, the first of equals."""
    if not found:
        raise PathError("no path to judge")
    return min(found, key=lambda margin: margin.margin_ns)


def least_period(text):
    """The least period of a bisection report and the stated period, in ns."""
    lines = [line for line in text.splitlines() if line.strip()]
    match = PERIOD.match(lines[0]) if len(lines) == 1 else None
    if not match:
        raise PathError(f"cannot read the period search '{' '.join(lines)}'")
    least, low, high, stated = (float(match.group(name)) for name in ("least", "low", "high", "stated"))
    if not low < high or least != high:
        raise PathError(f"the period search ends on the bracket {low} to {high} ns with {least} ns")
    return least, stated


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shade.block.margin")
    parser.add_argument("reports", nargs="+", type=Path,
                        help="OpenSTA setup reports with one path for each endpoint")
    parser.add_argument("--period", type=Path, help="the least period search of the slow corner")
    args = parser.parse_args(argv)

    if args.period is not None:
        try:
            period_ns, stated_ns = least_period(args.period.read_text())
        except (OSError, PathError) as error:
            print(f"margin: {args.period}: {error}", file=sys.stderr)
            return 1
        print(f"{args.period.name}: least period {period_ns:.4f} ns against {stated_ns:.4f} ns stated")

    failed = False
    for report in args.reports:
        try:
            found = margins(report.read_text())
            worst = least(found)
        except (OSError, PathError) as error:
            print(f"margin: {report}: {error}", file=sys.stderr)
            return 1
        slack = min(margin.path.slack_ns for margin in found)
        print(f"{report.name}: {len(found)} endpoints, worst slack {slack:.4f} ns, "
              f"least margin {worst.margin_ns:.4f} ns at {worst.path.end}")
        if worst.margin_ns < 0:
            print(f"margin: {report}: {worst.path.end} misses its setup by {-worst.margin_ns:.4f} ns",
                  file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
