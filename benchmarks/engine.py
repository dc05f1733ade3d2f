import argparse
import os
import shlex
import sys
import time

# Pin numpy and its BLAS to one thread before they load, so the figures do not follow the load of a shared machine.
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy
import scipy.sparse
import scipy.sparse.linalg

from gull_trace.rc import moments as engine

TREE_NODES = 50  # victim and aggressor, 100 nodes a net
REACH = 3  # a node hangs on one of the last REACH nodes
COUPLINGS = 10  # coupling capacitors a net
ORDERS = 3
REPEATS = 3
SEED = 2024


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
        factor = scipy.sparse.linalg.splu(self.conductance)
        node = numpy.zeros((orders + 1, self.size, self.drive.shape[1]))
        node[0][self.roots] = self.drive
        node[0][self.free] = factor.solve(-(self.source @ self.drive))
        for order in range(1, orders + 1):
            node[order][self.free] = factor.solve(-(self.capacitance @ node[order - 1]))
        return node


def laplacian(first, second, value, size):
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


def main():
    parser = argparse.ArgumentParser(description="Time the moment engine against sparse LU of the nodal matrices.")
    parser.add_argument("--nodes", type=int, nargs="+", default=[100_000, 1_000_000])
    options = parser.parse_args()

    print(f"cores: {os.cpu_count()}")
    print(f"command: {shlex.join([os.path.relpath(sys.executable), *sys.argv])}")
    print(f"orders 0 to {ORDERS}, {REACH} parent choices, {COUPLINGS} couplings a net, best of {REPEATS}")
    print()
    print("| nodes | nets | depth | build s | engine s | LU s | LU/engine | worst difference |")
    print("|---:|---:|---:|---:|---:|---:|---:|---:|")
    for nodes in options.nodes:
        row = measure(nodes)
        print(f"| {row['nodes']:,} | {row['nets']:,} | {row['depth']} | {row['build']:.3f} | {row['engine']:.3f} "
              f"| {row['lu']:.3f} | {row['lu'] / row['engine']:.1f} | {row['worst']:.1e} |", flush=True)


if __name__ == "__main__":
    main()
