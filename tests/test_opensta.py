import types

import pytest

from gull_trace import cli, opensta, wire_delay
from gull_trace.rc import net
from gull_trace.write import names, sdf, spef, tcl

from conftest import CASES, INVERTER, TT

STA = CASES / "sta"
TWO_CELLS = STA / "two_cells.v"
TWO_FLOPS = STA / "two_flops.v"
PINS_INCLUDED = STA / "two_cells_pins_included.spef"  # n1 of 4.615097 fF with u2:A
PIN_ALONE = STA / "two_cells_pin_alone.spef"  # n1 of 0.61511 fF, all on u2:A
OUTPUT_ONLY = STA / "two_cells_output_only.spef"  # net y alone
WIRE_ALONE = STA / "two_flops_wire.spef"  # n1 of 3.75 fF with a coupling to q, pins left to OpenSTA
DRIVERS = [("u1/A", "u1/Y")]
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


def checked(folder, spef=None, **options):
    """The two cells with u1's reduced model checked."""
    return opensta.arrivals(folder, TT, TWO_CELLS, "top", PINS, {"a": INPUT_SLEW}, spef=spef, drivers=DRIVERS, **options)


def two_flops(folder, spef):
    return opensta.arrivals(folder, TT, TWO_FLOPS, "two_flops", ["first/QN", "second/D"], {"d": INPUT_SLEW}, INPUT_SLEW,
                            spef=spef, drivers=[("first/CLK", "first/QN")])


def edited(folder, path, *changes):
    """A copy of a hand-written file with each (old, new) change made."""
    text = path.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / path.name
    copy.write_text(text)
    return copy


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
    path.write_text(spef.study(spef.Reductions(found, tt), "quiet", "pytest"))
    read = opensta.Spef(path, None, True)
    arrival = opensta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", spef=read)["d_short/Y"]["arrival_max_rise"]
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
    reductions = spef.Reductions(found, tt)
    arrivals = {}
    for word in ("same", "quiet", "opposite"):
        path = tmp_path / f"{word}.spef"
        path.write_text(spef.study(reductions, word, "pytest"))
        arrivals[word] = opensta.net_arrivals(found, tt, TT, tmp_path / word, "pytest", spef=opensta.Spef(path, None, True))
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
    assert len(written) == 12

    # each file read as its header says, and the user's max and min files together
    runs = {"user": {"spef": [opensta.Spef(out / "max.spef", "max"), opensta.Spef(out / "min.spef", "min")]}}
    for item in written:
        if item.suffix == ".spef" and item.stem not in opensta.ANALYSES:
            runs[item.stem] = {"spef": opensta.Spef(item, None, opensta.read_spef(item).pins_included())}
        elif item.suffix != ".spef":
            runs[item.stem] = {{".sdf": "sdf", ".tcl": "parasitics"}[item.suffix]: item}
    for name, files in runs.items():
        figures = opensta.net_arrivals(found, tt, TT, tmp_path / name, "pytest", **files)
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
    reductions = spef.Reductions(found, tt)
    for word in sdf.TRIPLE:
        written = tmp_path / f"{word}.tcl"
        written.write_text(tcl.reduced(reductions, word, "pytest"))
        arrivals = opensta.net_arrivals(found, tt, TT, tmp_path / word, "pytest", parasitics=written)
        delays = sdf.wire_delays(reductions, word)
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


# REDUCED MODEL OF EVERY DRIVER
@pytest.mark.parametrize("missing", ["min", "max"])
def test_file_of_one_analysis_missing_the_net_fails_naming_the_driver(tmp_path, missing):
    present = "max" if missing == "min" else "min"
    reads = [opensta.Spef(PINS_INCLUDED, present, True), opensta.Spef(OUTPUT_ONLY, missing, True)]
    # OpenSTA's annotation report alone finds nothing amiss
    opensta.arrivals(tmp_path / "unchecked", TT, TWO_CELLS, "top", PINS, {"a": INPUT_SLEW}, spef=reads)
    with pytest.raises(opensta.StaError, match=f"u1/Y has no reduced model for the rise edge in {missing} analysis"):
        checked(tmp_path / "checked", reads)


def test_max_and_min_files_together_pass(tmp_path):
    found = checked(tmp_path, [opensta.Spef(PINS_INCLUDED, "max", True), opensta.Spef(PIN_ALONE, "min", True)])
    for edge in spef.EDGES:
        assert found["u2/A"][f"arrival_max_{edge}"] > found["u2/A"][f"arrival_min_{edge}"] + 5 * PICO
        assert found["u2/A"][f"slew_max_{edge}"] > found["u2/A"][f"slew_min_{edge}"] + 5 * PICO


