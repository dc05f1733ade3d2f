import dataclasses
import math

import pytest

from gull_trace import library, wire_delay
from gull_trace.wire_delay import WireError

from conftest import INVERTER, TT

FEMTO, PICO = 1e-15, 1e-12


@pytest.fixture(scope="module")
def rise_tables():
    _, _, tables = library.load(TT).output(INVERTER, "A")
    return tables["cell_rise"], tables["rise_transition"]


def test_ramp_response_of_one_pole():
    tau = 10 * PICO
    response = wire_delay.RampResponse([1.0], [tau, 1.0])
    time = 25 * PICO
    assert response(time) / PICO == pytest.approx((time - tau * (1 - math.exp(-time / tau))) / PICO, rel=1e-12)
    assert response(-PICO) == 0.0
    assert response.area(time) / PICO**2 == pytest.approx((tau * time - tau * tau * (1 - math.exp(-time / tau))) / PICO**2,
                                                          rel=1e-9)


def test_unstable_response_is_refused():
    with pytest.raises(WireError, match="not real and negative"):
        wire_delay.RampResponse([1.0], [-1e-11, 1.0])


def test_source_ramp_meets_the_table(rise_tables):
    delay_table, slew_table = rise_tables
    resistance, ceff = 2800.0, 6 * FEMTO
    start, duration = wire_delay.source(delay_table, slew_table, 20 * PICO, resistance, ceff)
    wave = wire_delay.ramp(wire_delay.RampResponse([1.0], [resistance * ceff, 1.0]), start, duration)
    delay = delay_table.lookup(20 * PICO, ceff)
    slew = slew_table.lookup(20 * PICO, ceff)
    assert wave(delay) == pytest.approx(0.5, abs=1e-9)
    assert wave(delay - slew / 2) == pytest.approx(0.1, abs=1e-9)


def test_solve_and_crossing_fail_without_a_root():
    with pytest.raises(WireError, match="no root"):
        wire_delay.solve(lambda x: x * x + 1, -1.0, 1.0, "test")
    with pytest.raises(WireError, match="crossing of 0.5"):
        wire_delay.crossing(lambda time: 0.2, 0.5, 0.0, 1.0)


# BRANCHES
# OpenSTA drops the far side below 1/1000 of the driver resistance or of the near capacitance
@pytest.mark.parametrize("near, resistance, far, branch", [
    (3.0, 2.0, 5.0, "capacitor"),
    (3.0, 4.0, 5.0, "pi"),
    (5.0, 300.0, 0.0049, "capacitor"),
    (5.0, 300.0, 0.0051, "pi"),
    (0.0049, 300.0, 5.0, "far only"),
    (0.0051, 300.0, 5.0, "pi"),
])
def test_branch_limits(rise_tables, near, resistance, far, branch):
    found = wire_delay.driver(*rise_tables, 20 * PICO, near * FEMTO, resistance, far * FEMTO)
    assert found.branch == branch
    assert 2000 < found.resistance < 3500


def test_capacitor_branch_takes_the_table(rise_tables):
    delay_table, slew_table = rise_tables
    found = wire_delay.driver(delay_table, slew_table, 20 * PICO, 8 * FEMTO, 0.0, 0.0)
    assert found.delay == delay_table.lookup(20 * PICO, 8 * FEMTO)
    assert found.slew == slew_table.lookup(20 * PICO, 8 * FEMTO)
    assert wire_delay.wire(found, 7 * PICO) == (7 * PICO, found.slew)


def test_rc_far_below_the_driver_slew_is_taken_as_it_is(rise_tables):
    found = wire_delay.driver(*rise_tables, 20 * PICO, 3 * FEMTO, 300.0, 5 * FEMTO)
    small = 0.9e-3 * found.slew
    assert wire_delay.wire(found, small) == (small, found.slew)
    assert wire_delay.wire(found, 0.0) == (0.0, found.slew)
    delay, _ = wire_delay.wire(found, 1.1e-3 * found.slew)
    assert delay != 1.1e-3 * found.slew


@pytest.mark.parametrize("driver_slew, expected", [(1 * PICO, "load"), (500 * PICO, "driver")])
def test_load_slew_is_never_below_the_driver_slew(rise_tables, driver_slew, expected):
    found = wire_delay.driver(*rise_tables, 20 * PICO, 3 * FEMTO, 300.0, 5 * FEMTO)
    _, load = wire_delay.wire(found, 20 * PICO)
    assert 80 * PICO < load < 120 * PICO
    _, taken = wire_delay.wire(dataclasses.replace(found, slew=driver_slew), 20 * PICO)
    assert taken == (load if expected == "load" else driver_slew)


@pytest.mark.parametrize("level, duration", [(0.1, 20.0), (0.5, 20.0), (0.9, 20.0), (0.5, 0.5)])
def test_pole_crossing_is_the_crossing_of_the_ramp_response(level, duration):
    # a pole of 5 ps behind ramps of 20 ps (10% and 50% during the ramp, 90% after it) and of 0.5 ps
    tau = 5 * PICO
    wave = wire_delay.ramp(wire_delay.RampResponse([1.0], [tau, 1.0]), 0.0, duration * PICO)
    expected = wire_delay.crossing(wave, level, 0.0, duration * PICO + 30 * tau)
    assert wire_delay.pole_crossing(level, tau, duration * PICO) / PICO == pytest.approx(expected / PICO, rel=1e-9)


def test_pole_crossing_of_a_ramp_far_longer_than_the_pole():
    # D / tau = 2000, where e^(D / tau) would overflow; during the ramp the response lags it by tau, and after it
    # 99.99% is reached at tau (D / tau + ln(tau / D) - ln(1e-4)), 100.0805 ps by hand
    tau = 0.05 * PICO
    assert wire_delay.pole_crossing(0.9, tau, 100 * PICO) / PICO == pytest.approx(90.05, abs=1e-6)
    assert wire_delay.pole_crossing(0.9999, tau, 100 * PICO) / PICO == pytest.approx(100.0805, abs=1e-4)


@pytest.mark.parametrize("level, tau, duration", [(1.0, 5.0, 20.0), (0.0, 5.0, 20.0), (0.5, 0.0, 20.0), (0.5, 5.0, 0.0),
                                                  (math.nan, 5.0, 20.0)])
def test_pole_crossing_refuses_what_has_no_crossing(level, tau, duration):
    with pytest.raises(WireError, match="no crossing"):
        wire_delay.pole_crossing(level, tau * PICO, duration * PICO)
