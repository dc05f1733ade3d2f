import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gull_trace import kit
from gull_trace.char import arcs, liberty, sequential, verilog

from conftest import INVERTER

# SYNTHETIC MODEL
# the Verilog specify point (20 ps, 2.88 fF) is placed on both axes
SLEWS = [5e-12, 20e-12, 80e-12]
LOADS = [0.72e-15, 2.88e-15, 11.52e-15, 46.08e-15]
GROUPS = {  # group: (first entry, step, unit)
    "cell_rise": (8.0, 1.5, liberty.PS),
    "rise_transition": (6.0, 2.5, liberty.PS),
    "cell_fall": (7.0, 1.25, liberty.PS),
    "fall_transition": (5.0, 2.0, liberty.PS),
    "rise_power": (0.5, 0.25, liberty.FJ),
    "fall_power": (0.25, 0.5, liberty.FJ),
}


def made_up_table(first, step, unit):
    # the square term keeps every entry distinct and the table off any plane
    count = np.arange(len(SLEWS) * len(LOADS)).reshape(len(SLEWS), len(LOADS))
    return (first + step * count + 0.125 * count ** 2) * unit


def arc_model(arc):
    tables = {group: made_up_table(*entry) for group, entry in GROUPS.items()}
    return liberty.ArcModel(arc, SLEWS, LOADS, tables, [], {})


def cell_model(cell):
    capacitance = {pin: {"rise_capacitance": 0.5e-15, "fall_capacitance": 0.55e-15} for pin in cell.inputs}
    leakage = [(state, (10 + index) * liberty.PW) for index, state in enumerate(arcs.states(cell))]
    return liberty.CellModel(cell, 0.04374, capacitance, leakage, [arc_model(arc) for arc in arcs.arcs(cell)],
                             {pin: cell.loads[1] for pin, _ in cell.outputs})


@pytest.fixture
def inverter():
    return cell_model(arcs.cell(INVERTER))


@pytest.fixture
def library(tmp_path, inverter):
    return liberty.write(tmp_path / "lib" / "gull_test.lib", "gull_test", "tt", [inverter], "pytest")


def read_with_opensta(opensta, path, cell_name=INVERTER):
    script = path.parent / "read.tcl"
    script.write_text(f"read_liberty {path.name}\nreport_lib_cell gull_test/{cell_name}\n")
    done = subprocess.run([opensta, "-no_init", "-no_splash", "-exit", script.name], cwd=path.parent,
                          capture_output=True, text=True)
    return done, done.stdout + done.stderr


# ROUND TRIP
def test_tables_round_trip_through_parser(library, inverter):
    cell = parse_liberty(library.read_text()).get_group("cell", INVERTER)
    timing = cell.get_group("pin", "Y").get_groups("timing")
    power = cell.get_group("pin", "Y").get_groups("internal_power")
    tables = inverter.arcs[0].tables

    assert len(timing) == 1 and len(power) == 1
    assert timing[0]["related_pin"] == "A"
    assert timing[0]["timing_sense"] == "negative_unate"
    for group, (_, _, unit) in GROUPS.items():
        found = (timing[0] if "power" not in group else power[0]).get_group(group)
        assert found.get_array("index_1")[0] == pytest.approx(np.array(SLEWS) / liberty.PS)
        assert found.get_array("index_2")[0] == pytest.approx(np.array(LOADS) / liberty.FF)
        assert found.get_array("values") == pytest.approx(tables[group] / unit, rel=1e-6)


def test_cell_attributes_round_trip_through_parser(library):
    cell = parse_liberty(library.read_text()).get_group("cell", INVERTER)

    assert cell["area"] == pytest.approx(0.04374)
    assert cell.get_group("pin", "A")["capacitance"] == pytest.approx(0.525)
    assert [group["value"] for group in cell.get_groups("leakage_power")] == [10, 11]
    assert cell.get_group("pin", "Y")["max_capacitance"] == pytest.approx(46.08)


# OPENSTA
XORLIKE = arcs.Cell("XORLIKE", ("A", "B"), (("Y", "A ^ B"),), (0.36e-15, 23.04e-15))


@pytest.mark.parametrize("cell", [arcs.cell(INVERTER), XORLIKE], ids=["inverter", "conditional"])
def test_opensta_reads_library_quietly(tmp_path, opensta, cell):
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", [cell_model(cell)], "pytest")

    done, log = read_with_opensta(opensta, path, cell.name)

    assert done.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    assert "A -> Y" in log


def test_opensta_detects_short_table_row(library, opensta):
    text = library.read_text()
    row = '"16, 18.625, 21.5, 24.625"'  # second cell_rise row
    assert text.count(row) == 1
    library.write_text(text.replace(row, '"16, 18.625, 21.5"'))

    _, log = read_with_opensta(opensta, library)

    assert re.search(r"Warning.*cell_rise row has 3 columns but axis has 4", log), log


