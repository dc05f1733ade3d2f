import collections
import dataclasses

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


# RANGE BOUND
def single(capacitance, receiver="WIDE", pin="A", driver="DRIVER"):
    root = net.Root("n0", driver, "A", 10e-12)
    tree = net.Tree("victim", root, (("n0", 0.0), ("n1", capacitance)), (net.Edge("n0", "n1", 100.0),),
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
    # the slower output edge reaches the receiver's 60 ps at 5 fF with a 10 ps input
    found = loads.violations(single(4 * FEMTO * (1 + 1e-5), receiver="TIGHT"), slower_edge_library)
    assert [item.figure for item in found] == ["output slew"]
    assert found[0].limit / PICO == pytest.approx(60, rel=1e-12)
    assert found[0].value / PICO == pytest.approx(60, rel=1e-5)


def test_slew_just_under_max_transition_is_kept(slower_edge_library):
    assert loads.violations(single(4 * FEMTO * (1 - 1e-5), receiver="TIGHT"), slower_edge_library) == []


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
    assert [item.figure for item in found] == ["output slew"]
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


# WORST MODE WITHOUT THE LOOP
def three_aggressors(couplings, reverse=False):
    """An INVx1 victim of three lumped segments beside three INVx2 aggressors, one at each victim node, with the given
    coupling (fF) to each; reverse lists the aggressors in the net the other way round."""
    root = net.Root("n0", "INVx1_ASAP7_75t_R", "A", 30 * PICO)
    nodes = tuple((f"n{index}", 0.5 * FEMTO * bool(index)) for index in range(4))
    edges = tuple(net.Edge(f"n{index}", f"n{index + 1}", 200.0) for index in range(3))
    victim = net.Tree("victim", root, nodes, edges, (net.Sink("n3", "INVx1_ASAP7_75t_R", "A"),))
    trees, couplings_found = [], []
    for number, coupling in enumerate(couplings, 1):
        aggressor = net.Root("n0", "INVx2_ASAP7_75t_R", "A", 20 * PICO)
        trees.append(net.Tree(f"aggressor{number}", aggressor, (("n0", 0.0), ("n1", 0.2 * FEMTO)),
                              (net.Edge("n0", "n1", 300.0 * number),), (net.Sink("n1", "NAND2xp5_ASAP7_75t_R", "B"),)))
        couplings_found.append(net.Coupling(("victim", f"n{number}"), (f"aggressor{number}", "n1"), coupling * FEMTO))
    if reverse:
        trees.reverse()
    return net.Net("three", (victim, *trees), tuple(couplings_found), pin_capacitance="from_liberty")


def enumerated(found, library, victim):
    """The worst y1 and slew of a victim by the loop over every mode, each slew read from Table.lookup."""
    analysis = modes.Analysis(found)
    root = found.tree(victim).root
    _, _, tables = library.output(root.cell, root.input_pin)
    y1 = [(mode.name, analysis.driving_point(mode)[1]) for mode in modes.modes(found, victim)]
    slews = [(name, max(tables[table].lookup(root.input_slew, load, extrapolate=True)
                        for table in ("rise_transition", "fall_transition"))) for name, load in y1]
    return loads.worst(y1), loads.worst(slews)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("couplings", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_worst_mode_is_that_of_the_enumeration(tt, couplings, reverse):
    found = loads.with_pins(three_aggressors(couplings, reverse), tt)
    analysis = modes.Analysis(found)
    for tree in found.trees:
        aggressors, directions, y1 = loads.mode_loads(analysis, tree.name)
        assert len(y1) == 27
        worst_load, worst_slew = enumerated(found, tt, tree.name)
        assert loads.worst_mode(tree.name, aggressors, directions, y1) == worst_load
        assert loads.worst_mode(tree.name, aggressors, directions, loads.driver_slews(tt, tree.root, y1)) == worst_slew
    # the victim's worst is every aggressor opposite, and an aggressor's is the victim opposite with the others quiet
    others = "aggressor3:quiet aggressor1:quiet" if reverse else "aggressor1:quiet aggressor3:quiet"
    assert enumerated(found, tt, "victim")[0][0] == "opposite"
    assert enumerated(found, tt, "aggressor2")[0][0] == f"victim:opposite {others}"


def test_mode_rows_follow_the_enumeration(tt):
    found = loads.with_pins(three_aggressors((1.0, 2.0)), tt)
    aggressors, directions, _ = loads.mode_loads(modes.Analysis(found), "victim")
    names = [modes.Mode("victim", tuple(zip(aggressors, map(int, row)))).name for row in directions]
    assert names == [mode.name for mode in modes.modes(found, "victim")]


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
