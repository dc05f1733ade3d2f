import pytest

from gull_trace.char import arcs
from gull_trace.char.arcs import Arc, CellError

from conftest import INVERTER, NAND

LOADS = (0.36e-15, 23.04e-15)


def test_inverter_has_one_negative_unate_arc():
    found = arcs.arcs(arcs.cell(INVERTER))

    assert found == [Arc("combinational", "Y", "A", "negative_unate", ())]
    assert found[0].name == "A_Y"


def test_nand_arcs_hold_other_input_high():
    found = arcs.arcs(arcs.cell(NAND))

    assert found == [Arc("combinational", "Y", "A", "negative_unate", (("B", 1),)),
                     Arc("combinational", "Y", "B", "negative_unate", (("A", 1),))]
    assert not any(arc.conditional for arc in found)


def test_nand_output_edges():
    cell = arcs.cell(NAND)
    arc = arcs.arcs(cell)[0]

    assert arcs.output_edge(cell, arc, 1) == 0
    assert arcs.output_edge(cell, arc, 0) == 1


def test_xor_arcs_are_non_unate_and_conditional():
    cell = arcs.Cell("XORLIKE", ("A", "B"), (("Y", "A ^ B"),), LOADS)
    found = arcs.arcs(cell)

    assert [(arc.related, arc.side) for arc in found] == [
        ("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))]
    assert all(arc.sense == "non_unate" and arc.conditional for arc in found)
    assert [arc.name for arc in found] == ["A_Y_B0", "A_Y_B1", "B_Y_A0", "B_Y_A1"]
    assert [arc.when() for arc in found] == ["!B", "B", "!A", "A"]


def test_xor_output_edge_follows_side_state():
    cell = arcs.Cell("XORLIKE", ("A", "B"), (("Y", "A ^ B"),), LOADS)
    low, high = arcs.arcs(cell)[:2]

    assert arcs.output_edge(cell, low, 1) == 1
    assert arcs.output_edge(cell, high, 1) == 0


def test_three_input_xor_is_odd_parity():
    for levels in ({"A": 1, "B": 0, "C": 1}, {"A": 1, "B": 1, "C": 1}, {"A": 0, "B": 0, "C": 1}):
        assert arcs.evaluate("A ^ B ^ C", levels) == sum(levels.values()) % 2


def test_xor_with_inverted_operand():
    found = [arcs.evaluate("A ^ !B", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]

    assert found == [1, 0, 0, 1]


def test_unknown_pin_in_function_raises():
    cell = arcs.Cell("BADPIN", ("A", "B"), (("Y", "!(A & C)"),), LOADS)

    with pytest.raises(CellError, match=r"unknown pin C\b"):
        arcs.arcs(cell)


def test_unknown_cell_raises():
    with pytest.raises(CellError, match="nosuch"):
        arcs.cell("nosuch")


@pytest.mark.parametrize("function", ["!(A & B", "A & & B", "A B", "A + B", ""], ids=["unclosed", "doubled", "juxtaposed", "plus", "empty"])
def test_garbled_function_raises(function):
    with pytest.raises(CellError, match="function"):
        arcs.evaluate(function, {"A": 1, "B": 0})


def test_condition_forms():
    assert arcs.condition((("A", 1), ("B", 0))) == "A & !B"
    assert arcs.condition({"A": 0, "B": 1}, " && ") == "!A && B"


# FLOP
FLOP = arcs.cell("DFFHQNx1_ASAP7_75t_R")


def test_flop_has_non_unate_clock_arc_and_three_constraints():
    assert arcs.arcs(FLOP) == [Arc("rising_edge", "QN", "CLK", "non_unate", ())]
    assert [(found.kind, found.pin, found.related) for found in arcs.constraints(FLOP)] == [
        ("setup_rising", "D", "CLK"), ("hold_rising", "D", "CLK"), ("min_pulse_width", "CLK", "CLK")]
    assert arcs.constraints(arcs.cell(INVERTER)) == []


def test_flop_states_name_stored_value_by_output():
    states = list(arcs.states(FLOP))

    assert len(states) == 8 and all(set(state) == {"CLK", "D", "QN"} for state in states)
    assert [arcs.stored(FLOP, {"QN": level}) for level in (0, 1)] == [1, 0]
    assert arcs.outputs_of(FLOP, 1) == {"QN": 0}
    with pytest.raises(KeyError):
        arcs.stored(FLOP, {"CLK": 0})


def test_flop_clock_is_quiet_only_where_data_holds_stored_value():
    assert arcs.quiet_states(FLOP, "CLK") == [(("D", 0), ("QN", 1)), (("D", 1), ("QN", 0))]
    assert len(arcs.quiet_states(FLOP, "D")) == 4


def test_flop_output_that_ignores_state_raises():
    cell = arcs.Cell("BADFLOP", ("CLK", "D"), (("QN", "1"),), LOADS, arcs.Storage("CLK", "D"))
    with pytest.raises(CellError, match="does not follow the stored value"):
        arcs.arcs(cell)


# SCAN FLOP
SCAN = arcs.cell("SDFHx1_ASAP7_75t_R")


def test_scan_flop_constrains_every_data_input():
    assert arcs.arcs(SCAN) == [Arc("rising_edge", "QN", "CLK", "non_unate", ())]
    assert [found.name for found in arcs.constraints(SCAN)] == [
        "setup_rising_D", "hold_rising_D", "setup_rising_SE", "hold_rising_SE", "setup_rising_SI", "hold_rising_SI",
        "min_pulse_width_CLK"]


def test_scan_select_stores_either_level():
    # SE decides only where D and SI differ, and then a rising SE stores SI
    assert arcs.sensitising(SCAN, "SE") == [(("D", 0), ("SI", 1)), (("D", 1), ("SI", 0))]
    # D and SI decide under either level of the other one
    assert arcs.sensitising(SCAN, "D") == [(("SE", 0), ("SI", 0)), (("SE", 0), ("SI", 1))]
    assert arcs.sensitising(SCAN, "SI") == [(("D", 0), ("SE", 1)), (("D", 1), ("SE", 1))]


def test_pin_with_no_path_to_stored_value_raises():
    cell = arcs.Cell("NOPATH", ("CLK", "D", "SE"), (("QN", "!IQ"),), LOADS, arcs.Storage("CLK", "D", "D"))
    with pytest.raises(CellError, match="SE has no path to the stored value"):
        arcs.sensitising(cell, "SE")


def test_scan_flop_stores_through_data_pin():
    assert arcs.storing(SCAN, 1) == {"D": 1, "SE": 0, "SI": 0}
    assert arcs.storing(SCAN, 0) == {"D": 0, "SE": 0, "SI": 0}
    assert len(list(arcs.states(SCAN))) == 32


def test_scan_flop_clock_is_quiet_only_where_inputs_present_stored_value():
    for side in arcs.quiet_states(SCAN, "CLK"):
        levels = dict(side)
        assert arcs.next_value(SCAN, levels) == arcs.stored(SCAN, levels)
    assert len(arcs.quiet_states(SCAN, "CLK")) == 8
    assert len(arcs.quiet_states(SCAN, "SE")) == 16


# LATCH
LATCH = arcs.cell("DHLx1_ASAP7_75t_R")


def test_latch_has_clock_and_transparent_data_arcs():
    assert arcs.arcs(LATCH) == [Arc("rising_edge", "Q", "CLK", "non_unate", ()),
                                Arc("combinational", "Q", "D", "positive_unate", (("CLK", 1),))]
    assert [(found.kind, found.pin, found.related) for found in arcs.constraints(LATCH)] == [
        ("setup_falling", "D", "CLK"), ("hold_falling", "D", "CLK")]


def test_open_latch_states_follow_data():
    states = list(arcs.states(LATCH))

    assert len(states) == 6
    assert all(state["Q"] == state["D"] for state in states if state["CLK"])
    assert arcs.complete(LATCH, {"CLK": 1, "D": 0}) == {"CLK": 1, "D": 0, "Q": 0}
    with pytest.raises(CellError, match="depend on what is stored"):
        arcs.complete(LATCH, {"CLK": 0, "D": 1})


def test_latch_data_edge_is_quiet_only_while_closed():
    assert arcs.quiet_states(LATCH, "D") == [(("CLK", 0), ("Q", 0)), (("CLK", 0), ("Q", 1))]
    assert arcs.quiet_states(LATCH, "CLK") == [(("D", 0), ("Q", 0)), (("D", 1), ("Q", 1))]


def test_open_latch_output_edge_follows_data():
    transparent = arcs.arcs(LATCH)[1]

    assert arcs.output_edge(LATCH, transparent, 1) == 1
    assert arcs.output_edge(LATCH, transparent, 0) == 0
