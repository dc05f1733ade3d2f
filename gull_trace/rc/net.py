import dataclasses
import json
import math
from pathlib import Path

from . import NetError


@dataclasses.dataclass(frozen=True)
class Root:
    node: str
    cell: str  # driver cell
    input_pin: str
    input_slew: float  # s, 10 to 90%
    holding_resistance: float | None = None  # ohm, root to its grounded source when the driver holds


@dataclasses.dataclass(frozen=True)
class Line:
    capacitance: float  # F, total to ground, spread evenly
    length: float  # m


@dataclasses.dataclass(frozen=True)
class Edge:
    parent: str  # near end of a line
    child: str  # far end of a line
    resistance: float  # ohm, total for a line
    line: Line | None = None  # distributed line, else a lumped resistor


@dataclasses.dataclass(frozen=True)
class Sink:
    node: str
    cell: str
    pin: str


@dataclasses.dataclass(frozen=True)
class Tree:
    name: str
    root: Root
    nodes: tuple  # (name, ground capacitance in F) pairs
    edges: tuple
    sinks: tuple

    def edge(self, child):
        for edge in self.edges:
            if edge.child == child:
                return edge
        raise KeyError(child)


@dataclasses.dataclass(frozen=True)
class Coupling:
    first: tuple  # (tree, node)
    second: tuple
    capacitance: float  # F


@dataclasses.dataclass(frozen=True)
class LineCoupling:
    """Coupling spread evenly along two lines of equal length, each line named by its tree and far node."""

    first: tuple  # (tree, far node of the line)
    second: tuple
    capacitance: float  # F, total
    far_end_beside: str  # end of the second line beside the far end of the first: far or near

    @property
    def reversed(self):
        return self.far_end_beside == "near"


FAR_END_BESIDE = ("far", "near")
PIN_CAPACITANCE = ("in_nodes", "from_liberty")
LENGTH_MATCH = 1e-9  # relative


@dataclasses.dataclass(frozen=True)
class Net:
    name: str
    trees: tuple
    couplings: tuple
    about: str = ""  # what the net is and, for a written one, what wrote it
    line_couplings: tuple = ()
    pin_capacitance: str = "in_nodes"  # in_nodes, or from_liberty where the node capacitances are wire alone

    def tree(self, name):
        for tree in self.trees:
            if tree.name == name:
                return tree
        raise KeyError(name)


