import dataclasses
import itertools
import json
import re

import pytest

from gull_trace import bench, spice, synthesis
from gull_trace.study import design_paths

from conftest import CASES, TT

DESIGNS = CASES / "designs"
PATHS = DESIGNS / "paths.json"
PICO = 1e-12
WIDE = design_paths.Entry("mux_bank_widest", DESIGNS / "mux_bank.sv", "mux_bank", "clk", "widest")


def entry_text(**changes):
    item = {"name": "mux_bank_widest", "design": "mux_bank.sv", "top": "mux_bank", "clock": "clk", "rule": "widest"}
    return json.dumps({"paths": [item | changes]})


def timed(arrival_ps, slew_ps=10.0):
    point = design_paths.Point("capture/D", "capture", "DFFHQNx1_ASAP7_75t_R", "D", "input", "n1", "rise",
                               arrival_ps * PICO, slew_ps * PICO)
    return design_paths.TimedPath("longest", "", (point,), {}, {"n1": ((), ())})


def row(name, receivers_ps, spice_ps=100.0, slew_ps=10.0, pins_alone_ps=110.0, kit_ps=120.0):
    """A path whose ngspice arrival is spice_ps, OpenSTA's with the receiver SPEF receivers_ps."""
    paths = {"pins_alone": timed(pins_alone_ps), "receivers": timed(receivers_ps, slew_ps), "kit": timed(kit_ps)}
    return design_paths.Row(name, "design.sv", "longest", 2, 2, {"n1": (spice_ps * PICO, 10 * PICO)}, paths)


def staged(name, spice_ps, receivers_ps, pins_alone_ps=None):
    """A path from a launch flop through INVx1 instances to a capture flop, its stage delays given in ps."""
    flop, inverter = "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"
    count = len(spice_ps)
    drivers = [("launch", flop, "QN")] + [(f"stage{index}", inverter, "Y") for index in range(1, count)]
    loads = [(f"stage{index}", inverter, "A") for index in range(1, count)] + [("capture", flop, "D")]
    ends = [((driver, "output"), (load, "input")) for driver, load in zip(drivers, loads)]
    nets = {f"n{index}": (tuple(design_paths.Pin(f"{instance}/{port}", instance, cell, port, direction)
                                for (instance, cell, port), direction in pair), ()) for index, pair in enumerate(ends)}

    def path(delays):
        points = [design_paths.Point(f"{instance}/{port}", instance, cell, port, direction, f"n{index}",
                                     ("rise", "fall")[index % 2], arrival * PICO, 10 * PICO)
                  for index, (pair, arrival) in enumerate(zip(ends, itertools.accumulate(delays)))
                  for (instance, cell, port), direction in pair]
        return design_paths.TimedPath("longest", "", tuple(points), {}, nets)

    figures = {f"n{index}": (arrival * PICO, 20 * PICO) for index, arrival in enumerate(itertools.accumulate(spice_ps))}
    paths = {"pins_alone": path(pins_alone_ps or receivers_ps), "receivers": path(receivers_ps)}
    return design_paths.Row(name, "design.sv", "longest", count + 1, 2, figures, paths)


@pytest.fixture(scope="module")
def wide_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux_bank")
    mapping = synthesis.map_design(WIDE.design, TT, WIDE.top, folder / "map")
    return design_paths.timed_path(folder / "sta", [TT], mapping.netlist, WIDE.top, WIDE.clock, WIDE.rule)


# PATH LIST
def test_committed_list_reads():
    entries = design_paths.read_list(PATHS)
    assert len(entries) >= 3
    assert all(entry.design.is_file() and entry.rule in design_paths.RULES for entry in entries)


def test_garbled_path_list_fails():
    with pytest.raises(design_paths.DesignPathError, match=r"garbled\.json: not valid JSON"):
        design_paths.parse_list('{"paths": [{"name": "x",', "garbled.json", DESIGNS)


def test_path_list_without_a_paths_list_fails():
    with pytest.raises(design_paths.DesignPathError, match="'paths' list"):
        design_paths.parse_list('{"path": []}', "list.json", DESIGNS)