def test_commands_for_one_edge_fail_naming_the_other(tmp_path):
    path = tmp_path / "n1.tcl"
    path.write_text(commands("rise", 3.0, 300.0, 5.0, 20.0))
    with pytest.raises(opensta.StaError, match="u1/Y has no reduced model for the fall edge in max analysis"):
        checked(tmp_path / "rise", parasitics=path)
    path.write_text(commands("rise", 3.0, 300.0, 5.0, 20.0) + commands("fall", 3.0, 300.0, 5.0, 20.0))
    checked(tmp_path / "both", parasitics=path)


def test_driver_with_no_arc_from_its_input_fails(tmp_path):
    with pytest.raises(opensta.StaError, match="report_dcalc -max shows no arc from u2/A to a rise edge"):
        opensta.arrivals(tmp_path, TT, TWO_CELLS, "top", PINS, {"a": INPUT_SLEW},
                         spef=opensta.Spef(PINS_INCLUDED, pin_cap_included=True), drivers=[("u2/A", "u1/Y")])


# PINS INCLUDED OR LEFT TO OPENSTA
def test_pins_included_read_without_the_flag_fails_the_y1_check(tmp_path):
    with pytest.raises(opensta.StaError, match=r"u1/Y: y1 read back .* 5\.23019 fF, above the 4\.6151 fF .* counted twice"):
        checked(tmp_path / "without", PINS_INCLUDED)
    checked(tmp_path / "with", opensta.Spef(PINS_INCLUDED, pin_cap_included=True))


def test_wire_alone_read_with_the_flag_fails_the_y1_check(tmp_path):
    with pytest.raises(opensta.StaError, match=r"first/QN: y1 read back .* 3\.75 fF, below the 4\.24849 fF .* missing"):
        two_flops(tmp_path, opensta.Spef(WIRE_ALONE, pin_cap_included=True))


def test_wire_alone_takes_the_liberty_pin_of_each_edge(tmp_path, tt):
    # DFFHQNx1 D draws 0.498494 fF rising and 0.443593 fF falling, so a swapped edge is 1.3% off, far past the check
    found = opensta.read_spef(WIRE_ALONE)
    assert found.y1("n1", "first/QN", "rise", tt) / FEMTO == pytest.approx(3.75 + 0.498494, rel=1e-9)
    assert found.y1("n1", "first/QN", "fall", tt) / FEMTO == pytest.approx(3.75 + 0.443593, rel=1e-9)
    arrivals = two_flops(tmp_path, WIRE_ALONE)
    assert arrivals["second/D"]["arrival_max_rise"] > arrivals["first/QN"]["arrival_max_rise"]


def test_detailed_file_counts_its_couplings_in_full(tmp_path, tt):
    # every driver of the sample passes the y1 check only if OpenSTA grounds each two-node *CAP at its full value
    found = net.load(CASES / "nets" / "training" / "seed_19.json")
    path = tmp_path / "detailed.spef"
    path.write_text(spef.detailed(found, tt, "pytest"))
    assert any(len(line.split()) == 4 for line in path.read_text().splitlines() if line[:1].isdigit())
    opensta.net_arrivals(found, tt, TT, tmp_path / "run", "pytest", spef=path)


# NET BELOW ITS PINS
# INVx1 A draws 0.615094 fF rising and 0.615099 fF falling, and OpenSTA times a net below that lumped
@pytest.mark.parametrize("total, lumped, timed", [
    ("0.61508", ["rise max", "fall max", "rise min", "fall min"], []),
    ("0.615096", ["fall max", "fall min"], ["rise max", "rise min"]),
])
def test_net_below_its_pins_fails(tmp_path, total, lumped, timed):
    path = edited(tmp_path, PIN_ALONE, ("0.61511", total))
    with pytest.raises(opensta.StaError, match="u1/Y is timed lumped, without its pi model") as failure:
        checked(tmp_path / "run", opensta.Spef(path, pin_cap_included=True))
    assert all(f"{arc} (" in str(failure.value) for arc in lumped)
    assert not any(f"{arc} (" in str(failure.value) for arc in timed)


def test_net_just_above_its_pins_passes(tmp_path):
    checked(tmp_path, opensta.Spef(PIN_ALONE, pin_cap_included=True))


