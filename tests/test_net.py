import dataclasses
import importlib.util
from pathlib import Path

import pytest

from gull_trace.rc import NetError, net

NETS = Path(__file__).parent / "cases" / "nets"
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
    about = "lumped test net, written by python tests/cases/nets/write_nets.py"
    written = {}
    for make in module.NETS:
        found = dataclasses.replace(make(), about=about)
        written[found.name] = net.to_json(found)

    assert sorted(written) == [path.stem for path in COMMITTED]
    for name, text in written.items():
        assert text == (NETS / f"{name}.json").read_text(), name


# TREE SHAPE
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


def test_distributed_line_edge_is_not_supported_yet():
    assert rejection("line_edge") == "$.trees[0].edges[1].line: distributed line edges are not supported yet"


# COUPLINGS
def test_coupling_to_unknown_node_is_rejected():
    assert rejection("coupling_to_unknown_node") == "$.couplings[0].between[1]: unknown node 'a3' of tree 'aggressor'"


def test_coupling_within_one_tree_is_rejected():
    assert rejection("coupling_within_one_tree") == (
        "$.couplings[0].between: both ends on tree 'victim'; a coupling joins two trees")


def test_distributed_coupling_is_not_supported_yet():
    assert rejection("line_coupling") == "$.couplings[0].lines: distributed couplings are not supported yet"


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
