# ----------------------------------------------------------------------------
# bench.py : strike and defect benches run by signoff
# ----------------------------------------------------------------------------

import csv
import math
import os
from dataclasses import dataclass
from pathlib import Path

from shade.characterise.deck import Corner
from shade.study import runner, strike, vulnerability
from shade.study.netlist import read
from shade.study.strength import upsetting

ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
               "SIGNOFF_VDD", "SIGNOFF_TEMP")


def signoff_corner(environment=os.environ):
    """The corner, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise runner.StudyError(f"signoff did not set {', '.join(missing)}")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise runner.StudyError(f"unreadable supply or temperature from signoff: {error}") from error
    if not math.isfinite(vdd) or not vdd > 0 or not math.isfinite(temp):
        raise runner.StudyError(f"signoff gave {vdd} V at {temp} C")
    corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], vdd, temp, "",
                    environment["SIGNOFF_HEADER"])
    return corner, Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"])


def figure_lines(figures):
    """Lines of 'name = number', the form signoff reads."""
    return [f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}"
            for name, value in figures]


# ---------------------------------------------------------------- strikes

@dataclass
class StorageStrike:
    net:      str
    stored:   int
    polarity: str
    upset:    bool


def storage_strikes(free, nets, vdd):
    """The upsetting-polarity strike on each storage net in each stored value."""
    found = []
    for state in free.states:
        if not state.settled:
            raise strike.StrikeError(f"stored {state.stored} has no settled voltages")
        verdicts = {judged.fault: judged.upset for judged in state.judged}
        for net in nets:
            if net not in state.settled:
                raise strike.StrikeError(f"{net} is not a struck net")
            fault = strike.Fault(net, upsetting(state.settled[net], vdd))
            if fault not in verdicts:
                raise strike.StrikeError(f"stored {state.stored} has no verdict on {fault.name}")
            found.append(StorageStrike(net, state.stored, fault.polarity, verdicts[fault]))
    return found


def seu(netlist_path, corner, work, jobs, charge, storage):
    """Every internal net of the defect-free cell struck in both stored values."""
    netlist = read(netlist_path)
    if not storage or any(net not in netlist.internal for net in storage):
        raise runner.StudyError(f"the storage nets {storage} must be internal nets of {netlist.name}")
    nets = strike.struck_nets(netlist)
    cells = vulnerability.cells_of(netlist, [], set())
    found, cpu, count = vulnerability.strike_cells(netlist, cells, corner, work, jobs, nets, charge)
    free = found[0]
    if free.lost:
        raise runner.StudyError(f"the defect-free {netlist.name} loses its state unstruck")
    stores = storage_strikes(free, storage, corner.vdd)
    lines = [f"{item.polarity} strike on {item.net} with {item.stored} stored: "
             f"{'upset' if item.upset else 'held'}" for item in stores]
    lines += [f"{name}: upset" for name, upset in free.upsets.items() if upset]
    figures = [
        ("storage_upset_pct", 100 * sum(item.upset for item in stores) / len(stores)),
        ("sev_pct",           100 * free.sev),
        ("differing_at_2ns",  free.differing),
        ("strike_count",      count),
        ("repeated_strikes",  free.repeated),
        ("strike_charge_fc",  charge * 1e15),
    ]
    return lines + [f"ngspice CPU seconds: {cpu:.1f}"] + figure_lines(figures)


# ---------------------------------------------------------------- defects

def defects(netlist_path, corner, work, jobs, charge, area_um2, schematic_path):
    """The production test, then strikes on the defect-free cell and every escape."""
    study = vulnerability.vulnerability_study(netlist_path, corner, work, jobs, charge, area_um2,
                                              schematic_path=schematic_path)
    figures = [
        ("defect_count",     len(study.production.rows)),
        ("detected",         sum(study.production.detections.values())),
        ("dc_pct",           100 * study.production.dc),
        ("sev_pct",          100 * study.sev),
        ("ptvf_pct",         100 * study.ptvf),
        ("sev_eff_pct",      100 * study.sev_eff),
        ("escapes",          len(study.escapes)),
        ("lost_unstruck",    study.lost),
        ("differing_at_2ns", sum(cell.differing for cell in study.cells)),
        ("strike_count",     study.verdicts),
    ]
    return study, figures


def table_rows(path):
    """Rows of a per-defect strike table, keyed by defect."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise runner.StudyError(f"cannot read {path}: {error}") from error
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or "defect" not in reader.fieldnames:
        raise runner.StudyError(f"{path} has no defect column")
    rows = {}
    for row in reader:
        if None in row or None in row.values():
            raise runner.StudyError(f"{path}: row {row.get('defect')} has the wrong number of fields")
        if row["defect"] in rows:
            raise runner.StudyError(f"{path} lists {row['defect']} twice")
        rows[row["defect"]] = row
    if not rows:
        raise runner.StudyError(f"{path} has no rows")
    return rows


def table_differences(committed, fresh):
    """Defects whose row differs between the committed table and a fresh one, in either direction."""
    old, new = table_rows(committed), table_rows(fresh)
    differences = []
    for name in sorted(set(old) | set(new)):
        if name not in old:
            differences.append(f"{name}: not in {committed}")
        elif name not in new:
            differences.append(f"{name}: not in {fresh}")
        elif old[name] != new[name]:
            changed = [key for key in old[name] if old[name][key] != new[name].get(key)]
            differences.append(f"{name}: {', '.join(changed)} differ")
    return differences
