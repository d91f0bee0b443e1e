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
from shade.characterise.run import Progress, RunError, ngspice
from shade.study import bench, options, production, runner, strength, strike, vulnerability
from shade.study.defects import defect_set
from shade.study.figures import FigureError
from shade.study.netlist import NetlistError, read
from shade.study.production import ProductionError

FAILURES = (conditions.ConditionsError, DeckError, MeasureError, RunError, runner.StudyError,
            FigureError, NetlistError, ProductionError)
LEF      = Path("lef/shade33.lef")

# ---------------------------------------------------------------- options of each action

# An option that its action does not read is refused rather than dropped.
COMMON = {"corner", "config"}
USES   = {
    "list":     {"schematic"},
    "test":     COMMON | {"schematic", "out", "work", "jobs", "only", "sensitivity"},
    "strike":   COMMON | {"schematic", "out", "work", "jobs", "only", "charge", "strike_q", "area", "density"},
    "critical": COMMON | {"out", "net", "polarity", "stored", "high", "steps", "switching"},
    "compare":  COMMON | {"schematic", "out", "work", "jobs", "only", "charge", "strike_q"},
    "options":  COMMON | {"schematic", "out", "work", "jobs", "only", "charge", "strike_q", "offsets", "storage",
                          "high", "steps"},
    "strength": COMMON | {"out", "work", "jobs", "storage", "high", "steps"},
    "seu":      {"jobs", "storage", "strength"},
    "defects":  {"jobs", "schematic", "out", "area", "strength", "committed"},
}


def lef_area(cell, lef=LEF):
    """Footprint of a library cell in um2, from the committed LEF."""
    if not lef.is_file():
        raise runner.StudyError(f"{lef} is missing; give --area")
    inside = False
    for line in lef.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:1] == ["SIZE"] and len(fields) >= 4:
            return float(fields[1]) * float(fields[3])
        elif inside and fields[:2] == ["END", cell]:
            break
    raise runner.StudyError(f"{lef} gives no size for {cell}; give --area")


def corner_named(name, config):
    for corner in conditions.corners(config):
        if corner.name == name:
            return corner
    raise runner.StudyError(f"{config} has no corner {name}")


def critical(args, corner, out):
    if args.net is None or args.polarity is None or args.stored is None:
        raise runner.StudyError("the search needs --net, --polarity and --stored")
    netlist = read(args.netlist)
    task = strike.FastTask(out / "critical", netlist, vulnerability.inject(netlist), None, corner,
                           strike.history(args.stored), [args.net], [], 0.0)
    program = ngspice()
    settled = task.settle(program)
    progress = Progress.counted(f"{args.net} search", args.steps + 1, lines=args.steps + 1)
    low, high = strike.critical_charge(task, program, strike.Fault(args.net, args.polarity), 0.0,
                                       args.high * 1e-15, args.steps, settled, progress)
    print(f"study: {netlist.name} at {corner.name}, {args.polarity} strike on {args.net} with {args.stored} "
          f"stored: held at {low * 1e15:.4f} fC, upset at {high * 1e15:.4f} fC after {args.steps} steps")
    if args.switching:
        charge, threshold = strike.switching_charge(task, program, args.net, settled)
        print(f"study: a slow ramp moves {args.net} to {threshold:.4f} V, where Q switches, with "
              f"{charge * 1e15:.4f} fC, and the upsetting charge is {high / charge:.4f} times that")
    return 0


def measure_strength(args, corner, out, command):
    """Critical charges of the storage nodes, driven and undriven, and Q_strike."""
    if not args.storage:
        raise runner.StudyError("name the storage nets with --storage")
    netlist = read(args.netlist)
    stores = strength.measure(netlist, corner, args.work or out / "work", args.jobs, args.storage,
                              args.high * 1e-15, args.steps)
    charge = strength.write_report(out / "strength.toml", stores, command, args.netlist, corner,
                                   args.high * 1e-15, args.steps)
    for store in stores:
        print(f"study: {store.polarity} strike on {store.net} with {store.stored} stored: critical "
              f"{store.critical * 1e15:.3f} fC, undriven {store.undriven[1] * 1e15:.3f} fC against "
              f"C x dV {store.switching * 1e15:.3f} fC ({100 * store.scale_error:.1f}% apart), "
              f"driven ratio {store.ratio:.2f}")
    print(f"study: Q_strike {charge * 1e15:.4f} fC, written to {out / 'strength.toml'}")
    return 0


