import math

import pytest

from gull_trace import wire_delay
from gull_trace.rc import NetError, modes
from gull_trace.write import network

FEMTO, PICO = 1e-15, 1e-12
LOADS = (("INVx1_ASAP7_75t_R", "A"), ("NAND2xp5_ASAP7_75t_R", "B"))
DELAYS = (2.0, 10.0)  # ps
SPARE = 5.0  # fF of wire beside the pins


@pytest.fixture(scope="module")
def pins(tt):
    return tuple(tt.input_capacitance(cell, pin) for cell, pin in LOADS)


@pytest.fixture(scope="module")
def driving(tt):
    _, _, tables = tt.output("INVx1_ASAP7_75t_R", "A")
    return network.Driving({edge: (tables[f"cell_{edge}"], tables[f"{edge}_transition"]) for edge in ("rise", "fall")}, 20 * PICO)


def target(pins, a, b, delays=DELAYS):
    """The target whose excess over the loads is A (fF ps) and B (fF ps^2), with SPARE fF of wire."""
    s = sum(pins) / FEMTO
    w = sum(pin / FEMTO * delay for pin, delay in zip(pins, delays))
    q = sum(pin / FEMTO * delay * delay for pin, delay in zip(pins, delays))
    return network.Target(((SPARE + s) * FEMTO, -(a + w) * FEMTO * PICO, (b + q) * FEMTO * PICO ** 2),
                          tuple(delay * PICO for delay in delays), pins)


def check_kept(found, wanted):
    """y1 and every load's delay are those of the target, and nothing written is negative."""
    assert found.moments[0] / FEMTO == pytest.approx(wanted.moments[0] / FEMTO, rel=1e-9)
    assert [value / PICO for value in found.delays] == pytest.approx([value / PICO for value in wanted.delays], rel=1e-9, abs=1e-9)
    assert min(found.drive, found.middle, found.trunk, *(resistance for _, resistance in found.branches)) >= 0


def check_exact(found, wanted):
    check_kept(found, wanted)
    assert found.placement == "exact"
    y1, y2, y3 = found.moments
    assert (y1 / FEMTO, y2 / (FEMTO * PICO), y3 / (FEMTO * PICO ** 2)) == pytest.approx(
        (wanted.moments[0] / FEMTO, wanted.moments[1] / (FEMTO * PICO), wanted.moments[2] / (FEMTO * PICO ** 2)), rel=1e-9)


# FEASIBLE
def test_network_of_a_plain_target(pins, driving):
    # C_mid 3 fF at 5 ps: the 2 ps load hangs from the driver node and the 10 ps one from the inner node
    wanted = target(pins, 15.0, 75.0)
    found = network.solve(wanted, driving, "pytest")
    check_exact(found, wanted)
    assert (found.drive / FEMTO, found.middle / FEMTO, found.inner / PICO) == pytest.approx((2.0, 3.0, 5.0), rel=1e-9)
    assert [on_inner for on_inner, _ in found.branches] == [False, True]


@pytest.mark.parametrize("a, b, feasible", [
    (1e-3, 1.0, True), (-1e-3, 1.0, False),  # A >= 0
    (0.99 * math.sqrt(SPARE * 1e-3), 1e-3, True), (0.99 * math.sqrt(SPARE * 1e-3), -1e-3, False),  # B >= 0
    (math.sqrt(SPARE * 75.0 * 0.999), 75.0, True), (math.sqrt(SPARE * 75.0 * 1.001), 75.0, False),  # A^2 <= (y1 - S) B
])
def test_feasibility_limits(pins, driving, a, b, feasible):
    wanted = target(pins, a, b)
    assert (network.exact(wanted) is not None) == feasible
    found = network.solve(wanted, driving, "pytest")
    if feasible:
        check_exact(found, wanted)
    else:
        check_kept(found, wanted)
        assert found.placement == "boundary"
        assert found.drive == 0 or found.trunk == 0  # all wire at the inner node, or the lumped end


def test_no_excess_is_a_lumped_network(pins, driving):
    wanted = target(pins, 0.0, 0.0)
    found = network.solve(wanted, driving, "pytest")
    check_exact(found, wanted)
    assert found.trunk == 0 and found.middle == 0 and found.drive / FEMTO == pytest.approx(SPARE, rel=1e-9)
    assert not any(on_inner for on_inner, _ in found.branches)


def test_excess_in_y3_alone_is_moved(pins, driving):
    # A = 0 with B > 0 is reached only in the limit of no C_mid infinitely far out
    wanted = target(pins, 0.0, 10.0)
    assert network.exact(wanted) is None
    found = network.solve(wanted, driving, "pytest")
    check_kept(found, wanted)
    assert found.moved


def test_load_at_the_driver_pin(pins, driving):
    wanted = target(pins, 15.0, 75.0, delays=(0.0, 10.0))
    found = network.solve(wanted, driving, "pytest")
    check_exact(found, wanted)
    assert found.branches[0] == (False, 0.0)


