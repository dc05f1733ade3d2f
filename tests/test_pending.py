import re

import pytest

from conftest import PENDING, listed_miss, pending_rows

TESTS = PENDING.parents[1] / "tests"
KEY = "gull-trace:crosscheck:INVx1_ASAP7_75t_R/A/fall_capacitance"


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# CROSS-CHECKS\n{KEY}   0.59 fF against 0.61 fF, 3% low\n\n")
    return path


# HELPER
def test_listed_miss_takes_its_reason_from_the_row(pending):
    mark = listed_miss(KEY, ValueError, pending)
    assert mark.kwargs["strict"] is True
    assert mark.kwargs["raises"] is ValueError
    assert mark.kwargs["reason"] == f"{KEY} 0.59 fF against 0.61 fF, 3% low"


def test_miss_without_a_row_fails(pending):
    with pytest.raises(LookupError, match="no row"):
        listed_miss(KEY.replace("fall", "rise"), ValueError, pending)


def test_row_without_a_reason_fails(pending):
    pending.write_text(f"{KEY}\n")
    with pytest.raises(ValueError, match="has no reason"):
        pending_rows(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending_rows(tmp_path / "pending")


# THE PROJECT'S OWN LIST
def test_every_xfail_stands_in_the_pending_list():
    # a strict xfail written by hand would carry a miss that the list does not show
    sources = {path.name: path.read_text() for path in TESTS.glob("test_*.py")}
    assert not [name for name, text in sources.items() if re.search(r"mark\.xfail|\bxfail\(", text)]


def test_every_crosscheck_row_names_a_test():
    sources = "\n".join(path.read_text() for path in TESTS.glob("test_*.py"))
    keys = [key for key in pending_rows() if key.startswith("gull-trace:crosscheck:")]
    assert [key for key in keys if f'"{key}"' not in sources] == []
