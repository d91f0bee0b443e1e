# ----------------------------------------------------------------------------
# liberty_reader.py : Liberty text read into nested groups
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


# ---------------------------------------------------------------- groups

@dataclass
class Complex:
    name:   str
    values: list
    line:   int = field(compare=False)


@dataclass
class Table:
    index_1:   list
    index_2:   list
    values:    list                 # rows of floats along index_2, one per index_1 point
    variables: tuple                # variable_1, variable_2 of the template


@dataclass
class Group:
    type:       str
    arguments:  list
    line:       int = field(compare=False)
    source:     str = field(default="<text>", compare=False, repr=False)
    attributes: dict = field(default_factory=dict)     # simple: name -> value
    complex:    list = field(default_factory=list)
    groups:     list = field(default_factory=list)
    parent:     "Group" = field(default=None, compare=False, repr=False)
    lines:      dict = field(default_factory=dict, compare=False, repr=False)

    @property
    def name(self):
        return ", ".join(self.arguments)

    def error(self, message, line=None):
        return LibertyError(f"{self.source} line {line or self.line}: {message}")

    def value(self, name, default=None):
        return self.attributes.get(name, default)

    def complex_values(self, name):
        """Values of the one complex attribute so named, or None."""
        found = [item for item in self.complex if item.name == name]
        if len(found) > 1:
            raise self.error(f"{self.type} {self.name} gives {name} twice", found[1].line)
        return found[0].values if found else None

    def subgroups(self, type):
        return [group for group in self.groups if group.type == type]

    def subgroup(self, type, name=None):
        """The one subgroup of a type, and of a name when given."""
        found = [group for group in self.subgroups(type) if name is None or group.name == name]
        label = f"{type} {name}" if name is not None else type
        if not found:
            raise self.error(f"{self.type} {self.name} has no {label}")
        if len(found) > 1:
            raise self.error(f"{self.type} {self.name} has {label} twice", found[1].line)
        return found[0]

    def root(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def table(self, type):
        """The one subgroup of a type as a table of at most two indices."""
        group = self.subgroup(type)
        indices, rows, variables = table_shape(group)
        if len(indices) > 2:
            raise group.error(f"{type} has {len(indices)} indices; only tables of one or two are read")
        while len(indices) < 2:
            indices.append([])
        return Table(indices[0], indices[1], rows, tuple(variables))


# ---------------------------------------------------------------- tables

def numbers(text, group, line):
    words = [word.strip() for word in text.split(",")]
    try:
        return [float(word) for word in words]
    except ValueError:
        raise group.error(f"'{text}' is not a list of numbers", line) from None


def template_of(group):
    """The library template that a table group names, or None for scalar."""
    if group.name == "scalar":
        return None
    library = group.root()
    for candidate in library.groups:
        if candidate.type.endswith("_template") and candidate.name == group.name:
            return candidate
    raise group.error(f"{group.type} names template '{group.name}', which the library does not define")


def table_shape(group):
    """Indices, rows and variables of a table group, checked against each other."""
    template = template_of(group)
    variables, indices = [], []
    for number in (1, 2, 3):
        variable = template.value(f"variable_{number}") if template else None
        own = group.complex_values(f"index_{number}")
        given = own if own is not None else template.complex_values(f"index_{number}") if template else None
        if variable is None and given is None:
            break
        if given is None:
            raise group.error(f"{group.type} has no index_{number} for {variable}")
        if len(given) != 1:
            raise group.error(f"index_{number} of {group.type} is not one quoted list")
        line = group.lines.get(f"index_{number}", group.line)
        variables.append(variable)
        indices.append(numbers(given[0], group, line))

    values = group.complex_values("values")
    if values is None:
        raise group.error(f"{group.type} has no values")
    line = group.lines["values"]
    rows = [numbers(text, group, line) for text in values]

    # The last index runs along a row; the others count the rows.
    if indices:
        count, length = math.prod(len(index) for index in indices[:-1]), len(indices[-1])
    else:
        count, length = 1, 1
    if len(rows) != count:
        raise group.error(f"{group.type} has a row count of {len(rows)} where its indices need {count}", line)
    for number, row in enumerate(rows, 1):
        if len(row) != length:
            raise group.error(f"row {number} of {group.type} has length {len(row)} where its indices need {length}", line)
    return indices, rows, variables


# ---------------------------------------------------------------- tokens

TOKEN = re.compile(r"""
      (?P<space>[ \t\r\f]+|\n)
    | (?P<continuation>\\[ \t\r]*\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
    | (?P<mark>[{}():;,])
    | (?P<word>(?:[^\s{}():;,"\\/\[]|/(?!\*)|\[[0-9:]*\])+)
""", re.X | re.S)

CONTINUATION = re.compile(r"\\[ \t\r]*\n")


def scan(text, source):
    """Tokens of the text as (kind, text, line), comments and continuations dropped."""
    position, line, found = 0, 1, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"{source} line {line}: comment is not closed")
            if text.startswith('"', position):
                raise LibertyError(f"{source} line {line}: quoted string is not closed on its line")
            raise LibertyError(f"{source} line {line}: cannot read '{text[position:].split()[0]}'")
        kind, token = match.lastgroup, match.group()
        if kind == "string":
            value = CONTINUATION.sub("", token[1:-1]).replace('\\"', '"')
            found.append(("string", value, line))
        elif kind in ("mark", "word"):
            found.append((kind, token, line))
        line += token.count("\n")
        position = match.end()
    found.append(("end", "", line))
    return found


