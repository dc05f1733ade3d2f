import dataclasses
import json
import math
from pathlib import Path

import numpy

from .. import jobs, kit, library, receivers as models, spice
from . import arcs, measure
from .run import capacitance_states


class ReceiverFitError(Exception):
    pass


# CONTEXT
DRIVER = f"INVx1{kit.SUFFIX}"
DRIVER_SLEW = 20e-12  # s, 10 to 90% of the driver's input ramp
OUTPUT_LOAD = 1e-15  # F on every output of the receiver
EDGES = ("rise", "fall")  # of the receiver pin

# WINDOW
# The window starts with the driver's input ramp and runs for WINDOW. Every output of the receiver and the pin
# itself must have settled to within SETTLED_SHARE of vdd of their last sample by half the window, so the
# window is at least twice the settling time (at most 58 ps on our cells). Charge that a stack node still
# draws after the window is left out by the fit's normalisation.
WINDOW = 150e-12
SETTLED_SHARE = 0.01
DENSE_SPAN, DENSE_STEP = 60e-12, 0.5e-12  # across the edge
TAIL_STEP = 3e-12
MAX_STEP = 0.25e-12  # half the dense sample spacing, because find at= interpolates between time points
SWING_SHARE = 0.9  # least pin swing over the window, of vdd

# FIT
# The model is held to the shape of the pin's charge, scaled so that its value at the window's end is the
# model's settled charge. C1 + C2 is the larger edge's Liberty charge, and on the other edge or past a slow
# stack node the window holds only 87 to 99.7% of it. Held to the charge itself, the fit hides that shortfall
# in a C2 that never charges within the window, with a tau of hundreds of ps or at the top of the search.
TARGETS = ("shape", "charge")
TARGET = "shape"
TAU_GRID = (1e-15, 1e-9, 37)  # s, log-spaced, with 0 in front
GOLDEN_STEPS = 40


def sample_times():
    """Deck times from the start of the driver's input ramp: every DENSE_STEP across the edge, then every TAIL_STEP."""
    dense = numpy.arange(0.0, DENSE_SPAN, DENSE_STEP)
    tail = numpy.arange(DENSE_SPAN, WINDOW + TAIL_STEP / 2, TAIL_STEP)
    return [float(time) for time in numpy.round(numpy.concatenate([dense, tail]), 15)]


# DECK
def cells_file(cell_name, build):
    """One include of the driver and the receiver, each subcircuit once."""
    used = sorted({DRIVER, cell_name})
    text = "".join(kit.extract_cell(name, build).read_text() + "\n" for name in used)
    path = Path(build) / "cells" / f"receiver_{cell_name}.sp"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def inverted(wave):
    found = measure.Wave(1 - wave.level, wave.vdd)
    found.points = [(time, wave.vdd - volts) for time, volts in wave.points]
    return found


def driver_ports():
    connected = {"VDD": "vdd", "VSS": "vss", "A": "driver_in", "Y": "drive"}
    ports = kit.ports(DRIVER)
    if set(ports) != set(connected):
        raise ReceiverFitError(f"{DRIVER} has ports {' '.join(ports)}, not {' '.join(connected)}")
    return " ".join(connected[port] for port in ports)


def sample_measures(pin_node, outputs, start, times):
    """find at= of the pin, the charge meter and every output at start plus each time."""
    lines = []
    for index, time in enumerate(times):
        at = f"at={start + time:.10g}"
        lines.append(f".meas tran pin_{index} find v({pin_node}) {at}")
        lines.append(f".meas tran charge_{index} find v(charge) {at}")
        lines += [f".meas tran output_{output}_{index} find v({output}) {at}" for output in outputs]
    return "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class Context:
    """One run: the receiver cell, its pin, the side levels and the pin's edge."""
    cell: str
    pin: str
    side: tuple
    edge: str


