# ----------------------------------------------------------------------------
# netlist.py : latch netlists read for the defect study
# ----------------------------------------------------------------------------

from collections import deque
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RAILS  = {"nmos": "VSS", "pmos": "VDD"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    line:   int         # index of its logical line

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Passive:
    name:  str
    nodes: tuple
    line:  int


@dataclass
class Netlist:
    name:     str
    ports:    list
    devices:  list
    passives: list
    lines:    list      # logical lines, continuations joined
    origin:   str

    @property
    def nets(self):
        """Every net in order of first appearance, the ports first."""
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        for passive in self.passives:
            found.update(dict.fromkeys(passive.nodes))
        return list(found)

    @property
    def internal(self):
        return [net for net in self.nets if net not in self.ports]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.origin}: no device {name}")


# ---------------------------------------------------------------- reading

def logical_lines(text, origin):
    """Lines with '+' continuations joined, each with its first physical line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{origin}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def _parameters(fields, where):
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: cannot read parameter '{field}'")


def parse(text, origin="netlist"):
    """One subcircuit of sg13_hv_nmos and sg13_hv_pmos devices and passives."""
    name, ports, ended = None, [], False
    devices, passives, kept = [], [], []
    for number, line in logical_lines(text, origin):
        where = f"{origin}:{number}"
        fields = line.split()
        index = len(kept)
        kept.append(line)
        if not fields or line.startswith("*"):
            continue
        card = fields[0].lower()
        if card == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second .subckt")
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt without ports")
            name, ports = fields[1], fields[2:]
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is named twice")
            continue
        if card == ".ends":
            if name is None or ended:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if card == ".end" and ended:
            continue
        if name is None or ended:
            raise NetlistError(f"{where}: '{line}' lies outside the subcircuit")
        if card[0] in "mx":
            if len(fields) < 6:
                raise NetlistError(f"{where}: cannot read device '{line}'")
            model = fields[5]
            if model not in MODELS:
                raise NetlistError(f"{where}: model {model} is neither sg13_hv_nmos nor sg13_hv_pmos")
            _parameters(fields[6:], where)
            devices.append(Device(fields[0], *fields[1:5], model, index))
        elif card[0] in "cr":
            if len(fields) != 4:
                raise NetlistError(f"{where}: cannot read '{line}'")
            passives.append(Passive(fields[0], tuple(fields[1:3]), index))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if name is None:
        raise NetlistError(f"{origin}: no .subckt")
    if not ended:
        raise NetlistError(f"{origin}: no .ends")
    if not devices:
        raise NetlistError(f"{origin}: no transistors")
    names = [element.name.lower() for element in devices + passives]
    if len(set(names)) != len(names):
        raise NetlistError(f"{origin}: an element name is used twice")
    return Netlist(name, ports, devices, passives, kept, origin)


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    return parse(text, str(path))


# ---------------------------------------------------------------- source rule

def rail_distances(netlist, kind):
    """Fewest series channels of one device type from each net to its rail."""
    rail = RAILS[kind]
    if rail not in netlist.ports:
        raise NetlistError(f"{netlist.origin}: no port {rail}")
    neighbours = {}
    for device in netlist.devices:
        if device.kind == kind:
            neighbours.setdefault(device.drain, []).append(device.source)
            neighbours.setdefault(device.source, []).append(device.drain)
    distance = {rail: 0}
    queue = deque([rail])
    while queue:
        net = queue.popleft()
        if net != rail and net in RAILS.values():
            continue
        for other in neighbours.get(net, []):
            if other not in distance:
                distance[other] = distance[net] + 1
                queue.append(other)
    return distance


def _schematic_source(device, schematic, origin):
    pair = {device.drain, device.source}
    sources = {twin.source for twin in schematic.devices
               if twin.kind == device.kind and twin.gate == device.gate and {twin.drain, twin.source} == pair}
    if len(sources) != 1:
        raise NetlistError(f"{origin}: device {device.name} ties and the schematic gives "
                           f"{len(sources)} sources for it")
    return sources.pop()


def source_terminal(netlist, device, distances, schematic=None):
    """'drain' or 'source', whichever terminal the source rule takes."""
    unreachable = float("inf")
    to_drain = distances[device.kind].get(device.drain, unreachable)
    to_source = distances[device.kind].get(device.source, unreachable)
    if to_drain != to_source:
        return "drain" if to_drain < to_source else "source"
    if schematic is None:
        return "source"
    return "drain" if _schematic_source(device, schematic, netlist.origin) == device.drain else "source"


def sources(netlist, schematic=None):
    """The terminal of every device that the source rule takes as its source."""
    distances = {kind: rail_distances(netlist, kind) for kind in RAILS}
    return {device.name: source_terminal(netlist, device, distances, schematic) for device in netlist.devices}
