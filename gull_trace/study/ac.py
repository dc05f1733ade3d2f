import dataclasses
import math
import warnings

import numpy

from .. import spice
from ..rc import net as nets

POINTS = 50  # per decade
BAND = (1e-3, 1e-2)  # omega times tau_max
HIGHEST = 7  # m0 to m7 are fitted, m1 to m3 judged
JUDGED = (1, 2, 3)
SECTIONS = 16  # pi sections a line in the coarse reference, twice as many in the fine one


class ProofError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    driven: str  # tree whose root carries the source
    held: str | None = None  # tree whose root reaches ground through its holding resistance

    @property
    def name(self):
        return f"{self.driven} driven" + (f", {self.held} held" if self.held else "")


def runs(net):
    """One run per driven root, and one more for each other root that has a holding resistance."""
    found = [Run(tree.name) for tree in net.trees]
    for holder in net.trees:
        if holder.root.holding_resistance:
            found += [Run(tree.name, holder.name) for tree in net.trees if tree is not holder]
    return found


def engine_run(analysis, run):
    """Node moments (orders by nodes) and driving-point moments of one run, from the engine."""
    result = analysis.holding(run.held) if run.held else analysis.delay
    driven = analysis.index[run.driven]
    return analysis.run(run.driven, result), result.root[:, driven, driven]


def tau_max(analysis):
    """The slowest time constant of the coupled set, the largest m2/m1 of any node in any run."""
    largest = 0.0
    for run in runs(analysis.net):
        node, _ = engine_run(analysis, run)
        first, second = node[1], node[2]
        usable = first != 0
        if usable.any():
            largest = max(largest, float(numpy.max(numpy.abs(second[usable] / first[usable]))))
    if not largest > 0:
        raise ProofError(f"net {analysis.net.name}: no node has a first moment, so the band cannot be set")
    return largest


# NETLIST
def number(value):
    return format(float(value), ".17g")


def network(analysis, sections=SECTIONS):
    """Resistors, grounded and coupling capacitors of a net with its lines cut into sections; place k of
    analysis.places() is x<k>, and the interior nodes of the lines follow."""
    lumped = nets.sectioned(analysis.net, sections)
    names = {key: f"x{position}" for position, key in enumerate(analysis.places())}
    spice_nodes = {}
    for tree, place in names:
        node, _, z = place.partition("@")
        step = float(z) * sections if z else 0
        if step != round(step):
            raise ProofError(f"{tree}/{place}: no section end lies there when a line has {sections} sections")
        spice_nodes[(tree, nets.section_node(analysis.net.tree(tree).edge(node), round(step), sections)
                     if z else node)] = names[(tree, place)]
    for tree in lumped.trees:
        for node, _ in tree.nodes:
            spice_nodes.setdefault((tree.name, node), f"x{len(spice_nodes)}")

    cards = ["* NETWORK", f"* lines in {sections} sections"] + [f"* {name} {tree}/{node}" for (tree, node), name in names.items()]
    return "\n".join(cards + element_cards(lumped, spice_nodes)), names


def element_cards(lumped, spice_nodes):
    """Resistors, grounded and coupling capacitors of a lumped net, its nodes by (tree, node) in spice_nodes."""
    cards = []
    for tree in lumped.trees:
        for edge in tree.edges:
            cards.append(f"r{spice_nodes[(tree.name, edge.child)]} {spice_nodes[(tree.name, edge.parent)]} "
                         f"{spice_nodes[(tree.name, edge.child)]} {number(edge.resistance)}")
        for node, capacitance in tree.nodes:
            if capacitance > 0:
                cards.append(f"c{spice_nodes[(tree.name, node)]} {spice_nodes[(tree.name, node)]} 0 {number(capacitance)}")
    for position, coupling in enumerate(lumped.couplings):
        cards.append(f"cc{position} {spice_nodes[coupling.first]} {spice_nodes[coupling.second]} {number(coupling.capacitance)}")
    return cards


def root_source(tree, position, names, value, held=False):
    """A root's source; a held root reaches it through the tree's holding resistance."""
    root = names[(tree.name, tree.root.node)]
    if not held:
        return [f"v{position} {root} 0 {value}"]
    return [f"v{position} h{position} 0 {value}", f"rh{position} h{position} {root} {number(tree.root.holding_resistance)}"]


