import dataclasses
import math

from .. import wire_delay
from ..rc import NetError

ZERO = 1e-9  # relative: a difference this close to 0 is rounding, and taken as 0
CORNER_MIDDLE = 2e-4  # of y1: the capacitance behind the trunk at the capacitor corner
CORNER_FAR = 5e-4  # of y1: the far side that OpenSTA's reduction may see there, half its 1e-3 branch point
EVALUATIONS = 10  # of the one-dimensional solve along the feasible boundary
FLOOR = 1e-12  # s, least figure that a move's shift is taken relative to
GOLDEN = (math.sqrt(5) - 1) / 2


class Infeasible(NetError):
    pass


# TARGET
@dataclasses.dataclass(frozen=True)
class Target:
    """The reduced load a driver must see: the driving-point moments of its pi model, pins included, and one Elmore
    delay per load, at the pin."""
    moments: tuple  # y1 (F), y2 (F s), y3 (F s^2)
    delays: tuple  # s, per load
    pins: tuple  # F, per load, the capacitance the network is solved with
    receivers: tuple = ()  # per load, a receiver model whose C1 + C2 is the load's pin, or none for lumped pins

    def check(self, where):
        y1, y2, y3 = self.moments
        values = [y1, y2, y3, *self.delays, *self.pins]
        if not all(math.isfinite(value) for value in values):
            raise NetError(f"{where}: the reduced model is not finite")
        if y1 <= 0 or y2 > 0 or y3 < 0 or any(value < 0 for value in self.delays) or any(value <= 0 for value in self.pins):
            raise NetError(f"{where}: the reduced model has a value of the wrong sign (y1 {y1 / 1e-15:.6g} fF, "
                           f"y2 {y2 / 1e-27:.6g} fF ps, y3 {y3 / 1e-39:.6g} fF ps^2, delays "
                           f"{', '.join(f'{value / 1e-12:.6g}' for value in self.delays)} ps)")
        if y1 < sum(self.pins) * (1 - ZERO):
            raise NetError(f"{where}: y1 of {y1 / 1e-15:.6g} fF is below its pins' {sum(self.pins) / 1e-15:.6g} fF")
        check_receivers(self.receivers, self.pins, where)


def check_receivers(receivers, pins, where):
    """Receiver models, where given, are one a load, each with C1 + C2 equal to the load's pin."""
    if not receivers:
        return
    if len(receivers) != len(pins):
        raise NetError(f"{where}: {len(receivers)} receiver models for {len(pins)} loads")
    for index, (model, pin) in enumerate(zip(receivers, pins)):
        values = (model.near, model.resistance, model.far)
        if not all(math.isfinite(value) and value >= 0 for value in values) or (model.far > 0) != (model.resistance > 0):
            raise NetError(f"{where}: the receiver model of load {index + 1} is not a C1, R_r and C2 of the right sign")
        if abs(model.total - pin) > ZERO * pin:
            raise NetError(f"{where}: the receiver model of load {index + 1} holds {model.total / 1e-15:.6g} fF against "
                           f"the {pin / 1e-15:.6g} fF that the load is solved with")


def of_pi(pi, delays, pins, receivers=()):
    """The target whose moments are those of a pi model, as OpenSTA times it."""
    return Target((pi.near + pi.far, -pi.resistance * pi.far ** 2, pi.resistance ** 2 * pi.far ** 3), tuple(delays),
                  tuple(pins), tuple(receivers))


def shielded(w, q, receivers, delays):
    """W and Q with each receiver's C2 at tau beyond its pin: C2 tau more in W and 2 C2 T tau + C2 tau^2 in Q."""
    for model, delay in zip(receivers, delays):
        w += model.far * model.tau
        q += model.far * model.tau * (2 * delay + model.tau)
    return w, q


def sums(target):
    """S, W and Q: the sums of P_k, P_k T_k and P_k T_k^2 over the loads, with the receivers' C2 terms."""
    pins, delays = target.pins, target.delays
    w, q = shielded(sum(pin * delay for pin, delay in zip(pins, delays)),
                    sum(pin * delay * delay for pin, delay in zip(pins, delays)), target.receivers, delays)
    return sum(pins), w, q


def excess(target):
    """A and B: what the target's y2 and y3 hold beyond the loads."""
    _, y2, y3 = target.moments
    _, w, q = sums(target)
    return -y2 - w, y3 - q


