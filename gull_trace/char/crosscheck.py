import dataclasses
import math
import numbers
from pathlib import Path

from .. import kit, spice
from . import arcs as arcs_module
from . import measure


class CrosscheckError(Exception):
    pass


# BOUNDS
# The six states of INVx1 and NAND2xp5 agree with the operating point to 0.01%, except NAND2xp5 A=0, B=0,
# whose stack node floats between two off devices and which reads 0.17% high. The state A=1, B=0 is 7.4% away from A=0, B=1.
LEAKAGE_PCT = 0.5

# Internal energy is about 6% of what the supply delivers, so the arc deck's time step error on the whole
# lands on it, up to 0.55% on INVx1. A rise figure taken for the fall is more than 100% away.
ENERGY_PCT = 1.0

# The product agrees with the AC figure to 0.01% on INVx1 A and NAND2xp5 A. NAND2xp5 B's figure taken for A is 5.4% away.
CAPACITANCE_PCT = 0.5

CHECKS = {
    "leakage": (LEAKAGE_PCT, "W", "operating point"),
    "energy": (ENERGY_PCT, "J", "pulse train"),
    "capacitance": (CAPACITANCE_PCT, "F", "AC sweep"),
}


# COMPARISON
@dataclasses.dataclass(frozen=True)
class Comparison:
    check: str
    label: str
    product: float
    reference: float

    @property
    def difference(self):
        """Product less reference, over the reference."""
        return (self.product - self.reference) / abs(self.reference)

    def __str__(self):
        bound, unit, method = CHECKS[self.check]
        return (f"{self.label} {self.check}".strip() + f": product {self.product:.6g} {unit} against {self.reference:.6g} {unit} "
                f"from the {method}, {100 * self.difference:+.3f}% (bound {bound}%)")


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CrosscheckError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value):
        raise CrosscheckError(f"{what} is {value}")
    return float(value)


def compare(check, product, reference, label=""):
    """The comparison, or CrosscheckError where the product misses the reference by more than the check's bound."""
    if check not in CHECKS:
        raise CrosscheckError(f"unknown check {check!r} ({', '.join(CHECKS)})")
    bound = CHECKS[check][0]
    found = Comparison(check, label, finite(product, f"{label} product {check}"),
                       finite(reference, f"{label} reference {check}"))
    if found.reference == 0:
        raise CrosscheckError(f"{label} reference {check} is 0, so no relative difference can be taken")
    if abs(found.difference) > bound / 100:
        raise CrosscheckError(f"{found}: past the bound")
    return found


def value(values, name, deck):
    if name not in values:
        raise CrosscheckError(f"{deck} deck gave no {name}")
    return finite(values[name], f"{deck} deck value {name}")


def figure(figures, name):
    if name not in figures:
        raise CrosscheckError(f"product figures have no {name}")
    return finite(figures[name], f"product figure {name}")


def state_text(state):
    return ", ".join(f"{pin}={level}" for pin, level in state.items())


# LEAKAGE AT THE OPERATING POINT
def leakage_op(cell, state, corner_name, build="build"):
    corner = kit.corner(corner_name)
    number = spice.format_number
    node = measure.node
    if sorted(state) != sorted(cell.inputs):
        raise CrosscheckError(f"{cell.name}: state {state} does not set exactly the inputs {', '.join(cell.inputs)}")
    return spice.deck(
        "leakage_op", measure.includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, state=state_text(state), temp=number(corner.temp), vdd=number(corner.vdd),
        sources="\n".join(f"v{node(pin)} {node(pin)} 0 {number(corner.vdd if state[pin] else 0)}" for pin in cell.inputs),
        measurements="\n".join(f".meas dc input_{node(pin)} max i(v{node(pin)})" for pin in cell.inputs),
        ports=measure.port_list(cell.name), nodesets="* none", options=measure.OPERATING_POINT,
    )


def leakage_op_power(cell, corner_name, values):
    """Leakage power drawn from VDD in W."""
    vdd = kit.corner(corner_name).vdd

    # every source current flows into its positive node, so VDD delivers what the others take
    taken = value(values, "ground", "leakage_op")
    taken += sum(value(values, f"input_{measure.node(pin)}", "leakage_op") for pin in cell.inputs)
    return vdd * taken


# ENERGY OF A PULSE TRAIN
CYCLES = 4  # the first settles the train and the rest are integrated
HOLD_SHARE = 2  # each level is held twice the arc deck's wait, so the output settles well inside SWING_PCT
TRAIN_STEP = 0.5e-12
SWING_PCT = 0.1  # output within this of each rail before the next edge