def test_missing_design_fails():
    with pytest.raises(design_paths.DesignPathError, match=r"paths\[0\]: design .*no_such_design\.sv is missing"):
        design_paths.parse_list(entry_text(design="no_such_design.sv"), "list.json", DESIGNS)


def test_unknown_rule_fails():
    with pytest.raises(design_paths.DesignPathError, match="unknown rule 'shortest'"):
        design_paths.parse_list(entry_text(rule="shortest"), "list.json", DESIGNS)


def test_missing_and_unknown_fields_fail():
    text = json.dumps({"paths": [{"name": "x", "design": "mux_bank.sv", "top": "mux_bank", "rule": "widest", "edge": "rise"}]})
    with pytest.raises(design_paths.DesignPathError, match="missing clock; unknown edge"):
        design_paths.parse_list(text, "list.json", DESIGNS)


def test_missing_path_list_fails(tmp_path):
    with pytest.raises(design_paths.DesignPathError, match="cannot read"):
        design_paths.read_list(tmp_path / "paths.json")


# PATHS OF THE LIST
@pytest.mark.usefixtures("opensta")
def test_committed_list_holds_a_long_path_and_a_wide_net(tmp_path):
    cells, pins = [], []
    for entry in design_paths.read_list(PATHS):
        mapping = synthesis.map_design(entry.design, TT, entry.top, tmp_path / entry.name / "map")
        found = design_paths.timed_path(tmp_path / entry.name, [TT], mapping.netlist, entry.top, entry.clock, entry.rule)
        cells.append(found.cells)
        pins.append(found.widest)
    assert max(cells) >= 30
    assert max(pins) >= 10


@pytest.mark.usefixtures("opensta")
def test_widest_path_runs_through_the_net_with_the_most_pins(wide_path):
    counts = [wide_path.pin_count(net) for net in wide_path.nets]
    assert wide_path.net in wide_path.path_nets
    assert wide_path.pin_count(wide_path.net) == max(counts) >= 10


@pytest.mark.usefixtures("opensta")
def test_path_pins_are_timed_again_through_the_same_points(tmp_path, wide_path):
    mapping = synthesis.map_design(WIDE.design, TT, WIDE.top, tmp_path / "map")
    again = design_paths.timed_path(tmp_path / "sta", [TT], mapping.netlist, WIDE.top, WIDE.clock, "through",
                                    wide_path.through())
    assert again.through() == wide_path.through()
    assert again.capture.arrival / PICO == pytest.approx(wide_path.capture.arrival / PICO, abs=1e-3)


# DECK
@pytest.mark.usefixtures("kit_root")
def test_every_other_pin_on_a_path_net_is_its_own_instance(build, wide_path, tt):
    text = design_paths.deck("wide", wide_path, tt, build=build, runs_folder=build / "runs").text()
    sides = sum(wide_path.pin_count(net) - 2 for net in wide_path.path_nets)
    assert len(re.findall(r"^xside\d+ ", text, re.M)) == sides
    assert len(re.findall(r"^xstage\d+ ", text, re.M)) == wide_path.cells - 2
    assert all(" clk " in line for line in text.splitlines() if line.startswith("x") and "DFFHQNx1" in line)


@pytest.mark.usefixtures("kit_root")
def test_launch_clock_ramp_is_the_clock_transition(build, wide_path, tt):
    text = design_paths.deck("wide", wide_path, tt, build=build, runs_folder=build / "runs").text()
    times = [float(value) for value in re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.M).group(1).split()[::2]]
    assert (times[-1] - times[-2]) / PICO == pytest.approx(design_paths.CLOCK_SLEW / 0.8 / PICO)
    assert design_paths.CLOCK_SLEW / PICO == pytest.approx(20.0)


