import dataclasses
import math

import numpy

from . import NetError


@dataclasses.dataclass
class Lines:
    """Distributed lines, each the edge from its far node's parent; coupling between two lines is spread evenly."""

    node: numpy.ndarray  # far node of each line, whose edge resistance is the line's
    capacitance: numpy.ndarray  # F, total to ground
    coupled: numpy.ndarray  # (couplings, 2) line indices
    coupling: numpy.ndarray  # F, total
    reversed: numpy.ndarray  # the far end of the second line lies beside the near end of the first

    @classmethod
    def none(cls):
        return cls(numpy.zeros(0, dtype=numpy.int64), numpy.zeros(0), numpy.zeros((0, 2), dtype=numpy.int64), numpy.zeros(0),
                   numpy.zeros(0, dtype=bool))

    @property
    def count(self):
        return len(self.node)


@dataclasses.dataclass
class Forest:
    """Coupled RC trees of many nets, one array entry a node, ordered by depth so that each level is one slice."""

    parent: numpy.ndarray  # index of the parent node, -1 at a root
    resistance: numpy.ndarray  # ohm, edge from the parent
    capacitance: numpy.ndarray  # F, to ground
    tree: numpy.ndarray  # tree index of each node
    levels: numpy.ndarray  # first node of each depth, and the node count last
    roots: numpy.ndarray  # root node of each tree
    rank: numpy.ndarray  # position of each tree in its net
    holding: numpy.ndarray  # ohm, each tree's holding resistance, 0 where it has none
    coupled: numpy.ndarray  # (couplings, 2) node indices
    coupling: numpy.ndarray  # F
    order: numpy.ndarray  # position of each node in the arrays the forest was built from
    lines: Lines = dataclasses.field(default_factory=Lines.none)
    nets: list = dataclasses.field(default_factory=list)  # Net objects, when built from nets
    places: dict = dataclasses.field(default_factory=dict)  # (net index, tree name, node name) to node index
    line_places: dict = dataclasses.field(default_factory=dict)  # (net index, tree name, far node name) to line index

    @property
    def size(self):
        return len(self.parent)

    @property
    def runs(self):
        return int(self.rank.max()) + 1 if len(self.rank) else 0


def build(parent, resistance, capacitance, tree, rank, holding, coupled=None, coupling=None, net=None, lines=None):
    """A forest from nodes in any order; parent indices refer to that order, and each tree has one root (parent -1).

    net gives each tree's net, so that a coupling between two nets, which the runs by rank would mix, is refused.
    lines name their far nodes in the same order."""
    parent = numpy.asarray(parent, dtype=numpy.int64)
    size = len(parent)
    tree = numpy.asarray(tree, dtype=numpy.int64)
    rank = numpy.asarray(rank, dtype=numpy.int64)
    coupled = numpy.zeros((0, 2), dtype=numpy.int64) if coupled is None else numpy.asarray(coupled, dtype=numpy.int64).reshape(-1, 2)
    coupling = numpy.zeros(0) if coupling is None else numpy.asarray(coupling, dtype=float)

    # indices
    if numpy.any((parent < -1) | (parent >= size)):
        raise NetError("a parent index is out of range")
    if len(coupled) != len(coupling):
        raise NetError(f"{len(coupled)} coupled pairs for {len(coupling)} coupling capacitors")
    if len(coupled) and (coupled.min() < 0 or coupled.max() >= size):
        raise NetError("a coupled node index is out of range")
    if net is not None and len(coupled) and numpy.any(numpy.asarray(net)[tree[coupled[:, 0]]] != numpy.asarray(net)[tree[coupled[:, 1]]]):
        raise NetError("a coupling joins two nets")
    lines = check_lines(lines, parent, tree, net)

    # depth, one frontier a level
    children = numpy.argsort(parent, kind="stable")[numpy.count_nonzero(parent < 0):]
    count = numpy.bincount(parent[parent >= 0], minlength=size)
    first = numpy.concatenate([[0], numpy.cumsum(count)[:-1]]) if size else count
    depth = numpy.full(size, -1, dtype=numpy.int64)
    frontier, level = numpy.flatnonzero(parent < 0), 0
    while len(frontier):
        depth[frontier] = level
        counts = count[frontier]
        offsets = numpy.repeat(first[frontier] - numpy.cumsum(counts) + counts, counts)
        frontier, level = children[offsets + numpy.arange(int(counts.sum()))], level + 1
    if numpy.any(depth < 0):
        raise NetError(f"{numpy.count_nonzero(depth < 0)} nodes do not reach a root")

    # depth order
    order = numpy.argsort(depth, kind="stable")
    position = numpy.empty(size, dtype=numpy.int64)
    position[order] = numpy.arange(size)
    parent = numpy.where(parent[order] < 0, -1, position[numpy.maximum(parent[order], 0)])
    levels = numpy.searchsorted(depth[order], numpy.arange(depth.max() + 2 if size else 1))

    # roots
    tree = tree[order]
    roots = numpy.flatnonzero(parent < 0)
    tree_count = int(tree.max()) + 1 if size else 0
    if len(roots) != tree_count or len(numpy.unique(tree[roots])) != tree_count:
        raise NetError("every tree must have exactly one root")
    roots = roots[numpy.argsort(tree[roots])]
    inner = parent >= 0
    if numpy.any(tree[inner] != tree[parent[inner]]):
        raise NetError("an edge joins two trees")

    lines = dataclasses.replace(lines, node=position[lines.node]) if lines.count else lines
    return Forest(parent, numpy.asarray(resistance, dtype=float)[order], numpy.asarray(capacitance, dtype=float)[order], tree,
                  levels, roots, rank, numpy.asarray(holding, dtype=float), position[coupled] if len(coupled) else coupled,
                  coupling, order, lines)


