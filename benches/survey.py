#!/usr/bin/env python3
"""Bias current that one line needs for a full scale of one period, per corner."""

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
SEARCH_STEPS = 4
MARGIN_CODES = 4

# name, process, vdd, temp, res, cap, signed off, first current
CASES = [
    ("tt_27C_1v80", "tt", 1.80, 27, "typical", "typical", True, 110e-6),
    ("ss_n40C_1v62", "ss", 1.62, -40, "high", "high", True, 150e-6),
    ("ff_105C_1v98", "ff", 1.98, 105, "low", "low", True, 85e-6),
    ("mim_high_ff_105C_1v98", "ff", 1.98, 105, "low", "high", False, 125e-6),
    ("mim_low_ss_n40C_1v62", "ss", 1.62, -40, "high", "low", False, 110e-6),
]

PARAMETER_NAMES = {"typical": "nom", "high": "high", "low": "low"}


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


def deck(case, current):
    _, process, vdd, temp, res, cap, _, _ = case
    half = vdd / 2
    return f"""{header(process, vdd, temp, res, cap)}
.include {ROOT}/spice/mootrim_line.spice

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vhi hi 0 {vdd}
vin source 0 pulse(0 {vdd} 0.2n 50p 50p 3.5n 7n)
rin source in 50

* SHORT AND LONG LINE AT ONE FIXED BIAS
ishort ibias_short 0 {current:.6e}
ilong ibias_long 0 {current:.6e}
xshort in out_short 0 0 0 0 0 0 0 0 0 0 ibias_short vdd vddb 0 mootrim_line
xlong in out_long hi hi hi hi hi hi hi hi 0 0 ibias_long vdd vddb 0 mootrim_line
cshort out_short 0 5f
clong out_long 0 5f

.control
set num_threads=1
tran 10p 19n
meas tran short_rise trig v(in) val={half} rise=2 targ v(out_short) val={half} rise=2
meas tran short_fall trig v(in) val={half} fall=2 targ v(out_short) val={half} fall=2
meas tran long_rise trig v(in) val={half} rise=2 targ v(out_long) val={half} rise=2
meas tran long_fall trig v(in) val={half} fall=2 targ v(out_long) val={half} fall=2
.endc
.end
"""


def simulate(case, current):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "survey.sp"
        path.write_text(deck(case, current))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    names = ("short_rise", "short_fall", "long_rise", "long_fall")
    if result.returncode != 0 or any(name not in figures for name in names):
        raise RuntimeError(f"{case[0]} at {current:.3e} A failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    delay = {name: float(figures[name]) for name in names}
    short = (delay["short_rise"] + delay["short_fall"]) / 2
    long = (delay["long_rise"] + delay["long_fall"]) / 2
    return short, long - short


def needed_current(case):
    # Full scale goes nearly as 1/I, so search on log I against log full scale.
    points = []
    current = case[7]
    for _ in range(SEARCH_STEPS):
        short, full = simulate(case, current)
        points.append((current, short, full))
        print(f"# {case[0]} I={current * 1e6:.2f} uA fs={full * 1e9:.4f} ns d0={short * 1e9:.4f} ns", flush=True)
        if len(points) == 1:
            current = current * full / PERIOD
            continue
        (i0, _, f0), (i1, _, f1) = points[-2], points[-1]
        slope = (math.log(f1) - math.log(f0)) / (math.log(i1) - math.log(i0))
        current = i1 * math.exp((math.log(PERIOD) - math.log(f1)) / slope)
    current_last, short_last, full_last = points[-1]
    return current, short_last * current_last / current, points


def code_for(current, nominal):
    return (current / nominal - 0.6) * 63 / 0.8


def choose_nominal(results):
    signed = [results[case[0]][0] for case in CASES if case[6]]
    everything = [result[0] for result in results.values()]
    top = 0.6 + 0.8 * (63 - MARGIN_CODES) / 63
    bottom = 0.6 + 0.8 * MARGIN_CODES / 63
    low_bound = max(signed) / top
    high_bound = min(signed) / bottom
    if low_bound > high_bound:
        # No value keeps the margin at both ends, so the signed-off margins are made equal.
        return (max(signed) + min(signed)) / 2, low_bound, high_bound
    # Lift the floor so that the highest extra case also fits, when the signed-off margin still holds.
    wanted = max(everything) / 1.4
    if low_bound <= wanted <= high_bound:
        return wanted, low_bound, high_bound
    return low_bound, low_bound, high_bound


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip([case[0] for case in CASES], pool.map(needed_current, CASES)))
    nominal, low_bound, high_bound = choose_nominal(found)
    if len(sys.argv) > 1:
        nominal = float(sys.argv[1])

    print(f"inom_low_bound_ua = {low_bound * 1e6:.2f}")
    print(f"inom_high_bound_ua = {high_bound * 1e6:.2f}")
    print(f"inom_ua = {nominal * 1e6:.2f}")
    print("| case | needed current (uA) | D0 at that current (ns) | predicted lock code |")
    print("|---|---|---|---|")
    for case in CASES:
        current, short, _ = found[case[0]]
        print(f"| {case[0]} | {current * 1e6:.1f} | {short * 1e9:.3f} | {code_for(current, nominal):.1f} |")
    for case in CASES:
        current, _, points = found[case[0]]
        print(f"{case[0]}_need_ua = {current * 1e6:.2f}")
        print(f"{case[0]}_lock_code = {code_for(current, nominal):.2f}")


if __name__ == "__main__":
    main()
