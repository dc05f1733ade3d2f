import dataclasses
import math

import numpy

from .. import library as liberty
from .. import receivers as receiver_models
from . import NetError, modes, net


def with_pins(found, library, receivers=None):
    """The net with every receiver on its sink node: the pin's capacitance from our Liberty, or with receiver models
    C1 on the sink node and C2 on a node of its own behind R_r. The sink stays on the pin node, so each load's Elmore
    delay is the pin's.

    A net whose node capacitances already hold the pins is returned as it is, and takes no receiver models."""
    if found.pin_capacitance == "in_nodes":
        if receivers is not None:
            raise NetError(f"net {found.name}: its node capacitances hold the receiver pins, so no receiver model can "
                           "be placed on them")
        return found
    trees = []
    for tree in found.trees:
        capacitance = dict(tree.nodes)
        added, edges = [], list(tree.edges)
        for index, sink in enumerate(tree.sinks):
            try:
                if receivers is None:
                    capacitance[sink.node] += library.input_capacitance(sink.cell, sink.pin)
                    continue
                model = receivers.of(sink.cell, sink.pin)
            except (liberty.LibraryError, receiver_models.ReceiverError) as error:
                raise NetError(f"net {found.name}, tree {tree.name}, sink {sink.node}: {error}") from None
            capacitance[sink.node] += model.near
            if model.far > 0:
                node = receiver_node(sink, index)
                if node in capacitance:
                    raise NetError(f"net {found.name}, tree {tree.name}: node '{node}' is taken, and the receiver "
                                   f"model of sink {sink.node} needs that name")
                capacitance[node] = model.far
                added.append((node, model.far))
                edges.append(net.Edge(sink.node, node, model.resistance))
        nodes = tuple((node, capacitance[node]) for node, _ in tree.nodes) + tuple(added)
        trees.append(dataclasses.replace(tree, nodes=nodes, edges=tuple(edges)))
    return dataclasses.replace(found, trees=tuple(trees), pin_capacitance="in_nodes")


def receiver_node(sink, index):
    """The node that holds C2 of a sink's receiver model."""
    return f"{sink.node}.receiver{index + 1}"


def uniform(found, victim, word):
    """The mode of a victim with every aggressor quiet, switching the same way or the opposite way."""
    return modes.Mode(victim, tuple((tree.name, modes.DIRECTIONS[word]) for tree in found.trees if tree.name != victim))


# RANGE
# Every figure below is linear in each aggressor's direction (-1, 0 or +1), so each extreme over the 3^n modes is the
# victim's own term plus the magnitude of every aggressor's term, each aggressor taking the direction that adds it. The
# check is then linear in the number of trees. An aggressor coupled only to other aggressors has no term at order 1.
LN9 = 2.1972245773362196  # 10 to 90% time of a single pole over its time constant


@dataclasses.dataclass(frozen=True)
class Violation:
    tree: str
    mode: str
    figure: str  # y1, output slew or sink slew
    value: float
    limit: float
    sink: str = ""  # node of the sink, for a sink slew

    def __str__(self):
        scale, unit = (1e15, "fF") if self.figure == "y1" else (1e12, "ps")
        limit = "max_capacitance" if self.figure == "y1" else "max_transition"
        place = f", sink {self.sink}" if self.sink else ""
        return (f"tree {self.tree}{place}, mode {self.mode}: {self.figure} {self.value * scale:.4g} {unit} "
                f"past the {limit} of {self.limit * scale:.4g} {unit}")


def worst(values):
    """The (mode, value) pair of greatest value; the first of equal ones."""
    if not values:
        raise NetError("no mode to take the worst of")
    best = values[0]
    for item in values[1:]:
        if item[1] > best[1]:
            best = item
    return best


def driver_slew(library, root, load):
    """The driver's slower output edge at a lumped load, from our Liberty."""
    return float(driver_slews(library, root, numpy.array([load]))[0])


def driver_tables(library, root):
    try:
        _, _, tables = library.output(root.cell, root.input_pin)
    except liberty.LibraryError as error:
        raise NetError(f"driver {root.cell}/{root.input_pin}: {error}") from None
    return [tables[name] for name in ("rise_transition", "fall_transition")]


def driver_slews(library, root, loads):
    """The driver's slower output edge at each load, with the same arithmetic as Table.lookup.

    A load below the table's first point is extrapolated along the first interval, as OpenSTA does, because the
    same-mode load of a short aggressor tree can fall below INVx2's first point of 1.44 fF."""
    slews = None
    for table, name in zip(driver_tables(library, root), ("rise_transition", "fall_transition")):
        if not table.index_1[0] <= root.input_slew <= table.index_1[-1]:
            raise NetError(f"driver {root.cell}/{root.input_pin}: input slew {root.input_slew / 1e-12:.4g} ps is "
                           f"outside the {name} table ({table.index_1[0] / 1e-12:.4g} to {table.index_1[-1] / 1e-12:.4g} ps)")
        if numpy.any(loads > table.index_2[-1]):
            raise NetError(f"driver {root.cell}/{root.input_pin}: a load of {loads.max() / 1e-15:.4g} fF is past the "
                           f"{name} table's last point of {table.index_2[-1] / 1e-15:.4g} fF")
        row = liberty.interval(table.index_1, root.input_slew)
        column = numpy.clip(numpy.searchsorted(table.index_2, loads, side="right") - 1, 0, len(table.index_2) - 2)
        index_2, corner = numpy.asarray(table.index_2), numpy.asarray(table.values)

        # the terms in the order that lookup adds them, so that each value is exactly the scalar one
        x = (root.input_slew - table.index_1[row]) / (table.index_1[row + 1] - table.index_1[row])
        y = (loads - index_2[column]) / (index_2[column + 1] - index_2[column])
        found = ((1 - x) * (1 - y) * corner[row][column] + x * (1 - y) * corner[row + 1][column]
                 + (1 - x) * y * corner[row][column + 1] + x * y * corner[row + 1][column + 1])
        slews = found if slews is None else numpy.maximum(slews, found)
    return slews


