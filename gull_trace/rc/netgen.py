import collections
import dataclasses
import math
from pathlib import Path

import numpy

from . import NetError, loads, modes
from .net import Coupling, Edge, Line, LineCoupling, Net, Root, Sink, Tree, sectioned_by_longest, to_json

# set_layer_rc of the ORFS asap7 platform, ohm/um and fF/um
LAYERS = {"M2": (46.2, 0.185), "M3": (36.3, 0.154), "M4": (20.3, 0.189), "M5": (19.3, 0.172)}
MICRO = 1e-6
FEMTO = 1e-15

# SEED RANGES
# the fit trains on the first and is scored on the second, which nothing is ever tuned on
RANGES = {"training": 0, "unseen": 100000}
CANDIDATES = 1000  # seeds drawn per range

# CELLS
SUFFIX = "_ASAP7_75t_R"
VICTIM_DRIVERS = (("INVx1", "A"), ("NAND2xp5", "A"), ("NAND2xp5", "B"), ("DFFHQNx1", "CLK"))
AGGRESSOR_DRIVERS = (("INVx2", "A"),)
RECEIVERS = (("INVx1", "A"), ("NAND2xp5", "A"), ("NAND2xp5", "B"), ("DFFHQNx1", "D"))


@dataclasses.dataclass(frozen=True)
class Limits:
    sinks: tuple = (1, 8)  # victim sinks
    nodes: int = 40  # victim tree, root included
    path: tuple = (1, 5)  # segments from a branch point to a sink
    aggressors: tuple = (1, 6)
    facing: tuple = (1, 4)  # victim segments beside one aggressor
    branches: tuple = (0, 3)  # aggressor sinks beside the one at the chain's end
    length: tuple = (2e-6, 80e-6)  # m, log-uniform, each tree up to a longest drawn in this range
    share: tuple = (0.1, 0.85)  # coupling over the segment's total capacitance, both sides together
    input_slew: tuple = (10e-12, 160e-12)  # s, log-uniform


@dataclasses.dataclass
class Segment:
    parent: str
    child: str
    layer: str
    length: float  # m
    distributed: bool
    share: float = 0.0  # part of the capacitance that couples


class Draw:
    """One seed's random stream and the helpers that draw from it in a fixed order."""

    def __init__(self, seed, limits):
        self.random = numpy.random.default_rng(seed)
        self.limits = limits
        self.longest = limits.length[1]  # m, segment of the tree being drawn

    def integer(self, low, high):
        return int(self.random.integers(low, high + 1))

    def uniform(self, low, high):
        return float(self.random.uniform(low, high))

    def log_uniform(self, low, high):
        return math.exp(self.uniform(math.log(low), math.log(high)))

    def pick(self, items):
        return items[self.integer(0, len(items) - 1)]

    def weighted(self, items, weights):
        """One of the items, each with odds in proportion to its weight."""
        point = self.uniform(0, sum(weights))
        for item, weight in zip(items, weights):
            point -= weight
            if point < 0:
                return item
        return items[-1]

    def start_tree(self):
        """Draws the longest segment of the next tree, so that a tree of many segments can still be short."""
        self.longest = self.log_uniform(*self.limits.length)

    def segment(self, parent, child, layer=None, length=None, distributed=None):
        return Segment(parent, child, layer or self.pick(tuple(LAYERS)),
                       length or self.log_uniform(self.limits.length[0], self.longest),
                       self.random.random() < 0.5 if distributed is None else distributed)

    def root(self, drivers):
        cell, pin = self.pick(drivers)
        return Root("n0", cell + SUFFIX, pin, self.log_uniform(*self.limits.input_slew))

    def sink(self, node):
        cell, pin = self.pick(RECEIVERS)
        return Sink(node, cell + SUFFIX, pin)


