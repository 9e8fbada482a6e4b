import numpy as np
import pytest

from mootrim.edges import crossings, pair_after_marker, pair_by_index, pair_launches, transition_times
from mootrim.errors import MeasureError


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
    with pytest.raises(MeasureError, match="^extra output edges"):
        pair_by_index(t_in, np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9)
    with pytest.raises(MeasureError, match="^no output edges"):
        pair_by_index(t_in, [])
    with pytest.raises(MeasureError, match="^output stops early"):
        pair_by_index(np.arange(8) * 2e-9, [1e-9], pending=3)
    with pytest.raises(MeasureError, match="^output edge before its input edge"):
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
    with pytest.raises(MeasureError, match="^no complete output transition"):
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
    with pytest.raises(MeasureError, match="^marker pulse not found at the input"):
        pair_after_marker(t_in, t_in + 1e-9, 2e-9)
    marked = marked_clock()
    lost = np.delete(marked + 1e-9, 12)
    with pytest.raises(MeasureError, match="^lost pulses: delay jumps by \\+2 ns at input edge 9 \\(26 ns\\)"):
        pair_after_marker(marked, lost, 2e-9)
    with pytest.raises(MeasureError, match="^marker pulse not found at the output"):
        pair_after_marker(marked, marked[:3] + 1e-9, 2e-9)


def stepped_delays(step):
    """Marked clock whose delay steps by `step` after input edge 10."""
    t_in = marked_clock(count=30)
    delays = np.where(np.arange(t_in.size) < 10, 3.0e-9, 3.0e-9 + step)
    t_out = t_in + delays
    return t_in, t_out[t_out < t_in[-1]]


@pytest.mark.parametrize("step", [1.02e-9, -1.02e-9, 0.3e-9])
def test_code_step_of_half_a_period_is_no_lost_pulse(step):
    # 64 units at a full scale 2% long move the delay by 1.02 ns at 2 ns
    t_in, t_out = stepped_delays(step)
    paired, delays = pair_after_marker(t_in, t_out, 2e-9)
    assert delays[0] == pytest.approx(3.0e-9)
    assert delays[-1] == pytest.approx(3.0e-9 + step)


def test_extra_output_pulse_reads_as_a_jump_back():
    t_in = marked_clock(count=30)
    t_out = np.sort(np.append(t_in + 3.0e-9, 40.0e-9))
    with pytest.raises(MeasureError, match="^lost pulses: delay jumps by -"):
        pair_after_marker(t_in, t_out[t_out < t_in[-1]], 2e-9)


# REPLICA LAUNCHES

def launches(count=6, interval=16e-9):
    return 5e-9 + interval * np.arange(count)


def test_launch_delays_of_known_outputs():
    t_in = launches()
    delay = np.array([4.1, 4.2, 4.0, 4.3, 4.15, 4.05]) * 1e-9
    got_in, got = pair_launches(t_in, t_in + delay, 16e-9, 200e-9, "long")
    np.testing.assert_allclose(got_in, t_in)
    np.testing.assert_allclose(got, delay, rtol=1e-12)


def test_launch_ignores_output_edges_before_the_first_launch():
    t_in = launches()
    t_out = np.append(1e-9, t_in + 2e-9)
    _, got = pair_launches(t_in, t_out, 16e-9, 200e-9, "short")
    np.testing.assert_allclose(got, 2e-9)


def test_last_launch_in_flight_is_dropped():
    t_in = launches()
    t_out = t_in[:-1] + 4e-9
    got_in, got = pair_launches(t_in, t_out, 16e-9, t_in[-1] + 3e-9, "long")
    assert got.size == 5
    np.testing.assert_allclose(got_in, t_in[:-1])


@pytest.mark.parametrize("missing", [0, 2])
def test_missing_replica_output_fails(missing):
    t_in = launches()
    t_out = np.delete(t_in + 4e-9, missing)
    message = f"^replica output edge missing: long output never rose after launch {missing} "
    with pytest.raises(MeasureError, match=message):
        pair_launches(t_in, t_out, 16e-9, 200e-9, "long")


def test_last_launch_without_output_fails_once_its_interval_is_over():
    t_in = launches()
    t_out = t_in[:-1] + 4e-9
    with pytest.raises(MeasureError, match="^replica output edge missing: short output never rose after launch 5 "):
        pair_launches(t_in, t_out, 16e-9, t_in[-1] + 17e-9, "short")


def test_output_later_than_the_next_launch_fails():
    # a delay over one launch interval would pair each output with the wrong launch
    t_in = launches()
    with pytest.raises(MeasureError, match="^replica output edge missing"):
        pair_launches(t_in, t_in + 17e-9, 16e-9, 200e-9, "long")


def test_two_outputs_after_one_launch_fail():
    t_in = launches()
    t_out = np.sort(np.append(t_in + 4e-9, t_in[3] + 6e-9))
    with pytest.raises(MeasureError, match="^extra replica output edge: long output rose 2 times after launch 3 "):
        pair_launches(t_in, t_out, 16e-9, 200e-9, "long")


def test_no_launch_fails():
    with pytest.raises(MeasureError, match="^no launch"):
        pair_launches([], [1e-9], 16e-9, 200e-9, "long")
    with pytest.raises(ValueError):
        pair_launches(launches(), launches() + 1e-9, 0.0, 200e-9, "long")
