import numpy
import pytest

from gull_trace.rc import NetError, modes, net
from gull_trace.rc import moments as engine
from test_moments import FEMTO, PICO, dense, in_ps, keys, relative

R, C, COUPLING = 1000.0, 2e-15, 0.7e-15
SEEDS = range(8)


def line_tree(name, resistance, capacitance, far=0.0, holding=None):
    root = net.Root("r", "INVx1_ASAP7_75t_R", "A", 20e-12, holding)
    edge = net.Edge("r", "f", resistance, net.Line(capacitance, 10e-6))
    return net.Tree(name, root, (("r", 0.0), ("f", far)), (edge,), ())


def pair(far_end_beside, second=(R, C)):
    trees = (line_tree("victim", R, C), line_tree("aggressor", *second))
    return net.Net("pair", trees, (), "", (net.LineCoupling(("victim", "f"), ("aggressor", "f"), COUPLING, far_end_beside),))


def far_moments(analysis, tree, run):
    return analysis.delay.node[:, analysis.forest.places[(0, tree, "f")], analysis.index[run]]


def sech(product):
    """m0 to m3 of 1/cosh(sqrt(s product))."""
    return numpy.array([1, -product / 2, 5 * product ** 2 / 24, -61 * product ** 3 / 720])


def extrapolated(found, sections, levels, places, held=()):
    """Moments of the sectioned net at N and 2N sections, with the 1/N^2 error taken out."""
    values = []
    for count in (sections, 2 * sections):
        lumped = net.sectioned(found, count)
        node, _ = dense(lumped, levels, held, orders=3)
        order = keys(lumped)
        values.append(numpy.stack([node[:, order.index(key(count))] for key in places], axis=1))
    return (4 * values[1] - values[0]) / 3


def agree(found, expected, tolerance):
    """Relative agreement; a place that no coupled path reaches is exactly zero in both."""
    if not numpy.any(expected):
        return not numpy.any(found)
    return relative(found, expected) < tolerance


# HAND CALCULATIONS
def test_open_line_far_end():
    analysis = modes.Analysis(net.Net("open", (line_tree("wire", R, C),), ()))
    assert in_ps(far_moments(analysis, "wire", "wire")) == pytest.approx(in_ps(sech(R * C)), rel=1e-12)


def test_identical_coupled_lines_by_even_and_odd_modes():
    analysis = modes.Analysis(pair("far"))
    even, odd = sech(R * C), sech(R * (C + 2 * COUPLING))

    victim, aggressor = far_moments(analysis, "victim", "victim"), far_moments(analysis, "aggressor", "victim")
    assert in_ps(victim) == pytest.approx(in_ps((even + odd) / 2), rel=1e-9)
    assert aggressor[0] == 0
    assert in_ps(aggressor)[1:] == pytest.approx(in_ps((even - odd) / 2)[1:], rel=1e-9)
    assert victim[1] / PICO == pytest.approx(-R * (C + COUPLING) / 2 / PICO, rel=1e-12)
    assert aggressor[1] / PICO == pytest.approx(R * COUPLING / 2 / PICO, rel=1e-12)


def test_lines_at_their_ends_are_their_nodes():
    analysis = modes.Analysis(pair("near", second=(1.7 * R, 0.8 * C)))
    for tree in ("victim", "aggressor"):
        line = analysis.forest.line_places[(0, tree, "f")]
        for z, node in ((0, "r"), (1, "f")):
            place = analysis.forest.places[(0, tree, node)]
            assert analysis.delay.along(line, z) == pytest.approx(analysis.delay.node[:, place], rel=1e-12, abs=1e-60)


def test_line_polynomial_degree_is_twice_the_order():
    analysis = modes.Analysis(pair("near", second=(1.7 * R, 0.8 * C)), orders=5)
    line = analysis.forest.line_places[(0, "victim", "f")]
    for order in range(6):
        coefficients = analysis.delay.line[order, line, :, 0]
        assert coefficients[2 * order] != 0 and not coefficients[2 * order + 1:].any()


@pytest.mark.parametrize("z", [-1e-12, 1 + 1e-12, 1.5])
def test_point_off_the_line_is_refused(z):
    analysis = modes.Analysis(pair("far"))
    with pytest.raises(ValueError, match="off the line"):
        analysis.delay.along(0, z)


