import dataclasses
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

from .library import LibraryError, load as load_library
from .write import design, names, netlist

SCRIPTS = Path(__file__).parent / "sta"
FEMTO, PICO = 1e-15, 1e-12
PROPERTIES = ("arrival_max_rise", "arrival_max_fall", "arrival_min_rise", "arrival_min_fall", "slew_max_rise", "slew_max_fall",
              "slew_min_rise", "slew_min_fall")
EDGES = ("rise", "fall")
ANALYSES = ("max", "min")
Y1_TOLERANCE = 1e-5  # relative, well above the single precision that OpenSTA keeps
SPEF_CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12}
PIN_CAP_INCLUDED = ("INPUT", "INPUT_ONLY", "INPUT_OUTPUT")  # every PIN_CAP value but NONE
ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])$")


class StaError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Spef:
    path: Path
    analysis: str | None = None  # max, min, or None for both
    pin_cap_included: bool = False

    def __post_init__(self):
        if self.analysis not in (None, *ANALYSES):
            raise StaError(f"{self.path}: unknown analysis '{self.analysis}' (max, min or None for both)")

    def options(self):
        return ([f"-{self.analysis}"] if self.analysis else []) + (["-pin_cap_included"] if self.pin_cap_included else [])


def tcl_word(value):
    text = str(value)
    if text and not any(character in text for character in "{}\\"):
        return "{" + text + "}"
    return '"' + "".join("\\" + character if character in '\\"$[]{}' else character for character in text) + '"'


