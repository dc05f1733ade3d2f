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


def flop_step(slew, scale=1.0):
    # a flop has some ten times the nodes of an inverter; its edges are left to the step control
    return min(max(ramp(slew) / 12, 0.5e-12), 4e-12) * scale


def step_for(cell, slew, scale=1.0):
    return flop_step(slew, scale) if cell.storage else max_step(slew, scale)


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


# WAVES
class Wave:
    """A piecewise-linear source level by level; each edge is placed by its 50% time and runs rail to rail in ramp(slew)."""

    def __init__(self, level, vdd):
        self.vdd, self.level = vdd, level
        self.points = [(0.0, level * vdd)]

    @property
    def end(self):
        return self.points[-1][0]

    def edge(self, middle, level, slew):
        if not math.isfinite(middle):
            raise MeasureError(f"an edge at {middle} s")
        if level == self.level:
            return self
        span = ramp(slew)
        start = middle - span / 2
        if start < self.end:
            raise MeasureError(f"an edge at {middle:.4g} s starts before the wave's last point at {self.end:.4g} s")
        if start > self.end:
            self.points.append((start, self.level * self.vdd))
        self.points.append((start + span, level * self.vdd))
        self.level = level
        return self

    def pulse(self, middle, width, slew):
        """Away from the present level and back, the 50% points width apart; a pulse shorter than the ramp
        turns at the height where the two ramps meet."""
        span = ramp(slew)
        if not (width > 0 and math.isfinite(width) and math.isfinite(middle)):
            raise MeasureError(f"a pulse of width {width} s at {middle} s")
        if width >= span:
            return self.edge(middle, 1 - self.level, slew).edge(middle + width, 1 - self.level, slew)
        start = middle - span / 2
        if start < self.end:
            raise MeasureError(f"a pulse at {middle:.4g} s starts before the wave's last point at {self.end:.4g} s")
        rail = self.level * self.vdd
        peak = rail + (1 - 2 * self.level) * self.vdd * (0.5 + width / (2 * span))
        if start > self.end:
            self.points.append((start, rail))
        self.points += [(middle + width / 2, peak), (middle + width + span / 2, rail)]
        return self

    def text(self):
        # times carry 10 digits, because an edge of 12.5 ps after 14 us needs more than 6
        number = spice.format_number
        return " ".join(f"{time:.10g} {number(volts)}" for time, volts in self.points)


def sources(waves):
    """A PWL source for each pin's wave; the related pin's source is vin, which the charge meter reads."""
    return "\n".join(f"v{name} {node(pin)} 0 pwl({wave.text()})" for name, pin, wave in waves)


# SOLVER SETTINGS
# Every deck of the kit's cells runs with abstol=1e-11, and all but the leakage deck and a combinational cell's
# pin-capacitance deck with KLU. With Sparse 1.3 and the default abstol of 1 pA, the floating nodes of SDFHx1's
# scan mux take some 19 Newton iterations a step and a 1 ns run takes minutes, and the inner node of BUFx2
# stalls its arc deck. With both changes a step takes two; in the runs compared (DFFHQNx1 and DHLx1 at 5 ps and
# 46.08 fF, BUFx2 at 5 ps and 1.44 fF) delays and slews moved by under 2 fs and energies by under 0.01%. The
# pin-capacitance deck of BUFx2 stalls with KLU and runs in a second without it, while the charge of DHLx1's D
# settles within the hold only with KLU.

# PREAMBLE OF A STORED BIT
# The operating point of a flop with clock and data low does not converge, so a flop or latch deck starts from
# uic with its outputs set by .ic, and a clock pulse stores the wanted value before anything is measured.
PREAMBLE = 400e-12
STORE_EDGE, STORE_WIDTH, STORE_GAP = 20e-12, 60e-12, 60e-12


def store(cell, waves, levels, begin):
    """Edges from begin that leave a flop or latch in levels, its stored value taken through the data pin by a
    clock pulse; returns their end."""
    storage = cell.storage
    clock = waves[storage.clock]
    data_pins = [pin for pin in cell.inputs if pin != storage.clock]
    time = begin + STORE_EDGE
    if clock.level:
        clock.edge(time, 0, QUICK_SLEW)
        time += STORE_GAP
    presented = arcs_module.storing(cell, arcs_module.stored(cell, levels))
    if any(waves[pin].level != presented[pin] for pin in data_pins):
        for pin in data_pins:
            waves[pin].edge(time, presented[pin], QUICK_SLEW)
        time += STORE_GAP
    clock.pulse(time, STORE_WIDTH, QUICK_SLEW)
    time += STORE_WIDTH + STORE_GAP
    # a high clock comes up while the data pins still present the stored value
    if levels[storage.clock]:
        clock.edge(time, 1, QUICK_SLEW)
        time += STORE_GAP
    for pin in data_pins:
        waves[pin].edge(time, levels[pin], QUICK_SLEW)
    return time + ramp(QUICK_SLEW)


