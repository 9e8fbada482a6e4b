#!/usr/bin/env python3

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
PERIOD = 2e-9
TOLERANCE = 0.003  # largest full-scale miss of the reported current, relative to the period
MAX_STEPS = 7
STEP_LIMIT = 3.0  # largest change of the current in one search step
CURRENT_RANGE = (1e-6, 5e-3)
MARGIN_CODES = 4
CROSS_MARGIN_CODES = 1
WORKERS = int(os.environ.get("SURVEY_JOBS", "2"))  # ngspice processes at once

# name, process, vdd, temp, res, cap, signed off, first current
CASES = [
    ("tt_27C_1v80", "tt", 1.80, 27, "typical", "typical", True, 100e-6),
    ("ss_n40C_1v62", "ss", 1.62, -40, "high", "high", True, 150e-6),
    ("ff_105C_1v98", "ff", 1.98, 105, "low", "low", True, 70e-6),
    ("mim_high_ff_105C_1v98", "ff", 1.98, 105, "low", "high", False, 90e-6),
    ("mim_low_ss_n40C_1v62", "ss", 1.62, -40, "high", "low", False, 120e-6),
    ("supply_low_ff_105C_1v62", "ff", 1.62, 105, "low", "low", False, 60e-6),
    ("supply_high_ss_n40C_1v98", "ss", 1.98, -40, "high", "high", False, 100e-6),
]

PARAMETER_NAMES = {"typical": "nom", "high": "high", "low": "low"}


class SearchError(RuntimeError):
    pass


def header(process, vdd, temp, res, cap):
    lines = [
        f"* survey at {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = COMBINED / "continuous"
    lines += [
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{PARAMETER_NAMES[res]}.spice",
        f".include {continuous}/parameters_cap_{PARAMETER_NAMES[cap]}.spice",
    ]
    for models in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{models}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines)


def netlist():
    # A planted fault reaches the survey only through the netlist that signoff
    # hands over, so that one is preferred to the files in spice/.
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f".include {given}"
    cells = ("mootrim_line", "mootrim_bias", "mootrim_dac")
    return "\n".join(f".include {ROOT}/spice/{cell}.spice" for cell in cells)


def lock_deck(case, current):
    _, process, vdd, temp, res, cap, _, _ = case
    half = vdd / 2
    return f"""{header(process, vdd, temp, res, cap)}
{netlist()}

* SUPPLIES AND LAUNCH
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vhi hi 0 {vdd}
vin source 0 pulse(0 {vdd} 0.5n 50p 50p 5.95n 12n)
rlong source long_in 50
rshort source short_in 50

* REPLICA PAIR AT ONE FIXED CURRENT
* Two bias blocks in parallel take twice the current of one line.
irep irep 0 {2 * current:.6e}
cirep irep 0 30f
xbias_a irep 0 pg ng vddb 0 mootrim_bias
xbias_b irep 0 pg ng vddb 0 mootrim_bias
xlong long_in long_out hi hi hi hi hi hi hi hi 0 pg ng vdd vddb 0 mootrim_line
xshort short_in short_out 0 0 0 0 0 0 0 0 0 pg ng vdd vddb 0 mootrim_line
clong long_out 0 9f
cshort short_out 0 9f

.option klu
.control
set num_threads=1
save long_in short_in long_out short_out
tran 5p 40n 0 20p
meas tran short_rise trig v(short_in) val={half} rise=2 targ v(short_out) val={half} rise=2
meas tran short_fall trig v(short_in) val={half} fall=2 targ v(short_out) val={half} fall=2
meas tran long_rise trig v(long_in) val={half} rise=2 targ v(long_out) val={half} rise=2
meas tran long_fall trig v(long_in) val={half} fall=2 targ v(long_out) val={half} fall=2
.endc
.end
"""


def dac_deck(case):
    _, process, vdd, temp, res, cap, _, _ = case
    return f"""{header(process, vdd, temp, res, cap)}
{netlist()}

* DAC INTO THE BIAS BLOCKS THAT IT FEEDS
vdd vdd 0 {vdd}
iref vdd iref 20u
vd0 dac0 0 0
vd1 dac1 0 0
vd2 dac2 0 0
vd3 dac3 0 0
vd4 dac4 0 0
vd5 dac5 0 0
xdac iref dac0 dac1 dac2 dac3 dac4 dac5 0 0 0 0 imain irep vdd 0 mootrim_dac
vmain main_load imain 0
vrep rep_load irep 0
xmain main_load 0 pg_main ng_main vdd 0 mootrim_bias
xrep_a rep_load 0 pg_rep ng_rep vdd 0 mootrim_bias
xrep_b rep_load 0 pg_rep ng_rep vdd 0 mootrim_bias

.control
set num_threads=1
setplot const
let k = 0
while k lt 64
  let b = 0
  while b lt 6
    let level = (floor(k/2^b) - 2*floor(k/2^(b+1)))*{vdd}
    set level = $&level
    set b = $&b
    alter vd$b dc = $level
    let b = b + 1
  end
  op
  let current = i(vrep)/2
  echo "dac_code_$&k = $&current"
  setplot const
  let k = k + 1
end
.endc
.end
"""


