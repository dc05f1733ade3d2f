import collections
import dataclasses
import math

import numpy
import pytest

from gull_trace import library
from gull_trace.rc import NetError, loads, modes, net, netgen

from conftest import CASES

RANGE = CASES / "liberty" / "range.lib"
SAMPLES = sorted((CASES / "nets").glob("*/seed_*.json"))
FEMTO, PICO, MICRO = 1e-15, 1e-12, 1e-6


@pytest.fixture(scope="module")
def range_library():
    return library.load(RANGE)


@pytest.fixture(scope="module", params=["rise", "fall"])
def slower_edge_library(request, tmp_path_factory):
    """range.lib, whose rising output reaches 60 ps at 5 fF with a 10 ps input, or the same file with the rise and
    fall transition tables exchanged, so that the falling output is the one that reaches it."""
    if request.param == "rise":
        return library.load(RANGE)
    text = RANGE.read_text().replace("rise_transition", "swapped").replace("fall_transition", "rise_transition")
    path = tmp_path_factory.mktemp("fall") / "fall_slower.lib"
    path.write_text(text.replace("swapped", "fall_transition"))
    return library.load(path)


# DRAWS
def test_same_seed_gives_the_same_net():
    assert net.to_json(netgen.draw_net(17)) == net.to_json(netgen.draw_net(17))
    assert net.to_json(netgen.draw_net(17)) != net.to_json(netgen.draw_net(18))


@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_committed_sample_is_the_draw_of_its_seed(path, tt):
    seed = int(path.stem.removeprefix("seed_"))
    first = netgen.RANGES[path.parent.name]
    assert first <= seed < first + netgen.CANDIDATES
    assert path.read_text() == net.to_json(netgen.draw_net(seed))
    assert loads.violations(net.load(path), tt) == []


def line_shares(drawn):
    """Coupling over ground plus coupling of each victim line, one or two aggressors beside it."""
    lines = {edge.child: edge.line.capacitance for edge in drawn.tree("victim").edges if edge.line}
    coupling = dict.fromkeys(lines, 0.0)
    for item in drawn.line_couplings:
        coupling[item.first[1]] += item.capacitance
    return [coupling[node] / (coupling[node] + lines[node]) for node in lines]


def test_draws_stay_within_the_limits():
    limits = netgen.Limits()
    for seed in range(200):
        drawn = netgen.draw_net(seed)
        victim, *aggressors = drawn.trees
        assert victim.name == "victim" and drawn.pin_capacitance == "from_liberty"
        assert limits.sinks[0] <= len(victim.sinks) <= limits.sinks[1]
        assert len(victim.nodes) <= limits.nodes
        assert limits.aggressors[0] <= len(aggressors) <= limits.aggressors[1]
        assert {tree.root.cell for tree in aggressors} == {"INVx2_ASAP7_75t_R"}
        for tree in drawn.trees:
            assert limits.input_slew[0] <= tree.root.input_slew <= limits.input_slew[1]
            for edge in tree.edges:
                if edge.line:
                    assert limits.length[0] <= edge.line.length <= limits.length[1]

        # every aggressor faces the victim, and a victim segment has at most one aggressor on either side
        faced = collections.Counter()
        for coupling in drawn.line_couplings + drawn.couplings[1::2]:
            assert coupling.first[0] == "victim" and coupling.second[0] != "victim"
            faced[coupling.first[1]] += 1
        neighbours = {coupling.second[0] for coupling in drawn.line_couplings + drawn.couplings}
        assert neighbours == {tree.name for tree in aggressors}
        assert max(faced.values()) <= 2
        for share in line_shares(drawn):
            assert share == 0.0 or limits.share[0] <= share <= limits.share[1]

        # a lumped pair puts half its coupling at each pair of facing ends
        halves = [coupling.capacitance for coupling in drawn.couplings]
        assert len(halves) % 2 == 0
        assert halves[0::2] == halves[1::2]


def test_draws_reach_the_limits():
    drawn = [netgen.draw_net(seed) for seed in range(200)]
    assert max(len(item.trees) for item in drawn) == netgen.Limits().aggressors[1] + 1
    assert max(len(item.tree("victim").sinks) for item in drawn) == netgen.Limits().sinks[1]
    assert max(share for item in drawn for share in line_shares(item)) > 0.8


