import collections
import dataclasses
import functools
import hashlib
import math
import statistics
import subprocess
from pathlib import Path

from .. import jobs, kit, library as liberty, opensta, receivers as receiver_models, spice
from ..char import arcs, measure
from ..rc import loads, net as nets, netgen
from ..write import names, spef, tcl
from . import ac

EDGES = ("rise", "fall")  # victim net edge
WORDS = ("quiet", "same", "opposite")
SKEWS = (-1.0, -0.5, 0.0, 0.5, 1.0)  # in victim driver output slews, aggressor output 50% after the victim's
GLITCHES = {"low": "rise", "high": "fall"}  # victim level held, aggressor net edge
PARASITICS = ("detailed", "receivers", "reduced")  # as extracted, with receiver models, the mode's reduced model
LOAD_MODEL = "elmore"
RECEIVERS = Path("liberty/receivers_tt.json")

# DECK
RECEIVER_LOAD = 1e-15  # F on every receiver output
SETTLE = 100e-12  # s before the first edge where no flop must store a value
MARGIN = 5e-12  # s between the settling time and the first ramp
TAIL = 50e-12  # s after the latest expected crossing
TAIL_SLEWS = 2  # slowest slews after the latest expected crossing

PICO = 1e-12


class DriftError(Exception):
    pass


# TIME STEP
# The step is left to ngspice's truncation-error control under a maximum of 10 ps, at trtol=0.2 where ngspice's default
# is 7. A fixed maximum of a 25th of the fastest ramp over the whole window, flop preamble included, cost 7.6 s a deck
# on average. The rule was chosen on the first 12 kept nets of the training range against the same decks at a fixed
# maximum of a 100th of the fastest ramp (REFERENCE): every arrival and slew within 0.5% or 0.1 ps, every glitch peak
# within 0.5% or 0.001 vdd. trtol=1 and 0.5 missed at driver pins whose waveform levels off just past 50%, where the
# crossing falls between two long steps. A reference at a quarter of the rule's own maximum would show nothing,
# because at a fast edge the controlled step is already below that. trtol goes in the deck's .options line, so that
# the run cache sees it.
# ngspice's first step is a tenth of the .tran print step. From uic the inner nodes of the receivers, which start at
# 0 V, move within femtoseconds, and a first step of 0.09 to 0.1 ps stalled ("timestep too small" at 9 to 10 fs) at
# trtol=1 and below, and on one training net at the old rule's trtol of 7, so a controlled rule starts at 1 fs.
@dataclasses.dataclass(frozen=True)
class Step:
    largest: float | None  # s, or None for a share of measure.max_step (a 25th of the fastest ramp, 0.05 to 1 ps)
    trtol: float
    share: float = 1.0
    first: float | None = None  # s, the .tran print step; None for the smaller of the maximum and measure.max_step

    def maximum(self, fastest_slew):
        return self.largest if self.largest is not None else measure.max_step(fastest_slew, self.share)

    def print_step(self, fastest_slew):
        return self.first if self.first is not None else min(self.maximum(fastest_slew), measure.max_step(fastest_slew))

    @property
    def name(self):
        if self.largest is not None:
            return f"{self.largest / PICO:g} ps, trtol {self.trtol:g}"
        return f"{25 / self.share:g}th of the fastest ramp, trtol {self.trtol:g}"


FIRST_STEP = 1e-14  # s, print step of a controlled rule
STEP = Step(10e-12, 0.2, first=FIRST_STEP)
FIXED = Step(None, 7.0)  # the rule before truncation-error control
REFERENCE = Step(None, 1.0, 0.25)


@dataclasses.dataclass(frozen=True)
class Run:
    """One transient of a net: a victim edge in a mode at a skew, or a glitch with the victim held at a level."""

    edge: str  # rise or fall of the victim net; for a glitch, the level held: low or high
    mode: str  # quiet, same, opposite or glitch
    skew: float = 0.0  # victim driver output slews

    @property
    def name(self):
        if self.mode == "glitch":
            return f"victim held {self.edge}, aggressors {GLITCHES[self.edge]}"
        return f"victim {self.edge}, {self.mode}" + (f", skew {self.skew:+g} slew" if self.mode != "quiet" else "")


