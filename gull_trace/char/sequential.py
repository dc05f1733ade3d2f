import dataclasses
import math
from pathlib import Path

import numpy as np

from .. import jobs, kit, spice
from . import arcs as arcs_module
from . import measure, search
from .measure import MeasureError, Wave, node, ramp, settle

# CONSTRAINT GRID
# setup, hold and pulse width stay on a fixed grid of slews, the same on both axes
CONSTRAINT_SLEWS = (5e-12, 20e-12, 80e-12, 160e-12, 320e-12)

# PASS CRITERION
# a trial passes when the output ends within RAIL_PCT of the captured value's rail, and its last 50% crossing
# comes at most PUSHOUT_PCT later after the clock's 50% point than with the data far from the clock edge
PUSHOUT_PCT = 10.0
RAIL_PCT = 10.0

# TRIAL TIMING
DATA_LEAD = 150e-12  # data edge's end to the clock edge's start where the data is meant to be settled
GAP = 20e-12
HALF = 10e-12  # half the first bracket around the neighbouring point's value
WIDEST = 400e-12  # setup and hold searched within this of the clock edge


class CriterionError(MeasureError):
    pass


# CLOCK TO OUTPUT DECK
def capture_wait(load):
    """Time between the preamble and the first measured capture, so that the output stored by the preamble has
    settled into the deck's load first."""
    return settle(load)


def timing(cell, arc, corner_name, slew, load, build="build", scale=1.0, later=0.0):
    """CLK to output for both output edges: a preamble stores 0, the first measured edge captures 1 and the second 0.
    A latch's data-to-output arc is taken with the clock held open after the preamble, the data pin rising and
    then falling. later moves the first measured edge, and everything after it, by that much."""
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    storage = cell.storage
    number = spice.format_number
    quick = ramp(measure.QUICK_SLEW)
    span, wait = ramp(slew), settle(load)
    levels = {storage.clock: 0} | arcs_module.storing(cell, 0) | arcs_module.outputs_of(cell, 0)
    start, waves = measure.preamble(cell, levels, vdd)
    start += capture_wait(load) + later
    clock, data = waves[storage.clock], waves[storage.data]

    if arc.kind == "combinational":
        # transparent
        clock.edge(start + measure.START + quick / 2, 1, measure.QUICK_SLEW)
        first = start + measure.START + quick + DATA_LEAD
        first_fall = first + span + wait
        data.edge(first + span / 2, 1, slew).edge(first_fall + span / 2, 0, slew)
        second, second_fall = first_fall, first_fall + span + wait
    else:
        data.edge(start + measure.START + quick / 2, 1, measure.QUICK_SLEW)
        first = start + measure.START + quick + DATA_LEAD
        first_fall = first + span + wait
        clock.edge(first + span / 2, 1, slew).edge(first_fall + span / 2, 0, slew)
        data.edge(first_fall + span + GAP + quick / 2, 0, measure.QUICK_SLEW)
        second = first_fall + span + GAP + quick + DATA_LEAD
        second_fall = second + span + wait
        clock.edge(second + span / 2, 1, slew)

    def bounds(level):
        low, high = measure.SLEW_LOWER * vdd, measure.SLEW_UPPER * vdd
        return (low, high) if level else (high, low)

    out_first, out_second = (arcs_module.outputs_of(cell, value)[arc.pin] for value in (1, 0))
    (first_from, first_to), (second_from, second_to) = bounds(out_first), bounds(out_second)
    _, conditions = measure.initial(cell, levels, vdd)
    step = measure.flop_step(slew, scale)
    return spice.deck(
        "flop_arc", measure.includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, related=arc.related, pin=arc.pin, related_node=node(arc.related), pin_node=node(arc.pin),
        temp=number(corner.temp), vdd=number(vdd), v_mid=number(measure.MIDDLE * vdd),
        sources=measure.sources([(node(pin), pin, wave) for pin, wave in waves.items()]), initial_conditions=conditions,
        ports=measure.port_list(cell.name), load=number(load),
        t_first=number(first), t_first_fall=number(first_fall), t_second=number(second),
        t_second_fall=number(second_fall), t_stop=number(second_fall), t_step=number(step), t_max_step=number(step),
        in_first="rise", in_second=("fall" if arc.kind == "combinational" else "rise"),
        out_first=("rise" if out_first else "fall"), out_second=("rise" if out_second else "fall"),
        first_from=number(first_from), first_to=number(first_to), second_from=number(second_from), second_to=number(second_to),
    )


