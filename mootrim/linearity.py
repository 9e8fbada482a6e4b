import numpy as np


def dnl_inl(delays):
    """DNL and INL in LSB for delays indexed by code, endpoint fit.

    dnl[k] is the step from code k-1 to code k, and dnl[0] is 0.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3:
        raise ValueError("need a 1-D array of at least three codes")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays must be finite")

    codes = delays.size
    lsb = (delays[-1] - delays[0]) / (codes - 1)
    if lsb <= 0:
        raise ValueError("full scale is not positive")

    dnl = np.zeros(codes)
    dnl[1:] = np.diff(delays) / lsb - 1.0
    inl = (delays - delays[0]) / lsb - np.arange(codes)
    return dnl, inl


def worst_abs(values):
    """Largest magnitude in values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


def worst_code(values):
    """Index of the largest magnitude in values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return int(np.argmax(np.abs(values)))
