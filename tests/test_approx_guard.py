import pytest

from conftest import SMALLEST_WITHOUT_ABS, guarded_approx


def test_suite_approx_is_the_guarded_one():
    assert pytest.approx is guarded_approx


def test_small_value_just_past_bound_is_refused():
    assert 1.01e-9 == pytest.approx(1.01e-9)
    with pytest.raises(ValueError, match="without abs"):
        pytest.approx(0.99 * SMALLEST_WITHOUT_ABS)
    with pytest.raises(ValueError, match="without abs"):
        pytest.approx(-0.99 * SMALLEST_WITHOUT_ABS, rel=1e-12)


def test_zero_without_abs_is_refused():
    with pytest.raises(ValueError, match="without abs"):
        pytest.approx(0.0)
    assert 1e-16 == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("values", [[1.0, 3e-13], [3e-13, 1.0]])
def test_smallest_of_many_is_judged_in_either_order(values):
    with pytest.raises(ValueError, match="approx of 3e-13"):
        pytest.approx(values)
    with pytest.raises(ValueError, match="approx of 3e-13"):
        pytest.approx(dict(zip("ab", values)))


def test_explicit_abs_catches_a_factor_of_two():
    assert 1.0004e-12 == pytest.approx(1e-12, abs=1e-15)
    assert 2e-12 != pytest.approx(1e-12, abs=1e-15)
    assert 0.0 != pytest.approx(1e-12, abs=1e-15)


def test_garbled_expected_value_fails():
    with pytest.raises((TypeError, ValueError)):
        pytest.approx("1 ps")