def timing_figures(cell, arc, corner_name, slew, load, values, leakage):
    """Delays and slews (s) and internal energy (J) of each output edge from the rising clock edge.

    Each window runs from the clock edge's start to the clock's fall, and the leakage of the state it ends in
    is taken out. A latch's data-to-output arc has the windows of a combinational arc."""
    if arc.kind == "combinational":
        return measure.timing_figures(cell, arc, corner_name, slew, load, values, leakage)
    vdd = kit.corner(corner_name).vdd
    storage = cell.storage
    window = ramp(slew) + settle(load)
    figures = {}
    for order, value in (("first", 1), ("second", 0)):
        outputs = arcs_module.outputs_of(cell, value)
        edge = "rise" if outputs[arc.pin] else "fall"
        figures[f"cell_{edge}"] = values[f"delay_{order}"]
        figures[f"{edge}_transition"] = values[f"slew_{order}"]
        state = {storage.clock: 1} | arcs_module.storing(cell, value) | outputs
        drawn = -vdd * values[f"supply_{order}"] - measure.state_leakage(cell, state, leakage) * window
        figures[f"{edge}_power"] = drawn - load * vdd ** 2 if edge == "rise" else drawn
    return figures


# TRIALS
@dataclasses.dataclass(frozen=True)
class Trial:
    """One run of a constraint search. kind is setup, hold, high or low (the clock pulse); pin moves, and edge is
    the level that its constrained edge goes to (for a pulse, the level it carries into the capture); side holds
    the other data inputs; offset is the setup or hold time or the pulse width."""
    kind: str
    pin: str
    edge: int
    side: tuple
    data_slew: float
    clock_slew: float
    offset: float

    def levels(self, level):
        return dict(self.side) | {self.pin: level}

    @property
    def start(self):
        """The pin's level before the trial's first edge."""
        return self.edge if self.kind == "hold" else 1 - self.edge


def captured(cell, item):
    """The value that the trial's clock edge must store."""
    return arcs_module.next_value(cell, item.levels(1 - item.start))


def far(kind, data_slew, clock_slew, load, latch=False):
    """An offset at which the data edge or the pulse width cannot disturb the capture."""
    data, clock = ramp(data_slew), ramp(clock_slew)
    if kind == "setup":
        # a latch's output must also have followed its data before the clock starts to close it
        return clock / 2 + data / 2 + DATA_LEAD + (settle(load) if latch else 0)
    if kind == "hold":
        return clock / 2 + settle(load) + data / 2 + GAP
    if kind == "high":
        return clock + settle(load) + GAP
    return clock + DATA_LEAD


def widest(kind, clock_slew):
    if kind in ("setup", "hold"):
        return -WIDEST, WIDEST
    return search.STOP, 2 * ramp(clock_slew) + WIDEST


def begin(cell, item, corner_name):
    """(levels at the start, waves after the preamble, the preamble's end) of a trial."""
    vdd = kit.corner(corner_name).vdd
    old = 1 - captured(cell, item)
    levels = {cell.storage.clock: 0} | item.levels(item.start) | arcs_module.outputs_of(cell, old)
    if arcs_module.next_value(cell, levels) != old:
        raise MeasureError(f"{cell.name}: {item.pin} with {dict(item.side)} does not decide the stored value")
    start, waves = measure.preamble(cell, levels, vdd)
    return levels, waves, start


def trial_deck(template, cell, item, corner_name, load, build, scale, levels, waves, optional, **values):
    """A trial deck with what every trial sets: sources, initial conditions, output load and time step."""
    corner = kit.corner(corner_name)
    number = spice.format_number
    _, conditions = measure.initial(cell, levels, corner.vdd)
    step = measure.flop_step(min(item.data_slew, item.clock_slew), scale)
    return spice.deck(
        template, measure.includes(cell.name, corner_name, build), runs=Path(build) / "runs", optional=optional,
        cell=cell.name, trial=item.kind, value=captured(cell, item), temp=number(corner.temp), vdd=number(corner.vdd),
        v_mid=number(measure.MIDDLE * corner.vdd), pin_node=node(cell.outputs[0][0]), load=number(load),
        sources=measure.sources([(node(name), name, wave) for name, wave in waves.items()]),
        initial_conditions=conditions, ports=measure.port_list(cell.name), t_step=number(step), t_max_step=number(step),
        **{name: number(value) for name, value in values.items()})