@pytest.mark.usefixtures("kit_root")
def test_side_receiver_output_carries_its_fanout_pin_capacitance(build, wide_path, tt):
    text = design_paths.deck("wide", wide_path, tt, build=build, runs_folder=build / "runs").text()
    loads = dict(re.findall(r"^c(side\d+_\w+) \S+ 0 (\S+)$", text, re.M))
    pins = [pin for net in wide_path.path_nets for pin in wide_path.nets[net][0] if pin.direction == "input"]
    comments = re.findall(r"^\* (\S+)\nxside(\d+) ", text, re.M)
    assert len(comments) == len(pins) - (wide_path.cells - 1)
    for pin_name, number in comments:
        pin = next(pin for pin in pins if pin.pin == pin_name)
        expected = sum(design_paths.fanout(wide_path, tt, pin.instance, output) for output in ("Y", "QN")
                       if output in wide_path.instances[pin.instance][1])
        found = sum(float(value) for name, value in loads.items() if name.startswith(f"side{number}_"))
        assert found / 1e-15 == pytest.approx(expected / 1e-15, rel=1e-5)


@pytest.mark.usefixtures("kit_root")
def test_edges_that_do_not_follow_the_cell_fail(build, wide_path, tt):
    turned = wide_path.points[2]
    turned = dataclasses.replace(turned, edge="fall" if turned.edge == "rise" else "rise")
    flipped = tuple(turned if point.pin == turned.pin else point for point in wide_path.points)
    found = design_paths.TimedPath(wide_path.rule, wide_path.net, flipped, wide_path.instances, wide_path.nets)
    with pytest.raises(design_paths.DesignPathError, match="do not follow the cell"):
        design_paths.deck("flipped", found, tt, build=build, runs_folder=build / "runs")


# FIGURES
def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert design_paths.worst([4.0, -6.0]) == -6.0
    assert design_paths.worst([-6.0, 4.0]) == -6.0
    assert design_paths.worst([6.0, -4.0]) == 6.0
    assert design_paths.worst([-4.0, 6.0]) == 6.0


def test_figures_take_the_worst_path_in_both_orders():
    early = row("early", 93.0, pins_alone_ps=104.0, kit_ps=88.0)
    late = row("late", 105.0, pins_alone_ps=91.0, kit_ps=106.0)
    for rows in ([early, late], [late, early]):
        figures = design_paths.spec_figures(rows)
        assert figures["design_path_error_max_pct"] == pytest.approx(7.0)
        assert figures["design_path_error_signed_pct"] == pytest.approx(-7.0)
        assert figures["design_path_pins_alone_error_max_pct"] == pytest.approx(9.0)
        assert figures["design_path_kit_error_max_pct"] == pytest.approx(12.0)


def test_list_at_9_99_and_10_01_percent_reports_10_01():
    figures = design_paths.spec_figures([row("below", 109.99), row("above", 110.01)])
    assert figures["design_path_error_max_pct"] == pytest.approx(10.01)
    assert figures["design_path_error_signed_pct"] == pytest.approx(10.01)


def test_slew_figure_takes_the_worst_path_pin_in_both_orders():
    fast, slow = row("fast", 100.0, slew_ps=8.0), row("slow", 100.0, slew_ps=13.0)
    for rows in ([fast, slow], [slow, fast]):
        assert design_paths.spec_figures(rows)["design_path_slew_error_max_pct"] == pytest.approx(30.0)


def test_path_not_timed_with_the_receiver_spef_fails_the_figures():
    untimed = row("untimed", 100.0)
    untimed.paths["receivers"] = None
    with pytest.raises(design_paths.DesignPathError, match="untimed: not timed with receivers"):
        design_paths.spec_figures([untimed])


def test_no_path_fails_the_figures():
    with pytest.raises(design_paths.DesignPathError, match="no path"):
        design_paths.spec_figures([])


# STAGES
def test_stage_runs_from_one_path_input_to_the_next():
    found = design_paths.stage_figures(staged("three", [50.0, 20.0, 10.0], [52.0, 19.0, 13.0], [55.0, 21.0, 14.0]))
    assert [(stage.number, stage.instance, stage.edge) for stage in found] == [(1, "launch", "rise"), (2, "stage1", "fall"),
                                                                              (3, "stage2", "rise")]
    assert [stage.spice / PICO for stage in found] == pytest.approx([50.0, 20.0, 10.0])
    assert [stage.timed["receivers"] / PICO for stage in found] == pytest.approx([52.0, 19.0, 13.0])
    assert [stage.timed["pins_alone"] / PICO for stage in found] == pytest.approx([55.0, 21.0, 14.0])
    assert [stage.error() / PICO for stage in found] == pytest.approx([2.0, -1.0, 3.0])
    assert found[2].error_pct() == pytest.approx(30.0)
    assert all(stage.pins == 2 and stage.slew / PICO == pytest.approx(20.0) for stage in found)


