import math
import re

import pytest

from gull_trace import opensta as sta
from gull_trace import wire_delay
from gull_trace.rc import NetError, loads, modes, net
from gull_trace.write import names, netlist, sdf, spef, tcl

from conftest import CASES, TT, listed_miss

COUPLED = CASES / "nets" / "training" / "seed_19.json"  # NAND2xp5 victim, two aggressors, lines and lumped pairs
FEMTO, PICO = 1e-15, 1e-12


@pytest.fixture(scope="module")
def coupled():
    return net.load(COUPLED)


def sections(text, keyword):
    """Each section that starts with keyword, as its lines up to *END."""
    found, current = [], None
    for line in text.splitlines():
        if line.startswith(keyword):
            current = [line]
        elif current is not None:
            current.append(line)
            if line == "*END":
                found.append(current)
                current = None
    return found


def engine(found, tt, word):
    loaded = loads.with_pins(found, tt)
    analysis = modes.Analysis(loaded)
    return {tree.name: (analysis.pi(loads.uniform(loaded, tree.name, word)),
                        analysis.elmore(loads.uniform(loaded, tree.name, word))[0], tree) for tree in loaded.trees}


# REDUCED SPEF
def dnets(text):
    """Each *D_NET by net name: its driver, {node: fF} and [(node, node, ohm)]."""
    found = {}
    for section in sections(text, "*D_NET"):
        driver = next(line.split()[1] for line in section if line.startswith("*I ") and line.split()[2] == "O")
        start, middle = section.index("*CAP"), section.index("*RES")
        capacitances = {}
        for line in section[start + 1:middle]:
            _, node, value = line.split()
            capacitances[node] = capacitances.get(node, 0.0) + float(value)
        resistors = [(line.split()[1], line.split()[2], float(line.split()[3])) for line in section[middle + 1:-1]]
        found[section[0].split()[1]] = (driver, capacitances, resistors, float(section[0].split()[2]))
    return found


def by_hand(driver, capacitances, resistors, extra=None):
    """y1 (fF), y2 (fF ps), y3 (fF ps^2) and every node's Elmore delay (ps) of a written tree, extra adding pins in fF."""
    capacitances = dict(capacitances)
    for node, value in (extra or {}).items():
        capacitances[node] = capacitances.get(node, 0.0) + value
    children = {}
    for first, second, resistance in resistors:
        children.setdefault(first, []).append((second, resistance))

    def below(node):
        return capacitances.get(node, 0.0) + sum(below(child) for child, _ in children.get(node, []))

    delays, stack = {driver: 0.0}, [driver]
    while stack:
        node = stack.pop()
        for child, resistance in children.get(node, []):
            delays[child] = delays[node] + resistance * below(child) * 1e-3  # ohm fF in ps
            stack.append(child)
    y1 = sum(capacitances.values())
    y2 = -sum(value * delays[node] for node, value in capacitances.items())
    y3 = sum(value * delays[node] ** 2 for node, value in capacitances.items())
    return (y1, y2, y3), delays


@pytest.fixture(scope="module")
def two_loads(tt):
    """One INVx1 driving an INVx1 A pin and a NAND2xp5 B pin."""
    root = net.Root("n0", "INVx1_ASAP7_75t_R", "A", 20 * PICO)
    tree = net.Tree("victim", root, (("n0", 1 * FEMTO), ("n1", 2 * FEMTO), ("n2", 1 * FEMTO)),
                    (net.Edge("n0", "n1", 200.0), net.Edge("n1", "n2", 300.0)),
                    (net.Sink("n1", "INVx1_ASAP7_75t_R", "A"), net.Sink("n2", "NAND2xp5_ASAP7_75t_R", "B")))
    return net.Net("two_loads", (tree,), (), pin_capacitance="from_liberty")


def pins_of(tree, tt):
    return [tt.input_capacitance(sink.cell, sink.pin) for sink in tree.sinks]


