from dataclasses import dataclass

import numpy as np

CODE_BITS = 7
DAC_BITS = 6
FINE_BITS = 4
FULL_UNITS = 128


@dataclass(frozen=True)
class Delay:
    """Delay of one line at one code, bias current and condition (s, A, C, V)."""
    code: int
    extra: int
    slow: int
    current: float
    temp: float
    vdd: float
    delay: float

    @property
    def units(self):
        return self.code + self.extra


def bits(value, count):
    return [(int(value) >> bit) & 1 for bit in range(count)]


def bow(units):
    """Shape of the delay that the bit weights cannot carry, zero at both ends."""
    units = np.asarray(units, dtype=float)
    return units * (FULL_UNITS - units) / FULL_UNITS


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{what}: missing or not finite")
    return values


# DAC

def fit_dac(codes, subs, currents):
    """Current at zero code and the weight of every code and sub-step bit, by least squares."""
    codes = np.asarray(codes, dtype=int)
    subs = np.asarray(subs, dtype=int)
    currents = _finite(currents, "DAC currents")
    if not codes.shape == subs.shape == currents.shape:
        raise ValueError("DAC codes, sub-steps and currents differ in length")
    rows = np.array([[1] + bits(code, DAC_BITS) + bits(sub, FINE_BITS) for code, sub in zip(codes, subs)], float)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise ValueError("the DAC points do not set every bit")
    solution, *_ = np.linalg.lstsq(rows, currents, rcond=None)
    zero, weights, fine = solution[0], solution[1:1 + DAC_BITS], solution[1 + DAC_BITS:]
    if zero <= 0 or np.any(weights <= 0) or np.any(fine <= 0):
        raise ValueError("a DAC weight is not positive")
    return float(zero), weights, fine


def dac_current(zero, weights, fine, code, sub):
    return zero + float(np.dot(weights, bits(code, DAC_BITS))) + float(np.dot(fine, bits(sub, FINE_BITS)))


def fit_drift(offsets, ratios):
    """First and second order coefficients of a ratio that is 1 at offset 0."""
    offsets = _finite(offsets, "drift offsets")
    ratios = _finite(ratios, "drift ratios")
    if offsets.shape != ratios.shape:
        raise ValueError("drift offsets and ratios differ in length")
    if not np.any(offsets == 0):
        raise ValueError("the reference point is missing from a drift fit")
    others = np.unique(offsets[offsets != 0])
    if others.size == 0:
        raise ValueError("a drift fit needs a point away from the reference")
    # Through the reference exactly: ratio - 1 = a x + b x^2.
    if others.size == 1:
        columns = np.column_stack([offsets])
    else:
        columns = np.column_stack([offsets, offsets**2])
    solution, *_ = np.linalg.lstsq(columns, ratios - 1, rcond=None)
    return float(solution[0]), float(solution[1]) if solution.size > 1 else 0.0


def drift(first, second, offset):
    return 1 + first * offset + second * offset**2


# LINE

def fit_codes(points):
    """Code-0 delay, bit weights, extra unit and bow from delays at one current and condition."""
    points = [point for point in points if not point.slow]
    rows = np.array([[1] + bits(point.code, CODE_BITS) + [point.extra, float(bow(point.units))]
                     for point in points], float)
    delays = _finite([point.delay for point in points], "code delays")
    if rows.shape[0] < rows.shape[1] + 1 or np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise ValueError("the codes do not set every bit weight and the bow")
    solution, *_ = np.linalg.lstsq(rows, delays, rcond=None)
    return float(solution[0]), solution[1:1 + CODE_BITS], float(solution[1 + CODE_BITS]), float(solution[-1])


def zero_and_full(points):
    """Code-0 delay and the 128-unit part (code 127 with the extra unit) of one set of runs."""
    zero = [point.delay for point in points if point.units == 0 and not point.slow]
    full = [point.delay for point in points if point.code == 127 and point.extra and not point.slow]
    if len(zero) != 1 or len(full) != 1:
        raise ValueError("a run set needs code 0 and code 127 with the extra unit, once each")
    if not full[0] > zero[0] > 0:
        raise ValueError("code 127 is not slower than code 0")
    return zero[0], full[0] - zero[0]


def power_law(currents, values, reference):
    """Value at the reference current and its exponent, value ~ current^-exponent."""
    currents = _finite(currents, "currents")
    values = _finite(values, "delays")
    if np.unique(currents).size < 2:
        raise ValueError("a current fit needs two currents")
    if np.any(currents <= 0) or np.any(values <= 0):
        raise ValueError("currents and delays must be positive")
    slope, intercept = np.polyfit(np.log(currents / reference), np.log(values), 1)
    return float(np.exp(intercept)), float(-slope)


