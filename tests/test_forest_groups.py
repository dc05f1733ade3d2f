import importlib.util
import os
from pathlib import Path
from unittest import mock

import numpy
import pytest

from gull_trace.rc import NetError, net
from gull_trace.rc import moments as engine
from test_moments import FEMTO, TOLERANCE, columns, dense, in_femto, in_ps, relative

ORDERS = 3
SIZES = (1, 2, 5)
BENCHMARK = Path(__file__).parents[1] / "benchmarks" / "engine.py"


# NETS OF A GIVEN SIZE
def sized_tree(rng, name, size, line=False):
    nodes = [(f"n{index}", rng.uniform(0.1, 3) * FEMTO) for index in range(size)]
    edges = [net.Edge(f"n{rng.integers(0, index)}", f"n{index}", 10 ** rng.uniform(1.5, 3.5)) for index in range(2, size)]
    first = net.Line(rng.uniform(1, 4) * FEMTO, 20e-6) if line else None
    edges.insert(0, net.Edge("n0", "n1", 10 ** rng.uniform(1.5, 3.5), first))
    root = net.Root("n0", "INVx1_ASAP7_75t_R", "A", 20e-12, rng.uniform(500, 5000))
    return net.Tree(name, root, tuple(nodes), tuple(edges), ())


def sized_net(rng, count, name, lines=True):
    """count trees, each aggressor coupled to the first tree, and a line pair between the first two trees."""
    lines = lines and count > 1
    trees = [sized_tree(rng, f"t{index}", int(rng.integers(2, 9)), lines and index < 2) for index in range(count)]

    def anywhere(index):
        return (trees[index].name, trees[index].nodes[rng.integers(1, len(trees[index].nodes))][0])

    couplings = [net.Coupling(anywhere(0), anywhere(index), rng.uniform(0.2, 2) * FEMTO) for index in range(1, count)]
    line_couplings = (net.LineCoupling(("t0", "n1"), ("t1", "n1"), 1.5 * FEMTO, "near"),) if lines else ()
    return net.Net(name, tuple(trees), tuple(couplings), "", line_couplings)


def held_flags(rng, nets, holding):
    return [numpy.array([holding and rng.random() < 0.5 for _ in item.trees]) for item in nets]


def tree_indices(nets, net_index):
    start = sum(len(item.trees) for item in nets[:net_index])
    return numpy.arange(start, start + len(nets[net_index].trees))


@pytest.fixture
def mixed():
    rng = numpy.random.default_rng(7)
    nets = [sized_net(rng, count, f"net{count}") for count in SIZES]
    forest = engine.from_nets(nets)
    return nets, forest, engine.moments(forest, ORDERS)


# EACH NET AS IF ALONE
@pytest.mark.parametrize("sizes", [SIZES, (5, 1, 2)])
@pytest.mark.parametrize("holding", [False, True])
def test_unequal_nets_match_each_net_alone(sizes, holding):
    rng = numpy.random.default_rng(11)
    nets = [sized_net(rng, count, f"net{number}") for number, count in enumerate(sizes)]
    flags = held_flags(rng, nets, holding)
    forest = engine.from_nets(nets)
    together = engine.moments(forest, ORDERS, held=numpy.concatenate(flags))

    for net_index, (item, held) in enumerate(zip(nets, flags)):
        alone_forest = engine.from_nets([item])
        alone = engine.moments(alone_forest, ORDERS, held=held)
        nodes, trees = columns(forest, item, net_index), tree_indices(nets, net_index)
        for run in range(len(item.trees)):
            found = together.at(nodes, run)
            expected = alone.node[:, columns(alone_forest, item), run]
            assert in_ps(found) == pytest.approx(in_ps(expected), rel=1e-12, abs=1e-15)
            assert in_femto(together.root_at(trees, run)[1:]) == pytest.approx(in_femto(alone.root[1:, :, run]),
                                                                               rel=1e-12, abs=1e-15)

        for key, line in alone_forest.line_places.items():
            found = together.along(forest.line_places[(net_index, *key[1:])], 0.5)
            assert found.shape == (ORDERS + 1, len(item.trees))
            assert in_ps(found) == pytest.approx(in_ps(alone.along(line, 0.5)), rel=1e-12, abs=1e-15)


def test_unequal_nets_lines_end_at_their_nodes(mixed):
    _, forest, result = mixed
    for line, far in enumerate(forest.lines.node):
        near = forest.parent[far]
        for run in range(forest.width[forest.tree[far]]):
            for z, place in ((0, near), (1, far)):
                assert in_ps(result.along(line, z)[:, run]) == pytest.approx(in_ps(result.at(place, run)), rel=1e-12,
                                                                             abs=1e-15)


