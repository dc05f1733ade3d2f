import numpy
import pytest

from gull_trace.rc import NetError
from gull_trace.rc import moments as engine
from gull_trace.rc.net import Coupling, Edge, Net, Root, Tree

PICO, FEMTO = 1e-12, 1e-15
ORDERS = 7  # the proof fits up to m7
TOLERANCE = 1e-9
SEEDS = range(12)


def tree(name, nodes, edges, holding=None):
    """nodes: (name, F) with the root first; edges: (parent, child, ohm)."""
    root = Root(nodes[0][0], "INVx1_ASAP7_75t_R", "A", 20e-12, holding)
    return Tree(name, root, tuple(nodes), tuple(Edge(*edge) for edge in edges), ())


def keys(net):
    return [(item.name, node) for item in net.trees for node, _ in item.nodes]


# UNITS
def in_ps(moments):
    """Node moments m0 up along the first axis, m_k in ps^k."""
    moments = numpy.asarray(moments, dtype=float)
    return moments / (PICO ** numpy.arange(len(moments))).reshape(-1, *[1] * (moments.ndim - 1))


def in_femto(admittance):
    """Driving-point moments y1 up along the first axis, y_k in fF ps^(k-1)."""
    admittance = numpy.asarray(admittance, dtype=float)
    return in_ps(admittance) / FEMTO