def train_timing(slew, load):
    edge = measure.ramp(slew)
    flat = HOLD_SHARE * measure.settle(load)
    period = 2 * (edge + flat)
    start = measure.START + period
    stop = measure.START + CYCLES * period
    return edge, flat, period, start, stop


def energy_train(cell, arc, corner_name, slew, load, build="build"):
    corner = kit.corner(corner_name)
    number = spice.format_number
    node = measure.node
    edge, flat, period, start, stop = train_timing(slew, load)
    step = min(edge / 100, TRAIN_STEP)
    return spice.deck(
        "energy_train", measure.includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, related=arc.related, pin=arc.pin, related_node=node(arc.related), pin_node=node(arc.pin),
        cycles=CYCLES, temp=number(corner.temp), vdd=number(corner.vdd), side_sources=measure.side_sources(arc.side, corner.vdd),
        t_delay=number(measure.START), t_edge=number(edge), t_flat=number(flat), t_period=number(period),
        t_from=number(start), t_turn=number(stop - period / 2), t_stop=number(stop), t_step=number(step),
        ports=measure.port_list(cell.name), load=number(load),
    )


def arc_states(cell, arc):
    """The input states before and after a rising edge on the arc's related pin."""
    side = dict(arc.side)
    return [{pin: side.get(pin, level) for pin in cell.inputs} for level in (0, 1)]


def energy_per_cycle(cell, arc, corner_name, slew, load, values, leakage):
    """Internal energy of one input cycle in J, the supply's less leakage and less the load's C V^2.

    leakage holds the power in W with the related pin low and then high."""
    vdd = kit.corner(corner_name).vdd
    period = train_timing(slew, load)[2]
    low, high = (finite(power, f"leakage with {arc.related}={level}") for level, power in enumerate(leakage))

    # the load must swing rail to rail for C V^2 to be its share
    levels = {level: value(values, f"output_before_{name}", "energy_train") for level, name in ((0, "rise"), (1, "fall"))}
    for level, volts in levels.items():
        rail = vdd * arcs_module.evaluate(cell.functions[arc.pin], dict(arc.side) | {arc.related: level})
        if abs(volts - rail) > SWING_PCT / 100 * vdd:
            raise CrosscheckError(f"{cell.name} {arc.name}: {arc.pin} is at {volts:.4g} V, not {rail:.4g} V, "
                                  f"before the input leaves {level}; the train's hold is too short")

    drawn = -vdd * value(values, "supply", "energy_train") / (CYCLES - 1)
    return drawn - (low + high) * period / 2 - load * vdd ** 2


# PIN CAPACITANCE FROM AC
# The capacitance deck meters the input charge over a switching edge and a long hold. Once both ends have
# settled, that is the charge on the input node in the final DC state less that in the first, Miller
# charge of the switching output included, over the swing. Charge is a function of the node voltages alone, so the
# same difference can be summed along any path of DC states between the two. We take two legs with the
# output held by a source: the input swings with the output at its first level, then the output swings
# with the input at its final level. On each leg the low-frequency AC input current over j 2 pi f is the
# slope of that charge, which is smooth there. Along the cell's own transfer curve the slope peaks at the
# switching point (5.8 fF for INVx1) and needs hundreds of levels. A window that closes before an internal
# node settles reads less than this figure (the NAND2xp5 A fall, 2.5% less 100 ps after the edge).
LEVELS = 17  # per leg, odd for Simpson's rule
FREQUENCY = 1e3  # the slowest pole, the NAND2xp5 stack node, shifts the figure from about 1 MHz up


def simpson(count):
    return [1 if index in (0, count - 1) else 4 if index % 2 else 2 for index in range(count)]


def capacitance_legs(cell, arc, corner_name):
    """(input volts, output volts, source with AC, weight) per bias point, weights in V of Simpson's rule."""
    vdd = kit.corner(corner_name).vdd
    first, last = (vdd * arcs_module.evaluate(cell.functions[arc.pin], dict(arc.side) | {arc.related: level})
                   for level in (0, 1))
    weights = simpson(LEVELS)
    points = []
    for index, weight in enumerate(weights):
        points.append((vdd * index / (LEVELS - 1), first, "input", weight * vdd / (LEVELS - 1) / 3))
    for index, weight in enumerate(weights):
        points.append((vdd, first + (last - first) * index / (LEVELS - 1), "output", weight * (last - first) / (LEVELS - 1) / 3))
    return points


