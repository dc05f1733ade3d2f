import math
from pathlib import Path

import numpy
import pytest

from gull_trace import bench, spice
from gull_trace.rc import modes, net
from gull_trace.study import ac, steps

NETS = "tests/cases/nets"
PICO, FEMTO = 1e-12, 1e-15


def series(poles, highest):
    """Moments of H(s) = product of 1 / (1 + s tau) over the poles."""
    moments = numpy.zeros(highest + 1)
    moments[0] = 1.0
    for tau in poles:
        factor = numpy.array([(-tau) ** order for order in range(highest + 1)])
        moments = numpy.convolve(moments, factor)[:highest + 1]
    return moments


def response(poles, omega):
    value = numpy.ones_like(omega, dtype=complex)
    for tau in poles:
        value = value / (1 + 1j * omega * tau)
    return value


def band(tau, points=51):
    low, high = (edge / tau for edge in ac.BAND)
    return numpy.geomspace(low, high, points)


# FIT
def test_fit_recovers_moments_of_a_known_rational_response():
    poles = (1e-12, 0.3e-12, 0.05e-12)
    tau = 1.35e-12
    omega = band(tau)
    fitted = ac.fit_moments(omega, response(poles, omega), tau)[:, 0]
    exact = series(poles, 3)
    for order in (1, 2, 3):
        assert fitted[order] / PICO ** order == pytest.approx(exact[order] / PICO ** order, rel=1e-6)


def test_fit_to_third_order_misses_by_several_percent():
    # an exact single RC over 1e-3 to 5e-2 of 1/T in hertz, fitted with m0 to m3 only
    tau = 1e-12
    omega = 2 * math.pi * numpy.geomspace(1e-3 / tau, 5e-2 / tau, 51)
    short = ac.fit_moments(omega, response((tau,), omega), tau, highest=3)[:, 0]
    assert abs(short[2] / tau ** 2 - 1) > 0.05
    assert abs(-short[3] / tau ** 3 - 1) > 0.05

    full = ac.fit_moments(band(tau), response((tau,), band(tau)), tau)[:, 0]
    assert full[2] / PICO ** 2 == pytest.approx(tau ** 2 / PICO ** 2, rel=1e-6)
    assert full[3] / PICO ** 3 == pytest.approx(-tau ** 3 / PICO ** 3, rel=1e-6)


def test_fit_takes_many_columns_at_once():
    tau = 2e-12
    omega = band(tau)
    values = numpy.stack([response((2e-12,), omega), response((1e-12, 0.5e-12), omega)], axis=1)
    fitted = ac.fit_moments(omega, values, tau)
    assert fitted[1, 0] / PICO == pytest.approx(-2e-12 / PICO, rel=1e-7)
    assert fitted[1, 1] / PICO == pytest.approx(-1.5e-12 / PICO, rel=1e-7)


# WORST AND TAU
def point(error, name="a"):
    return ac.Point("net", "run", name, 1, 1.0, 1.0 + error, 1.0)


@pytest.mark.parametrize("errors", [(0.001, 0.003), (0.003, 0.001)])
def test_worst_point_in_either_order(errors):
    found = ac.worst([point(error, str(error)) for error in errors])
    assert found.place == "0.003"


def test_worst_of_nothing_fails():
    with pytest.raises(ac.ProofError):
        ac.worst([])


def test_point_error_is_relative_to_its_scale():
    assert ac.Point("net", "run", "x", 1, 2.0, 2.5, 10.0).error == pytest.approx(0.05)


def pair(slow_first):
    fast = net.Tree("fast", net.Root("r", "INVx1_ASAP7_75t_R", "A", 2e-11), (("r", 0.0), ("n", 1e-15)),
                    (net.Edge("r", "n", 100.0),), ())
    slow = net.Tree("slow", net.Root("r", "INVx1_ASAP7_75t_R", "A", 2e-11), (("r", 0.0), ("n", 1e-15)),
                    (net.Edge("r", "n", 100e3),), ())
    trees = (slow, fast) if slow_first else (fast, slow)
    return net.Net("pair", trees, (net.Coupling(("fast", "n"), ("slow", "n"), 0.5e-15),))


