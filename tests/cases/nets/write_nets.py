"""Writes the test nets of the moment and Elmore benches: python tests/cases/nets/write_nets.py"""
import dataclasses
from pathlib import Path

from gull_trace.rc import net

HERE = Path(__file__).parent
DRIVER = ("INVx1_ASAP7_75t_R", "A", 20e-12)
RECEIVER = ("INVx1_ASAP7_75t_R", "A")
FEMTO = 1e-15

# M2 of the asap7 platform
M2_RESISTANCE = 46.2  # ohm/um
M2_CAPACITANCE = 0.185e-15  # F/um

# layer table of the asap7 platform, ohm/um and fF/um
LAYERS = {"M2": (46.2, 0.185), "M3": (36.3, 0.154), "M4": (20.3, 0.189), "M5": (19.3, 0.172)}
MICRO = 1e-6
ABOUT = "test net, written by python tests/cases/nets/write_nets.py"


def tree(name, nodes, edges, sinks, holding=None):
    """nodes: (name, fF); edges: (parent, child, ohm); the first node is the root."""
    root = net.Root(nodes[0][0], *DRIVER, holding)
    return net.Tree(name, root, tuple((node, value * FEMTO) for node, value in nodes),
                    tuple(net.Edge(*edge) for edge in edges), tuple(net.Sink(sink, *RECEIVER) for sink in sinks))


def coupling(first, second, value):
    return net.Coupling(first, second, value * FEMTO)


def single_rc():
    return net.Net("single_rc", (tree("wire", [("r", 0), ("n1", 1)], [("r", "n1", 1000)], ["n1"]),), ())


def coupled_trees():
    # two trees of three nodes beside each other, coupled node by node
    first = tree("t1", [("r", 0), ("n1", 1.0), ("n2", 1.5), ("n3", 0.8)],
                 [("r", "n1", 200), ("n1", "n2", 150), ("n1", "n3", 300)], ["n2", "n3"], holding=3000)
    second = tree("t2", [("r", 0), ("n1", 0.9), ("n2", 1.2), ("n3", 1.1)],
                  [("r", "n1", 250), ("n1", "n2", 100), ("n1", "n3", 400)], ["n2", "n3"], holding=2500)
    couplings = [coupling(("t1", node), ("t2", node), value) for node, value in (("n1", 0.4), ("n2", 0.6), ("n3", 0.3))]
    return net.Net("coupled_trees", (first, second), tuple(couplings))


def stiff_pair():
    # victim near 0.2 ps beside an aggressor near 300 ps
    victim = tree("victim", [("r", 0), ("v1", 0.5), ("v2", 0.5)], [("r", "v1", 100), ("v1", "v2", 100)], ["v2"], holding=1000)
    aggressor = tree("aggressor", [("r", 0), ("a1", 5), ("a2", 5)], [("r", "a1", 20000), ("a1", "a2", 20000)], ["a2"])
    return net.Net("stiff_pair", (victim, aggressor), (coupling(("victim", "v2"), ("aggressor", "a2"), 0.3),))


def branching_victim():
    victim = tree("victim", [("r", 0), ("trunk", 1.2), ("b1", 0.8), ("s1", 0.9), ("b2", 0.7), ("s2", 1.1)],
                  [("r", "trunk", 300), ("trunk", "b1", 250), ("b1", "s1", 200), ("trunk", "b2", 400), ("b2", "s2", 150)],
                  ["s1", "s2"], holding=2000)
    first = tree("left", [("r", 0), ("a1", 1.0), ("a2", 0.9)], [("r", "a1", 500), ("a1", "a2", 300)], ["a2"], holding=1500)
    second = tree("right", [("r", 0), ("a1", 0.6), ("a2", 1.4)], [("r", "a1", 150), ("a1", "a2", 700)], ["a2"], holding=4000)
    couplings = [coupling(("victim", "b1"), ("left", "a1"), 0.5), coupling(("victim", "s1"), ("left", "a2"), 0.7),
                 coupling(("victim", "trunk"), ("right", "a1"), 0.3), coupling(("victim", "s2"), ("right", "a2"), 0.9)]
    return net.Net("branching_victim", (victim, first, second), tuple(couplings))


def line(name, segments, pin):
    """Segments of M2 (um, coupled share, sections), each section a symmetric pi; returns the tree and its coupled nodes."""
    nodes, edges, coupled = [[f"{name}0", 0.0]], [], []
    for length, share, sections in segments:
        resistance = length * M2_RESISTANCE / sections
        ground = length * M2_CAPACITANCE * (1 - share) / sections / FEMTO
        for _ in range(sections):
            nodes[-1][1] += ground / 2
            nodes.append([f"{name}{len(nodes)}", ground / 2])
            edges.append((nodes[-2][0], nodes[-1][0], resistance))
            if share:
                coupled.append((nodes[-1][0], length * M2_CAPACITANCE * share / sections / FEMTO))
    nodes[-1][1] += pin
    return tree(name, [tuple(node) for node in nodes], edges, [nodes[-1][0]]), coupled


