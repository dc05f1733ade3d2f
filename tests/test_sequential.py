import math

import numpy as np
import pytest

from gull_trace import kit
from gull_trace.char import arcs, measure, run, sequential
from gull_trace.char.measure import MeasureError, Wave, ramp
from gull_trace.char.sequential import CriterionError

PICO = 1e-12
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
    with pytest.raises(CriterionError, match="no crossing after the edge"):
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
    assert delay / PICO == pytest.approx(20)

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


# LATCH TRIAL OUTCOME
def latch_outcome(final, lowest, highest, first=CLOCK + 30e-12, last=CLOCK + 40e-12):
    return {"final": final, "lowest": lowest, "highest": highest, "first": first, "last": last}


@pytest.mark.parametrize("level", [0, 1])
def test_latch_hold_excursion_just_inside_and_outside(level):
    rail, inward = level * VDD, (-1 if level else 1)
    margin = sequential.RAIL_PCT / 100 * VDD

    reached, delay = sequential.latch_delay("hold", latch_outcome(rail, rail, rail + inward * 0.999 * margin) if not level
                                            else latch_outcome(rail, rail + inward * 0.999 * margin, rail), CLOCK, level, VDD)
    assert reached
    assert delay / PICO == pytest.approx(30)

    glitch = rail + inward * 1.001 * margin
    values = latch_outcome(rail, rail, glitch) if not level else latch_outcome(rail, glitch, rail)
    assert not sequential.latch_delay("hold", values, CLOCK, level, VDD)[0]


def test_latch_setup_takes_last_crossing_and_ignores_excursion():
    values = latch_outcome(VDD, 0.0, VDD)

    reached, delay = sequential.latch_delay("setup", values, CLOCK, 1, VDD)

    assert reached
    assert delay / PICO == pytest.approx(40)


def test_latch_final_value_just_outside_rail_fails():
    margin = sequential.RAIL_PCT / 100 * VDD
    assert not sequential.latch_delay("setup", latch_outcome(VDD - 1.001 * margin, 0.0, VDD), CLOCK, 1, VDD)[0]
    assert sequential.latch_delay("setup", latch_outcome(VDD - 0.999 * margin, 0.0, VDD), CLOCK, 1, VDD)[0]


@pytest.mark.parametrize("name", ["final", "lowest", "highest"])
def test_latch_nan_outcome_raises(name):
    values = latch_outcome(VDD, VDD, VDD) | {name: math.nan}
    with pytest.raises(MeasureError, match="final, lowest and highest"):
        sequential.latch_delay("hold", values, CLOCK, 1, VDD)


@pytest.mark.parametrize("name", ["final", "lowest", "first"])
def test_latch_missing_measure_raises(name):
    values = latch_outcome(VDD, VDD, VDD)
    del values[name]
    with pytest.raises(KeyError):
        sequential.latch_delay("hold", values, CLOCK, 1, VDD)


# TRIALS
SCAN = arcs.cell(f"SDFHx1{kit.SUFFIX}")


@pytest.mark.parametrize("kind, edge, side, value", [
    ("setup", 1, (("D", 0), ("SI", 1)), 1), ("setup", 1, (("D", 1), ("SI", 0)), 0),
    ("setup", 0, (("D", 0), ("SI", 1)), 0), ("hold", 1, (("D", 0), ("SI", 1)), 0),
    ("hold", 0, (("D", 1), ("SI", 0)), 0), ("hold", 0, (("D", 0), ("SI", 1)), 1),
])
def test_select_trial_captures_what_its_edge_selects(kind, edge, side, value):
    item = sequential.Trial(kind, "SE", edge, side, 20e-12, 20e-12, 0.0)

    assert sequential.captured(SCAN, item) == value
    # the select starts where the stored value is the other one
    assert arcs.next_value(SCAN, item.levels(item.start)) == 1 - value


def test_trial_on_pin_that_decides_nothing_raises():
    item = sequential.Trial("setup", "SE", 1, (("D", 1), ("SI", 1)), 20e-12, 20e-12, 0.0)
    with pytest.raises(MeasureError, match="does not decide the stored value"):
        sequential.begin(SCAN, item, "tt")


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
LEVEL = 1e-9  # abs in V on a level and in ps on a time


def in_ps(points):
    # a rail at 0 V has no relative tolerance, so every comparison of points gives abs=LEVEL
    return [value for time, volts in points for value in (time / PICO, volts)]


def at(wave, time):
    times, volts = zip(*wave.points)
    return np.interp(time, times, volts)


def test_edge_centred_on_middle_over_full_ramp():
    wave = Wave(0, VDD).edge(MIDDLE, 1, SLEW)

    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, 0.0), (175e-12, 0.0), (225e-12, VDD)]), abs=LEVEL)
    assert at(wave, MIDDLE) == pytest.approx(VDD / 2)
    assert wave.level == 1


