import math

import numpy as np
import pytest

from gull_trace import kit
from gull_trace.char import arcs, measure, run, sequential
from gull_trace.char.measure import MeasureError, Wave, ramp
from gull_trace.char.sequential import CriterionError

VDD = 0.7
REFERENCE = 50e-12
CLOCK = 1e-9


# PASS CRITERION
def test_pushout_just_under_limit_passes():
    assert sequential.PUSHOUT_PCT == 10.0
    assert sequential.passes(True, 1.0999 * REFERENCE, REFERENCE)
    assert sequential.passes(True, 0.8 * REFERENCE, REFERENCE)


def test_pushout_just_over_limit_fails():
    assert not sequential.passes(True, 1.1001 * REFERENCE, REFERENCE)


def test_value_not_reached_fails():
    assert not sequential.passes(False, REFERENCE, REFERENCE)
    assert not sequential.passes(False, math.nan, REFERENCE)


@pytest.mark.parametrize("reference", [0.0, -1e-12, math.nan, math.inf])
def test_reference_not_a_positive_time_raises(reference):
    with pytest.raises(CriterionError, match="is not a positive time"):
        sequential.passes(True, REFERENCE, reference)


@pytest.mark.parametrize("delay", [0.0, -1e-12, math.nan])
def test_reached_without_crossing_after_clock_raises(delay):
    with pytest.raises(CriterionError, match="no crossing after the clock edge"):
        sequential.passes(True, delay, REFERENCE)


# TRIAL OUTCOME
def outcome(final, crossing=CLOCK + 20e-12):
    return {"final": final, "crossing": crossing}


@pytest.mark.parametrize("level", [0, 1])
def test_rail_reached_just_inside_and_outside(level):
    rail, inward = level * VDD, (-1 if level else 1)
    margin = sequential.RAIL_PCT / 100 * VDD

    reached, delay = sequential.delay(outcome(rail + inward * 0.999 * margin), CLOCK, level, VDD)
    assert reached
    assert delay * 1e12 == pytest.approx(20)

    reached, _ = sequential.delay(outcome(rail + inward * 1.001 * margin), CLOCK, level, VDD)
    assert not reached


def test_nan_final_value_raises():
    with pytest.raises(MeasureError, match="final value is nan"):
        sequential.delay(outcome(math.nan), CLOCK, 1, VDD)


@pytest.mark.parametrize("name", ["final", "crossing"])
def test_missing_trial_measure_raises(name):
    values = outcome(VDD)
    del values[name]
    with pytest.raises(KeyError):
        sequential.delay(values, CLOCK, 1, VDD)


def test_no_crossing_gives_nan_delay():
    reached, delay = sequential.delay(outcome(VDD, math.nan), CLOCK, 1, VDD)

    assert reached
    assert math.isnan(delay)


# WORST OF SEVERAL
def test_worst_takes_largest_in_either_order():
    assert sequential.worst([3e-12, 5e-12]) == 5e-12
    assert sequential.worst([5e-12, 3e-12]) == 5e-12


def test_worst_with_nan_fails():
    for found in ([3e-12, math.nan], [math.nan, 3e-12]):
        with pytest.raises(ValueError, match="not all finite"):
            sequential.worst(found)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sequential.worst([])


def test_larger_takes_each_figure_largest_in_either_order():
    one = {"rise_capacitance": 0.5e-15, "fall_capacitance": 0.7e-15}
    other = {"rise_capacitance": 0.6e-15, "fall_capacitance": 0.4e-15}
    expected = {"rise_capacitance": 0.6e-15, "fall_capacitance": 0.7e-15}

    assert run.larger([one, other]) == expected
    assert run.larger([other, one]) == expected


def test_larger_of_nothing_fails():
    with pytest.raises(ValueError):
        run.larger([])


# SOURCE WAVES
SLEW = 40e-12
SPAN = ramp(SLEW)  # 50 ps
MIDDLE = 200e-12


def in_ps(points):
    # times in ps, so the default tolerance of approx does not swallow them
    return [value for time, volts in points for value in (time * 1e12, volts)]


def at(wave, time):
    times, volts = zip(*wave.points)
    return np.interp(time, times, volts)


def test_edge_centred_on_middle_over_full_ramp():
    wave = Wave(0, VDD).edge(MIDDLE, 1, SLEW)

    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, 0.0), (175e-12, 0.0), (225e-12, VDD)]))
    assert at(wave, MIDDLE) == pytest.approx(VDD / 2)
    assert wave.level == 1


def test_edge_from_last_point_adds_no_corner():
    wave = Wave(1, VDD).edge(SPAN / 2, 0, SLEW)

    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, VDD), (SPAN, 0.0)]))


def test_edge_to_present_level_adds_nothing():
    wave = Wave(1, VDD)

    assert wave.edge(MIDDLE, 1, SLEW) is wave
    assert wave.points == [(0.0, VDD)]


def test_edge_starting_before_last_point_raises():
    wave = Wave(0, VDD).edge(MIDDLE, 1, SLEW)

    with pytest.raises(MeasureError, match="starts before"):
        wave.edge(MIDDLE + 40e-12, 0, SLEW)


@pytest.mark.parametrize("width", [SPAN, 120e-12])
@pytest.mark.parametrize("level", [0, 1])
def test_wide_pulse_gives_two_full_edges(level, width):
    wave = Wave(level, VDD).pulse(MIDDLE, width, SLEW)
    rail, other = level * VDD, (1 - level) * VDD

    assert at(wave, MIDDLE) == pytest.approx(VDD / 2)
    assert at(wave, MIDDLE + width) == pytest.approx(VDD / 2)
    assert at(wave, MIDDLE + width / 2) == pytest.approx(other)
    ends = [(MIDDLE - SPAN / 2, rail), (MIDDLE + width + SPAN / 2, rail)]
    assert in_ps([wave.points[1], wave.points[-1]]) == pytest.approx(in_ps(ends))
    assert wave.level == level