def r6_same_mode():
    # the victim's 36 um coupled at 46% lie next to its driver, the aggressor's behind a 54 um lead
    victim, victim_coupled = line("v", [(36, 0.46, 4), (54, 0, 4)], 0.5)
    aggressor, aggressor_coupled = line("a", [(54, 0, 2), (36, 0.46, 4), (20, 0, 2)], 0.5)
    couplings = [coupling(("v", first), ("a", second), value)
                 for (first, value), (second, _) in zip(victim_coupled, aggressor_coupled)]
    return net.Net("r6_same_mode", (victim, aggressor), tuple(couplings))


# DISTRIBUTED
def wire(parent, child, layer, length, coupled=0.0):
    """A line edge of a layer (um); coupled is the share of its capacitance that goes to its neighbours."""
    resistance, capacitance = LAYERS[layer]
    return net.Edge(parent, child, resistance * length, net.Line(capacitance * length * (1 - coupled) * FEMTO, length * MICRO))


def line_coupling(first, second, layer, length, share, far_end_beside="far"):
    return net.LineCoupling(first, second, LAYERS[layer][1] * length * share * FEMTO, far_end_beside)


def routed(name, nodes, edges, sinks, holding=None):
    """nodes: (name, fF) with the root first; edges are Edge objects."""
    made = tree(name, nodes, [], sinks, holding)
    return net.Tree(made.name, made.root, made.nodes, tuple(edges), made.sinks)


def open_line():
    # 40 um of M2 with nothing at its far end
    only = routed("wire", [("r", 0), ("f", 0)], [wire("r", "f", "M2", 40)], ["f"])
    return net.Net("open_line", (only,), ())


def coupled_lines(far_end_beside):
    # two 30 um M3 lines side by side, 40% of their capacitance to each other
    trees = tuple(routed(name, [("r", 0), ("f", 0.5)], [wire("r", "f", "M3", 30, 0.4)], ["f"], holding=holding)
                  for name, holding in (("victim", 2000), ("aggressor", 3000)))
    coupling = line_coupling(("victim", "f"), ("aggressor", "f"), "M3", 30, 0.4, far_end_beside)
    return net.Net(f"coupled_lines_{far_end_beside}", trees, (), "", (coupling,))


def mixed_tree():
    # a victim of lumped and distributed branches, one line coupled to the aggressor's and one node coupled lumped
    victim = routed("victim", [("r", 0), ("n1", 0.6), ("b1", 0.3), ("s1", 0.5), ("s2", 0.7)],
                    [net.Edge("r", "n1", 150.0), wire("n1", "b1", "M2", 12), wire("b1", "s1", "M4", 25, 0.5),
                     net.Edge("b1", "s2", 400.0)], ["s1", "s2"], holding=1800)
    aggressor = routed("aggressor", [("r", 0), ("a1", 0.2), ("a2", 0.9)],
                       [wire("r", "a1", "M4", 25, 0.5), net.Edge("a1", "a2", 250.0)], ["a2"], holding=2500)
    return net.Net("mixed_tree", (victim, aggressor), (coupling(("victim", "s2"), ("aggressor", "a2"), 0.4),), "",
                   (line_coupling(("victim", "s1"), ("aggressor", "a1"), "M4", 25, 0.5),))


def three_line_bus():
    # three 50 um M3 lines, the middle one between the other two, the right one driven from the far end
    trees = tuple(routed(name, [("r", 0), ("f", 0.5)], [wire("r", "f", "M3", 50, share)], ["f"], holding=holding)
                  for name, share, holding in (("left", 0.35, 2200), ("middle", 0.6, 1900), ("right", 0.35, 2600)))
    couplings = (line_coupling(("left", "f"), ("middle", "f"), "M3", 50, 0.3),
                 line_coupling(("middle", "f"), ("right", "f"), "M3", 50, 0.3, "near"),
                 line_coupling(("left", "f"), ("right", "f"), "M3", 50, 0.05, "near"))
    return net.Net("three_line_bus", trees, (), "", couplings)


NETS = (single_rc, coupled_trees, stiff_pair, branching_victim, r6_same_mode, open_line, lambda: coupled_lines("far"),
        lambda: coupled_lines("near"), mixed_tree, three_line_bus)


# NET BENCH
# wire alone in the node capacitances, receivers from our Liberty, aggressors driven by INVx2
AGGRESSOR = ("INVx2_ASAP7_75t_R", "A", 30e-12)


def bench_tree(name, driver, nodes, edges, sinks):
    """nodes: (name, fF) with the root first; sinks: (node, cell, pin)."""
    return net.Tree(name, net.Root(nodes[0][0], *driver), tuple((node, value * FEMTO) for node, value in nodes),
                    tuple(edges), tuple(net.Sink(*sink) for sink in sinks))


