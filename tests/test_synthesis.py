import pytest

from gull_trace import kit, synthesis
from gull_trace.opensta import StaError

from conftest import CASES, TT

COUNTER = CASES / "designs" / "scan_counter.sv"
FLOP = f"DFFHQNx1{kit.SUFFIX}"
LATCH = f"DHLx1{kit.SUFFIX}"
PERIOD = 1e-9
PICO = 1e-12


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan_counter")
    return folder, synthesis.map_design(COUNTER, TT, "scan_counter", folder)


def is_flop(tt, cell):
    return any(related == "CLK" and kind == "setup_rising" for related, kind, _ in tt.pin(cell, "D").timings)


# MAPPING
def test_counter_maps_onto_cells_of_our_library(counter, tt):
    _, mapping = counter
    assert mapping.netlist.is_file()
    assert mapping.cells
    assert [cell for cell in mapping.cells if cell not in tt.cells] == []


def test_counter_keeps_its_flops_and_enable_latch(counter):
    _, mapping = counter
    assert FLOP in mapping.cells
    assert LATCH in mapping.cells


def test_missing_top_module_fails(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="no_such_top"):
        synthesis.map_design(COUNTER, TT, "no_such_top", tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="no such Liberty file"):
        synthesis.map_design(COUNTER, tmp_path / "missing.lib", "scan_counter", tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synthesis.SynthesisError, match="not installed"):
        synthesis.map_design(COUNTER, TT, "scan_counter", tmp_path)


# TIMING
@pytest.mark.usefixtures("opensta")
def test_opensta_times_the_mapped_counter_from_flop_clock_to_flop_data(counter, tt):
    folder, mapping = counter
    path = synthesis.register_path(folder, TT, mapping.netlist, "scan_counter", period=PERIOD)
    print(f"{path.startpoint} to {path.endpoint}: arrival {path.arrival / PICO:.2f} ps, "
          f"slack {path.slack / PICO:.2f} ps")
    assert path.startpoint.endswith("/CLK")
    assert path.endpoint.endswith("/D")
    assert is_flop(tt, path.start_cell) and is_flop(tt, path.end_cell)
    assert 0 < path.slack < PERIOD - path.arrival
    assert "Warning" not in (folder / "sta.log").read_text()


@pytest.mark.usefixtures("opensta")
def test_register_path_arrival_is_the_clock_to_output_delay(tmp_path, tt):
    path = synthesis.register_path(tmp_path, TT, CASES / "sta" / "two_flops.v", "two_flops", period=PERIOD)
    assert (path.startpoint, path.endpoint) == ("first/CLK", "second/D")
    assert (path.start_cell, path.end_cell) == (FLOP, FLOP)

    # OpenSTA loads a rising D with its rise_capacitance, which our reader does not keep, hence the 0.5 ps
    _, _, tables = tt.output(FLOP, "CLK")
    load = tt.input_capacitance(FLOP, "D")
    delay = max(tables[name].lookup(0.0, load, extrapolate=True) for name in ("cell_rise", "cell_fall"))
    assert path.arrival == pytest.approx(delay, abs=0.5 * PICO)
    assert 0 < path.slack < PERIOD - path.arrival


@pytest.mark.usefixtures("opensta")
def test_opensta_warning_fails_the_register_path(tmp_path):
    # the netlist has a flop to flop path, and OpenSTA drops the unknown Q pin with a warning
    with pytest.raises(StaError, match="Warning"):
        synthesis.register_path(tmp_path, TT, CASES / "sta" / "flop_q_pin.v", "flop_q_pin")


@pytest.mark.usefixtures("opensta")
def test_netlist_without_register_path_fails(tmp_path):
    with pytest.raises(StaError, match="no path from a register"):
        synthesis.register_path(tmp_path, TT, CASES / "sta" / "one_flop.v", "one_flop")