@pytest.mark.parametrize("nodes, sinks", [(10, 8), (9, 7)])
def test_victim_stays_within_its_node_limit(nodes, sinks):
    # eight sinks need ten nodes with the root and the trunk, so one node fewer drops a sink
    limits = netgen.Limits(sinks=(8, 8), nodes=nodes)
    for seed in range(20):
        victim = netgen.draw_net(seed, limits).tree("victim")
        assert len(victim.nodes) <= nodes
        assert len(victim.sinks) == sinks


@pytest.mark.parametrize("seed, expected", [(0, "training"), (999, "training"), (100000, "unseen"), (100999, "unseen")])
def test_net_names_the_command_and_range_that_drew_it(seed, expected):
    assert netgen.draw_net(seed).about == f"drawn by gull-trace nets --range {expected} from seed {seed}"


def test_seed_below_every_range_fails():
    with pytest.raises(NetError, match="seed -1 is in no seed range"):
        netgen.range_of(-1)


def test_unknown_seed_range(tt):
    with pytest.raises(NetError, match="unknown seed range 'heldout'"):
        netgen.generate("heldout", tt, 1)


def test_report_counts_every_candidate(tt):
    report = netgen.generate("training", tt, 20)
    assert 0 < len(report.kept) < 20
    assert sum(report.reasons.values()) >= 20 - len(report.kept)
    assert report.lines()[0] == f"seeds 0 to 19: 20 candidates, {len(report.kept)} kept, {20 - len(report.kept)} rejected"

    # seed 15 passes y1 and its driver's slew, and its victim's receivers pass 320 ps after the wire
    assert report.sinks_alone == 1 and "  1 of them for sink slews alone" in report.lines()
    assert "  1 with sink slew past the max_transition of a victim receiver" in report.lines()
    assert "seed_15" not in [item.name for item in report.kept]


# RANGE BOUND
def single(capacitance, receiver="WIDE", pin="A", driver="DRIVER", resistance=100.0):
    root = net.Root("n0", driver, "A", 10e-12)
    tree = net.Tree("victim", root, (("n0", 0.0), ("n1", capacitance)), (net.Edge("n0", "n1", resistance),),
                    (net.Sink("n1", receiver, pin),))
    return net.Net("single", (tree,), (), pin_capacitance="from_liberty")


def test_load_just_past_max_capacitance_is_rejected(range_library):
    # the receiver pin adds 1 fF to the wire, and the driver allows 10 fF
    found = loads.violations(single(9 * FEMTO * (1 + 1e-6)), range_library)
    assert [(item.figure, item.mode) for item in found] == [("y1", "quiet")]
    assert found[0].value / FEMTO == pytest.approx(10, rel=1e-5)


def test_load_just_under_max_capacitance_is_kept(range_library):
    assert loads.violations(single(9 * FEMTO * (1 - 1e-6)), range_library) == []


def test_slew_just_past_max_transition_is_rejected(slower_edge_library):
    # the slower output edge reaches the receiver's 60 ps at 5 fF with a 10 ps input; a milliohm leaves the sink's
    # slew that of the driver, so the sink passes the limit with it
    found = loads.violations(single(4 * FEMTO * (1 + 1e-5), receiver="TIGHT", resistance=1e-3), slower_edge_library)
    assert [item.figure for item in found] == ["output slew", "sink slew"]
    assert found[0].limit / PICO == pytest.approx(60, rel=1e-12)
    assert found[0].value / PICO == pytest.approx(60, rel=1e-5)


def test_slew_just_under_max_transition_is_kept(slower_edge_library):
    found = single(4 * FEMTO * (1 - 1e-5), receiver="TIGHT", resistance=1e-3)
    assert loads.violations(found, slower_edge_library) == []


# the falling output is the slower one below 2.8 fF and the rising one above
@pytest.mark.parametrize("load, expected", [(2.0, 25 + 65 / 9), (5.0, 20 + 90 * 4 / 9)])
def test_driver_slew_is_the_slower_edge(range_library, load, expected):
    root = net.Root("n0", "DRIVER", "A", 10 * PICO)
    assert loads.driver_slew(range_library, root, load * FEMTO) / PICO == pytest.approx(expected, rel=1e-9)