def test_stage_error_picks_by_magnitude_in_both_orders():
    early_first = staged("early_first", [40.0, 20.0, 20.0], [37.0, 22.5, 20.0])
    late_first = staged("late_first", [40.0, 20.0, 20.0], [42.5, 17.0, 20.0])
    assert [stage.error() / PICO for stage in design_paths.off_stages(early_first)] == pytest.approx([-3.0, 2.5])
    assert [stage.error() / PICO for stage in design_paths.off_stages(late_first)] == pytest.approx([-3.0, 2.5])


def test_stage_just_past_the_limit_is_listed_and_one_just_within_is_not():
    found = design_paths.off_stages(staged("edge", [40.0, 20.0, 20.0], [42.01, 18.01, 20.0]))
    assert design_paths.STAGE_LIMIT / PICO == pytest.approx(2.0)
    assert [stage.instance for stage in found] == ["launch"]


def test_stage_table_lists_the_stages_past_the_limit_and_names_a_path_within_it():
    lines = design_paths.stage_table([staged("off", [40.0, 20.0], [43.0, 20.0]), staged("within", [40.0, 20.0], [41.0, 20.0])])
    rows = [line for line in lines if line.startswith("| off ") or line.startswith("| within ")]
    assert rows == ["| off | 1 of 2 | launch | DFFHQNx1_ASAP7_75t_R | 2 | rise | 40.00 | 43.00 | 43.00 | +3.00 | +7.5 | 20.0 |"]
    assert lines[-1] == "Every stage within 2 ps: within."


def test_path_with_a_missing_node_figure_fails_the_stages_with_its_name():
    found = staged("gap", [40.0, 20.0, 20.0], [40.0, 20.0, 20.0])
    del found.spice["n1"]
    with pytest.raises(design_paths.DesignPathError, match="path gap: no ngspice figure at net 'n1'"):
        design_paths.stage_figures(found)


def test_stage_without_a_positive_ngspice_delay_fails():
    with pytest.raises(design_paths.DesignPathError, match=r"path flat: stage 2 \(stage1\) takes 0 ps in ngspice"):
        design_paths.stage_figures(staged("flat", [40.0, 0.0, 20.0], [40.0, 20.0, 20.0]))


def test_path_that_ends_at_a_driver_fails_the_stages():
    found = staged("cut", [40.0, 20.0], [40.0, 20.0])
    cut = dataclasses.replace(found.paths["pins_alone"], points=found.paths["pins_alone"].points[:-1])
    with pytest.raises(design_paths.DesignPathError, match="path cut: stage1/Y does not lie between"):
        design_paths.stage_figures(dataclasses.replace(found, paths=found.paths | {"pins_alone": cut}))


def test_path_without_a_driver_has_no_stage():
    with pytest.raises(design_paths.DesignPathError, match="path bare: no stage"):
        design_paths.stage_figures(row("bare", 100.0))


def test_pin_missing_from_the_receiver_timing_fails_the_stages():
    found = staged("short", [40.0, 20.0], [40.0, 20.0])
    receivers = found.paths["receivers"]
    found.paths["receivers"] = dataclasses.replace(receivers, points=receivers.points[:-1])
    with pytest.raises(design_paths.DesignPathError, match="path short: pin 'capture/D' is missing"):
        design_paths.stage_figures(found)


def test_path_not_timed_with_the_receiver_spef_fails_the_stages():
    found = staged("untimed", [40.0, 20.0], [40.0, 20.0])
    found.paths["receivers"] = None
    with pytest.raises(design_paths.DesignPathError, match="untimed: not timed with receivers"):
        design_paths.stage_figures(found)


# NGSPICE
def bench_on_wide_path(folder):
    listed = folder / "paths.json"
    listed.write_text(entry_text(design=str(WIDE.design.resolve())))
    return bench.main(["design_paths", "--paths", str(listed), "--runs", str(folder / "runs"), "--jobs", "1"])


