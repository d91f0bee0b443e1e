# ----------------------------------------------------------------------------
# defects.py : defect set of a latch and its injection
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace
from itertools import combinations

from shade.study.netlist import NetlistError, sources

OPEN_OHMS   = 10e6
BRIDGE_OHMS = 1.0
OPEN_NET    = "defect_open"
RESISTOR    = "Rdefect"


@dataclass(frozen=True)
class Defect:
    name:     str
    kind:     str           # open or bridge
    nets:     tuple         # the bridged pair, or the opened source net
    device:   str = ""      # the opened device
    terminal: str = ""      # drain or source, as written in the netlist

    @property
    def ohms(self):
        return OPEN_OHMS if self.kind == "open" else BRIDGE_OHMS


def opens(netlist, schematic=None):
    """A source open of every transistor, named by type, gate, source and drain."""
    terminals = sources(netlist, schematic)
    found = []
    for device in netlist.devices:
        terminal = terminals[device.name]
        source = getattr(device, terminal)
        drain = device.source if terminal == "drain" else device.drain
        name = f"open:{device.kind}:{device.gate}:{source}:{drain}"
        found.append(Defect(name, "open", (source,), device.name, terminal))

    # number parallel copies
    seen = {}
    numbered = []
    for defect in sorted(found, key=lambda defect: (defect.name, defect.device)):
        seen[defect.name] = seen.get(defect.name, 0) + 1
        if seen[defect.name] > 1:
            defect = replace(defect, name=f"{defect.name}:{seen[defect.name]}")
        numbered.append(defect)
    return numbered


def internal_bridges(netlist):
    return [Defect(f"bridge:{first}:{second}", "bridge", (first, second))
            for first, second in combinations(sorted(netlist.internal), 2)]


def external_bridges(netlist):
    return [Defect(f"bridge:{net}:{port}", "bridge", (net, port))
            for net in sorted(netlist.internal) for port in netlist.ports]


def defect_set(netlist, schematic=None):
    """Opens, then bridges between internal nets, then bridges to the ports."""
    found = opens(netlist, schematic) + internal_bridges(netlist) + external_bridges(netlist)
    names = [defect.name for defect in found]
    if len(set(names)) != len(names):
        raise NetlistError(f"{netlist.origin}: two defects share a name")
    return found


def expected_count(netlist):
    """N_FET + n_int (n_int - 1) / 2 + n_ext n_int, the plan's count."""
    internal = len(netlist.internal)
    return len(netlist.devices) + internal * (internal - 1) // 2 + len(netlist.ports) * internal


# ---------------------------------------------------------------- injection

def simulated(netlist, lines):
    """Lines for ngspice, where the kit's MOSFET models are subcircuits called by X lines."""
    lines = list(lines)
    for device in netlist.devices:
        if device.name[0] in "mM":
            lines[device.line] = "X" + lines[device.line]
    return lines


def retarget(lines, device, terminal, net, new):
    """Moves a device's drain or source from its net to a new one; False where it is not on that net."""
    fields = lines[device.line].split()
    position = 1 if terminal == "drain" else 3
    if fields[position] != net:
        return False
    fields[position] = new
    lines[device.line] = " ".join(fields)
    return True


def with_resistors(netlist, lines, resistors):
    """The lines for ngspice, with resistors added inside the subcircuit."""
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    lines = simulated(netlist, lines)
    lines[ends[0]:ends[0]] = resistors
    return "\n".join(lines) + "\n"


def inject(netlist, defect=None):
    """The netlist's text for ngspice, with one defect added or none."""
    if defect is None:
        return "\n".join(simulated(netlist, netlist.lines)) + "\n"

    taken = {net.lower() for net in netlist.nets}
    elements = {element.name.lower() for element in netlist.devices + netlist.passives}
    if OPEN_NET in taken or RESISTOR.lower() in elements:
        raise NetlistError(f"{netlist.origin}: {OPEN_NET} or {RESISTOR} is already used")

    lines = list(netlist.lines)
    if defect.kind == "open":
        device = netlist.device(defect.device)
        if not retarget(lines, device, defect.terminal, defect.nets[0], OPEN_NET):
            raise NetlistError(f"{defect.name} does not fit device {device.name}")
        resistor = f"{RESISTOR} {defect.nets[0]} {OPEN_NET} {OPEN_OHMS:g}"
    elif defect.kind == "bridge":
        missing = [net for net in defect.nets if net not in netlist.nets]
        if missing:
            raise NetlistError(f"{defect.name}: {netlist.origin} has no net {missing[0]}")
        resistor = f"{RESISTOR} {defect.nets[0]} {defect.nets[1]} {BRIDGE_OHMS:g}"
    else:
        raise NetlistError(f"unknown defect kind {defect.kind}")

    return with_resistors(netlist, lines, [resistor])