def signoff_bench(args, command):
    """The seu and defects benches, fed by signoff's environment."""
    if args.netlist:
        raise runner.StudyError(f"{args.action} takes its netlist from signoff, not from the command line")
    if not args.strength:
        raise runner.StudyError("give the report that holds Q_strike with --strength")
    corner, netlist, folder = bench.signoff_corner()
    charge = strength.strike_charge_of(args.strength)
    out = Path(args.out) if args.out else folder
    out.mkdir(parents=True, exist_ok=True)
    work = folder / "work"
    if args.action == "seu":
        print("\n".join(bench.seu(netlist, corner, work, args.jobs, charge, args.storage)))
        return 0

    area = args.area or lef_area(read(netlist).name)
    study, figures = bench.defects(netlist, corner, work, args.jobs, charge, area, args.schematic)
    runner.write_table(out / "defects.csv", study.production)
    vulnerability.write_table(out / "strikes.csv", study)
    vulnerability.write_summary(out / "strikes.toml", study, command,
                                f"signoff's extraction of {study.production.cell}")
    if args.committed:
        differences = bench.table_differences(args.committed, out / "strikes.csv")
        print("\n".join(f"differs from the committed table: {text}" for text in differences))
        figures.append(("table_differences", len(differences)))
    for cell in study.cells[1:]:
        print(f"escape {cell.defect}: SEV {100 * cell.sev:.1f}%{', lost unstruck' if cell.lost else ''}")
    print(f"ngspice CPU seconds: {study.cpu_seconds:.1f}")
    print("\n".join(bench.figure_lines(figures)))
    return 0


def compare_options(args, corner, out, command):
    """The strike option sets side by side on the named cells at several strike starts."""
    netlist = read(args.netlist)
    schematic = read(args.schematic) if args.schematic else None
    defects = defect_set(netlist, schematic)
    runner.select(defects, args.only or [])
    cells = vulnerability.cells_of(netlist, defects, set(args.only or []))
    nets = strike.struck_nets(netlist, args.strike_q)
    report = options.compare(netlist, cells, corner, args.work or out / "work", args.jobs, nets, args.charge * 1e-15,
                             args.offsets, args.storage or [], args.high * 1e-15, args.steps)
    options.write_report(out / "options.toml", report, command, args.netlist, args.charge * 1e-15)
    for result in report.results:
        print(f"study: {result.method.name}: {len(result.stalls)} stalls, {len(result.verdicts)} verdicts, "
              f"{result.cpu_a_verdict:.4f} CPU s a verdict")
    for text in report.differences + report.critical:
        print(f"study: differs: {text}")
    print(f"study: {len(report.differences)} differing verdicts and {len(report.critical)} differing searches "
          f"of each set against the one it replaces, report in {out / 'options.toml'}")
    return 0


def compare(args, corner, out, command):
    """Both strike methods side by side on the defect-free cell and the named or escaped defects."""
    netlist = read(args.netlist)
    schematic = read(args.schematic) if args.schematic else None
    defects = defect_set(netlist, schematic)
    if args.only:
        runner.select(defects, args.only)
        names = set(args.only)
    else:
        outcome = runner.production_test(args.netlist, corner, out / "work" / "production", args.jobs,
                                         args.schematic)
        names = {row.defect for row in outcome.rows if not row.verdict.detected}
    cells = vulnerability.cells_of(netlist, defects, names)
    nets = strike.struck_nets(netlist, args.strike_q)
    report = vulnerability.compare_methods(netlist, cells, corner, args.work or out / "work", args.jobs, nets,
                                           args.charge * 1e-15)
    vulnerability.write_comparison(out / "compare.toml", report, command, args.netlist)
    for method in vulnerability.METHODS:
        print(f"study: {method}: {report.cpu[method]:.1f} CPU s for {report.count} verdicts, "
              f"{report.cpu[method] / report.count:.3f} CPU s a verdict")
    print(f"study: {report.count - len(report.differences)} of {report.count} verdicts equal in every method")
    for difference in report.differences:
        print(f"study: differs: {difference}")
    return 0


