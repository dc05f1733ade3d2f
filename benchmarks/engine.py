import argparse
import os
import shlex
import sys
import time
from statistics import NormalDist

# Pin numpy and its BLAS to one thread before they load, so the figures do not follow the load of a shared machine.
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy

from gull_trace.rc import moments as engine

TREE_NODES = 50  # victim and aggressor, 100 nodes a net
REACH = 3  # a node hangs on one of the last REACH nodes
COUPLINGS = 10  # coupling capacitors a net
ORDERS = 3
REPEATS = 3
SEED = 2024

# coupled sets of an OpenRCX extraction of a small routed ASAP7 design, per victim net
SETS = 400
SET_TREES = (5, 14)  # nets in the set, median and p90
SET_NODES = (71, 304)  # nodes in the set, median and p90
SHARE = (0.36, 0.59, 0.85)  # coupling over ground plus coupling of the victim, median, p90 and max
CORRELATION = 0.8  # of log trees and log nodes of a set, our assumption
COUPLINGS_PER_NODE = 0.1


# NETS
def nets(count, seed=SEED):
    """Arrays of count coupled nets, each a victim (rank 0) and an aggressor (rank 1) tree of TREE_NODES nodes."""
    random = numpy.random.default_rng(seed)
    arrays = lumped(random, count, TREE_NODES, COUPLINGS)
    arrays["holding"] = random.uniform(1e3, 5e3, size=2 * count)
    return arrays


def lumped(random, count, tree_nodes, couplings):
    """Node arrays of count nets of two trees of tree_nodes nodes, with couplings capacitors a net; no holding."""
    trees = 2 * count
    start = numpy.arange(trees)[:, None] * tree_nodes

    # tree shapes
    local = numpy.arange(tree_nodes)
    parent = numpy.maximum(local - random.integers(1, REACH + 1, size=(trees, tree_nodes)), 0) + start
    parent[:, 0] = -1

    # wires
    resistance = random.uniform(10.0, 1e3, size=(trees, tree_nodes))
    resistance[:, 0] = 0.0
    capacitance = random.uniform(0.05e-15, 2e-15, size=(trees, tree_nodes))

    # couplings, victim node to aggressor node of the same net
    victim = start[0::2] + random.integers(1, tree_nodes, size=(count, couplings))
    aggressor = start[1::2] + random.integers(1, tree_nodes, size=(count, couplings))
    coupled = numpy.stack([victim.ravel(), aggressor.ravel()], axis=1)
    coupling = random.uniform(0.1e-15, 1e-15, size=len(coupled))

    return dict(parent=parent.ravel(), resistance=resistance.ravel(), capacitance=capacitance.ravel(),
                tree=numpy.repeat(numpy.arange(trees), tree_nodes), rank=numpy.tile([0, 1], count),
                coupled=coupled, coupling=coupling)


# NODAL REFERENCE
class Nodal:
    """G and C of the same nets, in the order of the arrays, with every root fixed at its source."""

    def __init__(self, arrays, runs):
        # scipy is loaded here and not at the top, so that the tests can draw the coupled sets without the benchmark extra
        import scipy.sparse

        parent = arrays["parent"]
        size = len(parent)
        child = numpy.flatnonzero(parent >= 0)
        above = parent[child]
        first, second = arrays["coupled"].T
        self.roots = numpy.flatnonzero(parent < 0)
        self.free = child

        conductance = 1.0 / arrays["resistance"][child]
        conductances = laplacian(child, above, conductance, size)
        capacitances = laplacian(first, second, arrays["coupling"], size) + scipy.sparse.diags(arrays["capacitance"])

        self.conductance = conductances[self.free][:, self.free].tocsc()
        self.source = conductances[self.free][:, self.roots].tocsr()
        self.capacitance = capacitances[self.free].tocsr()
        self.drive = (arrays["rank"][arrays["tree"][self.roots], None] == numpy.arange(runs)).astype(float)
        self.size = size

    def moments(self, orders):
        import scipy.sparse.linalg

        factor = scipy.sparse.linalg.splu(self.conductance)
        node = numpy.zeros((orders + 1, self.size, self.drive.shape[1]))
        node[0][self.roots] = self.drive
        node[0][self.free] = factor.solve(-(self.source @ self.drive))
        for order in range(1, orders + 1):
            node[order][self.free] = factor.solve(-(self.capacitance @ node[order - 1]))
        return node


def laplacian(first, second, value, size):
    import scipy.sparse

    rows = numpy.concatenate([first, second, first, second])
    columns = numpy.concatenate([first, second, second, first])
    values = numpy.concatenate([value, value, -value, -value])
    return scipy.sparse.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()


# TIMING
def best(function, repeats):
    times, result = [], None
    for _ in range(repeats):
        begin = time.perf_counter()
        result = function()
        times.append(time.perf_counter() - begin)
    return min(times), result