def injected(found, tt, per_word):
    """Reductions of made-up models: per_word[word] = (moments in fF, fF ps, fF ps^2, {edge: delays in ps})."""
    models = {}
    for word in spef.WORDS:
        (y1, y2, y3), delays = per_word.get(word, per_word["quiet"])
        pi = modes.pi_model(y1 * FEMTO, y2 * FEMTO * PICO, y3 * FEMTO * PICO ** 2)
        models[word] = {"victim": {edge: spef.Reduction(pi, tuple(value * PICO for value in delays[edge])) for edge in spef.EDGES}}
    return spef.Reductions(found, tt, models=models)


def network_moments(tt, tree, drive, middle, x, delays):
    """y in fF, fF ps and fF ps^2 of a network with C_drv, C_mid at trunk delay x, and loads at the delays (ps)."""
    pins = [value / FEMTO for value in pins_of(tree, tt)]
    y1 = drive + middle + sum(pins)
    y2 = -(middle * x + sum(pin * delay for pin, delay in zip(pins, delays)))
    y3 = middle * x * x + sum(pin * delay * delay for pin, delay in zip(pins, delays))
    return y1, y2, y3


@pytest.fixture(scope="module")
def plain(two_loads, tt):
    """C_drv 2 fF, C_mid 3 fF at 5 ps; the first load at 2 ps hangs from the driver node, the second at 10 ps from the
    inner node."""
    moments = network_moments(tt, two_loads.tree("victim"), 2.0, 3.0, 5.0, (2.0, 10.0))
    return moments, injected(two_loads, tt, {"quiet": (moments, {edge: (2.0, 10.0) for edge in spef.EDGES})})


def test_study_dnet_carries_the_target_by_hand(two_loads, tt, plain):
    tree = two_loads.tree("victim")
    moments, reductions = plain
    text = spef.study(reductions, "quiet", "pytest")
    assert "read with read_spef -pin_cap_included" in text and '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in text
    assert "0 of 1 trees moved to a feasible model" in text
    driver, capacitances, resistors, total = dnets(text)["victim"]
    assert driver == "d_victim:Y"
    assert {(first, second) for first, second, _ in resistors} == {("d_victim:Y", "victim:1"), ("d_victim:Y", "r_victim_1:A"),
                                                                  ("victim:1", "r_victim_2:B")}
    found, delays = by_hand(driver, capacitances, resistors)
    assert found == pytest.approx(moments, rel=1e-6)
    assert (delays["r_victim_1:A"], delays["r_victim_2:B"]) == pytest.approx((2.0, 10.0), rel=1e-6)
    assert (capacitances["d_victim:Y"], capacitances["victim:1"]) == pytest.approx((2.0, 3.0), rel=1e-6)
    assert total == pytest.approx(moments[0], rel=1e-6)

    # trunk resistance by hand: 5 ps over C_mid and the inner node's pin, in ohm
    trunk = next(value for first, second, value in resistors if second == "victim:1")
    assert trunk == pytest.approx(5.0 / (3.0 + pins_of(tree, tt)[1] / FEMTO) * 1e3, rel=1e-6)


def test_user_file_holds_wire_alone_and_the_target_with_liberty_pins(two_loads, tt, plain):
    tree = two_loads.tree("victim")
    moments, reductions = plain
    text = spef.bounded(reductions, "max", "pytest")
    assert '*DESIGN_FLOW "PIN_CAP NONE"' in text and "read with read_spef -max" in text
    driver, capacitances, resistors, _ = dnets(text)["victim"]
    assert not any(node.startswith("r_victim") for node in capacitances)
    pins = {names.sink_pin(tree, index, ":"): value / FEMTO for index, value in enumerate(pins_of(tree, tt))}
    found, delays = by_hand(driver, capacitances, resistors, pins)
    assert found == pytest.approx(moments, rel=1e-6)
    assert [delays[pin] for pin in pins] == pytest.approx([2.0, 10.0], rel=1e-6)
    assert not any(line.startswith("*R_NET") for line in text.splitlines())


