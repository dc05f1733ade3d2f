import math

import pytest

from gull_trace import spice
from gull_trace.char import arcs, crosscheck, measure
from gull_trace.char.crosscheck import CrosscheckError

from conftest import INVERTER, NAND, listed_miss

INVERTER_CELL = arcs.cell(INVERTER)
NAND_CELL = arcs.cell(NAND)
INVERTER_ARC = arcs.arcs(INVERTER_CELL)[0]
NAND_A_ARC = next(arc for arc in arcs.arcs(NAND_CELL) if arc.related == "A")
SLEW, LOAD = 40e-12, 5.76e-15  # mid-grid point of the energy check
FEMTO = 1e-15


# REAL CELLS
@pytest.mark.spice
def test_leakage_of_slow_stack_state(build, ngspice, kit_root):
    product, reference = crosscheck.leakage(NAND_CELL, {"A": 0, "B": 1}, "tt", build)
    crosscheck.compare("leakage", product, reference, "NAND2xp5 A=0, B=1")

    # the neighbouring state must not pass for this one
    swapped, _ = crosscheck.leakage(NAND_CELL, {"A": 1, "B": 0}, "tt", build)
    with pytest.raises(CrosscheckError, match="past the bound"):
        crosscheck.compare("leakage", swapped, reference, "NAND2xp5 A=1, B=0 for A=0, B=1")


@pytest.mark.spice
def test_energy_against_pulse_train(build, ngspice, kit_root):
    product, reference = crosscheck.energy(INVERTER_CELL, INVERTER_ARC, "tt", SLEW, LOAD, build)
    crosscheck.compare("energy", product, reference, "INVx1 A to Y")

    # a rise figure taken for the fall, or the reverse, must fail
    deck, states = measure.leakage(INVERTER_CELL, "tt", build)
    leakage = measure.leakage_figures(INVERTER_CELL, "tt", states, spice.run(deck).values)
    result = spice.run(measure.timing(INVERTER_CELL, INVERTER_ARC, "tt", SLEW, LOAD, build))
    figures = measure.timing_figures(INVERTER_CELL, INVERTER_ARC, "tt", SLEW, LOAD, result.values, leakage)
    for edge in ("rise", "fall"):
        with pytest.raises(CrosscheckError, match="past the bound"):
            crosscheck.compare("energy", 2 * figures[f"{edge}_power"], reference, f"INVx1 {edge}_power twice")


@pytest.mark.spice
@pytest.mark.parametrize("arc, slew, load", [
    (NAND_A_ARC, SLEW, LOAD),
    pytest.param(NAND_A_ARC, 160e-12, 23.04e-15, marks=listed_miss(
        "gull-trace:crosscheck:NAND2xp5_ASAP7_75t_R/A/energy_160ps_23.04fF", CrosscheckError)),
], ids=["a-mid", "a-slow-heavy"])
def test_nand_energy_against_pulse_train(build, ngspice, kit_root, arc, slew, load):
    product, reference = crosscheck.energy(NAND_CELL, arc, "tt", slew, load, build)
    crosscheck.compare("energy", product, reference, f"NAND2xp5 {arc.related} to Y")


@pytest.mark.spice
@pytest.mark.parametrize("cell, arc, edge", [
    (INVERTER_CELL, INVERTER_ARC, "rise"),
    (INVERTER_CELL, INVERTER_ARC, "fall"),
    (NAND_CELL, NAND_A_ARC, "rise"),
    (NAND_CELL, NAND_A_ARC, "fall"),
], ids=["inverter-rise", "inverter-fall", "nand-a-rise", "nand-a-fall"])
def test_capacitance_against_ac(build, ngspice, kit_root, cell, arc, edge):
    product, reference = crosscheck.capacitance(cell, arc, edge, "tt", build)
    crosscheck.compare("capacitance", product, reference, f"{cell.name} {arc.related} {edge}")


@pytest.mark.spice
def test_capacitance_of_the_other_pin_fails(build, ngspice, kit_root):
    b_arc = next(arc for arc in arcs.arcs(NAND_CELL) if arc.related == "B")
    other, _ = crosscheck.capacitance(NAND_CELL, b_arc, "fall", "tt", build)
    _, reference = crosscheck.capacitance(NAND_CELL, NAND_A_ARC, "fall", "tt", build)
    with pytest.raises(CrosscheckError, match="past the bound"):
        crosscheck.compare("capacitance", other, reference, "NAND2xp5 B for A")


