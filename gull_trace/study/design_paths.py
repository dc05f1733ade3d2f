import dataclasses
import itertools
import json
import math
import os
from pathlib import Path

from .. import jobs, kit, library as liberty, opensta, receivers as receiver_models, spice, synthesis
from ..char import arcs, measure
from ..write import design, receivers as receiver_spef_writer
from . import drift

DESIGNS = Path("tests/cases/designs")
PATH_LIST = DESIGNS / "paths.json"
LIBERTY = Path("liberty/gull_asap7_tt.lib")
RECEIVERS = Path("liberty/receivers_tt.json")
FIELDS = ("name", "design", "top", "clock", "rule")
RULES = {
    "longest": "OpenSTA's worst setup path from a register clock pin to a register data pin",
    "widest": "OpenSTA's worst setup path among the register paths through the net with the most pins (ports counted, "
              "clock nets left out, ties broken by net name)",
}
OWN_ARCS = {"pins_alone": "pins_alone_own_arcs", "receivers": "receivers_own_arcs"}  # no slew merged from side arcs

# OPENSTA
CLOCK_SLEW = 20e-12  # s, set_clock_transition, and the launch clock's ramp in the deck
PERIOD = 10e-9  # s, long enough that no path of the list fails setup
KIT_LIBERTY = "platforms/asap7/lib/NLDM"
KIT_FILES = ("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz", "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
             "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")
# the kit's SIMPLE file puts timing groups under output pins of cells we do not use (OpenSTA message 1212)
KIT_QUIET = ("1212",)

# DECK
SETTLE = 100e-12  # s after the preamble before the launch edge
MARGIN = 5e-12  # s between the settling time and the launch ramp
STOP_SHARE = 1.25  # of OpenSTA's arrival with pins alone
TAIL_SLEWS = 2  # slowest path slews after that
TAIL = 50e-12  # s

PICO = 1e-12


class DesignPathError(Exception):
    pass


# TIME STEP
# The step is left to ngspice's truncation-error control under a maximum of 10 ps at trtol=0.2, the net bench's rule.
# On the four paths of the list it was checked against the same decks at a quarter of both (2.5 ps, trtol=0.05) and at
# a fixed maximum of a 100th of the fastest ramp (0.125 ps, trtol=1): every path node's arrival within 0.03% and slew
# within 0.33% of either. ngspice takes its first step from the print step, and from uic the inner nodes of the cells
# move within femtoseconds, so the print step is 10 fs.
STEP = drift.STEP
REFERENCE = drift.Step(2.5e-12, 0.05, first=drift.FIRST_STEP)


# PATH LIST
@dataclasses.dataclass(frozen=True)
class Entry:
    name: str
    design: Path
    top: str
    clock: str
    rule: str