# READING
class Reader:
    """Walks the JSON with its path, so that every rejection names the file, the place and the reason."""

    def __init__(self, source):
        self.source = source

    def fail(self, path, reason):
        raise NetError(f"{self.source}: {path or '$'}: {reason}")

    def object(self, value, path, required, optional=()):
        if not isinstance(value, dict):
            self.fail(path, f"expected an object, found {type(value).__name__}")
        for key in getattr(value, "repeated", ()):
            self.fail(f"{path}.{key}", "key given twice in one object")
        for key in value:
            if key not in required and key not in optional:
                self.fail(f"{path}.{key}", "unknown key")
        for key in required:
            if key not in value:
                self.fail(path, f"missing field '{key}'")
        return value

    def list(self, value, path, empty=True):
        if not isinstance(value, list):
            self.fail(path, f"expected a list, found {type(value).__name__}")
        if not value and not empty:
            self.fail(path, "empty list")
        return value

    def text(self, value, path):
        if not isinstance(value, str) or not value:
            self.fail(path, "expected a non-empty string")
        return value

    def number(self, value, path, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(path, "expected a finite number")
        if positive and value <= 0:
            self.fail(path, f"must be positive, found {value}")
        if value < 0:
            self.fail(path, f"must not be negative, found {value}")
        return float(value)


class Object(dict):
    """A JSON object that keeps its repeated keys, so the walk can reject them with their path."""
    repeated = ()


def keep_repeats(pairs):
    found = Object(pairs)
    keys = [key for key, _ in pairs]
    found.repeated = sorted({key for key in keys if keys.count(key) > 1})
    return found


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetError(f"{path}: cannot read: {error.strerror}") from None
    return parse(text, path)


def parse(text, source="<net>"):
    try:
        document = json.loads(text, object_pairs_hook=keep_repeats)
    except json.JSONDecodeError as error:
        raise NetError(f"{source}: line {error.lineno} column {error.colno}: not valid JSON ({error.msg})") from None
    except ValueError as error:
        raise NetError(f"{source}: {error}") from None
    return build(document, Reader(source))


def build(document, reader):
    top = reader.object(document, "$", ("name", "trees"), ("couplings", "about", "pin_capacitance"))
    name = reader.text(top["name"], "$.name")
    about = reader.text(top["about"], "$.about") if "about" in top else ""
    pins = reader.text(top["pin_capacitance"], "$.pin_capacitance") if "pin_capacitance" in top else "in_nodes"
    if pins not in PIN_CAPACITANCE:
        reader.fail("$.pin_capacitance", f"expected in_nodes or from_liberty, found '{pins}'")
    trees = [read_tree(item, f"$.trees[{index}]", reader)
             for index, item in enumerate(reader.list(top["trees"], "$.trees", empty=False))]

    names = [tree.name for tree in trees]
    for index, tree in enumerate(trees):
        if names.index(tree.name) != index:
            reader.fail(f"$.trees[{index}].name", f"tree '{tree.name}' given twice")

    nodes = {(tree.name, node) for tree in trees for node, _ in tree.nodes}
    edges = {(tree.name, edge.child): edge for tree in trees for edge in tree.edges}
    couplings, line_couplings = [], []
    for index, item in enumerate(reader.list(top.get("couplings", []), "$.couplings")):
        if isinstance(item, dict) and "lines" in item:
            line_couplings.append(read_line_coupling(item, f"$.couplings[{index}]", edges, reader))
        else:
            couplings.append(read_coupling(item, f"$.couplings[{index}]", nodes, reader))
    return Net(name, tuple(trees), tuple(couplings), about, tuple(line_couplings), pins)


def read_tree(item, path, reader):
    item = reader.object(item, path, ("name", "root", "nodes", "edges", "sinks"))
    name = reader.text(item["name"], f"{path}.name")

    # root
    where = f"{path}.root"
    root = reader.object(item["root"], where, ("node", "cell", "input_pin", "input_slew"), ("holding_resistance",))
    holding = root.get("holding_resistance")
    root = Root(reader.text(root["node"], f"{where}.node"), reader.text(root["cell"], f"{where}.cell"),
                reader.text(root["input_pin"], f"{where}.input_pin"),
                reader.number(root["input_slew"], f"{where}.input_slew", positive=True),
                None if holding is None else reader.number(holding, f"{where}.holding_resistance", positive=True))

    # nodes
    nodes, known = [], {}
    for index, node in enumerate(reader.list(item["nodes"], f"{path}.nodes", empty=False)):
        where = f"{path}.nodes[{index}]"
        node = reader.object(node, where, ("name", "capacitance"))
        node_name = reader.text(node["name"], f"{where}.name")
        if "@" in node_name:
            reader.fail(f"{where}.name", f"'{node_name}': '@' marks a point along a line and cannot be in a node name")
        if node_name in known:
            reader.fail(f"{where}.name", f"node '{node_name}' given twice")
        nodes.append((node_name, reader.number(node["capacitance"], f"{where}.capacitance")))
        known[node_name] = nodes[-1][1]
    if root.node not in known:
        reader.fail(f"{path}.root.node", f"root node '{root.node}' is not among the tree's nodes")

    # edges
    edges = []
    for index, edge in enumerate(reader.list(item["edges"], f"{path}.edges")):
        where = f"{path}.edges[{index}]"
        distributed = isinstance(edge, dict) and "line" in edge
        edge = reader.object(edge, where, ("from", "to", "line" if distributed else "resistance"))
        parent, child = reader.text(edge["from"], f"{where}.from"), reader.text(edge["to"], f"{where}.to")
        for key, node in (("from", parent), ("to", child)):
            if node not in known:
                reader.fail(f"{where}.{key}", f"unknown node '{node}'")
        if distributed:
            edges.append(read_line(edge["line"], f"{where}.line", parent, child, reader))
        else:
            edges.append(Edge(parent, child, reader.number(edge["resistance"], f"{where}.resistance", positive=True)))
    check_tree(name, root.node, [node for node, _ in nodes], edges, path, reader)

    # sinks
    sinks = []
    for index, sink in enumerate(reader.list(item["sinks"], f"{path}.sinks")):
        where = f"{path}.sinks[{index}]"
        sink = reader.object(sink, where, ("node", "cell", "pin"))
        node = reader.text(sink["node"], f"{where}.node")
        if node not in known:
            reader.fail(f"{where}.node", f"unknown node '{node}'")
        sinks.append(Sink(node, reader.text(sink["cell"], f"{where}.cell"), reader.text(sink["pin"], f"{where}.pin")))

    return Tree(name, root, tuple(nodes), tuple(edges), tuple(sinks))


def read_line(item, path, parent, child, reader):
    item = reader.object(item, path, ("resistance", "capacitance", "length"))
    return Edge(parent, child, reader.number(item["resistance"], f"{path}.resistance", positive=True),
                Line(reader.number(item["capacitance"], f"{path}.capacitance"),
                     reader.number(item["length"], f"{path}.length", positive=True)))


def check_tree(name, root, nodes, edges, path, reader):
    parents = {}
    for index, edge in enumerate(edges):
        where = f"{path}.edges[{index}]"
        if edge.child == root:
            reader.fail(f"{where}.to", f"edge into the root '{root}' of tree '{name}'")
        if edge.child in parents:
            reader.fail(f"{where}.to", f"node '{edge.child}' has two parents ('{parents[edge.child]}' and '{edge.parent}')")
        parents[edge.child] = edge.parent

    # every node must reach the root, and a walk that comes back to a node is a resistor loop
    reached = {root}
    for node in nodes:
        walk, seen = [node], {node}
        while walk[-1] not in reached:
            if walk[-1] not in parents:
                reader.fail(f"{path}.nodes", f"node '{node}' is not connected to the root '{root}'")
            step = parents[walk[-1]]
            if step in seen:
                reader.fail(f"{path}.edges", "resistor loop through " + " - ".join(walk[walk.index(step):] + [step]))
            walk.append(step)
            seen.add(step)
        reached.update(walk)


def read_coupling(item, path, nodes, reader):
    item = reader.object(item, path, ("between", "capacitance"))
    ends = reader.list(item["between"], f"{path}.between")
    if len(ends) != 2:
        reader.fail(f"{path}.between", f"expected two ends, found {len(ends)}")
    found = []
    for index, end in enumerate(ends):
        where = f"{path}.between[{index}]"
        end = reader.object(end, where, ("tree", "node"))
        key = (reader.text(end["tree"], f"{where}.tree"), reader.text(end["node"], f"{where}.node"))
        if key not in nodes:
            reader.fail(where, f"unknown node '{key[1]}' of tree '{key[0]}'")
        found.append(key)
    if found[0][0] == found[1][0]:
        reader.fail(f"{path}.between", f"both ends on tree '{found[0][0]}'; a coupling joins two trees")
    return Coupling(found[0], found[1], reader.number(item["capacitance"], f"{path}.capacitance", positive=True))


def read_line_coupling(item, path, edges, reader):
    item = reader.object(item, path, ("lines", "capacitance", "far_end_beside"))
    ends = reader.list(item["lines"], f"{path}.lines")
    if len(ends) != 2:
        reader.fail(f"{path}.lines", f"expected two lines, found {len(ends)}")
    found, lengths = [], []
    for index, end in enumerate(ends):
        where = f"{path}.lines[{index}]"
        end = reader.object(end, where, ("tree", "to"))
        key = (reader.text(end["tree"], f"{where}.tree"), reader.text(end["to"], f"{where}.to"))
        if key not in edges:
            reader.fail(where, f"no edge of tree '{key[0]}' ends at '{key[1]}'")
        if edges[key].line is None:
            reader.fail(where, f"the edge of tree '{key[0]}' to '{key[1]}' is a lumped resistor, and a distributed "
                               "coupling joins two lines along their length")
        found.append(key)
        lengths.append(edges[key].line.length)
    if found[0][0] == found[1][0]:
        reader.fail(f"{path}.lines", f"both lines on tree '{found[0][0]}'; a coupling joins two trees")
    if abs(lengths[0] - lengths[1]) > LENGTH_MATCH * max(lengths):
        reader.fail(f"{path}.lines", f"lines of unequal length ({lengths[0]:.6g} m and {lengths[1]:.6g} m) in one coupling")
    beside = reader.text(item["far_end_beside"], f"{path}.far_end_beside")
    if beside not in FAR_END_BESIDE:
        reader.fail(f"{path}.far_end_beside", f"expected far or near, found '{beside}'")
    return LineCoupling(found[0], found[1], reader.number(item["capacitance"], f"{path}.capacitance", positive=True), beside)


# WRITING
def to_json(net):
    document = {"name": net.name} | ({"about": net.about} if net.about else {})
    if net.pin_capacitance != "in_nodes":
        document["pin_capacitance"] = net.pin_capacitance
    document |= {"trees": [], "couplings": []}
    for tree in net.trees:
        root = {"node": tree.root.node, "cell": tree.root.cell, "input_pin": tree.root.input_pin,
                "input_slew": tree.root.input_slew}
        if tree.root.holding_resistance is not None:
            root["holding_resistance"] = tree.root.holding_resistance
        document["trees"].append({
            "name": tree.name, "root": root,
            "nodes": [{"name": node, "capacitance": capacitance} for node, capacitance in tree.nodes],
            "edges": [edge_json(edge) for edge in tree.edges],
            "sinks": [{"node": sink.node, "cell": sink.cell, "pin": sink.pin} for sink in tree.sinks]})
    for coupling in net.couplings:
        document["couplings"].append({"between": [{"tree": tree, "node": node} for tree, node in (coupling.first, coupling.second)],
                                      "capacitance": coupling.capacitance})
    for coupling in net.line_couplings:
        document["couplings"].append({"lines": [{"tree": tree, "to": node} for tree, node in (coupling.first, coupling.second)],
                                      "capacitance": coupling.capacitance, "far_end_beside": coupling.far_end_beside})
    return json.dumps(document, indent=1) + "\n"


def edge_json(edge):
    if edge.line is None:
        return {"from": edge.parent, "to": edge.child, "resistance": edge.resistance}
    return {"from": edge.parent, "to": edge.child,
            "line": {"resistance": edge.resistance, "capacitance": edge.line.capacitance, "length": edge.line.length}}


# SECTIONING
SECTION_LENGTH = 5e-6  # m, longest pi section of a line in the detailed SPEF and the net decks
LEAST_SECTIONS = 2  # of a line in a net deck


def section_count(edge, section_length=SECTION_LENGTH):
    """Pi sections of one line in a net deck: at most section_length each, and never fewer than LEAST_SECTIONS."""
    return max(LEAST_SECTIONS, math.ceil(edge.line.length / section_length - 1e-9))


def sectioned_by_longest(net, section_length=SECTION_LENGTH):
    """The net with every line in symmetric pi sections, as many as its longest line needs, as the detailed SPEF
    cuts it."""
    lengths = [edge.line.length for tree in net.trees for edge in tree.edges if edge.line]
    if not lengths:
        return net
    return sectioned(net, max(1, -int(-max(lengths) // section_length)))


def section_node(edge, step, sections):
    """The node at step of sections along a line: its near node at 0, its far node at sections."""
    if step == 0:
        return edge.parent
    if step == sections:
        return edge.child
    return f"{edge.child}@{step}/{sections}"


def sectioned(net, sections):
    """The lumped net with each line cut into symmetric pi sections, for the references that the engine is held to.

    sections is one count for every line, or a function that gives a line's count from its edge; two coupled lines
    must have the same count. Section k of a line has R/N with C/2N at each end, and a coupling puts Cc/2N between the
    facing ends of each pair of facing sections. Interior nodes are named far node@k/N, with k counted from the near
    end."""
    if not callable(sections) and sections < 1:
        raise NetError(f"{sections} sections")
    every = sections
    count = sections if callable(sections) else (lambda edge: every)
    trees, lines = [], {}
    for tree in net.trees:
        capacitance = dict(tree.nodes)
        added, edges = [], []
        for edge in tree.edges:
            if edge.line is None:
                edges.append(edge)
                continue
            lines[(tree.name, edge.child)] = edge
            pieces = count(edge)
            if not isinstance(pieces, int) or pieces < 1:
                raise NetError(f"{pieces} sections")
            share = edge.line.capacitance / pieces
            capacitance[edge.parent] += share / 2
            capacitance[edge.child] += share / 2
            for step in range(1, pieces + 1):
                if step < pieces:
                    added.append((section_node(edge, step, pieces), share))
                edges.append(Edge(section_node(edge, step - 1, pieces), section_node(edge, step, pieces),
                                  edge.resistance / pieces))
        nodes = tuple((node, capacitance[node]) for node, _ in tree.nodes) + tuple(added)
        trees.append(Tree(tree.name, tree.root, nodes, tuple(edges), tree.sinks))

    couplings = list(net.couplings)
    for coupling in net.line_couplings:
        first, second = lines[coupling.first], lines[coupling.second]
        pieces = count(first)
        if count(second) != pieces:
            raise NetError(f"net {net.name}: coupled lines {coupling.first} and {coupling.second} are cut into "
                           f"{pieces} and {count(second)} sections")
        share = coupling.capacitance / pieces
        for step in range(pieces + 1):
            beside = pieces - step if coupling.reversed else step
            couplings.append(Coupling((coupling.first[0], section_node(first, step, pieces)),
                                      (coupling.second[0], section_node(second, beside, pieces)),
                                      share / 2 if step in (0, pieces) else share))
    return Net(net.name, tuple(trees), tuple(couplings), net.about, pin_capacitance=net.pin_capacitance)