def main():
    parser = argparse.ArgumentParser(prog="python -m shade.study", description="defect study of a latch",
                                     allow_abbrev=False)
    parser.add_argument("action", choices=list(USES))
    parser.add_argument("netlist", nargs="?", help="latch netlist; seu and defects take it from signoff")
    flags = {}

    def option(*names, **settings):
        action = parser.add_argument(*names, **settings)
        flags.update(dict.fromkeys(action.option_strings, action.dest))

    option("--schematic", help="CDL whose s terminal breaks a tie of the source rule")
    option("--corner", default="tt")
    option("--config", default=conditions.CONFIG)
    option("--out", help="folder of defects.csv and summary.toml")
    option("--work", help="run folders (default: OUT/work)")
    option("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    option("--only", action="append", help="one defect; repeat for more (default: all)")
    option("--sensitivity", type=float, help="also test with every D edge of the hold phase moved by this many ns")
    option("--offsets", type=int, default=10, help="strike starts of the options comparison")
    option("--charge", type=float, help="strike charge in fC")
    option("--strike-q", action="store_true", help="strike Q too, as in a hardened latch")
    option("--area", type=float, help="cell area in um2 (default: from lef/shade33.lef)")
    option("--density", type=float, default=vulnerability.DENSITY_CM2,
           help="defect density in 1/cm2 for the product quality")
    option("--net", help="struck net of the critical-charge search")
    option("--polarity", choices=strike.POLARITIES)
    option("--stored", type=int, choices=(0, 1))
    option("--high", type=float, default=200.0, help="upper charge of the search in fC")
    option("--steps", type=int, default=10, help="bisection steps of the search")
    option("--switching", action="store_true",
           help="also the charge that a slow ramp needs to switch Q, for a net with no driver in hold")
    option("--storage", action="append", help="a storage net of the plain latch; repeat for more")
    option("--strength", help="report that holds Q_strike, written by the strength action")
    option("--committed", help="committed strike table that the defects bench must equal")
    args = parser.parse_args()

    try:
        command = shlex.join(["python", "-m", "shade.study"] + sys.argv[1:])
        given = [flags[token.split("=")[0]] for token in sys.argv[1:] if token.split("=")[0] in flags]
        unused = [name for name in given if name not in USES[args.action]]
        if unused:
            raise runner.StudyError(f"{args.action} does not use --{unused[0].replace('_', '-')}")
        if args.action in ("seu", "defects"):
            return signoff_bench(args, command)
        if not args.netlist:
            raise runner.StudyError(f"{args.action} needs a netlist")
        if args.action == "list":
            netlist = read(args.netlist)
            schematic = read(args.schematic) if args.schematic else None
            for defect in defect_set(netlist, schematic):
                print(defect.name)
            return 0

        out = Path(args.out or f"build/study/{read(args.netlist).name}")
        out.mkdir(parents=True, exist_ok=True)
        corner = corner_named(args.corner, args.config)
        if args.action == "critical":
            return critical(args, corner, out)
        if args.action == "strength":
            return measure_strength(args, corner, out, command)
        if args.action in ("strike", "compare", "options"):
            if args.charge is None:
                raise runner.StudyError("give the strike charge with --charge")
            if args.action == "compare":
                return compare(args, corner, out, command)
            if args.action == "options":
                return compare_options(args, corner, out, command)
            area = args.area or lef_area(read(args.netlist).name)
            study = vulnerability.vulnerability_study(args.netlist, corner, args.work or out / "work", args.jobs,
                                                      args.charge * 1e-15, area, args.density, args.schematic,
                                                      args.strike_q, args.only)
            vulnerability.write_table(out / "strikes.csv", study)
            vulnerability.write_summary(out / "strikes.toml", study, command, args.netlist)
            print(f"study: {study.production.cell} at {corner.name}: DC {100 * study.production.dc:.2f}%, "
                  f"SEV {100 * study.sev:.2f}%, PTVF {100 * study.ptvf:.2f}%, SEV_eff {100 * study.sev_eff:.2f}%, "
                  f"{study.verdicts} strike verdicts, ngspice {study.cpu_seconds:.1f} CPU s, tables in {out}")
            return 0
        work = Path(args.work) if args.work else out / "work"
        if args.sensitivity is not None:
            production.check_shift(args.sensitivity)
        outcome = runner.production_test(args.netlist, corner, work, args.jobs, args.schematic, args.only)
        shifted = None
        if args.sensitivity is not None:
            shifted = runner.production_test(args.netlist, corner, work / "shifted", args.jobs, args.schematic,
                                             args.only, args.sensitivity)
            runner.write_table(out / "defects_shifted.csv", shifted)
        runner.write_table(out / "defects.csv", outcome)
        runner.write_summary(out / "summary.toml", outcome, command, args.netlist, shifted)
    except FAILURES as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    detected = sum(outcome.detections.values())
    print(f"study: {outcome.cell} at {outcome.corner}: {detected} of {len(outcome.rows)} defects detected, "
          f"DC {100 * outcome.dc:.2f}%, ngspice {outcome.cpu_seconds:.1f} CPU s, tables in {out}")
    if shifted:
        names = runner.marginal(outcome, shifted)
        print(f"study: with the hold-phase D edges moved by {args.sensitivity:g} ns, {len(names)} marginal "
              f"defects{': ' if names else ''}{' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
