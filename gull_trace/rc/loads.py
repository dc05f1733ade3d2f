import dataclasses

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
    _, _, tables = library.output(root.cell, root.input_pin)
    try:
        return max(tables[name].lookup(root.input_slew, load) for name in ("rise_transition", "fall_transition"))
    except liberty.LibraryError as error:
        raise NetError(f"driver {root.cell}/{root.input_pin}: {error}") from None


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
        loads = [(mode.name, analysis.driving_point(mode)[1]) for mode in modes.modes(loaded, tree.name)]
        mode, y1 = worst(loads)
        if y1 > output.max_capacitance:
            found_violations.append(Violation(tree.name, mode, "y1", y1, output.max_capacitance))
            continue
        if limit_slew is not None:
            mode, slew = worst([(name, driver_slew(library, tree.root, load)) for name, load in loads])
            if slew > limit_slew:
                found_violations.append(Violation(tree.name, mode, "output slew", slew, limit_slew))
    return found_violations


def check_range(found, library, analysis=None):
    """Refuses a net that loads any driver past its characterised range."""
    found_violations = violations(found, library, analysis)
    if found_violations:
        raise NetError(f"net {found.name} is outside the characterised range: " + "; ".join(map(str, found_violations)))