def deck(context, corner_name="tt", build="build", runs_folder="build/runs", max_step=MAX_STEP):
    cell = arcs.cell(context.cell)
    if context.edge not in EDGES:
        raise ReceiverFitError(f"unknown edge '{context.edge}' (rise or fall)")
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number

    # stimulus
    # The pin's own wave, preamble included, reaches it through the driver, so the driver's input is that
    # wave inverted and a flop stores its value through the driver too.
    first = 0 if context.edge == "rise" else 1
    levels = dict(context.side) | {context.pin: first}
    begin, waves = measure.preamble(cell, levels, vdd)
    driven = inverted(waves.pop(context.pin))
    start = begin + measure.START
    driven.edge(start + measure.ramp(DRIVER_SLEW) / 2, first, DRIVER_SLEW)
    flags, conditions = measure.initial(cell, levels, vdd)
    sources = [(measure.node(name), name, wave) for name, wave in waves.items()]
    text = measure.sources(sources) if sources else "* no side inputs"
    text += f"\nvin driver_in 0 pwl({driven.text()})"

    times = sample_times()
    outputs = [measure.node(pin) for pin, _ in cell.outputs]
    return spice.deck(
        "receiver", {"models": kit.model_card(corner_name), "cells": cells_file(cell.name, build)}, runs=runs_folder,
        cell=cell.name, related=context.pin, edge=context.edge, driver=DRIVER, driver_ports=driver_ports(),
        related_node=measure.node(context.pin), temp=number(corner.temp), vdd=number(vdd),
        solver="klu" if cell.storage else "", sources=text, initial_conditions=conditions, tran_flags=flags,
        ports=measure.port_list(cell.name), output_loads=measure.output_loads(cell, OUTPUT_LOAD),
        t_step=number(max_step), t_max_step=number(max_step), t_stop=number(start + WINDOW + 2e-12),
        measures=sample_measures(measure.node(context.pin), outputs, start, times))


# SAMPLES
@dataclasses.dataclass(frozen=True)
class Samples:
    times: tuple  # s from the start of the window
    volts: tuple  # V at the pin
    charges: tuple  # C into the pin since the start of the window
    settled: float = math.nan  # s, from which the pin and every output stay within SETTLED_SHARE of vdd

    @property
    def swing(self):
        return self.volts[-1] - self.volts[0]


def settling_time(times, wave, tolerance):
    """The first sample time from which wave stays within tolerance of its last sample."""
    wave = numpy.asarray(wave)
    outside = numpy.nonzero(numpy.abs(wave - wave[-1]) > tolerance)[0]
    return float(times[0] if not len(outside) else times[min(outside[-1] + 1, len(times) - 1)])


def samples(values, times, outputs, vdd, where):
    """The pin's voltage and charge at each time, after the window's checks; where names the deck."""
    def series(name):
        found = []
        for index in range(len(times)):
            key = f"{name}_{index}"
            if key not in values or not math.isfinite(values[key]):
                raise ReceiverFitError(f"{where}: measure {key} is missing or not a number")
            found.append(values[key])
        return numpy.array(found)

    volts = series("pin")
    charges = measure.METER * series("charge")
    charges = charges - charges[0]

    # settled by half the window
    waves = [("the pin", volts)] + [(f"output {output}", series(f"output_{output}")) for output in outputs]
    settled = {name: settling_time(times, wave, SETTLED_SHARE * vdd) for name, wave in waves}
    latest = max(settled, key=settled.get)
    if not settled[latest] <= times[-1] / 2:
        raise ReceiverFitError(f"{where}: {latest} settles to {SETTLED_SHARE:g} of vdd only at "
                               f"{settled[latest] / 1e-12:.4g} ps, past half the window")

    swing = volts[-1] - volts[0]
    if not abs(swing) >= SWING_SHARE * vdd:
        raise ReceiverFitError(f"{where}: the pin swings {swing:.4g} V over the window")
    if not charges[-1] * swing > 0:
        raise ReceiverFitError(f"{where}: the pin takes {charges[-1]:.4g} C on a swing of {swing:.4g} V")
    return Samples(tuple(float(time) for time in times), tuple(volts.tolist()), tuple(charges.tolist()),
                   settled[latest])


# MODEL CHARGE
def behind(times, volts, tau):
    """v2 of tau dv2/dt = v - v2 from v2 = v(0), exact for v linear between samples."""
    times, volts = numpy.asarray(times, dtype=float), numpy.asarray(volts, dtype=float)
    if tau == 0:
        return volts.copy()
    far = numpy.empty_like(volts)
    far[0] = volts[0]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        slope = (volts[index] - volts[index - 1]) / step
        decay = math.exp(-step / tau)
        far[index] = volts[index] - slope * tau + (far[index - 1] - volts[index - 1] + slope * tau) * decay
    return far


def model_charge(times, volts, total, share, tau):
    volts = numpy.asarray(volts, dtype=float)
    far = behind(times, volts, tau)
    return total * (share * (volts - volts[0]) + (1 - share) * (far - volts[0]))


