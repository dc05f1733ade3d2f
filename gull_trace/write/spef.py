import dataclasses

from .. import library as liberty
from .. import receivers as receiver_models
from ..rc import NetError, loads, modes, net
from . import names, network

EDGES = ("rise", "fall")
WORDS = ("same", "quiet", "opposite")
LOAD_MODELS = ("elmore",)
BOUNDS = {"max": ("opposite", max), "min": ("same", min)}  # mode and the edge taken per sink
FEMTO, PICO = 1e-15, 1e-12

# OpenSTA 3.1.0 drops a net's parasitics without a message, and times it lumped, when the net's capacitance falls
# below the single-precision sum of its pins' Liberty capacitance for the edge. A file with receiver models holds
# exactly the larger of each pin's rise and fall value, so this much more goes on each driver node.
MARGIN = 1e-19  # F


@dataclasses.dataclass(frozen=True)
class Reduction:
    pi: modes.Pi
    delays: tuple  # s, per sink, the load model's time constant


class Reductions:
    """Every tree's reduced model in every mode and victim edge, found once for a net, and the feasible networks
    that the *D_NET files carry. With receiver models every pin is its model, in the moments and in the networks."""

    def __init__(self, found, library, model="elmore", receivers=None, models=None):
        if model not in LOAD_MODELS:
            raise NetError(f"unknown load model '{model}' (built: {', '.join(LOAD_MODELS)})")
        names.check(found)
        self.found, self.library, self.model, self.receivers = found, library, model, receivers
        self.networks = {}
        self.models = models or self.analyse()
        for word, trees in self.models.items():
            for tree in found.trees:
                for edge, item in trees[tree.name].items():
                    target = network.of_pi(item.pi, item.delays, self.pins(tree), self.receiver_models(tree))
                    target.check(f"net {found.name}, tree {tree.name}, mode {word}, {edge}")

    def analyse(self):
        """models[word][tree][edge]: the pi model of the mode (receiver pins included) and the load model's value at
        each sink; the Elmore values are those of both edges."""
        loaded = loads.with_pins(self.found, self.library, self.receivers)
        analysis = modes.Analysis(loaded)

        # the range is that of the Liberty pins, as the generator kept the net
        loads.check_range(self.found, self.library, analysis if self.receivers is None else None)
        models = {}
        for word in WORDS:
            for tree in loaded.trees:
                mode = loads.uniform(loaded, tree.name, word)
                delays, _ = analysis.elmore(mode)
                item = Reduction(analysis.pi(mode), tuple(delays[(tree.name, sink.node)] for sink in tree.sinks))
                models.setdefault(word, {})[tree.name] = {edge: item for edge in EDGES}
        return models

    def of(self, word, edge):
        """{tree: Reduction} of one mode and edge."""
        if word not in WORDS:
            raise NetError(f"unknown mode '{word}' ({', '.join(WORDS)})")
        if edge not in EDGES:
            raise NetError(f"unknown edge '{edge}' (rise or fall)")
        return {tree: edges[edge] for tree, edges in self.models[word].items()}

    def pins(self, tree):
        """Each load's capacitance: its receiver model's C1 + C2, or its Liberty capacitance."""
        if self.receivers is not None:
            return tuple(model.total for model in self.receiver_models(tree))
        try:
            return tuple(self.library.input_capacitance(sink.cell, sink.pin) for sink in tree.sinks)
        except liberty.LibraryError as error:
            raise NetError(f"net {self.found.name}, tree {tree.name}: {error}") from None

    def receiver_models(self, tree):
        if self.receivers is None:
            return ()
        try:
            return tuple(self.receivers.of(sink.cell, sink.pin) for sink in tree.sinks)
        except receiver_models.ReceiverError as error:
            raise NetError(f"net {self.found.name}, tree {tree.name}: {error}") from None

    def driving(self, tree, edges):
        """Our OpenSTA relation for a tree's driver. Networks with receiver models go into pins-included files alone,
        so no branch step of the Liberty pins is watched for them."""
        _, _, tables = self.library.output(tree.root.cell, tree.root.input_pin)
        try:
            edge_pins = {} if self.receivers is not None else {
                edge: tuple(self.library.edge_capacitance(sink.cell, sink.pin, edge) for sink in tree.sinks) for edge in edges}
        except liberty.LibraryError as error:
            raise NetError(f"net {self.found.name}, tree {tree.name}: {error}") from None
        return network.Driving({edge: (tables[f"cell_{edge}"], tables[f"{edge}_transition"]) for edge in edges},
                               tree.root.input_slew, edge_pins)

    def merged(self, word, tree, pick):
        """One tree's reduction with each sink's value picked over the edges; the pi model must be one for both."""
        edges = self.models[word][tree]
        pis = {edges[edge].pi for edge in EDGES}
        if len(pis) > 1:
            raise NetError(f"net {self.found.name}, tree {tree}, mode {word}: the edges' pi models differ, so one "
                           "network cannot serve both")
        return Reduction(pis.pop(), tuple(pick(values) for values in zip(*(edges[edge].delays for edge in EDGES))))

    def network(self, word, tree_name, edges=EDGES, pick=max):
        """The feasible network of one tree, for the given victim edges; over both edges each sink takes pick of the
        two values. Equal targets share one network."""
        tree = self.found.tree(tree_name)
        item = self.merged(word, tree_name, pick) if len(edges) > 1 else self.models[word][tree_name][edges[0]]
        key = (word, tree_name, tuple(edges), item)
        if key not in self.networks:
            target = network.of_pi(item.pi, item.delays, self.pins(tree), self.receiver_models(tree))
            where = f"net {self.found.name}, tree {tree_name}, mode {word}, {' and '.join(edges)}"
            self.networks[key] = network.solve(target, self.driving(tree, edges), where)
        return self.networks[key]


