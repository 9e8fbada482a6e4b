import numpy as np

from .errors import MeasureError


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
        raise MeasureError("no output edges", f"{t_in.size} input edges and none at the output")
    if t_out.size > t_in.size:
        raise MeasureError("extra output edges", f"{t_out.size} output edges for {t_in.size} input edges")
    if t_in.size - t_out.size > pending:
        raise MeasureError("output stops early",
                           f"the last {t_in.size - t_out.size} input edges have no output edge, "
                           f"the first of them at {t_in[t_out.size] * 1e9:.4g} ns")

    delays = t_out - t_in[: t_out.size]
    if np.any(delays < 0):
        first = int(np.argmax(delays < 0))
        raise MeasureError("output edge before its input edge",
                           f"delay {delays[first] * 1e9:.4g} ns at input edge {first}")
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
        raise MeasureError("no complete output transition", f"no {edge} from {low:.3g} to {high:.3g} V")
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
        raise MeasureError("marker pulse not found at the input",
                           f"expected one missing input pulse, found {gaps_in.size}")
    first_in = gaps_in[0] + 1

    gaps_out = np.nonzero(np.diff(t_out) > 1.5 * period)[0] + 1
    gaps_out = gaps_out[t_out[gaps_out] > t_in[first_in]]
    if gaps_out.size == 0:
        raise MeasureError("marker pulse not found at the output",
                           f"no output gap after the marker at {t_in[first_in] * 1e9:.4g} ns")
    first_out = gaps_out[0]

    # A skew-code step moves the delay by at most 64 units, half a period at
    # lock, while a lost or extra pulse moves it by a whole period. Each delay
    # is held against the median of the five before it, because an extra
    # pulse shifts the pairing in two steps of half a period.
    paired = t_in[first_in:]
    delays = pair_by_index(paired, t_out[first_out:], pending)
    for edge in range(1, delays.size):
        jump = delays[edge] - np.median(delays[max(0, edge - 5):edge])
        if abs(jump) > 0.75 * period:
            raise MeasureError("lost pulses",
                               f"delay jumps by {jump * 1e9:+.4g} ns at input edge {edge} "
                               f"({paired[edge] * 1e9:.4g} ns)")
    return paired[: delays.size], delays


def pair_launches(t_in, t_out, interval, t_end, name):
    """Delay from each launch to the first output edge that follows it.

    Every launch must have exactly one output edge before the next launch,
    or within `interval` for the last one. Only a last launch whose interval
    runs past t_end may go without one, because it can still be in flight.
    """
    t_in = np.asarray(t_in, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    if interval <= 0:
        raise ValueError("interval must be positive")
    if t_in.size == 0:
        raise MeasureError("no launch", f"{name} was never launched")

    bounds = np.append(t_in[1:], t_in[-1] + interval)
    launches, delays = [], []
    for number, (start, bound) in enumerate(zip(t_in, bounds)):
        inside = t_out[(t_out > start) & (t_out <= bound)]
        if inside.size > 1:
            raise MeasureError("extra replica output edge",
                               f"{name} output rose {inside.size} times after launch {number} "
                               f"at {start * 1e9:.4g} ns")
        if inside.size == 0:
            if number == t_in.size - 1 and bound > t_end:
                break
            raise MeasureError("replica output edge missing",
                               f"{name} output never rose after launch {number} at {start * 1e9:.4g} ns")
        launches.append(start)
        delays.append(inside[0] - start)
    return np.array(launches), np.array(delays)
