import pytest

from gull_trace.char import arcs, measure

INVERTER = arcs.cell("INVx1_ASAP7_75t_R")
NAND = arcs.cell("NAND2xp5_ASAP7_75t_R")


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
    leakage = measure.step_differences({"leak_0": -1.019e-11}, {"leak_0": -1e-11}, ["leak_0"])
    past = measure.step_differences({"leak_0": -1.021e-11}, {"leak_0": -1e-11}, ["leak_0"])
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
        "input_first": 0.63e-15 * vdd, "input_second": -0.61e-15 * vdd,
    }
    # leakage of the state after each edge: A high after the first, A low after the second
    leakage = [({"A": 0}, 2e-12 * vdd), ({"A": 1}, 1e-12 * vdd)]
    figures = measure.timing_figures(INVERTER, arcs.arcs(INVERTER)[0], "tt", slew, load, values, leakage)
    assert figures["cell_fall"] == 11e-12 and figures["fall_transition"] == 21e-12
    assert figures["cell_rise"] == 13e-12 and figures["rise_transition"] == 23e-12

    # leakage taken out, the load's C V^2 taken from the rising edge only
    assert figures["fall_power"] == pytest.approx(0.2e-15)
    assert figures["rise_power"] == pytest.approx(5e-15 - load * vdd ** 2)
    assert figures["rise_capacitance"] == pytest.approx(0.63e-15)
    assert figures["fall_capacitance"] == pytest.approx(0.61e-15)


def test_missing_measure_fails():
    with pytest.raises(KeyError):
        measure.timing_figures(NAND, arcs.arcs(NAND)[0], "tt", 20e-12, 1e-15, {"delay_first": 1e-12}, [])


def test_missing_leakage_state_fails():
    with pytest.raises(KeyError, match="no leakage figure"):
        measure.settled_leakage(NAND, (("B", 1),), "A", 1, [({"A": 0, "B": 1}, 1e-11)])


def test_ramp_is_slew_over_ten_to_ninety():
    assert measure.ramp(80e-12) == pytest.approx(100e-12)


# INPUT EDGES THAT MOVE NO OUTPUT
def quiet_values(low, high):
    return {"supply_first": -1e-16, "supply_second": 1e-16, "output_low": low, "output_high": high}


def test_quiet_output_just_inside_and_past():
    side = (("B", 0),)
    leakage = [({"A": 1, "B": 0}, 3e-11), ({"A": 0, "B": 0}, 2e-11)]
    figures = measure.input_power_figures(NAND, "A", side, "tt", 20e-12, quiet_values(0.36, 0.70), leakage)
    window = measure.ramp(20e-12) + measure.settle(NAND.loads[0])
    assert figures["rise_power"] == pytest.approx(0.7e-16 - 3e-11 * window)
    assert figures["fall_power"] == pytest.approx(-0.7e-16 - 2e-11 * window)
    with pytest.raises(measure.MeasureError, match="move the output"):
        measure.input_power_figures(NAND, "A", side, "tt", 20e-12, quiet_values(0.34, 0.70), leakage)


def test_quiet_output_missing_measure_fails():
    values = quiet_values(0.6, 0.7)
    del values["output_low"]
    with pytest.raises(KeyError):
        measure.input_power_figures(NAND, "A", (("B", 0),), "tt", 20e-12, values, [])