def runs():
    """Quiet at zero skew, same and opposite at every skew, for both victim edges, then the two glitches."""
    found = []
    for edge in EDGES:
        found.append(Run(edge, "quiet"))
        found += [Run(edge, word, skew) for word in ("same", "opposite") for skew in SKEWS]
    return found + [Run(level, "glitch") for level in GLITCHES]


def aggressor_edge(run):
    if run.mode == "glitch":
        return GLITCHES[run.edge]
    if run.mode == "quiet":
        return None
    return run.edge if run.mode == "same" else other(run.edge)


def other(edge):
    return "fall" if edge == "rise" else "rise"


def level(edge, after):
    """The net's level before (after False) or after an edge."""
    return int((edge == "rise") == after)


# OPENSTA
def sta_figures(found, library, liberty_path, folder, command, receivers):
    """OpenSTA's arrivals and slews at every driver and receiver pin: with the detailed SPEF as an extractor gives it
    (OpenSTA adds each pin's Liberty capacitance), with the detailed SPEF carrying the receiver models, and with the
    reduced model of each mode (load model elmore, receiver models inside). Each driver input switches at 0 with its
    net file's slew."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    detailed = folder / "detailed.spef"
    detailed.write_text(spef.detailed(found, library, command))
    figures = {"detailed": opensta.net_arrivals(found, library, liberty_path, folder / "detailed", command, spef=detailed)}
    included = folder / "detailed_receivers.spef"
    included.write_text(spef.detailed(found, library, command, receivers=receivers))
    figures["receivers"] = opensta.net_arrivals(found, library, liberty_path, folder / "detailed_receivers", command,
                                                spef=opensta.Spef(included, pin_cap_included=True))
    reductions = spef.Reductions(found, library, LOAD_MODEL, receivers=receivers)
    for word in WORDS:
        commands = folder / f"reduced_{word}.tcl"
        commands.write_text(tcl.reduced(reductions, word, command))
        figures[word] = opensta.net_arrivals(found, library, liberty_path, folder / f"reduced_{word}", command,
                                             parasitics=commands)
    return figures


def pin_figure(figures, pin, name):
    value = figures.get(pin, {}).get(name)
    if value is None or not math.isfinite(value):
        raise DriftError(f"OpenSTA gave no {name} at {pin}")
    return value


# PLACEMENT
@dataclasses.dataclass(frozen=True)
class Placement:
    """Input ramp 50% times of one run, from OpenSTA's driver arrivals with the mode's reduced model."""

    victim: float  # s
    aggressors: dict  # tree name to s, for aggressors that switch
    begin: float  # s, end of the settling time and start of every measure
    stop: float  # s


def edge_of(tree, net_edge, library):
    """The driver input's edge (rise or fall) that gives net_edge on the tree, from the levels that the deck sets; a
    flop's clock always rises."""
    cell = arcs.cell(tree.root.cell)
    if cell.storage:
        return "rise"
    output, _, _ = library.output(tree.root.cell, tree.root.input_pin)
    return "fall" if input_level(cell, tree.root.input_pin, output.name, level(net_edge, False)) else "rise"


def aggressor_time(victim_time, victim_arrival, victim_slew, skew, aggressor_arrival):
    """The aggressor input's 50% time that puts its driver's output 50% point at the victim driver's plus the skew."""
    return victim_time + victim_arrival + skew * victim_slew - aggressor_arrival