def preamble(cell, levels, vdd):
    """Waves of every input that leave the cell in levels (inputs, and for a stored bit its outputs) by the
    returned time."""
    if not cell.storage:
        return 0.0, {pin: Wave(levels[pin], vdd) for pin in cell.inputs}
    storage = cell.storage
    presented = arcs_module.storing(cell, arcs_module.stored(cell, levels))
    waves = {storage.clock: Wave(0, vdd)} | {pin: Wave(level, vdd) for pin, level in presented.items()}
    end = store(cell, waves, levels, 0.0)
    if end > PREAMBLE:
        raise MeasureError(f"{cell.name}: the preamble ends at {end:.4g} s, past {PREAMBLE:.4g} s")
    return PREAMBLE, waves


def initial(cell, levels, vdd):
    """The .tran flag and the initial conditions of a deck that starts in levels."""
    if not cell.storage:
        return "", "* none"
    number = spice.format_number
    outputs = arcs_module.outputs_of(cell, arcs_module.stored(cell, levels))
    return "uic", "\n".join(f".ic v({node(pin)})={number(level * vdd)}" for pin, level in outputs.items())


def two_edges(slew, load, start=0.0):
    """Deck times of a rising then a falling input edge, each followed by time to settle into the load."""
    number = spice.format_number
    edge_time, wait = ramp(slew), settle(load)
    first, second = start + START, start + START + edge_time + wait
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
    return state_leakage(cell, dict(side) | {pin: level}, leakage)


def state_leakage(cell, state, leakage):
    state = arcs_module.complete(cell, state)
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
# A flop held for more than a few ns stalls ngspice's step control: stack nodes that its own edges drove past
# the rails drift back for microseconds with some 25 Newton iterations a step. It is held for the time below,
# and the settled test still applies (D of DFFHQNx1 with CLK low fails it).
FLOP_CHARGE_HOLD = 5e-9
CHARGE_MAX_STEP = 1e-9
METER = 1e-15  # C per volt on the charge meter
SETTLED_PCT = 0.1  # the last quarter's slope may move the figure this much from the last half's


def output_loads(cell, load):
    number = spice.format_number
    return "\n".join(f"cload_{node(pin)} {node(pin)} 0 {number(load)}" for pin, _ in cell.outputs)


def related_deck(template, cell, pin, side, corner_name, build, edges, **values):
    """A deck in which pin rises and falls from the side state; edges holds the deck times at which each edge
    starts, and the slew."""
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    levels = dict(side) | {pin: 0}
    _, waves = preamble(cell, levels, vdd)
    first, second, slew = edges
    span = ramp(slew)
    waves[pin].edge(first + span / 2, 1, slew).edge(second + span / 2, 0, slew)
    flags, conditions = initial(cell, levels, vdd)
    named = [(node(name), name, wave) for name, wave in waves.items() if name != pin]
    return spice.deck(
        template, includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, related=pin, related_node=node(pin), temp=number(corner.temp), vdd=number(vdd),
        sources=sources(named + [("in", pin, waves[pin])]), initial_conditions=conditions, tran_flags=flags,
        ports=port_list(cell.name), **values)


def charge_hold(cell):
    return FLOP_CHARGE_HOLD if cell.storage else CHARGE_HOLD


def capacitance(cell, pin, side, corner_name, build="build", scale=1.0):
    edge = ramp(QUICK_SLEW)
    first = preamble(cell, dict(side) | {pin: 0}, kit.corner(corner_name).vdd)[0] + START
    hold = charge_hold(cell)
    second = first + edge + hold
    stop = second + edge + hold
    number = spice.format_number
    times = {name: number(value) for name, value in (
        ("t_first", first), ("t_first_end", first + edge), ("t_second", second), ("t_second_end", second + edge),
        ("t_first_half", second - hold / 2), ("t_first_quarter", second - hold / 4),
        ("t_second_half", stop - hold / 2), ("t_second_quarter", stop - hold / 4), ("t_stop", stop))}
    return related_deck(
        "capacitance", cell, pin, side, corner_name, build, (first, second, QUICK_SLEW),
        output_loads=output_loads(cell, cell.loads[0]), solver="klu" if cell.storage else "",
        t_step=number(max_step(QUICK_SLEW, scale)), t_max_step=number(CHARGE_MAX_STEP * scale), **times)