def trial(cell, item, corner_name, load, build="build", scale=1.0):
    """(deck, deck time of the measured clock edge's 50% point) for one trial."""
    if cell.storage.latch:
        return latch_trial(cell, item, corner_name, load, build, scale)
    data_span, clock_span = ramp(item.data_slew), ramp(item.clock_slew)
    levels, waves, start = begin(cell, item, corner_name)
    clock, data = waves[cell.storage.clock], waves[item.pin]
    ends = []
    if item.kind == "setup":
        # the data edge comes offset before the clock edge
        middle = start + GAP + max(clock_span / 2, item.offset + data_span / 2)
        data.edge(middle - item.offset, item.edge, item.data_slew)
        clock.edge(middle, 1, item.clock_slew)
    elif item.kind == "hold":
        # the data takes the value well before the clock edge and leaves it offset after
        lead = max(clock_span / 2 + data_span / 2 + DATA_LEAD, data_span + GAP - item.offset)
        middle = start + GAP + data_span / 2 + lead
        data.edge(middle - lead, 1 - item.edge, item.data_slew).edge(middle + item.offset, item.edge, item.data_slew)
        clock.edge(middle, 1, item.clock_slew)
        ends.append(middle + item.offset + data_span / 2)
    elif item.kind == "high":
        # a high pulse of the given width captures
        data.edge(start + GAP + data_span / 2, item.edge, item.data_slew)
        middle = start + GAP + data_span + DATA_LEAD + clock_span / 2
        clock.pulse(middle, item.offset, item.clock_slew)
        ends.append(middle + item.offset + clock_span / 2)
    elif item.kind == "low":
        # the clock is high while the data moves, then a low pulse of the given width ends in the capture
        rise = start + GAP + clock_span / 2
        clock.edge(rise, 1, item.clock_slew)
        change = rise + clock_span / 2 + DATA_LEAD + data_span / 2
        data.edge(change, item.edge, item.data_slew)
        fall = change + data_span / 2 + DATA_LEAD + clock_span / 2
        clock.pulse(fall, item.offset, item.clock_slew)
        middle = fall + item.offset
    else:
        raise MeasureError(f"unknown trial kind {item.kind!r}")
    stop = max([middle + clock_span / 2 + settle(load)] + [end + settle(load) for end in ends])
    deck = trial_deck("flop_trial", cell, item, corner_name, load, build, scale, levels, waves, ("crossing",),
                      t_clock=middle, t_stop=stop, t_end=stop + 2e-12)
    return deck, middle


def latch_trial(cell, item, corner_name, load, build="build", scale=1.0):
    """(deck, deck time of the data edge's 50% point) for one trial of a high-transparent latch, whose setup and
    hold are taken against the clock's fall. The clock opens first, the data edge that sets the captured value
    comes while it is open, and the clock closes offset after it (setup); or the data leaves the captured value
    offset after the clock closes (hold)."""
    data_span, clock_span = ramp(item.data_slew), ramp(item.clock_slew)
    levels, waves, start = begin(cell, item, corner_name)
    clock, data = waves[cell.storage.clock], waves[item.pin]
    opening = start + GAP + clock_span / 2
    clock.edge(opening, 1, item.clock_slew)
    open_end = opening + clock_span / 2 + DATA_LEAD
    if item.kind == "setup":
        closing = open_end + max(clock_span / 2, item.offset + data_span / 2)
        capture = closing - item.offset
        data.edge(capture, item.edge, item.data_slew)
        clock.edge(closing, 0, item.clock_slew)
        watch = closing
        stop = max(closing + clock_span / 2, capture + data_span / 2) + settle(load)
    elif item.kind == "hold":
        capture = open_end + data_span / 2
        lead = max(clock_span / 2 + data_span / 2 + settle(load) + DATA_LEAD, data_span + GAP - item.offset)
        closing = capture + lead
        leaving = closing + item.offset
        data.edge(capture, 1 - item.edge, item.data_slew).edge(leaving, item.edge, item.data_slew)
        clock.edge(closing, 0, item.clock_slew)
        watch = min(closing - clock_span / 2, leaving - data_span / 2)
        stop = max(closing + clock_span / 2, leaving + data_span / 2) + settle(load)
    else:
        raise MeasureError(f"a latch has no {item.kind} trial")
    deck = trial_deck("latch_trial", cell, item, corner_name, load, build, scale, levels, waves, ("first", "last"),
                      t_capture=capture - data_span / 2, t_watch=watch, t_stop=stop, t_end=stop + 2e-12)
    return deck, capture


def delay(values, clock_middle, level, vdd):
    """(reached, clock-to-output delay) of one trial: whether the output ends within RAIL_PCT of level's rail,
    and the time from the clock's 50% point to the output's last 50% crossing (NaN where it never crosses)."""
    final, crossing = values["final"], values["crossing"]
    if not math.isfinite(final):
        raise MeasureError(f"the output's final value is {final}")
    reached = abs(final - level * vdd) <= RAIL_PCT / 100 * vdd
    return reached, crossing - clock_middle


