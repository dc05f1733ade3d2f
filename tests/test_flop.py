import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gull_trace import jobs, kit, spice
from gull_trace.char import arcs, measure, run, sequential

from conftest import CASES, listed_miss

FLOP = f"DFFHQNx1{kit.SUFFIX}"
LIBRARY = Path(__file__).parents[1] / "liberty" / "gull_asap7_tt.lib"


def committed_table(kind, group):
    cell = parse_liberty(LIBRARY.read_text()).get_group("cell", FLOP)
    timing = next(found for found in cell.get_group("pin", "D").get_groups("timing") if found["timing_type"] == kind)
    table = timing.get_group(group)
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


# INITIAL STATE
@pytest.mark.spice
def test_flop_deck_without_initial_state_fails(tmp_path, build, ngspice, kit_root):
    cell = arcs.cell(FLOP)
    deck = sequential.timing(cell, arcs.arcs(cell)[0], "tt", 20e-12, 1e-15, build)
    text = deck.source.read_text()
    template = tmp_path / "flop_arc.sp"
    template.write_text(text.replace(" uic\n", "\n").replace("${initial_conditions}\n", ""))
    assert " uic" not in template.read_text()

    with pytest.raises(spice.SpiceError, match="timestep too small|simulation\\(s\\) aborted"):
        spice.run(dataclasses.replace(deck, template=str(template)))


# SETUP AGAINST A DATA SWEEP
# The committed setup of a rising D edge at 20 ps on both axes is checked with a deck of its own, whose
# D edge moves in 2 ps steps around the entry. An entry taken from the falling D edge or the falling
# CLK edge would land several steps off.
SWEEP_SLEW = 20e-12
CLOCK_MIDDLE = 1e-9


def sweep_deck(offset, build, template="flop_setup_sweep", cell=FLOP):
    span = measure.ramp(SWEEP_SLEW)
    middle = CLOCK_MIDDLE - offset
    number = spice.format_number
    return spice.deck(CASES / "decks" / f"{template}.sp", measure.includes(cell, "tt", build),
                      runs=Path(build) / "runs", optional=("crossing",), offset=number(offset),
                      d_start=number(middle - span / 2), d_end=number(middle + span / 2))


@pytest.mark.spice
def test_setup_entry_against_data_sweep(build, ngspice, kit_root):
    data_slews, clock_slews, values = committed_table("setup_rising", "rise_constraint")
    row, column = list(data_slews).index(SWEEP_SLEW / 1e-12), list(clock_slews).index(SWEEP_SLEW / 1e-12)
    entry = values[row][column] * 1e-12
    offsets = [entry + step * 2e-12 for step in range(-3, 4)]

    results = jobs.run_all([sweep_deck(offset, build) for offset in [200e-12] + offsets])
    reference = results[0].values["crossing"] - CLOCK_MIDDLE
    assert results[0].values["final"] < 0.07 and 30e-12 < reference < 100e-12

    # captured 1 takes QN low, at most 10% later than with D far from the edge
    captured = [result.values["final"] < 0.07 and result.values["crossing"] - CLOCK_MIDDLE <= 1.1 * reference
                for result in results[1:]]
    assert captured == [False] * 3 + [True] * 4, f"entry {entry * 1e12:.2f} ps, sweep {captured}"


# PIN CAPACITANCE
@pytest.mark.spice
@pytest.mark.parametrize("pin, side", [
    ("CLK", (("D", 0), ("QN", 1))),
    ("D", (("CLK", 1), ("QN", 1))),
    pytest.param("D", (("CLK", 0), ("QN", 1)), marks=listed_miss(
        "gull-trace:capacitance:DFFHQNx1_ASAP7_75t_R/D/clock_low", measure.MeasureError)),
], ids=["clock", "data-clock-high", "data-clock-low"])
def test_flop_pin_charge_settles_within_hold(build, ngspice, kit_root, pin, side):
    cell = arcs.cell(FLOP)
    result = spice.run(measure.capacitance(cell, pin, side, "tt", build))
    figures = measure.capacitance_figures(cell, pin, "tt", result.values)

    assert 0.3e-15 < figures["rise_capacitance"] < 0.8e-15
    assert run.capacitance_states(cell) == [("CLK", (("D", 0), ("QN", 1))), ("D", (("CLK", 1), ("QN", 1)))]


# FIRST CAPTURE
# The output that the preamble stores must have settled into the heaviest load before the first measured
# capture, so moving that capture 2 ns later leaves cell_fall where it is.
@pytest.mark.spice
def test_first_capture_after_output_settles(build, ngspice, kit_root):
    cell = arcs.cell(FLOP)
    arc = arcs.arcs(cell)[0]
    slew, load = 5e-12, cell.loads[1]
    decks = [sequential.timing(cell, arc, "tt", slew, load, build, later=later) for later in (0.0, 2e-9)]
    production, later = (result.values["delay_first"] for result in jobs.run_all(decks))

    assert sequential.capture_wait(load) > sequential.capture_wait(cell.loads[0])
    assert abs(production - later) <= 0.05e-12, f"{production * 1e12:.3f} ps against {later * 1e12:.3f} ps"


