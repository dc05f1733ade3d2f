import math

import pytest

from gull_trace.char import arcs, measure

INVERTER = arcs.cell("INVx1_ASAP7_75t_R")
NAND = arcs.cell("NAND2xp5_ASAP7_75t_R")
PICO, FEMTO = 1e-12, 1e-15


# STEP CHECK BOUNDS
def test_step_time_just_past_bound():
    fine = {"cell_rise": 100e-12}
    inside = measure.step_differences({"cell_rise": 100.49e-12}, fine, ["cell_rise"])
    outside = measure.step_differences({"cell_rise": 100.51e-12}, fine, ["cell_rise"])
    assert inside[0][-1] < 0 < outside[0][-1]


def test_step_time_floor():
    fine = {"cell_fall": 5e-12}
    inside = measure.step_differences({"cell_fall": 5.099e-12}, fine, ["cell_fall"])
    outside = measure.step_differences({"cell_fall": 5.101e-12}, fine, ["cell_fall"])
    assert inside[0][-1] < 0 < outside[0][-1]


def test_step_energy_and_leakage_bounds():
    energy = measure.step_differences({"rise_power": 1.011e-15}, {"rise_power": 1e-15}, ["rise_power"])
    leakage = measure.step_differences({"leakage_0": 1.0049e-11}, {"leakage_0": 1e-11}, ["leakage_0"])
    past = measure.step_differences({"leakage_0": 1.0051e-11}, {"leakage_0": 1e-11}, ["leakage_0"])
    assert energy[0][-1] > 0
    assert leakage[0][-1] < 0 < past[0][-1]


def test_step_missing_figure_fails():
    with pytest.raises(KeyError):
        measure.step_differences({}, {"cell_rise": 1e-12}, ["cell_rise"])


def test_worst_step_both_orders():
    small = ("arc", "cell_rise", 1.0, 1.0, -0.5)
    large = ("arc", "cell_fall", 1.0, 1.0, 0.25)
    assert measure.worst_step([small, large]) is large
    assert measure.worst_step([large, small]) is large
    with pytest.raises(ValueError):
        measure.worst_step([])


# FIGURES FROM MEASURES
def test_energy_and_edges_by_hand():
    # INVx1: the first input edge rises, so the output falls first
    slew, load, vdd = 40e-12, 5.76e-15, 0.7
    window = measure.ramp(slew) + measure.settle(load)
    values = {
        "delay_first": 11e-12, "slew_first": 21e-12, "delay_second": 13e-12, "slew_second": 23e-12,
        "supply_first": -0.2e-15 / vdd - 1e-12 * window, "supply_second": -5e-15 / vdd - 2e-12 * window,
    }
    # leakage of the state after each edge: A high after the first, A low after the second
    leakage = [({"A": 0}, 2e-12 * vdd), ({"A": 1}, 1e-12 * vdd)]
    figures = measure.timing_figures(INVERTER, arcs.arcs(INVERTER)[0], "tt", slew, load, values, leakage)
    assert figures["cell_fall"] == 11e-12 and figures["fall_transition"] == 21e-12
    assert figures["cell_rise"] == 13e-12 and figures["rise_transition"] == 23e-12

    # leakage taken out, the load's C V^2 taken from the rising edge only
    assert figures["fall_power"] / FEMTO == pytest.approx(0.2, rel=1e-9)
    assert figures["rise_power"] / FEMTO == pytest.approx((5e-15 - load * vdd ** 2) / FEMTO, rel=1e-9)


def test_missing_measure_fails():
    with pytest.raises(KeyError):
        measure.timing_figures(NAND, arcs.arcs(NAND)[0], "tt", 20e-12, 1e-15, {"delay_first": 1e-12}, [])


def test_leakage_summed_from_ground_and_inputs():
    states = [{"A": 0, "B": 1}, {"A": 1, "B": 1}]
    values = {"ground_0": 4.55e-11, "input_a_0": 1.32e-12, "input_b_0": -6e-15,
              "ground_1": 7.5e-11, "input_a_1": -1.67e-12, "input_b_1": -1.67e-12}
    figures = measure.leakage_figures(NAND, "tt", states, values)
    assert [state for state, _ in figures] == states
    assert [watts / PICO for _, watts in figures] == pytest.approx([0.7 * 46.814, 0.7 * 71.66], rel=1e-9)
    with pytest.raises(measure.MeasureError, match="is nan"):
        measure.leakage_figures(NAND, "tt", states, values | {"input_a_0": math.nan})
    del values["input_b_1"]
    with pytest.raises(KeyError):
        measure.leakage_figures(NAND, "tt", states, values)


