import dataclasses
import json
import math
from pathlib import Path

FEMTO, PICO = 1e-15, 1e-12
FIELDS = ("c1", "r_r", "c2")  # F, ohm, F


class ReceiverError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Receiver:
    """A receiver pin as an RC model of its own charge: C1 at the pin, and C2 behind R_r."""
    near: float  # F, C1
    resistance: float  # ohm, R_r; 0 where C2 is 0
    far: float  # F, C2

    @property
    def total(self):
        return self.near + self.far

    @property
    def tau(self):
        return self.resistance * self.far

    def check(self, where):
        values = (self.near, self.resistance, self.far)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in values):
            raise ReceiverError(f"{where}: C1, R_r and C2 must be finite and not negative "
                                f"({', '.join(str(value) for value in values)})")
        if self.near <= 0:
            raise ReceiverError(f"{where}: C1 must be above 0")
        if (self.far > 0) != (self.resistance > 0):
            raise ReceiverError(f"{where}: C2 and R_r must both be 0 or both above 0")


class Receivers:
    """Receiver models by cell and pin, with the file they came from."""

    def __init__(self, pins, source="<receivers>"):
        self.pins = dict(pins)  # (cell, pin): Receiver
        self.source = source
        for (cell, pin), model in self.pins.items():
            model.check(f"{source}: {cell}/{pin}")

    def of(self, cell, pin):
        if (cell, pin) not in self.pins:
            raise ReceiverError(f"{self.source}: no receiver model for {cell}/{pin}")
        return self.pins[(cell, pin)]


def parse(text, source="<receivers>"):
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReceiverError(f"{source}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(document, dict) or not isinstance(document.get("pins"), dict) or not document["pins"]:
        raise ReceiverError(f"{source}: no 'pins' object with at least one pin")
    pins = {}
    for name, entry in document["pins"].items():
        cell, _, pin = name.rpartition("/")
        if not cell or not pin:
            raise ReceiverError(f"{source}: pin '{name}' is not CELL/PIN")
        if not isinstance(entry, dict) or any(field not in entry for field in FIELDS):
            raise ReceiverError(f"{source}: {name} needs {', '.join(FIELDS)}")
        values = [entry[field] for field in FIELDS]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise ReceiverError(f"{source}: {name}: {', '.join(FIELDS)} must be numbers")
        pins[(cell, pin)] = Receiver(*(float(value) for value in values))
    return Receivers(pins, source)


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReceiverError(f"{path}: cannot read: {error.strerror}") from None
    return parse(text, str(path))
