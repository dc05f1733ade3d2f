import re

import pytest

from gull_trace import wire_delay
from gull_trace.rc import NetError, loads, modes, net
from gull_trace.write import netlist, sdf, spef, tcl

from conftest import CASES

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
@pytest.mark.parametrize("word", spef.WORDS)
def test_reduced_spef_holds_the_pi_and_elmore_of_the_mode(coupled, tt, word):
    text = spef.reduced(coupled, tt, word, "fall", "elmore", "pytest")
    assert f"// reduced: mode {word}, victim edge fall, load model elmore" in text
    expected = engine(coupled, tt, word)
    found = sections(text, "*R_NET")
    assert [section[0].split()[1] for section in found] == [tree.name for tree in coupled.trees]
    for section in found:
        pi, delays, tree = expected[section[0].split()[1]]
        assert float(section[0].split()[2]) == pytest.approx((pi.near + pi.far) / FEMTO, rel=1e-6)
        # a two-moment pi of the same mode has no near side, so the check needs its own abs (fF, ohm)
        near, resistance, far = map(float, section[3].split()[1:])
        assert (near, resistance, far) == pytest.approx((pi.near / FEMTO, pi.resistance, pi.far / FEMTO), rel=1e-6, abs=1e-6)
        values = [float(line.split()[2]) for line in section if line.startswith("*RC")]
        assert values == pytest.approx([delays[(tree.name, sink.node)] / PICO for sink in tree.sinks], rel=1e-6)
        assert not any(line.startswith(("*Q", "*K")) for line in section)


def test_pi_model_holds_the_receiver_pins(coupled, tt):
    # y1 of the quiet mode is the wire, half of every coupling counted once, and the pins
    text = spef.reduced(coupled, tt, "quiet", "rise", "elmore", "pytest")
    victim = coupled.tree("victim")
    wire = sum(value for _, value in victim.nodes) + sum(edge.line.capacitance for edge in victim.edges if edge.line)
    couplings = sum(item.capacitance for item in coupled.couplings + coupled.line_couplings if item.first[0] == "victim")
    pins = sum(tt.input_capacitance(sink.cell, sink.pin) for sink in victim.sinks)
    total = float(sections(text, "*R_NET")[0][0].split()[2])
    assert total == pytest.approx((wire + couplings + pins) / FEMTO, rel=1e-6)


def made_up(values):
    # delays in ps
    pi = modes.Pi(1e-15, 100.0, 2e-15, "pi")
    return {"victim": spef.Reduction(pi, tuple(value * PICO for value in values)),
            "aggressor1": spef.Reduction(pi, (5 * PICO,)), "aggressor2": spef.Reduction(pi, (6 * PICO,))}


@pytest.mark.parametrize("bound, rise, fall, expected", [
    ("max", (3, 1), (2, 4), (3, 4)),
    ("max", (2, 4), (3, 1), (3, 4)),
    ("min", (3, 1), (2, 4), (2, 1)),
    ("min", (2, 4), (3, 1), (2, 1)),
])
def test_bound_file_takes_each_sink_from_the_right_edge(coupled, tt, bound, rise, fall, expected):
    text = spef.bounded(coupled, tt, bound, "elmore", "pytest", per_edge={"rise": made_up(rise), "fall": made_up(fall)})
    values = [float(line.split()[2]) for line in sections(text, "*R_NET")[0] if line.startswith("*RC")]
    assert values == pytest.approx(expected, rel=1e-6)
    assert f"mode {spef.BOUNDS[bound][0]}" in text


def test_unknown_choices_are_refused(coupled, tt):
    with pytest.raises(NetError, match="unknown load model 'fit'"):
        spef.reduced(coupled, tt, "quiet", "rise", "fit", "pytest")
    with pytest.raises(NetError, match="unknown mode 'loud'"):
        spef.reduced(coupled, tt, "loud", "rise", "elmore", "pytest")
    with pytest.raises(NetError, match="unknown edge 'up'"):
        spef.reduced(coupled, tt, "quiet", "up", "elmore", "pytest")
    with pytest.raises(NetError, match="unknown bound 'typ'"):
        spef.bounded(coupled, tt, "typ", "elmore", "pytest")


def test_writers_refuse_a_net_outside_the_range(tt):
    # 80 um of M2 at 20 fF a node is far past the 23 fF that NAND2xp5 may drive
    root = net.Root("n0", "NAND2xp5_ASAP7_75t_R", "A", 20e-12)
    tree = net.Tree("victim", root, (("n0", 0.0), ("n1", 20 * FEMTO), ("n2", 20 * FEMTO)),
                    (net.Edge("n0", "n1", 1000.0), net.Edge("n1", "n2", 1000.0)), (net.Sink("n2", "INVx1_ASAP7_75t_R", "A"),))
    heavy = net.Net("heavy", (tree,), (), pin_capacitance="from_liberty")
    with pytest.raises(NetError, match="outside the characterised range: tree victim, mode quiet: y1 40.6"):
        spef.reduced(heavy, tt, "quiet", "rise", "elmore", "pytest")
    with pytest.raises(NetError, match="outside the characterised range"):
        sdf.interconnect(heavy, tt, "pytest")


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
    count = -int(-longest // spef.SECTION_LENGTH)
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
    text = sdf.interconnect(coupled, tt, "pytest")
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
    text = tcl.bounded(coupled, tt, "elmore", "pytest")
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