def forked(receivers, wire):
    """Two receivers on two branches of the root, half the wire at each."""
    root = net.Root("n0", "DRIVER", "A", 10 * PICO)
    tree = net.Tree("victim", root, (("n0", 0.0), ("n1", wire / 2), ("n2", wire / 2)),
                    (net.Edge("n0", "n1", 100.0), net.Edge("n0", "n2", 100.0)),
                    tuple(net.Sink(node, receiver, "A") for node, receiver in zip(("n1", "n2"), receivers)))
    return net.Net("forked", (tree,), (), pin_capacitance="from_liberty")


@pytest.mark.parametrize("receivers", [("TIGHT", "WIDE"), ("WIDE", "TIGHT")])
def test_slew_is_judged_against_the_tightest_receiver(range_library, receivers):
    # 6 fF of wire and two 1 fF pins give the rising output 90 ps, between the 60 ps of TIGHT and the 500 ps of WIDE
    assert loads.violations(forked(("WIDE", "WIDE"), 6 * FEMTO), range_library) == []
    found = loads.violations(forked(receivers, 6 * FEMTO), range_library)
    tight = ("n1", "n2")[receivers.index("TIGHT")]
    assert [(item.figure, item.sink) for item in found] == [("output slew", ""), ("sink slew", tight)]
    assert found[0].limit / PICO == pytest.approx(60, rel=1e-12)
    assert found[0].value / PICO == pytest.approx(90, rel=1e-9)


@pytest.mark.parametrize("values", [[("same", 1.0), ("opposite", 2.0)], [("opposite", 2.0), ("same", 1.0)],
                                    [("same", 1.0), ("opposite", 2.0), ("quiet", 1.5)]])