def read_back(item, margin=0.0):
    """A network as OpenSTA reduces it, with margin more on the driver node: the pi of its moments and each load's
    Elmore delay."""
    y1, y2, y3 = item.moments
    near, resistance, far = network.reduction((y1 + margin, y2, y3))
    return Reduction(modes.Pi(near, resistance, far, "pi"), item.delays)


def margin(reductions):
    """What the pins-included files of these reductions add on each driver node."""
    return MARGIN if reductions.receivers is not None else 0.0


def number(value):
    return f"{value:.7g}"


def header(found, lines, flow="PIN_CAP NONE"):
    design = names.module(found)
    return ([f"// {line}" for line in lines]
            + ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "not recorded"', '*VENDOR "gull-trace"',
               '*PROGRAM "gull-trace"', '*VERSION "0.1.0"', f'*DESIGN_FLOW "{flow}"', "*DIVIDER /",
               "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
               "*L_UNIT 1 HENRY", ""])


# REDUCED
def moves(networks):
    """The header line on the trees moved to a feasible model."""
    moved = [item for item in networks if item.moved]
    line = f"{len(moved)} of {len(networks)} trees moved to a feasible model"
    if moved:
        line += (f", the largest move {max(item.arrival_shift for item in moved) / PICO:.3f} ps in receiver arrival and "
                 f"{max(item.slew_shift for item in moved) / PICO:.3f} ps in load slew (our OpenSTA relation)")
    return line


def dnet(tree, library, item, pins_included, margin=0.0):
    """One tree's network as a *D_NET: driver node, inner node where there is one, and a resistor to each load. A
    load with a receiver model has C1 at its pin and C2 on a node of its own behind R_r."""
    if item.receivers and not pins_included:
        raise NetError(f"tree {tree.name}: receiver models hold the pins, so they go into pins-included files alone")
    driver = names.driver_pin(tree, library, ":")
    loads_names = [names.sink_pin(tree, index, ":") for index in range(len(tree.sinks))]
    inner = f"{tree.name}:1"
    capacitances = [(driver, item.drive + margin)]
    if item.trunk:
        capacitances.append((inner, item.middle))
    resistors = [(driver, inner, item.trunk)] if item.trunk else []
    resistors += [(inner if on_inner else driver, load, resistance) for load, (on_inner, resistance) in zip(loads_names, item.branches)]
    if item.receivers:
        for index, (load, model) in enumerate(zip(loads_names, item.receivers)):
            capacitances.append((load, model.near))
            if model.far > 0:
                capacitances.append((f"{tree.name}:{index + 2}", model.far))
                resistors.append((load, f"{tree.name}:{index + 2}", model.resistance))
    elif pins_included:
        capacitances += list(zip(loads_names, item.pins))
    written = [(node, value) for node, value in capacitances if value > 0]

    lines = [f"*D_NET {tree.name} {number(sum(value for _, value in written) / FEMTO)}", "*CONN", f"*I {driver} O *D {tree.root.cell}"]
    lines += [f"*I {load} I *D {sink.cell}" for load, sink in zip(loads_names, tree.sinks)]
    lines.append("*CAP")
    lines += [f"{index} {node} {number(value / FEMTO)}" for index, (node, value) in enumerate(written, 1)]
    lines.append("*RES")
    lines += [f"{index} {first} {second} {number(value)}" for index, (first, second, value) in enumerate(resistors, 1)]
    return lines + ["*END", ""]


def study(reductions, word, command, edges=EDGES):
    """One mode's networks with the load pins at their nodes, for read_spef -pin_cap_included."""
    found = reductions.found
    if word not in WORDS:
        raise NetError(f"unknown mode '{word}' ({', '.join(WORDS)})")
    if len(edges) > 1 and any(len({item[edge] for edge in EDGES}) > 1 for item in reductions.models[word].values()):
        raise NetError(f"net {found.name}, mode {word}: the edges' reduced models differ, so each edge needs its own file")
    networks = {tree.name: reductions.network(word, tree.name, edges) for tree in found.trees}
    about = [f"generated by {command}",
             f"reduced: mode {word}, victim edges {' and '.join(edges)}, load model {reductions.model}",
             moves(list(networks.values()))]
    if reductions.receivers is None:
        about.insert(2, "load pins included at their nodes: read with read_spef -pin_cap_included")
    else:
        about = receivers_note(reductions.receivers) + about
    lines = header(found, about, "PIN_CAP INPUT_ONLY")
    for tree in found.trees:
        lines += dnet(tree, reductions.library, networks[tree.name], True, margin(reductions))
    return "\n".join(lines)


