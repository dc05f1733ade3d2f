import json
import math
from pathlib import Path

import numpy
import pytest

from gull_trace import receivers as models, spice
from gull_trace.char import receivers as fitting

CASES = Path(__file__).parent / "cases" / "receivers"
FEMTO, PICO, KILO = 1e-15, 1e-12, 1e3
VDD = 0.7
RAMP = 25e-12  # s, rail to rail


# SYNTHETIC SAMPLES
def ramp_volts(times, swing=VDD):
    times = numpy.asarray(times)
    return swing * numpy.clip(times / RAMP, 0, 1)


def network_charge(times, near, resistance, far, swing=VDD):
    """Closed form of C1 v + C2 v2 for a ramp of RAMP from 0 at t = 0."""
    times = numpy.asarray(times)
    slope, tau = swing / RAMP, resistance * far
    during = slope * (times - tau * (1 - numpy.exp(-times / tau)))
    at_end = slope * (RAMP - tau * (1 - math.exp(-RAMP / tau)))
    after = swing - (swing - at_end) * numpy.exp(-(times - RAMP) / tau)
    behind = numpy.where(times <= RAMP, during, after)
    return near * ramp_volts(times, swing) + far * behind


def measured(times, volts, charges, outputs=None):
    """A deck's measures as ngspice would print them: the meter in fC per volt."""
    values = {}
    for index in range(len(times)):
        values[f"pin_{index}"] = volts[index]
        values[f"charge_{index}"] = charges[index] / fitting.measure.METER
        for name, wave in (outputs or {}).items():
            values[f"output_{name}_{index}"] = wave[index]
    return values


def sampled(times, volts, charges, outputs=None):
    return fitting.samples(measured(times, volts, charges, outputs), times, list(outputs or {}), VDD, "synthetic")


def test_plain_capacitor_has_nothing_behind_the_resistor():
    times = fitting.sample_times()
    volts = ramp_volts(times)
    found = sampled(times, volts, 0.5 * FEMTO * volts)
    fit = fitting.fit(found, 0.5 * FEMTO)
    model = fit.receiver(0.5 * FEMTO)
    assert (fit.share, model.far, model.resistance) == (1.0, 0.0, 0.0)
    assert model.near / FEMTO == pytest.approx(0.5)
    assert fit.rms < 1e-9


def test_known_network_from_closed_form_samples():
    times = fitting.sample_times()
    near, resistance, far = 0.3 * FEMTO, 20 * KILO, 0.25 * FEMTO
    found = sampled(times, ramp_volts(times), network_charge(times, near, resistance, far))
    model = fitting.fit(found, near + far).receiver(near + far)
    assert (model.near / FEMTO, model.resistance / KILO, model.far / FEMTO) == pytest.approx((0.3, 20, 0.25), rel=1e-4)


def test_known_network_from_ngspice(ngspice, build):
    near, resistance, far = 0.3 * FEMTO, 20 * KILO, 0.25 * FEMTO
    start = 10e-12
    times = fitting.sample_times()
    number = spice.format_number
    item = spice.deck(CASES / "network.sp", {}, runs=build / "runs", kit_name=None,
                      c1=number(near), r_r=number(resistance), c2=number(far), r_drive="5k", vdd=VDD,
                      t_start=number(start), t_end=number(start + RAMP), t_step=number(fitting.MAX_STEP),
                      t_stop=number(start + fitting.WINDOW + 2e-12),
                      measures=fitting.sample_measures("pin", [], start, times))
    result = spice.run(item)
    found = fitting.samples(result.values, times, [], VDD, result.folder)
    fit = fitting.fit(found, near + far)
    model = fit.receiver(near + far)
    assert (model.near / FEMTO, model.resistance / KILO, model.far / FEMTO) == pytest.approx((0.3, 20, 0.25), rel=0.01)
    assert fit.rms < 1e-3


def test_measure_past_the_stop_fails_naming_the_deck(ngspice, build):
    times = fitting.sample_times()
    number = spice.format_number
    item = spice.deck(CASES / "network.sp", {}, runs=build / "runs", kit_name=None,
                      c1="0.3f", r_r="20k", c2="0.25f", r_drive="5k", vdd=VDD, t_start="10p", t_end="35p",
                      t_step=number(fitting.MAX_STEP), t_stop="100p",
                      measures=fitting.sample_measures("pin", [], 10e-12, times))
    with pytest.raises(spice.SpiceError, match=r"deck\.sp: measure failed"):
        spice.run(item)


