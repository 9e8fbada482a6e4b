import numpy as np
import pytest

from mootrim.calib import (balance_shortfall, code_events, code_wander, decision_samples, decode_code,
                           lock_margin, settle_cycles, window_delays)
from mootrim.errors import MeasureError

PERIOD = 2e-9
VDD = 1.8


def bit_waves(codes, bits=6):
    return [np.where((np.asarray(codes) >> bit) & 1, VDD, 0.0) for bit in range(bits)]


def test_decode_is_lsb_first():
    codes = np.array([0, 1, 32, 45, 63, 2])
    np.testing.assert_array_equal(decode_code(bit_waves(codes), VDD), codes)


def test_decode_uses_half_supply():
    bits = [np.array([0.85, 0.95]), np.array([1.0, 0.8])]
    np.testing.assert_array_equal(decode_code(bits, VDD), [2, 1])


def test_decode_reads_the_sub_step():
    codes = np.array([0, 1, 2, 4, 7, 6, 3])
    np.testing.assert_array_equal(decode_code(bit_waves(codes, bits=3), VDD), codes)


def test_decode_rejects_bad_input():
    with pytest.raises(ValueError):
        decode_code([], VDD)
    with pytest.raises(ValueError):
        decode_code([np.zeros(3), np.zeros(4)], VDD)


def test_events_mark_each_change():
    t = np.arange(8) * 1e-9
    code = np.array([32, 32, 48, 48, 40, 40, 40, 44])
    times, values = code_events(t, code)
    np.testing.assert_allclose(times, [0, 2e-9, 4e-9, 7e-9])
    np.testing.assert_array_equal(values, [32, 48, 40, 44])


def test_events_drop_skew_glitches():
    t = np.array([0, 1e-9, 1.01e-9, 1.02e-9, 3e-9])
    code = np.array([31, 31, 63, 32, 32])
    times, values = code_events(t, code)
    np.testing.assert_allclose(times, [0, 1.02e-9])
    np.testing.assert_array_equal(values, [31, 32])


def test_events_merge_a_glitch_between_equal_codes():
    t = np.array([0, 1e-9, 1.02e-9, 1.04e-9, 2e-9])
    code = np.array([31, 31, 0, 31, 31])
    times, values = code_events(t, code)
    np.testing.assert_allclose(times, [0])
    np.testing.assert_array_equal(values, [31])


def test_events_reject_bad_input():
    with pytest.raises(ValueError):
        code_events([], [])
    with pytest.raises(ValueError):
        code_events([0, 1e-9], [3])


def test_settle_counts_from_release_to_lock_when_code_is_settled():
    events = (np.array([0, 20e-9, 40e-9]), np.array([32, 48, 45]))
    assert settle_cycles(events, 2e-9, 122e-9, 45, PERIOD) == pytest.approx(60.0)


def test_settle_counts_late_entry_into_band():
    events = (np.array([0, 100e-9, 150e-9, 170e-9]), np.array([32, 44, 49, 46]))
    assert settle_cycles(events, 10e-9, 122e-9, 45, PERIOD) == pytest.approx(80.0)


def test_settle_fails_when_code_ends_away():
    events = (np.array([0, 100e-9]), np.array([32, 50]))
    with pytest.raises(MeasureError, match="^code away from the final code"):
        settle_cycles(events, 0, 50e-9, 45, PERIOD)
    with pytest.raises(ValueError):
        settle_cycles(events, 60e-9, 50e-9, 50, PERIOD)


@pytest.mark.parametrize("code, margin", [(0, 0), (4, 4), (59, 4), (63, 0), (31, 31), (32, 31)])
def test_lock_margin(code, margin):
    assert lock_margin(code) == margin


def test_lock_margin_rejects_outside():
    with pytest.raises(ValueError):
        lock_margin(64)
    with pytest.raises(ValueError):
        lock_margin(-1)


def test_wander_counts_moves_after_lock_only():
    lock = 120e-9
    end = lock + 3 * 64 * PERIOD
    events = (np.array([0, 50e-9, 100e-9, 300e-9, 500e-9]), np.array([32, 16, 45, 46, 44]))
    assert code_wander(events, lock, end, PERIOD) == 2
    events = (np.array([0, 100e-9, 300e-9, 500e-9]), np.array([32, 44, 46, 45]))
    assert code_wander(events, lock, end, PERIOD) == 2


def test_wander_ignores_moves_after_end():
    lock = 0.0
    end = 3 * 64 * PERIOD
    events = (np.array([0, 10e-9, end + 1e-9]), np.array([40, 41, 50]))
    assert code_wander(events, lock, end, PERIOD) == 1