@pytest.mark.parametrize("bound, rise, fall, expected", [
    ("max", (3, 12), (4, 10), (4, 12)),
    ("max", (4, 10), (3, 12), (4, 12)),
    ("min", (3, 12), (4, 10), (3, 10)),
    ("min", (4, 10), (3, 12), (3, 10)),
])
def test_bound_file_takes_each_sink_from_the_right_edge(two_loads, tt, bound, rise, fall, expected):
    tree = two_loads.tree("victim")
    moments = network_moments(tt, tree, 2.0, 3.0, 6.0, expected)
    word = spef.BOUNDS[bound][0]
    reductions = injected(two_loads, tt, {"quiet": (moments, {"rise": rise, "fall": fall}),
                                          word: (moments, {"rise": rise, "fall": fall})})
    text = spef.bounded(reductions, bound, "pytest")
    assert f"mode {word}" in text
    driver, capacitances, resistors, _ = dnets(text)["victim"]
    pins = {names.sink_pin(tree, index, ":"): value / FEMTO for index, value in enumerate(pins_of(tree, tt))}
    _, delays = by_hand(driver, capacitances, resistors, pins)
    assert [delays[pin] for pin in pins] == pytest.approx(expected, rel=1e-6)


def test_study_file_refuses_edges_that_differ(two_loads, tt):
    tree = two_loads.tree("victim")
    moments = network_moments(tt, tree, 2.0, 3.0, 6.0, (4, 12))
    reductions = injected(two_loads, tt, {"quiet": (moments, {"rise": (3, 12), "fall": (4, 10)})})
    with pytest.raises(NetError, match="each edge needs its own file"):
        spef.study(reductions, "quiet", "pytest")
    assert "victim edges rise" in spef.study(reductions, "quiet", "pytest", edges=("rise",))


@pytest.mark.parametrize("value", [math.nan, -1.0])
def test_garbled_target_refuses_to_write(two_loads, tt, value):
    tree = two_loads.tree("victim")
    moments = network_moments(tt, tree, 2.0, 3.0, 5.0, (2.0, 10.0))
    with pytest.raises(NetError, match="net two_loads, tree victim, mode same, rise: the reduced model"):
        spef.study(injected(two_loads, tt, {"quiet": (moments, {edge: (2.0, value) for edge in spef.EDGES})}), "quiet", "pytest")


@pytest.mark.parametrize("word", spef.WORDS)
def test_study_dnet_holds_the_pi_and_elmore_of_the_mode(coupled, tt, word):
    # exact trees give back the engine's pi and delays; moved ones keep y1 and every delay
    text = spef.study(spef.Reductions(coupled, tt), word, "pytest")
    expected = engine(coupled, tt, word)
    found = dnets(text)
    assert list(found) == [tree.name for tree in coupled.trees]
    for name, (driver, capacitances, resistors, total) in found.items():
        pi, delays, tree = expected[name]
        (y1, y2, y3), by_node = by_hand(driver, capacitances, resistors)
        assert y1 == pytest.approx((pi.near + pi.far) / FEMTO, rel=1e-6)
        assert [by_node[names.sink_pin(tree, index, ":")] for index in range(len(tree.sinks))] == pytest.approx(
            [delays[(name, sink.node)] / PICO for sink in tree.sinks], rel=1e-6)
        assert min(capacitances.values()) >= 0 and min(value for *_, value in resistors) >= 0
        assert not any(line.startswith(("*Q", "*K", "*R_NET")) for line in text.splitlines())


def test_pi_model_holds_the_receiver_pins(coupled, tt):
    # y1 of the quiet mode is the wire, half of every coupling counted once, and the pins
    text = spef.study(spef.Reductions(coupled, tt), "quiet", "pytest")
    victim = coupled.tree("victim")
    wire = sum(value for _, value in victim.nodes) + sum(edge.line.capacitance for edge in victim.edges if edge.line)
    couplings = sum(item.capacitance for item in coupled.couplings + coupled.line_couplings if item.first[0] == "victim")
    pins = sum(tt.input_capacitance(sink.cell, sink.pin) for sink in victim.sinks)
    assert dnets(text)["victim"][3] == pytest.approx((wire + couplings + pins) / FEMTO, rel=1e-6)


