from dataclasses import dataclass

import numpy as np

from . import calib, edges, waves
from .errors import MeasureError

# Signal name and the table column that the decks write for it
COLUMNS = {
    "time": "time",
    "clk_in": "clk_in",
    "out": "out",
    "rst_n": "rst_n",
    "locked": "locked",
    "track": "track",
    "late": "late",
    "cal_clk": "cal_clk",
    **{f"dac{bit}": f"dac{bit}" for bit in range(6)},
    **{f"fine{bit}": f"fine{bit}" for bit in range(4)},
    "code0": "code0",
    "code6": "code6",
    "long_in": "long_in",
    "long_out": "long_out",
    "short_in": "short_in",
    "short_out": "short_out",
    "supply_rest": "vdd#branch",
    "supply_line": "vline#branch",
    "supply_rep": "vrep#branch",
    "supply_bias": "vbias#branch",
    "supply_logic": "vlogic#branch",
}
SUPPLIES = ("line", "rep", "bias", "logic", "rest")

SKEW_CODES = (0, 63, 64, 127)
HOLD_PERIODS = 64          # eight agreeing decisions, one every eight periods
LAUNCH_PERIODS = 8
BALANCE_DECISIONS = 8
DRIFT_LIMIT_PCT = 0.3


def load(path):
    """Signals of a whole-circuit table, under the names of COLUMNS."""
    table = waves.read_table(path, list(COLUMNS.values()))
    return {name: table[column] for name, column in COLUMNS.items()}


@dataclass
class Loop:
    period: float
    release: float
    locked: float
    code: np.ndarray       # 6-bit DAC code per sample
    fine: np.ndarray       # sub-step per sample
    events: tuple          # times and values of the 6-bit code
    last_move: float
    decisions: np.ndarray  # sample indices of the decisions after the last move


def loop_state(data, vdd):
    t = data["time"]
    half = vdd / 2
    clock = edges.crossings(t, data["clk_in"], half, "rise")
    if clock.size < 8:
        raise MeasureError("too few clock edges", f"clk_in rose {clock.size} times")
    period = float(np.median(np.diff(clock)))

    release = edges.crossings(t, data["rst_n"], half, "rise")
    if release.size != 1:
        raise MeasureError("reset release not found", f"rst_n rose {release.size} times, expected once")
    locked = edges.crossings(t, data["locked"], half, "rise")
    if locked.size != 1:
        raise MeasureError("lock not found", f"locked rose {locked.size} times, expected once")

    # The logic's output cells differ by up to a few hundred ps, so codes
    # held for under a quarter period are passing states, not writes
    code = calib.decode_code([data[f"dac{bit}"] for bit in range(6)], vdd)
    fine = calib.decode_code([data[f"fine{bit}"] for bit in range(4)], vdd)
    events = calib.code_events(t, code, min_hold=period / 4)
    last_move = float(events[0][-1])

    cal_rises = edges.crossings(t, data["cal_clk"], half, "rise")
    decisions = calib.decision_samples(t, cal_rises, last_move)
    return Loop(period, release[0], locked[0], code, fine, events, last_move, decisions)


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
    raise MeasureError("skew-code windows not found", f"codes 0, 63, 64, 127 not in the sequence {codes}")


