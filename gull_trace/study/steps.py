import dataclasses

import numpy

from .. import spice
from ..rc import modes
from . import ac

SETTLE = 50  # stop time in tau_max
RAMP = 1e-6  # step edge in tau_max
RELTOL = 1e-6


@dataclasses.dataclass(frozen=True)
class Case:
    mode: modes.Mode
    held: bool = False  # victim quiet, its root held through its holding resistance

    @property
    def name(self):
        return f"victim {self.mode.victim} " + (f"held, aggressors {self.mode.name}" if self.held else self.mode.name)

    def direction(self, tree):
        return 0 if self.held and tree == self.mode.victim else self.mode.direction(tree)


def cases(net):
    """Every mode of every tree as victim, and the glitch modes of each victim that has a holding resistance."""
    found = []
    for tree in net.trees:
        every = modes.modes(net, tree.name)
        found += [Case(mode) for mode in every]
        if tree.root.holding_resistance:
            found += [Case(mode, held=True) for mode in every if any(direction for _, direction in mode.directions)]
    return found


def engine_case(analysis, case):
    """The engine's figure of every node for the case: equivalent Elmore delay where its tree switches, glitch area
    (m1) where it is quiet."""
    if case.held:
        first = analysis.glitch(case.mode)[1]
        return {key: (-first[column] / case.direction(key[0]) if case.direction(key[0]) else first[column])
                for column, key in enumerate(analysis.places())}
    delays, areas = analysis.elmore(case.mode)
    return delays | areas


def magnitude(analysis, case):
    """Sum of the magnitudes of the first moments that the case superposes at each node."""
    result = analysis.holding(case.mode.victim) if case.held else analysis.delay
    total = 0.0
    for tree in analysis.net.trees:
        if case.direction(tree.name):
            total = total + numpy.abs(analysis.run(tree.name, result)[1])
    return total


def deck(analysis, case, tau, runs_folder="build/runs", sections=ac.SECTIONS):
    text, names = ac.network(analysis, sections)
    ramp = ac.number(RAMP * tau)
    levels = {1: f"pwl(0 0 {ramp} 1)", -1: f"pwl(0 1 {ramp} 0)", 0: "dc 0"}
    sources = []
    for position, tree in enumerate(analysis.net.trees):
        held = case.held and tree.name == case.mode.victim
        sources += ac.root_source(tree, position, names, levels[case.direction(tree.name)], held=held)
    outputs = " ".join(f"v({name})" for name in names.values())
    return spice.deck("rc_step", {}, runs_folder, None, network=text, sources="\n".join(sources), outputs=outputs,
                      t_step=ac.number(SETTLE * tau / 1000), t_stop=ac.number(SETTLE * tau), reltol=RELTOL)


def read(folder, count):
    found = ac.table(folder / "tran.data", 1 + count, 3)
    return found[:, 0], found[:, 1:]


def integrals(time, voltages, swings, sources):
    """Each switching node's integral of (v_source - v) over its own swing, and each quiet node's integral of v.

    Against the source's own ramp the integral is the equivalent Elmore delay exactly, so the ramp adds nothing."""
    found = numpy.zeros(voltages.shape[1])
    for column in range(voltages.shape[1]):
        if swings[column]:
            found[column] = numpy.trapezoid((voltages[:, sources[column]] - voltages[:, column]) / swings[column], time)
        else:
            found[column] = numpy.trapezoid(voltages[:, column], time)
    return found


def compare(analysis, case, results):
    """Points of one case: every place that is not an ideal source, against -m1 over its swing or, quiet, m1.

    A place's error is taken relative to the sum of the magnitudes of the runs superposed there, because the glitch
    area of a node between two aggressors switching opposite ways can cancel to nearly zero. results are the runs at
    SECTIONS and twice as many sections a line."""
    figures, scales = engine_case(analysis, case), magnitude(analysis, case)
    nodes = analysis.places()
    roots = {tree.name: nodes.index((tree.name, tree.root.node)) for tree in analysis.net.trees}
    swings = [case.direction(tree) for tree, _ in nodes]
    found = []
    for result in results:
        time, voltages = read(result.folder, len(nodes))
        found.append(integrals(time, voltages, swings, [roots[tree] for tree, _ in nodes]))
    found = ac.extrapolate(*found)

    points = []
    for column, (tree, node) in enumerate(nodes):
        held = case.held and tree == case.mode.victim
        if node == analysis.net.tree(tree).root.node and not held:
            continue
        scale = float(scales[column]) or float(numpy.max(scales))
        points.append(ac.Point(analysis.net.name, case.name, f"{tree}/{node}", 1, float(figures[(tree, node)]),
                               float(found[column]), scale))
    return points
