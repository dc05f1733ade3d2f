import json
from pathlib import Path

from gull_trace import library

HERE = Path(__file__).parent
LIBERTY = HERE.parents[2] / "liberty" / "gull_asap7_tt.lib"
COMMAND = "python tests/cases/receivers/write_models.py"
PIN_SHARES = {"A": 0.4, "B": 0.3, "D": 0.25, "SE": 0.35, "SI": 0.2}  # of each pin's total behind R_r; clock pins hold none


def pins(found, share, resistance):
    """Every input pin at its larger edge capacitance, share(pin name) of it behind resistance."""
    models = {}
    for cell_name, cell in found.cells.items():
        for pin_name, pin in cell.pins.items():
            if pin.direction != "input":
                continue
            total = max(pin.rise_capacitance, pin.fall_capacitance)
            far = share(pin_name) * total
            models[f"{cell_name}/{pin_name}"] = {"c1": total - far, "r_r": resistance if far else 0.0, "c2": far}
    return models


def write(name, about, models):
    document = {"about": [about, f"written by {COMMAND}"], "pins": models}
    (HERE / name).write_text(json.dumps(document, indent=1) + "\n")


def main():
    found = library.load(LIBERTY)
    write("ladder_thirds.json", "test input of the writer tests, not measured: each pin's C1 + C2 is the larger of its "
          "rise_capacitance and fall_capacitance in liberty/gull_asap7_tt.lib, with a third of it behind 10 kohm",
          pins(found, lambda name: 1 / 3, 10e3))
    write("design_pins.json", "test input of the design SPEF tests, not measured: each pin's C1 + C2 is the larger of "
          "its rise_capacitance and fall_capacitance in liberty/gull_asap7_tt.lib, with a share of it behind 5 kohm "
          "that depends on the pin name, and none on a clock pin",
          pins(found, lambda name: PIN_SHARES.get(name, 0.0), 5e3))


if __name__ == "__main__":
    main()