def test_worst_mode_in_either_order(values):
    assert loads.worst(values) == ("opposite", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(NetError):
        loads.worst([])


def coupled(victim_capacitance, coupling):
    first = single(victim_capacitance).trees[0]
    second = dataclasses.replace(first, name="aggressor")
    return net.Net("pair", (first, second), (net.Coupling(("victim", "n1"), ("aggressor", "n1"), coupling),),
                   pin_capacitance="from_liberty")


def test_range_is_judged_in_the_worst_mode(range_library):
    # quiet gives 4 + 1 + 2 = 7 fF, the opposite mode 4 + 1 + 4 = 9 fF, the same mode 5 fF
    assert loads.violations(coupled(4 * FEMTO, 2 * FEMTO), range_library) == []
    found = loads.violations(coupled(6 * FEMTO, 2 * FEMTO), range_library)
    assert {(item.tree, item.mode) for item in found} == {("victim", "opposite"), ("aggressor", "opposite")}
    assert found[0].value / FEMTO == pytest.approx(11, rel=1e-9)


# EXTREMES WITHOUT ENUMERATION
def aggressors_beside(couplings, reverse=False, lone=False):
    """An INVx1 victim of lumped segments beside INVx2 aggressors, one at each victim node, with the given coupling
    (fF) to each; reverse lists the aggressors in the net the other way round, and lone adds an aggressor coupled to
    the last one alone."""
    count = len(couplings)
    root = net.Root("n0", "INVx1_ASAP7_75t_R", "A", 30 * PICO)
    nodes = tuple((f"n{index}", 0.5 * FEMTO * bool(index)) for index in range(count + 1))
    edges = tuple(net.Edge(f"n{index}", f"n{index + 1}", 200.0) for index in range(count))
    victim = net.Tree("victim", root, nodes, edges, (net.Sink(f"n{count - 1}", "NAND2xp5_ASAP7_75t_R", "A"),
                                                     net.Sink(f"n{count}", "INVx1_ASAP7_75t_R", "A")))
    trees, found_couplings = [], []
    for number, coupling in enumerate(couplings, 1):
        aggressor = net.Root("n0", "INVx2_ASAP7_75t_R", "A", 20 * PICO)
        trees.append(net.Tree(f"aggressor{number}", aggressor, (("n0", 0.0), ("n1", 0.2 * FEMTO)),
                              (net.Edge("n0", "n1", 300.0 * number),), (net.Sink("n1", "NAND2xp5_ASAP7_75t_R", "B"),)))
        found_couplings.append(net.Coupling(("victim", f"n{number}"), (f"aggressor{number}", "n1"), coupling * FEMTO))
    if lone:
        aggressor = net.Root("n0", "INVx2_ASAP7_75t_R", "A", 20 * PICO)
        trees.append(net.Tree("lone", aggressor, (("n0", 0.0), ("n1", 0.4 * FEMTO)), (net.Edge("n0", "n1", 500.0),),
                              (net.Sink("n1", "INVx1_ASAP7_75t_R", "A"),)))
        found_couplings.append(net.Coupling((f"aggressor{count}", "n1"), ("lone", "n1"), 0.7 * FEMTO))
    if reverse:
        trees.reverse()
    return net.Net("beside", (victim, *trees), tuple(found_couplings), pin_capacitance="from_liberty")


def three_aggressors(couplings, reverse=False):
    return aggressors_beside(couplings, reverse)


def enumerated(found, library, victim):
    """By the loop over every mode: the least and greatest y1, the greatest driver slew, and each sink's greatest
    Elmore delay and root-sum-square slew, each slew read from Table.lookup."""
    analysis = modes.Analysis(found)
    tree = found.tree(victim)
    _, _, tables = library.output(tree.root.cell, tree.root.input_pin)
    every = modes.modes(found, victim)
    y1 = [(mode.name, analysis.driving_point(mode)[1]) for mode in every]
    slews = [(name, max(tables[table].lookup(tree.root.input_slew, load, extrapolate=True)
                        for table in ("rise_transition", "fall_transition"))) for name, load in y1]
    delays = [analysis.elmore(mode)[0] for mode in every]
    sinks = []
    for sink in tree.sinks:
        delay = loads.worst([(mode.name, found_delays[(victim, sink.node)]) for mode, found_delays in zip(every, delays)])
        slew = loads.worst([(mode.name, loads.sink_slew(driver, found_delays[(victim, sink.node)]))
                            for mode, (_, driver), found_delays in zip(every, slews, delays)])
        sinks.append((delay, slew))
    least = min(y1, key=lambda item: item[1])
    return least, loads.worst(y1), loads.worst(slews), sinks


@pytest.mark.parametrize("lone", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("couplings", [(1.0, 2.5), (2.5, 1.0), (1.0, 2.0, 3.0, 0.5)])
def test_extremes_are_those_of_the_enumeration(tt, couplings, reverse, lone):
    found = loads.with_pins(aggressors_beside(couplings, reverse, lone), tt)
    assert len(found.trees) <= 6
    analysis = modes.Analysis(found)
    for tree in found.trees:
        least, greatest, slew, sinks = enumerated(found, tt, tree.name)
        bounds = loads.extremes(analysis, tree.name)
        assert bounds.least[0] == least[0] and bounds.least[1] / FEMTO == pytest.approx(least[1] / FEMTO, rel=1e-12)
        assert bounds.greatest[0] == greatest[0]
        assert bounds.greatest[1] / FEMTO == pytest.approx(greatest[1] / FEMTO, rel=1e-12)

        # our tables rise with the load, so the bound over the interval is the slew of the greatest y1
        load, bound = loads.slew_bound(tt, tree.root, bounds.least[1], bounds.greatest[1])
        assert bound / PICO == pytest.approx(slew[1] / PICO, rel=1e-12)
        assert load / FEMTO == pytest.approx(greatest[1] / FEMTO, rel=1e-12)
        for (mode, delay), (expected_delay, expected_slew) in zip(bounds.delays, sinks):
            assert mode == expected_delay[0]
            assert delay / PICO == pytest.approx(expected_delay[1] / PICO, rel=1e-12)
            assert loads.sink_slew(bound, delay) / PICO == pytest.approx(expected_slew[1] / PICO, rel=1e-12)

    # the victim's worst is every coupled aggressor opposite; an aggressor coupled to the others alone stays quiet
    expected = "opposite" if not lone else " ".join(
        f"{tree.name}:{'quiet' if tree.name == 'lone' else 'opposite'}" for tree in found.trees[1:])
    assert loads.extremes(analysis, "victim").greatest[0] == expected


@pytest.mark.parametrize("seed", [3, 7])
def test_extremes_of_drawn_nets_with_lines_are_those_of_the_enumeration(tt, seed):
    # drawn sets of 5 and 4 trees, with distributed lines and couplings between them
    found = loads.with_pins(netgen.draw_net(seed), tt)
    analysis = modes.Analysis(found)
    for tree in found.trees:
        least, greatest, _, sinks = enumerated(found, tt, tree.name)
        bounds = loads.extremes(analysis, tree.name)
        assert (bounds.least[0], bounds.greatest[0]) == (least[0], greatest[0])
        assert bounds.greatest[1] / FEMTO == pytest.approx(greatest[1] / FEMTO, rel=1e-12)
        assert [delay / PICO for _, delay in bounds.delays] == pytest.approx([delay[1] / PICO for delay, _ in sinks], rel=1e-12)


def test_extremes_in_both_orders_of_two_unequal_couplings(tt):
    # the victim's y1 and sink delays do not depend on which aggressor is listed first
    found = [loads.with_pins(aggressors_beside((1.0, 2.5), reverse), tt) for reverse in (False, True)]
    first, second = (loads.extremes(modes.Analysis(item), "victim") for item in found)
    assert first.greatest[1] / FEMTO == pytest.approx(second.greatest[1] / FEMTO, rel=1e-12)
    assert first.least[1] / FEMTO == pytest.approx(second.least[1] / FEMTO, rel=1e-12)
    assert [delay / PICO for _, delay in first.delays] == pytest.approx([delay / PICO for _, delay in second.delays], rel=1e-12)


def peaked_pair(coupling=2.5):
    """A PEAKED victim (55 ps input) into 2 fF and a MIDDLE pin, beside a DRIVER aggressor through coupling fF."""
    victim = net.Tree("victim", net.Root("n0", "PEAKED", "A", 55 * PICO), (("n0", 0.0), ("n1", 2 * FEMTO)),
                      (net.Edge("n0", "n1", 100.0),), (net.Sink("n1", "MIDDLE", "A"),))
    aggressor = net.Tree("aggressor", net.Root("n0", "DRIVER", "A", 10 * PICO), (("n0", 0.0), ("n1", 0.5 * FEMTO)),
                         (net.Edge("n0", "n1", 100.0),), (net.Sink("n1", "WIDE", "A"),))
    return net.Net("peaked", (victim, aggressor), (net.Coupling(("victim", "n1"), ("aggressor", "n1"), coupling * FEMTO),),
                   pin_capacitance="from_liberty")


def test_slew_bound_takes_a_grid_load_inside_the_interval(range_library):
    # y1 runs from 3 fF (same) to 8 fF (opposite). At 55 ps the rising slew is 56.25 ps at 3 fF and 68.6 ps at 8 fF,
    # both within MIDDLE's 70 ps, but 87.5 ps at the grid load of 5 fF between them
    root = peaked_pair().trees[0].root
    assert loads.slew_bound(range_library, root, 3 * FEMTO, 8 * FEMTO)[1] / PICO == pytest.approx(87.5, rel=1e-12)
    assert loads.slew_bound(range_library, root, 3 * FEMTO, 8 * FEMTO)[0] / FEMTO == pytest.approx(5.0, rel=1e-12)
    assert loads.driver_slew(range_library, root, 3 * FEMTO) / PICO == pytest.approx(56.25, rel=1e-12)
    assert loads.driver_slew(range_library, root, 8 * FEMTO) / PICO == pytest.approx(68.6, rel=1e-12)
    found = [item for item in loads.violations(peaked_pair(), range_library) if item.figure == "output slew"]
    assert [(item.tree, item.mode) for item in found] == [("victim", "between same and opposite, at 5 fF")]
    assert found[0].value / PICO == pytest.approx(87.5, rel=1e-12)


def test_slew_bound_of_an_interval_inside_one_grid_interval(range_library):
    # from 5.5 to 6 fF the table falls, so the bound is the slew at the least y1, 87.5 - 31.5 x 0.1 ps
    root = peaked_pair().trees[0].root
    load, slew = loads.slew_bound(range_library, root, 5.5 * FEMTO, 6 * FEMTO)
    assert (load / FEMTO, slew / PICO) == (pytest.approx(5.5, rel=1e-12), pytest.approx(84.35, rel=1e-12))
    with pytest.raises(NetError, match="no loads from"):
        loads.slew_bound(range_library, root, 6 * FEMTO, 5.5 * FEMTO)


def test_enumeration_is_never_run(range_library, monkeypatch):
    def refuse(*arguments):
        raise AssertionError("modes enumerated")

    monkeypatch.setattr(modes, "modes", refuse)
    monkeypatch.setattr(modes.itertools, "product", refuse)
    assert loads.violations(forty(), range_library) == []


# FORTY TREES
# 3^39 modes of the victim: the victim's y1 runs from c + 1 fF (same) to c + 3 fF (opposite), its sink delay is
# 100 ohm times the latter, and DRIVER's slower slew at 10 ps is its rising one, 20 ps + 10 ps a fF above 1 fF
def forty(capacitance=3.0, resistance=100.0, receiver="WIDE"):
    found = net.load(CASES / "nets" / "range" / "forty_trees.json")
    victim = found.tree("victim")
    victim = dataclasses.replace(victim, nodes=(("n0", 0.0), ("n1", capacitance * FEMTO)),
                                 edges=(net.Edge("n0", "n1", resistance),), sinks=(net.Sink("n1", receiver, "A"),))
    return dataclasses.replace(found, trees=(victim,) + found.trees[1:])


def test_forty_trees_are_checked(range_library):
    found = forty()
    assert len(found.trees) == 40
    assert loads.violations(found, range_library) == []
    bounds = loads.extremes(modes.Analysis(loads.with_pins(found, range_library)), "victim")
    assert bounds.least[1] / FEMTO == pytest.approx(4.0, rel=1e-9)
    assert bounds.greatest[1] / FEMTO == pytest.approx(6.0, rel=1e-9)
    assert bounds.greatest[0] == " ".join(f"aggressor{index}:opposite" for index in range(1, 39)) + " aggressor39:quiet"
    assert bounds.delays[0][1] / PICO == pytest.approx(0.6, rel=1e-9)


def test_forty_trees_just_past_max_capacitance_is_refused(range_library):
    found = loads.violations(forty(capacitance=7.0 * (1 + 1e-6)), range_library)
    assert [(item.tree, item.figure) for item in found] == [("victim", "y1")]
    assert found[0].value / FEMTO == pytest.approx(10.0, rel=1e-5)


def test_forty_trees_just_inside_max_capacitance_is_kept(range_library):
    assert loads.violations(forty(capacitance=7.0 * (1 - 1e-6)), range_library) == []


# with 1 fF the victim's y1 reaches 4 fF and DRIVER's slew 50 ps, so TIGHT's 60 ps is reached when ln(9) times the
# sink delay is the square root of 60^2 - 50^2 ps^2
LIMIT_RESISTANCE = (60 ** 2 - 50 ** 2) ** 0.5 * PICO / loads.LN9 / (4 * FEMTO)


def test_forty_trees_sink_just_past_max_transition_is_refused(range_library):
    found = loads.violations(forty(1.0, LIMIT_RESISTANCE * (1 + 1e-5), "TIGHT"), range_library)
    assert [(item.tree, item.figure, item.sink) for item in found] == [("victim", "sink slew", "n1")]
    assert found[0].value / PICO == pytest.approx(60.0, rel=1e-4)
    assert found[0].limit / PICO == pytest.approx(60.0, rel=1e-12)
    assert str(found[0]).startswith("tree victim, sink n1, mode aggressor1:opposite")


def test_forty_trees_sink_just_inside_max_transition_is_kept(range_library):
    assert loads.violations(forty(1.0, LIMIT_RESISTANCE * (1 - 1e-5), "TIGHT"), range_library) == []


def test_sink_slew_by_hand():
    assert loads.sink_slew(30 * PICO, 0.0) / PICO == pytest.approx(30.0, rel=1e-12)
    assert loads.sink_slew(30 * PICO, 40 * PICO / loads.LN9) / PICO == pytest.approx(50.0, rel=1e-12)
    assert loads.LN9 == pytest.approx(math.log(9), rel=1e-15)


def test_slews_are_exactly_those_of_the_table(tt):
    root = net.Root("n0", "INVx2_ASAP7_75t_R", "A", 37 * PICO)
    table = tt.output(root.cell, root.input_pin)[2]["rise_transition"]
    points = numpy.concatenate([table.index_2, numpy.geomspace(table.index_2[0], table.index_2[-1], 101)])
    found = loads.driver_slews(tt, root, points)
    for load, slew in zip(points, found):
        assert slew == loads.driver_slew(tt, root, load)
        assert slew == max(tt.output(root.cell, "A")[2][name].lookup(root.input_slew, load)
                           for name in ("rise_transition", "fall_transition"))


def test_slew_below_the_table_is_extrapolated(range_library):
    # at 0.5 fF and 10 ps the rise falls 10 ps a fF below its 20 ps and the fall 65/9 ps a fF below its 25 ps
    root = net.Root("n0", "DRIVER", "A", 10 * PICO)
    assert loads.driver_slew(range_library, root, 0.5 * FEMTO) / PICO == pytest.approx(25 - 0.5 * 65 / 9, rel=1e-9)


def test_load_past_the_table_fails(range_library):
    root = net.Root("n0", "DRIVER", "A", 10 * PICO)
    assert loads.driver_slew(range_library, root, 10 * FEMTO) / PICO == pytest.approx(110, rel=1e-9)
    with pytest.raises(NetError, match="load of 10.01 fF is past the rise_transition table's last point of 10 fF"):
        loads.driver_slews(range_library, root, numpy.array([5 * FEMTO, 10.01 * FEMTO]))


def test_input_slew_outside_the_table_fails(range_library):
    root = net.Root("n0", "DRIVER", "A", 101 * PICO)
    with pytest.raises(NetError, match="input slew 101 ps is outside the rise_transition table"):
        loads.driver_slew(range_library, root, 5 * FEMTO)


def test_y1_that_is_not_finite_fails(range_library):
    found = loads.with_pins(coupled(4 * FEMTO, float("nan")), range_library)
    with pytest.raises(NetError, match="y1 is not finite"):
        loads.violations(found, range_library)


# GARBLED NETS
def test_unknown_receiver_cell_fails(range_library):
    with pytest.raises(NetError, match="sink n1: .*no cell 'nokit_INV'"):
        loads.with_pins(single(FEMTO, receiver="nokit_INV"), range_library)


def test_receiver_pin_missing_from_liberty_fails(range_library):
    with pytest.raises(NetError, match="cell 'WIDE' has no pin 'B'"):
        loads.violations(single(FEMTO, pin="B"), range_library)


def test_unknown_driver_cell_fails(range_library):
    with pytest.raises(NetError, match="tree victim: .*no cell 'nokit_DRIVER'"):
        loads.violations(single(FEMTO, driver="nokit_DRIVER"), range_library)


def test_pins_are_placed_once(range_library):
    found = single(2 * FEMTO)
    placed = loads.with_pins(found, range_library)
    assert dict(placed.trees[0].nodes)["n1"] / FEMTO == pytest.approx(3, rel=1e-9)
    assert loads.with_pins(placed, range_library) is placed
    y1 = modes.Analysis(placed).driving_point(loads.uniform(placed, "victim", "quiet"))[1]
    assert y1 / FEMTO == pytest.approx(3, rel=1e-9)


# CENSUS
@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0, 5.0], [5.0, 4.0, 3.0, 2.0, 1.0], [4.0, 1.0, 5.0, 3.0, 2.0]])
def test_summary_picks_in_either_order(values):
    # p90 of five values lies 0.6 of the way from the fourth to the fifth
    assert netgen.summary(values) == pytest.approx((3.0, 4.6, 5.0), rel=1e-12)
    assert netgen.summary(values, min)[2] == 1.0


