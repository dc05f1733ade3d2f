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
def timing(cell, arc, corner_name, slew, load, build="build", scale=1.0):
    """CLK to output for both output edges: a preamble stores 0, the first measured edge captures 1 and the second 0."""
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    flop = cell.flop
    number = spice.format_number
    quick = ramp(measure.QUICK_SLEW)
    span, wait = ramp(slew), settle(load)
    levels = {flop.clock: 0, flop.data: 0} | arcs_module.outputs_of(cell, 0)
    start, waves = measure.preamble(cell, levels, vdd)
    clock, data = waves[flop.clock], waves[flop.data]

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
        out_first=("rise" if out_first else "fall"), out_second=("rise" if out_second else "fall"),
        first_from=number(first_from), first_to=number(first_to), second_from=number(second_from), second_to=number(second_to),
    )


def timing_figures(cell, arc, corner_name, slew, load, values, leakage):
    """Delays and slews (s) and internal energy (J) of each output edge from the rising clock edge.

    Each window runs from the clock edge's start to the clock's fall, and the leakage of the state it ends in
    is taken out."""
    vdd = kit.corner(corner_name).vdd
    flop = cell.flop
    window = ramp(slew) + settle(load)
    figures = {}
    for order, value in (("first", 1), ("second", 0)):
        outputs = arcs_module.outputs_of(cell, value)
        edge = "rise" if outputs[arc.pin] else "fall"
        figures[f"cell_{edge}"] = values[f"delay_{order}"]
        figures[f"{edge}_transition"] = values[f"slew_{order}"]
        state = {flop.clock: 1, flop.data: value} | outputs
        drawn = -vdd * values[f"supply_{order}"] - measure.state_leakage(cell, state, leakage) * window
        figures[f"{edge}_power"] = drawn - load * vdd ** 2 if edge == "rise" else drawn
    return figures


# TRIALS
@dataclasses.dataclass(frozen=True)
class Trial:
    """One run of a constraint search: kind is setup, hold, high or low (the clock pulse), value is what the
    measured clock edge must capture, and offset is the setup or hold time or the pulse width."""
    kind: str
    value: int
    data_slew: float
    clock_slew: float
    offset: float


def far(kind, data_slew, clock_slew, load):
    """An offset at which the data edge or the pulse width cannot disturb the capture."""
    data, clock = ramp(data_slew), ramp(clock_slew)
    if kind == "setup":
        return clock / 2 + data / 2 + DATA_LEAD
    if kind == "hold":
        return clock / 2 + settle(load) + data / 2 + GAP
    if kind == "high":
        return clock + settle(load) + GAP
    return clock + DATA_LEAD


def widest(kind, clock_slew):
    if kind in ("setup", "hold"):
        return -WIDEST, WIDEST
    return search.STOP, 2 * ramp(clock_slew) + WIDEST