# MEASURES
def test_missing_measure_fails():
    times = fitting.sample_times()
    values = measured(times, ramp_volts(times), 0.5 * FEMTO * ramp_volts(times))
    del values["charge_7"]
    with pytest.raises(fitting.ReceiverFitError, match="synthetic: measure charge_7 is missing"):
        fitting.samples(values, times, [], VDD, "synthetic")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_measure_fails(value):
    times = fitting.sample_times()
    values = measured(times, ramp_volts(times), 0.5 * FEMTO * ramp_volts(times))
    values["pin_3"] = value
    with pytest.raises(fitting.ReceiverFitError, match="measure pin_3 is missing or not a number"):
        fitting.samples(values, times, [], VDD, "synthetic")


# WINDOW CHECKS
def late_output(step):
    """A receiver output that falls with the pin and moves by step at the first sample past half the window."""
    times = numpy.asarray(fitting.sample_times())
    wave = VDD - ramp_volts(times)
    past = numpy.nonzero(times > times[-1] / 2)[0][0]
    wave[past] += step
    return times, wave


def test_output_settled_just_inside_half_the_window():
    times, wave = late_output(0.99 * fitting.SETTLED_SHARE * VDD)
    volts = ramp_volts(times)
    found = sampled(times, volts, 0.5 * FEMTO * volts, {"y": wave})
    assert found.settled / PICO == pytest.approx(RAMP / PICO)


def test_output_moving_just_past_half_the_window_fails():
    times, wave = late_output(1.01 * fitting.SETTLED_SHARE * VDD)
    volts = ramp_volts(times)
    with pytest.raises(fitting.ReceiverFitError, match="output y settles .* past half the window"):
        sampled(times, volts, 0.5 * FEMTO * volts, {"y": wave})


def test_pin_moving_past_half_the_window_fails_beside_a_settled_output():
    times, volts = late_output(1.01 * fitting.SETTLED_SHARE * VDD)
    volts = VDD - volts
    settled = VDD - ramp_volts(times)
    with pytest.raises(fitting.ReceiverFitError, match="synthetic: the pin settles .* past half the window"):
        sampled(times, volts, 0.5 * FEMTO * volts, {"y": settled})


def test_swing_just_inside_and_past():
    times = fitting.sample_times()
    inside = ramp_volts(times, 0.91 * VDD)
    sampled(times, inside, 0.5 * FEMTO * inside)
    past = ramp_volts(times, 0.89 * VDD)
    with pytest.raises(fitting.ReceiverFitError, match="the pin swings"):
        sampled(times, past, 0.5 * FEMTO * past)


def test_charge_against_the_swing_fails():
    times = fitting.sample_times()
    volts = ramp_volts(times)
    with pytest.raises(fitting.ReceiverFitError, match="the pin takes"):
        sampled(times, volts, -0.5 * FEMTO * volts)


def test_falling_pin_fits_like_a_rising_one():
    times = fitting.sample_times()
    near, resistance, far = 0.3 * FEMTO, 20 * KILO, 0.25 * FEMTO
    rising = fitting.fit(sampled(times, ramp_volts(times), network_charge(times, near, resistance, far)), near + far)
    falling = fitting.fit(sampled(times, VDD - ramp_volts(times), -network_charge(times, near, resistance, far)),
                          near + far)
    assert (falling.share, falling.tau / PICO) == pytest.approx((rising.share, rising.tau / PICO), rel=1e-6)


# FIT
def test_better_picks_the_smaller_misfit_in_both_orders():
    low, high = fitting.Fit(0.5, 2 * PICO, 0.01), fitting.Fit(0.6, 9 * PICO, 0.02)
    assert fitting.better(low, high) is low
    assert fitting.better(high, low) is low


def test_equal_misfits_keep_the_first():
    first, second = fitting.Fit(0.5, 2 * PICO, 0.01), fitting.Fit(0.6, 9 * PICO, 0.01)
    assert fitting.better(first, second) is first
    assert fitting.better(second, first) is second


