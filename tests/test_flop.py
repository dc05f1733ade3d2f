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


def sweep_deck(offset, build):
    span = measure.ramp(SWEEP_SLEW)
    middle = CLOCK_MIDDLE - offset
    number = spice.format_number
    return spice.deck(CASES / "decks" / "flop_setup_sweep.sp", measure.includes(FLOP, "tt", build),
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
