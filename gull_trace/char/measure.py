import math
from pathlib import Path

from .. import kit, spice
from . import arcs as arcs_module


class MeasureError(Exception):
    pass

# THRESHOLDS
SLEW_LOWER, SLEW_UPPER, MIDDLE = 0.1, 0.9, 0.5
QUICK_SLEW = 10e-12  # input edge for pin capacitance
START = 20e-12

# STEP CHECK BOUNDS
STEP_PCT = 0.5
STEP_SECONDS = 0.1e-12
STEP_CHARGE_PCT = 1.0
STEP_LEAKAGE_PCT = 0.5


def ramp(slew):
    """A straight ramp whose 10 to 90% time is the slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def settle(load):
    return 80e-12 + 40e-12 * load / 1e-15


def max_step(slew, scale=1.0):
    return min(max(ramp(slew) / 25, 0.05e-12), 1e-12) * scale


def node(pin):
    return pin.lower()


def includes(cell_name, corner_name, build):
    return {"models": kit.model_card(corner_name), "cell_netlist": kit.extract_cell(cell_name, build)}


def port_list(cell_name):
    return " ".join(node(port) for port in kit.ports(cell_name))


def side_sources(side, vdd):
    """A DC source for each side input at its level, or a comment where the cell has none."""
    number = spice.format_number
    return "\n".join(f"v{node(pin)} {node(pin)} 0 {number(vdd if level else 0)}" for pin, level in side) or "* none"


def two_edges(slew, load):
    """Deck times of a rising then a falling input edge, each followed by time to settle into the load."""
    number = spice.format_number
    edge_time, wait = ramp(slew), settle(load)
    first, second = START, START + edge_time + wait
    stop = second + edge_time + wait
    return {"t_first": number(first), "t_first_end": number(first + edge_time), "t_second": number(second),
            "t_second_end": number(second + edge_time), "t_stop": number(stop), "t_end": number(stop + 2e-12)}


# TIMING DECK
def timing(cell, arc, corner_name, slew, load, build="build", scale=1.0):
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    out_first = arcs_module.output_edge(cell, arc, 1)
    out_second = arcs_module.output_edge(cell, arc, 0)

    def bounds(edge):
        low, high = SLEW_LOWER * vdd, SLEW_UPPER * vdd
        return (low, high) if edge else (high, low)

    (first_from, first_to), (second_from, second_to) = bounds(out_first), bounds(out_second)
    number = spice.format_number
    step = max_step(slew, scale)
    return spice.deck(
        "arc", includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, related=arc.related, pin=arc.pin, related_node=node(arc.related), pin_node=node(arc.pin),
        temp=number(corner.temp), vdd=number(vdd), side_sources=side_sources(arc.side, vdd),
        v_start=0, v_end=number(vdd), v_mid=number(MIDDLE * vdd), **two_edges(slew, load),
        t_step=number(step), t_max_step=number(step),
        ports=port_list(cell.name), load=number(load),
        in_first="rise", in_second="fall", out_first=("rise" if out_first else "fall"), out_second=("rise" if out_second else "fall"),
        first_from=number(first_from), first_to=number(first_to), second_from=number(second_from), second_to=number(second_to),
    )


def state_key(state):
    return tuple(sorted(state.items()))


def settled_leakage(cell, side, pin, level, leakage):
    """The leakage power (W) of the state after an edge, from the leakage deck's figures."""
    state = dict(side) | {pin: level}
    table = {state_key(found): watts for found, watts in leakage}
    if state_key(state) not in table:
        raise KeyError(f"{cell.name}: no leakage figure for {state}")
    return table[state_key(state)]


