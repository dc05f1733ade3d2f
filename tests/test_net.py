import dataclasses
import importlib.util
import json
from pathlib import Path

import pytest

from gull_trace.rc import NetError, net

NETS = Path(__file__).parent / "cases" / "nets"
FEMTO = 1e-15
GARBLED = NETS / "garbled"
COMMITTED = sorted(NETS.glob("*.json"))


def writer():
    spec = importlib.util.spec_from_file_location("write_nets", NETS / "write_nets.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rejection(name):
    """Loads a garbled net and returns its message after the file name, which must lead it."""
    path = GARBLED / f"{name}.json"
    with pytest.raises(NetError) as caught:
        net.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    return message.removeprefix(f"{path}: ")


# VALID NETS
@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.stem)
def test_committed_net_loads(path):
    found = net.load(path)
    assert found.name == path.stem


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.stem)
def test_to_json_round_trips_exactly(path):
    found = net.load(path)
    assert net.parse(net.to_json(found)) == found

    bare = dataclasses.replace(found, about="")
    assert net.parse(net.to_json(bare)) == bare


def test_writer_gives_the_committed_nets():
    module = writer()
    written = {}
    for make in module.NETS:
        found = dataclasses.replace(make(), about=module.ABOUT)
        written[found.name] = net.to_json(found)

    assert sorted(written) == [path.stem for path in COMMITTED]
    for name, text in written.items():
        assert text == (NETS / f"{name}.json").read_text(), name


# TREE SHAPE
def test_unknown_pin_capacitance_is_rejected():
    assert rejection("unknown_pin_capacitance") == (
        "$.pin_capacitance: expected in_nodes or from_liberty, found 'in_the_wire'")


def test_resistor_loop_is_rejected():
    assert rejection("resistor_loop") == "$.trees[0].edges: resistor loop through v1 - v2 - v1"


def test_node_with_two_parents_is_rejected():
    assert rejection("two_parents") == "$.trees[0].edges[2].to: node 'v2' has two parents ('v1' and 'r')"


def test_node_not_connected_to_its_root_is_rejected():
    assert rejection("unconnected_node") == "$.trees[0].nodes: node 'v2' is not connected to the root 'r'"


def test_edge_to_unknown_node_is_rejected():
    assert rejection("edge_to_unknown_node") == "$.trees[0].edges[1].to: unknown node 'v3'"


def test_duplicate_node_name_is_rejected():
    assert rejection("duplicate_node") == "$.trees[0].nodes[3].name: node 'v1' given twice"


def test_tree_name_given_twice_is_rejected():
    assert rejection("duplicate_tree") == "$.trees[1].name: tree 'victim' given twice"


# COUPLINGS
def test_coupling_to_unknown_node_is_rejected():
    assert rejection("coupling_to_unknown_node") == "$.couplings[0].between[1]: unknown node 'a3' of tree 'aggressor'"


def test_coupling_within_one_tree_is_rejected():
    assert rejection("coupling_within_one_tree") == (
        "$.couplings[0].between: both ends on tree 'victim'; a coupling joins two trees")


# LINES
@pytest.mark.parametrize("name, expected", [
    ("line_zero_length", "$.trees[0].edges[0].line.length: must be positive, found 0"),
    ("line_missing_length", "$.trees[0].edges[0].line: missing field 'length'"),
    ("line_with_resistance", "$.trees[0].edges[0].resistance: unknown key"),
])
def test_bad_line_edge_is_rejected(name, expected):
    assert rejection(name) == expected


def test_node_name_with_the_line_point_mark_is_rejected():
    assert rejection("node_name_with_at") == (
        "$.trees[0].nodes[1].name: 'f@1/16': '@' marks a point along a line and cannot be in a node name")


def test_lines_of_unequal_length_in_one_coupling_are_rejected():
    assert rejection("line_unequal_lengths") == (
        "$.couplings[0].lines: lines of unequal length (3e-05 m and 3.1e-05 m) in one coupling")


def test_distributed_coupling_to_a_lumped_node_is_rejected():
    assert rejection("line_coupling_to_lumped_node") == (
        "$.couplings[1].lines[0]: the edge of tree 'victim' to 's2' is a lumped resistor, and a distributed coupling "
        "joins two lines along their length")


