import bisect
import dataclasses
import re
from pathlib import Path

TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9, "10ps": 1e-11, "100ps": 1e-10}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
EDGES = ("rise", "fall")
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibraryError(Exception):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = dataclasses.field(default_factory=dict)  # name to a value, or to a list of values for a complex attribute
    groups: list = dataclasses.field(default_factory=list)
    line: int = 0

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


# PARSING
def tokens(text, source):
    line, position = 1, 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise LibraryError(f"{source}:{line}: cannot read '{text[position:position + 20]}'")
        token = found.group()
        if token.startswith("/*") and not token.endswith("*/"):
            raise LibraryError(f"{source}:{line}: comment never closed")
        if not token.isspace() and not token.startswith("/*") and token != "\\\n":
            yield token, line
        line += token.count("\n")
        position = found.end()


def unquoted(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, source="<liberty>"):
    stream = list(tokens(text, source))
    stream.append((None, stream[-1][1] if stream else 1))
    position = 0

    def fail(reason):
        raise LibraryError(f"{source}:{stream[position][1]}: {reason}")

    def take(expected=None):
        nonlocal position
        token = stream[position][0]
        if token is None:
            fail("file ends inside a group" if expected != "<name>" else "file ends early")
        if expected and expected != "<name>" and token != expected:
            fail(f"expected '{expected}', found '{token}'")
        if expected == "<name>" and token in "(){}:;,":
            fail(f"expected a name, found '{token}'")
        position += 1
        return token

    def arguments():
        take("(")
        values = []
        while stream[position][0] != ")":
            values.append(unquoted(take("<name>")))
            if stream[position][0] == ",":
                take(",")
        take(")")
        return values

    def statement(parent):
        line = stream[position][1]
        name = take("<name>")
        if stream[position][0] == ":":
            take(":")
            value = unquoted(take("<name>"))
            take(";")
            parent.attributes[name] = value
            return
        values = arguments()
        if stream[position][0] == "{":
            take("{")
            group = Group(name, values, line=line)
            while stream[position][0] != "}":
                statement(group)
            take("}")
            parent.groups.append(group)
            return
        if stream[position][0] == ";":
            take(";")
        parent.attributes[name] = values

    top = Group("file", [])
    while stream[position][0] is not None:
        statement(top)
    libraries = top.all("library")
    if len(libraries) != 1:
        raise LibraryError(f"{source}: expected one library group, found {len(libraries)}")
    return libraries[0]


# TABLES
@dataclasses.dataclass(frozen=True)
class Table:
    index_1: tuple  # SI
    index_2: tuple
    values: tuple  # rows by index_1, SI

    def lookup(self, first, second, extrapolate=False):
        """Bilinear value inside the grid, as OpenSTA interpolates. A point outside it is refused, or with extrapolate
        taken along the end intervals as OpenSTA does."""
        for value, index, axis in ((first, self.index_1, "index_1"), (second, self.index_2, "index_2")):
            if not extrapolate and not index[0] <= value <= index[-1]:
                raise LibraryError(f"{value:.6g} is outside {axis} ({index[0]:.6g} to {index[-1]:.6g})")
        row, column = interval(self.index_1, first), interval(self.index_2, second)
        x = (first - self.index_1[row]) / (self.index_1[row + 1] - self.index_1[row])
        y = (second - self.index_2[column]) / (self.index_2[column + 1] - self.index_2[column])
        corner = self.values
        return ((1 - x) * (1 - y) * corner[row][column] + x * (1 - y) * corner[row + 1][column]
                + (1 - x) * y * corner[row][column + 1] + x * y * corner[row + 1][column + 1])


def interval(index, value):
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


# LIBRARY
@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None  # F
    rise_capacitance: float | None  # F, the capacitance where the Liberty gives none
    fall_capacitance: float | None
    max_capacitance: float | None  # F
    max_transition: float | None  # s
    timings: list  # (related pin, timing_type, {table name: Table})


@dataclasses.dataclass
class Cell:
    name: str
    pins: dict