def timing_figures(cell, arc, corner_name, slew, load, values, leakage):
    """Liberty's figures for one point: delays and slews (s) and internal energy per output edge (J).

    leakage holds the leakage deck's [(state, W)], which is taken out of the supply energy of each window.
    """
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    window = ramp(slew) + settle(load)
    figures = {}
    for order, input_edge in (("first", 1), ("second", 0)):
        edge = "rise" if arcs_module.output_edge(cell, arc, input_edge) else "fall"
        figures[f"cell_{edge}"] = values[f"delay_{order}"]
        figures[f"{edge}_transition"] = values[f"slew_{order}"]

        # supply energy less what the state after the edge leaks; ngspice gives the source current as negative
        # The DC leakage is taken, not the current at the window's end, because a stack node still
        # charging there draws nanoamperes that belong to the edge.
        drawn = -vdd * values[f"supply_{order}"] - settled_leakage(cell, arc.side, arc.related, input_edge, leakage) * window
        figures[f"{edge}_power"] = drawn - load * vdd ** 2 if edge == "rise" else drawn

    return figures


# PIN CAPACITANCE DECK
# A stack node behind the input can take about 100 ns to settle (NAND2xp5 A falling with B high), and the
# charge it draws still passes through the input, so each edge is held for CHARGE_HOLD. What the input
# leaks in its new state is taken out with the slope of the last half of the hold.
CHARGE_HOLD = 1e-6
CHARGE_MAX_STEP = 1e-9
METER = 1e-15  # C per volt on the charge meter
SETTLED_PCT = 0.1  # the last quarter's slope may move the figure this much from the last half's


def capacitance(cell, arc, corner_name, build="build", scale=1.0):
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    edge = ramp(QUICK_SLEW)
    first = START
    second = first + edge + CHARGE_HOLD
    stop = second + edge + CHARGE_HOLD
    return spice.deck(
        "capacitance", includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, related=arc.related, related_node=node(arc.related), pin_node=node(arc.pin),
        temp=number(corner.temp), vdd=number(vdd), side_sources=side_sources(arc.side, vdd),
        ports=port_list(cell.name), load=number(cell.loads[0]),
        t_first=number(first), t_first_end=number(first + edge), t_second=number(second), t_second_end=number(second + edge),
        t_first_half=number(second - CHARGE_HOLD / 2), t_first_quarter=number(second - CHARGE_HOLD / 4),
        t_second_half=number(stop - CHARGE_HOLD / 2), t_second_quarter=number(stop - CHARGE_HOLD / 4),
        t_stop=number(stop), t_step=number(max_step(QUICK_SLEW, scale)), t_max_step=number(CHARGE_MAX_STEP * scale),
    )


def capacitance_figures(cell, arc, corner_name, values):
    """rise_capacitance and fall_capacitance (F): the input's charge between settled states over the swing."""
    vdd = kit.corner(corner_name).vdd
    window = ramp(QUICK_SLEW) + CHARGE_HOLD
    figures = {}
    for order, edge, sign in (("first", "rise", -1), ("second", "fall", 1)):
        start, half, quarter, end = (METER * values[f"charge_{order}_{point}"] for point in ("start", "half", "quarter", "end"))
        late = {share: (end - middle) / (share * CHARGE_HOLD) * window for share, middle in ((0.5, half), (0.25, quarter))}
        charge = end - start - late[0.5]

        # the meter reads the current into the source, so a rising input gives negative charge
        if not sign * charge > 0:
            raise MeasureError(f"{cell.name} {arc.name}: the {edge} of {arc.related} moves {charge:.4g} C into its source")
        if not abs(late[0.25] - late[0.5]) <= SETTLED_PCT / 100 * abs(charge):
            raise MeasureError(f"{cell.name} {arc.name}: the input charge of the {edge} of {arc.related} has not settled "
                               f"within {CHARGE_HOLD:.3g} s")
        figures[f"{edge}_capacitance"] = abs(charge) / vdd
    return figures


# INPUT POWER DECK
# An input edge couples a glitch of up to about 15% of vdd into a standing output at the lightest load,
# so only a disturbance past half the swing counts as the output moving.
QUIET_SHARE = 0.5


def input_power(cell, pin, side, corner_name, slew, build="build", scale=1.0):
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    step = max_step(slew, scale)
    output = cell.outputs[0][0]
    return spice.deck(
        "input_power", includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, related=pin, related_node=node(pin), output_node=node(output),
        temp=number(corner.temp), vdd=number(vdd),
        side_sources=side_sources(side, vdd),
        output_loads="\n".join(f"cload_{node(name)} {node(name)} 0 {number(cell.loads[0])}" for name, _ in cell.outputs),
        ports=port_list(cell.name), **two_edges(slew, cell.loads[0]),
        t_step=number(step), t_max_step=number(step),
    )