@pytest.mark.parametrize("sizes", [SIZES, (5, 1, 2)])
def test_unequal_nets_match_dense_solve(sizes):
    rng = numpy.random.default_rng(13)
    nets = [sized_net(rng, count, f"net{number}", lines=False) for number, count in enumerate(sizes)]
    flags = held_flags(rng, nets, True)
    forest = engine.from_nets(nets)
    result = engine.moments(forest, ORDERS, held=numpy.concatenate(flags))

    for net_index, (item, held) in enumerate(zip(nets, flags)):
        names = {tree.name for tree, flag in zip(item.trees, held) if flag}
        for run, driven in enumerate(item.trees):
            node, root = dense(item, {driven.name: 1}, names - {driven.name}, orders=ORDERS)
            found = result.at(columns(forest, item, net_index), run)
            assert numpy.allclose(found[0], node[0], rtol=0, atol=1e-12)
            assert relative(found[1:], node[1:]) < TOLERANCE
            assert relative(result.root_at(tree_indices(nets, net_index), run)[1:], root[1:]) < TOLERANCE


def test_work_follows_nodes_times_trees(mixed):
    nets, forest, result = mixed
    work = sum(len(item.trees) * sum(len(tree.nodes) for tree in item.trees) for item in nets)

    assert result.swept == work
    assert forest.sweep.count == work
    assert work < forest.size * max(SIZES)


def test_uniform_forest_keeps_whole_arrays():
    rng = numpy.random.default_rng(3)
    nets = [sized_net(rng, 3, f"net{number}") for number in range(2)]
    forest = engine.from_nets(nets)
    result = engine.moments(forest, ORDERS)

    assert forest.runs == 3
    assert result.node.shape == (ORDERS + 1, forest.size, 3)
    assert result.root.shape == (ORDERS + 1, 6, 3)
    assert result.line.shape == (ORDERS + 1, forest.lines.count, 2 * ORDERS + 1, 3)
    for run in range(3):
        assert numpy.array_equal(result.node[:, :, run], result.at(numpy.arange(forest.size), run))
        assert numpy.array_equal(result.root[:, :, run], result.root_at(numpy.arange(6), run))
        assert numpy.allclose(result.line[:, 0, :, run] @ 0.5 ** numpy.arange(2 * ORDERS + 1), result.along(0, 0.5)[:, run],
                              rtol=1e-14, atol=0)
    with pytest.raises(IndexError):
        result.node[:, 0, 3]


# RUNS PAST A NET
def test_run_past_a_net_is_refused(mixed):
    nets, forest, result = mixed
    small = columns(forest, nets[1], 1)

    assert result.at(small, 1).shape == (ORDERS + 1, len(small))
    with pytest.raises(IndexError, match="runs 0 to 1"):
        result.at(small, 2)
    with pytest.raises(IndexError, match="runs 0 to 1"):
        result.root_at(tree_indices(nets, 1), 2)
    with pytest.raises(IndexError, match="runs 0 to 0"):
        result.at(columns(forest, nets[0], 0)[0], 1)
    with pytest.raises(IndexError, match="negative"):
        result.at(small, -1)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_run_past_names_the_smallest_net(mixed, first, second):
    nets, forest, result = mixed
    nodes = columns(forest, nets[first], first) + columns(forest, nets[second], second)
    with pytest.raises(IndexError, match="runs 0 to 1"):
        result.at(nodes, 2)
    with pytest.raises(IndexError, match="runs 0 to 0"):
        result.at(nodes + columns(forest, nets[0], 0), 2)


@pytest.mark.parametrize("run", [1.0, "1", None, True])
def test_garbled_run_is_refused(mixed, run):
    _, _, result = mixed
    with pytest.raises(TypeError, match="one integer"):
        result.at([0], run)


def test_whole_arrays_refused_for_unequal_nets(mixed):
    _, forest, result = mixed
    for name in ("node", "root", "line"):
        with pytest.raises(ValueError, match="1 to 5 trees"):
            getattr(result, name)
    with pytest.raises(IndexError, match="out of range"):
        result.at([forest.size], 0)
    with pytest.raises(IndexError, match="out of range"):
        result.root_at([len(forest.roots)], 0)
    with pytest.raises(IndexError, match="out of range"):
        result.along(forest.lines.count, 0.5)


# NETS AND RANKS
def two_chains(**changes):
    arrays = dict(parent=[-1, 0, -1, 2, -1, 4], resistance=[0, 100, 0, 100, 0, 100], capacitance=[0, 1e-15] * 3,
                  tree=[0, 0, 1, 1, 2, 2], rank=[0, 1, 0], holding=[0, 0, 0])
    return arrays | changes