def test_unknown_choices_are_refused(coupled, tt):
    with pytest.raises(NetError, match="unknown load model 'fit'"):
        spef.Reductions(coupled, tt, "fit")
    reductions = spef.Reductions(coupled, tt)
    with pytest.raises(NetError, match="unknown mode 'loud'"):
        spef.study(reductions, "loud", "pytest")
    with pytest.raises(NetError, match="unknown edge 'up'"):
        reductions.of("quiet", "up")
    with pytest.raises(NetError, match="unknown bound 'typ'"):
        spef.bounded(reductions, "typ", "pytest")


def test_writers_refuse_a_net_outside_the_range(tt):
    # 80 um of M2 at 20 fF a node is far past the 23 fF that NAND2xp5 may drive
    root = net.Root("n0", "NAND2xp5_ASAP7_75t_R", "A", 20e-12)
    tree = net.Tree("victim", root, (("n0", 0.0), ("n1", 20 * FEMTO), ("n2", 20 * FEMTO)),
                    (net.Edge("n0", "n1", 1000.0), net.Edge("n1", "n2", 1000.0)), (net.Sink("n2", "INVx1_ASAP7_75t_R", "A"),))
    heavy = net.Net("heavy", (tree,), (), pin_capacitance="from_liberty")
    with pytest.raises(NetError, match="outside the characterised range: tree victim, mode quiet: y1 40.6"):
        spef.Reductions(heavy, tt)


# DETAILED SPEF
def test_detailed_spef_holds_the_wire_and_every_coupling_on_both_nets(coupled, tt):
    text = spef.detailed(coupled, tt, "pytest")
    found = {section[0].split()[1]: section for section in sections(text, "*D_NET")}
    assert list(found) == [tree.name for tree in coupled.trees]
    couplings = coupled.couplings + coupled.line_couplings
    for tree in coupled.trees:
        section = found[tree.name]
        start, middle = section.index("*CAP"), section.index("*RES")
        entries = [line.split() for line in section[start + 1:middle]]
        ground = sum(float(entry[2]) for entry in entries if len(entry) == 3)
        coupling = sum(float(entry[3]) for entry in entries if len(entry) == 4)
        wire = sum(value for _, value in tree.nodes) + sum(edge.line.capacitance for edge in tree.edges if edge.line)
        mine = sum(item.capacitance for item in couplings if tree.name in (item.first[0], item.second[0]))
        assert ground == pytest.approx(wire / FEMTO, rel=1e-6)
        assert coupling == pytest.approx(mine / FEMTO, rel=1e-6)
        assert float(section[0].split()[2]) == pytest.approx(ground + coupling, rel=1e-6)
        resistance = sum(float(line.split()[3]) for line in section[middle + 1:-1])
        assert resistance == pytest.approx(sum(edge.resistance for edge in tree.edges), rel=1e-6)
        assert all(entry[1].startswith(f"{tree.name}:") or ":" in entry[1] for entry in entries)