class Library:
    def __init__(self, group, source):
        self.source = source
        self.name = group.arguments[0] if group.arguments else ""
        self.time = unit(TIME_UNITS, group.attributes.get("time_unit"), "time_unit", source)
        load = group.attributes.get("capacitive_load_unit")
        if not isinstance(load, list) or len(load) != 2:
            raise LibraryError(f"{source}: capacitive_load_unit missing or not (number, unit)")
        self.capacitance = number(load[0], source, "capacitive_load_unit") * unit(CAPACITANCE_UNITS, load[1].lower(), "capacitive_load_unit", source)
        self.default_max_transition = optional(group.attributes, "default_max_transition", self.time, source)
        templates = {template.arguments[0]: template for template in group.all("lu_table_template")}
        self.cells = {}
        for cell in group.all("cell"):
            pins = {}
            for pin in cell.all("pin"):
                where = f"{source}:{pin.line}: {cell.arguments[0]}/{pin.arguments[0]}"
                capacitance = optional(pin.attributes, "capacitance", self.capacitance, where)
                rise, fall = (optional(pin.attributes, f"{edge}_capacitance", self.capacitance, where) for edge in EDGES)
                timings = [(timing.attributes.get("related_pin", ""), timing.attributes.get("timing_type", "combinational"),
                            {table.kind: self.table(table, templates, where) for table in timing.groups
                             if "index_1" in table.attributes or table.arguments[0] in templates})
                           for timing in pin.all("timing")]
                pins[pin.arguments[0]] = Pin(pin.arguments[0], pin.attributes.get("direction", ""), capacitance,
                                             capacitance if rise is None else rise, capacitance if fall is None else fall,
                                             optional(pin.attributes, "max_capacitance", self.capacitance, where),
                                             optional(pin.attributes, "max_transition", self.time, where), timings)
            self.cells[cell.arguments[0]] = Cell(cell.arguments[0], pins)

    def table(self, group, templates, where):
        template = templates.get(group.arguments[0]) if group.arguments else None
        scales = {"input_net_transition": self.time, "total_output_net_capacitance": self.capacitance,
                  "constrained_pin_transition": self.time, "related_pin_transition": self.time}
        indexes = []
        for axis in ("index_1", "index_2"):
            values = group.attributes.get(axis) or (template.attributes.get(axis) if template else None)
            variable = template.attributes.get(f"variable_{axis[-1]}") if template else None
            if values is None:
                indexes.append((0.0,))
                continue
            if variable not in scales:
                raise LibraryError(f"{where}: {group.kind}: unknown variable '{variable}'")
            indexes.append(tuple(float(value) * scales[variable] for value in numbers(values, where)))
        unit_scale = self.time if group.kind.endswith(("rise", "fall", "transition", "constraint")) else 1.0
        rows = [tuple(value * unit_scale for value in numbers([row], where)) for row in group.attributes.get("values", [])]
        if len(indexes[1]) == 1 and len(rows) == 1:
            rows = [(value,) for value in rows[0]]  # one axis
        if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
            raise LibraryError(f"{where}: {group.kind}: values are not {len(indexes[0])} by {len(indexes[1])}")
        return Table(indexes[0], indexes[1], tuple(rows))

    # QUERIES
    def cell(self, name):
        if name not in self.cells:
            raise LibraryError(f"{self.source}: no cell '{name}'")
        return self.cells[name]

    def pin(self, cell, pin):
        found = self.cell(cell).pins
        if pin not in found:
            raise LibraryError(f"{self.source}: cell '{cell}' has no pin '{pin}'")
        return found[pin]

    def input_capacitance(self, cell, pin):
        found = self.pin(cell, pin)
        if found.direction != "input" or found.capacitance is None:
            raise LibraryError(f"{self.source}: {cell}/{pin} is not an input with a capacitance")
        return found.capacitance

    def edge_capacitance(self, cell, pin, edge):
        """The input's rise_capacitance or fall_capacitance, which OpenSTA takes for a rising or falling net."""
        if edge not in EDGES:
            raise LibraryError(f"unknown edge '{edge}' (rise or fall)")
        found = self.pin(cell, pin)
        value = getattr(found, f"{edge}_capacitance")
        if found.direction != "input" or value is None:
            raise LibraryError(f"{self.source}: {cell}/{pin} is not an input with a {edge}_capacitance or capacitance")
        return value

    def output(self, cell, input_pin):
        """The output pin of a cell with an arc from input_pin, and the arc's tables."""
        for pin in self.cell(cell).pins.values():
            for related, timing_type, tables in pin.timings:
                if pin.direction == "output" and related == input_pin and "rise_transition" in tables:
                    return pin, timing_type, tables
        raise LibraryError(f"{self.source}: cell '{cell}' has no arc from pin '{input_pin}' to an output")

    def max_transition(self, cell, pin):
        found = self.pin(cell, pin).max_transition or self.default_max_transition
        if found is None:
            raise LibraryError(f"{self.source}: {cell}/{pin} has no max_transition and the library no default_max_transition")
        return found


def unit(table, value, name, source):
    if value not in table:
        raise LibraryError(f"{source}: {name} '{value}' is not one of {', '.join(table)}")
    return table[value]


def number(text, where, name="value"):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibraryError(f"{where}: {name} '{text}' is not a number") from None


def numbers(values, where):
    return [number(item, where) for value in values for item in str(value).split(",") if item.strip()]


def optional(attributes, name, scale, where):
    return number(attributes[name], where, name) * scale if name in attributes else None


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibraryError(f"{path}: cannot read: {error.strerror}") from None
    return Library(parse(text, path), path)