def test_missing_leakage_state_fails():
    with pytest.raises(KeyError, match="no leakage figure"):
        measure.settled_leakage(NAND, (("B", 1),), "A", 1, [({"A": 0, "B": 1}, 1e-11)])


def test_ramp_is_slew_over_ten_to_ninety():
    assert measure.ramp(80e-12) / PICO == pytest.approx(100, rel=1e-9)


# PIN CAPACITANCE
def meter(rise, fall, leak_high=-1.7e-12, leak_low=1.3e-12, tail=0.0):
    """Charge meter readings (fC) for two settled edges of rise and fall C of input charge.

    The input leaks leak_high and leak_low A after each edge, and tail adds that share to the slope of the
    last quarter of each hold only."""
    hold, window = measure.CHARGE_HOLD, measure.ramp(measure.QUICK_SLEW) + measure.CHARGE_HOLD
    values, start = {}, 0.0
    for order, charge, leak in (("first", rise, leak_high), ("second", fall, leak_low)):
        end = start + charge + leak * window
        values |= {f"charge_{order}_start": start / measure.METER, f"charge_{order}_end": end / measure.METER,
                   f"charge_{order}_half": (end - leak * hold / 2 - leak * tail * hold / 4) / measure.METER,
                   f"charge_{order}_quarter": (end - leak * (1 + tail) * hold / 4) / measure.METER}
        start = end
    return values


def test_capacitance_by_hand():
    figures = measure.capacitance_figures(NAND, "A", "tt", meter(-0.35e-15, 0.364e-15))
    assert figures["rise_capacitance"] / FEMTO == pytest.approx(0.5, rel=1e-9)
    assert figures["fall_capacitance"] / FEMTO == pytest.approx(0.52, rel=1e-9)


def test_capacitance_settled_just_inside_and_past():
    # the last half's slope takes half the tail, so the two slopes differ by half of it
    window = measure.ramp(measure.QUICK_SLEW) + measure.CHARGE_HOLD
    bound = 2 * measure.SETTLED_PCT / 100 * 0.43e-15 / (1.7e-12 * window)
    measure.capacitance_figures(INVERTER, "A", "tt", meter(-0.43e-15, 0.43e-15, tail=0.99 * bound))
    with pytest.raises(measure.MeasureError, match="rise of A has not settled"):
        measure.capacitance_figures(INVERTER, "A", "tt", meter(-0.43e-15, 0.43e-15, tail=1.01 * bound))


def test_capacitance_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError, match="rise of A moves"):
        measure.capacitance_figures(INVERTER, "A", "tt", meter(0.43e-15, 0.43e-15))
    with pytest.raises(measure.MeasureError, match="fall of A moves"):
        measure.capacitance_figures(INVERTER, "A", "tt", meter(-0.43e-15, -0.43e-15))


@pytest.mark.parametrize("name", ["charge_first_end", "charge_second_half"])
def test_capacitance_garbled_measure_fails(name):
    values = meter(-0.43e-15, 0.43e-15) | {name: math.nan}
    with pytest.raises(measure.MeasureError):
        measure.capacitance_figures(INVERTER, "A", "tt", values)


def test_capacitance_missing_measure_fails():
    values = meter(-0.43e-15, 0.43e-15)
    del values["charge_second_quarter"]
    with pytest.raises(KeyError):
        measure.capacitance_figures(INVERTER, "A", "tt", values)


# INPUT EDGES THAT MOVE NO OUTPUT
def quiet_values(low, high):
    return {"supply_first": -1e-16, "supply_second": 1e-16, "output_low": low, "output_high": high}


def test_quiet_output_just_inside_and_past():
    side = (("B", 0),)
    leakage = [({"A": 1, "B": 0}, 3e-11), ({"A": 0, "B": 0}, 2e-11)]
    figures = measure.input_power_figures(NAND, "A", side, "tt", 20e-12, quiet_values(0.36, 0.70), leakage)
    window = measure.ramp(20e-12) + measure.settle(NAND.loads[0])
    assert figures["rise_power"] / FEMTO == pytest.approx((0.7e-16 - 3e-11 * window) / FEMTO, rel=1e-9)
    assert figures["fall_power"] / FEMTO == pytest.approx((-0.7e-16 - 2e-11 * window) / FEMTO, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="move the output"):
        measure.input_power_figures(NAND, "A", side, "tt", 20e-12, quiet_values(0.34, 0.70), leakage)


def test_quiet_output_missing_measure_fails():
    values = quiet_values(0.6, 0.7)
    del values["output_low"]
    with pytest.raises(KeyError):
        measure.input_power_figures(NAND, "A", (("B", 0),), "tt", 20e-12, values, [])