def measure(nodes):
    count = nodes // (2 * TREE_NODES)
    arrays = nets(count)

    build_time, forest = best(lambda: engine.build(**arrays), REPEATS)
    engine_time, result = best(lambda: engine.moments(forest, ORDERS), REPEATS)

    nodal = Nodal(arrays, forest.runs)
    lu_time, reference = best(lambda: nodal.moments(ORDERS), REPEATS)

    # engine moments back in the order of the arrays, fixed roots left out
    ours = numpy.empty_like(result.node)
    ours[:, forest.order] = result.node
    # Nodes off every coupled path of a quiet tree are exactly 0 both ways, so the floor only keeps 0/0 out.
    difference = numpy.abs(ours - reference)[1:, nodal.free] / numpy.maximum(numpy.abs(reference[1:, nodal.free]),
                                                                              numpy.finfo(float).tiny)

    return dict(nodes=forest.size, nets=count, depth=len(forest.levels) - 2, build=build_time, engine=engine_time,
                lu=lu_time, worst=float(difference.max()))


# COUPLED SETS
def log_normal(median_p90, normal):
    median, p90 = median_p90
    return median * numpy.exp(numpy.log(p90 / median) / NormalDist().inv_cdf(0.9) * normal)


def coupled_sets(count=SETS, seed=SEED):
    """Node arrays of count coupled sets of unequal size, one dict a set, with the draw of each set's counts."""
    random = numpy.random.default_rng(seed)

    # Each count takes the log-normal quantile at the rank of its draw, so the sample's median and p90 land on the
    # extraction's, and a normal copula ties the tree count to the node count.
    covariance = [[1, CORRELATION, 0], [CORRELATION, 1, 0], [0, 0, 1]]
    normal = random.multivariate_normal(numpy.zeros(3), covariance, size=count)
    quantile = numpy.array([NormalDist().inv_cdf((index + 0.5) / count) for index in range(count)])
    normal = quantile[numpy.argsort(numpy.argsort(normal, axis=0), axis=0)]
    trees = numpy.maximum(1, numpy.rint(log_normal(SET_TREES, normal[:, 0]))).astype(int)
    nodes = numpy.maximum(2 * trees, numpy.rint(log_normal(SET_NODES, normal[:, 1]))).astype(int)
    share = numpy.minimum(SHARE[2], log_normal(SHARE[:2], normal[:, 2]))

    return [coupled_set(random, *drawn) for drawn in zip(trees, nodes, share)], dict(trees=trees, nodes=nodes, share=share)


def coupled_set(random, trees, nodes, share):
    """One set of trees (rank 0 the victim) sharing nodes, with the victim's coupling share as given."""
    sizes = 2 + random.multinomial(nodes - 2 * trees, numpy.full(trees, 1 / trees))
    start = numpy.concatenate([[0], numpy.cumsum(sizes)[:-1]])

    # tree shapes and wires as in the lumped nets
    parent = numpy.concatenate([numpy.maximum(numpy.arange(size) - random.integers(1, REACH + 1, size=size), 0) + first
                                for size, first in zip(sizes, start)])
    parent[start] = -1
    resistance = random.uniform(10.0, 1e3, size=nodes)
    resistance[start] = 0.0
    capacitance = random.uniform(0.05e-15, 2e-15, size=nodes)
    tree = numpy.repeat(numpy.arange(trees), sizes)

    # couplings, every aggressor to the victim and the rest between any two trees
    extra = max(0, int(round(COUPLINGS_PER_NODE * nodes)) - (trees - 1)) if trees > 1 else 0
    one = numpy.concatenate([numpy.zeros(trees - 1, dtype=int), random.integers(0, trees, size=extra)])
    other = numpy.concatenate([numpy.arange(1, trees), (one[trees - 1:] + random.integers(1, max(trees, 2), size=extra)) % trees])
    coupled = numpy.stack([start[side] + random.integers(1, sizes[side]) for side in (one, other)], axis=1)
    weight = random.uniform(0.1, 1.0, size=len(coupled))

    # scaled so that the victim's coupling over its ground plus coupling capacitance is the drawn share
    victim = (one == 0) | (other == 0)
    ground = capacitance[(tree == 0) & (parent >= 0)].sum()
    coupling = weight * share / (1 - share) * ground / weight[victim].sum() if len(coupled) else weight

    return dict(parent=parent, resistance=resistance, capacitance=capacitance, tree=tree, rank=numpy.arange(trees),
                holding=numpy.zeros(trees), coupled=coupled.reshape(-1, 2), coupling=coupling)