def deck(analysis, run, tau, runs_folder="build/runs", sections=SECTIONS):
    text, names = network(analysis, sections)
    sources = []
    for position, tree in enumerate(analysis.net.trees):
        value = "dc 0 ac 1" if tree.name == run.driven else "dc 0 ac 0"
        sources += root_source(tree, position, names, value, held=tree.name == run.held)
    driven = analysis.index[run.driven]
    outputs = " ".join(f"vr({name}) vi({name})" for name in names.values())
    outputs += f" real(v{driven}#branch) imag(v{driven}#branch)"
    low, high = (edge / (2 * math.pi * tau) for edge in BAND)
    return spice.deck("rc_ac", {}, runs_folder, None, network=text, sources="\n".join(sources), outputs=outputs,
                      points=POINTS, f_start=number(low), f_stop=number(high))


def table(path, columns, points):
    """A wrdata table without its header line."""
    try:
        with warnings.catch_warnings():
            # an empty file is a warning to numpy and a failed run to us
            warnings.simplefilter("error")
            found = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise ProofError(f"{path}: cannot read: {error}") from None
    if found.shape[1] != columns or len(found) < points:
        raise ProofError(f"{path}: {found.shape[1]} columns and {len(found)} points, expected {columns} columns "
                         f"and at least {points} points")
    return found


def read(folder, count):
    """Frequency, node voltages (points by nodes) and the driving-point admittance from a run's ac.data."""
    found = table(folder / "ac.data", 3 + 2 * count, 2 * (HIGHEST + 1))
    voltages = found[:, 1:1 + 2 * count:2] + 1j * found[:, 2:2 + 2 * count:2]
    admittance = -(found[:, -2] + 1j * found[:, -1])
    return found[:, 0], voltages, admittance


# FIT
def fit_moments(omega, values, tau, highest=HIGHEST):
    """Moments m0 to m(highest) of each column of values, H(j omega) = sum of m_k (j omega)^k, by least squares.

    Re H holds the even moments with alternating signs and Im H the odd ones. w is scaled by tau and by the top of the
    band, so that every column of the fit is of order one."""
    omega = numpy.asarray(omega, dtype=float)
    values = numpy.asarray(values).reshape(len(omega), -1)
    scale = float(numpy.max(omega)) * tau
    unit = omega * tau / scale
    moments = numpy.zeros((highest + 1, values.shape[1]))
    for part, orders in ((values.real, range(0, highest + 1, 2)), (values.imag, range(1, highest + 1, 2))):
        orders = list(orders)
        columns = numpy.stack([(-1) ** (order // 2) * unit ** order for order in orders], axis=1)
        solution, *_ = numpy.linalg.lstsq(columns, part, rcond=None)
        for row, order in enumerate(orders):
            moments[order] = solution[row] * (tau / scale) ** order
    return moments


# COMPARISON
@dataclasses.dataclass(frozen=True)
class Point:
    net: str
    run: str
    place: str  # tree/node, or the driving point
    order: int
    engine: float
    spice: float
    scale: float  # what the difference is taken relative to

    @property
    def error(self):
        return abs(self.spice - self.engine) / self.scale


def worst(points):
    if not points:
        raise ProofError("no moment was compared")
    return max(points, key=lambda point: point.error)


def extrapolate(coarse, fine):
    """The sectioned references at N and 2N sections with the 1/N^2 term of their error taken out."""
    return (4 * fine - coarse) / 3


def fitted(analysis, tau, result):
    frequency, voltages, admittance = read(result.folder, len(analysis.places()))
    omega = 2 * math.pi * frequency
    return fit_moments(omega, voltages, tau), fit_moments(omega, admittance, tau)[:, 0]


def compare(analysis, run, tau, results):
    """Points of one run: every place that is not an ideal source, and the driving point, orders 1 to 3.

    results are the runs at SECTIONS and twice as many sections a line, which are one run for a lumped net."""
    node, driving = engine_run(analysis, run)
    (coarse, coarse_driving), (fine, fine_driving) = (fitted(analysis, tau, result) for result in results)
    fitted_node, fitted_driving = extrapolate(coarse, fine), extrapolate(coarse_driving, fine_driving)

    sources = {(tree.name, tree.root.node) for tree in analysis.net.trees if tree.name != run.held}
    points = []
    for order in JUDGED:
        # a node the run leaves untouched is judged against the largest moment of the run
        scale = float(numpy.max(numpy.abs(node[order])))
        for column, key in enumerate(analysis.places()):
            if key in sources:
                continue
            engine = float(node[order, column])
            points.append(Point(analysis.net.name, run.name, "/".join(key), order, engine, float(fitted_node[order, column]),
                                abs(engine) or scale))
        points.append(Point(analysis.net.name, run.name, "driving point", order, float(driving[order]),
                            float(fitted_driving[order]), abs(float(driving[order]))))
    return points