def check_lines(lines, parent, tree, net):
    if lines is None:
        return Lines.none()
    node = numpy.asarray(lines.node, dtype=numpy.int64)
    coupled = numpy.asarray(lines.coupled, dtype=numpy.int64).reshape(-1, 2)
    found = Lines(node, numpy.asarray(lines.capacitance, dtype=float), coupled, numpy.asarray(lines.coupling, dtype=float),
                  numpy.asarray(lines.reversed, dtype=bool))
    if len(found.capacitance) != len(node) or not len(found.coupling) == len(found.reversed) == len(coupled):
        raise NetError("line arrays of unequal length")
    if numpy.any((node < 0) | (node >= len(parent))):
        raise NetError("a line's far node index is out of range")
    if len(numpy.unique(node)) != len(node):
        raise NetError("two lines end at one node")
    if numpy.any(parent[node] < 0):
        raise NetError("a line ends at a root")
    if len(coupled) and (coupled.min() < 0 or coupled.max() >= len(node)):
        raise NetError("a coupled line index is out of range")
    if net is not None and len(coupled) and numpy.any(numpy.asarray(net)[tree[node[coupled[:, 0]]]] != numpy.asarray(net)[tree[node[coupled[:, 1]]]]):
        raise NetError("a line coupling joins two nets")
    return found


def from_nets(nets):
    """One forest of the given nets; node indices are kept in places under (net index, tree name, node name)."""
    parent, resistance, capacitance, tree_of, rank, holding, coupled, coupling, places = [], [], [], [], [], [], [], [], {}
    net_of, line_node, line_capacitance, line_places, line_coupled, line_coupling, line_reversed = [], [], [], {}, [], [], []
    for net_index, net in enumerate(nets):
        for tree_rank, tree in enumerate(net.trees):
            tree_index = len(rank)
            rank.append(tree_rank)
            net_of.append(net_index)
            holding.append(tree.root.holding_resistance or 0.0)
            for node, _ in tree.nodes:
                places[(net_index, tree.name, node)] = len(places)
            edges = {edge.child: edge for edge in tree.edges}
            for node, node_capacitance in tree.nodes:
                edge = edges.get(node)
                parent.append(places[(net_index, tree.name, edge.parent)] if edge else -1)
                resistance.append(edge.resistance if edge else 0.0)
                capacitance.append(node_capacitance)
                tree_of.append(tree_index)
                if edge and edge.line:
                    line_places[(net_index, tree.name, node)] = len(line_node)
                    line_node.append(places[(net_index, tree.name, node)])
                    line_capacitance.append(edge.line.capacitance)
        for item in net.couplings:
            coupled.append((places[(net_index, *item.first)], places[(net_index, *item.second)]))
            coupling.append(item.capacitance)
        for item in net.line_couplings:
            line_coupled.append((line_places[(net_index, *item.first)], line_places[(net_index, *item.second)]))
            line_coupling.append(item.capacitance)
            line_reversed.append(item.reversed)

    lines = Lines(line_node, line_capacitance, line_coupled, line_coupling, line_reversed)
    forest = build(parent, resistance, capacitance, tree_of, rank, holding, coupled, coupling, net_of, lines)
    forest.nets = list(nets)
    forest.line_places = line_places
    position = numpy.empty(forest.size, dtype=numpy.int64)
    position[forest.order] = numpy.arange(forest.size)
    forest.places = {key: int(position[index]) for key, index in places.items()}
    return forest


# PASSES
def scatter(index, values, size):
    """Sums rows of values (nodes by runs) into size rows at index, with one bincount for every column."""
    columns = values.shape[1]
    flat = (index[:, None] * columns + numpy.arange(columns)).ravel()
    return numpy.bincount(flat, weights=values.ravel(), minlength=size * columns).reshape(size, columns)


def flip(degree):
    """The matrix that takes the coefficients of p(z) to those of p(1 - z)."""
    return numpy.array([[math.comb(power, row) * (-1) ** row for power in range(degree + 1)] for row in range(degree + 1)],
                       dtype=float)


