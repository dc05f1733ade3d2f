import dataclasses
import itertools
import re

from .. import kit


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Flop:
    """An edge-triggered store: state takes the data pin's level on each rising edge of clock."""
    clock: str
    data: str
    state: str = "IQ"


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple  # (pin, function) pairs; a flop's output functions name its state
    loads: tuple  # (smallest, largest) output load in F, the kit's index range
    flop: Flop = None

    @property
    def functions(self):
        return dict(self.outputs)

    @property
    def signals(self):
        """The pins that a state of the cell names: its inputs, and a flop's outputs for what it stores."""
        return self.inputs + tuple(pin for pin, _ in self.outputs) if self.flop else self.inputs


@dataclasses.dataclass(frozen=True)
class Constraint:
    kind: str  # Liberty timing_type: setup_rising, hold_rising or min_pulse_width
    pin: str  # the constrained pin
    related: str

    @property
    def name(self):
        return f"{self.kind}_{self.pin}"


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
        Cell(f"DFFHQNx1{kit.SUFFIX}", ("CLK", "D"), (("QN", "!IQ"),), (0.72e-15, 46.08e-15), Flop("CLK", "D")),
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
    """Every input state, and for a flop every stored value with it, named by the outputs' levels."""
    for levels in itertools.product((0, 1), repeat=len(cell.signals)):
        yield dict(zip(cell.signals, levels))


# FLOPS
def stored(cell, state):
    """The flop's state value that gives the outputs their levels in state."""
    found = [value for value in (0, 1)
             if all(evaluate(function, {cell.flop.state: value}) == state[pin] for pin, function in cell.outputs)]
    if len(found) != 1:
        raise CellError(f"{cell.name}: no single stored value gives {state}")
    return found[0]


def outputs_of(cell, value):
    """The outputs' levels while the flop stores value."""
    return {pin: evaluate(function, {cell.flop.state: value}) for pin, function in cell.outputs}


def sequential_arcs(cell):
    flop = cell.flop
    found = []
    for pin, function in cell.outputs:
        low, high = (evaluate(function, {flop.state: value}) for value in (0, 1))
        if low == high:
            raise CellError(f"{cell.name}: output {pin} does not follow the stored value")
        # the output's edge depends on what is stored, so the clock arc is non_unate
        found.append(Arc("rising_edge", pin, flop.clock, "non_unate", ()))
    return found


def constraints(cell):
    """Setup and hold of the data pin and the clock's pulse widths, all against the rising clock edge."""
    if not cell.flop:
        return []
    flop = cell.flop
    return [Constraint("setup_rising", flop.data, flop.clock), Constraint("hold_rising", flop.data, flop.clock),
            Constraint("min_pulse_width", flop.clock, flop.clock)]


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
    if cell.flop:
        return flop_quiet_states(cell, pin)
    others = [name for name in cell.inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if all(evaluate(function, side | {pin: 0}) == evaluate(function, side | {pin: 1}) for _, function in cell.outputs):
            found.append(tuple(side.items()))
    return found


def flop_quiet_states(cell, pin):
    # a data edge moves no output; a clock edge moves none where the data pin holds the stored value
    others = [name for name in cell.signals if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if pin == cell.flop.clock and side[cell.flop.data] != stored(cell, side):
            continue
        found.append(tuple(side.items()))
    return found


def arcs(cell):
    return sequential_arcs(cell) if cell.flop else combinational_arcs(cell)


def output_edge(cell, arc, input_edge):
    function = cell.functions[arc.pin]
    before = evaluate(function, dict(arc.side) | {arc.related: 1 - input_edge})
    after = evaluate(function, dict(arc.side) | {arc.related: input_edge})
    if before == after:
        raise CellError(f"{cell.name}: {arc.related} does not switch {arc.pin} with {dict(arc.side)}")
    return after