def test_nets_follow_rank_zero_without_net_indices():
    forest = engine.build(**two_chains())
    assert forest.width.tolist() == [2, 2, 1]
    assert forest.runs == 2


def test_ranks_in_any_order_within_a_net():
    forest = engine.build(**two_chains(rank=[1, 0, 0], net=[0, 0, 1]))
    assert forest.width.tolist() == [2, 2, 1]


@pytest.mark.parametrize("changes", [
    dict(rank=[1, 0, 0]),  # no net indices, so tree 0 opens no net
    dict(rank=[0, 0, 0], net=[0, 0, 1]),
    dict(rank=[0, 2, 0], net=[0, 0, 1]),
    dict(rank=[0, 1, 1], net=[0, 0, 1]),
])
def test_build_rejects_ranks_that_are_not_a_count(changes):
    with pytest.raises(NetError, match="ranks 0 to n - 1"):
        engine.build(**two_chains(**changes))


def test_build_rejects_coupling_across_inferred_nets():
    with pytest.raises(NetError, match="joins two nets"):
        engine.build(**two_chains(coupled=[[1, 5]], coupling=[1e-15]))
    engine.build(**two_chains(coupled=[[1, 3]], coupling=[1e-15]))


@pytest.mark.parametrize("changes, message", [
    (dict(rank=[0, 1]), "2 ranks and 3 holding"),
    (dict(holding=[0, 0, 0, 0]), "3 ranks and 4 holding"),
    (dict(net=[0, 0]), "2 net indices for 3 trees"),
    (dict(tree=[0, 0, 1, 1, 2, -1]), "tree index is negative"),
    (dict(tree=[0, 0, 1, 1, 2]), "5 tree indices for 6 nodes"),
])
def test_build_rejects_garbled_tree_arrays(changes, message):
    with pytest.raises(NetError, match=message):
        engine.build(**two_chains(**changes))


def test_held_flags_must_cover_every_tree():
    forest = engine.build(**two_chains())
    with pytest.raises(ValueError, match="2 held flags for 3 trees"):
        engine.moments(forest, 1, held=[True, False])


# BENCHMARK SETS
@pytest.fixture(scope="module")
def benchmark():
    # The script holds numpy to one thread through the environment, which must not reach later tests.
    with mock.patch.dict(os.environ):
        spec = importlib.util.spec_from_file_location("engine_benchmark", BENCHMARK)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    return module


def test_benchmark_sets_follow_the_extraction(benchmark):
    sets, drawn = benchmark.coupled_sets(400)

    assert numpy.median(drawn["trees"]) == 5
    assert numpy.percentile(drawn["trees"], 90) == pytest.approx(14, abs=0.5)
    assert numpy.median(drawn["nodes"]) == 71
    assert numpy.percentile(drawn["nodes"], 90) == pytest.approx(304, rel=0.02)
    assert numpy.median(drawn["share"]) == pytest.approx(0.36, rel=0.01)
    assert numpy.percentile(drawn["share"], 90) == pytest.approx(0.59, rel=0.01)
    assert drawn["share"].max() == 0.85
    assert [len(item["rank"]) for item in sets] == drawn["trees"].tolist()
    assert [len(item["parent"]) for item in sets] == drawn["nodes"].tolist()


def test_benchmark_set_couples_every_aggressor_to_the_victim(benchmark):
    rng = numpy.random.default_rng(5)
    item = benchmark.coupled_set(rng, 6, 60, 0.4)
    tree = item["tree"]
    pairs = tree[item["coupled"]]

    assert set(pairs[(pairs == 0).any(axis=1)].max(axis=1)) == {1, 2, 3, 4, 5}
    assert numpy.all(pairs[:, 0] != pairs[:, 1])
    assert numpy.all(item["parent"][item["coupled"]] >= 0)

    # coupling share of the victim
    ground = item["capacitance"][(tree == 0) & (item["parent"] >= 0)].sum()
    victim = item["coupling"][(pairs == 0).any(axis=1)].sum()
    assert victim / (ground + victim) == pytest.approx(0.4, rel=1e-12)


def test_benchmark_set_of_one_tree_has_no_coupling(benchmark):
    item = benchmark.coupled_set(numpy.random.default_rng(5), 1, 30, 0.4)
    assert item["coupled"].shape == (0, 2)
    assert len(item["coupling"]) == 0


def test_joined_sets_keep_their_sizes(benchmark):
    sets, drawn = benchmark.coupled_sets(20)
    forest = engine.build(**benchmark.joined(sets))
    assert forest.sweep.count == int((drawn["trees"] * drawn["nodes"]).sum())
    assert numpy.bincount(forest.net).tolist() == drawn["trees"].tolist()