def run(script, variables, folder):
    """Runs one of our Tcl scripts with its variables set, in folder.

    OpenSTA prints a warning and goes on, so any Error or Warning line in the output fails the run, as does a Tcl error,
    which the wrapper prints as an Error line."""
    if not shutil.which("sta"):
        raise StaError("OpenSTA (sta) is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set {name} {tcl_word(value)}" for name, value in variables.items()]
    lines += [f"if {{[catch {{source {tcl_word(SCRIPTS / script)}}} message]}} {{",
              '    puts "Error: $message"', "    exit 1", "}"]
    (folder / "run.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)
    complaints = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if done.returncode or complaints:
        shown = "\n".join(complaints[:10]) or output[-2000:]
        raise StaError(f"OpenSTA in {folder} (exit status {done.returncode}):\n{shown}")
    return output


def spef_reads(spef):
    """One path read for both analyses, or one Spef or a list of them, as a list of Spef in reading order."""
    if spef is None or spef == "":
        return []
    items = list(spef) if isinstance(spef, (list, tuple)) else [spef]
    return [item if isinstance(item, Spef) else Spef(Path(item)) for item in items]


def tcl_list(items):
    return " ".join(tcl_word(item) for item in items)


def spef_words(reads):
    """The scripts' spef_reads: each read as a list of its absolute path and its read_spef options."""
    return " ".join("{" + " ".join([tcl_word(Path(read.path).resolve())] + read.options()) + "}" for read in reads)


def pin_figures(folder, result, pins):
    """Each pin's figures (s) by property name, from the arrivals file a script wrote."""
    found = read_json(folder, result)
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise StaError(f"{result}: no figures for {', '.join(missing)}")
    return {pin: {name: None if value is None else value * PICO for name, value in found[pin].items()} for pin in pins}


def arrivals(folder, liberty, netlist, top, pins, input_slews, clock_slew=0.0, spef=None, sdf=None, parasitics=None,
             drivers=()):
    """Arrivals and slews (s) at each pin, by property name, with the given parasitics (spef: see spef_reads;
    parasitics: a Tcl file of reduced models).

    drivers holds (input pin, output pin) pairs. When parasitics are loaded, each of these drivers must have a reduced
    model in both edges and both analyses, timed with its pi model, and with SPEF files alone its y1 must be the one
    that its file holds with the load pins."""
    # OpenSTA runs inside folder, so the result path it is given must not be relative
    folder = Path(folder).resolve()
    result, reports = folder / "arrivals.json", folder / "drivers.json"
    result.unlink(missing_ok=True)
    reports.unlink(missing_ok=True)
    reads = spef_reads(spef)
    drivers = [tuple(pair) for pair in drivers]
    variables = {"liberty": Path(liberty).resolve(), "netlist": Path(netlist).resolve(), "top": top,
                 "spef_reads": spef_words(reads), "sdf": Path(sdf).resolve() if sdf else "",
                 "parasitics": Path(parasitics).resolve() if parasitics else "",
                 "clock_slew": clock_slew / PICO,
                 "input_slews": " ".join(f"{port} {slew / PICO!r}" for port, slew in input_slews.items()),
                 "pins": " ".join(pins), "properties": " ".join(PROPERTIES), "result": result,
                 "drivers": " ".join(pin for pair in drivers for pin in pair), "driver_result": reports}
    run("arrivals.tcl", variables, folder)
    figures = pin_figures(folder, result, pins)

    # REDUCED MODELS
    if drivers and (reads or parasitics):
        report = read_json(folder, reports)
        # a commands file read after the SPEF can replace any model, so the y1 check is for SPEF files alone
        files = [read_spef(read.path) for read in reads] if not parasitics else []
        found_library = load_library(liberty) if files else None
        for input_pin, output_pin in drivers:
            check_driver(output_pin, input_pin, report, list(zip(reads, files)), found_library, reports)
    return figures


def design_arrivals(folder, liberty, netlist, top, pins, clock="clk", period=1e-9, clock_slew=0.0, spef=None, nets=(),
                    input_slews=None):
    """Arrivals and slews (s) at pins of a mapped netlist, by property name, with one clock on its port and the given
    SPEF reads (see spef_reads); input_slews gives data ports an arrival of 0 and a transition (s).

    Pins and nets go by their OpenSTA names. The driver of each net of nets is checked as check_design_driver says."""
    folder = Path(folder).resolve()
    result, reports = folder / "arrivals.json", folder / "drivers.json"
    result.unlink(missing_ok=True)
    reports.unlink(missing_ok=True)
    reads = spef_reads(spef)
    if nets and not reads:
        raise StaError("nets to check were given with no SPEF read, so there is no reduced model to check")
    try:
        found_library = load_library(liberty)
        found = design.read(netlist, top, found_library)
        drivers = [(found.net(name).name, driver_of(found, name)) for name in nets]
    except (LibraryError, design.DesignError) as error:
        raise StaError(str(error)) from None

    slews = [item for port, slew in (input_slews or {}).items() for item in (port, repr(slew / PICO))]
    kinds = [item for _, driver in drivers for item in (driver.path, "port" if driver.is_port else "cell")]
    variables = {"liberty": Path(liberty).resolve(), "netlist": Path(netlist).resolve(), "top": top, "clock": clock,
                 "period": period / PICO, "clock_slew": clock_slew / PICO, "input_slews": tcl_list(slews),
                 "spef_reads": spef_words(reads), "pins": tcl_list(pins), "properties": " ".join(PROPERTIES),
                 "result": result, "drivers": tcl_list(kinds), "driver_result": reports}
    run("design.tcl", variables, folder)
    figures = pin_figures(folder, result, pins)

    # REDUCED MODELS
    if drivers:
        report = read_json(folder, reports)
        files = [(read, read_spef(read.path)) for read in reads]
        for net, driver in drivers:
            check_design_driver(driver, net, report, files, found_library, reports)
    return figures


def driver_of(found, name):
    net = found.net(name)
    if net.constant is not None:
        raise design.DesignError(f"{found.source}: net {name} is tied to {net.constant} and has no driver to check")
    if net.driver is None:
        raise design.DesignError(f"{found.source}: net {name} has no driver to check")
    return net.driver


def read_json(folder, path):
    if not path.exists():
        raise StaError(f"OpenSTA in {folder} wrote no {path.name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StaError(f"{path}: not valid JSON ({error.msg})") from None


# DRIVER CHECKS
def driver_entry(report, pin, source):
    entry = report.get(pin)
    if not isinstance(entry, dict) or not all(isinstance(entry.get(key), kind) for key, kind in
                                              (("net", str), ("models", dict), ("dcalc", dict))):
        raise StaError(f"{source}: no reduced model report for driver {pin}")
    return entry


def check_driver(pin, input_pin, report, files, found_library, source):
    """Fails on a driver with no reduced model in an edge and analysis, on an arc not timed with its pi model, and on a
    y1 read back that differs from its file's (files: (Spef, SpefFile) pairs; none skips the y1 check)."""
    entry = driver_entry(report, pin, source)
    models = reduced_models(pin, entry["models"], source)
    lumped = [arc for analysis in ANALYSES
              for arc in lumped_arcs(pin, {input_pin: None}, analysis, entry["dcalc"].get(analysis))]
    if lumped:
        raise StaError(lumped_message(pin, lumped))
    if files:
        for (edge, analysis), (near, _, far) in models.items():
            check_y1(pin, entry["net"], edge, analysis, near + far, files, found_library)


def check_design_driver(driver, net, report, files, found_library, source):
    """Fails on a driver (a design.Pin of net) with no reduced model in an edge and analysis, on an arc from any related
    pin not timed with its pi model, and on a y1 read back that differs from its file's."""
    pin = driver.path
    entry = driver_entry(report, pin, source)

    # the writer names each net as the netlist reader merges it, so OpenSTA must agree
    if design.unescaped(entry["net"]) != design.unescaped(net):
        raise StaError(f"{pin}: OpenSTA puts it on net {entry['net']}, and the netlist reader on {net}")
    models = reduced_models(pin, entry["models"], source)
    if not driver.is_port:
        try:
            inputs = related_pins(found_library, driver.cell, driver.name)
        except LibraryError as error:
            raise StaError(f"{pin}: {error}") from None
        lumped = [arc for analysis in ANALYSES
                  for arc in lumped_arcs(pin, {name: name for name in inputs}, analysis, entry["dcalc"].get(analysis))]
        if lumped:
            raise StaError(lumped_message(pin, lumped))
    for (edge, analysis), (near, _, far) in models.items():
        check_y1(pin, net, edge, analysis, near + far, files, found_library)


def related_pins(found_library, cell, pin):
    """The pins with a delay arc into an output, in the Liberty's order."""
    found = found_library.pin(cell, pin)
    related = [name for item, _, _ in found.timings for name in item.split()]
    if not related:
        raise LibraryError(f"{found_library.source}: {cell}/{pin} has no timing arc")
    return list(dict.fromkeys(related))


def lumped_message(pin, lumped):
    return (f"{pin} is timed lumped, without its pi model, in {', '.join(lumped)}, which OpenSTA does when the net's "
            f"capacitance is below its pins' Liberty capacitance for the edge")


def reduced_models(pin, models, source):
    """(near, resistance, far) in F and ohm by (edge, analysis), from what find_pi_elmore returned."""
    found = {}
    for edge in EDGES:
        for analysis in ANALYSES:
            values = models.get(f"{edge} {analysis}")
            if values == []:
                raise StaError(f"{pin} has no reduced model for the {edge} edge in {analysis} analysis")
            if (not isinstance(values, list) or len(values) != 3
                    or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)):
                raise StaError(f"{source}: {pin}: the {edge} {analysis} model is not three numbers ({values})")
            found[(edge, analysis)] = tuple(values)
    return found


def dcalc_arcs(text):
    """Each arc section of a report_dcalc: its heading, the output edge and whether it is timed with a pi model."""
    arcs = []
    for line in text.splitlines():
        heading = ARC.match(line.strip())
        if heading:
            arcs.append([heading.group(), "rise" if heading.group(4) == "^" else "fall", False])
        elif line.startswith("Pi model") and arcs:
            arcs[-1][2] = True
    return [tuple(arc) for arc in arcs]


def lumped_arcs(pin, inputs, analysis, text):
    """The arcs of one analysis that report_dcalc shows without a pi model, as 'edge analysis (heading)'.

    inputs maps each input that must reach both edges to its name in the arc headings, or to None for a report
    from that input alone."""
    if not isinstance(text, str):
        raise StaError(f"{pin}: no report_dcalc -{analysis} from {', '.join(inputs)}")
    arcs = dcalc_arcs(text)
    for input_pin, name in inputs.items():
        for edge in EDGES:
            if not any(name in (None, heading.split()[0]) and found_edge == edge for heading, found_edge, _ in arcs):
                raise StaError(f"{pin}: report_dcalc -{analysis} shows no arc from {input_pin} to a {edge} edge")
    return [f"{edge} {analysis} ({heading})" for heading, edge, timed in arcs if not timed]


def check_y1(pin, net, edge, analysis, read_back, files, found_library):
    holding = [(read, found) for read, found in files if read.analysis in (None, analysis) and found.net_key(net) is not None]
    if not holding:
        raise StaError(f"{pin}: no SPEF file read for {analysis} analysis holds its net {net}")

    # the file read last replaces the earlier ones
    read, found = holding[-1]
    expected = found.y1(net, pin, edge, found_library)
    if abs(read_back - expected) > Y1_TOLERANCE * expected:
        above = read_back > expected
        raise StaError(f"{pin}: y1 read back for the {edge} edge in {analysis} analysis is {read_back / FEMTO:.6g} fF, "
                       f"{'above' if above else 'below'} the {expected / FEMTO:.6g} fF that {read.path} holds with its "
                       f"pins, so the load pins are {'counted twice' if above else 'missing'} (read with"
                       f"{'' if read.pin_cap_included else 'out'} -pin_cap_included)")


# SPEF
@dataclasses.dataclass
class SpefNet:
    kind: str  # D_NET or R_NET
    line: int
    connections: list = dataclasses.field(default_factory=list)  # (line, words)
    capacitors: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class SpefFile:
    path: Path
    header: dict  # keyword to the words after it
    nets: dict
    plain_nets: dict | None = None  # unescaped name to the file's names

    def keyword(self, name):
        if name not in self.header or not self.header[name]:
            raise StaError(f"{self.path}: no {name} in the header")
        return self.header[name]

    def spelled(self, name):
        """An OpenSTA hierarchy name of a pin (instance/pin) as this file spells it."""
        divider, delimiter = self.keyword("*DIVIDER")[0], self.keyword("*DELIMITER")[0]
        instance, _, pin = name.rpartition("/")
        return instance.replace("/", divider) + delimiter + pin

    def net_name(self, name):
        return name.replace("/", self.keyword("*DIVIDER")[0])

    def net_key(self, name):
        """The file's own spelling of a net, which may escape characters that OpenSTA's name leaves bare."""
        spelled = self.net_name(name)
        if spelled in self.nets:
            return spelled
        if self.plain_nets is None:
            self.plain_nets = {}
            for key in self.nets:
                self.plain_nets.setdefault(design.unescaped(key), []).append(key)
        found = self.plain_nets.get(design.unescaped(spelled), [])
        if len(found) > 1:
            raise StaError(f"{self.path}: nets {' and '.join(found)} differ in their escapes alone, so {name} is ambiguous")
        return found[0] if found else None

    def capacitance_unit(self):
        words = self.keyword("*C_UNIT")
        try:
            scale = float(words[0])
        except ValueError:
            scale = math.nan
        if len(words) != 2 or not math.isfinite(scale) or scale <= 0 or words[1].upper() not in SPEF_CAPACITANCE_UNITS:
            raise StaError(f"{self.path}: cannot read *C_UNIT {' '.join(words)} (a number and FF or PF)")
        return scale * SPEF_CAPACITANCE_UNITS[words[1].upper()]

    def pins_included(self):
        flows = re.findall(r'"([^"]*)"', " ".join(self.header.get("*DESIGN_FLOW", [])))
        values = [flow.split()[1] for flow in flows if len(flow.split()) == 2 and flow.split()[0] == "PIN_CAP"]
        if len(values) != 1 or values[0] not in ("NONE", *PIN_CAP_INCLUDED):
            raise StaError(f"{self.path}: the header gives no PIN_CAP in *DESIGN_FLOW (NONE or {', '.join(PIN_CAP_INCLUDED)})")
        return values[0] != "NONE"

    def y1(self, net, driver, edge, found_library):
        """The total capacitance (F) of the driver's net as the file holds it, with each load pin's Liberty value for
        the edge where the header says PIN_CAP NONE. Couplings count in full, as OpenSTA grounds them."""
        key = self.net_key(net)
        if key is None:
            raise StaError(f"{self.path}: no net {self.net_name(net)}")
        found = self.nets[key]
        where = f"{self.path}:{found.line}: *{found.kind} {key}"
        if found.kind != "D_NET":
            raise StaError(f"{where}: only a *D_NET has the capacitances that the y1 check sums")

        # driver and loads
        # a driver named without an instance is an input port, and an output port is a load with no pin capacitance
        port = "/" not in driver
        spelled = driver if port else self.spelled(driver)
        kind, direction = ("*P", "I") if port else ("*I", "O")
        drivers = [words[1] for _, words in found.connections if words[0] == kind and len(words) > 2 and words[2] == direction]
        if design.unescaped(spelled) not in map(design.unescaped, drivers):
            raise StaError(f"{where}: *CONN has no driver {spelled}")
        loads = []
        for line, words in found.connections:
            if len(words) > 1 and design.unescaped(words[1]) == design.unescaped(spelled):
                continue
            if words[0] == "*P" and len(words) == 3 and words[2] == "O":
                continue
            if words[0] != "*I" or len(words) < 3 or words[2] != "I":
                raise StaError(f"{self.path}:{line}: *CONN entry '{' '.join(words)}' is not a cell input or an output "
                               "port, which the y1 check needs")
            if "*D" not in words[3:-1]:
                raise StaError(f"{self.path}:{line}: load {words[1]} has no *D cell")
            loads.append((line, words[1], words[words.index("*D", 3) + 1]))

        # capacitors
        unit = self.capacitance_unit()
        total = 0.0
        for line, words in found.capacitors:
            value = spef_number(words[-1]) if len(words) in (3, 4) and words[0].isdigit() else math.nan
            if not math.isfinite(value) or value < 0:
                raise StaError(f"{self.path}:{line}: cannot read *CAP entry '{' '.join(words)}'")
            total += value * unit

        # pins
        if not self.pins_included():
            delimiter = self.keyword("*DELIMITER")[0]
            for line, name, cell in loads:
                _, _, pin = name.rpartition(delimiter)
                try:
                    total += found_library.edge_capacitance(cell, pin, edge)
                except LibraryError as error:
                    raise StaError(f"{self.path}:{line}: load {name}: {error}") from None
        return total


def spef_number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def parse_spef(text, path):
    header, nets = {}, {}
    net = section = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("//", 1)[0].split()
        if not words:
            continue
        keyword = words[0]
        if keyword in ("*D_NET", "*R_NET"):
            if len(words) < 2:
                raise StaError(f"{path}:{number}: {keyword} with no net name")
            net, section = SpefNet(keyword[1:], number), None
            nets[words[1]] = net
        elif keyword == "*NAME_MAP":
            raise StaError(f"{path}:{number}: the y1 check does not read *NAME_MAP, so names must be written in full")
        elif keyword == "*END":
            net = None
        elif net is None:
            if not nets:
                header.setdefault(keyword, words[1:])
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = keyword
        elif section == "*CONN":
            net.connections.append((number, words))
        elif section == "*CAP":
            net.capacitors.append((number, words))
    return SpefFile(Path(path), header, nets)


def read_spef(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StaError(f"{path}: cannot read: {error.strerror}") from None
    return parse_spef(text, path)


# NETS
def net_pins(found, library):
    """The driver pin and every receiver pin of each tree, in OpenSTA's hierarchy."""
    return [pin for tree in found.trees
            for pin in [names.driver_pin(tree, library)] + [names.sink_pin(tree, index) for index in range(len(tree.sinks))]]


def net_drivers(found, library):
    """Each tree's driver input and output pin."""
    return [(f"{names.driver(tree)}/{tree.root.input_pin}", names.driver_pin(tree, library)) for tree in found.trees]


def net_arrivals(found, library, liberty, folder, command, spef=None, sdf=None, parasitics=None):
    """Writes the netlist of a coupled set and times it with the given parasitics; each driver input switches at 0
    with its root's input slew, and a clocked driver takes its slew from the clock. Every driver's reduced model is
    checked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{names.module(found)}.v"
    verilog.write_text(netlist.write(found, library, command))
    clock = [tree.root.input_slew for tree in found.trees if tree.root.input_pin == names.CLOCK_PIN]
    if len(set(clock)) > 1:
        raise StaError(f"net {found.name}: clocked drivers with unequal clock slews share one clock port")
    slews = {names.input_port(tree): tree.root.input_slew for tree in found.trees if tree.root.input_pin != names.CLOCK_PIN}
    return arrivals(folder, liberty, verilog, names.module(found), net_pins(found, library), slews,
                    clock[0] if clock else 0.0, spef, sdf, parasitics, net_drivers(found, library))
