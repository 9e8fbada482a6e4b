import numpy as np
import pytest

from mootrim.linearity import (SPACED_CODES, carry_codes, carry_linearity, dnl_inl, weighted_delays, worst_abs,
                               worst_code, worst_edge, worst_entry)

STEP = 15.625e-12
ZERO = 2.6e-9
UNIT_WEIGHTS = STEP * 2.0 ** np.arange(7)


def line(weights, codes=None):
    """Delays keyed by code for a line whose units add exactly."""
    codes = range(128) if codes is None else codes
    built = weighted_delays(ZERO, weights, list(codes))
    return dict(zip(codes, built))


# SWEEP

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


# WORST PICKS

@pytest.mark.parametrize("values", [[0.3, -0.7], [-0.7, 0.3], [0.7, -0.3], [-0.3, 0.7]])
def test_worst_abs_takes_magnitude_in_any_order(values):
    assert worst_abs(values) == pytest.approx(0.7)
    assert values[worst_code(values)] in (0.7, -0.7)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_abs([])
    with pytest.raises(ValueError):
        worst_code([])
    with pytest.raises(ValueError):
        worst_entry({})


@pytest.mark.parametrize("rise, fall, edge", [(0.3, -0.7, "fall"), (-0.7, 0.3, "rise"), (0.7, 0.3, "rise"),
                                              (0.3, 0.7, "fall")])
def test_worst_edge_in_both_orders(rise, fall, edge):
    assert worst_edge(rise, fall) == (edge, pytest.approx(0.7))


def test_worst_edge_of_nan_fails():
    with pytest.raises(ValueError):
        worst_edge(0.3, np.nan)


@pytest.mark.parametrize("values, key", [({14: 0.1, 28: -0.4}, 28), ({14: -0.4, 28: 0.1}, 14)])
def test_worst_entry_in_both_orders(values, key):
    assert worst_entry(values) == (key, values[key])


# CARRY CLASSES

def test_carry_codes():
    assert carry_codes() == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]
    assert SPACED_CODES == (15, 31, 47, 63, 79, 95, 111, 127)


def test_ideal_weights_read_zero():
    result = carry_linearity(line(UNIT_WEIGHTS))
    assert result.lsb == pytest.approx(STEP)
    assert result.dnl < 1e-9
    assert result.inl < 1e-9
    assert result.miss < 1e-9


def test_known_weights_match_the_sweep_at_every_code():
    weights = UNIT_WEIGHTS * np.array([1.2, 0.9, 1.1, 0.97, 1.02, 0.99, 1.005])
    delays = line(weights)
    result = carry_linearity(delays)
    dnl, inl = dnl_inl([delays[code] for code in range(128)])
    for bit in range(7):
        assert result.carry_dnl[bit] == pytest.approx(dnl[2**bit], abs=1e-9)
        class_codes = [code for code in range(1, 128) if (code & -code) == 2**bit]
        np.testing.assert_allclose(dnl[class_codes], result.carry_dnl[bit], atol=1e-9)
    np.testing.assert_allclose(result.weight_inl, inl, atol=1e-9)
    assert result.dnl == pytest.approx(worst_abs(dnl), abs=1e-9)
    assert result.inl == pytest.approx(worst_abs(inl), abs=1e-9)
    assert result.miss < 1e-9


def test_known_weights_known_figures():
    # Bit 0 at 1.5 units: full scale 127.5 units, step into 1 is 1.5 units,
    # step into 2 is 0.5 units, step into 4 is 0.5 units too.
    weights = UNIT_WEIGHTS.copy()
    weights[0] *= 1.5
    result = carry_linearity(line(weights, sorted(set(carry_codes()) | set(SPACED_CODES))))
    lsb = 127.5 / 127
    assert result.lsb == pytest.approx(lsb * STEP)
    np.testing.assert_allclose(result.carry_dnl, np.array([1.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5]) / lsb - 1, atol=1e-9)
    assert result.measured_inl[1] == pytest.approx(1.5 / lsb - 1)
    assert result.measured_inl[2] == pytest.approx(2 / lsb - 2)
    assert result.worst_carry == 1