def place(found, library, figures, net_edge):
    """Every run's ramp times for one victim edge; the victim's input lands at one time in every run of the edge, early
    enough that the earliest aggressor ramp starts after the settling time."""
    victim = found.tree("victim")
    aggressors = [tree for tree in found.trees if tree.name != "victim"]
    for tree in aggressors:
        if arcs.cell(tree.root.cell).storage:
            raise DriftError(f"net {found.name}: aggressor {tree.name} is driven by a flop ({tree.root.cell})")
    begin = settled(victim)
    victim_pin = names.driver_pin(victim, library)

    lead = measure.ramp(victim.root.input_slew) / 2
    offsets = {}  # (run, tree) to the aggressor's 50% time less the victim's
    for run in runs():
        if run.mode not in ("same", "opposite") or run.edge != net_edge:
            continue
        arrival = pin_figure(figures[run.mode], victim_pin, f"arrival_max_{net_edge}")
        slew = pin_figure(figures[run.mode], victim_pin, f"slew_max_{net_edge}")
        for tree in aggressors:
            theirs = pin_figure(figures[run.mode], names.driver_pin(tree, library), f"arrival_max_{aggressor_edge(run)}")
            offset = aggressor_time(0.0, arrival, slew, run.skew, theirs)
            offsets[(run, tree.name)] = offset
            lead = max(lead, measure.ramp(tree.root.input_slew) / 2 - offset)
    victim_time = begin + MARGIN + lead
    placements = {}
    for run in runs():
        if run.edge != net_edge or run.mode == "glitch":
            continue
        times = {tree.name: victim_time + offsets[(run, tree.name)] for tree in aggressors if (run, tree.name) in offsets}
        placements[run] = Placement(victim_time, times, begin, stop_time(figures, max([victim_time, *times.values()])))
    return placements


def place_glitch(found, library, figures, held):
    """Aggressor ramps of a glitch run, every aggressor output 50% point at one time."""
    aggressors = [tree for tree in found.trees if tree.name != "victim"]
    begin = settled(found.tree("victim"))
    edge = GLITCHES[held]
    arrivals = {tree.name: pin_figure(figures["quiet"], names.driver_pin(tree, library), f"arrival_max_{edge}")
                for tree in aggressors}
    middle = begin + MARGIN + max([0.0] + [measure.ramp(tree.root.input_slew) / 2 + arrivals[tree.name] for tree in aggressors])
    return Placement(math.nan, {name: middle - arrival for name, arrival in arrivals.items()}, begin,
                     stop_time(figures, middle))


def stop_time(figures, latest_input):
    """The latest input edge, then OpenSTA's latest arrival over every file and pin and a few of its slowest slews."""
    arrivals = [value for pins in figures.values() for pin in pins.values() for name, value in pin.items()
                if name.startswith("arrival") and value is not None]
    slews = [value for pins in figures.values() for pin in pins.values() for name, value in pin.items()
             if name.startswith("slew") and value is not None]
    if not arrivals or not slews:
        raise DriftError("OpenSTA gave no arrival or slew to set the stop time by")
    return latest_input + max(arrivals) + TAIL_SLEWS * max(slews) + TAIL


# DECK
def cells_file(found, build):
    """One include of every kit cell the net uses."""
    return kit_cells({tree.root.cell for tree in found.trees} | {sink.cell for tree in found.trees for sink in tree.sinks},
                     build, "net")


def kit_cells(names, build, prefix):
    """One include of the kit cells named, in a file named by prefix and the cells."""
    used = sorted(set(names))
    text = "".join(kit.extract_cell(cell, build).read_text() + "\n" for cell in used)
    folder = Path(build) / "cells"
    path = folder / f"{prefix}_{hashlib.sha256(' '.join(used).encode()).hexdigest()[:12]}.sp"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def instance(name, cell, connected):
    """An instance line with the kit's port order; supplies by name, and every port must be connected."""
    ports = []
    for port in kit.ports(cell):
        if port == "VDD":
            ports.append("vdd")
        elif port == "VSS":
            ports.append("vss")
        elif port in connected:
            ports.append(connected[port])
        else:
            raise DriftError(f"instance {name} of {cell}: port {port} is not connected")
    return f"x{name} {' '.join(ports)} {cell}"


def combinational_level(cell, pin, output, value):
    """The level of an output with pin at value and every other input high."""
    levels = {input_pin: 1 for input_pin in cell.inputs} | {pin: value}
    return arcs.evaluate(cell.functions[output], levels)