# ---------------------------------------------------------------- parser

def shown(token):
    kind, text, line = token
    return f"end of file on line {line}" if kind == "end" else f"'{text}' on line {line}"


class Parser:
    """Recursive descent over the tokens; errors name the line of the statement."""

    def __init__(self, text, source):
        self.source = source
        self.tokens = scan(text, source)
        self.position = 0

    def error(self, message, line):
        return LibertyError(f"{self.source} line {line}: {message}")

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token[0] != "end":
            self.position += 1
        return token

    def is_mark(self, token, mark):
        return token[0] == "mark" and token[1] == mark

    def library(self):
        if self.peek()[0] == "end":
            raise self.error("no library group", self.peek()[2])
        top = self.statement(None)
        kind, text, line = self.peek()
        if kind != "end":
            raise self.error(f"'{text}' after the end of {top.type} {top.name}", line)
        return top

    def arguments(self, name, line):
        found = []
        if self.is_mark(self.peek(), ")"):
            self.take()
            return found
        while True:
            token = self.take()
            if token[0] not in ("word", "string"):
                raise self.error(f"expected a value in the parentheses of {name}, found {shown(token)}", line)
            found.append(token[1])
            token = self.take()
            if self.is_mark(token, ")"):
                return found
            if not self.is_mark(token, ","):
                raise self.error(f"expected ',' or ')' in the parentheses of {name}, found {shown(token)}", line)

    def statement(self, group):
        token = self.take()
        kind, name, line = token
        if kind != "word":
            raise self.error(f"expected an attribute or group name, found {shown(token)}", line)
        token = self.take()

        # simple attribute
        if self.is_mark(token, ":"):
            if group is None:
                raise self.error(f"the file starts with attribute {name}, not a group", line)
            token = self.take()
            if token[0] not in ("word", "string"):
                raise self.error(f"expected the value of {name}, found {shown(token)}", line)
            value, token = token[1], self.take()
            if not self.is_mark(token, ";"):
                raise self.error(f"expected ';' after the value of {name}, found {shown(token)}", line)
            if name in group.attributes:
                raise self.error(f"{name} given twice in {group.type} {group.name}, first on line {group.lines[name]}", line)
            group.attributes[name] = value
            group.lines[name] = line
            return None

        if not self.is_mark(token, "("):
            raise self.error(f"expected ':' or '(' after {name}, found {shown(token)}", line)
        arguments = self.arguments(name, line)
        token = self.take()

        # complex attribute
        if self.is_mark(token, ";"):
            if group is None:
                raise self.error(f"the file starts with attribute {name}, not a group", line)
            group.complex.append(Complex(name, arguments, line))
            group.lines.setdefault(name, line)
            return None

        # group
        if not self.is_mark(token, "{"):
            raise self.error(f"expected ';' or '{{' after {name} (...), found {shown(token)}", line)
        child = Group(name, arguments, line, self.source, parent=group)
        while not self.is_mark(self.peek(), "}"):
            if self.peek()[0] == "end":
                raise self.error(f"{name} {child.name} opened on line {line} is not closed at the end of the file",
                                 self.peek()[2])
            self.statement(child)
        self.take()
        if group is not None:
            group.groups.append(child)
        return child


# ---------------------------------------------------------------- reading

def check_tables(group):
    if group.complex_values("values") is not None:
        table_shape(group)
    for child in group.groups:
        check_tables(child)


def parse(text, source="<text>"):
    """The library group of a Liberty text, every table checked."""
    library = Parser(text, source).library()
    check_tables(library)
    return library


def read(path):
    return parse(Path(path).read_text(), str(path))
