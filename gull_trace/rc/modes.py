import dataclasses
import itertools

import numpy

from . import moments as engine

DIRECTIONS = {"quiet": 0, "same": 1, "opposite": -1}
ALONG = (0.25, 0.5, 0.75)  # points of each line that are reported beside the nodes


@dataclasses.dataclass(frozen=True)
class Mode:
    victim: str
    directions: tuple  # (aggressor tree, +1 same edge as the victim, -1 opposite edge, 0 quiet)

    @property
    def name(self):
        words = {direction: word for word, direction in DIRECTIONS.items()}
        kinds = {direction for _, direction in self.directions} or {0}
        if len(kinds) == 1:
            return words[kinds.pop()]
        return " ".join(f"{tree}:{words[direction]}" for tree, direction in self.directions)

    def direction(self, tree):
        return 1 if tree == self.victim else dict(self.directions).get(tree, 0)


def modes(net, victim):
    """Every mode of a victim: each aggressor quiet, switching the same way or the opposite way."""
    aggressors = [tree.name for tree in net.trees if tree.name != victim]
    net.tree(victim)
    return [Mode(victim, tuple(zip(aggressors, choice)))
            for choice in itertools.product((0, 1, -1), repeat=len(aggressors))]


@dataclasses.dataclass(frozen=True)
class Pi:
    near: float  # F
    resistance: float  # ohm
    far: float  # F
    kind: str  # pi, two moments, capacitor


def pi_model(y1, y2, y3):
    """The reduced load of driving-point moments y1 to y3.

    Where the three-moment pi has a negative near side or a negative resistance, as coupling in the same mode can give,
    only y1 and y2 are matched, with all the capacitance on the far side."""
    if y2 >= 0:
        return Pi(y1, 0.0, 0.0, "capacitor")
    if y3 > 0:
        far = y2 * y2 / y3
        resistance = -y3 * y3 / y2 ** 3
        if 0 < far < y1 and resistance > 0:
            return Pi(y1 - far, resistance, far, "pi")
    return Pi(0.0, -y2 / (y1 * y1), y1, "two moments")


class Analysis:
    """Moments of one net in every run, and what the modes make of them by superposition."""

    def __init__(self, net, orders=3):
        self.net = net
        self.orders = orders
        self.forest = engine.from_nets([net])
        self.delay = engine.moments(self.forest, orders)
        self.held = {}
        self.index = {tree.name: number for number, tree in enumerate(net.trees)}

    def node(self, tree, node):
        return self.forest.places[(0, tree, node)]

    def places(self):
        """Every node, then points along each line named far node@z."""
        return ([(tree.name, node) for tree in self.net.trees for node, _ in tree.nodes]
                + [(tree, f"{node}@{z:g}") for tree, node in self.lines() for z in ALONG])

    def lines(self):
        return [(tree.name, edge.child) for tree in self.net.trees for edge in tree.edges if edge.line]

    def run(self, tree, result=None):
        """Moments of every place with one tree driven (orders by places)."""
        result = result or self.delay
        run = self.index[tree]
        nodes = [self.node(tree.name, node) for tree in self.net.trees for node, _ in tree.nodes]
        along = [result.along(self.forest.line_places[(0, *line)], z)[:, run] for line in self.lines() for z in ALONG]
        return numpy.concatenate([result.node[:, nodes, run], numpy.array(along).reshape(-1, self.orders + 1).T], axis=1)

    # SWITCHING MODES
    def mode_moments(self, mode):
        """Moments of every place when the victim steps up by 1 and each aggressor by its direction."""
        total = numpy.zeros((self.orders + 1, len(self.places())))
        for tree in self.net.trees:
            total += mode.direction(tree.name) * self.run(tree.name)
        return total

    def elmore(self, mode):
        """Equivalent Elmore delay of each switching place, and the glitch area (m1) of each place of a quiet tree."""
        total = self.mode_moments(mode)
        delays, areas = {}, {}
        for column, (tree, node) in enumerate(self.places()):
            direction = mode.direction(tree)
            if direction:
                delays[(tree, node)] = -total[1, column] / direction
            else:
                areas[(tree, node)] = total[1, column]
        return delays, areas

    def driving_point(self, mode):
        """y1 to y(orders) at the victim's root: the root current of each run, weighted by the mode."""
        victim = self.index[mode.victim]
        total = numpy.zeros(self.orders + 1)
        for tree in self.net.trees:
            total += mode.direction(tree.name) * self.delay.root[:, victim, self.index[tree.name]]
        return total

    def pi(self, mode):
        y = self.driving_point(mode)
        return pi_model(y[1], y[2], y[3])

    # GLITCH
    def holding(self, victim):
        """The runs with the victim's root tied to ground through its holding resistance."""
        if victim not in self.held:
            flags = numpy.array([tree.name == victim for tree in self.net.trees])
            self.held[victim] = engine.moments(self.forest, self.orders, held=flags)
        return self.held[victim]

    def glitch(self, mode):
        """Moments of every place with the victim held through its holding resistance and the aggressors switching."""
        total = numpy.zeros((self.orders + 1, len(self.places())))
        for tree in self.net.trees:
            if tree.name != mode.victim:
                total += mode.direction(tree.name) * self.run(tree.name, self.holding(mode.victim))
        return total
