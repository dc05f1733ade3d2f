import dataclasses
import math
import re

import pytest

from gull_trace import bench, cli, spice
from gull_trace.char import measure
from gull_trace.rc import NetError, loads, net, netgen
from gull_trace.study import drift, timestep
from gull_trace.write import names

from conftest import CASES, TT, listed_miss

NETS = CASES / "nets" / "drift"
PICO, FEMTO = 1e-12, 1e-15
VDD = 0.7


def load(name):
    return net.load(NETS / f"{name}.json")


def hand_figures(found, tt, victim=(30e-12, 40e-12), aggressor=12e-12):
    """OpenSTA-like figures of every pin in every file: the victim driver at (arrival, slew), every other pin at the
    aggressor arrival and a 20 ps slew."""
    figures = {}
    for word in ("detailed", "receivers") + drift.WORDS:
        pins = {}
        for tree in found.trees:
            arrival, slew = victim if tree.name == "victim" else (aggressor, 20e-12)
            for pin in [names.driver_pin(tree, tt)] + [names.sink_pin(tree, index) for index in range(len(tree.sinks))]:
                pins[pin] = {f"arrival_max_{edge}": arrival for edge in drift.EDGES} | {
                    f"slew_max_{edge}": slew for edge in drift.EDGES}
        figures[word] = pins
    return figures


def middle(deck_text, source):
    """The 50% time of the one edge of a PWL source in a deck."""
    line = next(line for line in deck_text.splitlines() if line.startswith(f"{source} "))
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    points = list(zip(values[0::2], values[1::2]))
    edges = [(first, second) for first, second in zip(points, points[1:]) if first[1] != second[1]]
    assert len(edges) == 1, line
    (start, low), (end, high) = edges[0]
    return start + (end - start) * (VDD / 2 - low) / (high - low)