# DENSE NODAL SOLVE
def dense(net, levels, held=(), orders=ORDERS):
    """Node moments (orders + 1, nodes) and root currents (orders + 1, trees) of one net by nodal analysis.

    Each tree's root is an ideal source stepping by its entry in levels (0 when absent), except the trees named in
    held, whose roots reach ground through their holding resistance."""
    names = keys(net)
    index = {key: number for number, key in enumerate(names)}
    size = len(names)
    conductance = numpy.zeros((size, size))
    capacitance = numpy.zeros((size, size))
    hold = numpy.zeros(size)

    def stamp(matrix, first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    for item in net.trees:
        for node, value in item.nodes:
            capacitance[index[(item.name, node)], index[(item.name, node)]] += value
        for edge in item.edges:
            stamp(conductance, index[(item.name, edge.parent)], index[(item.name, edge.child)], 1 / edge.resistance)
        if item.name in held:
            hold[index[(item.name, item.root.node)]] = 1 / item.root.holding_resistance
    for coupling in net.couplings:
        stamp(capacitance, index[coupling.first], index[coupling.second], coupling.capacitance)

    roots = [index[(item.name, item.root.node)] for item in net.trees]
    sources = [index[(item.name, item.root.node)] for item in net.trees if item.name not in held]
    free = [number for number in range(size) if number not in sources]
    system = conductance[numpy.ix_(free, free)] + numpy.diag(hold[free])

    # order 0 from the source steps, then the capacitor currents of the order below
    node = numpy.zeros((orders + 1, size))
    for item in net.trees:
        if item.name not in held:
            node[0, index[(item.name, item.root.node)]] = levels.get(item.name, 0)
    node[0, free] = numpy.linalg.solve(system, -conductance[numpy.ix_(free, sources)] @ node[0, sources])
    for order in range(1, orders + 1):
        node[order, free] = numpy.linalg.solve(system, -(capacitance @ node[order - 1])[free])

    # the current a root draws from its source, ideal or through the holding resistance
    root = numpy.zeros((orders + 1, len(roots)))
    for order in range(1, orders + 1):
        root[order] = (conductance @ node[order] + capacitance @ node[order - 1])[roots]
    return node, root


def relative(found, expected):
    """Worst relative error. Where the dense solve gives exactly zero (a tree with no coupling), so must the engine."""
    with numpy.errstate(invalid="ignore", divide="ignore"):
        ratio = numpy.abs(found - expected) / numpy.abs(expected)
    return numpy.nanmax(ratio)


# RANDOM NETS
def random_net(rng, name="random"):
    trees = []
    for number in range(rng.integers(2, 4)):
        size = int(rng.integers(1, 31))
        nodes = [(f"n{index}", rng.uniform(0, 5) * FEMTO) for index in range(size)]
        edges = [(f"n{rng.integers(0, index)}", f"n{index}", 10 ** rng.uniform(1, 4)) for index in range(1, size)]
        holding = rng.uniform(500, 5000) if rng.random() < 0.7 else None
        made = tree(f"t{number}", nodes, edges, holding)

        # nodes listed out of order, root anywhere
        order = rng.permutation(size)
        trees.append(Tree(made.name, made.root, tuple(nodes[index] for index in order), made.edges, ()))

    couplings = []
    for _ in range(rng.integers(1, 6)):
        first, second = rng.choice(len(trees), 2, replace=False)
        ends = [(trees[side].name, trees[side].nodes[rng.integers(len(trees[side].nodes))][0])
                for side in (first, second)]
        couplings.append(Coupling(*ends, rng.uniform(0.1, 3) * FEMTO))
    return Net(name, tuple(trees), tuple(couplings))


def random_held(rng, net):
    return numpy.array([rng.random() < 0.6 for _ in net.trees])


def held_names(net, flags):
    return {item.name for item, flag in zip(net.trees, flags) if flag and item.root.holding_resistance}


def columns(forest, net, net_index=0):
    return [forest.places[(net_index, *key)] for key in keys(net)]


# HAND CALCULATIONS
def test_single_rc_moments():
    resistance, capacitance = 1000.0, 2 * FEMTO
    net = Net("rc", (tree("wire", [("r", 0.0), ("n1", capacitance)], [("r", "n1", resistance)]),), ())
    forest = engine.from_nets([net])
    result = engine.moments(forest, 3)
    tau = resistance * capacitance

    far = result.node[:, forest.places[(0, "wire", "n1")], 0]
    assert in_ps(far) == pytest.approx(in_ps([1, -tau, tau ** 2, -tau ** 3]), rel=1e-12)
    assert result.node[:, forest.places[(0, "wire", "r")], 0] == pytest.approx([1, 0, 0, 0], abs=0)
    assert result.root[0, 0, 0] == 0
    assert in_femto(result.root[1:, 0, 0]) == pytest.approx(
        in_femto([capacitance, -tau * capacitance, tau ** 2 * capacitance]), rel=1e-12)


def test_coupled_pair_moments():
    victim_resistance, victim_capacitance = 400.0, 1.5 * FEMTO
    aggressor_resistance, aggressor_capacitance = 900.0, 0.7 * FEMTO
    coupling = 0.6 * FEMTO
    victim_tree = tree("victim", [("r", 0.0), ("v1", victim_capacitance)], [("r", "v1", victim_resistance)])
    aggressor_tree = tree("aggressor", [("r", 0.0), ("a1", aggressor_capacitance)], [("r", "a1", aggressor_resistance)])
    net = Net("pair", (victim_tree, aggressor_tree), (Coupling(("victim", "v1"), ("aggressor", "a1"), coupling),))
    forest = engine.from_nets([net])
    result = engine.moments(forest, 1)
    victim, aggressor = forest.places[(0, "victim", "v1")], forest.places[(0, "aggressor", "a1")]

    first = result.node[1] / PICO
    assert first[victim, 0] == pytest.approx(-victim_resistance * (victim_capacitance + coupling) / PICO, rel=1e-12)
    assert first[aggressor, 0] == pytest.approx(aggressor_resistance * coupling / PICO, rel=1e-12)
    assert first[aggressor, 1] == pytest.approx(-aggressor_resistance * (aggressor_capacitance + coupling) / PICO, rel=1e-12)
    assert first[victim, 1] == pytest.approx(victim_resistance * coupling / PICO, rel=1e-12)


# AGAINST THE DENSE SOLVE
@pytest.mark.parametrize("seed", SEEDS)
@pytest.mark.parametrize("holding", ["grounded", "held"])
def test_moments_match_dense_solve(seed, holding):
    rng = numpy.random.default_rng(seed)
    net = random_net(rng)
    flags = random_held(rng, net) if holding == "held" else None
    forest = engine.from_nets([net])
    result = engine.moments(forest, ORDERS, held=flags)
    held = held_names(net, flags) if flags is not None else set()

    for rank, driven in enumerate(net.trees):
        node, root = dense(net, {driven.name: 1}, held - {driven.name})
        found = result.node[:, columns(forest, net), rank]
        assert numpy.allclose(found[0], node[0], rtol=0, atol=1e-12)
        assert relative(found[1:], node[1:]) < TOLERANCE
        assert relative(result.root[1:, :, rank], root[1:]) < TOLERANCE


def test_forest_of_nets_matches_single_nets():
    rng = numpy.random.default_rng(100)
    nets = [random_net(rng, f"net{number}") for number in range(5)]
    flags = [random_held(rng, net) for net in nets]
    forest = engine.from_nets(nets)
    together = engine.moments(forest, ORDERS, held=numpy.concatenate(flags))
    assert sorted({len(net.trees) for net in nets}) == [2, 3]

    tree_start = 0
    for net_index, (net, held) in enumerate(zip(nets, flags)):
        alone_forest = engine.from_nets([net])
        alone = engine.moments(alone_forest, ORDERS, held=held)
        runs = len(net.trees)
        trees = numpy.arange(tree_start, tree_start + runs)
        tree_start += runs

        for run in range(runs):
            found = together.at(columns(forest, net, net_index), run)
            expected = alone.node[:, columns(alone_forest, net), run]
            assert numpy.allclose(found, expected, rtol=1e-12, atol=0)
            assert numpy.allclose(together.root_at(trees, run), alone.root[:, :, run], rtol=1e-12, atol=0)
        with pytest.raises(IndexError, match=f"runs 0 to {runs - 1}"):
            together.at(columns(forest, net, net_index), runs)
        with pytest.raises(IndexError, match=f"runs 0 to {runs - 1}"):
            together.root_at(trees, runs)


@pytest.mark.parametrize("seed", range(4))
def test_node_order_does_not_matter(seed):
    rng = numpy.random.default_rng(200 + seed)
    net = random_net(rng)
    forest = engine.from_nets([net])
    flags = random_held(rng, net)
    expected = engine.moments(forest, ORDERS, held=flags)

    # the forest's own arrays, shuffled, with parents and couplings renumbered
    shuffle = rng.permutation(forest.size)
    position = numpy.empty(forest.size, dtype=numpy.int64)
    position[shuffle] = numpy.arange(forest.size)
    parent = numpy.where(forest.parent[shuffle] < 0, -1, position[numpy.maximum(forest.parent[shuffle], 0)])
    shuffled = engine.build(parent, forest.resistance[shuffle], forest.capacitance[shuffle], forest.tree[shuffle],
                            forest.rank, forest.holding, position[forest.coupled], forest.coupling)
    found = engine.moments(shuffled, ORDERS, held=flags)

    # node i of the shuffled input sits at the forest's node shuffle[i]
    back = numpy.empty(forest.size, dtype=numpy.int64)
    back[shuffled.order] = numpy.arange(forest.size)
    assert numpy.allclose(found.node[:, back], expected.node[:, shuffle], rtol=1e-12, atol=0)
    assert numpy.allclose(found.root, expected.root, rtol=1e-12, atol=0)


# REJECTED FORESTS
def test_build_rejects_node_off_the_root():
    # nodes 2 and 3 are each other's parent
    with pytest.raises(NetError, match="do not reach a root"):
        engine.build([-1, 0, 3, 2], [0, 100, 100, 100], [0, 1e-15, 1e-15, 1e-15], [0, 0, 0, 0], [0], [0])


def test_build_rejects_tree_with_two_roots():
    with pytest.raises(NetError, match="exactly one root"):
        engine.build([-1, 0, -1], [0, 100, 0], [0, 1e-15, 1e-15], [0, 0, 0], [0], [0])

    # two roots in tree 0 and none in tree 1
    with pytest.raises(NetError, match="exactly one root"):
        engine.build([-1, 0, -1, 2], [0, 100, 0, 100], [0, 1e-15, 1e-15, 1e-15], [0, 0, 0, 1], [0, 1], [0, 0])


def test_build_rejects_edge_between_trees():
    with pytest.raises(NetError, match="joins two trees"):
        engine.build([-1, 2, -1, 0], [0, 100, 0, 100], [0, 1e-15, 0, 1e-15], [0, 0, 1, 1], [0, 1], [0, 0])


def test_build_rejects_parent_out_of_range():
    with pytest.raises(NetError, match="out of range"):
        engine.build([-1, 5], [0, 100], [0, 1e-15], [0, 0], [0], [0])
    with pytest.raises(NetError, match="out of range"):
        engine.build([-2, 0], [0, 100], [0, 1e-15], [0, 0], [0], [0])


def test_build_rejects_coupling_count_mismatch():
    with pytest.raises(NetError, match="coupled pairs"):
        engine.build([-1, 0, -1, 2], [0, 100, 0, 100], [0, 1e-15, 0, 1e-15], [0, 0, 1, 1], [0, 1], [0, 0], [[1, 3]], [])


def test_build_rejects_coupling_between_nets():
    with pytest.raises(NetError, match="joins two nets"):
        engine.build([-1, 0, -1, 2], [0, 100, 0, 100], [0, 1e-15, 0, 1e-15], [0, 0, 1, 1], [0, 0], [0, 0],
                     [[1, 3]], [1e-15], net=[0, 1])


def test_deep_chain_depth():
    size = 5000
    forest = engine.build(numpy.arange(-1, size - 1), numpy.full(size, 10.0), numpy.full(size, 1e-16),
                          numpy.zeros(size, dtype=int), [0], [0])
    assert len(forest.levels) == size + 1
    first = engine.moments(forest, 1).node[1, -1, 0]
    # Elmore of the chain's end: sum over edges of R times the capacitance below
    assert -first / PICO == pytest.approx(10.0 * 1e-16 * sum(range(1, size)) / PICO, rel=1e-12)
