import pytest
from liberty.parser import parse_liberty

from gull_trace import library
from gull_trace.library import LibraryError, Table

from conftest import CASES, INVERTER, NAND, TT

RANGE = CASES / "liberty" / "range.lib"
FLOP = "DFFHQNx1_ASAP7_75t_R"
FEMTO, PICO = 1e-15, 1e-12


# OUR LIBERTY AGAINST A SECOND READER
@pytest.mark.parametrize("cell, pin", [(INVERTER, "A"), (NAND, "A"), (NAND, "B"), (FLOP, "D"), (FLOP, "CLK")])
def test_pin_capacitance_as_a_second_reader_gives(cell, pin):
    other = parse_liberty(TT.read_text()).get_group("cell", cell).get_group("pin", pin)
    assert library.load(TT).input_capacitance(cell, pin) / FEMTO == pytest.approx(float(other["capacitance"]), rel=1e-12)


@pytest.mark.parametrize("cell, pin", [(INVERTER, "A"), (NAND, "B"), (FLOP, "D")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_capacitance_as_a_second_reader_gives(cell, pin, edge):
    other = parse_liberty(TT.read_text()).get_group("cell", cell).get_group("pin", pin)
    value = library.load(TT).edge_capacitance(cell, pin, edge)
    assert value / FEMTO == pytest.approx(float(other[f"{edge}_capacitance"]), rel=1e-12)


def test_transition_table_as_a_second_reader_gives():
    timing = parse_liberty(TT.read_text()).get_group("cell", FLOP).get_group("pin", "QN").get_group("timing")
    other = timing.get_group("fall_transition")
    _, timing_type, tables = library.load(TT).output(FLOP, "CLK")
    table = tables["fall_transition"]
    values = other.get_array("values")
    assert timing_type == "rising_edge"
    assert table.values[2][5] / PICO == pytest.approx(values[2][5], rel=1e-12)
    assert table.index_2[-1] / FEMTO == pytest.approx(46.08, rel=1e-12)
    assert library.load(TT).pin(FLOP, "QN").max_capacitance / FEMTO == pytest.approx(46.08, rel=1e-12)


# INTERPOLATION
# corners that all differ, so a swapped axis or a wrong weight shows
TABLE = Table((10e-12, 20e-12, 40e-12), (1e-15, 2e-15, 4e-15),
              ((1.0, 2.0, 4.0), (3.0, 5.0, 8.0), (7.0, 11.0, 17.0)))


def test_lookup_on_the_grid():
    assert TABLE.lookup(20e-12, 2e-15) == pytest.approx(5.0)
    assert TABLE.lookup(40e-12, 4e-15) == pytest.approx(17.0)


def test_lookup_off_the_grid_in_both_axes():
    # a quarter along the first axis and three quarters along the second, in the first interval of each
    x, y = 0.25, 0.75
    expected = (1 - x) * (1 - y) * 1.0 + x * (1 - y) * 3.0 + (1 - x) * y * 2.0 + x * y * 5.0
    assert TABLE.lookup(12.5e-12, 1.75e-15) == pytest.approx(expected)


def test_lookup_in_the_last_interval():
    x, y = 0.5, 0.25
    expected = (1 - x) * (1 - y) * 5.0 + x * (1 - y) * 11.0 + (1 - x) * y * 8.0 + x * y * 17.0
    assert TABLE.lookup(30e-12, 2.5e-15) == pytest.approx(expected)


def test_lookup_extrapolates_along_the_end_intervals():
    # past the last point on both axes, as OpenSTA takes a load above the table
    x, y = 1.25, 1.5
    expected = (1 - x) * (1 - y) * 5.0 + x * (1 - y) * 11.0 + (1 - x) * y * 8.0 + x * y * 17.0
    assert TABLE.lookup(45e-12, 5e-15, extrapolate=True) == pytest.approx(expected)
    # before the first point on the first axis, inside the second
    x, y = -0.5, 0.5
    expected = (1 - x) * (1 - y) * 1.0 + x * (1 - y) * 3.0 + (1 - x) * y * 2.0 + x * y * 5.0
    assert TABLE.lookup(5e-12, 1.5e-15, extrapolate=True) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(9.9e-12, 2e-15), (41e-12, 2e-15), (20e-12, 0.9e-15), (20e-12, 4.1e-15)])
def test_lookup_outside_the_grid_is_refused(first, second):
    with pytest.raises(LibraryError, match="outside index"):
        TABLE.lookup(first, second)


# QUERIES
def test_unknown_cell_and_pin():
    found = library.load(RANGE)
    with pytest.raises(LibraryError, match="no cell 'nokit_INV'"):
        found.cell("nokit_INV")
    with pytest.raises(LibraryError, match="cell 'WIDE' has no pin 'B'"):
        found.input_capacitance("WIDE", "B")
    with pytest.raises(LibraryError, match="no arc from pin 'Y'"):
        found.output("DRIVER", "Y")


def test_edge_capacitance_defaults_to_capacitance(tmp_path):
    found = library.load(RANGE)
    assert [found.edge_capacitance("DRIVER", "A", edge) / FEMTO for edge in ("rise", "fall")] == pytest.approx([1.0, 1.0])

    # each edge falls back alone
    for given, other in (("rise", "fall"), ("fall", "rise")):
        path = tmp_path / f"{given}.lib"
        path.write_text(RANGE.read_text().replace("      capacitance : 1;\n", f"      capacitance : 1;\n      {given}_capacitance : 1.25;\n", 1))
        found = library.load(path)
        assert found.edge_capacitance("DRIVER", "A", given) / FEMTO == pytest.approx(1.25, rel=1e-12)
        assert found.edge_capacitance("DRIVER", "A", other) / FEMTO == pytest.approx(1.0, rel=1e-12)


def test_edge_capacitance_refusals():
    found = library.load(RANGE)
    with pytest.raises(LibraryError, match="unknown edge 'high'"):
        found.edge_capacitance("DRIVER", "A", "high")
    with pytest.raises(LibraryError, match="DRIVER/Y is not an input"):
        found.edge_capacitance("DRIVER", "Y", "rise")
    with pytest.raises(LibraryError, match="cell 'DRIVER' has no pin 'B'"):
        found.edge_capacitance("DRIVER", "B", "fall")


def test_max_transition_of_pin_before_library_default():
    found = library.load(RANGE)
    assert found.max_transition("TIGHT", "A") / PICO == pytest.approx(60, rel=1e-12)
    assert found.max_transition("DRIVER", "A") / PICO == pytest.approx(320, rel=1e-12)


# GARBLED FILES
@pytest.mark.parametrize("change, message", [
    (("cell (WIDE) {", "cell (WIDE) "), "expected ';'|expected a name"),
    (("  }\n}\n", "  }\n"), "file ends"),
    (("max_transition : 60;", "max_transition : sixty;"), "'sixty' is not a number"),
    (("max_transition : 60;", "max_transition : 60;\n      fall_capacitance : one;"), "fall_capacitance 'one' is not a number"),
    (("time_unit : \"1ps\";", "time_unit : \"1fortnight\";"), "time_unit '1fortnight'"),
    (("values (\"20, 110\", \"30, 120\");", "values (\"20, 110\");"), "values are not 2 by 2"),
    (("library (range_test) {", "/* open library (range_test) {"), "comment never closed"),
])
def test_garbled_library_fails_with_its_reason(tmp_path, change, message):
    text = RANGE.read_text()
    assert change[0] in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(LibraryError, match=message):
        library.load(path)


def test_missing_library_file(tmp_path):
    with pytest.raises(LibraryError, match="cannot read"):
        library.load(tmp_path / "none.lib")