def run(text, names, what):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "survey.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    figures = {}
    for name in names:
        try:
            figures[name] = float(found[name])
        except (KeyError, ValueError):
            break
    if result.returncode != 0 or len(figures) != len(names):
        raise RuntimeError(f"{what} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def simulate(case, current):
    names = ("short_rise", "short_fall", "long_rise", "long_fall")
    delay = run(lock_deck(case, current), names, f"{case[0]} at {current:.3e} A")
    short = (delay["short_rise"] + delay["short_fall"]) / 2
    long = (delay["long_rise"] + delay["long_fall"]) / 2
    return short, long - short


def find_lock(name, first, simulate_at, log=print):
    """Current at which the pair's long minus short equals the period.

    simulate_at(current) returns (code-0 delay, long minus short). The result
    is always a simulated point, and a search that ends outside TOLERANCE
    raises SearchError."""
    points = []
    current = first
    for _ in range(MAX_STEPS):
        if not CURRENT_RANGE[0] <= current <= CURRENT_RANGE[1]:
            raise SearchError(f"{name}: search left {CURRENT_RANGE[0]:.0e} to {CURRENT_RANGE[1]:.0e} A at {current:.3e} A")
        short, full = simulate_at(current)
        if not (full > 0 and math.isfinite(full) and math.isfinite(short)):
            raise SearchError(f"{name}: full scale {full} at {current:.3e} A")
        points.append((current, short, full))
        log(f"# {name} I={current * 1e6:.2f} uA fs={full * 1e9:.4f} ns d0={short * 1e9:.4f} ns")
        if abs(full - PERIOD) <= TOLERANCE * PERIOD:
            return current, short, full, points
        # Full scale goes nearly as 1/I, so the search steps on log I against log full scale.
        if len(points) == 1:
            ratio = full / PERIOD
        else:
            (i0, _, f0), (i1, _, f1) = points[-2], points[-1]
            if f0 == f1 or i0 == i1:
                raise SearchError(f"{name}: full scale does not move with the current near {i1:.3e} A")
            slope = (math.log(f1) - math.log(f0)) / (math.log(i1) - math.log(i0))
            if slope >= 0:
                raise SearchError(f"{name}: full scale rises with the current near {i1:.3e} A")
            ratio = math.exp((math.log(PERIOD) - math.log(f1)) / slope)
        current *= min(max(ratio, 1 / STEP_LIMIT), STEP_LIMIT)
    last = points[-1]
    raise SearchError(f"{name}: full scale {last[2] * 1e9:.4f} ns at {last[0] * 1e6:.2f} uA after "
                      f"{MAX_STEPS} simulations, outside {TOLERANCE:.1%} of {PERIOD * 1e9:.1f} ns")


def code_for(current, transfer):
    # Linear within the DAC's range and extrapolated with the end steps outside it.
    if len(transfer) != 64 or not all(math.isfinite(value) for value in transfer):
        raise ValueError("DAC transfer must hold 64 finite currents")
    if any(upper <= lower for lower, upper in zip(transfer, transfer[1:])):
        raise ValueError("DAC transfer is not monotonic")
    if current <= transfer[0]:
        return (current - transfer[0]) / (transfer[1] - transfer[0])
    if current >= transfer[-1]:
        return 63 + (current - transfer[-1]) / (transfer[-1] - transfer[-2])
    for code in range(63):
        if transfer[code] <= current <= transfer[code + 1]:
            return code + (current - transfer[code]) / (transfer[code + 1] - transfer[code])
    raise ValueError(f"current {current} not placed in the DAC transfer")


def margin(code):
    return min(code, 63 - code)


def nominal_bounds(signed, crossed):
    """Range of I_nom that keeps the margins, from the lock currents."""
    def span(codes):
        return 0.6 + 0.8 * codes / 63
    low = max(max(signed) / span(63 - MARGIN_CODES), max(crossed) / span(63 - CROSS_MARGIN_CODES))
    high = min(min(signed) / span(MARGIN_CODES), min(crossed) / span(CROSS_MARGIN_CODES))
    return low, high


def survey(case):
    current, short, full, _ = find_lock(case[0], case[7], lambda value: simulate(case, value),
                                        lambda text: print(text, flush=True))
    return (current, short, full), dac_transfer(case)


def dac_transfer(case):
    names = [f"dac_code_{code}" for code in range(64)]
    figures = run(dac_deck(case), names, f"{case[0]} DAC transfer")
    return [figures[name] for name in names]


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip([case[0] for case in CASES], pool.map(survey, CASES)))
    signed = [results[case[0]][0][0] for case in CASES if case[6]]
    crossed = [results[case[0]][0][0] for case in CASES if not case[6]]
    low_bound, high_bound = nominal_bounds(signed, crossed)
    tt_transfer = results["tt_27C_1v80"][1]

    print(f"inom_low_bound_ua = {low_bound * 1e6:.2f}")
    print(f"inom_high_bound_ua = {high_bound * 1e6:.2f}")
    print(f"inom_ua = {(tt_transfer[63] - tt_transfer[0]) / 0.8 * 1e6:.2f}")
    print("| case | lock current (uA) | full scale (ns) | D0/T | DAC code 0 and 63 (uA) | lock code | margin (codes) |")
    print("|---|---|---|---|---|---|---|")
    codes = {}
    for case in CASES:
        (current, short, full), transfer = results[case[0]]
        codes[case[0]] = code_for(current, transfer)
        print(f"| {case[0]} | {current * 1e6:.1f} | {full * 1e9:.4f} | {short / PERIOD:.3f} "
              f"| {transfer[0] * 1e6:.1f} to {transfer[63] * 1e6:.1f} "
              f"| {codes[case[0]]:.1f} | {margin(codes[case[0]]):.1f} |")
    for case in CASES:
        (current, short, _), _ = results[case[0]]
        print(f"{case[0]}_lock_ua = {current * 1e6:.2f}")
        print(f"{case[0]}_d0_over_t = {short / PERIOD:.3f}")
        print(f"{case[0]}_lock_code = {codes[case[0]]:.2f}")
    print(f"signed_margin = {min(margin(codes[case[0]]) for case in CASES if case[6]):.2f}")
    print(f"cross_margin = {min(margin(codes[case[0]]) for case in CASES if not case[6]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
