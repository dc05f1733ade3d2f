import shutil
from pathlib import Path

import pytest

from gull_trace import kit

CASES = Path(__file__).parent / "cases"
INVERTER = f"INVx1{kit.SUFFIX}"
NAND = f"NAND2xp5{kit.SUFFIX}"


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


@pytest.fixture
def decks():
    return CASES / "decks"


@pytest.fixture
def kit_root():
    try:
        return kit.root()
    except kit.KitError as error:
        pytest.fail(str(error))


@pytest.fixture
def ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")


@pytest.fixture
def opensta():
    if not shutil.which("sta"):
        pytest.fail("OpenSTA is not installed")
    return shutil.which("sta")