# COMPARE BOUNDS
@pytest.mark.parametrize("check", list(crosscheck.CHECKS))
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_bound_just_inside_and_just_past(check, sign):
    bound = crosscheck.CHECKS[check][0] / 100
    reference = 3e-16
    found = crosscheck.compare(check, reference * (1 + sign * 0.99 * bound), reference)
    assert abs(found.difference) < bound
    with pytest.raises(CrosscheckError, match="past the bound"):
        crosscheck.compare(check, reference * (1 + sign * 1.01 * bound), reference)


@pytest.mark.parametrize("check", list(crosscheck.CHECKS))
def test_unequal_values_fail_in_both_orders(check):
    with pytest.raises(CrosscheckError):
        crosscheck.compare(check, 2e-15, 1e-15)
    with pytest.raises(CrosscheckError):
        crosscheck.compare(check, 1e-15, 2e-15)


def test_negative_energy_and_sign_flip():
    crosscheck.compare("energy", -4.75e-17, -4.76e-17)
    with pytest.raises(CrosscheckError):
        crosscheck.compare("energy", 4.75e-17, -4.75e-17)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("product", [None, math.nan, math.inf, "0.6f", True], ids=["missing", "nan", "inf", "text", "bool"])
def test_garbled_figure_fails(product):
    with pytest.raises(CrosscheckError):
        crosscheck.compare("capacitance", product, 0.6e-15)
    with pytest.raises(CrosscheckError):
        crosscheck.compare("capacitance", 0.6e-15, product)


def test_zero_reference_and_unknown_check_fail():
    with pytest.raises(CrosscheckError, match="is 0"):
        crosscheck.compare("leakage", 1e-11, 0.0)
    with pytest.raises(CrosscheckError, match="unknown check"):
        crosscheck.compare("delay", 1e-11, 1e-11)


def test_missing_product_figure_fails():
    with pytest.raises(CrosscheckError, match="fall_power"):
        crosscheck.figure({"rise_power": 2.4e-16}, "fall_power")


def test_missing_or_nan_deck_value_fails():
    with pytest.raises(CrosscheckError, match="input_b"):
        crosscheck.leakage_op_power(NAND_CELL, "tt", {"ground": 4.55e-11, "input_a": 1.3e-12})
    with pytest.raises(CrosscheckError, match="ground"):
        crosscheck.leakage_op_power(NAND_CELL, "tt", {"ground": math.nan, "input_a": 1.3e-12, "input_b": 0.0})
    with pytest.raises(CrosscheckError, match="supply"):
        crosscheck.energy_per_cycle(INVERTER_CELL, INVERTER_ARC, "tt", SLEW, LOAD,
                                    {"output_before_rise": 0.7, "output_before_fall": 0.0}, (3.5e-11, 3.8e-11))


def test_missing_template_value_fails(build, kit_root):
    deck = crosscheck.leakage_op(NAND_CELL, {"A": 0, "B": 1}, "tt", build)
    deck.text()
    broken = spice.Deck(deck.template, tuple(pair for pair in deck.values if pair[0] != "vdd"), deck.includes, deck.runs)
    with pytest.raises(spice.SpiceError, match="no value for 'vdd'"):
        broken.text()


def test_output_short_of_its_rail_fails():
    values = {"supply": -1.3e-14, "output_before_rise": 0.35, "output_before_fall": 0.0}
    with pytest.raises(CrosscheckError, match="hold is too short"):
        crosscheck.energy_per_cycle(INVERTER_CELL, INVERTER_ARC, "tt", SLEW, LOAD, values, (3.5e-11, 3.8e-11))


# FIGURES BY HAND
def test_ac_legs_add_miller_charge():
    # 1 fF from the input alone and -0.2 fF to the output, which swings the full rail against it
    legs = crosscheck.capacitance_legs(INVERTER_CELL, INVERTER_ARC, "tt")
    slopes = {"input": 1e-15, "output": -0.2e-15}
    values = {f"current_{index}": -2 * math.pi * crosscheck.FREQUENCY * slopes[driven]
              for index, (_, _, driven, _) in enumerate(legs)}
    found = crosscheck.capacitance_ac_figure(INVERTER_CELL, INVERTER_ARC, "tt", values)
    assert found / FEMTO == pytest.approx(1.2, rel=1e-9)


def test_train_energy_by_hand():
    vdd = 0.7
    period = crosscheck.train_timing(SLEW, LOAD)[2]
    values = {"supply": -(crosscheck.CYCLES - 1) * 3e-15 / vdd, "output_before_rise": vdd, "output_before_fall": 0.0}
    found = crosscheck.energy_per_cycle(INVERTER_CELL, INVERTER_ARC, "tt", SLEW, LOAD, values, (1e-11, 3e-11))
    assert found / FEMTO == pytest.approx((3e-15 - 2e-11 * period - LOAD * vdd ** 2) / FEMTO, rel=1e-9)