@pytest.mark.parametrize("best", [3 * PICO, 8 * PICO])
@pytest.mark.parametrize("order", [(3 * PICO, 8 * PICO), (8 * PICO, 3 * PICO)])
def test_search_picks_the_better_of_two_taus_in_both_orders(best, order):
    def cost(tau):
        return fitting.Fit(0.5, tau, math.inf if tau == 0 else abs(math.log(tau / best)))

    found = fitting.search(cost, (*order, 2), steps=10)
    assert found.tau / PICO == pytest.approx(best / PICO, abs=1e-9)


def test_search_finds_a_minimum_between_grid_points():
    def cost(tau):
        return fitting.Fit(0.5, tau, math.inf if tau == 0 else math.log(tau / (7.3 * PICO)) ** 2)

    assert fitting.search(cost).tau / PICO == pytest.approx(7.3, abs=1e-3)


def test_charge_held_back_to_the_window_end_fails_at_the_top_of_the_search():
    times = fitting.sample_times()
    volts = ramp_volts(times)
    charges = numpy.zeros(len(times))
    charges[-1] = 0.5 * FEMTO * VDD
    with pytest.raises(fitting.ReceiverFitError, match="top interval of the search"):
        fitting.fit(sampled(times, volts, charges), 0.5 * FEMTO)


def test_tau_just_below_and_past_the_top_interval():
    low, high, count = fitting.TAU_GRID
    limit = high * (low / high) ** (1 / (count - 1))
    times = fitting.sample_times()
    near, far = 0.3 * FEMTO, 0.25 * FEMTO

    def fitted(tau):
        charges = network_charge(times, near, tau / far, far)
        return fitting.fit(sampled(times, ramp_volts(times), charges), near + far, "charge")

    assert fitted(0.99 * limit).tau / PICO == pytest.approx(0.99 * limit / PICO, rel=1e-6)
    with pytest.raises(fitting.ReceiverFitError, match="top interval of the search"):
        fitted(1.01 * limit)


def test_shape_target_ignores_a_short_window_charge():
    # the window holds 90% of the model's settled charge: the shape fit keeps the network, while the charge fit
    # hides the shortfall behind a tau of some 120 ps
    times = fitting.sample_times()
    near, resistance, far = 0.3 * FEMTO, 20 * KILO, 0.25 * FEMTO
    found = sampled(times, ramp_volts(times), 0.9 * network_charge(times, near, resistance, far))
    shape = fitting.fit(found, near + far, "shape")
    assert (shape.share, shape.tau / PICO) == pytest.approx((0.3 / 0.55, 5), rel=1e-4)
    assert fitting.fit(found, near + far, "charge").tau > 100 * PICO


def test_unknown_target_fails():
    times = fitting.sample_times()
    volts = ramp_volts(times)
    with pytest.raises(fitting.ReceiverFitError, match="unknown fit target"):
        fitting.fit(sampled(times, volts, 0.5 * FEMTO * volts), 0.5 * FEMTO, "area")


# AVERAGING
def test_averaging_keeps_the_mean_delayed_charge():
    found = fitting.averaged({"rise": fitting.Fit(0.5, 4 * PICO, 0.01), "fall": fitting.Fit(0.7, 10 * PICO, 0.01)}, FEMTO)
    assert (found.share, found.tau / PICO) == pytest.approx((0.6, 6.25))


def test_averaging_a_plain_edge_weights_its_tau_by_nothing():
    found = fitting.averaged({"rise": fitting.Fit(1.0, 0.0, 0.01), "fall": fitting.Fit(0.6, 2 * PICO, 0.01)}, FEMTO)
    assert (found.share, found.tau / PICO) == pytest.approx((0.8, 2))


def test_averaging_two_plain_edges_gives_a_plain_capacitor():
    found = fitting.averaged({"rise": fitting.Fit(1.0, 0.0, 0.01), "fall": fitting.Fit(1.0, 0.0, 0.02)}, FEMTO)
    assert found.receiver(FEMTO) == models.Receiver(FEMTO, 0.0, 0.0)


def test_averaging_needs_both_edges():
    with pytest.raises(fitting.ReceiverFitError, match="both edges"):
        fitting.averaged({"rise": fitting.Fit(0.5, 4 * PICO, 0.01)}, FEMTO)