# GARBLED INPUTS TO THE CHECK
# OpenSTA reads each of these without a word
@pytest.mark.parametrize("change, message", [
    (("3 u2:A 1.615097", "3 u2:A 1.615097:1.615097:1.615097"), "cannot read .CAP entry"),
    (("*I u2:A I *D INVx1_ASAP7_75t_R", "*I u2:A I"), "load u2:A has no .D cell"),
    (("*I u1:Y O *D INVx1_ASAP7_75t_R\n", ""), r"\*CONN has no driver u1:Y"),
])
def test_file_the_check_cannot_read_fails(tmp_path, change, message):
    path = edited(tmp_path, PINS_INCLUDED, change)
    with pytest.raises(opensta.StaError, match=message):
        checked(tmp_path / "run", opensta.Spef(path, pin_cap_included=True))


def y1_files(*reads):
    return [(read, opensta.read_spef(read.path)) for read in reads]


@pytest.mark.parametrize("change, message", [
    (("*C_UNIT 1 FF", "*C_UNIT 1 KF"), r"cannot read \*C_UNIT 1 KF"),
    (("*C_UNIT 1 FF", "*C_UNIT one FF"), r"cannot read \*C_UNIT one FF"),
    (('*DESIGN_FLOW "PIN_CAP INPUT"\n', ""), "no PIN_CAP"),
    (('"PIN_CAP INPUT"', '"PIN_CAP SOME"'), "no PIN_CAP"),
    (("*DELIMITER :\n", ""), r"no \*DELIMITER"),
    (("2 n1:1 1.0", "2 n1:1 one"), r"cannot read \*CAP entry '2 n1:1 one'"),
    (("2 n1:1 1.0", "2 n1:1 -1.0"), r"cannot read \*CAP entry"),
    (("2 n1:1 1.0", "n1:1 1.0"), r"cannot read \*CAP entry 'n1:1 1.0'"),
    (("*I u2:A I *D INVx1_ASAP7_75t_R", "*P u2:A I"), "is not a cell input"),
    (("*D_NET n1 4.615097", "*R_NET n1 4.615097"), r"only a \*D_NET"),
    (("*D_NET n1", "*NAME_MAP\n*1 n1\n*D_NET *1"), r"does not read \*NAME_MAP"),
    (("*D_NET n1", "*D_NET n2"), "no SPEF file read for max analysis holds its net n1"),
])
def test_garbled_file_fails_the_y1_check(tmp_path, tt, change, message):
    path = edited(tmp_path, PINS_INCLUDED, change)
    with pytest.raises(opensta.StaError, match=message):
        opensta.check_y1("u1/Y", "n1", "rise", "max", 4.615097 * FEMTO, y1_files(opensta.Spef(path, None, True)), tt)


def test_missing_file_fails_the_y1_check(tmp_path):
    with pytest.raises(opensta.StaError, match="cannot read"):
        opensta.read_spef(tmp_path / "none.spef")


def test_load_pin_missing_from_the_liberty_fails_the_y1_check(tmp_path, tt):
    path = edited(tmp_path, WIRE_ALONE, ("*I second:D I *D DFFHQNx1_ASAP7_75t_R", "*I second:D I *D nokit_DFF"))
    with pytest.raises(opensta.StaError, match="load second:D: .*no cell 'nokit_DFF'"):
        opensta.read_spef(path).y1("n1", "first/QN", "rise", tt)


# Y1 LIMITS
@pytest.mark.parametrize("ratio", [1 + 0.8e-5, 1 - 0.8e-5])
def test_y1_just_inside_the_tolerance_passes(tt, ratio):
    files = y1_files(opensta.Spef(PINS_INCLUDED, None, True))
    opensta.check_y1("u1/Y", "n1", "fall", "min", ratio * 4.615097 * FEMTO, files, tt)


@pytest.mark.parametrize("ratio, side", [(1 + 1.2e-5, "above"), (1 - 1.2e-5, "below")])
def test_y1_just_past_the_tolerance_fails(tt, ratio, side):
    files = y1_files(opensta.Spef(PINS_INCLUDED, None, True))
    with pytest.raises(opensta.StaError, match=f"u1/Y: y1 read back for the fall edge in min analysis .* {side} the 4.6151 fF"):
        opensta.check_y1("u1/Y", "n1", "fall", "min", ratio * 4.615097 * FEMTO, files, tt)


def test_y1_of_each_edge_is_its_own(tt):
    files = y1_files(opensta.Spef(WIRE_ALONE))
    rise, fall = (3.75 + 0.498494) * FEMTO, (3.75 + 0.443593) * FEMTO
    opensta.check_y1("first/QN", "n1", "rise", "max", rise, files, tt)
    opensta.check_y1("first/QN", "n1", "fall", "max", fall, files, tt)
    with pytest.raises(opensta.StaError, match="rise edge in max analysis .* below"):
        opensta.check_y1("first/QN", "n1", "rise", "max", fall, files, tt)
    with pytest.raises(opensta.StaError, match="fall edge in max analysis .* above"):
        opensta.check_y1("first/QN", "n1", "fall", "max", rise, files, tt)