def drift_pair():
    # a victim of a lumped lead, a 30 um M3 line beside the aggressor's and a lumped branch to a NAND2xp5
    victim = bench_tree("victim", DRIVER, [("n0", 0), ("n1", 0.4), ("n2", 0.2), ("n3", 0.3)],
                        [net.Edge("n0", "n1", 180.0), wire("n1", "n2", "M3", 30, 0.5), net.Edge("n1", "n3", 350.0)],
                        [("n2", "INVx1_ASAP7_75t_R", "A"), ("n3", "NAND2xp5_ASAP7_75t_R", "B")])
    aggressor = bench_tree("aggressor1", AGGRESSOR, [("n0", 0), ("n1", 0.3), ("n2", 0.2)],
                           [net.Edge("n0", "n1", 120.0), wire("n1", "n2", "M3", 30, 0.5)], [("n2", "INVx1_ASAP7_75t_R", "A")])
    coupling = line_coupling(("victim", "n2"), ("aggressor1", "n2"), "M3", 30, 0.5)
    return net.Net("drift_pair", (victim, aggressor), (), "", (coupling,), "from_liberty")


def drift_layer(layer):
    # 80 um lines of one layer beside each other, 85% of their capacitance coupled, the longest the generator draws
    trees = tuple(bench_tree(name, driver, [("n0", 0), ("n1", 0)], [wire("n0", "n1", layer, 80, 0.85)],
                             [("n1", "INVx1_ASAP7_75t_R", "A")]) for name, driver in (("victim", DRIVER), ("aggressor1", AGGRESSOR)))
    coupling = line_coupling(("victim", "n1"), ("aggressor1", "n1"), layer, 80, 0.85)
    return net.Net(f"drift_{layer.lower()}", trees, (), "", (coupling,), "from_liberty")


def drift_lumped():
    # INVx1 into 4 fF behind 1 ohm, no aggressor, for the driver arrival against the Liberty table
    only = bench_tree("victim", DRIVER, [("n0", 0), ("n1", 4.0)], [net.Edge("n0", "n1", 1.0)], [("n1", "INVx1_ASAP7_75t_R", "A")])
    return net.Net("drift_lumped", (only,), (), "", (), "from_liberty")


def drift_flop():
    # DFFHQNx1 clocked at 20 ps into 4 fF behind 1 ohm, for the clock-to-output arrival against the Liberty table
    only = bench_tree("victim", ("DFFHQNx1_ASAP7_75t_R", "CLK", 20e-12), [("n0", 0), ("n1", 4.0)], [net.Edge("n0", "n1", 1.0)],
                      [("n1", "INVx1_ASAP7_75t_R", "A")])
    return net.Net("drift_flop", (only,), (), "", (), "from_liberty")


def forty_trees():
    # a DRIVER victim into 3 fF and a WIDE pin behind 100 ohm, beside 39 DRIVER aggressors of 0.1 fF behind 100 ohm; the
    # first 38 are coupled to the victim by k/741 fF, 1 fF in all, and the last to the 38th alone (cells of range.lib)
    driver = ("DRIVER", "A", 10e-12)
    victim = bench_tree("victim", driver, [("n0", 0), ("n1", 3.0)], [net.Edge("n0", "n1", 100.0)], [("n1", "WIDE", "A")])
    aggressors = [bench_tree(f"aggressor{index}", driver, [("n0", 0), ("n1", 0.1)], [net.Edge("n0", "n1", 100.0)],
                             [("n1", "WIDE", "A")]) for index in range(1, 40)]
    couplings = [coupling(("victim", "n1"), (f"aggressor{index}", "n1"), index / 741) for index in range(1, 39)]
    couplings.append(coupling(("aggressor38", "n1"), ("aggressor39", "n1"), 0.05))
    return net.Net("forty_trees", (victim, *aggressors), tuple(couplings), "", (), "from_liberty")


BENCH_NETS = (drift_pair, drift_lumped, drift_flop) + tuple(lambda layer=layer: drift_layer(layer) for layer in LAYERS)


def main():
    for make in NETS:
        found = make()
        found = dataclasses.replace(found, about=ABOUT)
        (HERE / f"{found.name}.json").write_text(net.to_json(found))
    (HERE / "drift").mkdir(exist_ok=True)
    for make in BENCH_NETS:
        found = dataclasses.replace(make(), about=ABOUT)
        (HERE / "drift" / f"{found.name}.json").write_text(net.to_json(found))
    (HERE / "range").mkdir(exist_ok=True)
    found = dataclasses.replace(forty_trees(), about=ABOUT)
    (HERE / "range" / f"{found.name}.json").write_text(net.to_json(found))


if __name__ == "__main__":
    main()