@pytest.mark.parametrize("values", [[1.0, 4.0, 2.0, 3.0], [3.0, 2.0, 4.0, 1.0]])
def test_summary_median_of_an_even_count(values):
    assert netgen.summary(values)[0] == pytest.approx(2.5, rel=1e-12)


def test_summary_of_nothing_fails():
    with pytest.raises(NetError, match="no value"):
        netgen.summary([])


def pair(tt, aggressor_resistance):
    """A victim node and an aggressor node of 1 fF each with their pins, 100 ohm and aggressor_resistance from their
    roots, and 1 fF between them."""
    pin = tt.input_capacitance("INVx1_ASAP7_75t_R", "A")
    trees = []
    for name, resistance, driver in (("victim", 100.0, "INVx1"), ("aggressor1", aggressor_resistance, "INVx2")):
        root = net.Root("n0", f"{driver}_ASAP7_75t_R", "A", 20 * PICO)
        trees.append(net.Tree(name, root, (("n0", 0.0), ("n1", FEMTO - pin)), (net.Edge("n0", "n1", resistance),),
                              (net.Sink("n1", "INVx1_ASAP7_75t_R", "A"),)))
    return net.Net("pair", tuple(trees), (net.Coupling(("victim", "n1"), ("aggressor1", "n1"), FEMTO),),
                   pin_capacitance="from_liberty")


