import dataclasses
import itertools
import re

from .. import kit


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Storage:
    """One stored bit. A flop takes next_state on each rising clock edge; a latch follows it while the clock is
    high. The data pin is the one that clock-to-output runs and pulse widths move."""
    clock: str
    data: str
    next_state: str = None  # function of the inputs; the data pin where None
    state: str = "IQ"
    latch: bool = False

    @property
    def function(self):
        return self.next_state or self.data


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple  # (pin, function) pairs; a flop's output functions name its state
    loads: tuple  # (smallest, largest) output load in F, the kit's index range
    storage: Storage = None

    @property
    def functions(self):
        return dict(self.outputs)

    @property
    def signals(self):
        """The pins that a state of the cell names: its inputs, and a stored bit's outputs for what it stores."""
        return self.inputs + tuple(pin for pin, _ in self.outputs) if self.storage else self.inputs


@dataclasses.dataclass(frozen=True)
class Constraint:
    kind: str  # Liberty timing_type: setup_rising, hold_rising, setup_falling, hold_falling or min_pulse_width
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
        Cell(f"INVx2{kit.SUFFIX}", ("A",), (("Y", "!A"),), (1.44e-15, 92.16e-15)),
        Cell(f"BUFx2{kit.SUFFIX}", ("A",), (("Y", "A"),), (1.44e-15, 92.16e-15)),
        Cell(f"DFFHQNx1{kit.SUFFIX}", ("CLK", "D"), (("QN", "!IQ"),), (0.72e-15, 46.08e-15), Storage("CLK", "D")),
        Cell(f"SDFHx1{kit.SUFFIX}", ("CLK", "D", "SE", "SI"), (("QN", "!IQ"),), (0.72e-15, 46.08e-15),
             Storage("CLK", "D", "(SE & SI) | (!SE & D)")),
        Cell(f"DHLx1{kit.SUFFIX}", ("CLK", "D"), (("Q", "IQ"),), (0.72e-15, 46.08e-15), Storage("CLK", "D", latch=True)),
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
    """Every input state, and for a stored bit every stored value with it, named by the outputs' levels.
    A latch with its clock high stores what its inputs give, so its other states are left out."""
    for levels in itertools.product((0, 1), repeat=len(cell.signals)):
        state = dict(zip(cell.signals, levels))
        if valid(cell, state):
            yield state


# STORED BIT
def stored(cell, state):
    """The stored value that gives the outputs their levels in state."""
    found = [value for value in (0, 1)
             if all(evaluate(function, {cell.storage.state: value}) == state[pin] for pin, function in cell.outputs)]
    if len(found) != 1:
        raise CellError(f"{cell.name}: no single stored value gives {state}")
    return found[0]


def outputs_of(cell, value):
    """The outputs' levels while the cell stores value."""
    return {pin: evaluate(function, {cell.storage.state: value}) for pin, function in cell.outputs}


def next_value(cell, levels):
    """The value that the inputs' levels present to the stored bit."""
    return evaluate(cell.storage.function, {pin: levels[pin] for pin in cell.inputs if pin != cell.storage.clock})


def valid(cell, state):
    storage = cell.storage
    if not (storage and storage.latch and state[storage.clock]):
        return True
    return stored(cell, state) == next_value(cell, state)


def complete(cell, state):
    """An input state of a latch with its clock high, with the outputs that it gives."""
    if not cell.storage or all(pin in state for pin, _ in cell.outputs):
        return dict(state)
    if not (cell.storage.latch and state[cell.storage.clock]):
        raise CellError(f"{cell.name}: the outputs of {state} depend on what is stored")
    return dict(state) | outputs_of(cell, next_value(cell, state))


def sensitising(cell, pin):
    """Every set of levels of the other data inputs under which pin decides the next value. Under those of a
    select pin, a rising edge of it presents either level."""
    storage = cell.storage
    others = [name for name in cell.inputs if name not in (pin, storage.clock)]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = (next_value(cell, side | {pin: level}) for level in (0, 1))
        if low != high:
            found.append(tuple(side.items()))
    if not found:
        raise CellError(f"{cell.name}: {pin} has no path to the stored value")
    return found


def storing(cell, value):
    """Levels of the data inputs that present value to the stored bit through the data pin."""
    storage = cell.storage
    side = dict(sensitising(cell, storage.data)[0])
    levels = {pin: side.get(pin, value) for pin in cell.inputs if pin != storage.clock}
    if next_value(cell, levels) != value:
        raise CellError(f"{cell.name}: {storage.data} does not present {value} with {side}")
    return levels


def sequential_arcs(cell):
    storage = cell.storage
    found = []
    for pin, function in cell.outputs:
        low, high = (evaluate(function, {storage.state: value}) for value in (0, 1))
        if low == high:
            raise CellError(f"{cell.name}: output {pin} does not follow the stored value")
        # the output's edge depends on what is stored, so the clock arc is non_unate
        found.append(Arc("rising_edge", pin, storage.clock, "non_unate", ()))
        if storage.latch:
            # transparent with the clock high
            sense = "positive_unate" if high > low else "negative_unate"
            found.append(Arc("combinational", pin, storage.data, sense, ((storage.clock, 1),)))
    return found


def constraints(cell):
    """A flop's setup and hold on every data input against the rising clock edge, and its clock's pulse widths.
    A latch's setup and hold are taken against the closing (falling) edge."""
    if not cell.storage:
        return []
    storage = cell.storage
    if storage.latch:
        return [Constraint("setup_falling", storage.data, storage.clock), Constraint("hold_falling", storage.data, storage.clock)]
    found = []
    for pin in cell.inputs:
        if pin != storage.clock:
            found += [Constraint("setup_rising", pin, storage.clock), Constraint("hold_rising", pin, storage.clock)]
    return found + [Constraint("min_pulse_width", storage.clock, storage.clock)]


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
    if cell.storage:
        return storage_quiet_states(cell, pin)
    others = [name for name in cell.inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if all(evaluate(function, side | {pin: 0}) == evaluate(function, side | {pin: 1}) for _, function in cell.outputs):
            found.append(tuple(side.items()))
    return found


def storage_quiet_states(cell, pin):
    # a clock edge moves no output where the inputs present the stored value; any other edge moves none where
    # the cell stores in both of its states (a latch that is not transparent)
    others = [name for name in cell.signals if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if pin == cell.storage.clock and next_value(cell, side) != stored(cell, side):
            continue
        if all(valid(cell, side | {pin: level}) for level in (0, 1)):
            found.append(tuple(side.items()))
    return found


def arcs(cell):
    return sequential_arcs(cell) if cell.storage else combinational_arcs(cell)


def output_edge(cell, arc, input_edge):
    """The output's level after the related pin's edge; a latch's output is taken while it is transparent."""
    function = cell.functions[arc.pin]

    def level(related):
        levels = dict(arc.side) | {arc.related: related}
        if cell.storage:
            levels = {cell.storage.state: next_value(cell, levels)}
        return evaluate(function, levels)

    before, after = level(1 - input_edge), level(input_edge)
    if before == after:
        raise CellError(f"{cell.name}: {arc.related} does not switch {arc.pin} with {dict(arc.side)}")
    return after
