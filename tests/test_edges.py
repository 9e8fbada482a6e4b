import numpy as np
import pytest

from mootrim.edges import crossings, pair_after_marker, pair_by_index, transition_times


def triangle():
    t = np.arange(9) * 1e-9
    v = np.array([0.0, 0.9, 1.8, 1.8, 0.6, 0.0, 0.0, 1.2, 1.8])
    return t, v


def test_rising_crossings_interpolate():
    t, v = triangle()
    np.testing.assert_allclose(crossings(t, v, 0.45, "rise"), [0.5e-9, 6.375e-9], rtol=1e-12)


def test_falling_crossings_interpolate():
    t, v = triangle()
    np.testing.assert_allclose(crossings(t, v, 0.9, "fall"), [3.75e-9], rtol=1e-12)


def test_sample_on_level_counts_once():
    t = np.arange(4) * 1e-9
    v = np.array([0.0, 0.9, 0.9, 1.8])
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise"), [1e-9])
    assert crossings(t, v, 0.9, "fall").size == 0


def test_bad_arguments_fail():
    t, v = triangle()
    with pytest.raises(ValueError):
        crossings(t, v, 0.9, "up")
    with pytest.raises(ValueError):
        crossings(t, v[:-1], 0.9, "rise")
    with pytest.raises(ValueError):
        crossings(t[::-1], v, 0.9, "rise")


def test_pairs_by_index():
    t_in = np.array([0.0, 2.0, 4.0, 6.0]) * 1e-9
    t_out = np.array([1.5, 3.7, 5.2]) * 1e-9
    np.testing.assert_allclose(pair_by_index(t_in, t_out), [1.5e-9, 1.7e-9, 1.2e-9])


def test_pairing_keeps_delays_over_one_period():
    t_in = np.arange(6) * 2e-9
    t_out = t_in[:3] + 4.4e-9
    np.testing.assert_allclose(pair_by_index(t_in, t_out), [4.4e-9] * 3)


def test_pairing_rejects_bad_counts_and_signs():
    t_in = np.array([0.0, 2.0, 4.0]) * 1e-9
    with pytest.raises(ValueError):
        pair_by_index(t_in, np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9)
    with pytest.raises(ValueError):
        pair_by_index(t_in, [])
    with pytest.raises(ValueError):
        pair_by_index(np.arange(8) * 2e-9, [1e-9], pending=3)
    with pytest.raises(ValueError, match="negative"):
        pair_by_index(t_in, np.array([1.0, 1.5, 5.0]) * 1e-9)


def ramp_pulse(rise, fall):
    t = np.array([0.0, 1.0, 1.0 + rise, 3.0, 3.0 + fall, 5.0]) * 1e-9
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return t, v


def test_transition_times_of_known_ramps():
    t, v = ramp_pulse(0.1, 0.25)
    np.testing.assert_allclose(transition_times(t, v, 0.36, 1.44, "rise"), [0.06e-9], rtol=1e-9)
    np.testing.assert_allclose(transition_times(t, v, 0.36, 1.44, "fall"), [0.15e-9], rtol=1e-9)


def test_transition_times_keep_rise_and_fall_apart():
    t, v = ramp_pulse(0.25, 0.1)
    np.testing.assert_allclose(transition_times(t, v, 0.36, 1.44, "rise"), [0.15e-9], rtol=1e-9)
    np.testing.assert_allclose(transition_times(t, v, 0.36, 1.44, "fall"), [0.06e-9], rtol=1e-9)


def test_transition_times_reject_bad_levels_and_flat_signals():
    t, v = ramp_pulse(0.1, 0.1)
    with pytest.raises(ValueError):
        transition_times(t, v, 1.44, 0.36, "rise")
    with pytest.raises(ValueError):
        transition_times(t, np.zeros_like(v), 0.36, 1.44, "rise")
    with pytest.raises(ValueError):
        transition_times(t, v, 0.36, 1.44, "both")


def marked_clock(count=20, gap=3):
    edges = np.arange(count) * 2e-9
    return np.delete(edges, gap)


def test_marker_pairs_delays_over_two_periods():
    t_in = marked_clock()
    t_out = t_in[1:] + 4.6e-9              # first pulse lost at start-up
    t_out = t_out[t_out < t_in[-1]]
    paired, delays = pair_after_marker(t_in, t_out, 2e-9)
    np.testing.assert_allclose(delays, 4.6e-9)
    assert paired[0] == pytest.approx(8e-9)


def test_marker_tells_one_period_apart():
    t_in = marked_clock()
    for delay in (3.1e-9, 5.1e-9):
        t_out = t_in + delay
        _, delays = pair_after_marker(t_in, t_out[t_out < t_in[-1] + 1e-9], 2e-9)
        np.testing.assert_allclose(delays, delay)


def test_marker_fails_without_gap_or_on_a_lost_pulse():
    t_in = np.arange(20) * 2e-9
    with pytest.raises(ValueError, match="missing input pulse"):
        pair_after_marker(t_in, t_in + 1e-9, 2e-9)
    marked = marked_clock()
    lost = np.delete(marked + 1e-9, 12)
    with pytest.raises(ValueError):
        pair_after_marker(marked, lost, 2e-9)
    with pytest.raises(ValueError, match="never reached"):
        pair_after_marker(marked, marked[:3] + 1e-9, 2e-9)