def input_level(cell, pin, output, net_level):
    """The level of a combinational driver's input that gives its output net_level, other inputs high."""
    found = [value for value in (0, 1) if combinational_level(cell, pin, output, value) == net_level]
    if len(found) != 1:
        raise DriftError(f"{cell.name}: {pin} does not set {output} with the other inputs high")
    return found[0]


@dataclasses.dataclass
class Spelled:
    """SPICE node names of a sectioned net, each tree's nodes as t<tree>n<k>."""

    nodes: dict  # (tree, node) to SPICE name
    cards: list


def network(found, sections=nets.section_count):
    """The net's wires with every line in pi sections, node capacitances as given (wire alone)."""
    cut = nets.sectioned(found, sections)
    spelled = {}
    for number, tree in enumerate(cut.trees):
        for index, (node, _) in enumerate(tree.nodes):
            spelled[(tree.name, node)] = f"t{number}n{index}"
    return cut, Spelled(spelled, ac.element_cards(cut, spelled))


def deck(found, library, run, placement, corner_name="tt", build="build", runs_folder="build/runs", sections=nets.section_count,
         step=STEP):
    """The transient of one run: drivers, aggressor drivers and receivers from the kit, the net's wires sectioned."""
    if found.pin_capacitance != "from_liberty":
        raise DriftError(f"net {found.name}: its node capacitances include the receiver pins, which the deck's cells bring")
    names.check(found)
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    cut, spelled = network(found, sections)
    victim = found.tree("victim")
    aggressor = aggressor_edge(run)

    sources, instances, initial, slews = [], [], [], []
    net_levels = {}
    for position, tree in enumerate(found.trees):
        cell = arcs.cell(tree.root.cell)
        output, _, _ = library.output(tree.root.cell, tree.root.input_pin)
        root = spelled.nodes[(tree.name, tree.root.node)]
        pins = {output.name: root}
        driven = f"in{position}"
        slew = tree.root.input_slew

        # victim driver
        if tree.name == "victim":
            held = run.mode == "glitch"
            first = 0 if held and run.edge == "low" else 1 if held else level(run.edge, False)
            net_levels[tree.name] = first
            if cell.storage:
                waves, _ = flop_waves(cell, output.name, first, None if held else 1 - first, vdd)
                if not held:
                    waves[cell.storage.clock].edge(placement.victim, 1, slew)
                for pin in cell.inputs:
                    node = driven if pin == cell.storage.clock else f"{driven}{pin.lower()}"
                    sources.append(f"v{position}{pin.lower()} {node} 0 pwl({waves[pin].text()})")
                    pins[pin] = node
            else:
                value = input_level(cell, tree.root.input_pin, output.name, first)
                wave = measure.Wave(value, vdd)
                if not held:
                    wave.edge(placement.victim, 1 - value, slew)
                sources.append(f"v{position} {driven} 0 pwl({wave.text()})")
                pins |= side_pins(cell, tree.root.input_pin, driven)
            slews.append(slew)

        # aggressor drivers
        else:
            switching = aggressor is not None
            first = level(aggressor, False) if switching else 0
            net_levels[tree.name] = first
            value = input_level(cell, tree.root.input_pin, output.name, first)
            wave = measure.Wave(value, vdd)
            if switching:
                wave.edge(placement.aggressors[tree.name], 1 - value, slew)
                slews.append(slew)
            sources.append(f"v{position} {driven} 0 pwl({wave.text()})")
            pins |= side_pins(cell, tree.root.input_pin, driven)
        instances.append(instance(names.driver(tree), tree.root.cell, pins))

        # receivers
        for index, sink in enumerate(tree.sinks):
            try:
                library.input_capacitance(sink.cell, sink.pin)
            except liberty.LibraryError as error:
                raise DriftError(f"net {found.name}, tree {tree.name}, sink {sink.node}: {error}") from None
            receiver = arcs.cell(sink.cell)
            connected = {pin: "vdd" for pin in receiver.inputs} | {sink.pin: spelled.nodes[(tree.name, sink.node)]}
            for pin, _ in receiver.outputs:
                node = f"o{position}r{index}{pin.lower()}"
                connected[pin] = node
                instances.append(f"cl{position}r{index}{pin.lower()} {node} 0 {number(RECEIVER_LOAD)}")
                if not receiver.storage:
                    initial.append(f".ic v({node})={number(combinational_level(receiver, sink.pin, pin, first) * vdd)}")
            instances.append(instance(names.receiver(tree, index), sink.cell, connected))

    # first levels of every net node
    for tree in cut.trees:
        initial += [f".ic v({spelled.nodes[(tree.name, node)]})={number(net_levels[tree.name] * vdd)}" for node, _ in tree.nodes]

    fastest = min(slews)
    return spice.deck("net", {"models": kit.model_card(corner_name), "cells": cells_file(found, build)}, runs_folder,
                      net=found.name, run=run.name, temp=number(corner.temp), vdd=number(vdd),
                      sources="\n".join(sources), cells_placed="\n".join(instances), network="\n".join(spelled.cards),
                      initial_conditions="\n".join(dict.fromkeys(initial)), trtol=number(step.trtol),
                      t_step=number(step.print_step(fastest)), t_max_step=number(step.maximum(fastest)),
                      t_stop=number(placement.stop), measures="\n".join(measures(found, library, run, placement, spelled, vdd)))