def capacitance_ac(cell, arc, corner_name, build="build"):
    corner = kit.corner(corner_name)
    number = spice.format_number
    node = measure.node
    ports = measure.port_list(cell.name).split()
    related, output = node(arc.related), node(arc.pin)
    side = dict(arc.side)
    points, measurements = [], []
    for index, (input_volts, output_volts, driven, _) in enumerate(capacitance_legs(cell, arc, corner_name)):
        renamed = {node(pin): f"{node(pin)}_{index}" for pin in (*cell.inputs, *cell.functions)}
        lines = [f"* {index}: {arc.related} at {number(input_volts)} V, {arc.pin} held at {number(output_volts)} V, AC on the {driven}",
                 f"vin_{index} {related}_{index} 0 dc {number(input_volts)}" + (" ac 1" if driven == "input" else ""),
                 f"vout_{index} {output}_{index} 0 dc {number(output_volts)}" + (" ac 1" if driven == "output" else "")]
        lines += [f"v{node(pin)}_{index} {node(pin)}_{index} 0 {number(corner.vdd if level else 0)}" for pin, level in side.items()]
        lines += [f"xdut_{index} {' '.join(renamed.get(port, port) for port in ports)} {cell.name}",
                  f"hsense_{index} sense_{index} 0 vin_{index} 1"]
        points.append("\n".join(lines))
        measurements.append(f".meas ac current_{index} find vi(sense_{index}) at={number(FREQUENCY)}")
    return spice.deck(
        "capacitance_ac", measure.includes(cell.name, corner_name, build), runs=Path(build) / "runs",
        cell=cell.name, related=arc.related, temp=number(corner.temp), vdd=number(corner.vdd),
        points="\n\n".join(points), measurements="\n".join(measurements),
        f_low=number(FREQUENCY / 2), f_high=number(1.5 * FREQUENCY),
    )


def capacitance_ac_figure(cell, arc, corner_name, values):
    """Input charge between the DC states either side of an edge, over the swing, in F."""
    vdd = kit.corner(corner_name).vdd
    charge = 0.0
    for index, (_, _, _, weight) in enumerate(capacitance_legs(cell, arc, corner_name)):
        # the sensed current flows from the input into its source, so its imaginary part is -2 pi f C
        slope = -value(values, f"current_{index}", "capacitance_ac") / (2 * math.pi * FREQUENCY)
        charge += weight * slope
    return abs(charge) / vdd


# BOTH SIDES OF EACH CHECK
def leakage(cell, state, corner_name, build="build"):
    """(product, operating point) leakage power of one input state in W."""
    deck, states = measure.leakage(cell, corner_name, build)
    found = {tuple(sorted(each.items())): power
             for each, power in measure.leakage_figures(cell, corner_name, states, spice.run(deck).values)}
    key = tuple(sorted(state.items()))
    if key not in found:
        raise CrosscheckError(f"{cell.name}: the leakage deck has no state {state_text(state)}")
    reference = leakage_op_power(cell, corner_name, spice.run(leakage_op(cell, state, corner_name, build)).values)
    return found[key], reference


def energy(cell, arc, corner_name, slew, load, build="build"):
    """(product rise_power + fall_power, pulse train) internal energy of one input cycle in J."""
    deck, states = measure.leakage(cell, corner_name, build)
    leakage = measure.leakage_figures(cell, corner_name, states, spice.run(deck).values)
    result = spice.run(measure.timing(cell, arc, corner_name, slew, load, build))
    figures = measure.timing_figures(cell, arc, corner_name, slew, load, result.values, leakage)
    product = figure(figures, "rise_power") + figure(figures, "fall_power")
    powers = [leakage_op_power(cell, corner_name, spice.run(leakage_op(cell, state, corner_name, build)).values)
              for state in arc_states(cell, arc)]
    values = spice.run(energy_train(cell, arc, corner_name, slew, load, build)).values
    return product, energy_per_cycle(cell, arc, corner_name, slew, load, values, powers)


def capacitance(cell, arc, edge, corner_name, build="build"):
    """(product, AC) pin capacitance in F for a rising or falling input."""
    result = spice.run(measure.capacitance(cell, arc.related, arc.side, corner_name, build))
    product = figure(measure.capacitance_figures(cell, arc.related, corner_name, result.values), f"{edge}_capacitance")
    values = spice.run(capacitance_ac(cell, arc, corner_name, build)).values
    return product, capacitance_ac_figure(cell, arc, corner_name, values)