# NETWORK
@dataclasses.dataclass(frozen=True)
class Network:
    """Driver node with C_drv, a trunk resistor to an inner node with C_mid, and one resistor per load, from the inner
    node or from the driver node. A load with a receiver model holds C1 at its pin and C2 behind R_r."""
    drive: float  # F, wire alone
    trunk: float  # ohm, 0 where there is no inner node
    middle: float  # F
    branches: tuple  # (on the inner node, ohm) per load
    pins: tuple  # F, per load
    placement: str = "exact"  # exact, capacitor corner or boundary
    arrival_shift: float = 0.0  # s, largest receiver-arrival move from the target in our OpenSTA relation
    slew_shift: float = 0.0  # s, largest load-slew move
    receivers: tuple = ()  # per load, its receiver model, or none for lumped pins

    @property
    def inner(self):
        return self.trunk * (self.middle + sum(pin for (on_inner, _), pin in zip(self.branches, self.pins) if on_inner))

    @property
    def delays(self):
        x = self.inner
        return tuple((x if on_inner else 0.0) + resistance * pin for (on_inner, resistance), pin in zip(self.branches, self.pins))

    @property
    def moments(self):
        """y1 to y3 from the node sums: C_i, C_i T_i and C_i T_i^2."""
        x, delays = self.inner, self.delays
        w, q = shielded(self.middle * x + sum(pin * delay for pin, delay in zip(self.pins, delays)),
                        self.middle * x * x + sum(pin * delay * delay for pin, delay in zip(self.pins, delays)),
                        self.receivers, delays)
        return self.drive + self.middle + sum(self.pins), -w, q

    def pi(self):
        return reduction(self.moments)

    @property
    def moved(self):
        return self.placement != "exact"


def reduction(moments):
    """OpenSTA's pi of a tree's y1 to y3 (near, resistance, far), with its capacitive load where y2 and y3 vanish."""
    y1, y2, y3 = moments
    if y2 == 0 and y3 == 0:
        return y1, 0.0, 0.0
    far = y2 * y2 / y3
    return y1 - far, -y3 * y3 / y2 ** 3, far


def build(target, middle, x):
    """The network with C_mid at trunk delay x; loads whose delay is below x hang from the driver node. With no
    C_mid or no trunk delay there is no inner node, and every load hangs from the driver node."""
    y1 = target.moments[0]
    total, _, _ = sums(target)
    if middle <= 0 or x <= 0:
        middle, x = 0.0, 0.0
    branches = []
    for delay, pin in zip(target.delays, target.pins):
        on_inner = x > 0 and delay >= x
        branches.append((on_inner, ((delay - x) if on_inner else delay) / pin))
    inner_pins = sum(pin for (on_inner, _), pin in zip(branches, target.pins) if on_inner)
    trunk = x / (middle + inner_pins) if x else 0.0

    # rounding can leave C_drv a few parts in 1e9 below 0 on the boundary
    drive = y1 - total - middle
    if -ZERO * y1 <= drive < 0:
        drive = 0.0
    return Network(drive, trunk, middle, tuple(branches), target.pins, receivers=target.receivers)


def exact(target):
    """The network that carries the target exactly, or None where none exists: that is where A < 0, B < 0 or
    A^2 > (y1 - S) B."""
    y1, y2, y3 = target.moments
    total, _, _ = sums(target)
    a, b = excess(target)
    spare = y1 - total
    a = 0.0 if abs(a) <= ZERO * abs(y2) else a
    b = 0.0 if abs(b) <= ZERO * abs(y3) else b
    if a == 0 and b == 0:
        return build(target, 0.0, 0.0)
    if a <= 0 or b <= 0 or a * a > spare * b * (1 + ZERO):
        return None
    return build(target, min(a * a / b, spare), b / a)


# MOVES
@dataclasses.dataclass(frozen=True)
class Driving:
    """Our OpenSTA relation for one driver: its delay and slew tables per output edge and its input slew."""
    tables: dict  # edge: (delay table, slew table)
    input_slew: float
    edge_pins: dict = dataclasses.field(default_factory=dict)  # edge: the loads' Liberty capacitance for that edge (F)

    def steady(self, network):
        """Whether OpenSTA takes the same branch for the network when it adds each pin's Liberty value for the edge
        in place of the value the network was solved with, as it does with a file for users, which holds no receiver
        model."""
        for edge, pins in self.edge_pins.items():
            delay_table, _ = self.tables[edge]
            solved = wire_delay.branch(delay_table, self.input_slew, *network.pi())[0]
            user = dataclasses.replace(network, pins=tuple(pins), receivers=())
            added = wire_delay.branch(delay_table, self.input_slew, *user.pi())[0]
            if solved != added:
                return False
        return True

    def times(self, pi, delays):
        """Receiver arrival and load slew at each load, per edge, from the driver's input."""
        found = {}
        for edge, (delay_table, slew_table) in self.tables.items():
            model = wire_delay.driver(delay_table, slew_table, self.input_slew, *pi)
            found[edge] = [(model.delay + wire, slew) for wire, slew in (wire_delay.wire(model, delay) for delay in delays)]
        return found


