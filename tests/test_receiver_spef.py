import json
import re

import pytest

from gull_trace import opensta, receivers as receiver_models, synthesis
from gull_trace.write import design, receivers

from conftest import CASES, TT

STA = CASES / "sta"
FANOUT = STA / "receiver_fanout.v"  # u1 into r1/D, u2/A and u3/B
ESCAPED = STA / "escaped_names.v"
SCAN_INPUT = STA / "scan_input.v"  # u1 into r1/SI of an SDFHx1
RECEIVERS = CASES / "receivers" / "design_pins.json"
SCAN_COUNTER = CASES / "designs" / "scan_counter.sv"
FEMTO, PICO = 1e-15, 1e-12
MARGIN = 1e-4  # fF
CLOCK = dict(clock="clk", period=1e-9, clock_slew=20e-12)


def written(folder, netlist, top, models=RECEIVERS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{top}.spef"
    path.write_text(receivers.netlist_spef(netlist, top, TT, models, "pytest"))
    return path


def dnets(text):
    """Each *D_NET of a file as its *CONN words, its *CAP (node, fF) and its *RES (node, node, ohm)."""
    found, net, section = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        if words[0] == "*D_NET":
            assert words[1] not in found
            net = found[words[1]] = {"conn": [], "cap": [], "res": [], "total": float(words[2])}
        elif words[0] == "*END":
            net = None
        elif net is not None and words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif net is not None and section == "*CONN":
            net["conn"].append(words)
        elif net is not None and section == "*CAP":
            net["cap"].append((words[1], float(words[2])))
        elif net is not None and section == "*RES":
            net["res"].append((words[1], words[2], float(words[3])))
    return found


def edited(folder, path, *changes):
    text = path.read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / path.name
    copy.write_text(text)
    return copy


def fanout(folder, spef, **options):
    return opensta.design_arrivals(folder, TT, FANOUT, "receiver_fanout", ["u1/Y", "r1/D", "u2/A", "u3/B"], **CLOCK,
                                   spef=spef, nets=["n1"], input_slews={"a": 20e-12}, **options)


def models_with(**changes):
    """The test receiver models with some pins' C1 replaced (CELL__PIN=fF)."""
    found = receiver_models.load(RECEIVERS)
    pins = dict(found.pins)
    for name, near in changes.items():
        cell, pin = name.split("__")
        model = pins[(cell, pin)]
        pins[(cell, pin)] = receiver_models.Receiver(near * FEMTO, model.resistance, model.far)
    return receiver_models.Receivers(pins, "edited")


# SILENT DROP
# n1 loads DFFHQNx1 D (0.498494 fF rising, 0.443593 falling), INVx1 A (0.615094, 0.615099) and NAND2xp5 B
# (0.515283, 0.515286), so C1 + C2 sums to 1.628879 fF against 1.628871 fF of rise_capacitance
def test_wireless_fanout_is_timed_with_its_pi_model_in_both_edges_and_analyses(tmp_path):
    path = written(tmp_path, FANOUT, "receiver_fanout")
    assert dnets(path.read_text())["n1"]["total"] == pytest.approx(1.628879 + MARGIN, abs=2e-6)
    figures = fanout(tmp_path / "run", opensta.Spef(path, pin_cap_included=True))
    assert figures["r1/D"]["arrival_max_rise"] is not None
    report = json.loads((tmp_path / "run" / "drivers.json").read_text())
    for near, _, far in report["u1/Y"]["models"].values():
        assert (near + far) / FEMTO == pytest.approx(1.628879 + MARGIN, rel=1e-6)


def test_fanout_below_its_pins_fails_naming_the_driver(tmp_path):
    path = written(tmp_path, FANOUT, "receiver_fanout")
    near = dnets(path.read_text())["n1"]["cap"][1]
    assert near[0] == "r1:D"
    # 2.2e-5 fF under the pins' rise sum of 1.628871 fF, far above single-precision rounding, and above the fall sum
    lowered = edited(tmp_path / "lowered", path, (f"{near[0]} {near[1]:.7g}\n", f"{near[0]} {near[1] - 1.3e-4:.7g}\n"))
    assert sum(value for _, value in dnets(lowered.read_text())["n1"]["cap"]) == pytest.approx(1.628849, abs=2e-6)
    with pytest.raises(opensta.StaError, match="u1/Y is timed lumped, without its pi model") as failure:
        fanout(tmp_path / "run", opensta.Spef(lowered, pin_cap_included=True))
    assert "rise max (" in str(failure.value) and "rise min (" in str(failure.value)
    assert "fall max (" not in str(failure.value) and "fall min (" not in str(failure.value)


# PINS COUNTED TWICE
def test_receiver_file_read_without_the_flag_fails_the_y1_check(tmp_path):
    path = written(tmp_path, FANOUT, "receiver_fanout")
    with pytest.raises(opensta.StaError, match="u1/Y: y1 read back .* above .* counted twice"):
        fanout(tmp_path / "run", opensta.Spef(path))


# MAPPED DESIGN
@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan_counter")
    netlist = synthesis.map_design(SCAN_COUNTER, TT, "scan_counter", folder).netlist
    return netlist, written(folder, netlist, "scan_counter")


def test_every_loaded_net_of_a_mapped_design_gets_one_dnet(mapped, tt):
    netlist, path = mapped
    found = dnets(path.read_text())
    loaded = [net.name for net in design.read(netlist, "scan_counter", tt).nets.values() if net.loads]
    assert sorted(design.unescaped(name) for name in found) == sorted(loaded)

    # every input pin that Yosys connected is a load of exactly one net
    text = netlist.read_text()
    inputs = 0
    for cell, body in re.findall(r"^\s*(\w+) \S+ \((.*?)\);", text, re.M | re.S):
        inputs += sum(tt.pin(cell, pin).direction == "input" for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", body) if net)
    assert inputs > 0
    assert sum(words[0] == "*I" and words[2] == "I" for net in found.values() for words in net["conn"]) == inputs
    for net in found.values():
        assert sum((words[0], words[2]) in (("*I", "O"), ("*P", "I")) for words in net["conn"]) == 1


def test_mapped_design_file_holds_the_margin_and_each_receiver_model(mapped):
    _, path = mapped
    text = path.read_text()
    assert "read_spef -pin_cap_included" in "\n".join(text.splitlines()[:3])
    assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in text and "*NAME_MAP" not in text
    models = receiver_models.load(RECEIVERS)
    found = dnets(text)
    assert found
    for net in found.values():
        driver = net["conn"][0][1]
        assert net["cap"][0] == (driver, MARGIN)
        capacitors, resistors = dict(net["cap"]), {(first, second): value for first, second, value in net["res"]}
        for words in net["conn"][1:]:
            assert resistors.pop((driver, words[1])) == 0
            if words[0] == "*P":
                continue
            model = models.of(words[4], words[1].rpartition(":")[2])
            assert capacitors.pop(words[1]) == pytest.approx(model.near / FEMTO, rel=1e-6)
            inner = [(node, value) for (pin, node), value in resistors.items() if pin == words[1]]
            if model.far == 0:
                assert inner == []
                continue
            (node, resistance), = inner
            assert resistance == pytest.approx(model.resistance, rel=1e-6)
            assert capacitors.pop(node) == pytest.approx(model.far / FEMTO, rel=1e-6)
            del resistors[(words[1], node)]
        assert list(capacitors) == [driver] and resistors == {}


def test_opensta_times_every_driver_of_a_mapped_design_with_its_pi_model(mapped, tt, tmp_path):
    netlist, path = mapped
    found = design.read(netlist, "scan_counter", tt)
    nets = [net.name for net in found.nets.values() if net.loads]
    latch = next(name for name, (cell, _) in found.instances.items() if cell.startswith("DHLx1"))
    figures = opensta.design_arrivals(tmp_path, TT, netlist, "scan_counter", [f"{latch}/Q"], **CLOCK,
                                      spef=opensta.Spef(path, pin_cap_included=True), nets=nets)
    assert figures[f"{latch}/Q"]["arrival_max_rise"] is not None

    # the latch output is checked from its clock and from its data pin
    report = json.loads((tmp_path / "drivers.json").read_text())
    headings = [heading for heading, _, _ in opensta.dcalc_arcs(report[f"{latch}/Q"]["dcalc"]["max"])]
    assert {heading.split()[0] for heading in headings} == {"CLK", "D"}


# RUNNER
def test_escaped_names_buses_and_aliases_are_timed_and_checked(tmp_path, tt):
    path = written(tmp_path, ESCAPED, "escaped_names")
    nets = [net.name for net in design.read(ESCAPED, "escaped_names", tt).nets.values() if net.loads and not net.constant]
    assert sorted(nets) == ["a", "b[0]", "clk", "n\\[5\\]", "sub.q", "y[0]", "y[1]"]
    figures = opensta.design_arrivals(tmp_path / "run", TT, ESCAPED, "escaped_names", ["q_reg\\[3\\]/D", "u4/A"],
                                      **CLOCK, spef=opensta.Spef(path, pin_cap_included=True), nets=nets,
                                      input_slews={"a": 20e-12})
    assert all(value / PICO > 0 for pin in figures.values() for value in pin.values())


def test_nets_to_check_without_a_spef_fail(tmp_path):
    with pytest.raises(opensta.StaError, match="no SPEF read"):
        opensta.design_arrivals(tmp_path, TT, FANOUT, "receiver_fanout", ["u1/Y"], **CLOCK, nets=["n1"])


@pytest.mark.parametrize("net, message", [
    ("n2", "no net 'n2' in module receiver_fanout"),
    ("w", "net w is tied to 0 and has no driver to check"),
])
def test_net_with_no_driver_to_check_fails(tmp_path, net, message):
    netlist = edited(tmp_path, FANOUT, ("  wire n1;\n", "  wire n1, w;\n  assign w = 1'b0;\n"))
    with pytest.raises(opensta.StaError, match=message):
        opensta.design_arrivals(tmp_path / "run", TT, netlist, "receiver_fanout", ["u1/Y"], **CLOCK,
                                spef=opensta.Spef(written(tmp_path, FANOUT, "receiver_fanout"), pin_cap_included=True),
                                nets=[net])


# DRIVER REPORTS
MODELS = {f"{edge} {analysis}": [1e-15, 500.0, 0.5e-15] for edge in ("rise", "fall") for analysis in ("max", "min")}
ARCS = {pin: f"{pin} ^ -> Y v\nPi model C2=1.00 Rpi=0.50 C1=0.50\n\n{pin} v -> Y ^\nPi model C2=1.00 Rpi=0.50 C1=0.50\n"
        for pin in ("A", "B")}


def nand_report(dcalc):
    return {"u3/Y": {"net": "z", "models": MODELS, "dcalc": {"max": dcalc, "min": dcalc}}}


@pytest.mark.parametrize("dcalc, message", [
    (ARCS["A"], "report_dcalc -max shows no arc from B to a rise edge"),
    (ARCS["B"], "report_dcalc -max shows no arc from A to a rise edge"),
    (ARCS["A"] + ARCS["B"].split("\n\n")[0], "report_dcalc -max shows no arc from B to a rise edge"),
    (ARCS["A"] + ARCS["B"].replace("Pi model", "Lumped", 1), r"timed lumped, without its pi model, in fall max \(B"),
])
def test_driver_with_an_input_untimed_or_lumped_fails(tt, dcalc, message):
    driver = design.Pin("u3", "Y", "NAND2xp5_ASAP7_75t_R")
    with pytest.raises(opensta.StaError, match=message):
        opensta.check_design_driver(driver, "z", nand_report(dcalc), [], tt, "drivers.json")


def test_driver_missing_from_the_report_fails(tt):
    with pytest.raises(opensta.StaError, match="no reduced model report for driver u1/Y"):
        opensta.check_design_driver(design.Pin("u1", "Y", "INVx1_ASAP7_75t_R"), "n1", nand_report(ARCS["A"]), [], tt, "x")


def test_driver_on_another_net_than_the_reader_found_fails(tt):
    with pytest.raises(opensta.StaError, match="u3/Y: OpenSTA puts it on net z, and the netlist reader on y"):
        opensta.check_design_driver(design.Pin("u3", "Y", "NAND2xp5_ASAP7_75t_R"), "y", nand_report(ARCS["A"] + ARCS["B"]),
                                    [], tt, "drivers.json")


# a port drives net a into u1/A, and y[1] loads the output ports y[1] and z besides u4/A
@pytest.mark.parametrize("pin, net, total", [("a", "a", 0.615199), ("q_reg\\[3\\]/QN", "y[1]", 0.615199)])
def test_y1_of_port_drivers_and_port_loads_is_the_file_sum(tmp_path, tt, pin, net, total):
    read = opensta.Spef(written(tmp_path, ESCAPED, "escaped_names"), None, True)
    files = [(read, opensta.read_spef(read.path))]
    opensta.check_y1(pin, net, "rise", "max", total * FEMTO, files, tt)
    with pytest.raises(opensta.StaError, match="above the 0.615199 fF"):
        opensta.check_y1(pin, net, "rise", "max", (total + 0.01) * FEMTO, files, tt)


def test_y1_of_an_escaped_net_found_by_its_plain_name(tmp_path, tt):
    read = opensta.Spef(written(tmp_path, ESCAPED, "escaped_names"), None, True)
    found = opensta.read_spef(read.path)
    assert found.net_key("sub.q") == "sub\\.q" and found.net_key("n[5]") == "n\\[5\\]"
    opensta.check_y1("u3/Y", "n[5]", "fall", "min", (0.498494 + MARGIN) * FEMTO, [(read, found)], tt)


# WRITER
def test_pin_without_c2_gets_no_inner_node(tmp_path):
    clock = dnets(written(tmp_path, FANOUT, "receiver_fanout").read_text())["clk"]
    assert clock["conn"] == [["*P", "clk", "I"], ["*I", "r1:CLK", "I", "*D", "DFFHQNx1_ASAP7_75t_R"]]
    assert clock["cap"] == [("clk", MARGIN), ("r1:CLK", 0.469762)]
    assert clock["res"] == [("clk", "r1:CLK", 0.0)]


def test_escaped_names_are_spelled_as_opensta_reads_them(tmp_path):
    found = dnets(written(tmp_path, ESCAPED, "escaped_names").read_text())
    assert set(found) == {"a", "b[0]", "clk", "n\\[5\\]", "sub\\.q", "y[0]", "y[1]"}
    assert [words[1] for words in found["y[1]"]["conn"]] == ["q_reg\\[3\\]:QN", "y[1]", "z", "u4:A"]
    assert found["sub\\.q"]["res"][1][1] == "sub\\.q:1"


# C1 + C2 of a load pin may sit below its Liberty value by less than half the margin; rise is the larger on
# DFFHQNx1 D (0.498494 fF against 0.443593) and fall on SDFHx1 SI (0.396077 fF against 0.394704)
@pytest.mark.parametrize("netlist, top, pin, edge, below, passes", [
    (FANOUT, "receiver_fanout", "DFFHQNx1_ASAP7_75t_R__D", "rise", 0.4e-4, True),
    (FANOUT, "receiver_fanout", "DFFHQNx1_ASAP7_75t_R__D", "rise", 0.6e-4, False),
    (SCAN_INPUT, "scan_input", "SDFHx1_ASAP7_75t_R__SI", "fall", 0.4e-4, True),
    (SCAN_INPUT, "scan_input", "SDFHx1_ASAP7_75t_R__SI", "fall", 0.6e-4, False),
])
def test_receiver_models_below_the_liberty_fail_the_writer(netlist, top, pin, edge, below, passes):
    model = receiver_models.load(RECEIVERS).of(*pin.split("__"))
    models = models_with(**{pin: (model.total - model.far) / FEMTO - below})
    if passes:
        receivers.netlist_spef(netlist, top, TT, models, "pytest")
        return
    with pytest.raises(design.DesignError, match=f"net n1: .* {edge}_capacitance .* lumped on the {edge} edge"):
        receivers.netlist_spef(netlist, top, TT, models, "pytest")


def test_net_with_loads_and_no_driver_fails_the_writer(tmp_path):
    netlist = edited(tmp_path, FANOUT, (".Y(n1)", ".Y()"))
    with pytest.raises(design.DesignError, match=r"receiver_fanout.v:5: net n1 has loads and no driver"):
        receivers.netlist_spef(netlist, "receiver_fanout", TT, RECEIVERS, "pytest")


def test_missing_receiver_model_fails_the_writer():
    found = receiver_models.load(RECEIVERS)
    models = receiver_models.Receivers({key: value for key, value in found.pins.items()
                                        if key != ("NAND2xp5_ASAP7_75t_R", "B")}, "partial")
    with pytest.raises(design.DesignError, match="net n1, load u3/B: partial: no receiver model for NAND2xp5_ASAP7_75t_R/B"):
        receivers.netlist_spef(FANOUT, "receiver_fanout", TT, models, "pytest")


# VERILOG READER
def test_reader_gives_each_net_its_driver_and_loads(tt):
    found = design.read(ESCAPED, "escaped_names", tt)
    paths = {name: (net.driver.path if net.driver else None, [load.path for load in net.loads])
             for name, net in found.nets.items()}
    assert paths["sub.q"] == ("u1/Y", ["u2\\[0\\]/A"])
    assert paths["y[1]"] == ("q_reg\\[3\\]/QN", ["y[1]", "z", "u4/A"])
    assert paths["a"] == ("a", ["u1/A"])
    assert paths["b[1]"] == (None, [])
    assert found.net("z").name == "y[1]"
    assert found.net("n[5]").name == "n\\[5\\]" and found.net("sub.q").name == "sub.q"
    assert [(pin.path, value) for pin, value in found.tied] == [("u2\\[0\\]/B", "1")]
    assert found.ports == {"clk": "input", "a": "input", "y[1]": "output", "y[0]": "output", "z": "output"}


def test_reader_splits_buses_and_constants_of_an_assign(tmp_path, tt):
    netlist = edited(tmp_path, ESCAPED, ("  assign z = y[1];\n", "  assign {z, b[1]} = {y[1], 1'b0};\n"))
    found = design.read(netlist, "escaped_names", tt)
    assert found.net("z").name == "y[1]" and found.nets["b[1]"].constant == "0"


# receiver_fanout.v: line 3 declares the inputs, 5 the wire, 7 to 10 are u1, r1, u2 and u3
@pytest.mark.parametrize("change, line, message", [
    ((".A(n1), .Y(y)", ".A(n1) .Y(y)"), 9, "expected ',' or '\\)', found '.'"),
    (("INVx1_ASAP7_75t_R u2", "INVx9_ASAP7_75t_R u2"), 9, "unknown cell 'INVx9_ASAP7_75t_R'"),
    ((".Y(y)", ".Y(n1)"), 9, r"net n1 has two drivers, u1/Y \(line 7\) and u2/Y"),
    ((".B(n1)", ".C(n1)"), 10, "cell 'NAND2xp5_ASAP7_75t_R' has no pin 'C'"),
    (("  wire n1;\n", "  wire n1;\n  reg held;\n"), 6, "cannot read statement 'reg held ;'"),
    ((".A(a)", ".A(x)"), 7, "net 'x' is not declared"),
    ((".Y(y)", ".Y(1'b0)"), 9, "output u2/Y is tied to a constant"),
    (("input clk, a, b;", "inout clk; input a, b;"), 3, "inout ports are not read"),
    (("  wire n1;\n", "  wire n1;\n  always @(posedge clk) n1 <= a;\n"), 6, "cannot read '@"),
    (("  wire n1;\n", "  wire n1;\n  assign n1 = a;\n"), 8, r"net a has two drivers, a \(line 3\) and u1/Y"),
    ((".A(a)", ".A({a, b})"), 7, "pin u1/A is one bit and is given 2"),
])
def test_reader_fails_with_the_line(tmp_path, tt, change, line, message):
    netlist = edited(tmp_path, FANOUT, change)
    with pytest.raises(design.DesignError, match=f"receiver_fanout.v:{line}: ({message})"):
        design.read(netlist, "receiver_fanout", tt)


@pytest.mark.parametrize("change, message", [
    (("endmodule", ""), "file ends inside a module"),
    (("module receiver_fanout", "module other"), r"no module receiver_fanout \(found other\)"),
    (("  wire n1;\n", "  wire n1; /* open\n"), "comment never closed"),
])
def test_reader_fails_on_a_broken_file(tmp_path, tt, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.read(edited(tmp_path, FANOUT, change), "receiver_fanout", tt)


def test_reader_fails_on_a_missing_file(tmp_path, tt):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.read(tmp_path / "none.v", "top", tt)