@pytest.mark.parametrize("slow_first", [True, False])
def test_tau_max_is_the_slowest_in_either_order(slow_first):
    tau = ac.tau_max(modes.Analysis(pair(slow_first)))
    assert tau / PICO == pytest.approx(ac.tau_max(modes.Analysis(pair(not slow_first))) / PICO, rel=1e-12)
    assert tau > 100e3 * 1e-15


def test_tau_max_of_a_net_without_capacitance_fails():
    alone = net.Net("alone", (net.Tree("t", net.Root("r", "INVx1_ASAP7_75t_R", "A", 2e-11), (("r", 0.0),), (), ()),), ())
    with pytest.raises(ac.ProofError):
        ac.tau_max(modes.Analysis(alone))


# RUNS AND DECKS
def test_runs_add_a_held_run_for_each_holding_resistance():
    found = ac.runs(net.load(f"{NETS}/coupled_trees.json"))
    assert [run.name for run in found] == ["t1 driven", "t2 driven", "t2 driven, t1 held", "t1 driven, t2 held"]


def test_deck_holds_a_root_through_its_resistance():
    analysis = modes.Analysis(net.load(f"{NETS}/coupled_trees.json"))
    text = ac.deck(analysis, ac.Run("t2", "t1"), 1e-12).text()
    assert "v0 h0 0 dc 0 ac 0" in text
    assert "rh0 h0 x0 3000" in text
    assert "v1 x4 0 dc 0 ac 1" in text
    assert "cc0 x1 x5 4.0000000000000004e-16" in text


def test_step_cases_cover_every_mode_and_glitch():
    found = steps.cases(net.load(f"{NETS}/branching_victim.json"))
    # three victims with 9 modes each, and 8 glitch modes each, every root having a holding resistance
    assert len(found) == 3 * 9 + 3 * 8
    assert sum(case.held for case in found) == 24


# READING
@pytest.mark.parametrize("text", ["", "frequency a b\n1 2\n", "frequency a b c d\n1 2 x 4 5\n"])
def test_garbled_ac_data_fails(tmp_path, text):
    (tmp_path / "ac.data").write_text(text)
    with pytest.raises(ac.ProofError):
        ac.read(tmp_path, 1)


def test_missing_ac_data_fails(tmp_path):
    with pytest.raises(ac.ProofError):
        ac.read(tmp_path, 1)


@pytest.mark.parametrize("text", ["", "time v\n0 0\n", "time v w\n0 0 0\n1 1 1\n2 1 1\n"])
def test_garbled_step_data_fails(tmp_path, text):
    (tmp_path / "tran.data").write_text(text)
    with pytest.raises(ac.ProofError):
        steps.read(tmp_path, 3)


def test_integrals_against_own_swing_and_quiet_area():
    time = numpy.linspace(0, 40e-12, 400001)
    source = numpy.ones_like(time)
    rising = 1 - numpy.exp(-time / 1e-12)
    glitch = 0.2 * numpy.exp(-time / 2e-12)
    voltages = numpy.stack([source, rising, 1 - source, 1 - rising, glitch], axis=1)
    found = steps.integrals(time, voltages, [1, 1, -1, -1, 0], [0, 0, 2, 2, 4])
    assert found[1] / PICO == pytest.approx(1e-12 / PICO, rel=1e-6)
    assert found[3] / PICO == pytest.approx(1e-12 / PICO, rel=1e-6)
    assert found[4] / PICO == pytest.approx(0.4e-12 / PICO, rel=1e-6)


