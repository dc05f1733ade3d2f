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
class Sweep:
    """Node-runs of a forest: every node once for each tree of its net, node by node in depth order, runs in order.

    A net of n trees has the runs 0 to n - 1 and no more, so one slice of node-runs holds a whole depth level of nets
    of every size."""

    start: numpy.ndarray  # first node-run of each node, and the count last
    node: numpy.ndarray  # node of each node-run
    run: numpy.ndarray  # run of each node-run, the rank of the tree it drives
    place: numpy.ndarray  # the parent's node-run counted from the first of its level
    resistance: numpy.ndarray  # ohm, edge from the parent
    capacitance: numpy.ndarray  # F, to ground
    driven: numpy.ndarray  # m0, 1 in the tree the run drives
    levels: numpy.ndarray  # first node-run of each depth, and the count last
    root_start: numpy.ndarray  # first tree-run of each tree, and the count last
    roots: numpy.ndarray  # root node-run of each tree-run
    coupled: numpy.ndarray  # (pairs, 2) node-runs of each coupling capacitor in each run
    coupling: numpy.ndarray  # F
    line_start: numpy.ndarray  # first line-run of each line, and the count last
    line_far: numpy.ndarray  # node-run of the far node
    line_near: numpy.ndarray  # node-run of the near node
    line_resistance: numpy.ndarray  # ohm
    line_capacitance: numpy.ndarray  # F
    line_coupled: numpy.ndarray  # (pairs, 2) line-runs
    line_coupling: numpy.ndarray  # F
    line_reversed: numpy.ndarray
    sources: numpy.ndarray  # node-runs fed by a coupling or a line, in node-run order
    source_of: numpy.ndarray  # position in sources of each first end, then each second end, then each line's near end
    source_place: numpy.ndarray  # each source counted from the first node-run of its level
    source_levels: numpy.ndarray  # first source of each depth, and the count last

    @property
    def count(self):
        return int(self.start[-1])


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
    net: numpy.ndarray = None  # net index of each tree
    sweep: Sweep = None

    @property
    def size(self):
        return len(self.parent)

    @property
    def runs(self):
        """Runs of the largest net; a smaller net has one run per tree of its own."""
        return int(self.rank.max()) + 1 if len(self.rank) else 0

    @property
    def width(self):
        """Runs of each tree, the number of trees in its net."""
        return numpy.bincount(self.net)[self.net] if len(self.net) else numpy.zeros(0, dtype=numpy.int64)

    def common_runs(self):
        """The run count shared by every net, refused where the nets differ in size."""
        widths = numpy.unique(self.width)
        if len(widths) > 1:
            raise ValueError(f"the nets have {widths[0]} to {widths[-1]} trees, so runs differ by net; "
                             f"take moments by net with at(), root_at() or along()")
        return int(widths[0]) if len(widths) else 0