def side_pins(cell, pin, driven):
    return {input_pin: driven if input_pin == pin else "vdd" for input_pin in cell.inputs}


def flop_waves(cell, output, first, after, vdd):
    """Clock and data waves that store the value giving output the level first, then present the value that gives it
    after (None to hold), with the clock low; and the time they end."""
    value = arcs.stored(cell, {output: first})
    presented = value if after is None else arcs.stored(cell, {output: after})
    levels = {cell.storage.clock: 0} | arcs.storing(cell, presented) | arcs.outputs_of(cell, value)
    waves = {cell.storage.clock: measure.Wave(0, vdd)} | {pin: measure.Wave(level, vdd)
                                                          for pin, level in arcs.storing(cell, value).items()}
    return waves, measure.store(cell, waves, levels, 0.0)


def settled(victim):
    """The end of the settling time: SETTLE, or after a flop driver's preamble, SETTLE after its last edge. Both values
    the flop can store take the same preamble."""
    cell = arcs.cell(victim.root.cell)
    if not cell.storage:
        return SETTLE
    output = cell.outputs[0][0]
    return max(flop_waves(cell, output, first, 1 - first, 1.0)[1] for first in (0, 1)) + SETTLE


def measures(found, library, run, placement, spelled, vdd):
    number = spice.format_number
    victim = found.tree("victim")
    middle, low, high = number(vdd / 2), number(measure.SLEW_LOWER * vdd), number(measure.SLEW_UPPER * vdd)
    begin = number(placement.begin)
    lines = []
    if run.mode == "glitch":
        kind = "max" if run.edge == "low" else "min"
        for index, sink in enumerate(victim.sinks):
            lines.append(f".meas tran peak_{index} {kind} v({spelled.nodes[('victim', sink.node)]}) from={begin} "
                         f"to={number(placement.stop)}")
        return lines

    # arrivals from the driver input's 50% point, the last crossing of each node
    position = [tree.name for tree in found.trees].index("victim")
    input_edge = edge_of(victim, run.edge, library)
    trigger = f"trig v(in{position}) val={middle} {input_edge}=1 td={begin}"
    edge = run.edge
    ends = (low, high) if edge == "rise" else (high, low)
    places = [("driver", spelled.nodes[("victim", victim.root.node)])]
    places += [(f"sink_{index}", spelled.nodes[("victim", sink.node)]) for index, sink in enumerate(victim.sinks)]
    for label, node in places:
        lines.append(f".meas tran arrival_{label} {trigger} targ v({node}) val={middle} {edge}=last")
        lines.append(f".meas tran slew_{label} trig v({node}) val={ends[0]} {edge}=last targ v({node}) val={ends[1]} {edge}=last")
    return lines