def trial(cell, item, corner_name, load, build="build", scale=1.0):
    """(deck, deck time of the measured clock edge's 50% point) for one trial."""
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    flop = cell.flop
    number = spice.format_number
    old = 1 - item.value
    data_span, clock_span = ramp(item.data_slew), ramp(item.clock_slew)
    levels = {flop.clock: 0, flop.data: old} | arcs_module.outputs_of(cell, old)
    start, waves = measure.preamble(cell, levels, vdd)
    clock, data = waves[flop.clock], waves[flop.data]
    ends = []
    if item.kind == "setup":
        # the data edge comes offset before the clock edge
        middle = start + GAP + max(clock_span / 2, item.offset + data_span / 2)
        data.edge(middle - item.offset, item.value, item.data_slew)
        clock.edge(middle, 1, item.clock_slew)
    elif item.kind == "hold":
        # the data takes the value well before the clock edge and leaves it offset after
        lead = max(clock_span / 2 + data_span / 2 + DATA_LEAD, data_span + GAP - item.offset)
        middle = start + GAP + data_span / 2 + lead
        data.edge(middle - lead, item.value, item.data_slew).edge(middle + item.offset, old, item.data_slew)
        clock.edge(middle, 1, item.clock_slew)
        ends.append(middle + item.offset + data_span / 2)
    elif item.kind == "high":
        # a high pulse of the given width captures
        data.edge(start + GAP + data_span / 2, item.value, item.data_slew)
        middle = start + GAP + data_span + DATA_LEAD + clock_span / 2
        clock.pulse(middle, item.offset, item.clock_slew)
        ends.append(middle + item.offset + clock_span / 2)
    elif item.kind == "low":
        # the clock is high while the data moves, then a low pulse of the given width ends in the capture
        rise = start + GAP + clock_span / 2
        clock.edge(rise, 1, item.clock_slew)
        change = rise + clock_span / 2 + DATA_LEAD + data_span / 2
        data.edge(change, item.value, item.data_slew)
        fall = change + data_span / 2 + DATA_LEAD + clock_span / 2
        clock.pulse(fall, item.offset, item.clock_slew)
        middle = fall + item.offset
    else:
        raise MeasureError(f"unknown trial kind {item.kind!r}")
    stop = max([middle + clock_span / 2 + settle(load)] + [end + settle(load) for end in ends])
    _, conditions = measure.initial(cell, levels, vdd)
    step = measure.flop_step(min(item.data_slew, item.clock_slew), scale)
    pin = cell.outputs[0][0]
    deck = spice.deck(
        "flop_trial", measure.includes(cell.name, corner_name, build), runs=Path(build) / "runs", optional=("crossing",),
        cell=cell.name, trial=item.kind, value=item.value, temp=number(corner.temp), vdd=number(vdd),
        v_mid=number(measure.MIDDLE * vdd), pin_node=node(pin), load=number(load),
        sources=measure.sources([(node(name), name, wave) for name, wave in waves.items()]), initial_conditions=conditions,
        ports=measure.port_list(cell.name), t_clock=number(middle), t_stop=number(stop), t_end=number(stop + 2e-12),
        t_step=number(step), t_max_step=number(step),
    )
    return deck, middle


def delay(values, clock_middle, level, vdd):
    """(reached, clock-to-output delay) of one trial: whether the output ends within RAIL_PCT of level's rail,
    and the time from the clock's 50% point to the output's last 50% crossing (NaN where it never crosses)."""
    final, crossing = values["final"], values["crossing"]
    if not math.isfinite(final):
        raise MeasureError(f"the output's final value is {final}")
    reached = abs(final - level * vdd) <= RAIL_PCT / 100 * vdd
    return reached, crossing - clock_middle


def reference_delay(reached, delay_found):
    """The clock-to-output delay of a reference run, which must capture with a positive delay."""
    if not reached:
        raise CriterionError("the reference run, far from the clock edge, does not capture")
    if not (math.isfinite(delay_found) and delay_found > 0):
        raise CriterionError(f"the reference run's clock-to-output delay {delay_found} is not a positive time")
    return delay_found


def passes(reached, delay_found, reference):
    """One pass/fail criterion for every sequential cell: the captured value is reached with a clock-to-output
    delay at most PUSHOUT_PCT over the reference's."""
    if not (math.isfinite(reference) and reference > 0):
        raise CriterionError(f"reference clock-to-output delay {reference} is not a positive time")
    if not reached:
        return False
    if not math.isfinite(delay_found) or delay_found <= 0:
        raise CriterionError(f"the output reaches the captured value with no crossing after the clock edge "
                             f"(delay {delay_found})")
    return delay_found <= (1 + PUSHOUT_PCT / 100) * reference


# CONSTRAINT TABLES
@dataclasses.dataclass
class ConstraintModel:
    constraint: object  # arcs.Constraint
    index_1: list  # constrained pin's slews
    index_2: list  # related pin's slews; empty for a pulse width
    tables: dict  # rise_constraint, fall_constraint: arrays in s
    runs: dict  # ngspice runs per table