def build(parent, resistance, capacitance, tree, rank, holding, coupled=None, coupling=None, net=None, lines=None):
    """A forest from nodes in any order; parent indices refer to that order, and each tree has one root (parent -1).

    net gives each tree's net, whose trees must have the ranks 0 to n - 1. Without it a net is a tree of rank 0 and the
    trees that follow it. A coupling between two nets is refused, because their runs are not the same. lines name their
    far nodes in the same order."""
    parent = numpy.asarray(parent, dtype=numpy.int64)
    size = len(parent)
    tree = numpy.asarray(tree, dtype=numpy.int64)
    rank = numpy.asarray(rank, dtype=numpy.int64)
    holding = numpy.asarray(holding, dtype=float)
    coupled = numpy.zeros((0, 2), dtype=numpy.int64) if coupled is None else numpy.asarray(coupled, dtype=numpy.int64).reshape(-1, 2)
    coupling = numpy.zeros(0) if coupling is None else numpy.asarray(coupling, dtype=float)

    # indices
    if numpy.any((parent < -1) | (parent >= size)):
        raise NetError("a parent index is out of range")
    if len(tree) != size:
        raise NetError(f"{len(tree)} tree indices for {size} nodes")
    if numpy.any(tree < 0):
        raise NetError("a tree index is negative")
    tree_count = int(tree.max()) + 1 if size else 0
    if not len(rank) == len(holding) == tree_count:
        raise NetError(f"{len(rank)} ranks and {len(holding)} holding resistances for {tree_count} trees")
    net = numpy.cumsum(rank == 0) - 1 if net is None else numpy.asarray(net, dtype=numpy.int64)
    if len(net) != tree_count:
        raise NetError(f"{len(net)} net indices for {tree_count} trees")
    if len(coupled) != len(coupling):
        raise NetError(f"{len(coupled)} coupled pairs for {len(coupling)} coupling capacitors")
    if len(coupled) and (coupled.min() < 0 or coupled.max() >= size):
        raise NetError("a coupled node index is out of range")
    if len(coupled) and numpy.any(net[tree[coupled[:, 0]]] != net[tree[coupled[:, 1]]]):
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
    if len(roots) != tree_count or len(numpy.unique(tree[roots])) != tree_count:
        raise NetError("every tree must have exactly one root")
    roots = roots[numpy.argsort(tree[roots])]
    inner = parent >= 0
    if numpy.any(tree[inner] != tree[parent[inner]]):
        raise NetError("an edge joins two trees")

    # ranks, 0 to n - 1 in every net
    net = numpy.unique(net, return_inverse=True)[1].ravel() if tree_count else net
    by_net = numpy.lexsort((rank, net))
    net_start = numpy.searchsorted(net[by_net], net[by_net])
    if numpy.any(rank[by_net] != numpy.arange(tree_count) - net_start):
        raise NetError("the trees of a net must have the ranks 0 to n - 1, each once "
                       "(without net indices, a net is a tree of rank 0 and the trees after it)")

    lines = dataclasses.replace(lines, node=position[lines.node]) if lines.count else lines
    forest = Forest(parent, numpy.asarray(resistance, dtype=float)[order], numpy.asarray(capacitance, dtype=float)[order],
                    tree, levels, roots, rank, holding, position[coupled] if len(coupled) else coupled, coupling, order,
                    lines, net=net)
    forest.sweep = sweep(forest)
    return forest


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
    if len(coupled) and numpy.any(net[tree[node[coupled[:, 0]]]] != net[tree[node[coupled[:, 1]]]]):
        raise NetError("a line coupling joins two nets")
    return found


def spread(widths):
    """First entry of each item with the count last, and the item and run of every entry, item i having widths[i] runs."""
    widths = numpy.asarray(widths, dtype=numpy.int64)
    start = numpy.concatenate([[0], numpy.cumsum(widths)]).astype(numpy.int64)
    item = numpy.repeat(numpy.arange(len(widths)), widths)
    return start, item, numpy.arange(start[-1]) - start[item]


def sweep(forest):
    """The node-runs of a built forest, with every index the passes need."""
    tree_width = forest.width
    start, node, run = spread(tree_width[forest.tree])
    levels = start[forest.levels]

    # parents in the same run, counted within the level above
    depth = numpy.repeat(numpy.arange(len(forest.levels) - 1), numpy.diff(forest.levels))
    above = forest.parent
    parent_place = numpy.where(above < 0, -1, start[numpy.maximum(above, 0)] - levels[numpy.maximum(depth - 1, 0)])
    place = parent_place[node] + numpy.where(above[node] < 0, 0, run)

    # roots, tree by tree
    root_start, root_tree, root_run = spread(tree_width)
    roots = start[forest.roots[root_tree]] + root_run

    # couplings in every run of their net
    first, second = forest.coupled[:, 0], forest.coupled[:, 1]
    _, pair, pair_run = spread(numpy.diff(start)[first])
    coupled = numpy.stack([start[first[pair]] + pair_run, start[second[pair]] + pair_run], axis=1)

    # lines and their couplings
    lines = forest.lines
    far = lines.node
    line_start, line, line_run = spread(numpy.diff(start)[far])
    line_near = start[forest.parent[far[line]]] + line_run
    line_first, line_second = lines.coupled[:, 0], lines.coupled[:, 1]
    _, line_pair, line_pair_run = spread(numpy.diff(line_start)[line_first])
    line_coupled = numpy.stack([line_start[line_first[line_pair]] + line_pair_run,
                                line_start[line_second[line_pair]] + line_pair_run], axis=1)

    # node-runs that take a source current besides their own capacitor's
    ends = numpy.concatenate([coupled[:, 0], coupled[:, 1], line_near]).astype(numpy.int64)
    fed = numpy.zeros(len(node), dtype=bool)
    fed[ends] = True
    sources = numpy.flatnonzero(fed)
    source_of = (numpy.cumsum(fed) - 1)[ends]
    source_depth = depth[node[sources]]

    return Sweep(start, node, run, place, forest.resistance[node], forest.capacitance[node],
                 (forest.rank[forest.tree[node]] == run).astype(float), levels, root_start, roots, coupled,
                 forest.coupling[pair], line_start, start[far[line]] + line_run, line_near, forest.resistance[far[line]],
                 lines.capacitance[line], line_coupled, lines.coupling[line_pair], lines.reversed[line_pair], sources,
                 source_of, sources - levels[source_depth], numpy.searchsorted(sources, levels))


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
    """Sums rows of values (entries by columns) into size rows at index, with one bincount for every column."""
    columns = values.shape[1]
    flat = (index[:, None] * columns + numpy.arange(columns)).ravel()
    return numpy.bincount(flat, weights=values.ravel(), minlength=size * columns).reshape(size, columns)