def input_power_figures(cell, pin, side, corner_name, slew, values, leakage):
    """Supply energy of a rising and a falling input edge that moves no output (J), leakage taken out."""
    vdd = kit.corner(corner_name).vdd
    swing = values["output_high"] - values["output_low"]
    if swing > QUIET_SHARE * vdd:
        raise MeasureError(f"{cell.name}: {pin} edges with {dict(side)} move the output by {swing:.3g} V")
    window = ramp(slew) + settle(cell.loads[0])
    return {f"{edge}_power": -vdd * values[f"supply_{order}"] - settled_leakage(cell, side, pin, level, leakage) * window
            for order, edge, level in (("first", "rise", 1), ("second", "fall", 0))}


# LEAKAGE DECK
# subthreshold stack nodes settle over hundreds of ns, so each state is held for microseconds
# The VDD branch current is rounded in steps of 2^-42 A (0.23 pA), up to 1.5% of a state's leakage, so the
# supply current is summed from the return through VSS and the input sources, as the operating point takes it.
HOLD = 2e-6
AVERAGE = 0.5e-6


def leakage(cell, corner_name, build="build", scale=1.0):
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    states = list(arcs_module.states(cell))
    edge = ramp(QUICK_SLEW)
    sources, measurements = [], []
    for pin in cell.inputs:
        points, level = [], states[0][pin]
        points.append(f"0 {number(level * vdd)}")
        for index, state in enumerate(states[1:], 1):
            start = index * HOLD
            points.append(f"{number(start)} {number(level * vdd)} {number(start + edge)} {number(state[pin] * vdd)}")
            level = state[pin]
        sources.append(f"v{node(pin)} {node(pin)} 0 pwl({' '.join(points)})")
    for index, state in enumerate(states):
        end = (index + 1) * HOLD
        window = f"from={number(end - AVERAGE)} to={number(end)}"
        measurements.append(f".meas tran ground_{index} avg i(vss) {window}")
        measurements += [f".meas tran input_{node(pin)}_{index} avg i(v{node(pin)}) {window}" for pin in cell.inputs]
    loads = "\n".join(f"cload_{node(pin)} {node(pin)} 0 {number(cell.loads[0])}" for pin, _ in cell.outputs)
    step = 10e-9 * scale
    deck = spice.deck(
        "leakage", includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, temp=number(corner.temp), vdd=number(vdd), sources="\n".join(sources),
        ports=port_list(cell.name), output_loads=loads, measurements="\n".join(measurements),
        t_step=number(step), t_stop=number(len(states) * HOLD), t_max_step=number(step),
    )
    return deck, states


def leakage_figures(corner_name, states, values):
    """[(state, leakage power in W)] drawn from VDD.

    Every source current flows into its positive node, so VDD delivers what VSS and the inputs take."""
    vdd = kit.corner(corner_name).vdd
    figures = []
    for index, state in enumerate(states):
        taken = values[f"ground_{index}"] + sum(values[f"input_{node(pin)}_{index}"] for pin in state)
        if not math.isfinite(taken):
            raise MeasureError(f"leakage of {state} is {taken}")
        figures.append((state, vdd * taken))
    return figures


# STEP CHECK
def step_differences(coarse, fine, figures):
    """(figure, coarse, fine, excess over the bound) for each figure; an excess above 0 is a miss."""
    found = []
    for figure in figures:
        a, b = coarse[figure], fine[figure]
        if figure.startswith("leak"):
            bound = STEP_LEAKAGE_PCT / 100 * abs(b)
        elif figure.endswith("capacitance") or figure.endswith("power"):
            bound = STEP_CHARGE_PCT / 100 * abs(b)
        else:
            bound = max(STEP_PCT / 100 * abs(b), STEP_SECONDS)
        found.append((figure, a, b, abs(a - b) - bound))
    return found


def worst_step(rows):
    """The row furthest past its bound, or least within it."""
    if not rows:
        raise ValueError("no step comparisons to choose from")
    return max(rows, key=lambda row: row[-1])