@pytest.mark.parametrize("name, expected", [
    ("line_coupling_unknown_line", "$.couplings[0].lines[1]: no edge of tree 'aggressor' ends at 'r'"),
    ("line_coupling_within_one_tree", "$.couplings[0].lines: both lines on tree 'victim'; a coupling joins two trees"),
    ("line_coupling_three_lines", "$.couplings[0].lines: expected two lines, found 3"),
    ("line_coupling_orientation", "$.couplings[0].far_end_beside: expected far or near, found 'middle'"),
])
def test_bad_distributed_coupling_is_rejected(name, expected):
    assert rejection(name) == expected


@pytest.mark.parametrize("ratio, accepted", [(1 + 0.5 * net.LENGTH_MATCH, True), (1 + 2 * net.LENGTH_MATCH, False),
                                              (1 - 2 * net.LENGTH_MATCH, False)])
def test_line_lengths_must_match_to_the_bound(ratio, accepted):
    document = json.loads((NETS / "coupled_lines_far.json").read_text())
    document["trees"][1]["edges"][0]["line"]["length"] *= ratio
    if accepted:
        net.parse(json.dumps(document))
    else:
        with pytest.raises(NetError, match="lines of unequal length"):
            net.parse(json.dumps(document))


def test_line_lengths_equal_to_rounding_are_accepted():
    found = net.load(NETS / "coupled_lines_near.json")
    ends = [found.tree(tree).edges[0] for tree in ("victim", "aggressor")]
    assert found.line_couplings[0].reversed and ends[0].line.length == ends[1].line.length == pytest.approx(30e-6)


def test_sectioned_line_keeps_its_totals():
    found = net.load(NETS / "coupled_lines_near.json")
    lumped = net.sectioned(found, 8)
    victim = lumped.tree("victim")
    line = found.tree("victim").edges[0]
    assert len(victim.edges) == 8 and not lumped.line_couplings
    assert sum(edge.resistance for edge in victim.edges) == pytest.approx(line.resistance, rel=1e-12)
    assert sum(value for _, value in victim.nodes) / FEMTO == pytest.approx((line.line.capacitance + 0.5e-15) / FEMTO, rel=1e-12)
    assert sum(item.capacitance for item in lumped.couplings) / FEMTO == pytest.approx(
        found.line_couplings[0].capacitance / FEMTO, rel=1e-12)

    # opposite runs: the victim's far end faces the aggressor's near end
    ends = {item.first[1]: item.second[1] for item in lumped.couplings}
    assert ends["f"] == "r" and ends["r"] == "f" and ends["f@2/8"] == "f@6/8"


# VALUES
@pytest.mark.parametrize("name, expected", [
    ("negative_resistance", "$.trees[0].edges[1].resistance: must be positive, found -100"),
    ("zero_resistance", "$.trees[1].edges[0].resistance: must be positive, found 0"),
])
def test_resistance_that_is_not_positive_is_rejected(name, expected):
    assert rejection(name) == expected


@pytest.mark.parametrize("name, expected", [
    ("negative_node_capacitance", "$.trees[0].nodes[1].capacitance: must not be negative, found -5e-16"),
    ("negative_coupling_capacitance", "$.couplings[0].capacitance: must be positive, found -3e-16"),
])
def test_negative_capacitance_is_rejected(name, expected):
    assert rejection(name) == expected


def test_zero_coupling_capacitance_is_rejected():
    assert rejection("zero_coupling_capacitance") == "$.couplings[0].capacitance: must be positive, found 0"


@pytest.mark.parametrize("name, expected", [
    ("string_slew", "$.trees[0].root.input_slew: expected a finite number"),
    ("boolean_capacitance", "$.trees[1].nodes[1].capacitance: expected a finite number"),
])
def test_value_that_is_not_a_number_is_rejected(name, expected):
    assert rejection(name) == expected


# LAYOUT
@pytest.mark.parametrize("name, expected", [
    ("unknown_top_key", "$.units: unknown key"),
    ("unknown_tree_key", "$.trees[1].layer: unknown key"),
])
def test_unknown_key_is_rejected(name, expected):
    assert rejection(name) == expected


def test_missing_field_is_rejected():
    assert rejection("missing_field") == "$.trees[1].root: missing field 'input_slew'"


def test_key_given_twice_in_one_object_is_rejected():
    assert rejection("duplicate_key") == "$.trees[0].edges[1].resistance: key given twice in one object"


def test_truncated_json_is_rejected():
    # the decoder gives no JSON path, so the line and column stand in for it
    assert rejection("truncated") == "line 31 column 1: not valid JSON (Expecting ',' delimiter)"


def test_missing_file_is_rejected():
    path = GARBLED / "absent.json"
    with pytest.raises(NetError) as caught:
        net.load(path)
    assert str(caught.value) == f"{path}: cannot read: No such file or directory"