@dataclass
class Fit:
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def fit_model(dac_points, line_points, temp_ref, vdd_ref, current_ref):
    """Every model parameter from DAC and line simulations.

    dac_points: (code, sub, temp, vdd, current) rows. line_points: Delay
    rows, with every code of the code fit at the reference condition and
    current, and codes 0 and 127 with the extra unit at two or more
    currents for each condition on the temperature and supply axes.
    """
    if current_ref <= 0:
        raise ValueError("the reference current must be positive")
    values = {"TEMP_REF_C": float(temp_ref), "VDD_REF_V": float(vdd_ref), "CURRENT_REF_UA": current_ref * 1e6}

    # DAC AT THE REFERENCE CONDITION
    dac = np.array(dac_points, dtype=float)
    if dac.ndim != 2 or dac.shape[1] != 5:
        raise ValueError("DAC rows must be code, sub-step, temperature, supply, current")
    at_ref = (dac[:, 2] == temp_ref) & (dac[:, 3] == vdd_ref)
    zero, weights, fine = fit_dac(dac[at_ref, 0], dac[at_ref, 1], dac[at_ref, 4])
    values["DAC_ZERO_UA"] = zero * 1e6
    for bit in range(DAC_BITS):
        values[f"DAC_BIT{bit}_UA"] = weights[bit] * 1e6
    for bit in range(FINE_BITS):
        values[f"FINE_BIT{bit}_UA"] = fine[bit] * 1e6

    # DAC DRIFT
    # Each point away from the reference is taken against the fit's current at its code.
    for axis, column, reference, fixed_column, fixed in (("T", 2, temp_ref, 3, vdd_ref), ("V", 3, vdd_ref, 2, temp_ref)):
        rows = dac[dac[:, fixed_column] == fixed]
        predicted = np.array([dac_current(zero, weights, fine, row[0], row[1]) for row in rows])
        first, second = fit_drift(rows[:, column] - reference, rows[:, 4] / predicted)
        values[f"DAC_{axis}1"], values[f"DAC_{axis}2"] = first, second

    # CODES AT THE REFERENCE
    for point in line_points:
        if not all(np.isfinite([point.delay, point.current, point.temp, point.vdd])):
            raise ValueError("a line delay is missing or not finite")
    reference = [p for p in line_points if p.temp == temp_ref and p.vdd == vdd_ref and p.current == current_ref]
    base, code_weights, extra_weight, bow_weight = fit_codes(reference)
    units = float(np.sum(code_weights) + extra_weight)
    if units <= 0:
        raise ValueError("the 128 units add up to no delay")
    for bit in range(CODE_BITS):
        values[f"BIT{bit}_REL"] = code_weights[bit] / units
    values["EXTRA_REL"] = extra_weight / units
    values["BOW_REL"] = bow_weight / units

    slow = [p for p in reference if p.slow and p.code == 127 and p.extra]
    if len(slow) != 1:
        raise ValueError("the slow range needs code 127 with the extra unit at the reference")
    values["SLOW_GAIN"] = (slow[0].delay - base) / units - 1

    # CURRENT, TEMPERATURE AND SUPPLY
    conditions = {}
    for point in line_points:
        conditions.setdefault((point.temp, point.vdd), {}).setdefault(point.current, []).append(point)
    laws = {}
    for condition, by_current in conditions.items():
        currents = sorted(by_current)
        parts = np.array([zero_and_full(by_current[current]) for current in currents])
        laws[condition] = (power_law(currents, parts[:, 0], current_ref), power_law(currents, parts[:, 1], current_ref))
    if (temp_ref, vdd_ref) not in laws:
        raise ValueError("no runs at the reference condition")
    (zero_amp, zero_exp), (unit_amp, unit_exp) = laws[(temp_ref, vdd_ref)]
    values.update({"D0_NS": zero_amp * 1e9, "D0_EXP": zero_exp, "UNITS_NS": unit_amp * 1e9, "UNITS_EXP": unit_exp})

    for axis, index, reference in (("T", 0, temp_ref), ("V", 1, vdd_ref)):
        line = sorted((condition, law) for condition, law in laws.items()
                      if condition[1 - index] == (vdd_ref, temp_ref)[index])
        offsets = np.array([condition[index] - reference for condition, _ in line])
        for part, amplitude, exponent in (("D0", zero_amp, zero_exp), ("UNITS", unit_amp, unit_exp)):
            slot = 0 if part == "D0" else 1
            ratios = np.array([law[slot][0] / amplitude for _, law in line])
            shifts = np.array([law[slot][1] - exponent for _, law in line])
            values[f"{part}_{axis}1"], values[f"{part}_{axis}2"] = fit_drift(offsets, ratios)
            first, second = fit_drift(offsets, shifts + 1)
            values[f"{part}_EXP_{axis}1"], values[f"{part}_EXP_{axis}2"] = first, second
    return Fit(values)


