import numpy as np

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
    if not values:
        raise ValueError("no code value holds for min_hold")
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
        raise ValueError(f"code ends at {values[-1]}, not near {final_code}")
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
        raise ValueError(
            f"only {(t_end - t_locked) / period:.0f} periods after lock, "
            f"need {moves * hold_periods}"
        )

    at_lock = np.nonzero(times <= t_locked)[0]
    if at_lock.size == 0:
        raise ValueError("no code known at lock")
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
            raise ValueError(
                f"window {start:.4g} to {end:.4g} s has {inside.size} clean edges, need {keep}"
            )
        means.append(delays[inside[-keep:]].mean())
    return np.array(means)
