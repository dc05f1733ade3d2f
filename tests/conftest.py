import shutil
from pathlib import Path

import pytest

from gull_trace import kit, library

CASES = Path(__file__).parent / "cases"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
INVERTER = f"INVx1{kit.SUFFIX}"
NAND = f"NAND2xp5{kit.SUFFIX}"
TT = Path(__file__).parents[1] / "liberty" / "gull_asap7_tt.lib"


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


@pytest.fixture(scope="session")
def tt():
    """Our committed tt library, as the net generator and the writers read it."""
    return library.load(TT)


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


# LISTED MISSES
def pending_rows(path=PENDING):
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, *reason = line.split(maxsplit=1)
        if not reason:
            raise ValueError(f"{path}:{number}: {key} has no reason")
        rows[key] = reason[0].strip()
    return rows


def listed_miss(key, raises, path=PENDING):
    """A strict xfail whose reason is the key's row in signoff/pending.

    A miss with no row stops the collection, so a test cannot fall short without the list saying so."""
    rows = pending_rows(path)
    if key not in rows:
        raise LookupError(f"{key} is a listed miss with no row in {path}")
    return pytest.mark.xfail(raises=raises, strict=True, reason=f"{key} {rows[key]}")