def mean_power(t, current, vdd, start, end):
    """Mean power drawn from a supply whose source current is `current` (negative when it delivers)."""
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("power interval too short",
                           f"{np.count_nonzero(inside)} samples from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    charge = np.trapezoid(current[inside], t[inside])
    return -vdd * charge / (t[inside][-1] - t[inside][0])


def lock_figures(data, vdd, wander=False, loop=None):
    """Figures of the calibration loop, from the logic's pins alone.

    settle_cycles is returned as counted. Whether the run shows the loop at
    balance after it is decided in `figures`.
    """
    loop = loop or loop_state(data, vdd)
    t = data["time"]

    # The loop has settled on the code it holds at the end of the run
    final = int(loop.events[1][-1])
    result = {
        "settle_cycles": calib.settle_cycles(loop.events, loop.release, loop.locked, final, loop.period),
        "lock_code": final,
        "lock_margin": calib.lock_margin(final),
        "sar_code": int(loop.code[np.searchsorted(t, loop.locked)]),
        "decisions_after_move": int(loop.decisions.size),
    }
    if loop.decisions.size:
        fine = loop.fine[loop.decisions]
        result["fine_duty"] = float(np.mean(fine & 1))
        result["balance_code"] = float(np.mean(loop.code[loop.decisions] + fine / 8))

    track = edges.crossings(t, data["track"], vdd / 2, "rise")
    if track.size == 1:
        result["track_cycles"] = (track[0] - loop.release) / loop.period

    if wander:
        result["code_wander"] = calib.code_wander(loop.events, loop.locked, t[-1], loop.period, HOLD_PERIODS)
    return result


def replica_figures(data, vdd, loop=None):
    """Long minus short replica delay over the measurements after the last code move.

    It reads 100% of the period at an exact balance. Its difference from 100
    is the offset of the launch flops and the arbiter.
    """
    loop = loop or loop_state(data, vdd)
    t = data["time"]
    half = vdd / 2
    period = loop.period
    interval = LAUNCH_PERIODS * period
    rises = {name: edges.crossings(t, data[name], half, "rise")
             for name in ("long_in", "long_out", "short_in", "short_out")}

    long_launch, long_delay = edges.pair_launches(rises["long_in"], rises["long_out"], interval, t[-1], "long replica")
    short_launch, short_delay = edges.pair_launches(rises["short_in"], rises["short_out"], interval, t[-1],
                                                    "short replica")
    lead_launch, gap = edges.pair_launches(rises["long_in"], rises["short_in"], interval, t[-1], "short launch")
    wrong = np.nonzero(np.abs(gap - period) > period / 2)[0]
    if wrong.size:
        first = wrong[0]
        raise MeasureError("short launch not one period after the long one",
                           f"{gap[first] * 1e9:.4g} ns after the long launch at {lead_launch[first] * 1e9:.4g} ns")

    # One measurement is a long launch, the short launch after it and both
    # outputs. Only the last launch of the record can lack one, because
    # pair_launches fails on any other launch without an output.
    short_of = dict(zip(lead_launch, lead_launch + gap))
    short_delay_at = dict(zip(short_launch, short_delay))
    spans, zero = [], []
    for launch, delay in zip(long_launch, long_delay):
        short = short_of.get(launch)
        if launch <= loop.last_move or short not in short_delay_at:
            continue
        spans.append(delay - short_delay_at[short])
        zero.append(short_delay_at[short])
    if not spans:
        raise MeasureError("no replica measurement after the last code move",
                           f"last move at {loop.last_move * 1e9:.4g} ns")
    return {
        "replica_span_pct": 100 * float(np.mean(spans)) / period,
        "replica_d0_ns": float(np.mean(zero)) * 1e9,
    }


@dataclass
class ClockPath:
    windows: list          # (start, end, exit_by, skew code)
    window_code: int       # 6-bit DAC code held over the windows
    paired: np.ndarray     # input edges from the marker on
    delays: np.ndarray     # their delays through to the output
    delay: dict            # mean delay of each skew-code window


def clock_path(data, vdd, loop=None):
    """Input-to-output delays and the four skew-code windows after lock."""
    loop = loop or loop_state(data, vdd)
    t = data["time"]
    half = vdd / 2
    period = loop.period
    clock = edges.crossings(t, data["clk_in"], half, "rise")
    output = edges.crossings(t, data["out"], half, "rise")

    windows = skew_windows(t, skew_code(data["code0"], data["code6"], vdd), period)
    if windows[0][0] < loop.locked:
        raise MeasureError("skew-code windows before lock",
                           f"windows start at {windows[0][0] * 1e9:.4g} ns, lock at {loop.locked * 1e9:.4g} ns")
    # The last clean edge of a window leaves at most a few periods after its end
    window_codes = []
    for start, end, exit_by, skew in windows:
        held = loop.code[(t >= start) & (t <= min(exit_by, end + 4 * period))]
        if held.min() != held.max():
            raise MeasureError("DAC code moved inside a window",
                               f"from {held.min()} to {held.max()} in the code-{skew} window")
        window_codes.append(int(held[0]))
    if len(set(window_codes)) != 1:
        raise MeasureError("DAC code differs between windows", f"codes {window_codes}")

    # Code pins settle within a fifth of a period of each change
    paired, delays = edges.pair_after_marker(clock, output, period)
    spans = [(start + 0.2 * period, end, exit_by) for start, end, exit_by, _ in windows]
    delay = dict(zip(SKEW_CODES, calib.window_delays(paired, delays, spans, keep=4)))
    return ClockPath(windows, window_codes[0], paired, delays, delay)


def output_figures(data, vdd, wander=False, loop=None, path=None):
    """Figures of the clock path, from the skew-code windows after lock."""
    loop = loop or loop_state(data, vdd)
    path = path or clock_path(data, vdd, loop)
    t = data["time"]
    period = loop.period
    delay = path.delay
    full_scale = delay[127] - delay[0]
    lsb = full_scale / 127
    result = {
        "fs_ns": full_scale * 1e9,
        "fs_err_pct": (full_scale / (127 / 128 * period) - 1) * 100,
        "carry_dnl_lsb": abs((delay[64] - delay[63]) / lsb - 1.0),
        "d0_ns": delay[0] * 1e9,
        "window_code": path.window_code,
    }

    # OUTPUT EDGE
    steady = t >= path.windows[3][0] + 3 * period
    result["edge_ps"] = 1e12 * max(
        edges.transition_times(t[steady], data["out"][steady], 0.2 * vdd, 0.8 * vdd, kind).max()
        for kind in ("rise", "fall"))

    # POWER AT CODE 127
    # Taken only here, because a line that loses pulses draws too little
    if wander:
        start = path.windows[3][0] + 8 * period
        end = start + period * np.floor((t[-1] - start) / period - 1)
        parts = {name: mean_power(t, data[f"supply_{name}"], vdd, start, end) for name in SUPPLIES}
        result["power_mw"] = sum(parts.values()) * 1e3
        for name, value in parts.items():
            result[f"power_{name}_mw"] = value * 1e3
    return result


def code127_drift(data, vdd, loop=None, path=None):
    """Code-127 delay at the end of the run against its first window, in percent of the end.

    The skew code stays at 127 to the end of the run, so the last clean
    edges give the delay that the first window should already have shown.
    """
    loop = loop or loop_state(data, vdd)
    path = path or clock_path(data, vdd, loop)
    t_end = data["time"][-1]
    last = calib.window_delays(path.paired, path.delays, [(path.windows[3][1], t_end, t_end)], keep=4)[0]
    return 100 * (last - path.delay[127]) / last


def one_way_count(fine, least=BALANCE_DECISIONS):
    """Why the last `least` sub-steps show a count that never turns back, or None.

    The 4-bit sub-step can count for up to 15 decisions without a code move,
    so fine0 toggling alone does not prove a dither.
    """
    last = np.asarray(fine)[-least:]
    steps = np.diff(last)
    if np.any(steps > 0) and np.any(steps < 0):
        return None
    return (f"the sub-step counts one way, from {int(last[0])} to {int(last[-1])}, over the last {least} "
            f"decisions after the last code move")


def figures(data, vdd, wander=False):
    """Every figure of a whole-circuit run, and a plain line for each one withheld.

    The loop's figures come first and a failure there is raised. The replica
    and clock-path figures fail apart from them, each with its reason.
    settle_cycles is printed only when the run shows the loop at balance
    after it and the code-127 delay has not moved since its first window.
    """
    loop = loop_state(data, vdd)
    loop_part = lock_figures(data, vdd, wander, loop)
    settle = loop_part.pop("settle_cycles")
    result, notes = {}, []

    if "track_cycles" not in loop_part:
        rises = edges.crossings(data["time"], data["track"], vdd / 2, "rise").size
        notes.append(f"track rose {rises} times, expected once")

    try:
        loop_part.update(replica_figures(data, vdd, loop))
    except MeasureError as error:
        notes.append(f"replica span not measured, {error}")

    path = drift = None
    try:
        path = clock_path(data, vdd, loop)
        loop_part.update(output_figures(data, vdd, wander, loop, path))
    except MeasureError as error:
        notes.append(f"clock path not measured, {error}")
    if path:
        try:
            drift = code127_drift(data, vdd, loop, path)
            loop_part["code127_drift_pct"] = drift
        except MeasureError as error:
            notes.append(f"code-127 drift not measured, {error}")

    # SETTLING
    withheld = []
    shortfall = calib.balance_shortfall(loop.fine[loop.decisions] & 1, BALANCE_DECISIONS)
    if shortfall is None:
        shortfall = one_way_count(loop.fine[loop.decisions], BALANCE_DECISIONS)
    if shortfall:
        withheld.append(shortfall)
    if drift is None:
        withheld.append("code-127 drift not measured")
    elif abs(drift) > DRIFT_LIMIT_PCT:
        withheld.append(f"code-127 delay moved by {drift:+.3g}% from its first window to the end of the run, "
                        f"over {DRIFT_LIMIT_PCT}%")
    if withheld:
        notes.append("settle_cycles not printed: " + ", ".join(withheld))
    else:
        result["settle_cycles"] = settle

    result.update(loop_part)
    return result, notes