def latch_delay(kind, values, data_middle, level, vdd):
    """(reached, data-to-output delay) of one latch trial. reached needs the output to end within RAIL_PCT of
    level's rail and, in a hold trial, to stay there from the clock's closing (or the data's leaving, if that
    comes first) on. The delay runs from the data edge's 50% point to the output's last 50% crossing in a setup
    trial and to its first crossing after that edge in a hold trial (NaN where it never crosses)."""
    final, lowest, highest = values["final"], values["lowest"], values["highest"]
    if not all(math.isfinite(value) for value in (final, lowest, highest)):
        raise MeasureError(f"the output's final, lowest and highest values are {final}, {lowest}, {highest}")
    rail = level * vdd
    reached = abs(final - rail) <= RAIL_PCT / 100 * vdd
    if kind == "hold":
        reached = reached and max(abs(lowest - rail), abs(highest - rail)) <= RAIL_PCT / 100 * vdd
    crossing = values["last"] if kind == "setup" else values["first"]
    return reached, crossing - data_middle


def reference_delay(reached, delay_found):
    """The clock-to-output delay of a reference run, which must capture with a positive delay."""
    if not reached:
        raise CriterionError("the reference run, far from the clock edge, does not capture")
    if not (math.isfinite(delay_found) and delay_found > 0):
        raise CriterionError(f"the reference run's clock-to-output delay {delay_found} is not a positive time")
    return delay_found


def passes(reached, delay_found, reference):
    """One pass/fail criterion for every sequential cell: the captured value is reached with a delay at most
    PUSHOUT_PCT over the reference's (clock to output for a flop, data to output for a latch)."""
    if not (math.isfinite(reference) and reference > 0):
        raise CriterionError(f"reference delay {reference} is not a positive time")
    if not reached:
        return False
    if not math.isfinite(delay_found) or delay_found <= 0:
        raise CriterionError(f"the output reaches the captured value with no crossing after the edge "
                             f"(delay {delay_found})")
    return delay_found <= (1 + PUSHOUT_PCT / 100) * reference


def outcome(cell, item, values, middle, vdd):
    """(reached, delay) of one trial's run."""
    level = arcs_module.outputs_of(cell, captured(cell, item))[cell.outputs[0][0]]
    if cell.storage.latch:
        return latch_delay(item.kind, values, middle, level, vdd)
    return delay(values, middle, level, vdd)


# CONSTRAINT TABLES
@dataclasses.dataclass
class ConstraintModel:
    constraint: object  # arcs.Constraint
    index_1: list  # constrained pin's slews
    index_2: list  # related pin's slews; empty for a pulse width
    tables: dict  # rise_constraint, fall_constraint: arrays in s
    runs: dict  # ngspice runs per table
    found: dict = dataclasses.field(default_factory=dict)  # group: {(stored value, side, data, clock): s}, before the worst


# each Liberty group is one search kind and the level that the constrained pin's edge goes to: setup of a rising
# data edge has the pin rise before the clock edge; hold of a rising edge has it rise after. A pulse width
# carries either level of the data pin into the capture and takes the worse.
GROUPS = {
    "setup_rising": {"rise_constraint": ("setup", 1), "fall_constraint": ("setup", 0)},
    "hold_rising": {"rise_constraint": ("hold", 1), "fall_constraint": ("hold", 0)},
    "setup_falling": {"rise_constraint": ("setup", 1), "fall_constraint": ("setup", 0)},
    "hold_falling": {"rise_constraint": ("hold", 1), "fall_constraint": ("hold", 0)},
    "min_pulse_width": {"rise_constraint": ("high", None), "fall_constraint": ("low", None)},
}


def constraint_load(cell):
    return cell.loads[0]


def worst(found):
    """The largest of the values found for one entry: the constraint that every captured value meets."""
    if not found:
        raise ValueError("no values to choose from")
    if not all(math.isfinite(value) for value in found):
        raise ValueError(f"values {found} are not all finite")
    return max(found)


def variants(cell, constraint, group):
    """(pin, edge, side) of every search behind one table, whose entry is the largest of them: one for each set of
    side levels under which the pin decides the stored value (a select pin's store either level), and for a
    pulse one for each level that the data pin carries."""
    kind, edge = GROUPS[constraint.kind][group]
    if edge is None:
        data = cell.storage.data
        side = arcs_module.sensitising(cell, data)[0]
        return [(data, level, side) for level in (0, 1)]
    return [(constraint.pin, edge, side) for side in arcs_module.sensitising(cell, constraint.pin)]