# PINS AND CONTEXTS
def test_every_input_of_the_liberty_in_its_capacitance_state(tt):
    found = fitting.contexts(tt)
    assert len(found) == 26
    states = {(item.cell, item.pin): dict(item.side) for item in found}
    assert states[("DFFHQNx1_ASAP7_75t_R", "D")]["CLK"] == 1
    assert states[("DHLx1_ASAP7_75t_R", "D")]["CLK"] == 0
    assert states[("NAND2xp5_ASAP7_75t_R", "A")] == {"B": 1}


def test_total_is_the_larger_edge_in_both_orders(tt):
    # D of DFFHQNx1 is larger rising, SI of SDFHx1 falling
    assert fitting.total_of(tt, "DFFHQNx1_ASAP7_75t_R", "D") / FEMTO == pytest.approx(0.498494)
    assert fitting.total_of(tt, "SDFHx1_ASAP7_75t_R", "SI") / FEMTO == pytest.approx(0.396077)


def test_flop_clock_reaches_the_pin_through_the_driver(kit_root, build):
    context = fitting.Context("DFFHQNx1_ASAP7_75t_R", "CLK", (("D", 0), ("QN", 1)), "fall")
    text = fitting.deck(context, "tt", build, build / "runs").text()
    driver = next(line for line in text.splitlines() if line.startswith("vin driver_in"))
    assert driver.startswith("vin driver_in 0 pwl(0 0.7 1.375e-11 0.7 2.625e-11 0 ")
    assert driver.endswith("4.2e-10 0 4.45e-10 0.7)")
    assert "uic" in text and ".ic v(qn)=0.7" in text
    assert "xdriver vss vdd driver_in drive INVx1_ASAP7_75t_R" in text


def test_inverter_pin_rising_from_the_kit(kit_root, ngspice, build):
    context = fitting.Context("INVx1_ASAP7_75t_R", "A", (), "rise")
    result = spice.run(fitting.deck(context, "tt", build, build / "runs"))
    found = fitting.samples(result.values, fitting.sample_times(), ["y"], VDD, result.folder)
    fit = fitting.fit(found, 0.615099 * FEMTO)
    assert (fit.share, fit.tau / PICO) == pytest.approx((0.502, 5.41), abs=0.01)
    assert found.settled < fitting.WINDOW / 2


def test_written_file_reads_back(kit_root, ngspice, build, tmp_path):
    path = fitting.write_models(CASES / "inverter.lib", tmp_path / "receivers.json", "tt", build, build / "runs", 1,
                                "gull-trace receiver-models --liberty inverter.lib")
    found = models.load(path).of("INVx1_ASAP7_75t_R", "A")
    assert found.total / FEMTO == pytest.approx(0.615099, abs=1e-9)
    document = json.loads(path.read_text())
    assert document["about"][0] == "generated by gull-trace receiver-models --liberty inverter.lib"
    entry = document["pins"]["INVx1_ASAP7_75t_R/A"]
    assert set(entry["edges"]) == {"rise", "fall"}
    assert entry["rms"] == max(entry["averaging"]["rms"].values())


@pytest.mark.spice
@pytest.mark.parametrize("cell, pin", [("NAND2xp5_ASAP7_75t_R", "B"), ("DFFHQNx1_ASAP7_75t_R", "D")])
@pytest.mark.parametrize("edge", fitting.EDGES)
def test_charge_at_a_quarter_of_the_step(tt, kit_root, ngspice, build, cell, pin, edge):
    # second simulation of the template: the normalised charge at every sample within 0.5% of Ctot times the swing,
    # where the fits themselves miss by about 1%; D has the shortest tau of the library
    context = next(item for item in fitting.contexts(tt) if (item.cell, item.pin, item.edge) == (cell, pin, edge))
    total = fitting.total_of(tt, cell, pin)
    curves = []
    for scale in (1.0, 0.25):
        result = spice.run(fitting.deck(context, "tt", build, build / "runs", max_step=fitting.MAX_STEP * scale))
        outputs = [fitting.measure.node(name) for name, _ in fitting.arcs.cell(cell).outputs]
        found = fitting.samples(result.values, fitting.sample_times(), outputs, VDD, result.folder)
        curves.append(fitting.target_charge(found, total, "shape") / (total * found.swing))
    assert numpy.max(numpy.abs(curves[0] - curves[1])) <= 0.005