def test_narrow_pulse_from_low_turns_where_ramps_meet():
    width = 20e-12
    wave = Wave(0, VDD).pulse(MIDDLE, width, SLEW)
    peak = VDD * (0.5 + width / (2 * SPAN))

    assert peak == pytest.approx(0.49)
    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, 0.0), (175e-12, 0.0), (210e-12, peak), (245e-12, 0.0)]))
    assert at(wave, MIDDLE) == pytest.approx(VDD / 2)
    assert at(wave, MIDDLE + width) == pytest.approx(VDD / 2)


def test_narrow_pulse_from_high_turns_at_mirrored_level():
    width = 20e-12
    wave = Wave(1, VDD).pulse(MIDDLE, width, SLEW)

    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, VDD), (175e-12, VDD), (210e-12, 0.21), (245e-12, VDD)]))
    assert at(wave, MIDDLE) == pytest.approx(VDD / 2)
    assert at(wave, MIDDLE + width) == pytest.approx(VDD / 2)
    assert wave.level == 1


@pytest.mark.parametrize("width", [0.0, -5e-12])
def test_pulse_without_width_raises(width):
    with pytest.raises(MeasureError, match="a pulse of width"):
        Wave(0, VDD).pulse(MIDDLE, width, SLEW)


def test_nan_times_raise():
    with pytest.raises(MeasureError):
        Wave(0, VDD).edge(math.nan, 1, 20e-12)
    with pytest.raises(MeasureError):
        Wave(0, VDD).pulse(math.nan, 10e-12, 20e-12)
    with pytest.raises(MeasureError):
        Wave(0, VDD).pulse(100e-12, math.nan, 20e-12)


def test_pulse_starting_before_last_point_raises():
    wave = Wave(0, VDD).edge(MIDDLE, 1, measure.QUICK_SLEW)

    with pytest.raises(MeasureError, match="starts before"):
        wave.pulse(MIDDLE + 10e-12, 10e-12, SLEW)


# REFERENCE RUN
def test_reference_delay_taken_where_captured():
    assert sequential.reference_delay(True, REFERENCE) == REFERENCE


@pytest.mark.parametrize("reached, delay", [(False, REFERENCE), (True, 0.0), (True, -1e-12), (True, math.nan)],
                         ids=["not-captured", "zero", "negative", "nan"])
def test_reference_delay_that_cannot_serve_raises(reached, delay):
    with pytest.raises(CriterionError, match="reference run"):
        sequential.reference_delay(reached, delay)


# FLOP PREAMBLE
FLOP = arcs.cell(f"DFFHQNx1{kit.SUFFIX}")


def level_at(wave, time):
    times, volts = zip(*wave.points)
    return float(np.interp(time, times, volts))


@pytest.mark.parametrize("state", list(arcs.states(FLOP)), ids=arcs.condition)
def test_preamble_stores_value_and_ends_in_state(state):
    end, waves = measure.preamble(FLOP, state, VDD)
    clock, data = waves["CLK"], waves["D"]
    stored = arcs.stored(FLOP, state)

    assert level_at(clock, end) == pytest.approx(state["CLK"] * VDD)
    assert level_at(data, end) == pytest.approx(state["D"] * VDD)
    assert clock.end <= end and data.end <= end

    # every rising clock edge comes while the data pin holds the stored value
    rises = [time for (time, volts), (_, before) in zip(clock.points[1:], clock.points) if volts > before]
    assert rises
    assert all(level_at(data, time) == pytest.approx(stored * VDD) for time in rises)


def test_initial_conditions_set_outputs_of_stored_value():
    flags, conditions = measure.initial(FLOP, {"CLK": 0, "D": 1, "QN": 0}, VDD)
    assert flags == "uic" and conditions == ".ic v(qn)=0"
    assert measure.initial(FLOP, {"CLK": 0, "D": 1, "QN": 1}, VDD)[1] == ".ic v(qn)=0.7"


# OPERATING-POINT LEAKAGE
def operating_values(output):
    return {"ground": 2.4e-10, "input_clk": 1e-12, "input_d": -2e-12, "output_qn": output}


def test_operating_leakage_by_hand():
    watts = measure.operating_leakage(FLOP, {"CLK": 1, "D": 0, "QN": 1}, "tt", operating_values(0.69))
    assert watts == pytest.approx(0.7 * 2.39e-10)


def test_operating_leakage_lost_state_just_past_bound():
    state = {"CLK": 1, "D": 0, "QN": 1}
    measure.operating_leakage(FLOP, state, "tt", operating_values(0.7 - 0.0699))
    with pytest.raises(MeasureError, match="stored value was lost"):
        measure.operating_leakage(FLOP, state, "tt", operating_values(0.7 - 0.0701))
    with pytest.raises(MeasureError, match="stored value was lost"):
        measure.operating_leakage(FLOP, {"CLK": 1, "D": 0, "QN": 0}, "tt", operating_values(0.0701))


def test_operating_leakage_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.operating_leakage(FLOP, {"CLK": 1, "D": 0, "QN": 1}, "tt", operating_values(0.7) | {"ground": math.nan})
    values = operating_values(0.7)
    del values["input_d"]
    with pytest.raises(KeyError):
        measure.operating_leakage(FLOP, {"CLK": 1, "D": 0, "QN": 1}, "tt", values)