def flip(degree):
    """The matrix that takes the coefficients of p(z) to those of p(1 - z)."""
    return numpy.array([[math.comb(power, row) * (-1) ** row for power in range(degree + 1)] for row in range(degree + 1)],
                       dtype=float)


def check_run(run, width):
    """A run index that every one of the given widths (runs of a net) reaches."""
    if isinstance(run, bool) or not isinstance(run, (int, numpy.integer)):
        raise TypeError(f"a run is one integer, not {run!r}")
    if run < 0:
        raise IndexError(f"run {run} is negative")
    width = numpy.asarray(width)
    if numpy.any(width <= run):
        raise IndexError(f"run {run} is out of range, a net here has runs 0 to {int(width.min()) - 1}")
    return int(run)


@dataclasses.dataclass
class Moments:
    """Moments of every node-run, line-run and tree-run of a forest (see Sweep), orders along the first axis."""

    forest: Forest
    values: numpy.ndarray  # (orders, node-runs): node voltage moments, run r drives the tree of rank r in its net
    root_values: numpy.ndarray  # (orders, tree-runs): current into each tree's root, the driving-point moments of the driven one
    held: numpy.ndarray  # trees whose root was held through its holding resistance
    line_values: numpy.ndarray  # (orders, line-runs, 2 orders + 1): coefficients of each line's moments in z, near end 0
    swept: int  # node-runs visited by one pass of one order

    # WHOLE ARRAYS, nets of one size
    @property
    def node(self):
        """(orders, nodes, runs)."""
        return self.values.reshape(len(self.values), self.forest.size, self.forest.common_runs())

    @property
    def root(self):
        """(orders, trees, runs)."""
        return self.root_values.reshape(len(self.root_values), len(self.forest.roots), self.forest.common_runs())

    @property
    def line(self):
        """(orders, lines, 2 orders + 1, runs)."""
        shape = self.line_values.shape
        return self.line_values.reshape(shape[0], self.forest.lines.count, self.forest.common_runs(), shape[2]).transpose(0, 1, 3, 2)

    # ONE RUN, nets of any size
    def at(self, nodes, run):
        """Moments (orders by nodes) of the given nodes in one run of their nets."""
        start = self.forest.sweep.start
        nodes = numpy.asarray(nodes, dtype=numpy.int64)
        if numpy.any((nodes < 0) | (nodes >= self.forest.size)):
            raise IndexError("a node index is out of range")
        return self.values[:, start[nodes] + check_run(run, start[nodes + 1] - start[nodes])]

    def root_at(self, trees, run):
        """Root currents (orders by trees) of the given trees in one run of their nets."""
        start = self.forest.sweep.root_start
        trees = numpy.asarray(trees, dtype=numpy.int64)
        if numpy.any((trees < 0) | (trees >= len(self.forest.roots))):
            raise IndexError("a tree index is out of range")
        return self.root_values[:, start[trees] + check_run(run, start[trees + 1] - start[trees])]

    def along(self, line, z):
        """Moments (orders by the runs of the line's net) at the point z of a line, 0 at its near end and 1 at its far end."""
        if not 0 <= z <= 1:
            raise ValueError(f"z = {z} is off the line")
        if not 0 <= line < self.forest.lines.count:
            raise IndexError(f"line {line} is out of range")
        start = self.forest.sweep.line_start
        coefficients = self.line_values[:, start[line]:start[line + 1]]
        return numpy.einsum("ork,k->or", coefficients, float(z) ** numpy.arange(coefficients.shape[2]))