# SECTIONED REFERENCE
@pytest.mark.parametrize("far_end_beside", ["far", "near"])
def test_coupled_lines_against_sectioned_solve(far_end_beside):
    # unequal lines, so that a swapped orientation moves every figure
    found = pair(far_end_beside, second=(1.7 * R, 0.8 * C))
    analysis = modes.Analysis(found)
    places = [lambda count, tree=tree, step=step: (tree, net.section_node(found.tree(tree).edges[0], step * count // 4, count))
              for tree in ("victim", "aggressor") for step in (1, 2, 3, 4)]
    reference = extrapolated(found, 32, {"victim": 1}, places)

    engine_values = numpy.stack([analysis.delay.along(analysis.forest.line_places[(0, tree, "f")], step / 4)[:, 0]
                                 for tree in ("victim", "aggressor") for step in (1, 2, 3, 4)], axis=1)
    assert relative(engine_values[1:], reference[1:]) < 1e-6


def test_orientation_changes_the_quiet_line():
    same, opposite = (modes.Analysis(pair(beside, second=(1.7 * R, 0.8 * C))) for beside in ("far", "near"))
    assert abs(far_moments(same, "aggressor", "victim")[2] / far_moments(opposite, "aggressor", "victim")[2] - 1) > 0.05


def random_line_net(rng):
    """Two or three trees of lumped resistors and lines, lines of equal length coupled along them, and lumped couplings."""
    trees, lines = [], []
    for number in range(rng.integers(2, 4)):
        size = int(rng.integers(2, 9))
        nodes = [(f"n{index}", rng.uniform(0, 2) * FEMTO) for index in range(size)]
        edges = []
        for index in range(1, size):
            parent = f"n{rng.integers(0, index)}"
            if rng.random() < 0.5:
                length = float(rng.choice([10e-6, 20e-6]))
                edges.append(net.Edge(parent, f"n{index}", rng.uniform(100, 2000), net.Line(rng.uniform(0.5, 5) * FEMTO, length)))
                lines.append((f"t{number}", f"n{index}", length))
            else:
                edges.append(net.Edge(parent, f"n{index}", rng.uniform(50, 1000)))
        root = net.Root("n0", "INVx1_ASAP7_75t_R", "A", 20e-12, rng.uniform(500, 5000))
        trees.append(net.Tree(f"t{number}", root, tuple(nodes), tuple(edges), ()))

    line_couplings = []
    for first, second in zip(lines, lines[1:] + lines[:1]):
        if first[0] != second[0] and first[2] == second[2] and rng.random() < 0.8:
            line_couplings.append(net.LineCoupling(first[:2], second[:2], rng.uniform(0.2, 3) * FEMTO,
                                                   str(rng.choice(["far", "near"]))))
    couplings = [net.Coupling(("t0", "n1"), ("t1", f"n{rng.integers(0, len(trees[1].nodes))}"), rng.uniform(0.1, 1) * FEMTO)]
    return net.Net("random", tuple(trees), tuple(couplings), "", tuple(line_couplings)), lines


@pytest.mark.parametrize("seed", SEEDS)
@pytest.mark.parametrize("holding", [False, True])
def test_mixed_trees_against_sectioned_solve(seed, holding):
    rng = numpy.random.default_rng(seed)
    found, lines = random_line_net(rng)
    held = numpy.array([holding and index == 1 for index in range(len(found.trees))])
    driven = found.trees[0].name
    forest = engine.from_nets([found])
    result = engine.moments(forest, 3, held=held)

    nodes = keys(found)
    places = [lambda count, key=key: key for key in nodes]
    reference = extrapolated(found, 16, {driven: 1}, places, held={found.trees[1].name} if holding else ())
    engine_values = result.node[:, [forest.places[(0, *key)] for key in nodes], 0]
    assert agree(engine_values[1:], reference[1:], 1e-5)

    # the middle of every line
    middles = [lambda count, tree=tree, node=node: (tree, f"{node}@{count // 2}/{count}") for tree, node, _ in lines]
    reference = extrapolated(found, 16, {driven: 1}, middles, held={found.trees[1].name} if holding else ())
    engine_values = numpy.stack([result.along(forest.line_places[(0, tree, node)], 0.5)[:, 0] for tree, node, _ in lines], axis=1)
    assert agree(engine_values[1:], reference[1:], 1e-5)


# BUILD CHECKS
def lines_of(node, coupled=(), reversed_=()):
    return engine.Lines(node, [1e-15] * len(node), list(coupled), [1e-15] * len(coupled), list(reversed_))


def chain():
    return dict(parent=[-1, 0, 1, -1, 3], resistance=[0, 100, 100, 0, 100], capacitance=[0, 1e-15, 1e-15, 0, 1e-15],
                tree=[0, 0, 0, 1, 1], rank=[0, 1], holding=[0, 0])


@pytest.mark.parametrize("lines, message", [
    (lines_of([1, 1]), "two lines end at one node"),
    (lines_of([0]), "a line ends at a root"),
    (lines_of([7]), "far node index is out of range"),
    (lines_of([1, 4], coupled=[(0, 2)], reversed_=[False]), "coupled line index is out of range"),
    (engine.Lines([1], [1e-15, 1e-15], [], [], []), "line arrays of unequal length"),
])
def test_build_rejects_bad_lines(lines, message):
    with pytest.raises(NetError, match=message):
        engine.build(**chain(), lines=lines)


def test_build_rejects_line_coupling_between_nets():
    with pytest.raises(NetError, match="a line coupling joins two nets"):
        engine.build(**chain(), net=[0, 1], lines=lines_of([1, 4], coupled=[(0, 1)], reversed_=[False]))