# FIGURES
def extreme(word, values):
    """The mode's figure from (skew, arrival) pairs: the latest for opposite, the earliest for same, the zero-skew run for
    quiet. Of equal arrivals the first stands."""
    if not values:
        raise DriftError(f"no run to take the {word} figure from")
    if word == "quiet":
        found = [item for item in values if item[0] == 0]
        if len(found) != 1:
            raise DriftError(f"quiet needs exactly one zero-skew run, found {len(found)}")
        return found[0]
    if word not in ("same", "opposite"):
        raise DriftError(f"unknown mode '{word}'")
    best = values[0]
    for item in values[1:]:
        if (item[1] > best[1]) if word == "opposite" else (item[1] < best[1]):
            best = item
    return best


def worst(values):
    """The value of greatest magnitude, its sign kept; of equal magnitudes the first stands."""
    if not values:
        raise DriftError("no value to take the worst of")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


# RUNS OF A NET
def decks(found, library, figures, corner_name="tt", build="build", runs_folder="build/runs", sections=nets.section_count,
          step=STEP):
    """Every run's deck, placed from OpenSTA's figures."""
    placements = {}
    for edge in EDGES:
        placements |= place(found, library, figures, edge)
    for held in GLITCHES:
        placements[Run(held, "glitch")] = place_glitch(found, library, figures, held)
    return {run: deck(found, library, run, placements[run], corner_name, build, runs_folder, sections, step)
            for run in runs()}


def spice_values(found, run, values, vdd):
    """A run's figures by place: (arrival, slew) in s at the driver and each victim sink, or each sink's glitch peak
    as a share of vdd."""
    victim = found.tree("victim")
    places = [(f"sink_{index}", index) for index in range(len(victim.sinks))]
    if run.mode == "glitch":
        return {index: (values[f"peak_{index}"] / vdd if run.edge == "low" else 1 - values[f"peak_{index}"] / vdd)
                for label, index in places}
    return {place: (values[f"arrival_{label}"], values[f"slew_{label}"]) for label, place in [("driver", "driver")] + places}


# COMPARISON
@dataclasses.dataclass(frozen=True)
class Row:
    """One victim pin in one mode and edge: ngspice's figure against OpenSTA's arrival with each parasitics file."""

    net: str
    edge: str
    mode: str
    pin: str  # driver pin, or a receiver input
    skew: float  # of the run that gives ngspice's figure
    spice_arrival: float  # s, from the victim driver input's 50% point
    spice_slew: float  # s
    detailed: float  # s, OpenSTA with the detailed SPEF as extracted
    receivers: float  # s, OpenSTA with the detailed SPEF and receiver models
    reduced: float  # s, OpenSTA with the mode's reduced model
    slowest: float = math.nan  # s, the pin's largest ngspice slew over every run of the mode and edge
    max_transition: float = math.nan  # s, of a receiver pin

    @property
    def receiver(self):
        return not self.pin.startswith("d_")

    def error(self, parasitics):
        return getattr(self, parasitics) - self.spice_arrival

    def error_pct(self, parasitics):
        return 100 * self.error(parasitics) / self.spice_arrival


@dataclasses.dataclass(frozen=True)
class Glitch:
    net: str
    held: str  # low or high
    pin: str
    peak: float  # share of vdd


