import numpy as np
import pytest

from mootrim.whole import lock_figures, mean_power, output_figures, skew_code, skew_windows


def figures(data, vdd, wander=False):
    result = lock_figures(data, vdd, wander)
    result.update(output_figures(data, vdd, wander))
    return result

VDD = 1.8
PERIOD = 2e-9
STEP = 2e-12
D0 = 2.9e-9
LSB = PERIOD / 128 * 1.01     # full scale 1% long
CARRY = 0.3                   # extra LSB on the 63 to 64 step
RELEASE = 10.5e-9
LOCKED = RELEASE + 62 * PERIOD
WINDOW0 = RELEASE + 70.5 * PERIOD
RISE, FALL = 50e-12, 80e-12   # 0 to 100% output edges


def ramp(t, times, rise, fall, start_high=False):
    """Logic waveform switching at the given times, alternately up and down."""
    v = np.full(t.shape, VDD if start_high else 0.0)
    level = start_high
    for time in times:
        span = rise if not level else fall
        share = np.clip((t - time) / span, 0.0, 1.0)
        v = np.where(t >= time, (VDD * share) if not level else VDD * (1 - share), v)
        level = not level
    return v


def skew_at(time):
    k = (time - WINDOW0) / PERIOD
    if k < 8:
        return 0
    if k < 16:
        return 63
    if k < 24:
        return 64
    return 127


def delay_of(code):
    return D0 + code * LSB + (CARRY * LSB if code >= 64 else 0.0)


def table(code_steps, cycles=272):
    end = RELEASE + cycles * PERIOD
    t = np.arange(0.0, end, STEP)
    # pulse 2 is left out as the pairing marker, and pulse 0 is lost in the line
    rising = np.delete(np.arange(0.5e-9, end - 4 * PERIOD, PERIOD), 2)
    clock_times = np.sort(np.concatenate((rising, rising + PERIOD / 2)))
    out_times = np.sort(np.concatenate([[edge + delay_of(skew_at(edge)), edge + PERIOD / 2 + delay_of(skew_at(edge))]
                                         for edge in rising[1:]]))
    data = {"time": t}
    data["clk_in"] = ramp(t, clock_times, 20e-12, 20e-12)
    data["out"] = ramp(t, out_times, RISE, FALL)
    data["rst_n"] = ramp(t, [RELEASE], 50e-12, 50e-12)
    data["locked"] = ramp(t, [LOCKED], 50e-12, 50e-12)
    data["fine"] = ramp(t, [LOCKED + 8 * PERIOD, LOCKED + 24 * PERIOD], 50e-12, 50e-12)
    data["late"] = np.zeros_like(t)
    data["cal_clk"] = np.zeros_like(t)

    code = np.full(t.shape, 32)
    for time, value in code_steps:
        code[t >= time] = value
    for bit in range(6):
        data[f"dac{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)

    changes = WINDOW0 + PERIOD * np.array([8, 16, 24])
    data["code0"] = ramp(t, changes, 50e-12, 50e-12)
    data["code6"] = ramp(t, changes[1:2], 50e-12, 50e-12)
    data["vline#branch"] = np.full(t.shape, -1e-3)
    data["vrep#branch"] = np.full(t.shape, -0.25e-3)
    data["vbias#branch"] = np.full(t.shape, -0.1e-3)
    data["vdd#branch"] = np.full(t.shape, -0.2e-3)
    return data


# The step to 40 passes through 56 for 100 ps, as unequal output cells make it
SAR = [(RELEASE + 6 * PERIOD, 48), (RELEASE + 14 * PERIOD, 56), (RELEASE + 14 * PERIOD + 100e-12, 40), (RELEASE + 22 * PERIOD, 44),
       (RELEASE + 30 * PERIOD, 42), (RELEASE + 38 * PERIOD, 41), (RELEASE + 54 * PERIOD, 40)]


@pytest.fixture(scope="module")
def result():
    steps = SAR + [(LOCKED + 130 * PERIOD, 41), (LOCKED + 194 * PERIOD, 40)]
    return figures(table(steps), VDD, wander=True)


def test_full_scale_and_carry(result):
    assert result["fs_ns"] == pytest.approx((127 + CARRY) * LSB * 1e9, rel=1e-4)
    assert result["carry_dnl_lsb"] == pytest.approx((1 + CARRY) * 127 / (127 + CARRY) - 1, abs=1e-3)
    # both edges are timed at half swing, so the ramps add half their difference
    assert result["d0_ns"] == pytest.approx((D0 + (RISE - 20e-12) / 2) * 1e9, rel=1e-5)


def test_lock_figures(result):
    assert result["lock_code"] == 40
    assert result["sar_code"] == 40
    assert result["lock_margin"] == 23
    assert result["settle_cycles"] == pytest.approx(62, abs=0.01)
    assert result["code_wander"] == 1


def test_edge_takes_the_slower_of_rise_and_fall(result):
    assert result["edge_ps"] == pytest.approx(0.6 * FALL * 1e12, rel=1e-3)


def test_power_adds_the_supplies(result):
    assert result["power_line_mw"] == pytest.approx(1.8, rel=1e-9)
    assert result["power_mw"] == pytest.approx(1.55 * 1.8, rel=1e-9)


def test_fine_duty(result):
    assert result["fine_duty"] == pytest.approx(16 / 210, abs=0.01)


def test_code_move_inside_a_window_fails():
    steps = SAR + [(WINDOW0 + 11 * PERIOD, 41)]
    with pytest.raises(ValueError, match="moved"):
        figures(table(steps, cycles=100), VDD)


def test_short_run_cannot_show_wander():
    with pytest.raises(ValueError, match="periods after lock"):
        figures(table(SAR, cycles=120), VDD, wander=True)


def test_missing_vector_fails():
    data = table(SAR, cycles=100)
    del data["locked"]
    with pytest.raises(KeyError):
        figures(data, VDD)


def test_skew_code_pins():
    np.testing.assert_array_equal(skew_code([0, 1.8, 0, 1.8], [0, 0, 1.8, 1.8], VDD), [0, 63, 64, 127])


def test_windows_need_all_four_codes():
    t = np.arange(100) * 0.5e-9
    skew = np.where(t < 20e-9, 0, 127)
    with pytest.raises(ValueError, match="not found"):
        skew_windows(t, skew, PERIOD)


def test_mean_power_sign_and_size():
    t = np.linspace(0, 10e-9, 101)
    assert mean_power(t, np.full(t.shape, -2e-3), 1.8, 0, 10e-9) == pytest.approx(3.6e-3)
    with pytest.raises(ValueError):
        mean_power(t, np.zeros_like(t), 1.8, 0, 0.05e-9)


def test_settling_counts_a_walk_after_lock():
    steps = SAR + [(LOCKED + 64 * PERIOD, 41), (LOCKED + 128 * PERIOD, 42), (LOCKED + 192 * PERIOD, 43)]
    result = lock_figures(table(steps), VDD, wander=True)
    assert result["lock_code"] == 43
    assert result["settle_cycles"] == pytest.approx(62 + 128, abs=0.05)
    assert result["code_wander"] == 3


def test_lost_pulses_stop_only_the_clock_path():
    data = table(SAR)
    late = data["time"] > WINDOW0 + 20 * PERIOD
    data["out"] = np.where(late, 0.0, data["out"])
    assert lock_figures(data, VDD)["lock_code"] == 40
    with pytest.raises(ValueError):
        output_figures(data, VDD)