def target_charge(found, total, target):
    """The charge the model is held to: the pin's own, or its shape scaled to the model's settled charge."""
    charges = numpy.asarray(found.charges)
    if target == "charge":
        return charges
    if target == "shape":
        return charges * (total * found.swing / charges[-1])
    raise ReceiverFitError(f"unknown fit target '{target}' ({', '.join(TARGETS)})")


@dataclasses.dataclass(frozen=True)
class Fit:
    share: float  # C1 over the total
    tau: float  # s, R_r C2
    rms: float  # of the misfit, a share of the total times the swing

    def receiver(self, total):
        if self.share >= 1:
            return models.Receiver(total, 0.0, 0.0)
        far = (1 - self.share) * total
        return models.Receiver(self.share * total, self.tau / far, far)


def best_share(found, total, tau, goal):
    """The least-squares share at tau, clipped to [0, 1], and the rms misfit as a share of total times swing."""
    volts = numpy.asarray(found.volts)
    far = behind(found.times, volts, tau)
    basis = total * (volts - far)
    rest = goal - total * (far - volts[0])
    weight = float(basis @ basis)
    share = 1.0 if weight == 0 else min(max(float(basis @ rest) / weight, 0.0), 1.0)
    misfit = rest - share * basis
    return share, math.sqrt(float(misfit @ misfit) / len(misfit)) / abs(total * float(found.swing))


def better(first, second):
    """The fit of smaller rms; of equal ones the first stands."""
    return second if second.rms < first.rms else first