def test_wander_needs_three_hold_intervals():
    events = (np.array([0.0]), np.array([40]))
    with pytest.raises(MeasureError, match="^run too short for wander"):
        code_wander(events, 0.0, 3 * 64 * PERIOD - 1e-9, PERIOD)
    assert code_wander(events, 0.0, 3 * 64 * PERIOD, PERIOD) == 0


def test_window_delays_average_the_last_clean_edges():
    t_in = np.arange(24) * PERIOD
    delay = np.where(t_in < 12 * PERIOD, 1.1 * PERIOD, 2.1 * PERIOD)
    delay[12] = 1.6 * PERIOD
    windows = [(0.2 * PERIOD, 12 * PERIOD, 12 * PERIOD), (12.2 * PERIOD, 20 * PERIOD, 40 * PERIOD)]
    np.testing.assert_allclose(window_delays(t_in, delay, windows), [1.1 * PERIOD, 2.1 * PERIOD])


def test_window_delays_drop_edges_still_in_flight():
    t_in = np.arange(12) * PERIOD
    delay = np.where(t_in < 6 * PERIOD, 1.5 * PERIOD, 2.1 * PERIOD)
    # edge 5 leaves after the code change at 6 periods and reads both codes
    delay[5] = 1.7 * PERIOD
    got = window_delays(t_in, delay, [(0, 6 * PERIOD, 6 * PERIOD)], keep=3)
    np.testing.assert_allclose(got, [1.5 * PERIOD])


def test_window_delays_fail_on_short_window():
    t_in = np.arange(10) * PERIOD
    with pytest.raises(MeasureError, match="^too few clean edges: 3 in the window"):
        window_delays(t_in, np.full(10, 1e-9), [(0, 3 * PERIOD, 3 * PERIOD)])
    with pytest.raises(MeasureError, match="^too few clean edges: 3 in the window from 0 to 12 ns"):
        window_delays(t_in, np.full(10, 3.5 * PERIOD), [(0, 6 * PERIOD, 6 * PERIOD)])
    with pytest.raises(ValueError):
        window_delays(t_in, np.full(9, 1e-9), [(0, 6 * PERIOD, 6 * PERIOD)])


# DECISIONS AFTER THE LAST MOVE

def test_decisions_are_read_half_an_interval_after_their_clock():
    t = np.arange(0, 100e-9, 10e-12)
    rises = 3e-9 + 16e-9 * np.arange(6)         # 3, 19, 35, 51, 67, 83 ns
    index = decision_samples(t, rises, after=20e-9)
    np.testing.assert_allclose(t[index], [43e-9, 59e-9, 75e-9, 91e-9], atol=20e-12)


def test_decision_at_the_move_is_not_after_it():
    t = np.arange(0, 100e-9, 10e-12)
    rises = 3e-9 + 16e-9 * np.arange(6)
    # the code moves 100 ps after the cal_clk edge that decided it
    index = decision_samples(t, rises, after=19.1e-9)
    np.testing.assert_allclose(t[index], [43e-9, 59e-9, 75e-9, 91e-9], atol=20e-12)
    assert decision_samples(t, rises, after=18.9e-9).size == 5


def test_decision_read_past_the_end_is_left_out():
    t = np.arange(0, 90e-9, 10e-12)
    rises = 3e-9 + 16e-9 * np.arange(6)
    assert decision_samples(t, rises, after=0.0).size == 5


def test_decisions_need_a_clock():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(MeasureError, match="^too few measurements"):
        decision_samples(t, [3e-9], after=0.0)
    with pytest.raises(MeasureError):
        decision_samples(t, [], after=0.0)


def test_dither_after_eight_decisions_is_balance():
    assert balance_shortfall([0, 1, 0, 1, 0, 1, 0, 1]) is None
    assert balance_shortfall([1, 1, 1, 1, 1, 1, 1, 0]) is None
    assert balance_shortfall([0, 1, 1, 1, 1, 1, 1, 1, 0, 1]) is None


def test_seven_decisions_are_not_enough():
    # a code that walks moves again on the eighth agreeing decision
    assert balance_shortfall([0, 1, 0, 1, 0, 1, 0]) == "only 7 decisions after the last code move, need 8"
    assert balance_shortfall([]) == "only 0 decisions after the last code move, need 8"
    assert balance_shortfall([1]) == "only 1 decision after the last code move, need 8"


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_sub_step_is_not_balance(level):
    assert balance_shortfall([level] * 9) == (
        f"fine0 stays at {level} over the last 8 of the 9 decisions after the last code move")


@pytest.mark.parametrize("climb", [[0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1], [1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0]])
def test_sub_step_parked_at_its_end_is_not_balance(climb):
    # the sub-step toggles on its way to the end of the DAC, then stays
    assert balance_shortfall(climb).startswith(f"fine0 stays at {climb[-1]} over the last 8 of the 11 ")
