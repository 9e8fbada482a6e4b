import numpy as np

from . import calib, edges

SKEW_CODES = (0, 63, 64, 127)
HOLD_PERIODS = 64
SUPPLIES = {"line": "vline#branch", "rep": "vrep#branch", "bias": "vbias#branch", "rest": "vdd#branch"}


def skew_code(code0, code6, vdd):
    """Skew code from the two pins that tell 0, 63, 64 and 127 apart."""
    low = np.asarray(code0) > vdd / 2
    high = np.asarray(code6) > vdd / 2
    return np.where(high, 64, 0) + np.where(low, 63, 0)


def skew_windows(t, skew, period, hold=8):
    """(start, end, exit_by, code) of the four skew-code windows, found from the pins.

    Edges enter a window from start to end and must leave the line before
    exit_by, the next change of the pins. The code-0 window is the last
    `hold` periods before the step to 63, and the code-127 window the first
    `hold` periods after the step to it.
    """
    changes = np.nonzero(np.diff(skew) != 0)[0] + 1
    starts = np.concatenate(([0], changes))
    ends = np.append(changes, skew.size - 1)
    segments = [(t[a], t[b], int(skew[a])) for a, b in zip(starts, ends) if t[b] - t[a] > period]
    codes = [segment[2] for segment in segments]
    for first in range(len(segments) - 3):
        if tuple(codes[first:first + 4]) == SKEW_CODES:
            found = segments[first:first + 4]
            windows = [(max(found[0][0], found[0][1] - hold * period), found[0][1], found[0][1], 0)]
            windows += [(start, end, end, code) for start, end, code in found[1:3]]
            start, end, code = found[3]
            windows.append((start, min(end, start + hold * period), end, code))
            return windows
    raise ValueError(f"skew code windows 0, 63, 64, 127 not found in {codes}")


def mean_power(t, current, vdd, start, end):
    """Mean power drawn from a supply whose source current is `current` (negative when it delivers)."""
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise ValueError("power interval holds too few samples")
    charge = np.trapezoid(current[inside], t[inside])
    return -vdd * charge / (t[inside][-1] - t[inside][0])


def lock_figures(data, vdd, wander=False):
    """Figures of the calibration loop, taken from the DAC code pins alone."""
    t = data["time"]
    half = vdd / 2
    clock = edges.crossings(t, data["clk_in"], half, "rise")
    if clock.size < 8:
        raise ValueError("too few clock edges")
    period = float(np.median(np.diff(clock)))
    release = edges.crossings(t, data["rst_n"], half, "rise")
    locked = edges.crossings(t, data["locked"], half, "rise")
    if release.size != 1:
        raise ValueError(f"reset released {release.size} times")
    if locked.size != 1:
        raise ValueError(f"locked rose {locked.size} times")
    release, locked = release[0], locked[0]

    # The logic's output cells differ by up to a few hundred ps, so codes
    # held for under a quarter period are passing states, not writes
    code = calib.decode_code([data[f"dac{bit}"] for bit in range(6)], vdd)
    events = calib.code_events(t, code, min_hold=period / 4)

    # The loop has settled on the code it holds at the end of the run
    final = int(events[1][-1])
    result = {
        "settle_cycles": calib.settle_cycles(events, release, locked, final, period),
        "lock_code": final,
        "lock_margin": calib.lock_margin(final),
        "sar_code": int(code[np.searchsorted(t, locked)]),
    }
    if wander:
        result["fine_duty"] = float(np.mean(data["fine"][t >= locked] > half))
        result["code_wander"] = calib.code_wander(events, locked, t[-1], period, HOLD_PERIODS)
    return result


def output_figures(data, vdd, wander=False):
    """Figures of the clock path, from the skew-code windows after lock."""
    t = data["time"]
    half = vdd / 2
    clock = edges.crossings(t, data["clk_in"], half, "rise")
    output = edges.crossings(t, data["out"], half, "rise")
    period = float(np.median(np.diff(clock)))
    locked = edges.crossings(t, data["locked"], half, "rise")[0]
    code = calib.decode_code([data[f"dac{bit}"] for bit in range(6)], vdd)

    # SKEW-CODE WINDOWS
    windows = skew_windows(t, skew_code(data["code0"], data["code6"], vdd), period)
    if windows[0][0] < locked:
        raise ValueError(f"windows start at {windows[0][0]:.4g} s, before lock at {locked:.4g} s")
    # The last clean edge of a window leaves at most a few periods after its end
    window_codes = []
    for start, end, exit_by, _ in windows:
        held = code[(t >= start) & (t <= min(exit_by, end + 4 * period))]
        if held.min() != held.max():
            raise ValueError(f"DAC code moved from {held.min()} to {held.max()} inside a window")
        window_codes.append(int(held[0]))
    if len(set(window_codes)) != 1:
        raise ValueError(f"DAC code differs between windows: {window_codes}")

    # Code pins settle within a fifth of a period of each change
    paired, delays = edges.pair_after_marker(clock, output, period)
    spans = [(start + 0.2 * period, end, exit_by) for start, end, exit_by, _ in windows]
    delay = dict(zip(SKEW_CODES, calib.window_delays(paired, delays, spans, keep=4)))
    full_scale = delay[127] - delay[0]
    lsb = full_scale / 127
    result = {
        "fs_ns": full_scale * 1e9,
        "fs_err_pct": (full_scale / (127 / 128 * period) - 1) * 100,
        "carry_dnl_lsb": abs((delay[64] - delay[63]) / lsb - 1.0),
        "d0_ns": delay[0] * 1e9,
        "window_code": window_codes[0],
    }

    # OUTPUT EDGE
    steady = t >= windows[3][0] + 3 * period
    result["edge_ps"] = 1e12 * max(
        edges.transition_times(t[steady], data["out"][steady], 0.2 * vdd, 0.8 * vdd, kind).max()
        for kind in ("rise", "fall"))

    # POWER AT CODE 127
    # Taken only here, because a line that loses pulses draws too little
    if wander:
        start = windows[3][0] + 8 * period
        end = start + period * np.floor((t[-1] - start) / period - 1)
        parts = {name: mean_power(t, data[column], vdd, start, end) for name, column in SUPPLIES.items()}
        for name, value in parts.items():
            result[f"power_{name}_mw"] = value * 1e3
        result["power_mw"] = sum(parts.values()) * 1e3
    return result
