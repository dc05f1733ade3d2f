import argparse
import os
import shlex
import sys
import time

# Pin numpy and its BLAS to one thread before they load, so the figures do not follow the load of a shared machine.
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy

# Nodal, best and lumped come from the lumped benchmark beside this file, benchmarks/engine.py.
from engine import Nodal, best, lumped
from gull_trace.rc import moments as engine

TREE_NODES = 8  # root and 7 edges a tree
TREE_LINES = 3  # of those edges, the rest are lumped resistors
COUPLINGS = 2  # lumped coupling capacitors a net
ORDERS = 3
REPEATS = 3
SEED = 2024

# layer table of the asap7 platform, ohm/um and F/um
LAYERS = numpy.array([(46.2, 0.185e-15), (36.3, 0.154e-15), (20.3, 0.189e-15), (19.3, 0.172e-15)])  # M2 to M5
SIDE = (0.2, 0.8)  # coupling of a line pair as a share of the ground capacitance of one line


# NETS
def nets(count, length, seed=SEED):
    """Arrays of count nets with every line length um long, and the lines; the draw does not depend on the length."""
    random = numpy.random.default_rng(seed)
    trees = 2 * count
    start = numpy.arange(trees)[:, None] * TREE_NODES
    arrays = lumped(random, count, TREE_NODES, COUPLINGS)

    # lines, victim line i beside aggressor line i on one layer
    edge = numpy.argsort(random.random((trees, TREE_NODES - 1)), axis=1)[:, :TREE_LINES] + 1
    far = (edge + start).reshape(count, 2 * TREE_LINES)
    layer = LAYERS[random.integers(0, len(LAYERS), size=(count, TREE_LINES))]
    share = random.uniform(*SIDE, size=(count, TREE_LINES))
    opposite = random.random((count, TREE_LINES)) < 0.5
    per_length = numpy.concatenate([layer, layer], axis=1)
    arrays["resistance"][far.ravel()] = length * per_length[..., 0].ravel()

    line_index = numpy.arange(count)[:, None] * 2 * TREE_LINES + numpy.arange(TREE_LINES)
    lines = engine.Lines(far.ravel(), length * per_length[..., 1].ravel(),
                         numpy.stack([line_index.ravel(), (line_index + TREE_LINES).ravel()], axis=1),
                         (share * length * layer[..., 1]).ravel(), opposite.ravel())

    arrays["holding"] = random.uniform(1e3, 5e3, size=trees)
    return arrays, lines


def head(arrays, lines, count):
    """The first count nets; every net takes the same number of nodes, couplings and lines."""
    nodes, line_count = 2 * count * TREE_NODES, 2 * count * TREE_LINES
    part = dict(arrays, parent=arrays["parent"][:nodes], resistance=arrays["resistance"][:nodes],
                capacitance=arrays["capacitance"][:nodes], tree=arrays["tree"][:nodes], rank=arrays["rank"][:2 * count],
                holding=arrays["holding"][:2 * count], coupled=arrays["coupled"][:count * COUPLINGS],
                coupling=arrays["coupling"][:count * COUPLINGS])
    return part, engine.Lines(lines.node[:line_count], lines.capacitance[:line_count], lines.coupled[:count * TREE_LINES],
                              lines.coupling[:count * TREE_LINES], lines.reversed[:count * TREE_LINES])