@pytest.mark.usefixtures("ngspice", "opensta", "kit_root")
def test_capture_pin_that_never_moves_fails_the_bench_with_the_path_and_pin_names(tmp_path, monkeypatch, capsys,
                                                                                 wide_path):
    original = design_paths.receiver

    def held(name, cell, port, node, vdd, before, load):
        # the capture pin's node is held at its first level while the rest of the path switches
        lines, initial = original(name, cell, port, node, vdd, before, load)
        if name == "capture":
            lines.append(f"vhold {node} 0 {spice.format_number(before * vdd)}")
        return lines, initial

    monkeypatch.setattr(design_paths, "receiver", held)
    assert bench_on_wide_path(tmp_path) == 1
    error = capsys.readouterr().err
    capture = wide_path.capture
    assert f"bench design_paths: path mux_bank_widest: ngspice gives net {capture.net} " in error
    assert re.search(rf"\(\S+, {re.escape(capture.pin)}\) no arrival and no slew \(\S+deck\.sp\)", error)


@pytest.mark.usefixtures("ngspice", "opensta", "kit_root")
def test_launch_that_changes_nothing_fails_the_bench_at_the_launch_pin(tmp_path, monkeypatch, capsys, wide_path):
    original = design_paths.launch_waves

    def stored_again(cell, output, first, vdd):
        # the data pin keeps presenting the stored value, so the launch edge changes nothing
        waves, end = original(cell, output, first, vdd)
        data = cell.storage.data
        waves[data].points = waves[data].points[:-1]
        return waves, end

    monkeypatch.setattr(design_paths, "launch_waves", stored_again)
    assert bench_on_wide_path(tmp_path) == 1
    launch = wide_path.points[0]
    assert (f"bench design_paths: path mux_bank_widest: ngspice gives net {launch.net} ({launch.pin}, "
            f"{wide_path.points[1].pin}) no arrival and no slew") in capsys.readouterr().err


def test_garbled_path_list_fails_the_bench(tmp_path, capsys):
    listed = tmp_path / "paths.json"
    listed.write_text("{\"paths\": [")
    assert bench.main(["design_paths", "--paths", str(listed), "--runs", str(tmp_path / "runs")]) == 1
    assert "not valid JSON" in capsys.readouterr().err


@pytest.mark.usefixtures("ngspice", "opensta", "kit_root")
def test_step_rule_holds_every_path_arrival_against_a_quarter_of_its_step_and_trtol(build, wide_path, tt):
    runs = build / "runs"
    ours, finer = (spice.run(design_paths.deck("wide", wide_path, tt, build=build, runs_folder=runs, step=step))
                   for step in (design_paths.STEP, design_paths.REFERENCE))
    assert design_paths.REFERENCE.largest == design_paths.STEP.largest / 4
    assert design_paths.REFERENCE.trtol == design_paths.STEP.trtol / 4
    ours, finer = design_paths.node_figures(wide_path, ours.values), design_paths.node_figures(wide_path, finer.values)
    for net, (arrival, _) in finer.items():
        assert ours[net][0] / PICO == pytest.approx(arrival / PICO, rel=0.005)


@pytest.mark.usefixtures("opensta")
def test_missing_receiver_models_fail_the_bench_with_their_file(tmp_path, capsys, monkeypatch):
    listed = tmp_path / "paths.json"
    listed.write_text(json.dumps({"paths": [{"name": "mux_bank_widest", "design": str(DESIGNS / "mux_bank.sv"),
                                             "top": "mux_bank", "clock": "clk", "rule": "widest"}]}))
    monkeypatch.setattr(design_paths, "RECEIVERS", tmp_path / "none.json")
    assert bench.main(["design_paths", "--paths", str(listed), "--runs", str(tmp_path / "runs")]) == 1
    assert "none.json: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_design_paths_bench_refuses_a_corner_without_our_liberty(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert bench.main(["design_paths"]) == 1
    assert "bench design_paths: no Liberty of ours for the ss corner" in capsys.readouterr().err
