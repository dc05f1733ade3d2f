import dataclasses
import json

import pytest

from gull_trace import cli, opensta as sta
from gull_trace import receivers as receiver_models
from gull_trace import wire_delay
from gull_trace.rc import NetError, loads, modes, net
from gull_trace.write import names, network, spef, tcl

from conftest import CASES, TT

FEMTO, PICO, KILO = 1e-15, 1e-12, 1e3
INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
RECEIVERS = CASES / "receivers" / "ladder_thirds.json"
EXACT = 0.01  # ps
FF_PS, FF_PS2 = FEMTO * PICO, FEMTO * PICO ** 2


@pytest.fixture(scope="module")
def thirds():
    return receiver_models.load(RECEIVERS)


def receiver(near, resistance, far):
    """A receiver model from fF, ohm and fF."""
    return receiver_models.Receiver(near * FEMTO, resistance, far * FEMTO)


# HAND CASE
# two loads: an INVx1 A pin of 0.6 fF with 0.2 fF behind 10 kohm (tau 2 ps) at 2 ps from the driver node, and a
# NAND2xp5 B pin of 0.5 fF with 0.15 fF behind 20 kohm (tau 3 ps) at 10 ps from an inner node of 3 fF at 5 ps, with
# 2 fF on the driver node
HAND = receiver_models.Receivers({(INVERTER, "A"): receiver(0.4, 10e3, 0.2), (NAND, "B"): receiver(0.35, 20e3, 0.15)},
                                 "hand case")
HAND_MOMENTS = (6.1, -22.05, 140.15)  # fF, fF ps, fF ps^2
HAND_DELAYS = (2.0, 10.0)  # ps


def hand_target():
    models = tuple(HAND.of(cell, pin) for cell, pin in ((INVERTER, "A"), (NAND, "B")))
    return network.Target((HAND_MOMENTS[0] * FEMTO, HAND_MOMENTS[1] * FF_PS, HAND_MOMENTS[2] * FF_PS2),
                          tuple(delay * PICO for delay in HAND_DELAYS), tuple(model.total for model in models), models)


def in_units(moments):
    y1, y2, y3 = moments
    return y1 / FEMTO, y2 / FF_PS, y3 / FF_PS2


@pytest.fixture(scope="module")
def driving(tt):
    _, _, tables = tt.output(INVERTER, "A")
    return network.Driving({edge: (tables[f"cell_{edge}"], tables[f"{edge}_transition"]) for edge in spef.EDGES}, 20 * PICO)


@pytest.fixture(scope="module")
def two_loads():
    root = net.Root("n0", INVERTER, "A", 20 * PICO)
    tree = net.Tree("victim", root, (("n0", 1 * FEMTO), ("n1", 2 * FEMTO), ("n2", 1 * FEMTO)),
                    (net.Edge("n0", "n1", 200.0), net.Edge("n1", "n2", 300.0)),
                    (net.Sink("n1", INVERTER, "A"), net.Sink("n2", NAND, "B")))
    return net.Net("two_loads", (tree,), (), pin_capacitance="from_liberty")


def hand_reductions(found, tt):
    """Reductions of the hand case's target in every mode and edge, with its receiver models."""
    pi = modes.pi_model(HAND_MOMENTS[0] * FEMTO, HAND_MOMENTS[1] * FF_PS, HAND_MOMENTS[2] * FF_PS2)
    item = spef.Reduction(pi, tuple(delay * PICO for delay in HAND_DELAYS))
    models = {word: {"victim": {edge: item for edge in spef.EDGES}} for word in spef.WORDS}
    return spef.Reductions(found, tt, receivers=HAND, models=models)