def net_rows(found, library, figures, results, vdd):
    """Rows of one net from OpenSTA's figures and the ngspice values of each run (run to measure values)."""
    victim = found.tree("victim")
    pins = {"driver": names.driver_pin(victim, library)} | {index: names.sink_pin(victim, index)
                                                            for index in range(len(victim.sinks))}
    values = {run: spice_values(found, run, result, vdd) for run, result in results.items()}
    limits = {pin: library.max_transition(victim.sinks[place].cell, victim.sinks[place].pin)
              for place, pin in pins.items() if place != "driver"}
    rows, glitches = [], []
    for edge in EDGES:
        for word in WORDS:
            taken = [run for run in runs() if run.edge == edge and run.mode == word]
            if not taken:
                raise DriftError(f"net {found.name}: no {word} run of the {edge} edge")
            for place, pin in pins.items():
                missing = [run.name for run in taken if run not in values]
                if missing:
                    raise DriftError(f"net {found.name}: no ngspice figures for {', '.join(missing)}")
                skew, arrival = extreme(word, [(run.skew, values[run][place][0]) for run in taken])
                slew = next(values[run][place][1] for run in taken if run.skew == skew)
                rows.append(Row(found.name, edge, word, pin, skew, arrival, slew,
                                pin_figure(figures["detailed"], pin, f"arrival_max_{edge}"),
                                pin_figure(figures["receivers"], pin, f"arrival_max_{edge}"),
                                pin_figure(figures[word], pin, f"arrival_max_{edge}"),
                                max(values[run][place][1] for run in taken), limits.get(pin, math.nan)))
    for held in GLITCHES:
        run = Run(held, "glitch")
        if run not in values:
            raise DriftError(f"net {found.name}: no ngspice figures for {run.name}")
        glitches += [Glitch(found.name, held, pins[index], peak) for index, peak in values[run].items()]
    return rows, glitches


# SUMMARY
def spec_figures(rows):
    """Worst and median signed error (%) of OpenSTA at the victim's receivers per mode, both edges together, as the
    drift bench prints them for signoff."""
    figures = {}
    for word in WORDS:
        for parasitics in PARASITICS:
            errors = [row.error_pct(parasitics) for row in rows if row.receiver and row.mode == word]
            figures[f"drift_{word}_{parasitics}_worst_pct"] = worst(errors)
            figures[f"drift_{word}_{parasitics}_median_pct"] = median(errors)
    return figures


def median(values):
    if not values:
        raise DriftError("no value to take the median of")
    return statistics.median(values)


COLUMNS = ("net", "edge", "mode", "pin", "skew", "spice_arrival_ps", "spice_slew_ps", "detailed_ps", "receivers_ps",
           "reduced_ps", "detailed_error_ps", "receivers_error_ps", "reduced_error_ps", "detailed_error_pct",
           "receivers_error_pct", "reduced_error_pct", "spice_slowest_slew_ps", "max_transition_ps")


def csv_text(rows):
    lines = [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join([row.net, row.edge, row.mode, row.pin, f"{row.skew:g}"]
                              + [f"{value / PICO:.4f}" for value in (row.spice_arrival, row.spice_slew,
                                                                     *(getattr(row, name) for name in PARASITICS),
                                                                     *(row.error(name) for name in PARASITICS))]
                              + [f"{row.error_pct(name):.4f}" for name in PARASITICS]
                              + [f"{value / PICO:.4f}" for value in (row.slowest, row.max_transition)]))
    return "\n".join(lines) + "\n"


def table(rows):
    """Median and worst signed error of OpenSTA against ngspice at the receivers, per mode and edge."""
    heads = [f"{name} {figure}" for name in PARASITICS for figure in ("median %", "worst %", "worst ps")]
    lines = ["| mode | edge | receivers | " + " | ".join(heads) + " |", "|---|---|---:|" + "---:|" * len(heads)]
    for word in WORDS:
        for edge in EDGES:
            chosen = [row for row in rows if row.receiver and row.mode == word and row.edge == edge]
            if not chosen:
                raise DriftError(f"no receiver row in the {word} mode, {edge} edge")
            cells = []
            for name in PARASITICS:
                cells += [f"{median([row.error_pct(name) for row in chosen]):+.2f}",
                          f"{worst([row.error_pct(name) for row in chosen]):+.2f}",
                          f"{worst([row.error(name) for row in chosen]) / PICO:+.2f}"]
            lines.append(f"| {word} | {edge} | {len(chosen)} | " + " | ".join(cells) + " |")
    return lines