def moments(forest, orders=3, held=None):
    """Node moments m0 to m(orders) in every run, run r of a net driving its tree of rank r by a unit impulse.

    Undriven roots are grounded, except those of the trees flagged in held, which reach their grounded source
    through the holding resistance."""
    sweep = forest.sweep
    count, bounds, source_bounds = sweep.count, sweep.levels.tolist(), sweep.source_levels.tolist()
    node = numpy.empty((orders + 1, count))
    root = numpy.zeros((orders + 1, len(sweep.roots)))
    node[0] = sweep.driven

    # root resistance of each run, the roots first in depth order
    held = numpy.zeros(len(forest.roots), dtype=bool) if held is None else numpy.asarray(held, dtype=bool)
    if len(held) != len(forest.roots):
        raise ValueError(f"{len(held)} held flags for {len(forest.roots)} trees")
    top = bounds[1] if len(bounds) > 1 else 0
    root_tree = forest.tree[sweep.node[:top]]
    root_resistance = numpy.where((sweep.driven[:top] > 0) | ~held[root_tree], 0.0, forest.holding[root_tree])

    # lines, m0 constant along each
    terms = 2 * orders + 1
    line_count = len(sweep.line_far)
    line = numpy.zeros((orders + 1, line_count, terms))
    line[0, :, 0] = node[0, sweep.line_near]
    turn = flip(terms - 1)
    powers = numpy.arange(terms)

    first, second = sweep.coupled[:, 0], sweep.coupled[:, 1]
    drop = numpy.empty(count)  # R I of each edge, and E of each line
    current = numpy.empty(count) if line_count else None
    level = numpy.zeros(0)
    swept = 0
    for order in range(1, orders + 1):
        previous = node[order - 1]

        # sources, coupling split into a source leaving one end and one entering the other
        flow = sweep.coupling * (numpy.take(previous, first, mode="clip") - numpy.take(previous, second, mode="clip"))
        density = line_density(sweep, line[order - 1], turn)
        injected = density @ (1 / (powers + 1))
        inflow = numpy.bincount(sweep.source_of, weights=numpy.concatenate([flow, -flow, injected]),
                                minlength=len(sweep.sources))

        # upstream, leaves to root, each level's current made from its capacitors, its sources and the level below
        below = None
        for depth in range(len(bounds) - 2, -1, -1):
            start, end = bounds[depth], bounds[depth + 1]
            level = sweep.capacitance[start:end] * previous[start:end]
            first_source, last_source = source_bounds[depth], source_bounds[depth + 1]
            if last_source > first_source:
                level[sweep.source_place[first_source:last_source]] += inflow[first_source:last_source]
            if below is not None:
                level += below
            numpy.multiply(sweep.resistance[start:end], level, out=drop[start:end])
            if current is not None:
                current[start:end] = level
            if depth:
                below = numpy.bincount(sweep.place[start:end], weights=level, minlength=start - bounds[depth - 1])
        root[order] = level[sweep.roots]

        # downstream, root to leaves
        if line_count:
            drop[sweep.line_far] += sweep.line_resistance * (density @ (1 / (powers + 2)))
        moment = node[order]
        moment[:top] = -root_resistance * level
        swept = top
        for depth in range(1, len(bounds) - 1):
            above, start, end = bounds[depth - 1], bounds[depth], bounds[depth + 1]
            # Every place lies inside the level above, so take's clip mode only drops the bounds check, which is the
            # slowest part of the gather.
            parent = numpy.take(moment[above:start], sweep.place[start:end], mode="clip")
            numpy.subtract(parent, drop[start:end], out=moment[start:end])
            swept += end - start

        # line polynomials, m(z) = m(0) - R (I_far + J) z + R Q(z), Q the double integral of the density
        if line_count:
            polynomial = line[order]
            polynomial[:, 0] = moment[sweep.line_near]
            polynomial[:, 1] = -sweep.line_resistance * (current[sweep.line_far] + injected)
            polynomial[:, 2:] = sweep.line_resistance[:, None] * density[:, :-2] / ((powers[:-2] + 1) * (powers[:-2] + 2))

    return Moments(forest, node, root, held, line, swept)


def line_density(sweep, previous, turn):
    """Current density of order k along each line-run (line-runs by terms) from the order k-1 moments in z.

    The coupling to the other line is taken at the point beside: z, or 1 - z where the lines run opposite ways."""
    density = sweep.line_capacitance[:, None] * previous
    if len(sweep.line_coupling):
        first, second = sweep.line_coupled[:, 0], sweep.line_coupled[:, 1]
        reversed_ = sweep.line_reversed
        beside = previous[second]
        beside[reversed_] = beside[reversed_] @ turn.T
        flow = sweep.line_coupling[:, None] * (previous[first] - beside)
        back = flow.copy()
        back[reversed_] = flow[reversed_] @ turn.T
        density += scatter(numpy.concatenate([first, second]), numpy.concatenate([flow, -back]), len(density))
    return density
