# ----------------------------------------------------------------------------
# logic.py : cell functions, Liberty expressions and timing arcs
# ----------------------------------------------------------------------------

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from shade.lef import read_ports

FUNCTIONS = Path(__file__).resolve().parent.parent / "cells" / "functions.toml"
SUPPLIES  = ("VDD", "VSS")

# state variables of a latch, as the kit's Liberty names them
STATE          = "IQ"
STATE_INVERTED = "IQN"
LATCH_KEYS     = ("enable", "data_in")


class LogicError(Exception):
    pass


# ---------------------------------------------------------------- expressions

# binding from loosest to tightest; ! and ' bind tighter still
BINARY = [("or", ("|", "+")), ("xor", ("^",)), ("and", ("&", "*"))]

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!&*|+^()']))")


def tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text[position:]}' in expression '{text}'")
        kind = match.lastgroup
        found.append((kind, match.group(kind)))
        position = match.end()
    if not found:
        raise LogicError("empty expression")
    return found


class Expression:
    """A Liberty function parsed into a tree of tuples."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0
        self.tree = self.parse_binary()
        if self.position != len(self.tokens):
            raise LogicError(f"unexpected '{self.tokens[self.position][1]}' in '{text}'")
        del self.tokens

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse_binary(self, depth=0):
        if depth == len(BINARY):
            return self.parse_not()
        kind, operators = BINARY[depth]
        node = self.parse_binary(depth + 1)
        while self.peek()[1] in operators:
            self.take()
            node = (kind, node, self.parse_binary(depth + 1))
        return node

    def parse_not(self):
        if self.peek()[1] == "!":
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek()[1] == "'":
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", int(value))
        if value == "(":
            node = self.parse_binary()
            if self.take()[1] != ")":
                raise LogicError(f"unbalanced parentheses in '{self.text}'")
            return node
        raise LogicError(f"unexpected '{value}' in '{self.text}'")

    def pins(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def value(self, state, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            if node[1] not in state:
                raise LogicError(f"'{self.text}' needs pin {node[1]}")
            return int(state[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.value(state, node[1])
        left, right = self.value(state, node[1]), self.value(state, node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

    def verilog(self, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            return node[1]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "not":
            return f"~{self.verilog(node[1])}"
        operator = {"and": "&", "or": "|", "xor": "^"}[kind]
        return f"({self.verilog(node[1])} {operator} {self.verilog(node[2])})"


def condition(state):
    """Liberty 'when' string of an input state, such as A&!B."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


# ---------------------------------------------------------------- cells

@dataclass
class Arc:
    pin:    str
    output: str
    sense:  str                     # positive_unate or negative_unate
    sides:  list = field(default_factory=list)   # side states that let the pin through


@dataclass
class Latch:
    enable:         str             # transparent while high
    data_in:        str
    state:          str = STATE
    state_inverted: str = STATE_INVERTED


@dataclass
class Cell:
    name:      str
    ports:     list                  # subcircuit order
    inputs:    list
    outputs:   dict                  # output pin: Expression
    filler:    bool = False
    latch:     Latch = None

    def states(self):
        """Every assignment of the inputs, A first and slowest."""
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def value(self, output, state, stored=None):
        """Output level in an input state; a latch takes its stored bit, or D while transparent."""
        if self.latch is None:
            return self.outputs[output].value(state)
        if state[self.latch.enable]:
            stored = state[self.latch.data_in]
        if stored is None:
            raise LogicError(f"{self.name}: {output} holds a stored value while {self.latch.enable} is low")
        held = {self.latch.state: stored, self.latch.state_inverted: 1 - stored}
        return self.outputs[output].value({**state, **held})

    def held_states(self):
        """Reachable (input state, stored bit) pairs of a latch, the stored bit free while opaque."""
        found = []
        for state in self.states():
            if state[self.latch.enable]:
                found.append((state, state[self.latch.data_in]))
            else:
                found += [(state, 0), (state, 1)]
        return found

    def arcs(self):
        """Combinational arcs; in a latch, those that pass while it is transparent."""
        found = []
        for output in self.outputs:
            for pin in self.inputs:
                if self.latch and pin == self.latch.enable:
                    continue
                others = [name for name in self.inputs if name != pin]
                sides, senses = [], set()
                for values in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, values))
                    if self.latch and not side[self.latch.enable]:
                        continue
                    low = self.value(output, {**side, pin: 0})
                    high = self.value(output, {**side, pin: 1})
                    if low != high:
                        sides.append(side)
                        senses.add("positive_unate" if high else "negative_unate")
                if not sides:
                    continue
                if len(senses) > 1:
                    raise LogicError(f"{self.name}: {pin} to {output} is not unate, which the characteriser does not handle")
                found.append(Arc(pin, output, senses.pop(), sides))
        return found


def load(name, functions=FUNCTIONS, schematic=None):
    """The cell's pins from its CDL and its function from cells/functions.toml."""
    try:
        table = tomllib.loads(Path(functions).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"cannot read {functions}: {error}") from error
    if name not in table:
        raise LogicError(f"{functions} has no entry for {name}")
    entry = table[name]
    schematic = schematic or Path(functions).parent / f"{name}.cdl"
    ports, directions = read_ports(schematic, name)

    inputs = [p for p in ports if directions[p] == "INPUT" and p not in SUPPLIES]
    outputs = [p for p in ports if directions[p] == "OUTPUT"]
    filler = entry.get("filler", False)
    latch = read_latch(name, entry.get("latch"), inputs)
    given = {key: value for key, value in entry.items() if key not in ("filler", "latch")}
    if sorted(given) != sorted(outputs):
        raise LogicError(f"{name}: functions {sorted(given)} do not match the CDL outputs {outputs}")
    functions_of = {pin: Expression(given[pin]) for pin in outputs}
    known = set(inputs) | ({latch.state, latch.state_inverted} if latch else set())
    for pin, function in functions_of.items():
        unknown = function.pins() - known
        if unknown:
            raise LogicError(f"{name}: function of {pin} names {sorted(unknown)}, which are not inputs")
    return Cell(name, ports, inputs, functions_of, filler, latch)


def read_latch(name, entry, inputs):
    """The latch table of an entry, or None when the cell has none."""
    if entry is None:
        return None
    if not isinstance(entry, dict) or sorted(entry) != sorted(LATCH_KEYS):
        raise LogicError(f"{name}: latch must give exactly {', '.join(LATCH_KEYS)}, not {entry}")
    for key in LATCH_KEYS:
        if entry[key] not in inputs:
            raise LogicError(f"{name}: latch {key} {entry[key]!r} is not an input of {inputs}")
    if entry["enable"] == entry["data_in"]:
        raise LogicError(f"{name}: latch enable and data_in are both {entry['enable']}")
    return Latch(entry["enable"], entry["data_in"])
