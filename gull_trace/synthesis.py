import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

from . import opensta
from .write import names

PICO = opensta.PICO
INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


class SynthesisError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Mapping:
    netlist: Path
    cells: list  # cell types instantiated, each once


@dataclasses.dataclass(frozen=True)
class RegisterPath:
    startpoint: str  # clock pin of the launching register
    endpoint: str  # data pin of the capturing register
    start_cell: str
    end_cell: str
    arrival: float  # s, at the endpoint
    slack: float  # s


# MAPPING
def cell_types(netlist):
    found = (match.group(1) for match in INSTANCE.finditer(Path(netlist).read_text()))
    return sorted({name.lstrip("\\") for name in found if name not in names.KEYWORDS})


def map_design(design, liberty, top, folder):
    """Maps design (SystemVerilog or Verilog) onto the cells of liberty with Yosys, in folder."""
    design, liberty, folder = Path(design).resolve(), Path(liberty).resolve(), Path(folder).resolve()
    if not shutil.which("yosys"):
        raise SynthesisError("Yosys (yosys) is not installed")
    for path, what in ((design, "design file"), (liberty, "Liberty file")):
        if not path.is_file():
            raise SynthesisError(f"{path}: no such {what}")
    folder.mkdir(parents=True, exist_ok=True)

    netlist = folder / f"{top}.v"
    netlist.unlink(missing_ok=True)

    # SCRIPT
    # read_slang keeps the quotes of a .ys script as part of the file name, so the Tcl form carries the paths
    word = opensta.tcl_word
    commands = [f"read_slang {word(design)}", f"synth -top {word(top)}", f"dfflibmap -liberty {word(liberty)}",
                f"abc -liberty {word(liberty)}", "opt_clean", f"write_verilog -noattr -noexpr {word(netlist)}"]
    (folder / "map.tcl").write_text("".join(f"yosys {command}\n" for command in commands))

    # RUN
    done = subprocess.run(["yosys", "-q", "-c", "map.tcl", "-l", "yosys.log"], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode:
        log = folder / "yosys.log"
        output = log.read_text() if log.is_file() else done.stdout + done.stderr
        errors = dict.fromkeys(line for line in output.splitlines() if line.startswith(("ERROR", "ABC: Error")))
        shown = "\n".join(errors) or output[-2000:]
        raise SynthesisError(f"Yosys in {folder} (exit status {done.returncode}):\n{shown}")
    if not netlist.is_file():
        raise SynthesisError(f"Yosys in {folder} wrote no {netlist.name}")
    return Mapping(netlist, cell_types(netlist))


# TIMING
def register_path(folder, liberty, netlist, top, clock="clk", period=1e-9):
    """The worst setup path from a register's clock pin to a register's data pin, with one ideal clock on the
    clock port."""
    folder = Path(folder).resolve()
    result = folder / "register_path.txt"
    result.unlink(missing_ok=True)
    variables = {"liberty": Path(liberty).resolve(), "netlist": Path(netlist).resolve(), "top": top,
                 "clock": clock, "period": period / PICO, "result": result}
    opensta.run("register_path.tcl", variables, folder)
    if not result.is_file():
        raise opensta.StaError(f"OpenSTA in {folder} wrote no {result.name}")
    found = dict(line.split(maxsplit=1) for line in result.read_text().splitlines() if " " in line.strip())
    missing = [field.name for field in dataclasses.fields(RegisterPath) if field.name not in found]
    if missing:
        raise opensta.StaError(f"{result}: no {', '.join(missing)}")
    try:
        times = {name: float(found[name]) * PICO for name in ("arrival", "slack")}
    except ValueError as error:
        raise opensta.StaError(f"{result}: {error}") from None
    return RegisterPath(found["startpoint"], found["endpoint"], found["start_cell"], found["end_cell"], **times)
