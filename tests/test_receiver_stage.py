import json
from pathlib import Path

import pytest

from gull_trace import kit, opensta, receivers, spice
from gull_trace.char import measure
from gull_trace.study import design_paths
from gull_trace.write import receivers as receiver_spef

from conftest import CASES, INVERTER, NAND, TT

STAGE = CASES / "designs" / "receiver_stage.v"
MODELS = Path(__file__).parents[1] / "liberty" / "receivers_tt.json"
INPUT_SLEW = 20e-12
RECEIVER_LOAD = 1e-15  # F on each NAND2xp5 output, as in the receiver models' own context
RISE_AT, FALL_AT = 100e-12, 300e-12  # s, the input's 50% points
BEGIN = 50e-12  # s, after the cells have left their uic start
STOP = 500e-12
# OpenSTA's arrival at the receivers against ngspice, each edge: the models leave this stage under 6% late, a model with
# C2 moved into C1 puts it over 14% late
BOUND_PCT = 8.0
AVERAGING_PS = 1.0  # the averaged network against each edge's own fit, at the receivers
PICO = 1e-12


def stage_deck(build):
    """INVx1 from a 20 ps ramp into four NAND2xp5/B with A high, each output into 1 fF; n1 falls, then rises."""
    corner = kit.corner("tt")
    vdd = corner.vdd
    number = spice.format_number
    wave = measure.Wave(0, vdd).edge(RISE_AT, 1, INPUT_SLEW).edge(FALL_AT, 0, INPUT_SLEW)
    cells, initial = [], [f".ic v(n1)={number(vdd)}"]
    for index in range(1, 5):
        cells += [design_paths.instance(f"r{index}", NAND, {"A": "vdd", "B": "n1", "Y": f"y{index}"}),
                  f"cy{index} y{index} 0 {number(RECEIVER_LOAD)}"]
        initial.append(f".ic v(y{index})=0")
    middle, begin = number(vdd / 2), number(BEGIN)
    measures = [f".meas tran arrival_fall trig v(a) val={middle} rise=1 td={begin} targ v(n1) val={middle} fall=1 td={begin}",
                f".meas tran arrival_rise trig v(a) val={middle} fall=1 td={begin} targ v(n1) val={middle} rise=1 td={begin}"]
    step = design_paths.STEP
    return spice.deck("design_path", {"models": kit.model_card("tt"), "cells": design_paths.cells_file([INVERTER, NAND], build)},
                      build / "runs", path="receiver stage", launch="input a", temp=number(corner.temp), vdd=number(vdd),
                      sources=f"va a 0 pwl({wave.text()})",
                      path_cells=design_paths.instance("driver", INVERTER, {"A": "a", "Y": "n1"}),
                      side_cells="\n".join(cells), initial_conditions="\n".join(initial), trtol=number(step.trtol),
                      t_step=number(step.first), t_stop=number(STOP), t_max_step=number(step.largest),
                      measures="\n".join(measures))


def sta_arrivals(folder, models):
    """OpenSTA's arrival at r1/B for each edge of n1, with the models written as a receiver SPEF."""
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / "receivers.spef"
    spef.write_text(receiver_spef.netlist_spef(STAGE, "receiver_stage", TT, models, "tests/test_receiver_stage.py"))
    found = opensta.design_arrivals(folder, TT, STAGE, "receiver_stage", ["r1/B"], clock="clk", period=1e-9,
                                    spef=opensta.Spef(spef, pin_cap_included=True), nets=["n1"],
                                    input_slews={"a": INPUT_SLEW})
    return {edge: found["r1/B"][f"arrival_max_{edge}"] for edge in ("rise", "fall")}


def errors_pct(spice_values, sta):
    return {edge: 100 * (sta[edge] - spice_values[f"arrival_{edge}"]) / spice_values[f"arrival_{edge}"]
            for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing")
    build = tmp_path_factory.mktemp("stage")
    return build, spice.run(stage_deck(build)).values


@pytest.mark.usefixtures("ngspice", "opensta", "kit_root")
def test_receiver_models_time_the_stage_within_the_bound(stage):
    build, values = stage
    errors = errors_pct(values, sta_arrivals(build / "receivers", receivers.load(MODELS)))
    print({edge: f"{value:+.2f}%" for edge, value in errors.items()})
    assert all(abs(value) < BOUND_PCT for value in errors.values())


@pytest.mark.usefixtures("ngspice", "opensta", "kit_root")
def test_receiver_charge_moved_to_the_pin_misses_the_bound(stage):
    build, values = stage
    models = receivers.load(MODELS)
    lumped = receivers.Receivers({pin: receivers.Receiver(model.total, 0.0, 0.0) for pin, model in models.pins.items()},
                                 "C2 moved into C1")
    errors = errors_pct(values, sta_arrivals(build / "lumped", lumped))
    print({edge: f"{value:+.2f}%" for edge, value in errors.items()})
    assert min(abs(value) for value in errors.values()) > BOUND_PCT


@pytest.mark.usefixtures("opensta")
def test_averaging_the_edges_moves_the_stage_by_under_a_ps(tmp_path):
    # the written network averages the two edges; each edge's own fit is in the same file
    document = json.loads(MODELS.read_text())
    averaged = sta_arrivals(tmp_path / "averaged", receivers.load(MODELS))
    for edge in ("rise", "fall"):
        own = receivers.Receivers({tuple(name.split("/")): receivers.Receiver(fit["c1"], fit["r_r"], fit["c2"])
                                   for name, entry in document["pins"].items()
                                   for fit in [entry["edges"][edge]] if fit["c1"] > 0}, f"{edge} fits")
        found = sta_arrivals(tmp_path / edge, own)[edge]
        print(f"{edge}: averaged {averaged[edge] / PICO:.3f} ps, own fit {found / PICO:.3f} ps")
        assert abs(averaged[edge] - found) / PICO < AVERAGING_PS