def shifts(target_times, times):
    """The largest receiver-arrival and load-slew moves, and the cost: the largest of either, relative to the
    target's figure or to FLOOR where that is smaller, because a slow input can give a driver a delay near 0."""
    arrival = slew = cost = 0.0
    for edge, pairs in target_times.items():
        for (target_arrival, target_slew), (found_arrival, found_slew) in zip(pairs, times[edge]):
            arrival = max(arrival, abs(found_arrival - target_arrival))
            slew = max(slew, abs(found_slew - target_slew))
            cost = max(cost, abs(found_arrival - target_arrival) / max(abs(target_arrival), FLOOR),
                       abs(found_slew - target_slew) / max(abs(target_slew), FLOOR))
    return arrival, slew, cost


def corner(target, driving):
    """The capacitor corner: C_mid small and far enough out that OpenSTA's reduction sees a far side below 1e-3 of
    the near one, so that it times the tree as the capacitor y1 with every load at its own delay."""
    y1 = target.moments[0]
    total, w, q = sums(target)
    middle = min(CORNER_MIDDLE * y1, (y1 - total) / 2)
    if middle <= 0:
        raise Infeasible(f"y1 of {y1 / 1e-15:.6g} fF holds no wire beside its pins, so no capacitor corner exists")
    far = CORNER_FAR * y1

    # (C_mid x + W)^2 = far (C_mid x^2 + Q), whose larger root bounds x from below
    a, b, c = middle * (middle - far), 2 * middle * w, w * w - far * q
    x = 0.0 if c <= 0 else 2 * (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    network = build(target, middle, max(x, 2 * max(target.delays), 1e-15))
    near, _, found_far = network.pi()
    if not found_far < 1e-3 * near:
        raise Infeasible(f"the capacitor corner leaves a far side of {found_far / 1e-15:.4g} fF")
    try:
        arrival, slew, _ = shifts(driving.times(reduction(target.moments), target.delays),
                                  driving.times(network.pi(), network.delays))
    except wire_delay.WireError as error:
        raise Infeasible(f"the capacitor corner cannot be timed: {error}") from None
    return dataclasses.replace(network, placement="capacitor corner", arrival_shift=arrival, slew_shift=slew)


def boundary(target, driving, evaluations=EVALUATIONS):
    """The feasible network nearest the target in receiver arrival and load slew, found along the boundary C_drv = 0
    (all of the wire capacitance at the inner node) by a golden-section search over the trunk delay x."""
    y1 = target.moments[0]
    total, _, _ = sums(target)
    spare = y1 - total
    if spare <= 0:
        raise Infeasible(f"y1 of {y1 / 1e-15:.6g} fF holds no wire beside its pins")
    try:
        wanted = driving.times(reduction(target.moments), target.delays)
    except wire_delay.WireError as error:
        raise Infeasible(f"the target itself cannot be timed: {error}") from None
    near, resistance, far = reduction(target.moments)
    high = 4 * max(max(target.delays), resistance * far)

    # a point where the pins' rise or fall value would flip OpenSTA's branch is passed over, because a file for
    # users would then be timed on the other side of a step of several ps
    seen = {}

    def cost(x):
        network = build(target, spare, x)
        try:
            found = driving.times(network.pi(), network.delays)
        except wire_delay.WireError:
            return math.inf
        steady = driving.steady(network)
        seen[x] = (not steady, network, *shifts(wanted, found))
        return seen[x][4] if steady else math.inf

    # golden section, with the lumped end tried as well
    cost(0.0)
    low, top = 0.0, high
    inner_low, inner_high = top - GOLDEN * (top - low), low + GOLDEN * (top - low)
    cost_low, cost_high = cost(inner_low), cost(inner_high)
    for _ in range(evaluations - 3):
        if cost_low <= cost_high:
            top, inner_high, cost_high = inner_high, inner_low, cost_low
            inner_low = top - GOLDEN * (top - low)
            cost_low = cost(inner_low)
        else:
            low, inner_low, cost_low = inner_low, inner_high, cost_high
            inner_high = low + GOLDEN * (top - low)
            cost_high = cost(inner_high)
    if not seen:
        raise Infeasible("no point of the feasible boundary could be timed")
    _, network, arrival, slew, _ = min(seen.values(), key=lambda item: (item[0], item[4]))
    return dataclasses.replace(network, placement="boundary", arrival_shift=arrival, slew_shift=slew)


def solve(target, driving, where):
    """The written network of a target: exact where one exists, else the capacitor corner for a capacitor target
    and the boundary's best point for any other. No value of it is negative."""
    target.check(where)
    try:
        network = exact(target)
        if network is None:
            near, resistance, far = reduction(target.moments)
            if resistance == 0 or far < wire_delay.SMALL * near:
                network = corner(target, driving)
            else:
                network = boundary(target, driving)
    except Infeasible as error:
        raise NetError(f"{where}: {error}") from None
    values = [network.drive, network.trunk, network.middle, *(resistance for _, resistance in network.branches)]
    if min(values) < 0:
        raise NetError(f"{where}: the network has a negative value")
    return network