# each Liberty group is one search kind and the value that the clock edge captures:
# setup of a rising data edge captures 1; hold of a rising data edge keeps 0 captured;
# a pulse width takes the worse of both values
GROUPS = {
    "setup_rising": {"rise_constraint": ("setup", (1,)), "fall_constraint": ("setup", (0,))},
    "hold_rising": {"rise_constraint": ("hold", (0,)), "fall_constraint": ("hold", (1,))},
    "min_pulse_width": {"rise_constraint": ("high", (0, 1)), "fall_constraint": ("low", (0, 1))},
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


def constraint_models(cell, settings, wanted=None):
    """Every constraint table of the cell by bisection at every point, all tables searched together.

    wanted maps a constraint kind to the Liberty groups to build (default: all of them). A setup or hold point is
    (data slew, clock slew); each is bracketed from the point before it on the data-slew axis, the first data
    slew from the point before it on the clock-slew axis, and the first point of a table from start()."""
    slews = list(CONSTRAINT_SLEWS)
    load = constraint_load(cell)
    vdd = kit.corner(settings.corner).vdd
    constraints = [found for found in arcs_module.constraints(cell) if wanted is None or found.kind in wanted]
    keys = []
    for constraint in constraints:
        for group in (wanted or {}).get(constraint.kind, GROUPS[constraint.kind]):
            kind, values = GROUPS[constraint.kind][group]
            data_axis = range(len(slews)) if kind in ("setup", "hold") else [None]
            keys += [(constraint.kind, group, value, (data, clock)) for value in values for data in data_axis
                     for clock in range(len(slews))]

    def kind_of(key):
        return GROUPS[key[0]][key[1]][0]

    def slews_of(key):
        data, clock = key[3]
        return (measure.QUICK_SLEW if data is None else slews[data]), slews[clock]

    def neighbour(key):
        head, (data, clock) = key[:3], key[3]
        if data:
            return head + ((data - 1, clock),)
        if clock:
            return head + ((data, clock - 1),)
        return None

    def describe(key):
        data_slew, clock_slew = slews_of(key)
        return (f"{cell.name} {key[0]} {key[1]} capturing {key[2]} at data slew {data_slew * 1e12:.4g} ps, "
                f"clock slew {clock_slew * 1e12:.4g} ps")

    def outcomes(trials):
        made = [trial(cell, Trial(kind_of(key), key[2], *slews_of(key), offset), settings.corner, load, settings.build)
                for key, offset in trials]
        results = jobs.run_all([deck for deck, _ in made], settings.jobs, label=f"{cell.name} constraints")
        return [delay(result.values, middle, arcs_module.outputs_of(cell, key[2])[cell.outputs[0][0]], vdd)
                for (key, _), (_, middle), result in zip(trials, made, results)]

    # references, with the data or the pulse far from the clock edge
    references = {}
    for key, (reached, found) in zip(keys, outcomes([(key, far(kind_of(key), *slews_of(key), load)) for key in keys])):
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
        tables, runs = {}, {}
        for group in (wanted or {}).get(constraint.kind, GROUPS[constraint.kind]):
            own = [key for key in keys if key[:2] == (constraint.kind, group)]
            runs[group] = len(own) + sum(found[key].trials for key in own)
            values = GROUPS[constraint.kind][group][1]
            if kind_of(own[0]) in ("setup", "hold"):
                tables[group] = np.array([[found[(constraint.kind, group, values[0], (data, clock))].value
                                           for clock in range(len(slews))] for data in range(len(slews))])
            else:
                tables[group] = np.array([worst([found[(constraint.kind, group, value, (None, clock))].value for value in values])
                                          for clock in range(len(slews))])
        second = slews if constraint.kind != "min_pulse_width" else []
        models.append(ConstraintModel(constraint, slews, second, tables, runs))
    return models