def capacitance_figures(cell, pin, corner_name, values):
    """rise_capacitance and fall_capacitance (F): the input's charge between settled states over the swing."""
    vdd = kit.corner(corner_name).vdd
    hold = charge_hold(cell)
    window = ramp(QUICK_SLEW) + hold
    figures = {}
    for order, edge, sign in (("first", "rise", -1), ("second", "fall", 1)):
        start, half, quarter, end = (METER * values[f"charge_{order}_{point}"] for point in ("start", "half", "quarter", "end"))
        late = {share: (end - middle) / (share * hold) * window for share, middle in ((0.5, half), (0.25, quarter))}
        charge = end - start - late[0.5]

        # the meter reads the current into the source, so a rising input gives negative charge
        if not sign * charge > 0:
            raise MeasureError(f"{cell.name}: the {edge} of {pin} moves {charge:.4g} C into its source")
        if not abs(late[0.25] - late[0.5]) <= SETTLED_PCT / 100 * abs(charge):
            raise MeasureError(f"{cell.name}: the input charge of the {edge} of {pin} has not settled "
                               f"within {hold:.3g} s")
        figures[f"{edge}_capacitance"] = abs(charge) / vdd
    return figures


# INPUT POWER DECK
# An input edge couples a glitch of up to about 15% of vdd into a standing output at the lightest load,
# so only a disturbance past half the swing counts as the output moving.
QUIET_SHARE = 0.5


def input_power(cell, pin, side, corner_name, slew, build="build", scale=1.0):
    number = spice.format_number
    step = step_for(cell, slew, scale)
    times = two_edges(slew, cell.loads[0], preamble(cell, dict(side) | {pin: 0}, kit.corner(corner_name).vdd)[0])
    first, second = (float(times[name]) for name in ("t_first", "t_second"))
    return related_deck(
        "input_power", cell, pin, side, corner_name, build, (first, second, slew),
        output_node=node(cell.outputs[0][0]), output_loads=output_loads(cell, cell.loads[0]), **times,
        t_step=number(step), t_max_step=number(step))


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
# The deck runs at abstol=1e-11, because BUFx2 with A low stalls at the default of 1 pA. The VSS return of
# that state matched a KLU operating point at the default abstol to 0.0002 pA, and INVx1 and NAND2xp5 moved by
# under 0.001%.
HOLD = 2e-6
AVERAGE = 0.5e-6


def leakage(cell, corner_name, build="build", scale=1.0):
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    states = list(arcs_module.states(cell))
    start, waves = preamble(cell, states[0], vdd)
    for index, state in enumerate(states[1:], 1):
        begin = start + index * HOLD
        if cell.storage:
            store(cell, waves, state, begin)
        else:
            for pin, wave in waves.items():
                wave.edge(begin + ramp(QUICK_SLEW) / 2, state[pin], QUICK_SLEW)
    measurements = []
    for index, state in enumerate(states):
        end = start + (index + 1) * HOLD
        window = f"from={number(end - AVERAGE)} to={number(end)}"
        measurements.append(f".meas tran ground_{index} avg i(vss) {window}")
        measurements += [f".meas tran input_{node(pin)}_{index} avg i(v{node(pin)}) {window}" for pin in cell.inputs]
    flags, conditions = initial(cell, states[0], vdd)
    step = 10e-9 * scale
    deck = spice.deck(
        "leakage", includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, temp=number(corner.temp), vdd=number(vdd),
        sources=sources([(node(pin), pin, wave) for pin, wave in waves.items()]), initial_conditions=conditions,
        tran_flags=flags, ports=port_list(cell.name), output_loads=output_loads(cell, cell.loads[0]),
        measurements="\n".join(measurements),
        t_step=number(step), t_stop=number(start + len(states) * HOLD), t_max_step=number(step),
    )
    return deck, states