@pytest.mark.parametrize("bit", range(7))
def test_double_width_unit_reported_at_its_carry(bit):
    # One extra unit in bit j: the step into 2^j is two units, and every
    # carry above turns the extra unit off with the lower bits, so its step
    # is zero.
    weights = UNIT_WEIGHTS.copy()
    weights[bit] += STEP
    result = carry_linearity(line(weights))
    lsb = 128 / 127
    assert result.carry_dnl[bit] == pytest.approx(2 / lsb - 1, abs=1e-9)
    np.testing.assert_allclose(result.carry_dnl[bit + 1:], -1, atol=1e-9)
    np.testing.assert_allclose(result.carry_dnl[:bit], 1 / lsb - 1, atol=1e-9)
    assert result.dnl == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("bit", range(1, 7))
def test_doubled_bit_reported_at_its_carry(bit):
    weights = UNIT_WEIGHTS.copy()
    weights[bit] *= 2
    result = carry_linearity(line(weights))
    lsb = (127 + 2**bit) / 127
    assert result.carry_dnl[bit] == pytest.approx((2**bit + 1) / lsb - 1, abs=1e-9)
    assert np.argmax(result.carry_dnl) == bit
    np.testing.assert_allclose(result.carry_dnl[bit + 1:], (1 - 2**bit) / lsb - 1, atol=1e-9)


def test_double_width_msb_unit_is_the_worst_carry():
    weights = UNIT_WEIGHTS.copy()
    weights[6] += STEP
    result = carry_linearity(line(weights))
    assert result.worst_carry == 6
    assert result.carry_dnl[6] > 0.9


def test_weight_miss_known_answer():
    delays = line(UNIT_WEIGHTS)
    delays[47] += 0.3 * STEP
    delays[95] -= 0.1 * STEP
    result = carry_linearity(delays)
    assert result.weight_miss[47] == pytest.approx(0.3, abs=1e-6)
    assert result.weight_miss[95] == pytest.approx(-0.1, abs=1e-6)
    assert result.miss == pytest.approx(0.3, abs=1e-6)
    assert result.worst_miss_code == 47
    # The weights stay exact, so only the measured INL sees the spaced code.
    assert worst_abs(result.weight_inl) < 1e-9
    assert result.measured_inl[47] == pytest.approx(0.3, abs=1e-6)
    assert result.inl == pytest.approx(0.3, abs=1e-6)
    assert result.worst_inl_code == 47


def test_bow_shows_as_weight_miss_and_measured_inl():
    # A bow that the carries do not see: codes near mid-scale run long.
    codes = sorted(set(carry_codes()) | set(SPACED_CODES))
    delays = line(UNIT_WEIGHTS, codes)
    bowed = [code for code in SPACED_CODES if code not in carry_codes()]
    assert bowed == [47, 79, 95, 111]
    for code in bowed:
        delays[code] += 0.8 * STEP * np.sin(np.pi * code / 127)
    result = carry_linearity(delays)
    assert result.dnl < 1e-9
    assert result.miss == pytest.approx(0.8 * np.sin(np.pi * 79 / 127), abs=1e-6)
    assert result.worst_miss_code == 79
    assert result.inl == pytest.approx(result.miss, abs=1e-6)


def test_missing_code_fails():
    delays = line(UNIT_WEIGHTS)
    del delays[31]
    with pytest.raises(ValueError, match="31"):
        carry_linearity(delays)


def test_missing_spaced_code_fails():
    delays = line(UNIT_WEIGHTS)
    del delays[79]
    with pytest.raises(ValueError, match="79"):
        carry_linearity(delays)


def test_nan_delay_fails():
    delays = line(UNIT_WEIGHTS)
    delays[64] = np.nan
    with pytest.raises(ValueError):
        carry_linearity(delays)


def test_reversed_line_fails():
    delays = line(-UNIT_WEIGHTS)
    with pytest.raises(ValueError):
        carry_linearity(delays)
