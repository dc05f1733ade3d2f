import dataclasses
import math

import numpy

MID, LOW, HIGH = 0.5, 0.1, 0.9
LOAD_STEP = 1e-15  # F, over which the delay slope gives the driver resistance
SMALL = 1e-3  # below this ratio OpenSTA drops a pi element, or an *RC against the driver slew
ITERATIONS = 200


class WireError(Exception):
    pass


class RampResponse:
    """Response of N(s)/D(s), with N(0) = D(0) = 1 and real poles, to a unit ramp from t = 0:
    t - m1 + sum of k exp(-p t)."""

    def __init__(self, numerator, denominator):
        numerator, denominator = numpy.poly1d(numerator), numpy.poly1d(denominator)
        roots = denominator.roots
        if numpy.any(numpy.abs(roots.imag) > 1e-9 * numpy.abs(roots.real)) or numpy.any(roots.real >= 0):
            raise WireError(f"poles {roots} are not real and negative")
        self.m1 = denominator.deriv()(0.0) - numerator.deriv()(0.0)
        self.poles = -roots.real
        slope = denominator.deriv()
        self.residues = [numerator(-pole) / (pole * pole * slope(-pole)) for pole in self.poles]

    def __call__(self, time):
        if time <= 0:
            return 0.0
        return time - self.m1 + sum(residue * math.exp(-pole * time) for residue, pole in zip(self.residues, self.poles))

    def area(self, time):
        """Integral of (u - response) from 0 to time: the charge the load has drawn through a unit resistance."""
        return self.m1 * time - sum(residue * (1 - math.exp(-pole * time)) / pole
                                    for residue, pole in zip(self.residues, self.poles))

    @property
    def slowest(self):
        return 1 / min(self.poles)


def ramp(response, start, duration):
    """The node voltage when the source ramps from 0 to 1 between start and start + duration."""
    return lambda time: (response(time - start) - response(time - start - duration)) / duration


def crossing(wave, level, low, high):
    """Time at which a rising wave crosses level between low and high."""
    return solve(lambda time: wave(time) - level, low, high, f"crossing of {level}")


