import re

from ..rc import NetError

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri",
            "always", "begin", "end", "initial", "parameter", "specify", "endspecify"}
CLOCK_PORT = "clk"
CLOCK_PIN = "CLK"


def check(found):
    """Tree names become net and instance names in Verilog, SPEF and SDF, so they must be plain identifiers."""
    for name in [found.name] + [tree.name for tree in found.trees]:
        if not IDENTIFIER.match(name) or name in KEYWORDS:
            raise NetError(f"net {found.name}: '{name}' is not a plain identifier, so it cannot name a Verilog net")


def module(found):
    return found.name


def driver(tree):
    return f"d_{tree.name}"


def receiver(tree, index):
    return f"r_{tree.name}_{index + 1}"


def input_port(tree):
    return f"in_{tree.name}"


def output_port(tree, index):
    return f"out_{tree.name}_{index + 1}"


def driver_pin(tree, library, divider="/"):
    output, _, _ = library.output(tree.root.cell, tree.root.input_pin)
    return f"{driver(tree)}{divider}{output.name}"


def sink_pin(tree, index, divider="/"):
    return f"{receiver(tree, index)}{divider}{tree.sinks[index].pin}"
