import shutil
from collections.abc import Mapping
from pathlib import Path

import numpy
import pytest

from gull_trace import kit, library, receivers as receiver_models

CASES = Path(__file__).parent / "cases"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
INVERTER = f"INVx1{kit.SUFFIX}"
NAND = f"NAND2xp5{kit.SUFFIX}"
TT = Path(__file__).parents[1] / "liberty" / "gull_asap7_tt.lib"


# APPROX GUARD
# pytest.approx keeps an absolute tolerance of 1e-12 even when rel is given, which passes almost any figure in
# farads, seconds, joules or watts, so an expected value this small must come with its own abs
SMALLEST_WITHOUT_ABS = 1e-9
_approx = pytest.approx


def guarded_approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        values = list(expected.values()) if isinstance(expected, Mapping) else expected
        magnitudes = numpy.abs(numpy.asarray(values, dtype=complex)).ravel()
        if magnitudes.size and magnitudes.min() < SMALLEST_WITHOUT_ABS:
            raise ValueError(f"approx of {magnitudes.min():.3g} without abs: compare in ps, fF, fJ or pW, or give abs")
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = guarded_approx


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


@pytest.fixture(scope="session")
def tt():
    """Our committed tt library, as the net generator and the writers read it."""
    return library.load(TT)


@pytest.fixture(scope="session")
def receivers():
    return receiver_models.load(Path(__file__).parent.parent / "liberty" / "receivers_tt.json")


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