def range_misses(rows):
    """Receiver rows whose ngspice slew leaves the receiver's tables in some run, one row for each pin, edge and mode."""
    for row in rows:
        if row.receiver and not (math.isfinite(row.slowest) and math.isfinite(row.max_transition)):
            raise DriftError(f"net {row.net}, {row.pin}, {row.mode} {row.edge}: no slowest slew or max_transition")
    return [row for row in rows if row.receiver and row.slowest > row.max_transition]


def range_lines(rows):
    misses = range_misses(rows)
    if not misses:
        return ["Every victim receiver's ngspice slew stays within its max_transition in every run."]
    lines = ["Victim receivers whose ngspice slew passes their max_transition in some run:", "",
             "| net | edge | mode | pin | largest slew ps | max_transition ps |", "|---|---|---|---|---:|---:|"]
    return lines + [f"| {row.net} | {row.edge} | {row.mode} | {row.pin} | {row.slowest / PICO:.1f} "
                    f"| {row.max_transition / PICO:.1f} |" for row in misses]


def glitch_table(glitches):
    lines = ["| victim held | receivers | median peak (vdd) | largest peak (vdd) |", "|---|---:|---:|---:|"]
    for held, edge in GLITCHES.items():
        peaks = [item.peak for item in glitches if item.held == held]
        if not peaks:
            raise DriftError(f"no glitch with the victim held {held}")
        lines.append(f"| {held}, aggressors {edge} | {len(peaks)} | {median(peaks):.4f} | {max(peaks):.4f} |")
    return lines


# NETS
@functools.cache
def library_at(path):
    return liberty.load(path)


@functools.cache
def receivers_at(path):
    return receiver_models.load(path)


def sta_job(item):
    found, liberty_path, receivers_path, folder, command = item
    return sta_figures(found, library_at(str(liberty_path)), liberty_path, folder, command, receivers_at(str(receivers_path)))


def measure_nets(found_nets, liberty_path, folder, command, corner_name="tt", build="build", runs_folder="build/runs",
                 jobs_count=None, receivers_path=RECEIVERS):
    """OpenSTA on every net, then every net's ngspice runs through the job runner; rows and glitches of all nets."""
    library = library_at(str(liberty_path))
    folder = Path(folder)
    for found in found_nets:
        loads.check_range(found, library)
    figures = jobs.map_all(sta_job, [(found, Path(liberty_path), Path(receivers_path), folder / found.name, command)
                                     for found in found_nets], jobs_count, label="opensta")
    work = [(found, figure, decks(found, library, figure, corner_name, build, runs_folder))
            for found, figure in zip(found_nets, figures)]
    results = iter(jobs.run_all([item for *_, placed in work for item in placed.values()], jobs_count, label="ngspice"))
    rows, glitches = [], []
    vdd = kit.corner(corner_name).vdd
    for found, figure, placed in work:
        found_rows, found_glitches = net_rows(found, library, figure, {run: next(results).values for run in placed}, vdd)
        rows += found_rows
        glitches += found_glitches
    return rows, glitches


def drawn_nets(first, last, library):
    """The nets of seeds first to last that lie within the characterised range, and the count rejected per reason."""
    kept, reasons = [], collections.Counter()
    for seed in range(first, last + 1):
        drawn = netgen.draw_net(seed)
        found = loads.violations(drawn, library)
        if found:
            reasons.update({netgen.reason(violation) for violation in found})
        else:
            kept.append(drawn)
    return kept, reasons


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def summary(rows, glitches, about):
    lines = ["# Drift of OpenSTA against ngspice", ""] + [f"- {line}" for line in about] + [""]
    lines += ["Signed error of OpenSTA's receiver arrival against ngspice, (OpenSTA - ngspice) / ngspice. ngspice's figure "
              "is the latest arrival over the five skews in the opposite mode, the earliest in the same mode and the "
              "zero-skew run in the quiet mode.", ""]
    lines += table(rows) + ["", "Glitch peak at the victim's receivers, ngspice:", ""] + glitch_table(glitches)
    lines += [""] + range_lines(rows)
    return "\n".join(lines) + "\n"
