from dataclasses import dataclass

import numpy as np

BITS = 7
FULL_CODE = 2**BITS - 1
SPACED_CODES = tuple(16 * index - 1 for index in range(1, 9))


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


# CARRY CLASSES

def carry_codes():
    """Codes 0 and 127 and both sides of every carry, ascending."""
    codes = {0, FULL_CODE}
    for bit in range(BITS):
        codes |= {2**bit - 1, 2**bit}
    return sorted(codes)


def weighted_delays(zero, weights, codes=None):
    """Delay of each code as the code-0 delay plus the weights of its set bits."""
    codes = np.arange(FULL_CODE + 1) if codes is None else np.asarray(codes, dtype=int)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return zero + bits @ np.asarray(weights, dtype=float)


def worst_entry(values):
    """Key and value of the largest magnitude in a mapping."""
    if not values:
        raise ValueError("no values")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def worst_edge(rise, fall):
    """'rise' or 'fall', whichever magnitude is larger, and that magnitude."""
    if not (np.isfinite(rise) and np.isfinite(fall)):
        raise ValueError("a figure is not finite")
    return ("fall", abs(fall)) if abs(fall) > abs(rise) else ("rise", abs(rise))


@dataclass
class CarryLinearity:
    lsb: float
    carry_dnl: np.ndarray      # step into 2^j, one entry per bit j
    weights: np.ndarray        # bit weights in seconds
    weight_inl: np.ndarray     # all 128 codes built from the weights
    measured_inl: dict         # every measured code from its own delay
    weight_miss: dict          # spaced codes, measured minus weights

    @property
    def dnl(self):
        return worst_abs(self.carry_dnl)

    @property
    def worst_carry(self):
        return worst_code(self.carry_dnl)

    @property
    def inl(self):
        return max(worst_abs(self.weight_inl), abs(worst_entry(self.measured_inl)[1]))

    @property
    def worst_inl_code(self):
        code, value = worst_entry(self.measured_inl)
        if worst_abs(self.weight_inl) > abs(value):
            return worst_code(self.weight_inl)
        return code

    @property
    def miss(self):
        return abs(worst_entry(self.weight_miss)[1])

    @property
    def worst_miss_code(self):
        return worst_entry(self.weight_miss)[0]


def carry_linearity(delays, spaced=SPACED_CODES):
    """Carry-class DNL, INL and weight miss from delays keyed by code.

    A unit step into 2^j turns bit j on and the bits below it off, so every
    step with the same lowest zero bit has the step 2^j - 1 to 2^j, provided
    the units add. The weights are d(2^j) - d(0), and the spaced codes show
    whether they add.
    """
    needed = sorted(set(carry_codes()) | set(spaced))
    missing = [code for code in needed if code not in delays]
    if missing:
        raise ValueError(f"codes {missing} not measured")
    values = {code: float(delays[code]) for code in delays}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("a delay is not finite")

    zero = values[0]
    lsb = (values[FULL_CODE] - zero) / FULL_CODE
    if lsb <= 0:
        raise ValueError("full scale is not positive")

    carry_dnl = np.array([(values[2**bit] - values[2**bit - 1]) / lsb - 1.0 for bit in range(BITS)])
    weights = np.array([values[2**bit] - zero for bit in range(BITS)])

    built = weighted_delays(zero, weights)
    built_lsb = (built[-1] - built[0]) / FULL_CODE
    if built_lsb <= 0:
        raise ValueError("full scale from the weights is not positive")
    weight_inl = (built - built[0]) / built_lsb - np.arange(FULL_CODE + 1)

    measured_inl = {code: (value - zero) / lsb - code for code, value in values.items()}
    weight_miss = {code: (values[code] - built[code]) / lsb for code in spaced}
    return CarryLinearity(lsb, carry_dnl, weights, weight_inl, measured_inl, weight_miss)
