# ----------------------------------------------------------------------------
# __main__.py : characterise the library and write its Liberty files
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import time
from pathlib import Path

from shade import logic
from shade.cells import CELLS
from shade.characterise import cell as benches
from shade.characterise import conditions, latch, liberty_writer
from shade.characterise.deck import DeckError
from shade.characterise.measure import MeasureError
from shade.characterise.run import Progress, RunError, run_all


def bench_of(entry):
    return latch if entry.latch else benches


def plan_of(entry, corner, netlist, args):
    if entry.latch:
        cheap_steps = 0 if args.full_deck else latch.CHEAP_STEPS
        return latch.plan(entry, corner, netlist, args.work, cheap_steps)
    return benches.plan(entry, corner, netlist, args.work)


def main():
    parser = argparse.ArgumentParser(description="characterise shade33 cells with ngspice")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default=conditions.LEF)
    parser.add_argument("--config", default=conditions.CONFIG)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corner", action="append", help="one corner; repeat for more (default: all)")
    parser.add_argument("--full-deck", action="store_true",
                        help="run every step of the constraint searches on the full deck")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args()

    started = time.monotonic()
    try:
        corners = conditions.corners(args.config)
        if args.corner:
            unknown = set(args.corner) - {c.name for c in corners}
            if unknown:
                raise conditions.ConditionsError(f"unknown corners {sorted(unknown)}")
            corners = [c for c in corners if c.name in args.corner]
        areas = conditions.areas(args.lef)
        cells = [logic.load(name) for name in args.cells]
        missing = [c.name for c in cells if c.name not in areas]
        if missing:
            raise conditions.ConditionsError(f"{args.lef} has no MACRO for {', '.join(missing)}")

        # plan every corner's runs, then run them in one pool
        plans = []
        for corner in corners:
            for entry in cells:
                if entry.filler:
                    continue
                netlist = Path(args.netlists) / f"{entry.name}.spice"
                if not netlist.is_file():
                    raise conditions.ConditionsError(f"{netlist} is missing: run signoff extract")
                plans.append((corner, entry, plan_of(entry, corner, netlist, args)))
        tasks = [task for _, _, planned in plans for task in planned]
        progress = Progress([f"{corner.name} {entry.name}" for corner, entry, planned in plans for _ in planned],
                            started=started)
        logs = iter(run_all(tasks, args.jobs, progress))

        # results and one Liberty file a corner
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        results = {corner.name: [] for corner in corners}
        for corner, entry, planned in plans:
            planned_logs = [next(logs) for _ in planned]
            results[corner.name].append(
                bench_of(entry).collect(entry, corner, areas[entry.name], planned, planned_logs))
        fillers = {c.name: areas[c.name] for c in cells if c.filler}
        for corner in corners:
            text = liberty_writer.library(corner, results[corner.name], fillers, args.netlists)
            (out / f"{corner.library}.lib").write_text(text)
    except (logic.LogicError, conditions.ConditionsError, DeckError, RunError, MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    searches = sum(task.cpu for task in tasks if isinstance(task, latch.Search))
    summary = (f"characterised {len(cells)} cells at {', '.join(c.name for c in corners)}: "
               f"{sum(getattr(task, 'runs', 1) for task in tasks)} ngspice runs, {args.jobs} workers, "
               f"{(children.ru_utime + children.ru_stime) / 60:.2f} CPU minutes, "
               f"{searches / 60:.2f} of them in constraint searches, "
               f"{(time.monotonic() - started) / 60:.2f} wall minutes")
    Path(args.work).mkdir(parents=True, exist_ok=True)
    (Path(args.work) / "summary.txt").write_text(summary + "\n")
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
