import numpy as np

from .errors import MeasureError

CODES = 64


def decode_code(bits, vdd):
    """Integer code per sample from bit waveforms given LSB first."""
    if len(bits) == 0:
        raise ValueError("no bit waveforms")
    waves = [np.asarray(bit, dtype=float) for bit in bits]
    if any(wave.shape != waves[0].shape for wave in waves):
        raise ValueError("bit waveforms differ in length")

    code = np.zeros(waves[0].shape, dtype=int)
    for weight, wave in enumerate(waves):
        code += (wave > vdd / 2).astype(int) << weight
    return code


def code_events(t, code, min_hold=50e-12):
    """Times and values at which the code changes, starting with its first value.

    A value held for less than min_hold is dropped, because bits that switch
    a few picoseconds apart pass through codes that the DAC never settles on.
    """
    t = np.asarray(t, dtype=float)
    code = np.asarray(code)
    if t.shape != code.shape or t.size == 0:
        raise ValueError("time and code must be non-empty and of equal length")

    starts = np.concatenate(([0], np.nonzero(np.diff(code) != 0)[0] + 1))
    ends = np.append(t[starts[1:]], np.inf)
    times, values = [], []
    for start, end in zip(starts, ends):
        if end - t[start] < min_hold:
            continue
        if values and values[-1] == code[start]:
            continue
        times.append(t[start])
        values.append(int(code[start]))
    return np.array(times), np.array(values)


def settle_cycles(events, t_release, t_locked, final_code, period):
    """Periods from reset release until locked and within one code of final_code."""
    times, values = events
    if period <= 0:
        raise ValueError("period must be positive")
    if t_locked is None or t_locked < t_release:
        raise ValueError("lock must come after reset release")

    outside = np.nonzero(np.abs(np.asarray(values) - final_code) > 1)[0]
    if outside.size and outside[-1] == len(values) - 1:
        raise MeasureError("code away from the final code", f"code ends at {values[-1]}, not near {final_code}")
    entered = times[outside[-1] + 1] if outside.size else times[0]
    return (max(t_locked, entered) - t_release) / period


def lock_margin(code):
    """Codes between the lock code and the nearer end of the DAC."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside the DAC")
    return min(code, CODES - 1 - code)


def code_wander(events, t_locked, t_end, period, hold_periods=64, moves=3):
    """Maximum minus minimum code between lock and t_end.

    The run after lock must last long enough for the tracking loop to move
    `moves` times, or a still code would prove nothing.
    """
    times, values = (np.asarray(item) for item in events)
    if t_end - t_locked < moves * hold_periods * period:
        raise MeasureError("run too short for wander",
                           f"only {(t_end - t_locked) / period:.0f} periods after lock, "
                           f"need {moves * hold_periods}")

    at_lock = np.nonzero(times <= t_locked)[0]
    if at_lock.size == 0:
        raise MeasureError("no code at lock", f"no code event before {t_locked * 1e9:.4g} ns")
    after = values[(times > t_locked) & (times <= t_end)]
    seen = np.append(after, values[at_lock[-1]])
    return int(seen.max() - seen.min())


def window_delays(t_paired, delays, windows, keep=4):
    """Mean delay of the last `keep` clean edges of each (start, end, exit_by) window.

    An edge is clean when it enters in [start, end) and leaves before
    exit_by, the next skew-code change: an edge still in the line when the
    code changes has a delay mixed from two codes.
    """
    t_paired = np.asarray(t_paired, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if t_paired.shape != delays.shape:
        raise ValueError("edges and delays differ in length")
    leaves = t_paired + delays

    means = []
    for start, end, exit_by in windows:
        inside = np.nonzero((t_paired >= start) & (t_paired < end) & (leaves < exit_by))[0]
        if inside.size < keep:
            raise MeasureError("too few clean edges",
                               f"{inside.size} in the window from {start * 1e9:.4g} to {end * 1e9:.4g} ns, "
                               f"need {keep}")
        means.append(delays[inside[-keep:]].mean())
    return np.array(means)


def decision_samples(t, cal_rises, after):
    """Sample index at which each decision made after `after` is read.

    A decision is read half a measurement interval after its cal_clk edge,
    when the logic's outputs have long settled. Decisions whose reading
    time falls past the end of the record are left out.
    """
    t = np.asarray(t, dtype=float)
    cal_rises = np.asarray(cal_rises, dtype=float)
    if cal_rises.size < 2:
        raise MeasureError("too few measurements", f"cal_clk rose {cal_rises.size} times")
    read = cal_rises + float(np.median(np.diff(cal_rises))) / 2
    chosen = read[(cal_rises > after) & (read <= t[-1])]
    return np.searchsorted(t, chosen)


def balance_shortfall(fine_low, least=8):
    """Why the decisions after the last code move fail to show balance, or None.

    A code that still walks moves again after eight agreeing decisions, so
    at least `least` decisions must follow the last move. At balance the
    sub-step dithers and its lowest bit toggles, while at either end of the
    DAC it climbs to its end and stays there, so the bit must take both
    values over the last `least` of them.
    """
    fine_low = np.asarray(fine_low)
    if fine_low.size < least:
        noun = "decision" if fine_low.size == 1 else "decisions"
        return f"only {fine_low.size} {noun} after the last code move, need {least}"
    last = fine_low[-least:]
    if np.all(last == last[0]):
        return (f"fine0 stays at {int(last[0])} over the last {least} of the {fine_low.size} decisions "
                f"after the last code move")
    return None
