import json
import shutil
import subprocess
from pathlib import Path

from .write import names, netlist

SCRIPTS = Path(__file__).parent / "sta"
PICO = 1e-12
PROPERTIES = ("arrival_max_rise", "arrival_max_fall", "arrival_min_rise", "arrival_min_fall", "slew_max_rise", "slew_max_fall")


class StaError(Exception):
    pass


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


def arrivals(folder, liberty, netlist, top, pins, input_slews, clock_slew=0.0, spef=None, sdf=None, parasitics=None):
    """Arrivals and slews (s) at each pin, by property name, with the given parasitics (parasitics: a Tcl file of
    reduced models)."""
    # OpenSTA runs inside folder, so the result path it is given must not be relative
    folder = Path(folder).resolve()
    result = folder / "arrivals.json"
    result.unlink(missing_ok=True)
    variables = {"liberty": Path(liberty).resolve(), "netlist": Path(netlist).resolve(), "top": top,
                 "spef": Path(spef).resolve() if spef else "", "sdf": Path(sdf).resolve() if sdf else "",
                 "parasitics": Path(parasitics).resolve() if parasitics else "",
                 "clock_slew": clock_slew / PICO,
                 "input_slews": " ".join(f"{port} {slew / PICO!r}" for port, slew in input_slews.items()),
                 "pins": " ".join(pins), "result": result}
    run("arrivals.tcl", variables, folder)
    if not result.exists():
        raise StaError(f"OpenSTA in {folder} wrote no {result.name}")
    try:
        found = json.loads(result.read_text())
    except json.JSONDecodeError as error:
        raise StaError(f"{result}: not valid JSON ({error.msg})") from None
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise StaError(f"{result}: no figures for {', '.join(missing)}")
    return {pin: {name: None if value is None else value * PICO for name, value in found[pin].items()} for pin in pins}


def net_pins(found, library):
    """The driver pin and every receiver pin of each tree, in OpenSTA's hierarchy."""
    return [pin for tree in found.trees
            for pin in [names.driver_pin(tree, library)] + [names.sink_pin(tree, index) for index in range(len(tree.sinks))]]


def net_arrivals(found, library, liberty, folder, command, spef=None, sdf=None, parasitics=None):
    """Writes the netlist of a coupled set and times it with the given parasitics; each driver input switches at 0
    with its root's input slew, and a clocked driver takes its slew from the clock."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{names.module(found)}.v"
    verilog.write_text(netlist.write(found, library, command))
    clock = [tree.root.input_slew for tree in found.trees if tree.root.input_pin == names.CLOCK_PIN]
    if len(set(clock)) > 1:
        raise StaError(f"net {found.name}: clocked drivers with unequal clock slews share one clock port")
    slews = {names.input_port(tree): tree.root.input_slew for tree in found.trees if tree.root.input_pin != names.CLOCK_PIN}
    return arrivals(folder, liberty, verilog, names.module(found), net_pins(found, library), slews,
                    clock[0] if clock else 0.0, spef, sdf, parasitics)
