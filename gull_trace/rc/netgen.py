import collections
import dataclasses
import math
from pathlib import Path

import numpy

from . import NetError, loads
from .net import Coupling, Edge, Line, LineCoupling, Net, Root, Sink, Tree, to_json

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
AGGRESSOR_DRIVERS = (("INVx1", "A"),)
RECEIVERS = (("INVx1", "A"), ("NAND2xp5", "A"), ("NAND2xp5", "B"), ("DFFHQNx1", "D"))


@dataclasses.dataclass(frozen=True)
class Limits:
    sinks: tuple = (1, 4)  # victim sinks
    aggressors: tuple = (1, 2)
    length: tuple = (2e-6, 80e-6)  # m, log-uniform
    share: tuple = (0.2, 0.7)  # coupling over the segment's total capacitance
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

    def integer(self, low, high):
        return int(self.random.integers(low, high + 1))

    def uniform(self, low, high):
        return float(self.random.uniform(low, high))

    def log_uniform(self, low, high):
        return math.exp(self.uniform(math.log(low), math.log(high)))

    def pick(self, items):
        return items[self.integer(0, len(items) - 1)]

    def segment(self, parent, child, layer=None, length=None, distributed=None):
        return Segment(parent, child, layer or self.pick(tuple(LAYERS)),
                       length or self.log_uniform(*self.limits.length),
                       self.random.random() < 0.5 if distributed is None else distributed)

    def root(self, drivers):
        cell, pin = self.pick(drivers)
        return Root("n0", cell + SUFFIX, pin, self.log_uniform(*self.limits.input_slew))

    def sink(self, node):
        cell, pin = self.pick(RECEIVERS)
        return Sink(node, cell + SUFFIX, pin)


# TOPOLOGY
def victim_segments(draw):
    """A trunk from the root, then for each sink a path of one or two segments from a node already placed."""
    segments, branch_points, sinks = [draw.segment("n0", "n1")], ["n1"], []
    for _ in range(draw.integer(*draw.limits.sinks)):
        node = draw.pick(branch_points)
        for _ in range(draw.integer(1, 2)):
            child = f"n{len(segments) + 1}"
            segments.append(draw.segment(node, child))
            node = child
            branch_points.append(node)
        branch_points.remove(node)
        sinks.append(node)
    return segments, sinks


def aggressor_segments(draw, facing):
    """A lead from the root, the segments that face the victim's in a chain, an optional tail, and an optional
    second sink on a branch from the lead's end."""
    segments = [draw.segment("n0", "n1")]
    for victim in facing:
        segments.append(draw.segment(f"n{len(segments)}", f"n{len(segments) + 1}", victim.layer, victim.length,
                                     victim.distributed))
    if draw.random.random() < 0.5:
        segments.append(draw.segment(f"n{len(segments)}", f"n{len(segments) + 1}"))
    sinks = [f"n{len(segments)}"]
    if draw.random.random() < 0.5:
        segments.append(draw.segment("n1", f"n{len(segments) + 1}"))
        sinks.append(f"n{len(segments)}")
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


def couple(victim, aggressor, names, orientation):
    """The coupling of two facing segments: spread along two lines, or half at each pair of facing ends."""
    total = victim.share * LAYERS[victim.layer][1] * victim.length / MICRO * FEMTO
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

    # aggressors and their facing segments
    free = list(range(len(segments)))
    trees, couplings, line_couplings = [], [], []
    for number in range(1, draw.integer(*limits.aggressors) + 1):
        facing = []
        for _ in range(min(draw.integer(1, 2), len(free))):
            facing.append(segments[free.pop(draw.integer(0, len(free) - 1))])
        if not facing:
            break
        share = [draw.uniform(*limits.share) for _ in facing]
        orientation = [draw.pick(("far", "near")) for _ in facing]
        root = draw.root(AGGRESSOR_DRIVERS)
        aggressor, sinks = aggressor_segments(draw, facing)
        name = f"aggressor{number}"
        for index, segment in enumerate(facing):
            segment.share = aggressor[index + 1].share = share[index]
            for item in couple(segment, aggressor[index + 1], ("victim", name), orientation[index]):
                (line_couplings if isinstance(item, LineCoupling) else couplings).append(item)
        trees.append((name, root, aggressor, [draw.sink(node) for node in sinks]))

    built = tuple(tree(*item) for item in [victim] + trees)
    return Net(f"seed_{seed}", built, tuple(couplings), f"drawn by gull-trace nets from seed {seed}",
               tuple(line_couplings), "from_liberty")


# RANGES
@dataclasses.dataclass
class Report:
    first_seed: int
    candidates: int
    kept: list  # nets
    reasons: collections.Counter  # candidates rejected by each kind of violation

    def lines(self):
        rejected = self.candidates - len(self.kept)
        found = [f"seeds {self.first_seed} to {self.first_seed + self.candidates - 1}: {self.candidates} candidates, "
                 f"{len(self.kept)} kept, {rejected} rejected"]
        found += [f"  {count} with {reason}" for reason, count in sorted(self.reasons.items())]
        return found


def reason(violation):
    limit = "max_capacitance" if violation.figure == "y1" else "max_transition"
    return f"{violation.figure} past the {limit} of the {'victim' if violation.tree == 'victim' else 'aggressor'} driver"


def generate(range_name, library, candidates=CANDIDATES, limits=Limits()):
    if range_name not in RANGES:
        raise NetError(f"unknown seed range '{range_name}' (training or unseen)")
    first = RANGES[range_name]
    kept, reasons = [], collections.Counter()
    for seed in range(first, first + candidates):
        drawn = draw_net(seed, limits)
        found = loads.violations(drawn, library)
        if found:
            reasons.update({reason(violation) for violation in found})
        else:
            kept.append(drawn)
    return Report(first, candidates, kept, reasons)


def write(report, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for item in report.kept:
        (folder / f"{item.name}.json").write_text(to_json(item))
