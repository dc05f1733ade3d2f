import types

import pytest

from gull_trace import cli, opensta, wire_delay
from gull_trace.rc import net
from gull_trace.write import names, sdf, spef, tcl

from conftest import CASES, INVERTER, TT

TWO_CELLS = CASES / "sta" / "two_cells.v"
SAMPLES = sorted((CASES / "nets").glob("*/seed_*.json"))
PINS = ["u1/Y", "u2/A"]
INPUT_SLEW = 20e-12
FEMTO, PICO = 1e-15, 1e-12


def rnet(near, resistance, far, tau):
    """A reduced SPEF of net n1 with its values in fF, ohm and ps."""
    lines = spef.header(types.SimpleNamespace(name="top"), ["hand-written for the *RC hand calculation"])
    lines += [f"*R_NET n1 {near + far}", "*DRIVER u1:Y", f"*CELL {INVERTER}", f"*C2_R1_C1 {near} {resistance} {far}",
              "*LOADS", f"*RC u2:A {tau}", "*END", ""]
    return "\n".join(lines)


def commands(edge, near, resistance, far, tau):
    """The same model as OpenSTA commands for one edge, in SI units."""
    return (f"set driver [get_pins u1/Y]\n"
            f"sta::set_pi_model_cmd $driver {edge} min_max {near * FEMTO} {resistance} {far * FEMTO}\n"
            f"sta::set_elmore_cmd $driver [get_pins u2/A] {edge} min_max {tau * PICO}\n")