@dataclasses.dataclass
class Moments:
    node: numpy.ndarray  # (orders, nodes, runs): node voltage moments, run r drives the tree of rank r in every net
    root: numpy.ndarray  # (orders, trees, runs): current into each tree's root, the driving-point moments of the driven one
    held: numpy.ndarray  # trees whose root was held through its holding resistance
    line: numpy.ndarray  # (orders, lines, 2 orders + 1, runs): coefficients of each line's moments in z, near end 0

    def along(self, line, z):
        """Moments (orders by runs) at the point z of a line, 0 at its near end and 1 at its far end."""
        if not 0 <= z <= 1:
            raise ValueError(f"z = {z} is off the line")
        return numpy.einsum("okr,k->or", self.line[:, line], float(z) ** numpy.arange(self.line.shape[2]))


def moments(forest, orders=3, held=None):
    """Node moments m0 to m(orders) for one run per tree rank, the tree of that rank driven by a unit impulse.

    Undriven roots are grounded, except those of the trees flagged in held, which reach their grounded source
    through the holding resistance."""
    runs = forest.runs
    node = numpy.zeros((orders + 1, forest.size, runs))
    root = numpy.zeros((orders + 1, len(forest.roots), runs))

    # driven trees
    driven = forest.rank[:, None] == numpy.arange(runs)
    node[0] = driven[forest.tree]

    # root resistance of each run
    held = numpy.zeros(len(forest.roots), dtype=bool) if held is None else numpy.asarray(held, dtype=bool)
    root_resistance = numpy.where(driven | ~held[:, None], 0.0, forest.holding[:, None])

    # lines, m0 constant along each
    lines = forest.lines
    near, line_resistance = forest.parent[lines.node], forest.resistance[lines.node]
    terms = 2 * orders + 1
    line = numpy.zeros((orders + 1, lines.count, terms, runs))
    line[0, :, 0] = node[0, near]
    turn = flip(terms - 1)
    powers = numpy.arange(terms)

    first, second = forest.coupled[:, 0], forest.coupled[:, 1]
    for order in range(1, orders + 1):
        previous = node[order - 1]

        # sources, coupling split into a source leaving one end and one entering the other
        current = forest.capacitance[:, None] * previous
        if len(forest.coupling):
            flow = forest.coupling[:, None] * (previous[first] - previous[second])
            current += scatter(numpy.concatenate([first, second]), numpy.concatenate([flow, -flow]), forest.size)

        # line current densities in z, J at each near node and E in series with each line
        density = line_density(lines, line[order - 1], turn)
        injected = numpy.einsum("lkr,k->lr", density, 1 / (powers + 1))
        drop = None
        if lines.count:
            current += scatter(near, injected, forest.size)
            drop = numpy.zeros_like(current)
            drop[lines.node] = line_resistance[:, None] * numpy.einsum("lkr,k->lr", density, 1 / (powers + 2))

        # upstream, leaves to root
        for depth in range(len(forest.levels) - 2, 0, -1):
            start, end = forest.levels[depth], forest.levels[depth + 1]
            above = forest.levels[depth - 1]
            current[above:start] += scatter(forest.parent[start:end] - above, current[start:end], start - above)
        root[order] = current[forest.roots]

        # downstream, root to leaves
        moment = node[order]
        moment[forest.roots] = -root_resistance * current[forest.roots]
        for depth in range(1, len(forest.levels) - 1):
            start, end = forest.levels[depth], forest.levels[depth + 1]
            moment[start:end] = moment[forest.parent[start:end]] - forest.resistance[start:end, None] * current[start:end]
            if drop is not None:
                moment[start:end] -= drop[start:end]

        # line polynomials, m(z) = m(0) - R (I_far + J) z + R Q(z), Q the double integral of the density
        polynomial = line[order]
        polynomial[:, 0] = moment[near]
        polynomial[:, 1] = -line_resistance[:, None] * (current[lines.node] + injected)
        polynomial[:, 2:] = line_resistance[:, None, None] * density[:, :-2] / ((powers[:-2] + 1) * (powers[:-2] + 2))[None, :, None]

    return Moments(node, root, held, line)


def line_density(lines, previous, turn):
    """Current density of order k along each line (lines, terms, runs) from the order k-1 moments in z.

    The coupling to the other line is taken at the point beside: z, or 1 - z where the lines run opposite ways."""
    density = lines.capacitance[:, None, None] * previous
    if len(lines.coupling):
        first, second = lines.coupled[:, 0], lines.coupled[:, 1]
        beside = previous[second]
        beside[lines.reversed] = turn @ beside[lines.reversed]
        flow = lines.coupling[:, None, None] * (previous[first] - beside)
        back = flow.copy()
        back[lines.reversed] = turn @ flow[lines.reversed]
        shape = density.shape
        density += scatter(numpy.concatenate([first, second]), numpy.concatenate([flow, -back]).reshape(2 * len(first), -1),
                           shape[0]).reshape(shape)
    return density