def slew_bound(library, root, low, high):
    """(load, slew): the driver's slower table slew over every load from low to high. A table is bilinear, so along
    the load it is linear between grid loads, and the greatest value lies at an end or at a grid load between."""
    if not low <= high:
        raise NetError(f"driver {root.cell}/{root.input_pin}: no loads from {low} to {high} F")
    inside = [load for table in driver_tables(library, root) for load in table.index_2 if low < load < high]
    points = numpy.array([low, high] + sorted(set(inside)))
    slews = driver_slews(library, root, points)
    index = int(numpy.argmax(slews))
    return float(points[index]), float(slews[index])


def extreme(victim, aggressors, own, terms, sign):
    """(mode, value) of own plus every aggressor's term, each aggressor in the direction that moves the sum the way
    of sign (+1 greatest, -1 least); an aggressor with no term stays quiet, as the first of equal modes."""
    directions = sign * numpy.sign(terms)
    value = own + float(numpy.sum(numpy.abs(terms))) * sign
    return modes.Mode(victim, tuple(zip(aggressors, (int(direction) for direction in directions)))).name, value


@dataclasses.dataclass(frozen=True)
class Extremes:
    """A victim's y1 and each sink's equivalent Elmore delay over its modes, each as (mode, value)."""

    least: tuple  # y1
    greatest: tuple  # y1
    delays: tuple  # greatest Elmore delay of each sink, in sink order


def extremes(analysis, victim):
    """The extremes of a victim from the runs' terms alone; analysis is that of the net with its pins placed."""
    trees = analysis.net.trees
    aggressors = [tree.name for tree in trees if tree.name != victim]
    runs = [analysis.index[name] for name in aggressors]
    own = analysis.index[victim]
    currents = analysis.delay.root[1, own]
    if not numpy.all(numpy.isfinite(currents)):
        raise NetError(f"net {analysis.net.name}, tree {victim}: y1 is not finite in every mode")
    least = extreme(victim, aggressors, currents[own], currents[runs], -1)
    greatest = extreme(victim, aggressors, currents[own], currents[runs], 1)

    # a sink's delay is -m1, so the greatest delay takes each aggressor the way that lowers m1
    delays = []
    for sink in analysis.net.tree(victim).sinks:
        first = analysis.delay.node[1, analysis.node(victim, sink.node)]
        if not numpy.all(numpy.isfinite(first)):
            raise NetError(f"net {analysis.net.name}, tree {victim}, sink {sink.node}: m1 is not finite in every mode")
        mode, m1 = extreme(victim, aggressors, first[own], first[runs], -1)
        delays.append((mode, -m1))
    return Extremes(least, greatest, tuple(delays))


def sink_slew(driver, delay):
    """A sink's slew from the driver's table slew and its wire's Elmore delay, as a root-sum-square."""
    return math.hypot(driver, LN9 * delay)


def violations(found, library, analysis=None):
    """Every tree as victim over all its modes: y1 against the driver's max_capacitance, the driver's output slew
    against the max_transition of every receiver on the tree, and each sink's slew against its own receiver's, each
    at its extreme. analysis, where given, is that of the net with its pins placed."""
    loaded = with_pins(found, library)
    analysis = analysis or modes.Analysis(loaded)
    found_violations = []
    for tree in loaded.trees:
        try:
            output, _, _ = library.output(tree.root.cell, tree.root.input_pin)
            limits = [library.max_transition(sink.cell, sink.pin) for sink in tree.sinks]
        except liberty.LibraryError as error:
            raise NetError(f"net {found.name}, tree {tree.name}: {error}") from None
        if output.max_capacitance is None:
            raise NetError(f"net {found.name}, tree {tree.name}: {tree.root.cell}/{output.name} has no max_capacitance")
        bounds = extremes(analysis, tree.name)
        mode, load = bounds.greatest
        if load > output.max_capacitance:
            found_violations.append(Violation(tree.name, mode, "y1", load, output.max_capacitance))
            continue
        if not limits:
            continue

        # driver slew over the y1 interval
        at, slew = slew_bound(library, tree.root, bounds.least[1], load)
        if at == load:
            where = mode
        elif at == bounds.least[1]:
            where = bounds.least[0]
        else:
            where = f"between {bounds.least[0]} and {mode}, at {at * 1e15:.4g} fF"
        if slew > min(limits):
            found_violations.append(Violation(tree.name, where, "output slew", slew, min(limits)))

        # sink slews after the wire
        for sink, limit, (sink_mode, delay) in zip(tree.sinks, limits, bounds.delays):
            value = sink_slew(slew, delay)
            if value > limit:
                found_violations.append(Violation(tree.name, sink_mode, "sink slew", value, limit, sink.node))
    return found_violations


def check_range(found, library, analysis=None):
    """Refuses a net that loads any driver past its characterised range."""
    found_violations = violations(found, library, analysis)
    if found_violations:
        raise NetError(f"net {found.name} is outside the characterised range: " + "; ".join(map(str, found_violations)))