# TOPOLOGY
def victim_segments(draw):
    """A trunk from the root, then for each sink a path of segments from a node already placed, all within the
    node limit."""
    limits = draw.limits
    draw.start_tree()
    segments, branch_points, sinks = [draw.segment("n0", "n1")], ["n1"], []

    # low fanouts are the likelier, as in a mapped design
    counts = list(range(limits.sinks[0], limits.sinks[1] + 1))
    count = min(draw.weighted(counts, [number ** -0.5 for number in counts]), limits.nodes - 2)
    for number in range(count):
        room = limits.nodes - 1 - len(segments) - (count - number - 1)  # a node kept for each sink to come
        node = draw.pick(branch_points)
        for _ in range(min(draw.integer(*limits.path), room)):
            child = f"n{len(segments) + 1}"
            segments.append(draw.segment(node, child))
            node = child
            branch_points.append(node)
        branch_points.remove(node)
        sinks.append(node)
    return segments, sinks


def aggressor_segments(draw, facing):
    """A lead from the root, the segments that face the victim's in a chain, an optional tail, and branches of one
    or two segments to further sinks from nodes of the lead and the chain."""
    draw.start_tree()
    segments = [draw.segment("n0", "n1")]
    for victim in facing:
        segments.append(draw.segment(f"n{len(segments)}", f"n{len(segments) + 1}", victim.layer, victim.length,
                                     victim.distributed))
    if draw.random.random() < 0.5:
        segments.append(draw.segment(f"n{len(segments)}", f"n{len(segments) + 1}"))
    sinks = [f"n{len(segments)}"]
    stems = [f"n{number}" for number in range(1, len(facing) + 2) if f"n{number}" not in sinks]
    for _ in range(draw.integer(*draw.limits.branches)):
        node = draw.pick(stems)
        for _ in range(draw.integer(1, 2)):
            segments.append(draw.segment(node, f"n{len(segments) + 1}"))
            node = f"n{len(segments)}"
        sinks.append(node)
    return segments, sinks


def tree(name, root, segments, sinks):
    capacitance = {root.node: 0.0}
    edges = []
    for segment in segments:
        resistance, per_length = LAYERS[segment.layer]
        micrometres = segment.length / MICRO
        ground = per_length * micrometres * FEMTO * (1 - segment.share)
        capacitance.setdefault(segment.child, 0.0)
        if segment.distributed:
            edges.append(Edge(segment.parent, segment.child, resistance * micrometres, Line(ground, segment.length)))
        else:
            edges.append(Edge(segment.parent, segment.child, resistance * micrometres))
            capacitance[segment.parent] += ground / 2
            capacitance[segment.child] += ground / 2
    return Tree(name, root, tuple(capacitance.items()), tuple(edges), tuple(sinks))


def couple(victim, aggressor, names, orientation, share):
    """The coupling of two facing segments: spread along two lines, or half at each pair of facing ends."""
    total = share * LAYERS[victim.layer][1] * victim.length / MICRO * FEMTO
    if victim.distributed:
        return [LineCoupling((names[0], victim.child), (names[1], aggressor.child), total, orientation)]
    near, far = (aggressor.parent, aggressor.child) if orientation == "far" else (aggressor.child, aggressor.parent)
    return [Coupling((names[0], victim.parent), (names[1], near), total / 2),
            Coupling((names[0], victim.child), (names[1], far), total / 2)]