def constraint_models(cell, settings, wanted=None, slews=CONSTRAINT_SLEWS):
    """Every constraint table of the cell by bisection at every point, all tables searched together.

    wanted maps a constraint name (kind_pin) to the Liberty groups to build (default: all of them). A setup or
    hold point is (data slew, clock slew); each is bracketed from the point before it on the data-slew axis, the
    first data slew from the point before it on the clock-slew axis, and the first point of a table from start()."""
    slews = list(slews)
    load = constraint_load(cell)
    vdd = kit.corner(settings.corner).vdd
    latch = cell.storage.latch
    constraints = [found for found in arcs_module.constraints(cell) if wanted is None or found.name in wanted]

    def groups(constraint):
        return (wanted or {}).get(constraint.name, GROUPS[constraint.kind])

    # a key is (constraint name, group, (pin, edge, side), (data slew index, clock slew index))
    keys = []
    for constraint in constraints:
        for group in groups(constraint):
            kind = GROUPS[constraint.kind][group][0]
            data_axis = range(len(slews)) if kind in ("setup", "hold") else [None]
            keys += [(constraint.name, group, variant, (data, clock)) for variant in variants(cell, constraint, group)
                     for data in data_axis for clock in range(len(slews))]
    kinds = {(found.name, group): GROUPS[found.kind][group][0] for found in constraints for group in groups(found)}

    def kind_of(key):
        return kinds[key[:2]]

    def slews_of(key):
        data, clock = key[3]
        return (measure.QUICK_SLEW if data is None else slews[data]), slews[clock]

    def item(key, offset):
        pin, edge, side = key[2]
        return Trial(kind_of(key), pin, edge, side, *slews_of(key), offset)

    def neighbour(key):
        head, (data, clock) = key[:3], key[3]
        if data:
            return head + ((data - 1, clock),)
        if clock:
            return head + ((data, clock - 1),)
        return None

    def describe(key):
        data_slew, clock_slew = slews_of(key)
        pin, edge, side = key[2]
        held = f" with {arcs_module.condition(side)}" if side else ""
        return (f"{cell.name} {key[0]} {key[1]} storing {captured(cell, item(key, 0.0))}{held} at data slew "
                f"{data_slew * 1e12:.4g} ps, clock slew {clock_slew * 1e12:.4g} ps")

    def outcomes(trials):
        made = [trial(cell, item(key, offset), settings.corner, load, settings.build) for key, offset in trials]
        results = jobs.run_all([deck for deck, _ in made], settings.jobs, label=f"{cell.name} constraints")
        return [outcome(cell, item(key, offset), result.values, middle, vdd)
                for (key, offset), (_, middle), result in zip(trials, made, results)]

    # references, with the data or the pulse far from the clock edge
    references = {}
    far_trials = [(key, far(kind_of(key), *slews_of(key), load, latch)) for key in keys]
    for key, (reached, found) in zip(keys, outcomes(far_trials)):
        try:
            references[key] = reference_delay(reached, found)
        except CriterionError as error:
            raise CriterionError(f"{describe(key)}: {error}") from None

    def evaluate(trials):
        return [passes(reached, found, references[key]) for (key, _), (reached, found) in zip(trials, outcomes(trials))]

    def start(key):
        return 0.0 if kind_of(key) in ("setup", "hold") else ramp(slews_of(key)[1])

    try:
        found = search.table(keys, neighbour, start, HALF, lambda key: widest(kind_of(key), slews_of(key)[1]), evaluate)
    except search.SearchError as error:
        raise search.SearchError(f"{describe(error.key)}: {error.reason}" if error.key else str(error)) from None

    models = []
    for constraint in constraints:
        tables, runs, each = {}, {}, {}
        for group in groups(constraint):
            own = [key for key in keys if key[:2] == (constraint.name, group)]
            runs[group] = len(own) + sum(found[key].trials for key in own)
            each[group] = {(captured(cell, item(key, 0.0)), key[2][2]) + key[3]: found[key].value for key in own}
            points = sorted({key[3] for key in own}, key=lambda point: (point[0] or 0, point[1]))
            values = {point: worst([found[key].value for key in own if key[3] == point]) for point in points}
            if kind_of(own[0]) in ("setup", "hold"):
                tables[group] = np.array([[values[data, clock] for clock in range(len(slews))] for data in range(len(slews))])
            else:
                tables[group] = np.array([values[None, clock] for clock in range(len(slews))])
        second = slews if constraint.kind != "min_pulse_width" else []
        models.append(ConstraintModel(constraint, slews, second, tables, runs, each))
    return models