def search(cost, grid=TAU_GRID, steps=GOLDEN_STEPS):
    """The least cost over tau: tau = 0 and a log-spaced grid, then a golden-section search in log tau between
    the best grid point's neighbours. cost(tau) gives a Fit; evaluations are 1 + grid count + steps."""
    low, high, count = grid
    taus = [0.0] + [float(tau) for tau in numpy.geomspace(low, high, count)]
    fits = [cost(tau) for tau in taus]
    at = 0
    for index in range(1, len(fits)):
        if better(fits[at], fits[index]) is fits[index]:
            at = index
    best = fits[at]

    # golden section in log tau around the best grid point
    left = math.log(taus[max(at - 1, 1)] if at > 0 else low / 10)
    right = math.log(taus[min(at + 1, len(taus) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    inner = [right - ratio * (right - left), left + ratio * (right - left)]
    found = [cost(math.exp(inner[0])), cost(math.exp(inner[1]))]
    for _ in range(steps - 2):
        if found[1].rms < found[0].rms:
            left = inner[0]
            inner = [inner[1], left + ratio * (right - left)]
            found = [found[1], cost(math.exp(inner[1]))]
        else:
            right = inner[1]
            inner = [right - ratio * (right - left), inner[0]]
            found = [cost(math.exp(inner[0])), found[0]]
    return better(better(best, found[0]), found[1])


def fit(found, total, target=TARGET):
    """C1's share and tau of the network whose charge best follows the pin's, C1 + C2 held at total."""
    goal = target_charge(found, total, target)

    def cost(tau):
        share, rms = best_share(found, total, tau, goal)
        return Fit(share, tau, rms)

    best = search(cost)
    if best.share >= 1 or best.tau == 0:
        # no charge behind the resistor
        share, rms = best_share(found, total, 0.0, goal)
        return Fit(1.0, 0.0, rms)
    low, high, count = TAU_GRID
    if best.tau > high * (low / high) ** (1 / (count - 1)):
        raise ReceiverFitError(f"the fit's tau of {best.tau:.4g} s lies in the top interval of the search")
    return best


def misfit(found, total, share, tau, target=TARGET):
    """The rms misfit of a given network, a share of total times the swing."""
    goal = target_charge(found, total, target)
    error = goal - model_charge(found.times, found.volts, total, share, tau)
    return math.sqrt(float(error @ error) / len(error)) / abs(total * float(found.swing))


# BOTH EDGES
# One network serves both edges. C1 and the delayed charge C2 tau are each the mean of the two edges' own
# fits, so tau is their C2-weighted mean and the network keeps the first moment that C2 adds to a net.
def averaged(fits, total):
    """The one network of a pin from its edges' own fits."""
    if set(fits) != set(EDGES):
        raise ReceiverFitError(f"averaging needs both edges, got {', '.join(sorted(fits)) or 'none'}")
    share = sum(fits[edge].share for edge in EDGES) / len(EDGES)
    if share >= 1:
        return Fit(1.0, 0.0, math.nan)
    delayed = sum((1 - fits[edge].share) * fits[edge].tau for edge in EDGES) / len(EDGES)
    return Fit(share, delayed / (1 - share), math.nan)


# PINS
def contexts(found_library):
    """Every input of every cell in the Liberty, in the side state of its pin-capacitance run."""
    found = []
    for name, cell in found_library.cells.items():
        states = dict(capacitance_states(arcs.cell(name)))
        for pin in cell.pins.values():
            if pin.direction != "input":
                continue
            if pin.name not in states:
                raise ReceiverFitError(f"{name}/{pin.name}: no pin-capacitance state")
            found += [Context(name, pin.name, states[pin.name], edge) for edge in EDGES]
    if not found:
        raise ReceiverFitError(f"{found_library.source}: no input pins")
    return found


def total_of(found_library, cell, pin):
    """C1 + C2: the larger of the pin's rise_capacitance and fall_capacitance."""
    return max(found_library.edge_capacitance(cell, pin, edge) for edge in EDGES)


def edge_entry(fit, total, found):
    model = fit.receiver(total)
    return {"c1": model.near, "r_r": model.resistance, "c2": model.far, "share": fit.share, "tau": fit.tau,
            "rms": fit.rms, "window_charge": found.charges[-1] / (total * found.swing), "settled": found.settled}


def pin_entry(fits, found, total, where):
    """The written network of one pin, its edges' own fits and what averaging cost on each edge."""
    network = averaged(fits, total)
    model = network.receiver(total)
    model.check(where)
    cost = {edge: misfit(found[edge], total, network.share, network.tau) for edge in EDGES}
    return {"c1": model.near, "r_r": model.resistance, "c2": model.far, "tau": model.tau, "share": network.share,
            "rms": max(cost.values()),
            "edges": {edge: edge_entry(fits[edge], total, found[edge]) for edge in EDGES},
            "averaging": {"rms": cost, "added": {edge: cost[edge] - fits[edge].rms for edge in EDGES}}}


def about(command, corner_name):
    return [f"generated by {command}",
            f"context: {DRIVER} driving the pin from a straight rail-to-rail ramp of {DRIVER_SLEW / 1e-12:g} ps "
            f"(10 to 90%), {OUTPUT_LOAD / 1e-15:g} fF on each output of the receiver, the other inputs as in the "
            f"pin-capacitance runs, corner {corner_name}",
            f"window: {WINDOW / 1e-12:g} ps from the start of the driver's input ramp, by half of which the outputs "
            f"and the pin have settled to {SETTLED_SHARE:g} of vdd",
            "fit: c1 + c2 is the larger of the pin's rise_capacitance and fall_capacitance; per edge, c1's share "
            "and tau = r_r c2 by least squares on the pin's charge normalised to its value at the window's end; "
            "the written network averages c1 and c2 tau over the two edges",
            "units: c1, c2 in F, r_r in ohm, tau in s; rms is a share of (c1 + c2) times the swing, of the "
            "written network on its worse edge"]


def fit_pins(found_library, corner_name="tt", build="build", runs_folder="build/runs", job_count=None):
    """Every input's own fits per edge and its written network, by CELL/PIN."""
    vdd = kit.corner(corner_name).vdd
    items = contexts(found_library)
    decks = [deck(context, corner_name, build, runs_folder) for context in items]
    results = jobs.run_all(decks, job_count, label="receivers")
    times = sample_times()

    found, fits = {}, {}
    for context, result in zip(items, results):
        where = result.folder / "deck.sp"
        outputs = [measure.node(pin) for pin, _ in arcs.cell(context.cell).outputs]
        name = f"{context.cell}/{context.pin}"
        total = total_of(found_library, context.cell, context.pin)
        sampled = samples(result.values, times, outputs, vdd, where)
        try:
            fitted = fit(sampled, total)
        except ReceiverFitError as error:
            raise ReceiverFitError(f"{where}: {error}") from None
        found.setdefault(name, {})[context.edge] = sampled
        fits.setdefault(name, {})[context.edge] = fitted

    pins = {}
    for name in found:
        cell, pin = name.split("/")
        pins[name] = pin_entry(fits[name], found[name], total_of(found_library, cell, pin), name)
    return pins


def write_models(liberty_path, out_path, corner_name, build, runs_folder, jobs, command):
    """The receiver model file of every input pin in the Liberty; returns its path."""
    found_library = library.load(liberty_path)
    pins = fit_pins(found_library, corner_name, build, runs_folder, jobs)
    text = json.dumps({"about": about(command, corner_name), "corner": corner_name, "pins": pins}, indent=1) + "\n"
    models.parse(text, str(out_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