def solve(function, low, high, what):
    """Root of a function that changes sign between low and high, by regula falsi with the Illinois step."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise WireError(f"{what}: no root between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(ITERATIONS):
        if at_low == at_high:
            break
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        value = function(middle)
        if value == 0 or abs(high - low) <= 1e-12 * max(abs(low), abs(high)):
            return middle
        if (value < 0) == (at_low < 0):
            low, at_low = middle, value
            at_high = at_high / 2 if side == -1 else at_high
            side = -1
        else:
            high, at_high = middle, value
            at_low = at_low / 2 if side == 1 else at_low
            side = 1
    return (low + high) / 2


def pi_response(resistance, near, pi_resistance, far, tau=0.0):
    """Ramp response at the driver pin of a source behind resistance into the pi, and with tau through one more pole."""
    denominator = [resistance * pi_resistance * far * near, resistance * (near + far) + pi_resistance * far, 1.0]
    return RampResponse([pi_resistance * far, 1.0], numpy.polymul(denominator, [tau, 1.0]) if tau else denominator)


def edges(wave, start, end):
    return crossing(wave, MID, start, end), crossing(wave, HIGH, start, end) - crossing(wave, LOW, start, end)


# DRIVER
@dataclasses.dataclass(frozen=True)
class Driver:
    branch: str  # pi, far only or capacitor
    resistance: float  # ohm
    start: float  # s, of the source ramp, from the input's 50% point
    duration: float  # s
    ceff: float  # F
    delay: float  # s, the arrival OpenSTA reports at the driver pin
    slew: float  # s, the slew OpenSTA reports at the driver pin
    pi: tuple  # near, resistance, far as OpenSTA keeps them
    response: RampResponse | None = None


def branch(delay_table, input_slew, near, pi_resistance, far):
    """OpenSTA's branch for a pi (capacitor, far only or pi) and the driver resistance it is judged against: the
    slope of the delay table over LOAD_STEP."""
    total = near + far
    resistance = math.log(2) * (delay_table.lookup(input_slew, total + LOAD_STEP, extrapolate=True)
                                - delay_table.lookup(input_slew, total, extrapolate=True)) / LOAD_STEP
    if pi_resistance == 0 or far == 0 or pi_resistance < SMALL * resistance or far < SMALL * near:
        return "capacitor", resistance
    if near < SMALL * far:
        return "far only", resistance
    return "pi", resistance


def driver(delay_table, slew_table, input_slew, near, pi_resistance, far):
    """OpenSTA's driver on a pi: a source ramp behind a resistance that matches the table delay and slew into Ceff,
    with Ceff drawing the same charge as the pi over the ramp."""
    total = near + far
    kind, resistance = branch(delay_table, input_slew, near, pi_resistance, far)
    if kind == "capacitor":
        return Driver("capacitor", resistance, 0.0, 0.0, total, delay_table.lookup(input_slew, total, extrapolate=True),
                      slew_table.lookup(input_slew, total, extrapolate=True), (total, 0.0, 0.0))
    if kind == "far only":
        start, duration = source(delay_table, slew_table, input_slew, resistance, far)
        response = pi_response(resistance, 0.0, pi_resistance, far)
        delay, slew = edges(ramp(response, start, duration), start, start + duration + 30 * response.slowest)
        return Driver("far only", resistance, start, duration, far, delay, slew, (0.0, pi_resistance, far), response)

    response = pi_response(resistance, near, pi_resistance, far)

    def charge(ceff):
        start, duration = source(delay_table, slew_table, input_slew, resistance, ceff)
        window = min(slew_table.lookup(input_slew, ceff, extrapolate=True) / (HIGH - LOW), 1.4 * duration)
        tau = resistance * ceff
        return response.area(window) - tau * (window - tau * (1 - math.exp(-window / tau)))

    ceff = solve(charge, SMALL * total, total, "Ceff")
    start, duration = source(delay_table, slew_table, input_slew, resistance, ceff)
    _, slew = edges(ramp(response, start, duration), start, start + duration + 30 * response.slowest)
    return Driver("pi", resistance, start, duration, ceff, delay_table.lookup(input_slew, ceff, extrapolate=True), slew,
                  (near, pi_resistance, far), response)


def source(delay_table, slew_table, input_slew, resistance, ceff):
    """Start and duration of the source ramp whose response on resistance and ceff crosses 50% at the table delay
    and 10% half a table slew earlier."""
    delay = delay_table.lookup(input_slew, ceff, extrapolate=True)
    slew = slew_table.lookup(input_slew, ceff, extrapolate=True)
    tau = resistance * ceff

    def rise_time(duration):
        return (pole_crossing(MID, tau, duration) - pole_crossing(LOW, tau, duration)
                - slew * (MID - LOW) / (HIGH - LOW))

    duration = solve(rise_time, 1e-6 * slew, 4 * slew / (HIGH - LOW), "source ramp")
    return delay - pole_crossing(MID, tau, duration), duration


def pole_crossing(level, tau, duration):
    """Time at which one pole tau, driven by a ramp from 0 to 1 over duration, crosses level.

    After the ramp the response is 1 - (tau / D)(e^(D / tau) - 1) e^(-t / tau), which is solved in logarithms to keep
    e^(D / tau) in range; during it, t - tau (1 - e^(-t / tau)) = level D is convex and rising, so Newton's method
    from t = D falls onto the root from above."""
    if not 0 < level < 1 or not tau > 0 or not duration > 0:
        raise WireError(f"no crossing of {level} for a pole of {tau:.4g} s and a ramp of {duration:.4g} s")
    ratio = duration / tau
    at_end = 1 - (1 - math.exp(-ratio)) / ratio
    if level > at_end:
        return tau * (ratio + math.log(1 / ratio) + math.log1p(-math.exp(-ratio)) - math.log(1 - level))
    time = duration
    for _ in range(ITERATIONS):
        step = (time - tau * (1 - math.exp(-time / tau)) - level * duration) / (1 - math.exp(-time / tau))
        time -= step
        if abs(step) <= 1e-14 * time:
            return time
    raise WireError(f"crossing of {level} during a {duration:.4g} s ramp into {tau:.4g} s does not converge")


# WIRE
def wire(found, tau):
    """Wire delay and load slew that OpenSTA gives a receiver whose *RC is tau."""
    if found.branch == "capacitor" or tau == 0 or tau < SMALL * found.slew:
        return tau, found.slew
    near, pi_resistance, far = found.pi
    driven = ramp(found.response, found.start, found.duration)
    loaded = pi_response(found.resistance, near, pi_resistance, far, tau)
    end = found.start + found.duration + 30 * loaded.slowest
    driver_mid = crossing(driven, MID, found.start, end)
    load_mid, load_slew = edges(ramp(loaded, found.start, found.duration), found.start, end)
    delay = load_mid - driver_mid
    return (delay if delay >= 0 else tau), max(load_slew, found.slew)