def census_entry(found, library):
    return netgen.entry(found, modes.Analysis(loads.with_pins(found, library)))


def test_census_of_a_pair_by_hand(tt):
    # 1 fF at the victim node with its pin and 1 fF of coupling: quiet 100 ohm x 2 fF, opposite x 3 fF, same x 1 fF
    pin = tt.input_capacitance("INVx1_ASAP7_75t_R", "A")
    found = census_entry(pair(tt, 100.0), tt)
    assert (found.nets, found.nodes) == (2, 4)
    assert found.share == pytest.approx(1 / (1 + (1 - pin / FEMTO)), rel=1e-9)
    assert found.opposite == pytest.approx(1.5, rel=1e-9)
    assert found.same == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("resistance, capacitor", [(198.0, False), (202.0, True)])
def test_census_finds_the_same_mode_capacitor(tt, resistance, capacitor):
    # in the same mode y2 = -Rv Cv^2 + Cc (Ra Ca - Rv Cv), positive once Ra passes 200 ohm with 1 fF everywhere
    assert census_entry(pair(tt, resistance), tt).capacitor == capacitor


def test_sink_delays_are_the_elmore_delays(tt):
    found = loads.with_pins(three_aggressors((1.0, 2.0, 3.0)), tt)
    analysis = modes.Analysis(found)
    for word in ("quiet", "same", "opposite"):
        delays, _ = analysis.elmore(loads.uniform(found, "victim", word))
        expected = [delays[("victim", sink.node)] / PICO for sink in found.tree("victim").sinks]
        assert netgen.sink_delays(analysis, "victim", word) / PICO == pytest.approx(expected, rel=1e-12)