# LATCH SETUP AGAINST A DATA SWEEP
# The committed setup of a rising D edge at 20 ps on both axes is checked against the falling CLK edge with a
# deck of its own, whose D edge moves in 2 ps steps around the entry. A table taken against the opening (rising)
# edge, or from the falling D edge, would land several steps off.
LATCH = f"DHLx1{kit.SUFFIX}"


@pytest.mark.spice
def test_latch_setup_entry_against_falling_clock_sweep(build, ngspice, kit_root):
    cell = parse_liberty(LIBRARY.read_text()).get_group("cell", LATCH)
    timing = next(found for found in cell.get_group("pin", "D").get_groups("timing") if found["timing_type"] == "setup_falling")
    table = timing.get_group("rise_constraint")
    data_slews, clock_slews, values = table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")
    row, column = list(data_slews).index(SWEEP_SLEW / 1e-12), list(clock_slews).index(SWEEP_SLEW / 1e-12)
    entry = values[row][column] * 1e-12
    offsets = [entry + step * 2e-12 for step in range(-3, 4)]

    results = jobs.run_all([sweep_deck(offset, build, "latch_setup_sweep", LATCH) for offset in [200e-12] + offsets])
    reference = results[0].values["crossing"] - (CLOCK_MIDDLE - 200e-12)
    assert results[0].values["final"] > 0.63 and 10e-12 < reference < 100e-12

    # Q holds 1 after CLK closes, and follows D at most 10% later than with D early in the open phase
    captured = [result.values["final"] > 0.63
                and result.values["crossing"] - (CLOCK_MIDDLE - offset) <= 1.1 * reference
                for offset, result in zip(offsets, results[1:])]
    assert captured == [False] * 3 + [True] * 4, f"entry {entry * 1e12:.2f} ps, sweep {captured}"


# SCAN SELECT
SCAN = f"SDFHx1{kit.SUFFIX}"


@pytest.mark.spice
def test_select_search_finds_value_for_each_stored_level(build, ngspice, kit_root):
    cell = arcs.cell(SCAN)
    settings = run.Settings(build=build)
    wanted = {"setup_rising_SE": ("rise_constraint",), "hold_rising_SE": ("rise_constraint",)}

    models = sequential.constraint_models(cell, settings, wanted, slews=(SWEEP_SLEW,))

    assert [model.constraint.name for model in models] == list(wanted)
    for model in models:
        found = model.found["rise_constraint"]
        assert sorted(value for value, _, _, _ in found) == [0, 1]
        assert all(-sequential.WIDEST < value < sequential.WIDEST for value in found.values())
        assert model.tables["rise_constraint"][0, 0] == max(found.values())
        print(model.constraint.name, {key: f"{value * 1e12:.2f} ps" for key, value in found.items()})


@pytest.mark.spice
def test_search_on_pin_with_no_path_to_output_fails(build, ngspice, kit_root):
    # the select is swapped, so SI is searched with SE low, where the cell passes D
    cell = dataclasses.replace(arcs.cell(SCAN), storage=arcs.Storage("CLK", "D", "(!SE & SI) | (SE & D)"))
    settings = run.Settings(build=build)

    with pytest.raises(sequential.CriterionError, match="setup_rising_SI .* does not capture"):
        sequential.constraint_models(cell, settings, {"setup_rising_SI": ("rise_constraint",)}, slews=(SWEEP_SLEW,))


# SCAN FLOP LEAKAGE
# With CLK high and 1 stored, a node of the master floats, and the DC solve lands within about 2% of where
# it starts, so the leakage moves with the time step of the run that stores the state.
@pytest.mark.spice
@listed_miss("gull-trace:step:SDFHx1_ASAP7_75t_R/leakage", AssertionError)
def test_scan_flop_leakage_does_not_move_with_storing_step(build, ngspice, kit_root):
    cell = arcs.cell(SCAN)
    states = [state for state in arcs.states(cell) if state["CLK"] and not state["QN"]]
    found = []
    for scale in (1, 0.25):
        stored = jobs.run_all([measure.flop_state(cell, state, "tt", build, scale) for state in states])
        decks = [measure.state_leakage_deck(cell, state, "tt", result.values, build) for state, result in zip(states, stored)]
        found.append({f"leakage_{index}": measure.operating_leakage(cell, state, "tt", result.values)
                      for index, (state, result) in enumerate(zip(states, jobs.run_all(decks)))})

    rows = measure.step_differences(*found, sorted(found[0]))
    assert [row for row in rows if row[-1] > 0] == []