def test_edge_from_last_point_adds_no_corner():
    wave = Wave(1, VDD).edge(SPAN / 2, 0, SLEW)

    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, VDD), (SPAN, 0.0)]), abs=LEVEL)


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
    assert at(wave, MIDDLE + width / 2) == pytest.approx(other, abs=LEVEL)
    ends = [(MIDDLE - SPAN / 2, rail), (MIDDLE + width + SPAN / 2, rail)]
    assert in_ps([wave.points[1], wave.points[-1]]) == pytest.approx(in_ps(ends), abs=LEVEL)
    assert wave.level == level


def test_narrow_pulse_from_low_turns_where_ramps_meet():
    width = 20e-12
    wave = Wave(0, VDD).pulse(MIDDLE, width, SLEW)
    peak = VDD * (0.5 + width / (2 * SPAN))

    assert peak == pytest.approx(0.49)
    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, 0.0), (175e-12, 0.0), (210e-12, peak), (245e-12, 0.0)]),
                                              abs=LEVEL)
    assert at(wave, MIDDLE) == pytest.approx(VDD / 2)
    assert at(wave, MIDDLE + width) == pytest.approx(VDD / 2)


def test_narrow_pulse_from_high_turns_at_mirrored_level():
    width = 20e-12
    wave = Wave(1, VDD).pulse(MIDDLE, width, SLEW)

    assert in_ps(wave.points) == pytest.approx(in_ps([(0.0, VDD), (175e-12, VDD), (210e-12, 0.21), (245e-12, VDD)]),
                                              abs=LEVEL)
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


STORING = [arcs.cell(f"{name}{kit.SUFFIX}") for name in ("DFFHQNx1", "SDFHx1", "DHLx1")]


@pytest.mark.parametrize("cell, state", [(cell, state) for cell in STORING for state in arcs.states(cell)],
                         ids=lambda item: item.name.split("_")[0] if isinstance(item, arcs.Cell) else arcs.condition(item))
def test_preamble_stores_value_and_ends_in_state(cell, state):
    end, waves = measure.preamble(cell, state, VDD)
    clock = waves["CLK"]
    stored = arcs.stored(cell, state)

    assert set(waves) == set(cell.inputs)
    for pin in cell.inputs:
        assert level_at(waves[pin], end) == pytest.approx(state[pin] * VDD, abs=LEVEL)
        assert waves[pin].end <= end

    # every clock pulse ends while the data inputs present the stored value
    falls = [time for (time, volts), (_, before) in zip(clock.points[1:], clock.points) if volts < before]
    assert falls
    for time in falls:
        levels = {pin: round(level_at(waves[pin], time) / VDD) for pin in cell.inputs if pin != "CLK"}
        assert arcs.next_value(cell, levels) == stored


@pytest.mark.parametrize("cell", STORING, ids=lambda cell: cell.name.split("_")[0])
def test_store_in_turn_ends_each_state_by_its_returned_time(cell):
    # the leakage deck stores one state after another on the same waves
    states = list(arcs.states(cell))
    begin, waves = measure.preamble(cell, states[0], VDD)
    for state in states[1:]:
        end = measure.store(cell, waves, state, begin)

        assert end > begin
        for pin in cell.inputs:
            assert waves[pin].end <= end
            assert level_at(waves[pin], end) == pytest.approx(state[pin] * VDD, abs=LEVEL)
        begin = end


def test_initial_conditions_set_outputs_of_stored_value():
    flags, conditions = measure.initial(FLOP, {"CLK": 0, "D": 1, "QN": 0}, VDD)
    assert flags == "uic" and conditions == ".ic v(qn)=0"
    assert measure.initial(FLOP, {"CLK": 0, "D": 1, "QN": 1}, VDD)[1] == ".ic v(qn)=0.7"


# OPERATING-POINT LEAKAGE
def operating_values(output):
    return {"ground": 2.4e-10, "input_clk": 1e-12, "input_d": -2e-12, "output_qn": output}


def test_operating_leakage_by_hand():
    watts = measure.operating_leakage(FLOP, {"CLK": 1, "D": 0, "QN": 1}, "tt", operating_values(0.69))
    assert watts / PICO == pytest.approx(0.7 * 239, rel=1e-9)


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


# LISTED STEP MISSES
def test_listed_step_names_only_its_own_cell(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# CROSS-CHECKS\ngull-trace:step:SDFHx1_ASAP7_75t_R/leakage   reason\n"
                    "gull-trace:step:DHLx1_ASAP7_75t_R/arc   reason\n\n")

    assert run.listed_steps(SCAN, path) == {"leakage"}
    assert run.listed_steps(FLOP, path) == set()


def test_step_check_without_pending_list_fails(tmp_path):
    with pytest.raises(run.StepError, match="pending list .* is missing"):
        run.listed_steps(SCAN, tmp_path / "pending")