def parse_list(text, source, designs=None):
    """The entries of a path list: {"paths": [{"name", "design", "top", "clock", "rule"}, ...]}, design files relative to
    designs (default: the list's own folder)."""
    designs = Path(designs) if designs is not None else Path(source).parent
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignPathError(f"{source}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(document, dict) or set(document) - {"about", "paths"} or not isinstance(document.get("paths"), list):
        raise DesignPathError(f"{source}: expected an object with a 'paths' list (and an optional 'about')")
    if not document["paths"]:
        raise DesignPathError(f"{source}: the path list is empty")
    entries = []
    for index, item in enumerate(document["paths"]):
        where = f"{source}: paths[{index}]"
        if not isinstance(item, dict):
            raise DesignPathError(f"{where}: not an object")
        missing = [field for field in FIELDS if field not in item]
        unknown = sorted(set(item) - set(FIELDS))
        if missing or unknown:
            raise DesignPathError(f"{where}: " + "; ".join(([f"missing {', '.join(missing)}"] if missing else [])
                                                          + ([f"unknown {', '.join(unknown)}"] if unknown else [])))
        if not all(isinstance(item[field], str) and item[field] for field in FIELDS):
            raise DesignPathError(f"{where}: {', '.join(FIELDS)} must be non-empty strings")
        if item["rule"] not in RULES:
            raise DesignPathError(f"{where}: unknown rule '{item['rule']}' ({', '.join(RULES)})")
        design_file = designs / item["design"]
        if not design_file.is_file():
            raise DesignPathError(f"{where}: design {design_file} is missing")
        entries.append(Entry(item["name"], design_file, item["top"], item["clock"], item["rule"]))
    names = [entry.name for entry in entries]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DesignPathError(f"{source}: path names used twice: {', '.join(repeated)}")
    return entries


def read_list(path=PATH_LIST):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DesignPathError(f"{path}: cannot read: {error.strerror}") from None
    return parse_list(text, path)


# PATHS AS OPENSTA GIVES THEM
@dataclasses.dataclass(frozen=True)
class Point:
    pin: str
    instance: str
    cell: str
    port: str  # the pin's name on its cell
    direction: str
    net: str
    edge: str  # rise or fall
    arrival: float  # s, from the launch clock edge
    slew: float  # s, the pin's worst for the edge


@dataclasses.dataclass(frozen=True)
class Pin:
    pin: str
    instance: str
    cell: str
    port: str
    direction: str


@dataclasses.dataclass(frozen=True)
class TimedPath:
    rule: str
    net: str  # the net of a widest path, else ""
    points: tuple
    instances: dict  # name to (cell, {port: net})
    nets: dict  # name to (pins, ports)

    @property
    def capture(self):
        return self.points[-1]

    @property
    def path_nets(self):
        return list(dict.fromkeys(point.net for point in self.points))

    @property
    def cells(self):
        """Instances on the path, both flops counted."""
        return len(dict.fromkeys(point.instance for point in self.points))

    def pin_count(self, net):
        pins, ports = self.nets[net]
        return len(pins) + len(ports)

    @property
    def widest(self):
        """The most pins on one path net, ports counted."""
        return max(self.pin_count(net) for net in self.path_nets)

    def through(self):
        return [(point.pin, point.edge) for point in self.points]


def parse_path(text, source):
    try:
        document = json.loads(text)
        points = tuple(Point(item["pin"], item["instance"], item["cell"], item["port"], item["direction"], item["net"],
                             item["edge"], float(item["arrival"]) * PICO, float(item["slew"]) * PICO)
                       for item in document["points"])
        instances = {name: (entry["cell"], dict(entry["pins"])) for name, entry in document["instances"].items()}
        nets = {name: (tuple(Pin(pin["pin"], pin["instance"], pin["cell"], pin["port"], pin["direction"])
                             for pin in entry["pins"]), tuple(entry["ports"])) for name, entry in document["nets"].items()}
        rule, net = document["rule"], document["net"]
    except json.JSONDecodeError as error:
        raise DesignPathError(f"{source}: not valid JSON ({error.msg}, line {error.lineno})") from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DesignPathError(f"{source}: not a path as design_paths.tcl writes it ({type(error).__name__}: {error})") from None
    if not points:
        raise DesignPathError(f"{source}: the path has no points")
    for point in points:
        if point.edge not in ("rise", "fall") or not (math.isfinite(point.arrival) and math.isfinite(point.slew)):
            raise DesignPathError(f"{source}: point {point.pin} has edge '{point.edge}', arrival {point.arrival}, "
                                  f"slew {point.slew}")
        if point.net not in nets:
            raise DesignPathError(f"{source}: point {point.pin} is on net {point.net}, which the file does not describe")
    return TimedPath(rule, net, points, instances, nets)


def timed_path(folder, liberties, netlist, top, clock, rule, through=(), spef_reads=(), quiet=(), own_arcs=False):
    """OpenSTA's path by rule (longest, widest, or through: the given (pin, edge) points in order), with its
    connectivity. With own_arcs a through path is timed with the arcs from its cells' other inputs disabled."""
    folder = Path(folder).resolve()
    result = folder / "path.json"
    result.unlink(missing_ok=True)
    reads = opensta.spef_reads(spef_reads)
    variables = {"liberties": opensta.tcl_list(Path(path).resolve() for path in liberties),
                 "quiet": " ".join(quiet), "netlist": Path(netlist).resolve(), "top": top, "clock": clock,
                 "period": PERIOD / PICO, "clock_slew": CLOCK_SLEW / PICO, "spef_reads": opensta.spef_words(reads),
                 "rule": rule, "through": " ".join(f"{pin} {edge}" for pin, edge in through), "own_arcs": int(own_arcs),
                 "result": result}
    opensta.run("design_paths.tcl", variables, folder)
    if not result.is_file():
        raise opensta.StaError(f"OpenSTA in {folder} wrote no {result.name}")
    return parse_path(result.read_text(), result)


def kit_liberties(flow_home=None):
    """The kit's TT RVT NLDM files of the cells we use, where the platform keeps them."""
    flow_home = Path(flow_home or os.environ.get("FLOW_HOME", ""))
    paths = [flow_home / KIT_LIBERTY / name for name in KIT_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise DesignPathError(f"the kit's Liberty is missing (FLOW_HOME): {', '.join(missing)}")
    return paths


# STAGES
@dataclasses.dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: Point | None  # None at the launch flop
    output: Point | None  # None at the capture flop


def stages(path):
    """The path's cells in order: the launch flop (clock to output), each cell from an input to its output, the
    capture flop's data pin."""
    points = list(path.points)
    first, last = points[0], points[-1]
    if first.direction != "output" or last.direction != "input":
        raise DesignPathError(f"path from {first.pin} to {last.pin}: it must start at a flop's output and end at a data pin")
    found = [Stage(first.instance, first.cell, None, first)]
    middle = points[1:-1]
    if len(middle) % 2:
        raise DesignPathError(f"path from {first.pin} to {last.pin}: its cells do not pair inputs with outputs")
    for entering, leaving in zip(middle[::2], middle[1::2]):
        if entering.instance != leaving.instance or (entering.direction, leaving.direction) != ("input", "output"):
            raise DesignPathError(f"path from {first.pin}: {entering.pin} and {leaving.pin} are not one cell's input "
                                  f"and output")
        found.append(Stage(entering.instance, entering.cell, entering, leaving))
    found.append(Stage(last.instance, last.cell, last, None))
    for stage in found:
        cell = kit_cell(stage.cell)
        if stage.input is None or stage.output is None:
            if not cell.storage or cell.storage.latch:
                raise DesignPathError(f"path from {first.pin}: {stage.instance} ({stage.cell}) at an end is not a flop")
        elif cell.storage:
            raise DesignPathError(f"path from {first.pin}: {stage.instance} ({stage.cell}) inside the path is a "
                                  f"storage cell")
    if last.port != kit_cell(last.cell).storage.data:
        raise DesignPathError(f"path from {first.pin}: it ends at {last.pin}, not at the flop's data pin")
    return found


def kit_cell(name):
    try:
        return arcs.cell(name)
    except arcs.CellError as error:
        raise DesignPathError(str(error)) from None


# LEVELS
def level(edge, after=False):
    """A node's level before (after False) or after an edge."""
    return int((edge == "rise") == after)


def holding(cell, pin, output):
    """Levels of the other inputs under which output follows pin, all high where that does."""
    others = [name for name in cell.inputs if name != pin]
    for levels in itertools.product((1, 0), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = (arcs.evaluate(cell.functions[output], side | {pin: value}) for value in (0, 1))
        if low != high:
            return side
    raise DesignPathError(f"{cell.name}: {output} never follows {pin}")


def fanout(path, library, instance, port):
    """Our Liberty capacitance of every cell input on the net that an instance's output drives."""
    _, pins = path.instances[instance]
    if port not in pins:
        raise DesignPathError(f"{instance}/{port} is not in OpenSTA's connectivity")
    net = pins[port]
    if not net:
        return 0.0
    if net not in path.nets:
        raise DesignPathError(f"{instance}/{port} drives net {net}, which OpenSTA's connectivity does not describe")
    loads, _ = path.nets[net]
    try:
        return sum(library.input_capacitance(load.cell, load.port) for load in loads if load.direction == "input")
    except liberty.LibraryError as error:
        raise DesignPathError(f"net {net}: {error}") from None


# DECK
def cells_file(names, build):
    return drift.kit_cells(names, build, "design")


def instance(name, cell, connected):
    try:
        return drift.instance(name, cell, connected)
    except drift.DriftError as error:
        raise DesignPathError(str(error)) from None


def rail(value):
    return "vdd" if value else "vss"


def launch_waves(cell, output, first, vdd):
    """Clock and data waves that store the value giving output the level first and then present the other value,
    with the clock low; and the time they end."""
    value = arcs.stored(cell, {output: first})
    presented = arcs.stored(cell, {output: 1 - first})
    levels = {cell.storage.clock: 0} | arcs.storing(cell, presented) | arcs.outputs_of(cell, value)
    waves = {cell.storage.clock: measure.Wave(0, vdd)} | {pin: measure.Wave(level, vdd)
                                                          for pin, level in arcs.storing(cell, value).items()}
    return waves, measure.store(cell, waves, levels, 0.0)


@dataclasses.dataclass(frozen=True)
class Timeline:
    begin: float  # s, end of the settling time
    launch: float  # s, the launch clock's 50% point
    stop: float  # s


def timeline(path, preamble_end):
    begin = preamble_end + SETTLE
    launch = begin + MARGIN + measure.ramp(CLOCK_SLEW) / 2
    slowest = max(point.slew for point in path.points)
    return Timeline(begin, launch, launch + STOP_SHARE * path.capture.arrival + TAIL_SLEWS * slowest + TAIL)


def receiver(name, cell, port, node, vdd, before, load):
    """A side receiver of a path node: its other inputs non-controlling, a flop clocked by the one clock, each output
    into its load. Returns (instance lines, initial conditions)."""
    number = spice.format_number
    lines, initial = [], []
    connected = {port: node}
    if cell.storage:
        storage = cell.storage
        if storage.latch or port == storage.clock:
            raise DesignPathError(f"{name}: {cell.name}/{port} on a path net is not a flop's data pin")
        side = dict(arcs.sensitising(cell, port)[0])
        connected |= {storage.clock: "clk"} | {pin: rail(value) for pin, value in side.items()}
        outputs = arcs.outputs_of(cell, arcs.next_value(cell, side | {port: before}))
    else:
        output = cell.outputs[0][0]
        side = holding(cell, port, output)
        connected |= {pin: rail(value) for pin, value in side.items()}
        outputs = {pin: arcs.evaluate(function, side | {port: before}) for pin, function in cell.outputs}
    for pin, value in outputs.items():
        out = f"{name}_{pin.lower()}"
        connected[pin] = out
        if load[pin] > 0:
            lines.append(f"c{out} {out} 0 {number(load[pin])}")
        initial.append(f".ic v({out})={number(value * vdd)}")
    lines.insert(0, instance(name, cell.name, connected))
    return lines, initial


def deck(name, path, library, corner_name="tt", build="build", runs_folder="build/runs", step=STEP):
    """The transient of one path: its cells and every other pin on its nets at transistor level, launched by one clock
    edge."""
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    number = spice.format_number
    found = stages(path)
    nodes = {net: f"p{index}" for index, net in enumerate(path.path_nets)}
    first_levels = {point.net: level(point.edge) for point in path.points}

    # launch flop and clock
    launch = found[0]
    cell = kit_cell(launch.cell)
    waves, preamble_end = launch_waves(cell, launch.output.port, first_levels[launch.output.net], vdd)
    times = timeline(path, preamble_end)
    clock = waves[cell.storage.clock].edge(times.launch, 1, CLOCK_SLEW)
    sources = [f"vclk clk 0 pwl({clock.text()})"]
    connected = {cell.storage.clock: "clk", launch.output.port: nodes[launch.output.net]}
    for pin, wave in waves.items():
        if pin != cell.storage.clock:
            sources.append(f"vlaunch_{pin.lower()} launch_{pin.lower()} 0 pwl({wave.text()})")
            connected[pin] = f"launch_{pin.lower()}"
    path_cells = [instance("launch", launch.cell, connected)]
    initial = [f".ic v({node})={number(first_levels[net] * vdd)}" for net, node in nodes.items()]
    side_cells = []

    # path cells
    on_path = {(stage.instance, stage.input.port) for stage in found if stage.input is not None}
    for index, stage in enumerate(found[1:], 1):
        cell = kit_cell(stage.cell)
        before = first_levels[stage.input.net]
        if stage.output is None:
            lines, conditions = receiver("capture", cell, stage.input.port, nodes[stage.input.net], vdd, before,
                                 {pin: fanout(path, library, stage.instance, pin) for pin, _ in cell.outputs})
            path_cells += lines
            initial += conditions
            continue
        side = holding(cell, stage.input.port, stage.output.port)
        for value in (0, 1):
            got = arcs.evaluate(cell.functions[stage.output.port], side | {stage.input.port: level(stage.input.edge, value)})
            if got != level(stage.output.edge, value):
                raise DesignPathError(f"{stage.instance} ({stage.cell}): OpenSTA's edges {stage.input.edge} at "
                                      f"{stage.input.port} and {stage.output.edge} at {stage.output.port} do not follow "
                                      f"the cell with its side inputs non-controlling")
        connected = {stage.input.port: nodes[stage.input.net], stage.output.port: nodes[stage.output.net]}
        connected |= {pin: rail(value) for pin, value in side.items()}
        path_cells.append(instance(f"stage{index}", stage.cell, connected))

    # side receivers
    count = 0
    for net, node in nodes.items():
        pins, _ = path.nets[net]
        drivers = [pin for pin in pins if pin.direction != "input"]
        if len(drivers) != 1:
            raise DesignPathError(f"path net {net} has {len(drivers)} drivers ({', '.join(pin.pin for pin in drivers)})")
        for pin in pins:
            if pin.direction != "input" or (pin.instance, pin.port) in on_path:
                continue
            count += 1
            cell = kit_cell(pin.cell)
            load = {output: fanout(path, library, pin.instance, output) for output, _ in cell.outputs}
            lines, conditions = receiver(f"side{count}", cell, pin.port, node, vdd, first_levels[net], load)
            side_cells += [f"* {pin.pin}"] + lines
            initial += conditions

    return spice.deck("design_path", {"models": kit.model_card(corner_name), "cells": cells_file(
        [launch.cell] + [stage.cell for stage in found] + [pin.cell for net in nodes for pin in path.nets[net][0]], build)},
        runs_folder, path=name, launch=path.points[0].pin, temp=number(corner.temp), vdd=number(vdd),
        sources="\n".join(sources), path_cells="\n".join(path_cells), side_cells="\n".join(side_cells) or "* none",
        initial_conditions="\n".join(initial), trtol=number(step.trtol), t_step=number(step.first),
        t_stop=number(times.stop), t_max_step=number(step.largest),
        measures="\n".join(measures(path, nodes, times, vdd)), optional=node_measures(nodes))


def measures(path, nodes, times, vdd):
    number = spice.format_number
    middle, low, high = number(vdd / 2), number(measure.SLEW_LOWER * vdd), number(measure.SLEW_UPPER * vdd)
    begin = number(times.begin)
    edges = {point.net: point.edge for point in path.points}
    lines = []
    for net, node in nodes.items():
        edge = edges[net]
        ends = (low, high) if edge == "rise" else (high, low)
        lines.append(f".meas tran arrival_{node} trig v(clk) val={middle} rise=1 td={begin} "
                     f"targ v({node}) val={middle} {edge}=last td={begin}")
        lines.append(f".meas tran slew_{node} trig v({node}) val={ends[0]} {edge}=last td={begin} "
                     f"targ v({node}) val={ends[1]} {edge}=last td={begin}")
    return lines


def node_measures(nodes):
    # a node that never crosses reads as NaN and fails in make_row with its net and path pins
    return tuple(f"{kind}_{node}" for node in nodes.values() for kind in ("arrival", "slew"))


def node_figures(path, values):
    """(arrival, slew) in s at each path net, by net name, from a deck's measures."""
    return {net: (values[f"arrival_p{index}"], values[f"slew_p{index}"]) for index, net in enumerate(path.path_nets)}


# OPENSTA TIMINGS
def same_points(path, reference, where):
    """Fails unless path runs through exactly the pins and edges of reference."""
    if path.through() != reference.through():
        raise DesignPathError(f"{where}: OpenSTA's path is not the one chosen with our Liberty")
    return path


def receiver_spef(netlist, top, library, receivers_path, folder, command):
    """The receiver SPEF of a mapped netlist (pins included, C1 at each pin and C2 behind R_r), written in folder."""
    path = Path(folder) / "receivers.spef"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        path.write_text(receiver_spef_writer.netlist_spef(netlist, top, library, receiver_models.load(receivers_path),
                                                          command))
    except design.DesignError as error:
        raise DesignPathError(str(error)) from None
    return path


def check_receiver_spef(folder, liberty_path, netlist, top, clock, spef, path):
    """Every path net's driver timed with its pi model from the receiver SPEF, in both edges and analyses, with y1 as
    the file holds it (the OpenSTA runner for mapped netlists)."""
    return opensta.design_arrivals(folder, liberty_path, netlist, top, [point.pin for point in path.points], clock=clock,
                                   period=PERIOD, clock_slew=CLOCK_SLEW, spef=opensta.Spef(spef, pin_cap_included=True),
                                   nets=path.path_nets)


def timings(entry, netlist, liberty_path, library, receivers_path, folder, command):
    """The entry's path by its rule with our Liberty and pins alone, and the same pins and edges with the receiver SPEF
    (left out without a receivers file) and with the kit's Liberty; with our Liberty also with each path cell's own arc
    alone (OWN_ARCS)."""
    folder = Path(folder)
    chosen = timed_path(folder / "pins_alone", [liberty_path], netlist, entry.top, entry.clock, entry.rule)
    through = chosen.through()

    def again(timing, liberties, **options):
        found = timed_path(folder / timing, liberties, netlist, entry.top, entry.clock, "through", through, **options)
        return same_points(found, chosen, f"path {entry.name}, {timing.replace('_', ' ')}")

    found = {"pins_alone": chosen, "pins_alone_own_arcs": again("pins_alone_own_arcs", [liberty_path], own_arcs=True),
             "kit": again("kit", kit_liberties(), quiet=KIT_QUIET)}
    if receivers_path is not None:
        spef = receiver_spef(netlist, entry.top, library, receivers_path, folder / "receivers", command)
        check_receiver_spef(folder / "receivers_check", liberty_path, netlist, entry.top, entry.clock, spef, chosen)
        reads = [opensta.Spef(spef, pin_cap_included=True)]
        found["receivers"] = again("receivers", [liberty_path], spef_reads=reads)
        found["receivers_own_arcs"] = again("receivers_own_arcs", [liberty_path], spef_reads=reads, own_arcs=True)
    return found


# ROWS
@dataclasses.dataclass(frozen=True)
class Row:
    """One path: ngspice's figures at each path net against OpenSTA's at each path pin."""

    name: str
    design: str
    rule: str
    cells: int
    widest: int  # most pins on one path net
    spice: dict  # path net to (arrival, slew) in s
    paths: dict  # pins_alone, receivers, kit and OWN_ARCS timings to TimedPath, or None where not timed
    seconds: float | None = None  # ngspice processor time of the deck

    @property
    def spice_arrival(self):
        return self.spice[self.paths["pins_alone"].capture.net][0]

    def timed(self, timing):
        found = self.paths.get(timing)
        if found is None:
            raise DesignPathError(f"path {self.name}: not timed with {timing.replace('_', ' ')}")
        return found

    def arrival(self, timing):
        return self.timed(timing).capture.arrival

    def error_pct(self, timing):
        return 100 * (self.arrival(timing) - self.spice_arrival) / self.spice_arrival

    def slew_errors_pct(self, timing):
        return [100 * (point.slew - self.spice[point.net][1]) / self.spice[point.net][1] for point in self.timed(timing).points]

    def slew_error_pct(self, timing):
        return worst(self.slew_errors_pct(timing))


def make_row(entry, paths, values, seconds=None, folder=None):
    """A row from OpenSTA's timings and a deck's measures (a failed one read as NaN); the first net in path order
    without a positive arrival and slew fails with its path pins."""
    path = paths["pins_alone"]
    where = f" ({Path(folder) / 'deck.sp'})" if folder is not None else ""
    try:
        figures = node_figures(path, values)
    except KeyError as error:
        raise DesignPathError(f"path {entry.name}: no ngspice measure {error}{where}") from None
    for net, (arrival, slew) in figures.items():
        if not (math.isfinite(arrival) and math.isfinite(slew) and arrival > 0 and slew > 0):
            pins = ", ".join(point.pin for point in path.points if point.net == net)
            raise DesignPathError(f"path {entry.name}: ngspice gives net {net} ({pins}) {measured('arrival', arrival)} "
                                  f"and {measured('slew', slew)}{where}")
    return Row(entry.name, entry.design.name, entry.rule, path.cells, path.widest, figures, paths, seconds)


def measured(name, value):
    return f"no {name}" if math.isnan(value) else f"a {name} of {value / PICO:.4g} ps"


def worst(values):
    """The value of greatest magnitude, its sign kept; of equal magnitudes the first stands."""
    try:
        return drift.worst(list(values))
    except drift.DriftError as error:
        raise DesignPathError(str(error)) from None


def spec_figures(rows):
    """The bench's figures (%) over every path: OpenSTA with the receiver SPEF against ngspice, worst magnitude and
    signed; with pins alone and with the kit's Liberty, worst magnitude; the worst path-pin slew with the receiver
    SPEF."""
    if not rows:
        raise DesignPathError("no path to take the figures of")
    signed = worst([row.error_pct("receivers") for row in rows])
    return {"design_path_error_max_pct": abs(signed),
            "design_path_error_signed_pct": signed,
            "design_path_pins_alone_error_max_pct": abs(worst([row.error_pct("pins_alone") for row in rows])),
            "design_path_slew_error_max_pct": abs(worst([row.slew_error_pct("receivers") for row in rows])),
            "design_path_kit_error_max_pct": abs(worst([row.error_pct("kit") for row in rows]))}


def cell_text(row, timing):
    if row.paths.get(timing) is None:
        return "not timed"
    return f"{row.arrival(timing) / PICO:.2f} ({row.error_pct(timing):+.2f}%)"


def table(rows):
    lines = ["| path | design | rule | cells | most pins on a net | ngspice ps | pins alone ps | receiver SPEF ps "
             "| kit Liberty ps | worst slew error % | ngspice s |",
             "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        slew = f"{row.slew_error_pct('receivers'):+.2f}" if row.paths.get("receivers") is not None else "not timed"
        seconds = f"{row.seconds:.1f}" if row.seconds is not None else "cached"
        lines.append(f"| {row.name} | {row.design} | {row.rule} | {row.cells} | {row.widest} | "
                     f"{row.spice_arrival / PICO:.2f} | {cell_text(row, 'pins_alone')} | {cell_text(row, 'receivers')} | "
                     f"{cell_text(row, 'kit')} | {slew} | {seconds} |")
    return lines


def merging_table(rows):
    """What merged slews cost: each timing against the same timing with every path cell's own arc alone."""
    lines = ["| path | timing | arrival ps | own arcs alone ps | merged slews cost ps | worst slew error % "
             "| own arcs alone, worst slew error % |", "|---|---|---:|---:|---:|---:|---:|"]
    for row in rows:
        for timing, alone in OWN_ARCS.items():
            if row.paths.get(timing) is None:
                continue
            lines.append(f"| {row.name} | {timing.replace('_', ' ')} | {row.arrival(timing) / PICO:.2f} | "
                         f"{row.arrival(alone) / PICO:.2f} | {(row.arrival(timing) - row.arrival(alone)) / PICO:+.2f} | "
                         f"{row.slew_error_pct(timing):+.2f} | {row.slew_error_pct(alone):+.2f} |")
    return lines


# STAGE FIGURES
# A stage runs from the input pin of one path cell to the input pin of the next, so it holds the cell's delay and that
# of the net it drives. The launch flop's stage starts at the clock's 50% point.
STAGE_TIMINGS = ("receivers", "pins_alone")
STAGE_LIMIT = 2e-12  # s, error with the receiver SPEF past which a stage is listed


@dataclasses.dataclass(frozen=True)
class StageFigure:
    path: str
    number: int  # from 1 at the launch flop
    instance: str  # the stage's driving cell
    cell: str
    pins: int  # on the driven net, ports counted
    edge: str  # at the driven net
    spice: float  # s, arrival increment from the stage's input pin to the next path cell's
    timed: dict  # STAGE_TIMINGS to OpenSTA's increment in s
    slew: float  # s, ngspice at the driven net

    def error(self, timing="receivers"):
        return self.timed[timing] - self.spice

    def error_pct(self, timing="receivers"):
        return 100 * self.error(timing) / self.spice


def stage_figures(row):
    """Every stage of a row's path, ngspice against OpenSTA's timings."""
    path = row.timed("pins_alone")
    arrivals = {timing: {point.pin: point.arrival for point in row.timed(timing).points} for timing in STAGE_TIMINGS}
    points = path.points
    found = []
    for index, driver in enumerate(points):
        if driver.direction != "output":
            continue
        entering = points[index - 1] if index else None
        leaving = points[index + 1] if index + 1 < len(points) else None
        if (entering is not None and (entering.direction, entering.instance) != ("input", driver.instance)) or \
                leaving is None or (leaving.direction, leaving.net) != ("input", driver.net):
            raise DesignPathError(f"path {row.name}: {driver.pin} does not lie between an input of its own cell and the "
                                  f"next path cell's input")
        try:
            start = row.spice[entering.net][0] if entering else 0.0
            end, slew = row.spice[leaving.net]
        except KeyError as error:
            raise DesignPathError(f"path {row.name}: no ngspice figure at net {error}") from None
        number = len(found) + 1
        if not end - start > 0:
            raise DesignPathError(f"path {row.name}: stage {number} ({driver.instance}) takes {(end - start) / PICO:.3g} "
                                  f"ps in ngspice")
        try:
            timed = {timing: pins[leaving.pin] - (pins[entering.pin] if entering else 0.0)
                     for timing, pins in arrivals.items()}
        except KeyError as error:
            raise DesignPathError(f"path {row.name}: pin {error} is missing from a timing with OpenSTA") from None
        found.append(StageFigure(row.name, number, driver.instance, driver.cell, path.pin_count(driver.net),
                                 leaving.edge, end - start, timed, slew))
    if not found:
        raise DesignPathError(f"path {row.name}: no stage")
    return found


def off_stages(row, limit=STAGE_LIMIT):
    """The stages whose error with the receiver SPEF exceeds limit in magnitude, largest first, ties in path order."""
    return sorted((stage for stage in stage_figures(row) if abs(stage.error()) > limit), key=lambda stage: -abs(stage.error()))


def stage_table(rows, limit=STAGE_LIMIT):
    lines = [f"Stages off by more than {limit / PICO:g} ps with the receiver SPEF. A stage runs from a path cell's input "
             f"pin (the clock's 50% point at the launch flop) to the next path cell's input pin.",
             "| path | stage | driver | cell | pins on driven net | edge | ngspice ps | receiver SPEF ps | pins alone ps "
             "| error ps | error % | ngspice slew ps |",
             "|---|---:|---|---|---:|---|---:|---:|---:|---:|---:|---:|"]
    within = []
    for row in rows:
        count = len(stage_figures(row))
        found = off_stages(row, limit)
        if not found:
            within.append(row.name)
        for stage in found:
            lines.append(f"| {row.name} | {stage.number} of {count} | {stage.instance} | {stage.cell} | {stage.pins} | "
                         f"{stage.edge} | {stage.spice / PICO:.2f} | {stage.timed['receivers'] / PICO:.2f} | "
                         f"{stage.timed['pins_alone'] / PICO:.2f} | {stage.error() / PICO:+.2f} | "
                         f"{stage.error_pct():+.1f} | {stage.slew / PICO:.1f} |")
    if within:
        lines.append(f"Every stage within {limit / PICO:g} ps: {', '.join(within)}.")
    return lines


# BENCH
def run_deck(item):
    name, found = item
    try:
        return spice.run(found)
    except spice.SpiceError as error:
        raise DesignPathError(f"path {name}: {error}") from None


def measure_paths(entries, liberty_path=LIBERTY, receivers_path=RECEIVERS, build="build/design_paths",
                  runs_folder="build/runs", jobs_count=None, command="python -m gull_trace.bench design_paths",
                  corner_name="tt", step=STEP):
    """Maps each design, times each entry's path in OpenSTA and runs its deck; one row per entry."""
    build = Path(build)
    library = liberty.load(liberty_path)
    mapped, work = {}, []
    for entry in entries:
        key = (entry.design.resolve(), entry.top)
        if key not in mapped:
            try:
                mapped[key] = synthesis.map_design(entry.design, liberty_path, entry.top, build / "designs" / entry.top)
            except synthesis.SynthesisError as error:
                raise DesignPathError(f"path {entry.name}: {error}") from None
        netlist = mapped[key].netlist
        try:
            paths = timings(entry, netlist, liberty_path, library, receivers_path, build / entry.name, command)
        except (opensta.StaError, receiver_models.ReceiverError) as error:
            raise DesignPathError(f"path {entry.name}: {error}") from None
        work.append((entry, paths, deck(entry.name, paths["pins_alone"], library, corner_name, build, runs_folder, step)))
    results = jobs.map_all(run_deck, [(entry.name, found) for entry, _, found in work], jobs_count, label="ngspice")
    return [make_row(entry, paths, result.values, result.seconds, result.folder)
            for (entry, paths, _), result in zip(work, results)]