def two_cells(folder, spef_text=None, tcl_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    files = {}
    if spef_text is not None:
        files["spef"] = folder / "n1.spef"
        files["spef"].write_text(spef_text)
    if tcl_text is not None:
        files["parasitics"] = folder / "n1.tcl"
        files["parasitics"].write_text(tcl_text)
    return opensta.arrivals(folder, TT, TWO_CELLS, "top", PINS, {"a": INPUT_SLEW}, **files)


def tables(tt, edge):
    _, _, found = tt.output(INVERTER, "A")
    return found[f"cell_{edge}"], found[f"{edge}_transition"]


# *RC IN THE PI REGIME
# rise through the *R_NET, fall through the commands, because OpenSTA reads an *R_NET into the rising edge alone
# a pi with no near side takes OpenSTA's branch for a far capacitor alone, whose driver arrival is the waveform's
@pytest.mark.parametrize("pi, branch", [((3.0, 300.0, 5.0), "pi"), ((0.0, 300.0, 8.0), "far only")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tau", [5.0, 20.0])
def test_rc_becomes_a_pole_on_the_driver_waveform(tmp_path, tt, pi, branch, edge, tau):
    if edge == "rise":
        found = two_cells(tmp_path, spef_text=rnet(*pi, tau))
    else:
        found = two_cells(tmp_path, tcl_text=commands(edge, *pi, tau))
    driver = wire_delay.driver(*tables(tt, edge), INPUT_SLEW, pi[0] * FEMTO, pi[1], pi[2] * FEMTO)
    delay, load_slew = wire_delay.wire(driver, tau * PICO)
    assert driver.branch == branch

    arrival, slew = f"arrival_max_{edge}", f"slew_max_{edge}"
    figures = [found["u2/A"][arrival] - found["u1/Y"][arrival], delay, found["u2/A"][slew], load_slew]
    print(f"{branch} {edge} *RC {tau:g} ps: wire delay OpenSTA {figures[0] / PICO:.4f} ours {figures[1] / PICO:.4f}, "
          f"load slew OpenSTA {figures[2] / PICO:.4f} ours {figures[3] / PICO:.4f}")
    assert found["u1/Y"][arrival] == pytest.approx(driver.delay, abs=0.1 * PICO)
    assert found["u1/Y"][slew] == pytest.approx(driver.slew, abs=0.1 * PICO)
    assert found["u2/A"][arrival] - found["u1/Y"][arrival] == pytest.approx(delay, abs=0.1 * PICO)
    assert found["u2/A"][slew] == pytest.approx(load_slew, abs=0.1 * PICO)


def test_pi_regime_wire_delay_is_not_the_rc_itself(tmp_path):
    found = two_cells(tmp_path, spef_text=rnet(3.0, 300.0, 5.0, 20.0))
    assert found["u2/A"]["arrival_max_rise"] - found["u1/Y"]["arrival_max_rise"] < 19.0 * PICO


# *RC IN THE CAPACITOR REGIME
@pytest.mark.parametrize("tau", [5.0, 20.0])
def test_rc_is_the_wire_delay_on_a_plain_capacitor(tmp_path, tt, tau):
    found = two_cells(tmp_path, spef_text=rnet(8.0, 0.0, 0.0, tau))
    delay_table, slew_table = tables(tt, "rise")
    driver = wire_delay.driver(delay_table, slew_table, INPUT_SLEW, 8 * FEMTO, 0.0, 0.0)
    assert driver.branch == "capacitor"
    assert found["u1/Y"]["arrival_max_rise"] == pytest.approx(delay_table.lookup(INPUT_SLEW, 8 * FEMTO), abs=0.001 * PICO)
    assert found["u2/A"]["arrival_max_rise"] - found["u1/Y"]["arrival_max_rise"] == pytest.approx(tau * PICO, abs=0.001 * PICO)
    assert found["u2/A"]["slew_max_rise"] == pytest.approx(found["u1/Y"]["slew_max_rise"], abs=0.001 * PICO)
    assert wire_delay.wire(driver, tau * PICO) == (tau * PICO, driver.slew)


# PIN CAPACITANCE
def short_wire(pins):
    root = net.Root("n0", INVERTER, "A", INPUT_SLEW)
    tree = net.Tree("short", root, (("n0", 0.0), ("n1", 2 * FEMTO)), (net.Edge("n0", "n1", 1.0),),
                    (net.Sink("n1", INVERTER, "A"),))
    return net.Net("short", (tree,), (), pin_capacitance=pins)


@pytest.mark.parametrize("pins", ["from_liberty", "in_nodes"])
def test_opensta_takes_the_pi_as_the_whole_load(tmp_path, tt, pins):
    # in_nodes here means that the moments were taken on the wire alone
    found = short_wire(pins)
    path = tmp_path / "short.spef"
    path.write_text(spef.reduced(found, tt, "quiet", "rise", "elmore", "pytest"))
    arrival = opensta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", spef=path)["d_short/Y"]["arrival_max_rise"]
    pin = tt.input_capacitance(INVERTER, "A")
    load = 2 * FEMTO + (pin if pins == "from_liberty" else 0.0)
    delay_table, _ = tables(tt, "rise")
    assert arrival == pytest.approx(delay_table.lookup(INPUT_SLEW, load), abs=0.01 * PICO)
    assert abs(arrival - delay_table.lookup(INPUT_SLEW, load + pin)) > 1 * PICO


# SDF
def test_sdf_interconnect_is_the_wire_delay_of_each_edge_and_bound(tmp_path, tt):
    found = net.load(CASES / "nets" / "training" / "seed_3.json")
    offsets = {"rise": 0.0, "fall": 0.5}
    delays = {edge: {word: {tree.name: tuple((10 * tree_index + number + 1 + offsets[edge]) * PICO for _ in tree.sinks)
                            for tree_index, tree in enumerate(found.trees)}
                     for number, word in enumerate(sdf.TRIPLE)}
              for edge in spef.EDGES}
    path = tmp_path / "made_up.sdf"
    path.write_text(sdf.interconnect_text(found, tt, delays, "pytest", "made-up values"))
    arrivals = opensta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", sdf=path)
    for tree_index, tree in enumerate(found.trees):
        driver = arrivals[names.driver_pin(tree, tt)]
        for index in range(len(tree.sinks)):
            sink = arrivals[names.sink_pin(tree, index)]
            for edge in spef.EDGES:
                for bound, word in (("max", 2), ("min", 0)):
                    wire = sink[f"arrival_{bound}_{edge}"] - driver[f"arrival_{bound}_{edge}"]
                    assert wire == pytest.approx((10 * tree_index + word + 1 + offsets[edge]) * PICO, abs=0.001 * PICO)


# MODES
def test_modes_order_the_arrivals(tmp_path, tt):
    found = net.load(CASES / "nets" / "training" / "seed_2.json")
    victim = found.tree("victim")
    arrivals = {}
    for word in ("same", "quiet", "opposite"):
        path = tmp_path / f"{word}.spef"
        path.write_text(spef.reduced(found, tt, word, "rise", "elmore", "pytest"))
        arrivals[word] = opensta.net_arrivals(found, tt, TT, tmp_path / word, "pytest", spef=path)
    for index in range(len(victim.sinks)):
        pin = names.sink_pin(victim, index)
        same, quiet, opposite = (arrivals[word][pin]["arrival_max_rise"] for word in ("same", "quiet", "opposite"))
        assert same < quiet < opposite


# WHAT AN *R_NET REACHES
def test_rnet_reaches_only_the_rising_edge_in_max_analysis(tmp_path):
    bare = two_cells(tmp_path / "bare")
    read = two_cells(tmp_path / "spef", spef_text=rnet(3.0, 300.0, 5.0, 20.0))
    assert read["u2/A"]["arrival_max_rise"] > bare["u2/A"]["arrival_max_rise"] + 20 * PICO
    for name in ("arrival_max_fall", "arrival_min_rise", "arrival_min_fall"):
        assert read["u2/A"][name] == pytest.approx(bare["u2/A"][name], abs=1e-6 * PICO)


def test_commands_reach_both_edges_and_both_analyses(tmp_path):
    bare = two_cells(tmp_path / "bare")
    text = commands("rise", 3.0, 300.0, 5.0, 20.0) + commands("fall", 3.0, 300.0, 5.0, 20.0)
    set_by_commands = two_cells(tmp_path / "tcl", tcl_text=text)
    read = two_cells(tmp_path / "spef", spef_text=rnet(3.0, 300.0, 5.0, 20.0))
    for name in ("arrival_max_rise", "arrival_max_fall", "arrival_min_rise", "arrival_min_fall"):
        assert set_by_commands["u2/A"][name] > bare["u2/A"][name] + 20 * PICO
    assert set_by_commands["u2/A"]["arrival_max_rise"] == pytest.approx(read["u2/A"]["arrival_max_rise"], abs=1e-6 * PICO)


# EVERY FILE WE WRITE
@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_opensta_reads_every_file_we_write_quietly(tmp_path, tt, path):
    out = tmp_path / "files"
    assert cli.main(["write", str(path), "--liberty", str(TT), "--out", str(out)]) == 0
    found = net.load(path)
    written = sorted(out.glob("*.spef")) + sorted(out.glob("*.sdf")) + sorted(out.glob("*.tcl"))
    assert len(written) == 14
    for item in written:
        kind = {".spef": "spef", ".sdf": "sdf", ".tcl": "parasitics"}[item.suffix]
        figures = opensta.net_arrivals(found, tt, TT, tmp_path / item.stem, "pytest", **{kind: item})
        assert all(value is not None for pin in figures.values() for value in pin.values())


# FAILURES OF A RUN
def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(opensta.StaError, match="not installed"):
        two_cells(tmp_path)


def test_tcl_error_fails(tmp_path):
    with pytest.raises(opensta.StaError, match="planted"):
        two_cells(tmp_path, tcl_text='error "planted"\n')


def test_warning_fails(tmp_path):
    text = rnet(3.0, 300.0, 5.0, 20.0).replace("*RC u2:A", "*RC u9:A")
    with pytest.raises(opensta.StaError, match="Warning"):
        two_cells(tmp_path, spef_text=text)


def test_load_of_another_net_fails(tmp_path):
    # OpenSTA drops this *RC without a warning
    text = rnet(3.0, 300.0, 5.0, 20.0).replace("*RC u2:A", "*RC u1:A")
    with pytest.raises(opensta.StaError, match="do not cover every load"):
        two_cells(tmp_path, spef_text=text)


def test_garbled_spef_fails(tmp_path):
    text = rnet(3.0, 300.0, 5.0, 20.0).replace("*C2_R1_C1 3.0 300.0 5.0", "*C2_R1_C1 3.0 300.0")
    with pytest.raises(opensta.StaError, match="Error"):
        two_cells(tmp_path, spef_text=text)


# SDF AGAINST OPENSTA ON THE REDUCED MODEL
@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_sdf_wire_delay_is_what_opensta_gives_the_reduced_model(tmp_path, tt, path):
    # the second calculation is OpenSTA's own, with each mode's models set for both edges
    found = net.load(path)
    for word in sdf.TRIPLE:
        written = tmp_path / f"{word}.tcl"
        written.write_text(tcl.reduced(found, tt, word, "elmore", "pytest"))
        arrivals = opensta.net_arrivals(found, tt, TT, tmp_path / word, "pytest", parasitics=written)
        delays = sdf.wire_delays(found, tt, word)
        for tree in found.trees:
            driver = arrivals[names.driver_pin(tree, tt)]
            for index in range(len(tree.sinks)):
                sink = arrivals[names.sink_pin(tree, index)]
                for edge in spef.EDGES:
                    wire = sink[f"arrival_max_{edge}"] - driver[f"arrival_max_{edge}"]
                    assert delays[edge][tree.name][index] == pytest.approx(wire, abs=0.2 * PICO)


def test_arrivals_in_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    found = opensta.arrivals("run", TT, TWO_CELLS, "top", PINS, {"a": INPUT_SLEW})

    assert found["u2/A"]["arrival_max_rise"] > 0
