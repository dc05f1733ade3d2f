import dataclasses
import itertools
import re

from .. import kit


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple  # (pin, function) pairs
    loads: tuple  # (smallest, largest) output load in F, the kit's index range

    @property
    def functions(self):
        return dict(self.outputs)


@dataclasses.dataclass(frozen=True)
class Arc:
    kind: str  # Liberty timing_type
    pin: str
    related: str
    sense: str  # Liberty timing_sense
    side: tuple  # (pin, level) of the other inputs while related switches
    conditional: bool = False  # one of several side states, written with its when

    @property
    def name(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side) if self.conditional else ""
        return f"{self.related}_{self.pin}{side}"

    def when(self, join=" & "):
        return condition(self.side, join)


def condition(levels, join=" & "):
    """A side state as a Boolean term, in Liberty's form by default."""
    return join.join(pin if level else f"!{pin}" for pin, level in dict(levels).items())


# CELL LIST
# load ranges are the first and last load index of the kit's own tables for the cell
CELLS = {
    cell.name: cell for cell in (
        Cell(f"INVx1{kit.SUFFIX}", ("A",), (("Y", "!A"),), (0.72e-15, 46.08e-15)),
        Cell(f"NAND2xp5{kit.SUFFIX}", ("A", "B"), (("Y", "!(A & B)"),), (0.36e-15, 23.04e-15)),
    )
}


def cell(name):
    if name not in CELLS:
        raise CellError(f"cell {name} has no entry in the cell list ({', '.join(CELLS)})")
    return CELLS[name]


# FUNCTIONS
def evaluate(function, levels):
    """A function of !, &, ^ and | (binding in that order, as in Verilog), parentheses, pins and 0 or 1."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!&|^()]|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            if peek() != ")":
                raise CellError(f"function {function!r} has an unclosed parenthesis")
            take()
            return value
        if token in ("0", "1"):
            return int(token)
        if token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise CellError(f"function {function!r} names unknown pin {token}")
            return int(bool(levels[token]))
        raise CellError(f"function {function!r} cannot be read at {token!r}")

    def chain(operator, lower, combine):
        def parse():
            value = lower()
            while peek() == operator:
                take()
                value = combine(value, lower())
            return value
        return parse

    both = chain("&", operand, lambda a, b: a & b)
    odd = chain("^", both, lambda a, b: a ^ b)
    either = chain("|", odd, lambda a, b: a | b)
    value = either()
    if position != len(tokens):
        raise CellError(f"function {function!r} cannot be read at {tokens[position]!r}")
    return value


def states(cell):
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, levels))


def combinational_arcs(cell):
    arcs = []
    for pin, function in cell.outputs:
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            sensitive = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(function, side | {related: level}) for level in (0, 1))
                if low != high:
                    sensitive.append((tuple(side.items()), high - low))
            if not sensitive:
                continue
            signs = {sign for _, sign in sensitive}
            sense = "non_unate" if len(signs) > 1 else "positive_unate" if signs == {1} else "negative_unate"
            # one arc per sensitising side state, with a when where there is more than one
            for side, _ in sensitive:
                arcs.append(Arc("combinational", pin, related, sense, side, len(sensitive) > 1))
    return arcs


def quiet_states(cell, pin):
    """Side states of the other inputs in which an edge on pin moves no output."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if all(evaluate(function, side | {pin: 0}) == evaluate(function, side | {pin: 1}) for _, function in cell.outputs):
            found.append(tuple(side.items()))
    return found


def arcs(cell):
    return combinational_arcs(cell)


def output_edge(cell, arc, input_edge):
    function = cell.functions[arc.pin]
    before = evaluate(function, dict(arc.side) | {arc.related: 1 - input_edge})
    after = evaluate(function, dict(arc.side) | {arc.related: input_edge})
    if before == after:
        raise CellError(f"{cell.name}: {arc.related} does not switch {arc.pin} with {dict(arc.side)}")
    return after