# BENCH
def test_bench_without_nets_fails(tmp_path):
    assert bench.main(["moments", "--nets", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1


def test_bench_with_a_garbled_net_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{")
    assert bench.main(["elmore", "--nets", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1


def test_bench_runs_in_the_folder_signoff_gives():
    assert bench.runs_folder({"SIGNOFF_DIR": "build/signoff/gull/spec/elmore/tt"}) == Path("build/signoff/gull/spec/elmore/tt/runs")
    assert bench.runs_folder({"SIGNOFF_DIR": ""}) == Path("build/runs")
    assert bench.runs_folder({}) == Path("build/runs")


def test_single_rc_against_ngspice(tmp_path, capsys):
    folder = tmp_path / "nets"
    folder.mkdir()
    (folder / "single_rc.json").write_text(open(f"{NETS}/single_rc.json").read())
    for name in ("moments", "elmore"):
        assert bench.main([name, "--nets", str(folder), "--runs", str(tmp_path / "runs"), "--jobs", "1"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["moment_error_max_pct"]) < 1e-4
    assert float(figures["elmore_error_max_pct"]) < 1e-4


def test_moment_point_of_a_single_rc_run(tmp_path):
    # the ngspice fit of m1 of a single RC is -RC, and a 2x error would be caught
    analysis = modes.Analysis(net.load(f"{NETS}/single_rc.json"))
    tau = ac.tau_max(analysis)
    result = spice.run(ac.deck(analysis, ac.Run("wire"), tau, tmp_path))
    results = (result, result)
    first = [point for point in ac.compare(analysis, ac.Run("wire"), tau, results) if point.order == 1]
    node = next(point for point in first if point.place == "wire/n1")
    assert node.spice / PICO == pytest.approx(-1e-12 / PICO, rel=1e-8)
    driving = next(point for point in first if point.place == "driving point")
    assert driving.spice / FEMTO == pytest.approx(1e-15 / FEMTO, rel=1e-8)


# LINES
def test_extrapolation_takes_out_the_square_term():
    exact, error = numpy.array([1.0, -2.0]), numpy.array([0.3, 0.7])
    assert ac.extrapolate(exact + error / 16 ** 2, exact + error / 32 ** 2) == pytest.approx(exact, rel=1e-14)


def test_open_line_points_against_ngspice(tmp_path):
    # m1(z) = -RC (z - z^2/2): a point placed at the wrong section, or the far end read as the middle, would be caught
    found = net.load(f"{NETS}/open_line.json")
    edge = found.tree("wire").edge("f")
    analysis = modes.Analysis(found)
    tau = ac.tau_max(analysis)
    results = [spice.run(ac.deck(analysis, ac.Run("wire"), tau, tmp_path, sections)) for sections in (16, 32)]
    points = {point.place: point for point in ac.compare(analysis, ac.Run("wire"), tau, results) if point.order == 1}
    product = edge.resistance * edge.line.capacitance
    for place, z in (("wire/f@0.25", 0.25), ("wire/f@0.5", 0.5), ("wire/f@0.75", 0.75), ("wire/f", 1.0)):
        assert points[place].spice / PICO == pytest.approx(-product * (z - z * z / 2) / PICO, rel=1e-7)
    assert points["driving point"].spice / FEMTO == pytest.approx(edge.line.capacitance / FEMTO, rel=1e-7)


def test_line_point_between_section_ends_is_refused():
    analysis = modes.Analysis(net.load(f"{NETS}/open_line.json"))
    with pytest.raises(ac.ProofError, match="wire/f@0.25: no section end lies there when a line has 10 sections"):
        ac.network(analysis, 10)
    ac.network(analysis, 12)


def test_sectioned_network_faces_opposite_ends():
    analysis = modes.Analysis(net.load(f"{NETS}/coupled_lines_near.json"))
    text, names = ac.network(analysis, 4)
    couplings = [line.split() for line in text.splitlines() if line.startswith("cc")]
    victim_far, aggressor_root = names[("victim", "f")], names[("aggressor", "r")]
    assert any({victim_far, aggressor_root} == set(line[1:3]) for line in couplings)
    assert len(couplings) == 5
    quarter = [line for line in couplings if names[("victim", "f@0.25")] in line[1:3]]
    assert len(quarter) == 1 and names[("aggressor", "f@0.75")] in quarter[0][1:3]