def test_detailed_spef_cuts_lines_into_short_sections(coupled, tt):
    text = spef.detailed(coupled, tt, "pytest")
    longest = max(edge.line.length for tree in coupled.trees for edge in tree.edges if edge.line)
    count = -int(-longest // net.SECTION_LENGTH)
    assert count > 1
    section = sections(text, "*D_NET")[0]
    resistors = section[section.index("*RES") + 1:-1]
    lumped = sum(edge.line is None for edge in coupled.tree("victim").edges)
    lines = sum(edge.line is not None for edge in coupled.tree("victim").edges)
    assert len(resistors) == lumped + lines * count


def test_detailed_spef_refuses_pins_in_the_nodes(tt):
    found = net.load(CASES / "nets" / "coupled_trees.json")
    with pytest.raises(NetError, match="include the receiver pins"):
        spef.detailed(found, tt, "pytest")


# SDF
def test_sdf_triple_is_same_quiet_opposite(coupled, tt):
    text = sdf.interconnect(spef.Reductions(coupled, tt), "pytest")
    entries = re.findall(r"\(INTERCONNECT (\S+) (\S+) \(([^)]*)\) \(([^)]*)\)\)", text)
    victim = coupled.tree("victim")
    assert len(entries) == sum(len(tree.sinks) for tree in coupled.trees)
    _, _, tables = tt.output(victim.root.cell, victim.root.input_pin)
    for index, sink in enumerate(victim.sinks):
        driver, receiver, *triples = entries[index]
        assert (driver, receiver) == ("d_victim/Y", f"r_victim_{index + 1}/{sink.pin}")
        for edge, found in zip(spef.EDGES, triples):
            values = [float(value) * PICO for value in found.split(":")]
            expected = []
            for word in sdf.TRIPLE:
                pi, delays, _ = engine(coupled, tt, word)["victim"]
                model = wire_delay.driver(tables[f"cell_{edge}"], tables[f"{edge}_transition"], victim.root.input_slew,
                                          pi.near, pi.resistance, pi.far)
                expected.append(wire_delay.wire(model, delays[("victim", sink.node)])[0])
            assert values == pytest.approx(expected, abs=1e-6 * PICO)
            assert values[0] < values[1] < values[2]
        assert triples[0] != triples[1]


def test_sdf_keeps_rise_and_fall_apart(coupled, tt):
    delays = {edge: {word: {tree.name: tuple((1 + offset + 10 * number) * PICO for _ in tree.sinks)
                            for tree in coupled.trees}
                     for number, word in enumerate(sdf.TRIPLE)}
              for offset, edge in ((0, "rise"), (0.5, "fall"))}
    text = sdf.interconnect_text(coupled, tt, delays, "pytest", "elmore")
    assert "(1.000000:11.000000:21.000000) (1.500000:11.500000:21.500000)" in text


def test_sdf_refuses_a_missing_sink_delay(coupled, tt):
    delays = {edge: {word: {tree.name: () for tree in coupled.trees} for word in sdf.TRIPLE} for edge in spef.EDGES}
    with pytest.raises(NetError, match="no delay for every sink"):
        sdf.interconnect_text(coupled, tt, delays, "pytest", "elmore")


# NETLIST AND TCL
def test_netlist_ties_side_inputs_and_clocks(tt):
    text = netlist.write(net.load(CASES / "nets" / "training" / "seed_2.json"), tt, "pytest")
    assert "module seed_2 (clk, in_aggressor1, " in text
    assert "DFFHQNx1_ASAP7_75t_R d_victim (.CLK(clk), .D(1'b1), .QN(victim));" in text
    assert re.search(r"NAND2xp5_ASAP7_75t_R r_victim_2 \(\.A\(1'b1\), \.B\(victim\), \.Y\(out_victim_2\)\);", text)


@pytest.mark.parametrize("name", ["bad name", "wire"])
def test_netlist_refuses_names_that_are_not_identifiers(coupled, tt, name):
    with pytest.raises(NetError, match="not a plain identifier"):
        netlist.write(net.Net(name, coupled.trees, (), pin_capacitance="from_liberty"), tt, "pytest")


def test_tcl_sets_each_edge_and_bound(coupled, tt):
    text = tcl.bounded(spef.Reductions(coupled, tt), "pytest")
    expected = {"max": engine(coupled, tt, "opposite")["victim"], "min": engine(coupled, tt, "same")["victim"]}
    for analysis, (pi, delays, tree) in expected.items():
        for edge in spef.EDGES:
            line = f"sta::set_pi_model_cmd $driver {edge} {analysis} "
            near, resistance, far = map(float, next(item for item in text.splitlines() if item.startswith(line)).split()[4:])
            assert (near / FEMTO, resistance, far / FEMTO) == pytest.approx((pi.near / FEMTO, pi.resistance, pi.far / FEMTO),
                                                                            rel=1e-6, abs=1e-6)
            sink = tree.sinks[0]
            line = f"sta::set_elmore_cmd $driver [get_pins r_victim_1/{sink.pin}] {edge} {analysis} "
            delay = float(next(item for item in text.splitlines() if item.startswith(line)).split()[-1])
            assert delay / PICO == pytest.approx(delays[("victim", sink.node)] / PICO, rel=1e-6)


# EXACTNESS IN OPENSTA
SAMPLES = sorted((CASES / "nets").glob("*/seed_*.json"))
EXACT = 0.01  # ps


def study_and_commands(found, tt, word, folder):
    """OpenSTA with the study's *D_NET of one mode, and with commands built from the values of its networks."""
    reductions = spef.Reductions(found, tt)
    written = folder / f"reduced_{word}.spef"
    written.write_text(spef.study(reductions, word, "pytest"))
    commands = folder / f"same_{word}.tcl"
    commands.write_text(tcl.networks(reductions, word, "pytest"))
    read = sta.net_arrivals(found, tt, TT, folder / f"spef_{word}", "pytest", spef=sta.Spef(written, pin_cap_included=True))
    return read, sta.net_arrivals(found, tt, TT, folder / f"tcl_{word}", "pytest", parasitics=commands)


@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_study_dnet_times_as_commands_of_the_same_values(tmp_path, tt, opensta, path):
    found = net.load(path)
    for word in spef.WORDS:
        read, given = study_and_commands(found, tt, word, tmp_path)
        for pin in sta.net_pins(found, tt):
            assert set(read[pin]) == set(sta.PROPERTIES)
            for name in sta.PROPERTIES:
                assert read[pin][name] / PICO == pytest.approx(given[pin][name] / PICO, abs=EXACT), (word, pin, name)


def test_study_dnet_read_without_the_pin_flag_fails(tmp_path, tt, opensta):
    found = net.load(CASES / "nets" / "training" / "seed_3.json")
    written = tmp_path / "reduced_quiet.spef"
    written.write_text(spef.study(spef.Reductions(found, tt), "quiet", "pytest"))
    with pytest.raises(sta.StaError, match="d_victim/Y"):
        sta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", spef=written)


@listed_miss("gull-trace:writer:dnet_solver_step", AssertionError)
def test_study_dnet_times_as_commands_across_a_solver_step(tmp_path, tt, opensta):
    # aggressor2 of training seed 261 in the quiet mode: the *D_NET and the commands differ by 1e-7 in the pi, and
    # OpenSTA's driver arrival steps by 0.12 ps between them
    found = net.load(CASES / "nets" / "writers" / "solver_step_seed_261.json")
    read, given = study_and_commands(found, tt, "quiet", tmp_path)
    pin = "d_aggressor2/Y"
    assert read[pin]["arrival_max_rise"] / PICO == pytest.approx(given[pin]["arrival_max_rise"] / PICO, abs=EXACT)


def test_user_file_refuses_edges_with_unequal_pi_models(two_loads, tt):
    tree = two_loads.tree("victim")
    reductions = injected(two_loads, tt, {"quiet": (network_moments(tt, tree, 2.0, 3.0, 6.0, (4, 12)), {edge: (4, 12) for edge in spef.EDGES})})
    other = network_moments(tt, tree, 2.0, 3.0, 7.0, (4, 12))
    pi = modes.pi_model(other[0] * FEMTO, other[1] * FEMTO * PICO, other[2] * FEMTO * PICO ** 2)
    reductions.models["opposite"]["victim"]["fall"] = spef.Reduction(pi, (4 * PICO, 12 * PICO))
    with pytest.raises(NetError, match="tree victim, mode opposite: the edges' pi models differ"):
        spef.bounded(reductions, "max", "pytest")
