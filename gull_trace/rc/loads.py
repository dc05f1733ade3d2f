import dataclasses
import functools
import itertools

import numpy

from .. import library as liberty
from . import NetError, modes


def with_pins(found, library):
    """The net with each receiver's pin capacitance from our Liberty on its sink node.

    A net whose node capacitances already hold the pins is returned as it is."""
    if found.pin_capacitance == "in_nodes":
        return found
    trees = []
    for tree in found.trees:
        capacitance = dict(tree.nodes)
        for sink in tree.sinks:
            try:
                capacitance[sink.node] += library.input_capacitance(sink.cell, sink.pin)
            except liberty.LibraryError as error:
                raise NetError(f"net {found.name}, tree {tree.name}, sink {sink.node}: {error}") from None
        trees.append(dataclasses.replace(tree, nodes=tuple((node, capacitance[node]) for node, _ in tree.nodes)))
    return dataclasses.replace(found, trees=tuple(trees), pin_capacitance="in_nodes")


def uniform(found, victim, word):
    """The mode of a victim with every aggressor quiet, switching the same way or the opposite way."""
    return modes.Mode(victim, tuple((tree.name, modes.DIRECTIONS[word]) for tree in found.trees if tree.name != victim))


# RANGE
@dataclasses.dataclass(frozen=True)
class Violation:
    tree: str
    mode: str
    figure: str  # y1 or output slew
    value: float
    limit: float

    def __str__(self):
        scale, unit = (1e15, "fF") if self.figure == "y1" else (1e12, "ps")
        limit = "max_capacitance" if self.figure == "y1" else "max_transition"
        return (f"tree {self.tree}, mode {self.mode}: {self.figure} {self.value * scale:.4g} {unit} "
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


def driver_slews(library, root, loads):
    """The driver's slower output edge at each load, with the same arithmetic as Table.lookup.

    A load below the table's first point is extrapolated along the first interval, as OpenSTA does, because the
    same-mode load of a short aggressor tree can fall below INVx2's first point of 1.44 fF."""
    try:
        _, _, tables = library.output(root.cell, root.input_pin)
    except liberty.LibraryError as error:
        raise NetError(f"driver {root.cell}/{root.input_pin}: {error}") from None
    slews = None
    for name in ("rise_transition", "fall_transition"):
        table = tables[name]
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


@functools.cache
def choices(count):
    """The directions of count aggressors in every mode, one row a mode, in the order of modes.modes."""
    order = [modes.DIRECTIONS[word] for word in ("quiet", "same", "opposite")]
    return numpy.array(list(itertools.product(order, repeat=count)), dtype=numpy.int64).reshape(3 ** count, count)


def mode_loads(analysis, victim):
    """y1 of a victim in each of its modes, with the aggressors and the direction rows of the modes.

    y1 is linear in each aggressor's direction, so every mode is one weighted sum of the runs' root currents. The sum
    takes the runs in net order, as Analysis.driving_point does, which keeps each value exactly that of the mode."""
    trees = analysis.net.trees
    aggressors = [tree.name for tree in trees if tree.name != victim]
    directions = choices(len(aggressors))
    column = dict(zip(aggressors, directions.T))
    currents = analysis.delay.root[1, analysis.index[victim]]
    y1 = numpy.zeros(len(directions))
    for tree in trees:
        y1 = y1 + (1 if tree.name == victim else column[tree.name]) * currents[analysis.index[tree.name]]
    if not numpy.all(numpy.isfinite(y1)):
        raise NetError(f"net {analysis.net.name}, tree {victim}: y1 is not finite in every mode")
    return aggressors, directions, y1


def worst_mode(victim, aggressors, directions, values):
    """The (mode, value) of greatest value; the first mode of equal ones, as worst takes it."""
    index = int(numpy.argmax(values))
    mode = modes.Mode(victim, tuple(zip(aggressors, (int(direction) for direction in directions[index]))))
    return mode.name, float(values[index])


def violations(found, library, analysis=None):
    """Every tree as victim in every mode: y1 against the driver's max_capacitance, then its output slew against the
    max_transition of every receiver on the tree, each at the worst mode. analysis, where given, is that of the net
    with its pins placed."""
    loaded = with_pins(found, library)
    analysis = analysis or modes.Analysis(loaded)
    found_violations = []
    for tree in loaded.trees:
        try:
            output, _, _ = library.output(tree.root.cell, tree.root.input_pin)
            limit_slew = min(library.max_transition(sink.cell, sink.pin) for sink in tree.sinks) if tree.sinks else None
        except liberty.LibraryError as error:
            raise NetError(f"net {found.name}, tree {tree.name}: {error}") from None
        if output.max_capacitance is None:
            raise NetError(f"net {found.name}, tree {tree.name}: {tree.root.cell}/{output.name} has no max_capacitance")
        aggressors, directions, y1 = mode_loads(analysis, tree.name)
        mode, load = worst_mode(tree.name, aggressors, directions, y1)
        if load > output.max_capacitance:
            found_violations.append(Violation(tree.name, mode, "y1", load, output.max_capacitance))
            continue
        if limit_slew is not None:
            mode, slew = worst_mode(tree.name, aggressors, directions, driver_slews(library, tree.root, y1))
            if slew > limit_slew:
                found_violations.append(Violation(tree.name, mode, "output slew", slew, limit_slew))
    return found_violations


def check_range(found, library, analysis=None):
    """Refuses a net that loads any driver past its characterised range."""
    found_violations = violations(found, library, analysis)
    if found_violations:
        raise NetError(f"net {found.name} is outside the characterised range: " + "; ".join(map(str, found_violations)))
