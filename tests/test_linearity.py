import numpy as np
import pytest

from mootrim.linearity import dnl_inl, worst_abs, worst_code

STEP = 15.625e-12


def test_ideal_ramp_reads_zero():
    dnl, inl = dnl_inl(1e-9 + STEP * np.arange(128))
    assert worst_abs(dnl) < 1e-9
    assert worst_abs(inl) < 1e-9


def test_planted_double_step_reads_one_lsb():
    units = np.arange(128, dtype=float)
    units[64:] += 1.0
    dnl, inl = dnl_inl(1e-9 + STEP * units)
    assert dnl[64] == pytest.approx(1.0, abs=0.05)
    assert worst_code(dnl) == 64
    others = np.delete(dnl[1:], 63)
    assert worst_abs(others) < 0.05
    assert inl[64] == pytest.approx(0.5, abs=0.05)
    assert inl[63] == pytest.approx(-0.5, abs=0.05)


def test_narrow_step_is_negative():
    units = np.arange(16, dtype=float)
    units[5:] -= 0.5
    dnl, _ = dnl_inl(units * STEP)
    assert dnl[5] < -0.45
    assert worst_code(dnl) == 5


def test_bow_gives_known_inl():
    codes = np.arange(5, dtype=float)
    delays = codes + np.array([0.0, 0.3, 0.4, 0.3, 0.0])
    dnl, inl = dnl_inl(delays)
    np.testing.assert_allclose(inl, [0.0, 0.3, 0.4, 0.3, 0.0], atol=1e-12)
    np.testing.assert_allclose(dnl, [0.0, 0.3, 0.1, -0.1, -0.3], atol=1e-12)


def test_decreasing_or_short_input_fails():
    with pytest.raises(ValueError):
        dnl_inl(np.arange(10)[::-1])
    with pytest.raises(ValueError):
        dnl_inl([0.0, 1.0])
    with pytest.raises(ValueError):
        dnl_inl([0.0, np.nan, 2.0])


@pytest.mark.parametrize("values", [[0.3, -0.7], [-0.7, 0.3], [0.7, -0.3], [-0.3, 0.7]])
def test_worst_abs_takes_magnitude_in_any_order(values):
    assert worst_abs(values) == pytest.approx(0.7)
    assert values[worst_code(values)] in (0.7, -0.7)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_abs([])
    with pytest.raises(ValueError):
        worst_code([])