# WRITTEN FILES
def dnets(text):
    """Each *D_NET by net name: its driver, {node: fF} and [(node, node, ohm)]."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("*D_NET"):
            current = found[words[1]] = {"driver": None, "capacitances": {}, "resistors": [], "total": float(words[2])}
            section = None
        elif current is None:
            continue
        elif line in ("*CONN", "*CAP", "*RES"):
            section = line
        elif line == "*END":
            current = None
        elif section == "*CONN" and words[2] == "O":
            current["driver"] = words[1]
        elif section == "*CAP":
            current["capacitances"][words[1]] = current["capacitances"].get(words[1], 0.0) + float(words[-1])
        elif section == "*RES":
            current["resistors"].append((words[1], words[2], float(words[3])))
    return found


def by_hand(written):
    """y1 (fF), y2 (fF ps), y3 (fF ps^2) and every node's Elmore delay (ps) of a written tree, coupling counted as
    ground."""
    capacitances, children = written["capacitances"], {}
    for first, second, resistance in written["resistors"]:
        children.setdefault(first, []).append((second, resistance))

    def below(node):
        return capacitances.get(node, 0.0) + sum(below(child) for child, _ in children.get(node, []))

    delays, stack = {written["driver"]: 0.0}, [written["driver"]]
    while stack:
        node = stack.pop()
        for child, resistance in children.get(node, []):
            delays[child] = delays[node] + resistance * below(child) / KILO  # ohm fF in ps
            stack.append(child)
    return ((sum(capacitances.values()), -sum(value * delays[node] for node, value in capacitances.items()),
             sum(value * delays[node] ** 2 for node, value in capacitances.items())), delays)


# PINS IN THE MOMENTS
def one_load(capacitance=1.0, node="n1"):
    root = net.Root("n0", INVERTER, "A", 20 * PICO)
    tree = net.Tree("victim", root, (("n0", 0.0), (node, capacitance * FEMTO)), (net.Edge("n0", node, 100.0),),
                    (net.Sink(node, INVERTER, "A"),))
    return net.Net("one_load", (tree,), (), pin_capacitance="from_liberty")


def test_receiver_model_is_c1_at_the_pin_and_c2_behind_its_resistor(tt):
    placed = loads.with_pins(one_load(), tt, HAND)
    tree = placed.tree("victim")
    assert dict((node, value / FEMTO) for node, value in tree.nodes) == pytest.approx(
        {"n0": 0.0, "n1": 1.4, "n1.receiver1": 0.2}, rel=1e-12, abs=1e-12)
    assert tree.edge("n1.receiver1").parent == "n1" and tree.edge("n1.receiver1").resistance == 10e3
    assert not any("@" in node for node, _ in tree.nodes)
    assert [sink.node for sink in tree.sinks] == ["n1"]

    # by hand: the pin at 100 ohm times 1.6 fF, C2 a further 2 ps out
    analysis = modes.Analysis(placed)
    mode = loads.uniform(placed, "victim", "quiet")
    delays, _ = analysis.elmore(mode)
    assert (delays[("victim", "n1")] / PICO, delays[("victim", "n1.receiver1")] / PICO) == pytest.approx((0.16, 2.16), rel=1e-9)
    y = analysis.driving_point(mode)
    assert in_units(y[1:]) == pytest.approx((1.6, -(1.4 * 0.16 + 0.2 * 2.16), 1.4 * 0.16 ** 2 + 0.2 * 2.16 ** 2), rel=1e-9)


def test_receiver_model_with_no_c2_adds_no_node(tt):
    lumped = receiver_models.Receivers({(INVERTER, "A"): receiver(0.6, 0.0, 0.0)})
    tree = loads.with_pins(one_load(), tt, lumped).tree("victim")
    assert [node for node, _ in tree.nodes] == ["n0", "n1"] and len(tree.edges) == 1
    assert dict(tree.nodes)["n1"] / FEMTO == pytest.approx(1.6, rel=1e-12)


def test_receiver_models_refuse_a_net_with_pins_in_its_nodes(tt):
    found = dataclasses.replace(one_load(), pin_capacitance="in_nodes")
    with pytest.raises(NetError, match="net one_load: its node capacitances hold the receiver pins"):
        loads.with_pins(found, tt, HAND)
    assert loads.with_pins(found, tt) is found


def test_missing_receiver_model_is_refused_with_its_sink(tt):
    other = receiver_models.Receivers({(NAND, "B"): receiver(0.35, 20e3, 0.15)}, "other.json")
    with pytest.raises(NetError, match="net one_load, tree victim, sink n1: other.json: no receiver model for INVx1_ASAP7_75t_R/A"):
        loads.with_pins(one_load(), tt, other)


def test_receiver_node_name_that_is_taken_is_refused(tt):
    root = net.Root("n0", INVERTER, "A", 20 * PICO)
    tree = net.Tree("victim", root, (("n0", 0.0), ("n1", FEMTO), ("n1.receiver1", FEMTO)),
                    (net.Edge("n0", "n1", 100.0), net.Edge("n1", "n1.receiver1", 100.0)), (net.Sink("n1", INVERTER, "A"),))
    with pytest.raises(NetError, match="node 'n1.receiver1' is taken"):
        loads.with_pins(net.Net("taken", (tree,), (), pin_capacitance="from_liberty"), tt, HAND)


def test_pi_model_and_load_delays_of_every_mode_hold_the_receivers(tt, thirds):
    # against the same pins lumped at their totals: y1 and every delay at a pin stay, and y2 loses C2 tau per pin,
    # because only C2 itself sits further out
    found = net.load(CASES / "nets" / "training" / "seed_19.json")
    with_models = spef.Reductions(found, tt, receivers=thirds)
    analysis = modes.Analysis(loads.with_pins(found, tt, thirds))
    totals = modes.Analysis(loads.with_pins(found, tt, receiver_models.Receivers(
        {key: receiver_models.Receiver(model.total, 0.0, 0.0) for key, model in thirds.pins.items()})))
    for word in spef.WORDS:
        for tree in found.trees:
            mode = loads.uniform(found, tree.name, word)
            y, lumped = analysis.driving_point(mode), totals.driving_point(mode)
            shielding = sum(thirds.of(sink.cell, sink.pin).far * thirds.of(sink.cell, sink.pin).tau for sink in tree.sinks)
            assert (y[1] / FEMTO, y[2] / FF_PS) == pytest.approx((lumped[1] / FEMTO, (lumped[2] - shielding) / FF_PS), rel=1e-9)

            item = with_models.of(word, "rise")[tree.name]
            expected = modes.pi_model(*y[1:])
            assert item.pi.kind == expected.kind
            assert (item.pi.near / FEMTO, item.pi.resistance, item.pi.far / FEMTO) == pytest.approx(
                (expected.near / FEMTO, expected.resistance, expected.far / FEMTO), rel=1e-12, abs=1e-12)
            delays, _ = totals.elmore(mode)
            assert [value / PICO for value in item.delays] == pytest.approx(
                [delays[(tree.name, sink.node)] / PICO for sink in tree.sinks], rel=1e-9)


# LADDER BY HAND
def test_ladder_with_receivers_by_hand():
    target = hand_target()
    s, w, q = network.sums(target)
    assert (s / FEMTO, w / FF_PS, q / FF_PS2) == pytest.approx(
        (1.1, 0.6 * 2 + 0.2 * 2 + 0.5 * 10 + 0.15 * 3, 0.6 * 4 + 0.2 * 2 * (4 + 2) + 0.5 * 100 + 0.15 * 3 * (20 + 3)), rel=1e-12)
    found = network.exact(target)
    assert found is not None
    assert (found.drive / FEMTO, found.middle / FEMTO, found.inner / PICO) == pytest.approx((2.0, 3.0, 5.0), rel=1e-9)
    assert [on_inner for on_inner, _ in found.branches] == [False, True]
    assert [resistance for _, resistance in found.branches] == pytest.approx([2 / 0.6 * KILO, 5 / 0.5 * KILO], rel=1e-9)
    assert found.trunk == pytest.approx(5 / 3.5 * KILO, rel=1e-9)
    assert in_units(found.moments) == pytest.approx(HAND_MOMENTS, rel=1e-9)
    assert [value / PICO for value in found.delays] == pytest.approx(HAND_DELAYS, rel=1e-9)


def test_written_ladder_with_receivers_by_hand(two_loads, tt):
    reductions = hand_reductions(two_loads, tt)
    text = spef.study(reductions, "quiet", "pytest")
    written = dnets(text)["victim"]
    assert written["capacitances"] == pytest.approx({"d_victim:Y": 2.0 + spef.MARGIN / FEMTO, "victim:1": 3.0, "r_victim_1:A": 0.4,
                                                     "victim:2": 0.2, "r_victim_2:B": 0.35, "victim:3": 0.15}, rel=1e-6)
    resistors = {(first, second): value for first, second, value in written["resistors"]}
    assert resistors == pytest.approx({("d_victim:Y", "victim:1"): 5 / 3.5 * KILO, ("d_victim:Y", "r_victim_1:A"): 2 / 0.6 * KILO,
                                       ("victim:1", "r_victim_2:B"): 10 * KILO, ("r_victim_1:A", "victim:2"): 10 * KILO,
                                       ("r_victim_2:B", "victim:3"): 20 * KILO}, rel=1e-6)
    moments, delays = by_hand(written)
    y1, y2, y3 = HAND_MOMENTS
    assert moments == pytest.approx((y1 + spef.MARGIN / FEMTO, y2, y3), rel=1e-6)
    assert (delays["r_victim_1:A"], delays["r_victim_2:B"], delays["victim:2"], delays["victim:3"]) == pytest.approx(
        (2.0, 10.0, 4.0, 13.0), rel=1e-6)
    assert written["total"] == pytest.approx(y1 + spef.MARGIN / FEMTO, rel=1e-6)


def test_ladder_without_the_c2_terms_misses_the_target():
    # W and Q over P_k T_k alone leave the shielding in C_mid, so the written C2 nodes count it twice
    target = hand_target()
    bare = network.exact(dataclasses.replace(target, receivers=()))
    assert (bare.middle / FEMTO, bare.inner / PICO) != pytest.approx((3.0, 5.0), rel=1e-3)
    y1, y2, y3 = in_units(dataclasses.replace(bare, receivers=target.receivers).moments)
    assert y1 == pytest.approx(HAND_MOMENTS[0], rel=1e-9)
    assert (y2, y3) == pytest.approx((HAND_MOMENTS[1] - (0.2 * 2 + 0.15 * 3),
                                      HAND_MOMENTS[2] + 0.2 * 2 * (2 * 2 + 2) + 0.15 * 3 * (2 * 10 + 3)), rel=1e-9)


# FOUR PINS AT THE END OF A LINE
def line_into_four_pins(length):
    """INVx1 at 20 ps into four NAND2xp5 B pins at the end of a line of M2 (46.2 ohm and 0.185 fF a micron)."""
    root = net.Root("n0", INVERTER, "A", 20 * PICO)
    nodes = (("n0", 0.0), ("n1", 0.0)) + tuple((f"n{index}", 0.0) for index in range(2, 6))
    edges = (net.Edge("n0", "n1", 46.2 * length, net.Line(0.185 * length * FEMTO, length * 1e-6)),)
    edges += tuple(net.Edge("n1", f"n{index}", 1.0) for index in range(2, 6))
    sinks = tuple(net.Sink(f"n{index}", NAND, "B") for index in range(2, 6))
    return net.Net("four_pins", (net.Tree("victim", root, nodes, edges, sinks),), (), pin_capacitance="from_liberty")


def four_pin_targets(tt, thirds, length):
    found = line_into_four_pins(length)
    reductions = spef.Reductions(found, tt, receivers=thirds)
    tree = found.tree("victim")
    item = reductions.of("quiet", "rise")["victim"]
    target = network.of_pi(item.pi, item.delays, reductions.pins(tree), reductions.receiver_models(tree))
    return found, reductions, target, reductions.driving(tree, spef.EDGES)


def test_four_pin_load_arrives_at_the_target_with_the_c2_terms(tmp_path, tt, thirds, opensta):
    found, reductions, target, driving = four_pin_targets(tt, thirds, 5.0)
    written = reductions.network("quiet", "victim")
    assert written.placement == "exact"
    assert in_units(written.moments) == pytest.approx(in_units(target.moments), rel=1e-9)
    wanted = driving.times(network.reduction(target.moments), target.delays)
    times = driving.times(written.pi(), written.delays)
    for edge in spef.EDGES:
        assert [arrival / PICO for arrival, _ in times[edge]] == pytest.approx([arrival / PICO for arrival, _ in wanted[edge]], abs=1e-6)

    # in OpenSTA, the study file against the target's commands
    path = tmp_path / "reduced_quiet.spef"
    path.write_text(spef.study(reductions, "quiet", "pytest"))
    commands = tmp_path / "reduced_quiet.tcl"
    commands.write_text(tcl.reduced(reductions, "quiet", "pytest"))
    read = sta.net_arrivals(found, tt, TT, tmp_path / "spef", "pytest", spef=sta.Spef(path, pin_cap_included=True))
    given = sta.net_arrivals(found, tt, TT, tmp_path / "tcl", "pytest", parasitics=commands)
    for pin in sta.net_pins(found, tt):
        for name in sta.PROPERTIES:
            assert read[pin][name] / PICO == pytest.approx(given[pin][name] / PICO, abs=EXACT), (pin, name)


def test_four_pin_load_arrives_early_without_the_c2_terms(tt, thirds):
    _, _, target, driving = four_pin_targets(tt, thirds, 5.0)
    bare = network.exact(dataclasses.replace(target, receivers=()))
    written = dataclasses.replace(bare, receivers=target.receivers)
    wanted = driving.times(network.reduction(target.moments), target.delays)
    times = driving.times(written.pi(), written.delays)
    early = [(want - found) / PICO for (want, _), (found, _) in zip(wanted["rise"], times["rise"])]
    assert min(early) > 0.1


def test_four_pin_short_wire_is_feasible_only_with_the_c2_terms(tt, thirds):
    # on 2 um the bare ladder would need a negative C_drv
    _, reductions, target, _ = four_pin_targets(tt, thirds, 2.0)
    assert network.exact(target) is not None and reductions.network("quiet", "victim").placement == "exact"
    assert network.exact(dataclasses.replace(target, receivers=())) is None


# MOVED TARGETS
def test_capacitor_target_with_receivers_goes_to_the_corner(driving):
    target = dataclasses.replace(hand_target(), moments=(HAND_MOMENTS[0] * FEMTO, 0.0, 0.0))
    found = network.solve(target, driving, "pytest")
    near, _, far = found.pi()
    assert found.placement == "capacitor corner" and 0 < far < 1e-3 * near
    assert found.moments[0] / FEMTO == pytest.approx(HAND_MOMENTS[0], rel=1e-9)
    assert [value / PICO for value in found.delays] == pytest.approx(HAND_DELAYS, rel=1e-9)
    assert (found.arrival_shift / PICO, found.slew_shift / PICO) == pytest.approx((0.0, 0.0), abs=1e-9)

    # the corner's far side is that of the network with its C2 nodes
    assert (found.moments[1] / FF_PS, found.moments[2] / FF_PS2) != pytest.approx(
        (dataclasses.replace(found, receivers=()).moments[1] / FF_PS, dataclasses.replace(found, receivers=()).moments[2] / FF_PS2),
        rel=1e-3)


def test_two_moment_target_with_receivers_moves_along_the_boundary(driving):
    pi = modes.Pi(0.0, 400.0, HAND_MOMENTS[0] * FEMTO, "two moments")
    target = network.of_pi(pi, hand_target().delays, hand_target().pins, HAND.pins.values())
    found = network.solve(target, driving, "pytest")
    assert found.placement == "boundary" and (found.drive == 0 or found.trunk == 0)
    assert found.moments[0] / FEMTO == pytest.approx(HAND_MOMENTS[0], rel=1e-9)
    assert [value / PICO for value in found.delays] == pytest.approx(HAND_DELAYS, rel=1e-9)
    assert min(found.drive, found.middle, found.trunk, *(resistance for _, resistance in found.branches)) >= 0
    arrival, slew, _ = network.shifts(driving.times(network.reduction(target.moments), target.delays),
                                      driving.times(found.pi(), found.delays))
    assert (found.arrival_shift / PICO, found.slew_shift / PICO) == pytest.approx((arrival / PICO, slew / PICO), rel=1e-9)


def test_steady_takes_the_user_network_without_receivers(tt, monkeypatch):
    found = network.exact(hand_target())
    _, _, tables = tt.output(INVERTER, "A")
    edge_pins = {"rise": (0.61 * FEMTO, 0.51 * FEMTO)}
    driving = network.Driving({"rise": (tables["cell_rise"], tables["rise_transition"])}, 20 * PICO, edge_pins)
    seen = []
    original = wire_delay.branch
    monkeypatch.setattr(wire_delay, "branch", lambda table, slew, *pi: seen.append(pi) or original(table, slew, *pi))
    driving.steady(found)
    user = network.Network(found.drive, found.trunk, found.middle, found.branches, edge_pins["rise"])
    assert [value / FEMTO for value in seen[0]] == pytest.approx([value / FEMTO for value in found.pi()], rel=1e-12)
    assert [value / FEMTO for value in seen[1]] == pytest.approx([value / FEMTO for value in user.pi()], rel=1e-12)


@pytest.mark.parametrize("scale, refused", [(1 + 2e-9, True), (1 - 2e-9, True), (1 + 0.5e-9, False), (1 - 0.5e-9, False)])
def test_receiver_total_must_be_the_pin(scale, refused):
    target = hand_target()
    target = dataclasses.replace(target, pins=(target.pins[0] * scale, target.pins[1]))
    if refused:
        with pytest.raises(NetError, match="tree victim: the receiver model of load 1 holds 0.6 fF"):
            target.check("tree victim")
    else:
        target.check("tree victim")


@pytest.mark.parametrize("scale, refused", [(1 - 2e-9, True), (1 - 0.5e-9, False)])
def test_y1_may_sit_below_its_pins_by_rounding_alone(scale, refused):
    target = hand_target()
    target = dataclasses.replace(target, moments=(sum(target.pins) * scale, *target.moments[1:]))
    if refused:
        with pytest.raises(NetError, match="tree victim: y1 of 1.1 fF is below its pins' 1.1 fF"):
            target.check("tree victim")
    else:
        target.check("tree victim")


def test_receiver_count_must_match_the_loads():
    target = hand_target()
    with pytest.raises(NetError, match="1 receiver models for 2 loads"):
        dataclasses.replace(target, receivers=target.receivers[:1]).check("tree victim")


# WRITERS
def test_study_file_with_receivers_opens_with_its_read_command(two_loads, tt):
    text = spef.study(hand_reductions(two_loads, tt), "quiet", "pytest")
    assert text.splitlines()[0] == "// read_spef -pin_cap_included FILE"
    assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in text


def test_user_files_refuse_receiver_models(two_loads, tt):
    reductions = hand_reductions(two_loads, tt)
    for bound in spef.BOUNDS:
        with pytest.raises(NetError, match=f"net two_loads: {bound}.spef holds wire alone"):
            spef.bounded(reductions, bound, "pytest")


def test_dnet_refuses_receivers_in_a_file_of_wire_alone(two_loads, tt):
    item = hand_reductions(two_loads, tt).network("quiet", "victim")
    with pytest.raises(NetError, match="receiver models hold the pins"):
        spef.dnet(two_loads.tree("victim"), tt, item, False)


def test_detailed_file_with_receivers(tt, thirds):
    found = net.load(CASES / "nets" / "training" / "seed_19.json")
    plain = dnets(spef.detailed(found, tt, "pytest"))
    text = spef.detailed(found, tt, "pytest", receivers=thirds)
    assert text.splitlines()[0] == "// read_spef -pin_cap_included FILE"
    assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in text
    for tree in found.trees:
        written, wire = dnets(text)[tree.name], plain[tree.name]
        models = [thirds.of(sink.cell, sink.pin) for sink in tree.sinks]
        added = {node: value for node, value in written["capacitances"].items() if node not in wire["capacitances"]}
        assert len(added) == len(tree.sinks)

        # C1 at each pin, C2 behind R_r, the margin at the driver, and the wire as before
        for index, model in enumerate(models):
            pin = names.sink_pin(tree, index, ":")
            assert written["capacitances"][pin] - wire["capacitances"].get(pin, 0.0) == pytest.approx(model.near / FEMTO, abs=2e-6)
            (far, resistance), = [(second, value) for first, second, value in written["resistors"]
                                  if first == pin and (first, second, value) not in wire["resistors"]]
            assert (written["capacitances"][far], resistance) == pytest.approx((model.far / FEMTO, model.resistance), rel=1e-6)
        driver = names.driver_pin(tree, tt, ":")
        assert written["capacitances"][driver] - wire["capacitances"].get(driver, 0.0) == pytest.approx(spef.MARGIN / FEMTO, abs=2e-6)
        assert written["total"] == pytest.approx(wire["total"] + sum(model.total for model in models) / FEMTO + spef.MARGIN / FEMTO,
                                                 rel=1e-6)
        assert set(wire["resistors"]) <= set(written["resistors"])


def test_commands_with_receivers_carry_the_margin(two_loads, tt):
    reductions = hand_reductions(two_loads, tt)
    target = hand_target()
    pi = network.reduction(target.moments)
    for text in (tcl.reduced(reductions, "quiet", "pytest"), tcl.networks(reductions, "quiet", "pytest")):
        line = next(line for line in text.splitlines() if line.startswith("sta::set_pi_model_cmd $driver rise min_max"))
        near, resistance, far = map(float, line.split()[4:])
        assert (near / FEMTO, resistance, far / FEMTO) == pytest.approx(
            ((pi[0] + spef.MARGIN) / FEMTO, pi[1], pi[2] / FEMTO), rel=1e-6)
        assert "as its receiver model from hand case" in text


# IN OPENSTA
def read_back(folder, pin):
    """The driver's y1 (fF) in each edge and analysis, from the runner's report."""
    report = json.loads((folder / "drivers.json").read_text())[pin]
    return {key: (values[0] + values[2]) / FEMTO for key, values in report["models"].items()}


def pins_included_file(folder, found, tt, thirds, kind):
    path = folder / f"{kind}.spef"
    if kind == "study":
        path.write_text(spef.study(spef.Reductions(found, tt, receivers=thirds), "quiet", "pytest"))
    else:
        path.write_text(spef.detailed(found, tt, "pytest", receivers=thirds))
    return path


@pytest.mark.parametrize("kind", ["study", "detailed"])
def test_pins_included_file_gives_back_its_own_y1(tmp_path, tt, thirds, opensta, kind):
    found = net.load(CASES / "nets" / "training" / "seed_19.json")
    path = pins_included_file(tmp_path, found, tt, thirds, kind)
    sta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", spef=sta.Spef(path, pin_cap_included=True))
    written = dnets(path.read_text())
    for tree in found.trees:
        pin = names.driver_pin(tree, tt)
        assert read_back(tmp_path / "run", pin) == pytest.approx(
            {f"{edge} {analysis}": sum(written[tree.name]["capacitances"].values()) for edge in spef.EDGES for analysis in sta.ANALYSES},
            rel=1e-5)


@pytest.mark.parametrize("kind", ["study", "detailed"])
def test_pins_included_file_read_without_the_flag_fails(tmp_path, tt, thirds, opensta, kind):
    found = net.load(CASES / "nets" / "training" / "seed_19.json")
    path = pins_included_file(tmp_path, found, tt, thirds, kind)
    with pytest.raises(sta.StaError, match="counted twice"):
        sta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", spef=sta.Spef(path))


def wire_less(*pins):
    """INVx1 at 20 ps into the given pins through 1 ohm each, with no wire capacitance."""
    root = net.Root("n0", INVERTER, "A", 20 * PICO)
    nodes = (("n0", 0.0),) + tuple((f"n{index}", 0.0) for index in range(1, len(pins) + 1))
    edges = tuple(net.Edge("n0", f"n{index}", 1.0) for index in range(1, len(pins) + 1))
    sinks = tuple(net.Sink(f"n{index}", cell, pin) for index, (cell, pin) in enumerate(pins, 1))
    return net.Net("wire_less", (net.Tree("victim", root, nodes, edges, sinks),), (), pin_capacitance="from_liberty")


def kept_or_lumped(run, kept):
    if kept:
        run()
    else:
        with pytest.raises(sta.StaError, match="timed lumped"):
            run()


@pytest.mark.parametrize("margin, kept", [(spef.MARGIN, True), (0.0, False)])
def test_wire_less_study_file_is_kept_by_its_margin(tmp_path, tt, thirds, opensta, monkeypatch, margin, kept):
    # one NAND2xp5 B pin: C1 + C2 is its rise_capacitance to the last bit, and OpenSTA's single-precision sum of the
    # pin lies above it
    monkeypatch.setattr(spef, "MARGIN", margin)
    found = wire_less((NAND, "B"))
    path = tmp_path / "reduced_quiet.spef"
    path.write_text(spef.study(spef.Reductions(found, tt, receivers=thirds), "quiet", "pytest"))
    kept_or_lumped(lambda: sta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest",
                                            spef=sta.Spef(path, pin_cap_included=True)), kept)


@pytest.mark.parametrize("margin, kept", [(spef.MARGIN, True), (0.0, False)])
def test_wire_less_commands_are_kept_by_their_margin(tmp_path, tt, thirds, opensta, monkeypatch, margin, kept):
    monkeypatch.setattr(spef, "MARGIN", margin)
    found = wire_less((INVERTER, "A"), (NAND, "B"))
    path = tmp_path / "reduced_quiet.tcl"
    path.write_text(tcl.reduced(spef.Reductions(found, tt, receivers=thirds), "quiet", "pytest"))
    kept_or_lumped(lambda: sta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", parasitics=path), kept)


# COMMAND
def test_write_command_writes_plain_and_receiver_files(tmp_path, capsys):
    net_path = CASES / "nets" / "training" / "seed_3.json"
    assert cli.main(["write", str(net_path), "--receivers", str(RECEIVERS), "--out", str(tmp_path)]) == 0
    assert "13 files written" in capsys.readouterr().out
    for name in ("detailed_receivers.spef", "reduced_same.spef", "reduced_quiet.spef", "reduced_opposite.spef"):
        text = (tmp_path / name).read_text()
        assert text.startswith("// read_spef -pin_cap_included FILE") and "PIN_CAP INPUT_ONLY" in text
    for name in ("detailed.spef", "max.spef", "min.spef"):
        text = (tmp_path / name).read_text()
        assert "PIN_CAP NONE" in text and "receiver model" not in text
    for name in ("reduced_quiet.tcl", "reduced.tcl"):
        assert "as its receiver model from" in (tmp_path / name).read_text()


def test_write_command_fails_on_a_missing_receivers_file(tmp_path, capsys):
    net_path = CASES / "nets" / "training" / "seed_3.json"
    assert cli.main(["write", str(net_path), "--receivers", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "none.json: cannot read" in capsys.readouterr().err