def receivers_note(receivers):
    """The first lines of a file with receiver models."""
    return ["read_spef -pin_cap_included FILE",
            f"every load pin is its receiver model from {receivers.source} (C1 at the pin, R_r to C2), and each driver "
            f"node holds {MARGIN / FEMTO:g} fF more",
            "read without -pin_cap_included, OpenSTA adds every pin again"]


def bounded(reductions, bound, command):
    """The user's max file (opposite mode, per sink the larger of the two victim edges) or min file (same mode, the
    smaller): wire alone, solved with each pin's Liberty capacitance, which OpenSTA adds."""
    if bound not in BOUNDS:
        raise NetError(f"unknown bound '{bound}' (max or min)")
    word, pick = BOUNDS[bound]
    found = reductions.found
    if reductions.receivers is not None:
        raise NetError(f"net {found.name}: {bound}.spef holds wire alone, solved with each pin's Liberty capacitance, "
                       "so it cannot come from reduced models with receiver models inside")
    networks = {tree.name: reductions.network(word, tree.name, EDGES, pick) for tree in found.trees}
    about = [f"generated by {command}",
             f"reduced {bound}: mode {word}, per sink the {'larger' if pick is max else 'smaller'} of the rise and fall "
             f"values, load model {reductions.model}",
             f"wire alone: read with read_spef -{bound}, and OpenSTA adds each load pin's Liberty capacitance",
             moves(list(networks.values()))]
    lines = header(found, about)
    for tree in found.trees:
        lines += dnet(tree, reductions.library, networks[tree.name], False)
    return "\n".join(lines)


# DETAILED
def detailed(found, library, command, section_length=net.SECTION_LENGTH, receivers=None):
    """D_NET sections of the wire, lines cut into pi sections and couplings kept as two-node capacitors.

    Without receiver models the file holds the wire alone, as an extractor gives it, and OpenSTA adds the receiver
    pins from the Liberty. With them, every pin is its model and the file is read with -pin_cap_included."""
    names.check(found)
    if found.pin_capacitance != "from_liberty":
        raise NetError(f"net {found.name}: its node capacitances include the receiver pins, and a detailed SPEF holds wire alone")
    shape = f"lines in pi sections of at most {section_length / 1e-6:g} um, couplings as two-node *CAP"
    cut = net.sectioned_by_longest(found, section_length)
    if receivers is None:
        lines = header(found, [f"generated by {command}", f"detailed: wire capacitance only, {shape}"])
    else:
        about = [f"generated by {command}", f"detailed: wire and receiver models, {shape}"]
        lines = header(found, receivers_note(receivers) + about, "PIN_CAP INPUT_ONLY")
        placed = loads.with_pins(cut, library, receivers)
        cut = dataclasses.replace(placed, trees=tuple(
            dataclasses.replace(tree, nodes=tuple((node, value + MARGIN if node == tree.root.node else value)
                                                  for node, value in tree.nodes)) for tree in placed.trees))

    # node names
    spelled = {}
    for tree in cut.trees:
        spelled[(tree.name, tree.root.node)] = names.driver_pin(tree, library, ":")
        for index, sink in enumerate(tree.sinks):
            spelled[(tree.name, sink.node)] = names.sink_pin(tree, index, ":")
        inner = [node for node, _ in tree.nodes if (tree.name, node) not in spelled]
        spelled |= {(tree.name, node): f"{tree.name}:{number + 1}" for number, node in enumerate(inner)}

    for tree in cut.trees:
        couplings = [(item.first, item.second, item.capacitance) for item in cut.couplings if item.first[0] == tree.name]
        couplings += [(item.second, item.first, item.capacitance) for item in cut.couplings if item.second[0] == tree.name]
        total = sum(value for _, value in tree.nodes) + sum(value for *_, value in couplings)
        lines += [f"*D_NET {tree.name} {number(total / FEMTO)}", "*CONN",
                  f"*I {spelled[(tree.name, tree.root.node)]} O *D {tree.root.cell}"]
        lines += [f"*I {names.sink_pin(tree, index, ':')} I *D {sink.cell}" for index, sink in enumerate(tree.sinks)]
        lines.append("*CAP")
        entries = [f"{spelled[(tree.name, node)]} {number(value / FEMTO)}" for node, value in tree.nodes if value > 0]
        entries += [f"{spelled[mine]} {spelled[theirs]} {number(value / FEMTO)}" for mine, theirs, value in couplings]
        lines += [f"{index} {entry}" for index, entry in enumerate(entries, 1)]
        lines.append("*RES")
        lines += [f"{index} {spelled[(tree.name, edge.parent)]} {spelled[(tree.name, edge.child)]} {number(edge.resistance)}"
                  for index, edge in enumerate(tree.edges, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)

