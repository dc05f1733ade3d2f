import dataclasses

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


def test_draws_stay_within_the_limits():
    limits = netgen.Limits()
    for seed in range(200):
        drawn = netgen.draw_net(seed)
        victim, *aggressors = drawn.trees
        assert victim.name == "victim" and drawn.pin_capacitance == "from_liberty"
        assert limits.sinks[0] <= len(victim.sinks) <= limits.sinks[1]
        assert limits.aggressors[0] <= len(aggressors) <= limits.aggressors[1]
        for tree in drawn.trees:
            assert limits.input_slew[0] <= tree.root.input_slew <= limits.input_slew[1]
            for edge in tree.edges:
                if edge.line:
                    assert limits.length[0] <= edge.line.length <= limits.length[1]
        lines = {(tree.name, edge.child): edge for tree in drawn.trees for edge in tree.edges}
        for coupling in drawn.line_couplings:
            ground = lines[coupling.first].line.capacitance
            assert limits.share[0] <= coupling.capacitance / (coupling.capacitance + ground) <= limits.share[1]
        # a lumped pair puts half its coupling at each pair of facing ends
        halves = [coupling.capacitance for coupling in drawn.couplings]
        assert len(halves) % 2 == 0
        assert halves[0::2] == halves[1::2]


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