def test_parser_detects_short_table_row(library):
    text = library.read_text().replace('"16, 18.625, 21.5, 24.625"', '"16, 18.625, 21.5"')
    timing = parse_liberty(text).get_group("cell", INVERTER).get_group("pin", "Y").get_group("timing")

    with pytest.raises(ValueError):
        timing.get_group("cell_rise").get_array("values")


# VERILOG
def test_specify_delay_is_table_entry_at_specify_point(tmp_path, inverter):
    text = verilog.write(tmp_path / "verilog", inverter, "pytest").read_text()
    rise, fall = re.search(r"\(A => Y\) = \(([-0-9.]+), ([-0-9.]+)\);", text).groups()
    at = SLEWS.index(verilog.SLEW), LOADS.index(verilog.LOAD)
    tables = inverter.arcs[0].tables

    assert float(rise) == pytest.approx(tables["cell_rise"][at] / liberty.PS)
    assert float(fall) == pytest.approx(tables["cell_fall"][at] / liberty.PS)


# FLOP
FLOP = arcs.cell(f"DFFHQNx1{kit.SUFFIX}")
CONSTRAINT_SLEWS = [5e-12, 20e-12, 80e-12]
CONSTRAINTS = {  # kind: {group: (first entry, step)} in ps
    "setup_rising": {"rise_constraint": (9.0, 1.5), "fall_constraint": (3.0, 2.0)},
    "hold_rising": {"rise_constraint": (-4.0, 1.25), "fall_constraint": (11.0, 0.5)},
}


def constraint_table(first, step):
    count = np.arange(len(CONSTRAINT_SLEWS) ** 2).reshape(len(CONSTRAINT_SLEWS), -1)
    return (first + step * count + 0.125 * count ** 2) * liberty.PS


def flop_model(high=(36.0, 37.5, 53.0), low=(26.0, 28.5, 49.0)):
    model = cell_model(FLOP)
    for kind, groups in CONSTRAINTS.items():
        constraint = next(found for found in arcs.constraints(FLOP) if found.kind == kind)
        tables = {group: constraint_table(*entry) for group, entry in groups.items()}
        model.constraints.append(sequential.ConstraintModel(constraint, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, tables, {}))
    width = next(found for found in arcs.constraints(FLOP) if found.kind == "min_pulse_width")
    tables = {"rise_constraint": np.array(high) * liberty.PS, "fall_constraint": np.array(low) * liberty.PS}
    model.constraints.append(sequential.ConstraintModel(width, CONSTRAINT_SLEWS, [], tables, {}))
    return model


def test_flop_constraints_round_trip_through_parser(tmp_path):
    model = flop_model()
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", [model], "pytest")
    cell = parse_liberty(path.read_text()).get_group("cell", FLOP.name)

    flop, = (group for group in cell.groups if group.group_name == "ff")
    assert flop.args == ["IQ", "IQN"] and flop["clocked_on"] == "CLK" and flop["next_state"] == "D"
    assert cell.get_group("pin", "CLK")["clock"] == "true"
    assert cell.get_group("pin", "QN").get_group("timing")["timing_type"] == "rising_edge"
    timing = {found["timing_type"]: found for found in cell.get_group("pin", "D").get_groups("timing")}
    for kind, groups in CONSTRAINTS.items():
        assert timing[kind]["related_pin"] == "CLK"
        for group, entry in groups.items():
            table = timing[kind].get_group(group)
            assert table.get_array("index_1")[0] == pytest.approx(np.array(CONSTRAINT_SLEWS) / liberty.PS)
            assert table.get_array("index_2")[0] == pytest.approx(np.array(CONSTRAINT_SLEWS) / liberty.PS)
            assert table.get_array("values") == pytest.approx(constraint_table(*entry) / liberty.PS)
    width = cell.get_group("pin", "CLK").get_group("timing")
    assert width["timing_type"] == "min_pulse_width"
    assert width.get_group("rise_constraint").get_array("values")[0] == pytest.approx([36.0, 37.5, 53.0])
    assert width.get_group("fall_constraint").get_array("values")[0] == pytest.approx([26.0, 28.5, 49.0])


def test_opensta_reads_flop_quietly(tmp_path, opensta):
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", [flop_model()], "pytest")

    done, log = read_with_opensta(opensta, path, FLOP.name)

    assert done.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    assert "CLK -> QN" in log


def test_flop_specify_takes_worse_data_edge(tmp_path):
    # the rising data edge has the larger setup and the falling one the larger hold, so both orders are taken
    model = flop_model()
    text = verilog.write(tmp_path / "verilog", model, "pytest").read_text()
    at = CONSTRAINT_SLEWS.index(verilog.SLEW)

    setup = float(re.search(r"\$setup\(D, posedge CLK, ([-0-9.]+)\);", text)[1])
    hold = float(re.search(r"\$hold\(posedge CLK, D, ([-0-9.]+)\);", text)[1])
    expected = {kind: max(constraint_table(*entry)[at, at] for entry in groups.values()) / liberty.PS
                for kind, groups in CONSTRAINTS.items()}
    assert setup == pytest.approx(expected["setup_rising"], abs=1e-4)
    assert hold == pytest.approx(expected["hold_rising"], abs=1e-4)
    assert expected["setup_rising"] == pytest.approx(constraint_table(9.0, 1.5)[at, at] / liberty.PS)
    assert expected["hold_rising"] == pytest.approx(constraint_table(11.0, 0.5)[at, at] / liberty.PS)

    # the pulse widths are the entries at the specify slew
    assert re.search(r"\$width\(posedge CLK, 37\.5000\);", text), text
    assert re.search(r"\$width\(negedge CLK, 28\.5000\);", text), text
    assert re.search(r"\(posedge CLK => \(QN -: D\)\) = \(", text), text