# RUNS
def test_runs_of_a_net():
    found = drift.runs()
    assert len(found) == 24
    for edge in drift.EDGES:
        assert [run.skew for run in found if run.edge == edge and run.mode == "quiet"] == [0.0]
        for word in ("same", "opposite"):
            assert [run.skew for run in found if run.edge == edge and run.mode == word] == [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert [(run.edge, drift.aggressor_edge(run)) for run in found if run.mode == "glitch"] == [("low", "rise"), ("high", "fall")]
    assert drift.aggressor_edge(drift.Run("rise", "opposite", 1.0)) == "fall"
    assert drift.aggressor_edge(drift.Run("fall", "same", 1.0)) == "fall"
    assert drift.aggressor_edge(drift.Run("rise", "quiet")) is None


def test_section_count_rule():
    line = lambda micrometres: net.Edge("a", "b", 100.0, net.Line(1e-15, micrometres * 1e-6))
    assert [net.section_count(line(length)) for length in (2, 5, 10, 10.1, 80)] == [2, 2, 2, 3, 16]


def test_coupled_lines_of_unequal_sections_refused():
    found = load("drift_pair")
    aggressor = found.tree("aggressor1")
    line = aggressor.edge("n2")
    aggressor = dataclasses.replace(aggressor, edges=(aggressor.edges[0], dataclasses.replace(line, resistance=900.0)))
    found = dataclasses.replace(found, trees=(found.tree("victim"), aggressor))
    with pytest.raises(NetError, match="cut into 3 and 4 sections"):
        net.sectioned(found, lambda edge: 4 if edge.resistance == 900.0 else 3)


@pytest.mark.parametrize("step, largest_ps, trtol, print_ps", [(drift.STEP, None, None, 0.01), (drift.FIXED, 1.0, "7", 1.0),
                                                               (drift.REFERENCE, 0.25, "1", 0.25)])
def test_deck_step_options(tt, build, step, largest_ps, trtol, print_ps):
    # the fastest ramp is the victim's 20 ps slew over 0.8, so a 25th of it is 1 ps and a 100th 0.25 ps; a controlled
    # rule prints every 0.01 ps, which makes ngspice's first step 1 fs
    found = load("drift_pair")
    text = drift.decks(found, tt, hand_figures(found, tt), build=build, runs_folder=build / "runs", step=step)[
        drift.Run("rise", "same", 0.0)].text()
    largest_ps = drift.STEP.largest / PICO if largest_ps is None else largest_ps
    trtol = spice.format_number(drift.STEP.trtol) if trtol is None else trtol
    assert re.search(rf"^\.options .* trtol={trtol} ", text, re.M)
    start, stop, zero, largest = re.search(r"^\.tran (\S+) (\S+) (\S+) (\S+) uic$", text, re.M).groups()
    assert (zero, float(largest) / PICO) == ("0", pytest.approx(largest_ps, rel=1e-6))
    assert float(start) / PICO == pytest.approx(print_ps, rel=1e-6)


# MODE FIGURES
def test_extreme_over_skews_both_orders():
    rising = [(-1.0, 10e-12), (0.0, 12e-12), (1.0, 11e-12)]
    for values in (rising, rising[::-1]):
        assert drift.extreme("opposite", values) == (0.0, 12e-12)
        assert drift.extreme("same", values) == (-1.0, 10e-12)
        assert drift.extreme("quiet", values) == (0.0, 12e-12)
    # of equal arrivals the first stands
    assert drift.extreme("opposite", [(0.5, 12e-12), (0.0, 12e-12)]) == (0.5, 12e-12)
    assert drift.extreme("same", [(1.0, 10e-12), (-1.0, 10e-12)]) == (1.0, 10e-12)


def test_extreme_refuses_missing_and_garbled():
    with pytest.raises(drift.DriftError, match="no run"):
        drift.extreme("opposite", [])
    with pytest.raises(drift.DriftError, match="exactly one zero-skew run, found 0"):
        drift.extreme("quiet", [(1.0, 10e-12)])
    with pytest.raises(drift.DriftError, match="unknown mode 'sideways'"):
        drift.extreme("sideways", [(0.0, 10e-12)])


def test_worst_keeps_sign_both_orders():
    for values in ([1.5, -3.0, 2.0], [2.0, -3.0, 1.5]):
        assert drift.worst(values) == -3.0
    assert drift.worst([3.0, -3.0]) == 3.0
    assert drift.worst([-3.0, 3.0]) == -3.0
    with pytest.raises(drift.DriftError):
        drift.worst([])


def test_median_refuses_empty():
    assert drift.median([3.0, -1.0, 2.0]) == 2.0
    with pytest.raises(drift.DriftError):
        drift.median([])


# PLACEMENT
@pytest.mark.parametrize("skew", [-1.0, 1.0])
def test_aggressor_ramp_lands_at_victim_plus_skew(tt, build, skew):
    # victim driver at 30 ps with a 40 ps slew, aggressor driver at 12 ps: the aggressor's output 50% point must come
    # 30 + skew * 40 ps after the victim's input, so its input 30 - 12 + skew * 40 ps after the victim's
    found = load("drift_pair")
    figures = hand_figures(found, tt)
    for word in ("same", "opposite"):
        text = drift.decks(found, tt, figures, build=build, runs_folder=build / "runs")[drift.Run("rise", word, skew)].text()
        victim, aggressor = middle(text, "v0"), middle(text, "v1")
        expected = 18.0 + 40.0 * skew
        assert (aggressor - victim) / PICO == pytest.approx(expected, abs=0.2)


def test_every_aggressor_ramp_starts_after_the_settling_time(tt, build):
    found = load("drift_pair")
    figures = hand_figures(found, tt, victim=(5e-12, 60e-12), aggressor=40e-12)
    placed = drift.place(found, tt, figures, "rise")
    earliest = min(time - measure.ramp(30e-12) / 2 for placement in placed.values() for time in placement.aggressors.values())
    assert earliest / PICO == pytest.approx((drift.SETTLE + drift.MARGIN) / PICO, abs=1e-6)


def test_glitch_aggressors_land_together(tt, build):
    found = load("drift_pair")
    figures = hand_figures(found, tt)
    placement = drift.place_glitch(found, tt, figures, "low")
    assert (placement.aggressors["aggressor1"] + 12e-12 - drift.SETTLE - drift.MARGIN) / PICO == pytest.approx(
        measure.ramp(30e-12) / 2 / PICO + 12.0, abs=1e-6)


# MEASURES
def test_measures_follow_the_edges(tt, build):
    # INVx1 victim: a rising net comes from a falling input, and each node's last crossing is taken
    found = load("drift_pair")
    placed = drift.decks(found, tt, hand_figures(found, tt), build=build, runs_folder=build / "runs")
    rising = placed[drift.Run("rise", "quiet")].text()
    assert ".meas tran arrival_sink_0 trig v(in0) val=0.35 fall=1" in rising
    assert re.search(r"arrival_sink_0 .* targ v\(t0n\d+\) val=0.35 rise=last", rising)
    assert re.search(r"slew_sink_0 trig v\(t0n\d+\) val=0.07 rise=last targ v\(t0n\d+\) val=0.63 rise=last", rising)
    falling = placed[drift.Run("fall", "quiet")].text()
    assert re.search(r"slew_sink_0 trig v\(t0n\d+\) val=0.63 fall=last targ v\(t0n\d+\) val=0.07 fall=last", falling)
    assert "peak_0 max" in placed[drift.Run("low", "glitch")].text()
    assert "peak_0 min" in placed[drift.Run("high", "glitch")].text()


def test_glitch_peak_as_share_of_vdd():
    found = load("drift_pair")
    assert drift.spice_values(found, drift.Run("low", "glitch"), {"peak_0": 0.1, "peak_1": 0.2}, VDD) == pytest.approx(
        {0: 0.1 / 0.7, 1: 0.2 / 0.7}, rel=1e-12)
    assert drift.spice_values(found, drift.Run("high", "glitch"), {"peak_0": 0.6, "peak_1": 0.5}, VDD) == pytest.approx(
        {0: 0.1 / 0.7, 1: 0.2 / 0.7}, rel=1e-12)


def test_receiver_missing_from_the_liberty_stops(tt, build):
    found = load("drift_pair")
    victim = found.tree("victim")
    missing = dataclasses.replace(victim, sinks=(victim.sinks[0], net.Sink("n3", "INVx3_ASAP7_75t_R", "A")))
    found = dataclasses.replace(found, trees=(missing,) + found.trees[1:])
    with pytest.raises(drift.DriftError, match="sink n3: .*no cell 'INVx3_ASAP7_75t_R'"):
        drift.decks(found, tt, hand_figures(dataclasses.replace(found, trees=found.trees), tt, ), build=build)


def test_missing_opensta_figure_stops(tt, build):
    found = load("drift_pair")
    figures = hand_figures(found, tt)
    figures["opposite"]["d_victim/Y"]["slew_max_rise"] = None
    with pytest.raises(drift.DriftError, match="no slew_max_rise at d_victim/Y"):
        drift.place(found, tt, figures, "rise")


# ROWS
def fake_values(found, arrival=50e-12):
    """Measure values of every run, the arrival growing with the skew."""
    values = {}
    for run in drift.runs():
        if run.mode == "glitch":
            values[run] = {f"peak_{index}": 0.1 if run.edge == "low" else 0.6 for index in range(2)}
        else:
            shift = run.skew * 1e-12 if run.mode == "opposite" else -run.skew * 1e-12
            values[run] = {f"{kind}_{place}": arrival + shift + (20e-12 if kind == "slew" else 0)
                           for kind in ("arrival", "slew") for place in ("driver", "sink_0", "sink_1")}
    return values


def test_net_rows_take_the_mode_figures(tt):
    found = load("drift_pair")
    figures = hand_figures(found, tt)
    rows, glitches = drift.net_rows(found, tt, figures, fake_values(found), VDD)
    opposite = [row for row in rows if row.mode == "opposite" and row.edge == "rise" and row.pin == "r_victim_1/A"][0]
    same = [row for row in rows if row.mode == "same" and row.edge == "fall" and row.pin == "r_victim_1/A"][0]
    quiet = [row for row in rows if row.mode == "quiet" and row.edge == "rise" and row.pin == "r_victim_1/A"][0]
    assert (opposite.skew, opposite.spice_arrival / PICO) == (1.0, pytest.approx(51.0, abs=1e-9))
    assert (same.skew, same.spice_arrival / PICO) == (1.0, pytest.approx(49.0, abs=1e-9))
    assert (quiet.skew, quiet.spice_arrival / PICO) == (0.0, pytest.approx(50.0, abs=1e-9))
    assert opposite.error("reduced") / PICO == pytest.approx(30.0 - 51.0, abs=1e-9)
    assert opposite.error_pct("detailed") == pytest.approx(100 * (30.0 - 51.0) / 51.0, rel=1e-9)
    assert len(rows) == 2 * 3 * 3 and len(glitches) == 4
    assert [row.receiver for row in rows[:3]] == [False, True, True]

    # the slowest slew of a pin is the largest over every skew of the mode, whichever gives the mode's figure
    assert (same.slowest / PICO, same.spice_slew / PICO) == (pytest.approx(71.0, abs=1e-9), pytest.approx(69.0, abs=1e-9))
    assert opposite.max_transition / PICO == pytest.approx(tt.max_transition("NAND2xp5_ASAP7_75t_R", "B") / PICO, abs=1e-9)
    assert all(math.isnan(row.max_transition) for row in rows if not row.receiver)


def test_net_rows_refuse_a_missing_run(tt):
    found = load("drift_pair")
    values = fake_values(found)
    del values[drift.Run("fall", "same", 0.5)]
    with pytest.raises(drift.DriftError, match="no ngspice figures for victim fall, same, skew \\+0.5 slew"):
        drift.net_rows(found, tt, hand_figures(found, tt), values, VDD)


def test_summary_table_by_mode_and_edge():
    def row(mode, edge, spice_ps, detailed_ps, receivers_ps, reduced_ps, pin="r_victim_1/A"):
        return drift.Row("n", edge, mode, pin, 0.0, spice_ps * PICO, 20 * PICO, detailed_ps * PICO, receivers_ps * PICO,
                         reduced_ps * PICO)

    rows = [row(word, edge, 100, 110, 103, 95) for word in drift.WORDS for edge in drift.EDGES]
    rows += [row("opposite", "rise", 100, 80, 98, 103), row("opposite", "rise", 100, 70, 65, 60, pin="d_victim/Y")]
    lines = drift.table(rows)
    opposite = next(line for line in lines if line.startswith("| opposite | rise |"))
    assert opposite == "| opposite | rise | 2 | -5.00 | -20.00 | -20.00 | +0.50 | +3.00 | +3.00 | -1.00 | -5.00 | -5.00 |"
    csv = drift.csv_text(rows[:1]).splitlines()
    assert csv[0].split(",") == list(drift.COLUMNS)
    assert csv[1] == ("n,rise,quiet,r_victim_1/A,0,100.0000,20.0000,110.0000,103.0000,95.0000,10.0000,3.0000,-5.0000,"
                      "10.0000,3.0000,-5.0000,nan,nan")
    with pytest.raises(drift.DriftError, match="no receiver row in the same mode, rise edge"):
        drift.table([item for item in rows if item.mode != "same"])


def test_range_misses_just_past_the_receiver_limit():
    def row(slowest_ps, pin="r_victim_1/A", limit_ps=320.0):
        return drift.Row("n", "rise", "opposite", pin, 0.5, 200 * PICO, 300 * PICO, 190 * PICO, 193 * PICO, 195 * PICO,
                         slowest_ps * PICO, limit_ps * PICO)

    past, inside = row(320.01), row(319.99)
    for rows in ([past, inside], [inside, past]):
        assert drift.range_misses(rows) == [past]
    assert drift.range_misses([row(400.0, pin="d_victim/Y", limit_ps=float("nan"))]) == []
    lines = drift.range_lines([inside, past])
    assert lines[-1] == "| n | rise | opposite | r_victim_1/A | 320.0 | 320.0 |"
    assert drift.range_lines([inside]) == ["Every victim receiver's ngspice slew stays within its max_transition in every run."]
    with pytest.raises(drift.DriftError, match="r_victim_1/A, opposite rise: no slowest slew or max_transition"):
        drift.range_misses([inside, row(float("nan"))])


def test_seed_span_parsing():
    assert cli.seed_span("100000:100199") == (100000, 100199)
    for text in ("100000", "5:4", "a:b", "-1:3"):
        with pytest.raises(Exception, match="FIRST:LAST"):
            cli.seed_span(text)


# OPENSTA
def test_opensta_warning_stops(tt, tmp_path, opensta, monkeypatch, receivers):
    found = load("drift_pair")
    written = drift.spef.detailed
    monkeypatch.setattr(drift.spef, "detailed", lambda *arguments, **options: written(*arguments, **options) + "*D_NET ghost 1\n*CONN\n*END\n")
    with pytest.raises(drift.opensta.StaError, match="Warning"):
        drift.sta_figures(found, tt, TT, tmp_path, "pytest", receivers)


# NGSPICE
@pytest.mark.spice
def test_failed_ngspice_run_stops(tt, build, ngspice, kit_root):
    found = load("drift_pair")
    run = drift.Run("rise", "quiet")
    placement = drift.place(found, tt, hand_figures(found, tt), "rise")[run]
    short = dataclasses.replace(placement, stop=placement.victim + 2e-12)
    deck = drift.deck(found, tt, run, short, build=build, runs_folder=build / "runs")
    with pytest.raises(spice.SpiceError, match="measure failed"):
        spice.run(deck)


@pytest.mark.spice
def test_deck_step_against_the_reference(tt, build, tmp_path, ngspice, kit_root, opensta, receivers):
    # second simulation: the same decks at a fixed maximum step of a 100th of the fastest ramp
    found = load("drift_pair")
    figures = drift.sta_figures(found, tt, TT, tmp_path / "sta", "pytest", receivers)
    for run in (drift.Run("rise", "opposite", 0.0), drift.Run("low", "glitch")):
        production = drift.decks(found, tt, figures, build=build, runs_folder=build / "runs")[run]
        reference = drift.decks(found, tt, figures, build=build, runs_folder=build / "runs", step=drift.REFERENCE)[run]
        ours, theirs = (drift.spice_values(found, run, spice.run(item).values, VDD) for item in (production, reference))
        found_differences = timestep.differences(found.name, run, ours, theirs)
        assert {item.kind for item in found_differences} == ({"peak"} if run.mode == "glitch" else {"arrival", "slew"})
        assert max(item.share for item in found_differences) <= 1


@pytest.mark.spice
@pytest.mark.parametrize("layer", ["m2", "m3", "m4", "m5"])
def test_sectioning_error_per_layer(tt, build, tmp_path, ngspice, kit_root, opensta, layer, receivers):
    # 80 um lines, 85% coupled, opposite at zero skew: N sections against 2N within 0.1% at the receiver
    found = load(f"drift_{layer}")
    figures = drift.sta_figures(found, tt, TT, tmp_path / "sta", "pytest", receivers)
    run = drift.Run("rise", "opposite", 0.0)
    results = [drift.spice_values(found, run, spice.run(drift.decks(found, tt, figures, build=build, runs_folder=build / "runs",
                                                                     sections=sections)[run]).values, VDD)
               for sections in (net.section_count, lambda edge: 2 * net.section_count(edge))]
    assert results[0][0][0] / PICO == pytest.approx(results[1][0][0] / PICO, rel=1e-3)


@pytest.mark.spice
@pytest.mark.parametrize("name, cell, pin", [("drift_lumped", "INVx1_ASAP7_75t_R", "A"), ("drift_flop", "DFFHQNx1_ASAP7_75t_R", "CLK")])
def test_driver_arrival_against_the_liberty_table(tt, build, tmp_path, ngspice, kit_root, opensta, name, cell, pin, receivers):
    # a driver into 4 fF behind 1 ohm and an INVx1 pin. INVx1's rise and fall differ there by 13% in delay and 25% in
    # slew, so the bounds catch a swapped edge. DFFHQNx1's delays agree within 1%, and its case holds the preamble
    # instead: a QN that the stored value leaves in place fails the measure.
    found = load(name)
    figures = drift.sta_figures(found, tt, TT, tmp_path / "sta", "pytest", receivers)
    placed = drift.decks(found, tt, figures, build=build, runs_folder=build / "runs")
    _, _, tables = tt.output(cell, pin)
    load_capacitance = 4e-15 + tt.input_capacitance("INVx1_ASAP7_75t_R", "A")
    for edge in drift.EDGES:
        run = drift.Run(edge, "quiet")
        arrival, slew = drift.spice_values(found, run, spice.run(placed[run]).values, VDD)["driver"]
        assert arrival / PICO == pytest.approx(tables[f"cell_{edge}"].lookup(20e-12, load_capacitance) / PICO, rel=0.03)
        assert slew / PICO == pytest.approx(tables[f"{edge}_transition"].lookup(20e-12, load_capacitance) / PICO, rel=0.08)


@pytest.mark.spice
@listed_miss("gull-trace:netgen:range_slew", AssertionError)
def test_kept_net_stays_within_the_receivers_tables(tt, build, tmp_path, ngspice, kit_root, opensta, receivers):
    # the range check keeps unseen seed_100010, and a receiver's slew then passes the 320 ps top of the tables with an
    # opposite aggressor one victim slew late
    found = netgen.draw_net(100010)
    assert loads.violations(found, tt) == []
    figures = drift.sta_figures(found, tt, TT, tmp_path / "sta", "pytest", receivers)
    run = drift.Run("rise", "opposite", 1.0)
    values = drift.spice_values(found, run, spice.run(drift.decks(found, tt, figures, build=build, runs_folder=build / "runs")[run]).values, VDD)
    for index, sink in enumerate(found.tree("victim").sinks):
        assert values[index][1] / PICO <= tt.max_transition(sink.cell, sink.pin) / PICO


def test_net_outside_the_range_is_refused_before_any_run(tmp_path):
    # 60 fF at the far end of the pair's victim loads INVx1 past its max_capacitance in every mode
    found = load("drift_pair")
    victim = found.tree("victim")
    heavy = dataclasses.replace(victim, nodes=tuple((node, value + (60 * FEMTO if node == "n2" else 0)) for node, value in victim.nodes))
    found = dataclasses.replace(found, trees=(heavy,) + found.trees[1:])
    with pytest.raises(NetError, match="outside the characterised range: tree victim, mode .*: y1 .* past the max_capacitance"):
        drift.measure_nets([found], TT, tmp_path / "drift", "pytest", build=tmp_path / "build", runs_folder=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# BENCH
def test_drift_seeds_are_the_first_kept_of_the_unseen_range(tt):
    kept = timestep.first_kept("unseen", 12, tt)
    assert bench.DRIFT_SEEDS == tuple(int(item.name.removeprefix("seed_")) for item in kept)


def test_drift_nets_refuse_a_training_seed():
    with pytest.raises(NetError, match="seed 5 is not in the unseen range"):
        bench.drift_nets((5,))


def test_drift_figures_per_mode():
    def row(mode, edge, error_pct, pin="r_victim_1/A"):
        return drift.Row("n", edge, mode, pin, 0.0, 100 * PICO, 20 * PICO, (100 + error_pct) * PICO,
                         (100 + error_pct / 2) * PICO, (100 - error_pct) * PICO)

    rows = [row(word, edge, 1.0) for word in drift.WORDS for edge in drift.EDGES]
    rows += [row("same", "fall", -4.0), row("same", "rise", 3.0), row("same", "rise", 9.0, pin="d_victim/Y")]
    figures = drift.spec_figures(rows)
    assert len(figures) == 18
    assert figures["drift_same_detailed_worst_pct"] == pytest.approx(-4.0, abs=1e-9)
    assert figures["drift_same_receivers_worst_pct"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["drift_same_reduced_worst_pct"] == pytest.approx(4.0, abs=1e-9)
    assert figures["drift_same_detailed_median_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figures["drift_quiet_reduced_median_pct"] == pytest.approx(-1.0, abs=1e-9)


def test_drift_bench_refuses_a_corner_without_our_liberty(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert bench.main(["drift"]) == 1
    assert "no Liberty of ours for the ff corner" in capsys.readouterr().err


# COMMAND
def test_drift_command_writes_rows_and_summary(tt, tmp_path, monkeypatch, capsys):
    measured = []

    def measure_nets(found_nets, *arguments, **options):
        measured.extend(found.name for found in found_nets)
        rows = [drift.Row(found_nets[0].name, edge, word, pin, 0.0, 50 * PICO, 20 * PICO, 55 * PICO, 53 * PICO, 52 * PICO,
                          21 * PICO, 320 * PICO) for word in drift.WORDS for edge in drift.EDGES for pin in ("d_victim/Y", "r_victim_1/A")]
        return rows, [drift.Glitch(found_nets[0].name, held, "r_victim_1/A", 0.1) for held in drift.GLITCHES]

    monkeypatch.setattr(drift, "measure_nets", measure_nets)
    assert cli.main(["drift", "--seeds", "100000:100001", "--out", str(tmp_path)]) == 0
    assert measured == ["seed_100000", "seed_100001"]
    summary = (tmp_path / "100000-100001.md").read_text()
    assert "seeds 100000 to 100001: 2 nets within the characterised range, rejected: none" in summary
    assert "| quiet | rise | 1 | +10.00 | +10.00 | +5.00 | +6.00 | +6.00 | +3.00 | +4.00 | +4.00 | +2.00 |" in summary
    assert len((tmp_path / "100000-100001.csv").read_text().splitlines()) == 13
    assert summary in capsys.readouterr().out


def test_drift_command_refuses_a_span_with_no_net_in_range(tmp_path, capsys):
    assert cli.main(["drift", "--seeds", "100002:100002", "--out", str(tmp_path)]) == 1
    assert "seeds 100002 to 100002: no net lies within the characterised range" in capsys.readouterr().err
