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
SEARCH_STEPS = 4
MARGIN_CODES = 4
WORKERS = int(os.environ.get("SURVEY_JOBS", "2"))  # ngspice processes at once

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


def netlist():
    # A planted fault reaches the survey only through the netlist that signoff
    # hands over, so that one is preferred to the files in spice/.
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f".include {given}"
    return "\n".join(f".include {ROOT}/spice/{cell}.spice" for cell in ("mootrim_line", "mootrim_dac"))


def deck(case, current):
    _, process, vdd, temp, res, cap, _, _ = case
    half = vdd / 2
    return f"""{header(process, vdd, temp, res, cap)}
{netlist()}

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


def dac_deck(case):
    _, process, vdd, temp, res, cap, _, _ = case
    return f"""{header(process, vdd, temp, res, cap)}
{netlist()}

* DAC INTO A COPY OF THE LINE'S BIAS DIODE
vdd vdd 0 {vdd}
iref vdd iref 20u
vd0 dac0 0 0
vd1 dac1 0 0
vd2 dac2 0 0
vd3 dac3 0 0
vd4 dac4 0 0
vd5 dac5 0 0
vmain load imain 0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58
xdac iref dac0 dac1 dac2 dac3 dac4 dac5 0 imain ilong ishort vdd 0 mootrim_dac
vlong ilong 0 {vdd / 2}
vshort ishort 0 {vdd / 2}

.control
set num_threads=1
setplot const
let k = 0
while k < 64
  let b = 0
  while b < 6
    let level = (floor(k/2^b) - 2*floor(k/2^(b+1)))*{vdd}
    set level = $&level
    set b = $&b
    alter vd$b dc = $level
    let b = b + 1
  end
  op
  let current = i(vmain)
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
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or any(name not in figures for name in names):
        raise RuntimeError(f"{what} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(figures[name]) for name in names}


def dac_transfer(case):
    names = [f"dac_code_{code}" for code in range(64)]
    figures = run(dac_deck(case), names, f"{case[0]} DAC transfer")
    return [figures[name] for name in names]


def simulate(case, current):
    names = ("short_rise", "short_fall", "long_rise", "long_fall")
    delay = run(deck(case, current), names, f"{case[0]} at {current:.3e} A")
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


def code_for(current, transfer):
    # Linear within the DAC's range and extrapolated with the end steps outside it.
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


def survey(case):
    return needed_current(case), dac_transfer(case)


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip([case[0] for case in CASES], pool.map(survey, CASES)))
    found = {name: result[0] for name, result in results.items()}
    _, low_bound, high_bound = choose_nominal(found)
    tt_transfer = results["tt_27C_1v80"][1]

    print(f"inom_low_bound_ua = {low_bound * 1e6:.2f}")
    print(f"inom_high_bound_ua = {high_bound * 1e6:.2f}")
    print(f"inom_ua = {(tt_transfer[63] - tt_transfer[0]) / 0.8 * 1e6:.2f}")
    print("| case | needed current (uA) | D0 at that current (ns) | DAC code 0 and 63 (uA) | lock code | margin (codes) |")
    print("|---|---|---|---|---|---|")
    codes = {}
    for case in CASES:
        current, short, _ = found[case[0]]
        transfer = results[case[0]][1]
        codes[case[0]] = code_for(current, transfer)
        print(f"| {case[0]} | {current * 1e6:.1f} | {short * 1e9:.3f} | {transfer[0] * 1e6:.1f} to {transfer[63] * 1e6:.1f} "
              f"| {codes[case[0]]:.1f} | {margin(codes[case[0]]):.1f} |")
    for case in CASES:
        print(f"{case[0]}_need_ua = {found[case[0]][0] * 1e6:.2f}")
        print(f"{case[0]}_lock_code = {codes[case[0]]:.2f}")
    signed = [margin(codes[case[0]]) for case in CASES if case[6]]
    crossed = [margin(codes[case[0]]) for case in CASES if not case[6]]
    print(f"signed_margin = {min(signed):.2f}")
    print(f"cross_margin = {min(crossed):.2f}")


if __name__ == "__main__":
    main()
