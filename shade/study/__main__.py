# ----------------------------------------------------------------------------
# __main__.py : defect study command line
# ----------------------------------------------------------------------------

import argparse
import os
import shlex
import sys
from pathlib import Path

from shade.characterise import conditions
from shade.characterise.deck import DeckError
from shade.characterise.measure import MeasureError
from shade.characterise.run import RunError
from shade.study import runner
from shade.study.defects import defect_set
from shade.study.figures import FigureError
from shade.study.netlist import NetlistError, read
from shade.study.production import ProductionError

FAILURES = (conditions.ConditionsError, DeckError, MeasureError, RunError, runner.StudyError,
            FigureError, NetlistError, ProductionError)


def corner_named(name, config):
    for corner in conditions.corners(config):
        if corner.name == name:
            return corner
    raise runner.StudyError(f"{config} has no corner {name}")


def main():
    parser = argparse.ArgumentParser(prog="python -m shade.study", description="defect study of a latch")
    parser.add_argument("action", choices=["list", "test"])
    parser.add_argument("netlist")
    parser.add_argument("--schematic", help="CDL whose s terminal breaks a tie of the source rule")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=conditions.CONFIG)
    parser.add_argument("--out", help="folder of defects.csv and summary.toml")
    parser.add_argument("--work", help="run folders (default: OUT/work)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--only", action="append", help="one defect; repeat for more (default: all)")
    args = parser.parse_args()

    try:
        if args.action == "list":
            netlist = read(args.netlist)
            schematic = read(args.schematic) if args.schematic else None
            for defect in defect_set(netlist, schematic):
                print(defect.name)
            return 0

        out = Path(args.out or f"build/study/{read(args.netlist).name}")
        out.mkdir(parents=True, exist_ok=True)
        outcome = runner.production_test(args.netlist, corner_named(args.corner, args.config),
                                      args.work or out / "work", args.jobs, args.schematic, args.only)
        runner.write_table(out / "defects.csv", outcome)
        command = shlex.join(["python", "-m", "shade.study"] + sys.argv[1:])
        runner.write_summary(out / "summary.toml", outcome, command, args.netlist)
    except FAILURES as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    detected = sum(outcome.detections.values())
    print(f"study: {outcome.cell} at {outcome.corner}: {detected} of {len(outcome.rows)} defects detected, "
          f"DC {100 * outcome.dc:.2f}%, ngspice {outcome.cpu_seconds:.1f} CPU s, tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