# EVALUATION
# The same equations as rtl/mootrim_line_model.sv.

def current(fit, dac, fine, temp, vdd):
    dt, dv = temp - fit["TEMP_REF_C"], vdd - fit["VDD_REF_V"]
    total = fit["DAC_ZERO_UA"]
    total += sum(fit[f"DAC_BIT{bit}_UA"] * value for bit, value in enumerate(bits(dac, DAC_BITS)))
    total += sum(fit[f"FINE_BIT{bit}_UA"] * value for bit, value in enumerate(bits(fine, FINE_BITS)))
    return total * drift(fit["DAC_T1"], fit["DAC_T2"], dt) * drift(fit["DAC_V1"], fit["DAC_V2"], dv) * 1e-6


def part(fit, name, current_a, temp, vdd):
    dt, dv = temp - fit["TEMP_REF_C"], vdd - fit["VDD_REF_V"]
    amplitude = fit[f"{name}_NS"] * drift(fit[f"{name}_T1"], fit[f"{name}_T2"], dt) \
        * drift(fit[f"{name}_V1"], fit[f"{name}_V2"], dv)
    exponent = fit[f"{name}_EXP"] + fit[f"{name}_EXP_T1"] * dt + fit[f"{name}_EXP_T2"] * dt**2 \
        + fit[f"{name}_EXP_V1"] * dv + fit[f"{name}_EXP_V2"] * dv**2
    return amplitude * (current_a * 1e6 / fit["CURRENT_REF_UA"]) ** -exponent * 1e-9


def delay(fit, code, extra, slow, current_a, temp, vdd):
    units = code + extra
    relative = sum(fit[f"BIT{bit}_REL"] * value for bit, value in enumerate(bits(code, CODE_BITS)))
    relative += fit["EXTRA_REL"] * extra + fit["BOW_REL"] * float(bow(units))
    relative *= 1 + fit["SLOW_GAIN"] * slow
    return part(fit, "D0", current_a, temp, vdd) + part(fit, "UNITS", current_a, temp, vdd) * relative


def lock_level(fit, period, temp, vdd):
    """DAC code and sub-step nearest the balance of the replica pair."""
    best = None
    for code in range(2**DAC_BITS):
        for sub in range(2**FINE_BITS):
            error = abs(part(fit, "UNITS", current(fit, code, sub, temp, vdd), temp, vdd) - period)
            if best is None or error < best[0]:
                best = (error, code, sub)
    return best[1], best[2]


# INCLUDE FILE

PARAMETER_ORDER = (
    ["TEMP_REF_C", "VDD_REF_V", "CURRENT_REF_UA", "DAC_ZERO_UA"]
    + [f"DAC_BIT{bit}_UA" for bit in range(DAC_BITS)] + [f"FINE_BIT{bit}_UA" for bit in range(FINE_BITS)]
    + ["DAC_T1", "DAC_T2", "DAC_V1", "DAC_V2"]
    + [f"BIT{bit}_REL" for bit in range(CODE_BITS)] + ["EXTRA_REL", "BOW_REL", "SLOW_GAIN"]
    + [f"{name}{suffix}" for name in ("D0", "UNITS")
       for suffix in ("_NS", "_EXP", "_T1", "_T2", "_V1", "_V2", "_EXP_T1", "_EXP_T2", "_EXP_V1", "_EXP_V2")]
)


def include_text(fit, source):
    missing = [name for name in PARAMETER_ORDER if name not in fit.values]
    if missing:
        raise ValueError(f"parameters missing from the fit: {', '.join(missing)}")
    lines = [f"// Generated by benches/model.py from {source}. Do not edit."]
    for index, name in enumerate(PARAMETER_ORDER):
        value = fit[name]
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        comma = "," if index < len(PARAMETER_ORDER) - 1 else ""
        lines.append(f"parameter real {name} = {value:.9g}{comma}")
    return "\n".join(lines) + "\n"