# FLOP LEAKAGE
# A flop held for microseconds stalls ngspice (see FLOP_CHARGE_HOLD), so each state is stored by a preamble
# from uic and settled for STATE_SETTLE, and the voltage of every net at the end is a .nodeset of a one-point
# DC solve at the state's levels. The solve runs with no gmin or source stepping, because those start
# afresh and lose the stored value; it either converges near the nodesets or fails. The outputs are checked.
STATE_SETTLE = 300e-12
OPERATING_POINT = "reltol=1e-6 abstol=1e-16 vntol=1e-9"
# With Sparse 1.3 and the clock low, the flop's DC solve stops on "timestep too small" at the clock input's net
# for any reltol under 1e-3, and DHLx1 storing 0 with the clock low converged only at 1e-2 (at 1e-3 Newton
# failed and ngspice fell back to a transient operating point that runs for minutes). In a DHLx1 state where
# both converged, 1e-2 moved the VSS current by 0.07%; in DFFHQNx1, 1e-3 against 1e-6 moved the leakage by
# 0.002%. SDFHx1 with the clock high and QN low lands within about 2% of its start at any setting tried.
FLOP_OPERATING_POINT = "reltol=1e-2 gminsteps=0 srcsteps=0 itl1=2000 klu"


def flop_state(cell, state, corner_name, build="build", scale=1.0):
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    start, waves = preamble(cell, state, vdd)
    stop = start + STATE_SETTLE
    _, conditions = initial(cell, state, vdd)
    step = flop_step(QUICK_SLEW, scale)
    return spice.deck(
        "flop_state", includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, state=arcs_module.condition(state), temp=number(corner.temp), vdd=number(vdd),
        sources=sources([(node(pin), pin, wave) for pin, wave in waves.items()]), initial_conditions=conditions,
        ports=port_list(cell.name), output_loads=output_loads(cell, cell.loads[0]),
        measurements="\n".join(f".meas tran node_{index} find v(xdut.{name}) at={number(stop)}"
                                for index, name in enumerate(kit.nodes(cell.name))),
        t_step=number(step), t_max_step=number(step), t_end=number(stop + 2e-12),
    )


def state_leakage_deck(cell, state, corner_name, values, build="build"):
    """The DC solve at the state's input levels, from the nets that flop_state found."""
    corner = kit.corner(corner_name)
    number = spice.format_number
    nodesets = "\n".join(f".nodeset v(xdut.{name})={number(values[f'node_{index}'])}"
                          for index, name in enumerate(kit.nodes(cell.name)))
    return spice.deck(
        "leakage_op", includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, state=arcs_module.condition(state), temp=number(corner.temp), vdd=number(corner.vdd),
        sources="\n".join(f"v{node(pin)} {node(pin)} 0 {number(corner.vdd if state[pin] else 0)}" for pin in cell.inputs),
        measurements="\n".join([f".meas dc input_{node(pin)} max i(v{node(pin)})" for pin in cell.inputs]
                                + [f".meas dc output_{node(pin)} max v({node(pin)})" for pin, _ in cell.outputs]),
        ports=port_list(cell.name), nodesets=nodesets, options=FLOP_OPERATING_POINT,
    )


def operating_leakage(cell, state, corner_name, values):
    """Leakage power (W) drawn from VDD, summed from the currents that VSS and the inputs take, where the
    outputs stand at the state's levels."""
    vdd = kit.corner(corner_name).vdd
    for pin, _ in cell.outputs:
        if not abs(values[f"output_{node(pin)}"] - state[pin] * vdd) <= 0.1 * vdd:
            raise MeasureError(f"{cell.name}: the operating point of {arcs_module.condition(state)} has "
                               f"{pin} at {values[f'output_{node(pin)}']:.4g} V, so the stored value was lost")
    taken = values["ground"] + sum(values[f"input_{node(pin)}"] for pin in cell.inputs)
    if not math.isfinite(taken):
        raise MeasureError(f"{cell.name}: the operating point's leakage current is {taken}")
    return vdd * taken


def leakage_figures(cell, corner_name, states, values):
    """[(state, leakage power in W)] drawn from VDD.

    Every source current flows into its positive node, so VDD delivers what VSS and the inputs take."""
    vdd = kit.corner(corner_name).vdd
    figures = []
    for index, state in enumerate(states):
        taken = values[f"ground_{index}"] + sum(values[f"input_{node(pin)}_{index}"] for pin in cell.inputs)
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