def test_census_counts_lines_in_sections(tt):
    # a 12 um line is cut into three sections of 4 um, which adds two nodes to each of the two trees
    found = pair(tt, 100.0)
    lines = []
    for tree in found.trees:
        edge = net.Edge("n0", "n1", 400.0, net.Line(2 * FEMTO, 12 * MICRO))
        lines.append(dataclasses.replace(tree, edges=(edge,)))
    with_lines = net.Net("lines", tuple(lines), (), pin_capacitance="from_liberty",
                         line_couplings=(net.LineCoupling(("victim", "n1"), ("aggressor1", "n1"), FEMTO, "far"),))
    assert census_entry(with_lines, tt).nodes == 8


def test_census_of_a_net_without_the_victim_fails(tt):
    found = pair(tt, 100.0)
    other = dataclasses.replace(found.trees[0], name="other")
    renamed = dataclasses.replace(found, trees=(other, found.trees[1]), couplings=())
    with pytest.raises(NetError, match="no tree named 'victim'"):
        census_entry(renamed, tt)


def test_census_of_a_victim_without_sinks_fails(tt):
    found = pair(tt, 100.0)
    bare = dataclasses.replace(found, trees=(dataclasses.replace(found.trees[0], sinks=()), found.trees[1]))
    with pytest.raises(NetError, match="tree victim has no sink"):
        census_entry(bare, tt)


