import numpy as np


def crossings(t, v, level, edge):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("need at least two samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pair_by_index(t_in, t_out, pending=3):
    """Delay of the k-th output edge after the k-th input edge.

    Up to `pending` input edges at the end of the record may still be in
    flight, because the line delay can exceed two clock periods.
    """
    t_in = np.asarray(t_in, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    if t_out.size == 0:
        raise ValueError("no output edges")
    if t_out.size > t_in.size:
        raise ValueError(f"{t_out.size} output edges for {t_in.size} input edges")
    if t_in.size - t_out.size > pending:
        raise ValueError(f"{t_in.size - t_out.size} input edges have no output edge")

    delays = t_out - t_in[: t_out.size]
    if np.any(delays < 0):
        first = int(np.argmax(delays < 0))
        raise ValueError(f"negative delay at edge {first}: {delays[first]:.4g} s")
    return delays


def transition_times(t, v, low, high, edge):
    """Durations of each full transition between the levels low and high.

    A rise is timed from the last crossing of low before each crossing of
    high; a fall from the last crossing of high before each crossing of low.
    """
    if not low < high:
        raise ValueError("low must be below high")
    if edge == "rise":
        starts, ends = crossings(t, v, low, "rise"), crossings(t, v, high, "rise")
    elif edge == "fall":
        starts, ends = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    durations = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            durations.append(end - before[-1])
    if not durations:
        raise ValueError(f"no complete {edge} transition")
    return np.array(durations)


def pair_after_marker(t_in, t_out, period, pending=3):
    """Input edges and their delays, paired by index from a missing clock pulse.

    The bench leaves out one clock pulse before reset release. Pulses lost at
    start-up come before it, so the first output gap that follows the input
    gap is the same pulse, and pairing by index from there is unambiguous.
    """
    t_in = np.asarray(t_in, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    gaps_in = np.nonzero(np.diff(t_in) > 1.5 * period)[0]
    if gaps_in.size != 1:
        raise ValueError(f"expected one missing input pulse, found {gaps_in.size}")
    first_in = gaps_in[0] + 1

    gaps_out = np.nonzero(np.diff(t_out) > 1.5 * period)[0] + 1
    gaps_out = gaps_out[t_out[gaps_out] > t_in[first_in]]
    if gaps_out.size == 0:
        raise ValueError("the missing pulse never reached the output")
    first_out = gaps_out[0]

    paired = t_in[first_in:]
    delays = pair_by_index(paired, t_out[first_out:], pending)
    jumps = np.nonzero(np.abs(np.diff(delays)) > period / 2)[0]
    if jumps.size:
        raise ValueError(f"delay jumps by {np.diff(delays)[jumps[0]]:.4g} s after edge {jumps[0]}: a pulse was lost")
    return paired[: delays.size], delays