# SCAN FLOP AND LATCH
SCAN = arcs.cell(f"SDFHx1{kit.SUFFIX}")
LATCH = arcs.cell(f"DHLx1{kit.SUFFIX}")


def storage_model(cell):
    model = cell_model(cell)
    for index, constraint in enumerate(found for found in arcs.constraints(cell) if found.kind != "min_pulse_width"):
        tables = {group: constraint_table(5.0 + index, 0.5 + index) for group in ("rise_constraint", "fall_constraint")}
        model.constraints.append(sequential.ConstraintModel(constraint, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, tables, {}))
    return model


def test_stored_outputs_are_bare_state_variables(tmp_path):
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", [cell_model(FLOP), cell_model(LATCH)], "pytest")
    found = parse_liberty(path.read_text())

    assert found.get_group("cell", FLOP.name).get_group("pin", "QN")["function"] == "IQN"
    assert found.get_group("cell", LATCH.name).get_group("pin", "Q")["function"] == "IQ"
    assert liberty.liberty_function("!A") == "(!A)"


def test_scan_flop_next_state_and_constraints_on_every_data_pin(tmp_path):
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", [storage_model(SCAN)], "pytest")
    cell = parse_liberty(path.read_text()).get_group("cell", SCAN.name)

    flop, = (group for group in cell.groups if group.group_name == "ff")
    assert flop["next_state"] == "(SE & SI) | (!SE & D)"
    for pin in ("D", "SE", "SI"):
        kinds = sorted(timing["timing_type"] for timing in cell.get_group("pin", pin).get_groups("timing"))
        assert kinds == ["hold_rising", "setup_rising"]


def test_latch_group_and_falling_constraints(tmp_path):
    model = storage_model(LATCH)
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", [model], "pytest")
    cell = parse_liberty(path.read_text()).get_group("cell", LATCH.name)

    latch, = (group for group in cell.groups if group.group_name == "latch")
    assert latch.args == ["IQ", "IQN"] and latch["enable"] == "CLK" and latch["data_in"] == "D"
    timings = {timing["related_pin"]: timing for timing in cell.get_group("pin", "Q").get_groups("timing")}
    assert timings["CLK"]["timing_type"] == "rising_edge"
    assert timings["D"]["timing_type"] == "combinational" and timings["D"]["timing_sense"] == "positive_unate"
    kinds = sorted(timing["timing_type"] for timing in cell.get_group("pin", "D").get_groups("timing"))
    assert kinds == ["hold_falling", "setup_falling"]

    text = verilog.write(tmp_path / "verilog", model, "pytest").read_text()
    assert "always @* if (CLK) IQ = D;" in text
    assert re.search(r"\$setup\(D, negedge CLK, [-0-9.]+\);", text), text
    assert re.search(r"\$hold\(negedge CLK, D, [-0-9.]+\);", text), text
    assert "$width" not in text


def test_opensta_reads_scan_flop_and_latch_quietly(tmp_path, opensta):
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", [storage_model(SCAN), storage_model(LATCH)], "pytest")

    for cell in (SCAN, LATCH):
        done, log = read_with_opensta(opensta, path, cell.name)
        assert done.returncode == 0, log
        assert not re.search(r"warning|error", log, re.I), log


# CELLS LEFT OUT
def test_cell_missing_refinement_bound_is_left_out_and_named(tmp_path, capsys):
    from gull_trace import cli
    from gull_trace.char import grid

    # the worst miss is named, whichever order the misses come in
    worse, smaller = grid.Miss("cell_rise", 40e-12, 5e-15, 22e-12, 20e-12), grid.Miss("cell_fall", 40e-12, 5e-15, 31e-12, 30e-12)
    for order in ((worse, smaller), (smaller, worse)):
        missing = cell_model(arcs.cell(INVERTER))
        missing.arcs[0].misses.extend(order)
        kept_model = cell_model(FLOP)

        kept, out = liberty.left_out([missing, kept_model])
        assert kept == [kept_model]
        assert [(model.cell.name, miss.figure) for model, miss in out] == [(INVERTER, "cell_rise")]

    models = cli.written([(missing, []), (kept_model, [])])
    path = liberty.write(tmp_path / "gull_test.lib", "gull_test", "tt", models, "pytest")
    assert INVERTER not in path.read_text()
    assert f"{INVERTER} left out of the library" in capsys.readouterr().err