def joined(sets):
    """One forest's arrays of many sets, each set its own net."""
    node_start = numpy.cumsum([0] + [len(item["parent"]) for item in sets])
    tree_start = numpy.cumsum([0] + [len(item["rank"]) for item in sets])
    return dict(parent=numpy.concatenate([numpy.where(item["parent"] < 0, -1, item["parent"] + first)
                                          for item, first in zip(sets, node_start)]),
                resistance=numpy.concatenate([item["resistance"] for item in sets]),
                capacitance=numpy.concatenate([item["capacitance"] for item in sets]),
                tree=numpy.concatenate([item["tree"] + first for item, first in zip(sets, tree_start)]),
                rank=numpy.concatenate([item["rank"] for item in sets]),
                holding=numpy.concatenate([item["holding"] for item in sets]),
                coupled=numpy.concatenate([item["coupled"] + first for item, first in zip(sets, node_start)]),
                coupling=numpy.concatenate([item["coupling"] for item in sets]),
                net=numpy.repeat(numpy.arange(len(sets)), numpy.diff(tree_start)))


def measure_sets(count=SETS):
    sets, drawn = coupled_sets(count)
    arrays = joined(sets)

    build_time, forest = best(lambda: engine.build(**arrays), REPEATS)
    engine_time, result = best(lambda: engine.moments(forest, ORDERS), REPEATS)

    # one factorisation and its solves a set, assembly outside the clock
    nodals = [Nodal(item, len(item["rank"])) for item in sets]
    lu_time, references = best(lambda: [nodal.moments(ORDERS) for nodal in nodals], REPEATS)

    # worst relative difference over the non-root nodes of every run of every set
    position = numpy.empty(forest.size, dtype=numpy.int64)
    position[forest.order] = numpy.arange(forest.size)
    worst, first = 0.0, 0
    for item, nodal, reference in zip(sets, nodals, references):
        nodes = position[first + numpy.arange(len(item["parent"]))]
        first += len(item["parent"])
        ours = numpy.stack([result.at(nodes, run) for run in range(len(item["rank"]))], axis=2)
        difference = numpy.abs(ours - reference)[1:, nodal.free] / numpy.maximum(numpy.abs(reference[1:, nodal.free]),
                                                                                 numpy.finfo(float).tiny)
        worst = max(worst, float(difference.max()))

    return dict(sets=count, nodes=forest.size, node_runs=result.swept, padded=forest.size * forest.runs,
                depth=len(forest.levels) - 2, build=build_time, engine=engine_time, lu=lu_time, worst=worst, drawn=drawn)


def spread_of(values, digits):
    return (f"median {numpy.median(values):.{digits}f}, p90 {numpy.percentile(values, 90):.{digits}f}, "
            f"max {numpy.max(values):.{digits}f}")


def print_sets(row):
    drawn = row["drawn"]
    print(f"{row['sets']} coupled sets from seed {SEED}, log-normal with each count at the quantile of its rank:")
    print(f"  trees median {SET_TREES[0]} and p90 {SET_TREES[1]}, nodes median {SET_NODES[0]} and p90 {SET_NODES[1]}, "
          f"correlation {CORRELATION} between their logs")
    print(f"  victim coupling share median {SHARE[0]} and p90 {SHARE[1]}, cut at {SHARE[2]}, {COUPLINGS_PER_NODE} "
          f"couplings a node, every aggressor coupled to the victim")
    print(f"drawn trees {spread_of(drawn['trees'], 0)}; nodes {spread_of(drawn['nodes'], 0)}; "
          f"share {spread_of(drawn['share'], 2)}")
    print()
    print("| sets | nodes | node-runs | padded node-runs | depth | build s | engine s | LU s | LU/engine | worst difference |")
    print("|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|")
    print(f"| {row['sets']} | {row['nodes']:,} | {row['node_runs']:,} | {row['padded']:,} | {row['depth']} | {row['build']:.3f} "
          f"| {row['engine']:.4f} | {row['lu']:.4f} | {row['lu'] / row['engine']:.1f} | {row['worst']:.1e} |", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Time the moment engine against sparse LU of the nodal matrices.")
    parser.add_argument("--nodes", type=int, nargs="+", default=[100_000, 1_000_000])
    parser.add_argument("--sets-only", action="store_true", help="run only the case of coupled sets of unequal size")
    options = parser.parse_args()

    print(f"cores: {os.cpu_count()}")
    print(f"command: {shlex.join([os.path.relpath(sys.executable), *sys.argv])}")
    print(f"orders 0 to {ORDERS}, {REACH} parent choices, {COUPLINGS} couplings a net, best of {REPEATS}")
    print()
    if not options.sets_only:
        print("| nodes | nets | depth | build s | engine s | LU s | LU/engine | worst difference |")
        print("|---:|---:|---:|---:|---:|---:|---:|---:|")
        for nodes in options.nodes:
            row = measure(nodes)
            print(f"| {row['nodes']:,} | {row['nets']:,} | {row['depth']} | {row['build']:.3f} | {row['engine']:.3f} "
                  f"| {row['lu']:.3f} | {row['lu'] / row['engine']:.1f} | {row['worst']:.1e} |", flush=True)
        print()
    print_sets(measure_sets())


if __name__ == "__main__":
    main()