def entries(shares, capacitors):
    return [netgen.Entry(3, 30, share, 1.4, 0.6, capacitor) for share, capacitor in zip(shares, capacitors)]


def test_strong_coupling_starts_just_past_its_limit():
    # 0.59 itself is not strongly coupled
    lines = netgen.census_lines(entries([0.59, 0.5901, 0.2], [True, True, False]))
    assert lines[-1] == ("same-mode pi model a capacitor: 2 of 3 victims (67%), "
                         "1 of 1 with coupling share above 0.59 (100%)")


def test_census_table_stands_beside_the_extraction():
    lines = netgen.census_lines(entries([0.2, 0.4, 0.3], [False, False, False]))
    assert lines[0].startswith("census of the 3 kept nets")
    assert "| victim coupling share (max) | 0.3 | 0.38 | 0.4 | 0.36 | 0.59 | 0.85 |" in lines
    assert "| same over quiet, worst sink (min) | 0.6 | 0.6 | 0.6 | 0.55 |  | 0.08 |" in lines
    assert lines[-1].endswith("0 of 0 with coupling share above 0.59")


def test_census_of_no_kept_net():
    assert netgen.census_lines([]) == ["census: no net kept"]


def test_report_prints_the_census(tt):
    report = netgen.generate("training", tt, 20)
    assert len(report.census) == len(report.kept)
    text = report.lines()
    assert f"census of the {len(report.kept)} kept nets, Elmore delays with the receiver pins, beside OpenRCX" in text
    assert sum(line.startswith("| ") for line in text) == 1 + len(netgen.FIGURES)
