import dataclasses

import numpy

from . import NetError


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
    nets: list = dataclasses.field(default_factory=list)  # Net objects, when built from nets
    places: dict = dataclasses.field(default_factory=dict)  # (net index, tree name, node name) to node index

    @property
    def size(self):
        return len(self.parent)

    @property
    def runs(self):
        return int(self.rank.max()) + 1 if len(self.rank) else 0


def build(parent, resistance, capacitance, tree, rank, holding, coupled=None, coupling=None, net=None):
    """A forest from nodes in any order; parent indices refer to that order, and each tree has one root (parent -1).

    net gives each tree's net, so that a coupling between two nets, which the runs by rank would mix, is refused."""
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

    return Forest(parent, numpy.asarray(resistance, dtype=float)[order], numpy.asarray(capacitance, dtype=float)[order], tree,
                  levels, roots, rank, numpy.asarray(holding, dtype=float), position[coupled] if len(coupled) else coupled,
                  coupling, order)


def from_nets(nets):
    """One forest of the given nets; node indices are kept in places under (net index, tree name, node name)."""
    parent, resistance, capacitance, tree_of, rank, holding, coupled, coupling, places = [], [], [], [], [], [], [], [], {}
    net_of = []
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
        for item in net.couplings:
            coupled.append((places[(net_index, *item.first)], places[(net_index, *item.second)]))
            coupling.append(item.capacitance)

    forest = build(parent, resistance, capacitance, tree_of, rank, holding, coupled, coupling, net_of)
    forest.nets = list(nets)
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


@dataclasses.dataclass
class Moments:
    node: numpy.ndarray  # (orders, nodes, runs): node voltage moments, run r drives the tree of rank r in every net
    root: numpy.ndarray  # (orders, trees, runs): current into each tree's root, the driving-point moments of the driven one
    held: numpy.ndarray  # trees whose root was held through its holding resistance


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

    first, second = forest.coupled[:, 0], forest.coupled[:, 1]
    for order in range(1, orders + 1):
        previous = node[order - 1]

        # sources, coupling split into a source leaving one end and one entering the other
        current = forest.capacitance[:, None] * previous
        if len(forest.coupling):
            flow = forest.coupling[:, None] * (previous[first] - previous[second])
            current += scatter(numpy.concatenate([first, second]), numpy.concatenate([flow, -flow]), forest.size)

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

    return Moments(node, root, held)
