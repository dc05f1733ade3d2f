import dataclasses
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    model: str
    vdd: float
    temp: float


# CORNERS
CORNERS = {
    "tt": Corner("tt", "models/ngspice/7nm_TT.pm", 0.70, 25),
    "ff": Corner("ff", "models/ngspice/7nm_FF.pm", 0.77, 0),
    "ss": Corner("ss", "models/ngspice/7nm_SS.pm", 0.63, 100),
}

KITS = {"asap7": "asap7"}
NETLIST = "netlist/asap7sc7p5t_28_R.sp"
OSDI = "models/osdi/bsimcmg.osdi"
LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
SUFFIX = "_ASAP7_75t_R"


def root(kit="asap7"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}: this machine has {', '.join(KITS)}")
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KITS[kit]
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed at {path}")
    return path


def corner(name, kit="asap7"):
    root(kit)
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r} of kit {kit}: {', '.join(CORNERS)}")
    return CORNERS[name]


def model_card(corner_name, kit="asap7"):
    path = root(kit) / corner(corner_name, kit).model
    if not path.is_file():
        raise KitError(f"model card {path} is missing")
    return path


def osdi(kit="asap7"):
    return root(kit) / OSDI


def write_spiceinit(folder, kit="asap7"):
    text = (f"osdi {osdi(kit)}\n" if kit else "") + "set num_threads=1\n"
    (Path(folder) / ".spiceinit").write_text(text)


# NETLIST ADAPTER
def _subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I):
        found[match[1]] = match[0]
    return found


_netlists = {}


def subcircuits(kit="asap7"):
    path = root(kit) / NETLIST
    if path not in _netlists:
        if not path.is_file():
            raise KitError(f"cell netlist {path} is missing")
        _netlists[path] = _subcircuits(path.read_text())
    return _netlists[path]


def adapt(text):
    # OSDI instances must start with N, and BSIM-CMG takes nfin, not W
    lines = []
    for line in text.split("\n"):
        if re.match(r"^M\w*\s", line):
            line = "N" + line
            line = re.sub(r"\s+W=\S+", "", line)
        lines.append(line)
    return "\n".join(lines)


def ports(cell, kit="asap7"):
    found = subcircuits(kit)
    if cell not in found:
        raise KitError(f"cell {cell} is not in {root(kit) / NETLIST}")
    return found[cell].split("\n", 1)[0].split()[2:]


def nodes(cell, kit="asap7"):
    """Every node inside a cell as ngspice names it under the cell's instance: the nets of the cell's own
    subcircuit, and the inner nodes of each parasitic subcircuit under its instance's name."""
    found = subcircuits(kit)
    if cell not in found:
        raise KitError(f"cell {cell} is not in {root(kit) / NETLIST}")

    def inside(text):
        # (nets, instances) of one subcircuit body, its continuation lines joined
        lines = re.sub(r"\n\+", " ", text).split("\n")
        ports = lines[0].split()[2:]
        nets, instances = set(), []
        for line in lines[1:]:
            if not re.match(r"^[MXRC]\S*\s", line, re.I):
                continue
            tokens = line.split()
            end = next((at for at, token in enumerate(tokens) if "=" in token or token.startswith("$")), len(tokens))
            if line[0] in "Xx":
                instances.append((tokens[0], tokens[end - 1]))
                nets.update(tokens[1:end - 1])
            elif line[0] in "Mm":
                nets.update(tokens[1:end - 1])
            else:
                nets.update(tokens[1:3])
        outside = {port.lower() for port in ports} | {"0"}
        return sorted(net for net in nets if net.lower() not in outside), instances

    nets, instances = inside(found[cell])
    names = list(nets)
    for instance, subcircuit in instances:
        if subcircuit not in found:
            raise KitError(f"cell {cell} instantiates {subcircuit}, which is not in {root(kit) / NETLIST}")
        names += [f"{instance}.{net}" for net in inside(found[subcircuit])[0]]
    return [name.lower() for name in names]


def extract_cell(cell, build, kit="asap7"):
    found = subcircuits(kit)
    if cell not in found:
        raise KitError(f"cell {cell} is not in {root(kit) / NETLIST}")
    parts = [body for name, body in found.items() if name.startswith(f"PM_{cell}%")]
    parts.append(found[cell])
    folder = Path(build) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    text = f"* {cell} from {NETLIST}, devices renamed for OSDI\n" + adapt("\n\n".join(parts)) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


# LEF AREA
def area(cell, flow_home=None):
    flow_home = Path(flow_home or os.environ.get("FLOW_HOME", ""))
    path = flow_home / LEF
    if not path.is_file():
        raise KitError(f"platform LEF {path} is missing (FLOW_HOME)")
    block = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", path.read_text(), re.M | re.S)
    match = block and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1], re.M)
    if not match:
        raise KitError(f"cell {cell} has no SIZE in {path}")
    return round(float(match[1]) * float(match[2]), 6)