# MOVED
def test_capacitor_target_goes_to_the_capacitor_corner(pins, driving):
    wanted = network.of_pi(modes.Pi(6.5 * FEMTO, 0.0, 0.0, "capacitor"), (2 * PICO, 10 * PICO), pins)
    found = network.solve(wanted, driving, "pytest")
    check_kept(found, wanted)
    near, _, far = found.pi()
    assert found.placement == "capacitor corner" and far < 1e-3 * near
    assert (found.arrival_shift / PICO, found.slew_shift / PICO) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_two_moment_target_is_moved_along_the_boundary(pins, driving):
    wanted = network.of_pi(modes.Pi(0.0, 400.0, 6.5 * FEMTO, "two moments"), (2 * PICO, 10 * PICO), pins)
    found = network.solve(wanted, driving, "pytest")
    check_kept(found, wanted)
    assert found.placement == "boundary" and (found.drive == 0 or found.trunk == 0)

    # the shifts are the relation's own figures at the chosen point
    times = driving.times(network.reduction(wanted.moments), wanted.delays)
    arrival, slew, _ = network.shifts(times, driving.times(found.pi(), found.delays))
    assert (found.arrival_shift / PICO, found.slew_shift / PICO) == pytest.approx((arrival / PICO, slew / PICO), rel=1e-9)


def test_boundary_search_is_limited_by_count(pins, driving, monkeypatch):
    calls = []
    original = network.Driving.times
    monkeypatch.setattr(network.Driving, "times", lambda self, *args: calls.append(1) or original(self, *args))
    network.solve(target(pins, -1e-3, 1.0), driving, "pytest")
    assert len(calls) == network.EVALUATIONS + 1  # the target, then each point


def test_shifts_take_the_largest_move_in_both_orders():
    wanted = {"rise": [(10.0, 20.0), (30.0, 40.0)]}
    for found in ({"rise": [(11.0, 20.0), (30.0, 44.0)]}, {"rise": [(10.0, 24.0), (31.0, 40.0)]}):
        arrival, slew, cost = network.shifts(wanted, found)
        assert (arrival, slew) == (1.0, 4.0)
    assert network.shifts(wanted, {"rise": [(11.0, 20.0), (30.0, 44.0)]})[2] == pytest.approx(0.1)
    assert network.shifts(wanted, {"rise": [(10.0, 24.0), (31.0, 40.0)]})[2] == pytest.approx(0.2)


# BRANCH STEPS
@pytest.mark.parametrize("branch_resistance, steady", [(3245.0, False), (1622.0, True)])
def test_steady_network_keeps_its_branch_with_the_edge_pins(tt, branch_resistance, steady):
    # one DFFHQNx1 D load behind 10 fF at 10 ps; at 3245 ohm the near side is 0.99e-3 of the far one with the pin's
    # capacitance and 1.16e-3 with its rise_capacitance, across OpenSTA's far-only step at 1e-3
    pin = tt.pin("DFFHQNx1_ASAP7_75t_R", "D")
    found = network.Network(0.0, 10 * PICO / (10 * FEMTO + pin.capacitance), 10 * FEMTO, ((True, branch_resistance),),
                            (pin.capacitance,))
    _, _, tables = tt.output("INVx1_ASAP7_75t_R", "A")
    edges = {edge: (tables[f"cell_{edge}"], tables[f"{edge}_transition"]) for edge in ("rise", "fall")}
    driving = network.Driving(edges, 20 * PICO, {"rise": (pin.rise_capacitance,), "fall": (pin.fall_capacitance,)})
    assert driving.steady(found) == steady
    assert network.Driving(edges, 20 * PICO).steady(found)


# GARBLED
@pytest.mark.parametrize("moments, delays, message", [
    ((math.nan, -1e-26, 1e-37), (2e-12, 1e-11), "not finite"),
    ((6e-15, -1e-26, 1e-37), (2e-12, -1e-11), "wrong sign"),
    ((6e-15, 1e-26, 1e-37), (2e-12, 1e-11), "wrong sign"),
    ((0.5e-15, -1e-26, 1e-37), (2e-12, 1e-11), "below its pins"),
])
def test_garbled_target_is_refused(pins, driving, moments, delays, message):
    with pytest.raises(NetError, match=f"tree victim: .*{message}"):
        network.solve(network.Target(moments, delays, pins), driving, "tree victim")


def test_shift_of_a_delay_near_zero_is_taken_against_the_floor():
    # a target arrival of 0.1 ps moved by 0.1 ps costs 0.1 of the 1 ps floor, not 100%
    assert network.shifts({"rise": [(0.1e-12, 20e-12)]}, {"rise": [(0.2e-12, 20e-12)]})[2] == pytest.approx(0.1)
    assert network.shifts({"rise": [(-0.1e-12, 20e-12)]}, {"rise": [(-0.2e-12, 20e-12)]})[2] == pytest.approx(0.1)


def test_boundary_with_no_point_timed_is_refused(pins, driving, monkeypatch):
    original = network.Driving.times
    calls = []

    def first_only(self, *args):
        calls.append(1)
        if len(calls) > 1:
            raise wire_delay.WireError("poles are not real and negative")
        return original(self, *args)
    monkeypatch.setattr(network.Driving, "times", first_only)
    with pytest.raises(NetError, match="tree victim: no point of the feasible boundary could be timed"):
        network.solve(target(pins, -1e-3, 1.0), driving, "tree victim")


def test_untimeable_target_is_refused(pins, driving, monkeypatch):
    def fails(*args):
        raise wire_delay.WireError("poles are not real and negative")
    monkeypatch.setattr(wire_delay, "driver", fails)
    with pytest.raises(NetError, match="tree victim: the target itself cannot be timed"):
        network.solve(target(pins, -1e-3, 1.0), driving, "tree victim")