@pytest.mark.parametrize("order", ["both first", "max first"])
def test_y1_comes_from_the_file_read_last_for_the_analysis(tt, order):
    both, max_only = opensta.Spef(PINS_INCLUDED, None, True), opensta.Spef(PIN_ALONE, "max", True)
    files = y1_files(both, max_only) if order == "both first" else y1_files(max_only, both)
    totals = {"both": 4.615097 * FEMTO, "max only": 0.61511 * FEMTO}
    expected = {"max": "max only" if order == "both first" else "both", "min": "both"}
    for analysis, source in expected.items():
        opensta.check_y1("u1/Y", "n1", "rise", analysis, totals[source], files, tt)
        other = totals["both" if source == "max only" else "max only"]
        with pytest.raises(opensta.StaError, match=f"in {analysis} analysis"):
            opensta.check_y1("u1/Y", "n1", "rise", analysis, other, files, tt)


# DRIVER REPORTS
MODELS = {f"{edge} {analysis}": [3e-15, 300.0, 5e-15] for edge in spef.EDGES for analysis in ("max", "min")}
TIMED = "A ^ -> Y v\nPi model C2=3.00 Rpi=0.30 C1=5.00, Ceff=7.10\nDelay = 20.00\n\nA v -> Y ^\nPi model C2=3.00 Rpi=0.30 C1=5.00\n"


def report(models=MODELS, dcalc=None):
    return {"u1/Y": {"input": "u1/A", "net": "n1", "models": models, "dcalc": dcalc or {"max": TIMED, "min": TIMED}}}


def test_dcalc_sections_by_output_edge():
    text = "Library: tt\nA ^ -> Y v\nDelay = 20.00\n\nA v -> Y ^\nPi model C2=3.00 Rpi=0.30 C1=5.00\n"
    assert opensta.dcalc_arcs(text) == [("A ^ -> Y v", "fall", False), ("A v -> Y ^", "rise", True)]


def test_driver_report_with_every_model_passes():
    opensta.check_driver("u1/Y", "u1/A", report(), [], None, "drivers.json")


@pytest.mark.parametrize("models, message", [
    (MODELS | {"fall min": []}, "u1/Y has no reduced model for the fall edge in min analysis"),
    (MODELS | {"rise max": [3e-15, 300.0]}, "rise max model is not three numbers"),
    (MODELS | {"rise min": [3e-15, None, 5e-15]}, "rise min model is not three numbers"),
    ({key: value for key, value in MODELS.items() if key != "fall max"}, "fall max model is not three numbers"),
])
def test_driver_report_with_a_missing_or_garbled_model_fails(models, message):
    with pytest.raises(opensta.StaError, match=message):
        opensta.check_driver("u1/Y", "u1/A", report(models), [], None, "drivers.json")


@pytest.mark.parametrize("dcalc, message", [
    ({"max": TIMED, "min": TIMED.replace("Pi model", "Lumped", 1)}, r"timed lumped, without its pi model, in fall min \(A"),
    ({"max": TIMED.split("\n\n")[0], "min": TIMED}, "report_dcalc -max shows no arc from u1/A to a rise edge"),
    ({"max": TIMED}, "no report_dcalc -min from u1/A"),
])
def test_driver_report_with_a_lumped_or_missing_arc_fails(dcalc, message):
    with pytest.raises(opensta.StaError, match=message):
        opensta.check_driver("u1/Y", "u1/A", report(dcalc=dcalc), [], None, "drivers.json")


def test_driver_missing_from_the_report_fails():
    with pytest.raises(opensta.StaError, match="no reduced model report for driver u9/Y"):
        opensta.check_driver("u9/Y", "u9/A", report(), [], None, "drivers.json")


def test_spef_reads_of_a_path_and_of_a_list():
    assert opensta.spef_reads(None) == []
    assert opensta.spef_reads(PINS_INCLUDED) == [opensta.Spef(PINS_INCLUDED)]
    reads = [opensta.Spef(PINS_INCLUDED, "max", True), opensta.Spef(PIN_ALONE, "min")]
    assert opensta.spef_reads(reads) == reads
    assert [read.options() for read in reads] == [["-max", "-pin_cap_included"], ["-min"]]
    with pytest.raises(opensta.StaError, match="unknown analysis 'typ'"):
        opensta.Spef(PINS_INCLUDED, "typ")