# SECTIONING
def sectioned(arrays, lines, sections):
    """Lumped arrays with every line cut into symmetric pi sections, as net.sectioned cuts a net.

    Section k has R/N with C/2N at each end, and Cc/2N joins the facing ends of each pair of facing sections.
    The inner nodes of every line are appended after the original nodes."""
    parent, resistance, capacitance = arrays["parent"].copy(), arrays["resistance"].copy(), arrays["capacitance"].copy()
    size, count, inner = len(parent), len(lines.node), sections - 1
    far = lines.node
    near = parent[far]
    step = resistance[far] / sections
    share = lines.capacitance / sections

    # nodes along each line, near end first
    added = size + numpy.arange(count)[:, None] * inner + numpy.arange(inner)
    place = numpy.concatenate([near[:, None], added, far[:, None]], axis=1)

    # chains
    parent[far] = place[:, -2]
    resistance[far] = step
    numpy.add.at(capacitance, near, share / 2)  # two lines can leave one node
    capacitance[far] += share / 2

    # couplings between facing section ends
    first, second = lines.coupled[:, 0], lines.coupled[:, 1]
    position = numpy.arange(sections + 1)
    beside = numpy.where(lines.reversed[:, None], sections - position, position)
    weight = numpy.full(sections + 1, 1.0)
    weight[[0, -1]] = 0.5
    coupled = numpy.stack([place[first].ravel(), place[second[:, None], beside].ravel()], axis=1)
    coupling = (lines.coupling[:, None] / sections * weight).ravel()

    return dict(arrays, parent=numpy.concatenate([parent, place[:, :-2].ravel()]),
                resistance=numpy.concatenate([resistance, numpy.repeat(step, inner)]),
                capacitance=numpy.concatenate([capacitance, numpy.repeat(share, inner)]),
                tree=numpy.concatenate([arrays["tree"], numpy.repeat(arrays["tree"][far], inner)]),
                coupled=numpy.concatenate([arrays["coupled"], coupled]),
                coupling=numpy.concatenate([arrays["coupling"], coupling]))


# MEASURING
def engine_moments(arrays, lines):
    """Node moments in the order of the arrays."""
    forest = engine.build(**arrays, lines=lines)
    result = engine.moments(forest, ORDERS)
    ours = numpy.empty_like(result.node)
    ours[:, forest.order] = result.node
    return ours


def worst(arrays, lines, sections):
    """Worst relative difference of m1 to m3 at the line far nodes, engine against N and 2N sections extrapolated."""
    runs = int(arrays["rank"].max()) + 1
    found = [Nodal(sectioned(arrays, lines, count), runs).moments(ORDERS)[:, lines.node] for count in (sections, 2 * sections)]
    reference = (4 * found[1] - found[0]) / 3
    ours = engine_moments(arrays, lines)[:, lines.node]
    difference = numpy.abs(ours - reference)[1:] / numpy.abs(reference[1:])
    return float(difference.max())


def measure(count, length, sections, check):
    arrays, lines = nets(count, length)

    build_time, forest = best(lambda: engine.build(**arrays, lines=lines), REPEATS)
    engine_time, _ = best(lambda: engine.moments(forest, ORDERS), REPEATS)

    lumped = sectioned(arrays, lines, sections)
    nodal = Nodal(lumped, forest.runs)
    lu_time, _ = best(lambda: nodal.moments(ORDERS), REPEATS)

    return dict(length=length, sections=sections, nodes=forest.size, build=build_time, engine=engine_time,
                lumped=len(lumped["parent"]), lu=lu_time, worst=worst(*head(arrays, lines, check), sections))


def main():
    parser = argparse.ArgumentParser(description="Time the moment engine on distributed lines against sparse LU of "
                                                 "the same nets cut into sections.")
    parser.add_argument("--nets", type=int, default=1000)
    parser.add_argument("--lengths", type=float, nargs="+", default=[10, 100, 1000], help="line length, um")
    parser.add_argument("--sections-per-um", type=float, default=1.0)
    parser.add_argument("--check", type=int, default=100, help="nets in the accuracy check")
    options = parser.parse_args()
    check = min(options.check, options.nets)

    print(f"cores: {os.cpu_count()}")
    print(f"command: {shlex.join([os.path.relpath(sys.executable), *sys.argv])}")
    print(f"{options.nets} nets, {2 * TREE_LINES} lines and {2 * TREE_NODES} nodes a net, orders 0 to {ORDERS}, "
          f"best of {REPEATS}, accuracy on the first {check} nets")
    print()
    print("| L um | sections | engine nodes | build s | engine s | sectioned nodes | LU s | LU/engine | worst difference |")
    print("|---:|---:|---:|---:|---:|---:|---:|---:|---:|")
    for length in options.lengths:
        sections = max(1, round(length * options.sections_per_um))
        row = measure(options.nets, length, sections, check)
        print(f"| {row['length']:g} | {row['sections']:,} | {row['nodes']:,} | {row['build']:.4f} | {row['engine']:.4f} "
              f"| {row['lumped']:,} | {row['lu']:.3f} | {row['lu'] / row['engine']:.0f} "
              f"| {row['worst']:.1e} |", flush=True)


if __name__ == "__main__":
    main()