def draw_net(seed, limits=Limits()):
    """The coupled set of one seed, wire capacitance only; the pins are placed from our Liberty."""
    draw = Draw(seed, limits)
    segments, sink_nodes = victim_segments(draw)
    victim = ("victim", draw.root(VICTIM_DRIVERS), segments, [draw.sink(node) for node in sink_nodes])

    # odds of facing an aggressor
    # they grow with a segment's length and its distance from the driver, so that coupling sits where it weighs most
    # in the delay to the far sinks
    distance = {"n0": 0.0}
    for segment in segments:
        distance[segment.child] = distance[segment.parent] + segment.length
    weight = [segment.length * distance[segment.child] for segment in segments]

    # aggressors and their facing segments
    # a victim segment has a neighbour on either side, and the two shares together stay within the limit
    low, high = limits.share
    sides = [2] * len(segments)
    trees, couplings, line_couplings = [], [], []
    counts = list(range(limits.aggressors[0], limits.aggressors[1] + 1))
    count = draw.weighted(counts, [number ** 0.5 for number in counts])
    for number in range(1, count + 1):
        room = max(1, sum(sides) // (count - number + 1))  # a side left for each aggressor to come
        facing = []
        for _ in range(min(draw.integer(*limits.facing), room)):
            free = [index for index, segment in enumerate(segments)
                    if sides[index] and index not in facing and segment.share < high - low]
            if not free:
                break
            facing.append(draw.weighted(free, [weight[index] for index in free]))
        if not facing:
            break
        share = [draw.uniform(low, high - segments[index].share) for index in facing]
        orientation = [draw.pick(("far", "near")) for _ in facing]
        root = draw.root(AGGRESSOR_DRIVERS)
        aggressor, sinks = aggressor_segments(draw, [segments[index] for index in facing])
        name = f"aggressor{number}"
        for place, index in enumerate(facing):
            segment = segments[index]
            segment.share += share[place]
            sides[index] -= 1
            aggressor[place + 1].share = share[place]
            for item in couple(segment, aggressor[place + 1], ("victim", name), orientation[place], share[place]):
                (line_couplings if isinstance(item, LineCoupling) else couplings).append(item)
        trees.append((name, root, aggressor, [draw.sink(node) for node in sinks]))

    built = tuple(tree(*item) for item in [victim] + trees)
    about = f"drawn by gull-trace nets --range {range_of(seed)} from seed {seed}"
    return Net(f"seed_{seed}", built, tuple(couplings), about, tuple(line_couplings), "from_liberty")


def range_of(seed):
    """The seed range that a seed belongs to, the one that starts nearest below it."""
    below = [name for name, first in RANGES.items() if first <= seed]
    if not below:
        raise NetError(f"seed {seed} is in no seed range")
    return max(below, key=RANGES.get)


# CENSUS
# per victim net of an OpenRCX extraction of a small routed ASAP7 design: median, p90 and the extreme named in FIGURES
EXTRACTED = {"nets": (5, 14, None), "nodes": (71, 304, None), "share": (0.36, 0.59, 0.85),
             "opposite": (1.45, None, 1.92), "same": (0.55, None, 0.08)}
FIGURES = (("nets", "coupled set, nets", max), ("nodes", "coupled set, nodes", max),
           ("share", "victim coupling share", max), ("opposite", "opposite over quiet, worst sink", max),
           ("same", "same over quiet, worst sink", min))
STRONG = 0.59  # coupling share above which a victim counts as strongly coupled


@dataclasses.dataclass(frozen=True)
class Entry:
    nets: int
    nodes: int  # lines in sections as the detailed SPEF cuts them
    share: float  # coupling over ground plus coupling, of the victim's wire
    opposite: float  # equivalent Elmore delay at the victim's worst sink, over that of the quiet mode
    same: float
    capacitor: bool  # the victim's same-mode pi model is a capacitor


def entry(found, analysis, victim="victim"):
    """The census figures of one net; analysis is that of the net with its pins placed."""
    try:
        tree = found.tree(victim)
    except KeyError:
        raise NetError(f"net {found.name}: no tree named '{victim}'") from None
    ground = sum(value for _, value in tree.nodes) + sum(edge.line.capacitance for edge in tree.edges if edge.line)
    coupling = sum(item.capacitance for item in found.couplings + found.line_couplings
                   if victim in (item.first[0], item.second[0]))
    if ground + coupling <= 0:
        raise NetError(f"net {found.name}: tree {victim} has no wire capacitance")
    if not tree.sinks:
        raise NetError(f"net {found.name}: tree {victim} has no sink")

    # worst sink of each mode
    delay = {}
    for word in ("quiet", "same", "opposite"):
        delay[word] = loads.worst(list(zip([sink.node for sink in tree.sinks], sink_delays(analysis, victim, word))))[1]
    if not delay["quiet"] > 0:
        raise NetError(f"net {found.name}: tree {victim} has no quiet delay at its sinks")

    cut = sectioned_by_longest(found)
    pi = analysis.pi(loads.uniform(analysis.net, victim, "same"))
    return Entry(len(found.trees), sum(len(item.nodes) for item in cut.trees), coupling / (ground + coupling),
                 delay["opposite"] / delay["quiet"], delay["same"] / delay["quiet"], pi.kind == "capacitor")


def sink_delays(analysis, victim, word):
    """Equivalent Elmore delay at each sink of the victim in a uniform mode, from the node moments alone, because
    Analysis.elmore also takes every point along every line."""
    mode = loads.uniform(analysis.net, victim, word)
    nodes = [analysis.node(victim, sink.node) for sink in analysis.net.tree(victim).sinks]
    first = analysis.delay.node[1]
    total = numpy.zeros(len(nodes))
    for tree in analysis.net.trees:
        total = total + mode.direction(tree.name) * first[nodes, analysis.index[tree.name]]
    return -total


def summary(values, extreme=max):
    """Median, p90 and the extreme of the values, the quantiles taken between ranks as numpy.percentile does."""
    if not len(values):
        raise NetError("no value to summarise")
    return float(numpy.percentile(values, 50)), float(numpy.percentile(values, 90)), float(extreme(values))


def census_lines(entries):
    if not entries:
        return ["census: no net kept"]
    found = [f"census of the {len(entries)} kept nets, Elmore delays with the receiver pins, beside OpenRCX",
             "| figure | median | p90 | max or min | OpenRCX median | p90 | max or min |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for key, label, extreme in FIGURES:
        ours = summary([getattr(item, key) for item in entries], extreme)
        theirs = ["" if value is None else f"{value:g}" for value in EXTRACTED[key]]
        found.append(f"| {label} ({extreme.__name__}) | " + " | ".join(f"{value:.3g}" for value in ours)
                     + " | " + " | ".join(theirs) + " |")
    strong = [item for item in entries if item.share > STRONG]
    found.append("same-mode pi model a capacitor: " + share_text(entries, "victims") + ", "
                 + share_text(strong, f"with coupling share above {STRONG}"))
    return found


def share_text(entries, what):
    count = sum(item.capacitor for item in entries)
    return f"{count} of {len(entries)} {what}" + (f" ({100 * count / len(entries):.0f}%)" if entries else "")


# RANGES
@dataclasses.dataclass
class Report:
    first_seed: int
    candidates: int
    kept: list  # nets
    reasons: collections.Counter  # candidates rejected by each kind of violation
    census: list = dataclasses.field(default_factory=list)  # an Entry for each kept net
    sinks_alone: int = 0  # candidates whose only violations are sink slews

    def lines(self):
        rejected = self.candidates - len(self.kept)
        found = [f"seeds {self.first_seed} to {self.first_seed + self.candidates - 1}: {self.candidates} candidates, "
                 f"{len(self.kept)} kept, {rejected} rejected"]
        found += [f"  {count} with {reason}" for reason, count in sorted(self.reasons.items())]
        found.append(f"  {self.sinks_alone} of them for sink slews alone")
        return found + census_lines(self.census)


def reason(violation):
    role = "victim" if violation.tree == "victim" else "aggressor"
    if violation.figure == "sink slew":
        return f"sink slew past the max_transition of {'a victim' if role == 'victim' else 'an aggressor'} receiver"
    limit = "max_capacitance" if violation.figure == "y1" else "max_transition"
    return f"{violation.figure} past the {limit} of the {role} driver"


def generate(range_name, library, candidates=CANDIDATES, limits=Limits()):
    if range_name not in RANGES:
        raise NetError(f"unknown seed range '{range_name}' (training or unseen)")
    first = RANGES[range_name]
    kept, reasons, census, sinks_alone = [], collections.Counter(), [], 0
    for seed in range(first, first + candidates):
        drawn = draw_net(seed, limits)
        analysis = modes.Analysis(loads.with_pins(drawn, library))
        found = loads.violations(drawn, library, analysis)
        if found:
            reasons.update({reason(violation) for violation in found})
            sinks_alone += all(violation.figure == "sink slew" for violation in found)
        else:
            kept.append(drawn)
            census.append(entry(drawn, analysis))
    return Report(first, candidates, kept, reasons, census, sinks_alone)


def write(report, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for item in report.kept:
        (folder / f"{item.name}.json").write_text(to_json(item))
