#!/usr/bin/env python3

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mootrim.edges import crossings  # noqa: E402
from mootrim.linearity import (FULL_CODE, SPACED_CODES, carry_codes, carry_linearity, dnl_inl,  # noqa: E402
                               worst_abs, worst_code, worst_edge)

PERIOD = 2e-9
TARGET = PERIOD * 127 / 128
SOURCE_EDGE = 50e-12
LEAD = 0.3e-9
TRIM_SPACING = 7.5e-9
TRIM_LOW = 16
TRIM_HIGH = 48
TRIM_STEPS = 2
TRTOL = 0.3
TRIM_TRTOL = 1
SETTLE_UNITS = 31
SETTLE_EDGES = 3
SPACING_GAIN = 1.15
SPACING_MARGIN = 0.4e-9
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Lock currents of one line from the survey, as line_pulse takes them. The
# bias block hands its PMOS gate-line diode 1.375 times its input current
# (a quarter copied, then 5.5 times), and the fixed bench feeds that diode
# directly.
LOCK_CURRENT = {"tt": 66.4e-6, "ss": 108.2e-6, "ff": 52.8e-6}
DIODE_GAIN = 1.375


# EDGE SCHEDULE

def carry_plan():
    """Code 127, then the carry codes and the spaced codes in ascending order."""
    codes = sorted(set(carry_codes()) | set(SPACED_CODES))
    return [FULL_CODE] + codes


def sweep_plan():
    return [FULL_CODE] + list(range(FULL_CODE + 1))


def schedule(codes, settle=0):
    """Code and edge count of every window, in simulation order.

    Switching a unit off while its node is high leaves its bottom plate at
    ground, so the next fall of that node drives the plate below ground and
    the switch clamps it. Every window that turns a unit off gets one extra
    edge that is not measured. Code 127 comes first so that every off unit at
    code 0 has been switched off by its gate, as in every later window, and
    not left as the operating point set it. That first window serves the trim
    search only, and code 127 is measured again at the end.

    Where SETTLE_UNITS or more units turn off, the delay still drifts by up
    to 30 ps over the next few edges, while the gate lines and the off plates
    settle, so those windows get SETTLE_EDGES more. settle adds unmeasured
    edges to every window.
    """
    if codes[0] != codes[-1] or len(set(codes)) != len(codes) - 1:
        raise ValueError("the plan must start and end on one code and hold every other code once")
    windows = [(codes[0], 3 + settle)]
    for previous, code in zip(codes[:-1], codes[1:]):
        turned_off = previous & ~code
        count = 2 + settle + int(turned_off > 0)
        if turned_off >= SETTLE_UNITS:
            count += SETTLE_EDGES
        windows.append((code, count))
    return windows


def edge_times(windows, spacing):
    """Window starts, input edge times and stop time for one edge spacing.

    The edges form one even train, so the bias sees the same activity at
    every code, and each code changes LEAD ahead of its window's first edge.
    """
    total = sum(count for _, count in windows)
    edges = LEAD + spacing * np.arange(total)
    firsts = np.cumsum([0] + [count for _, count in windows[:-1]])
    return firsts * spacing, edges, LEAD + total * spacing


def at(edges, offset=0.0):
    """Time of a whole number of spacings plus a constant, for the deck."""
    return f"{{{offset:.6e}+{edges}*spacing}}"


def measured_edges(windows, window):
    """Rise and fall numbers (from 1, as meas counts them) of one window's last two edges."""
    first = sum(count for _, count in windows[:window])
    count = windows[window][1]
    numbers = {}
    for edge in (first + count - 2, first + count - 1):
        numbers["rise" if edge % 2 == 0 else "fall"] = edge // 2 + 1
    return numbers


def pwl(points):
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


# DECK

def mos(name, drain, gate, source, bulk, model, width, length, reason):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} $ {reason}")


def deck(env, windows, fixed=False):
    vdd = env["vdd"]
    half = vdd / 2
    firsts = np.cumsum([0] + [count for _, count in windows[:-1]])
    total = sum(count for _, count in windows)

    lines = [
        "mootrim lin",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include load_cell.spice",
        "* Wire load estimate: 5 fF on the line input and 10 fF on the line output (cw*).",
        f".param spacing={TRIM_SPACING:.6e}",
        f"* trtol={TRTOL} keeps every delay within about 2 ps of a run with a 2 ps maximum step,",
        "* while the 100 ps maximum step keeps the quiet stretches cheap. The search runs at",
        f"* trtol={TRIM_TRTOL}, about 4 ps, which is 0.2% of full scale.",
        f".option klu trtol={TRTOL} noinit",
        "",
        "* SUPPLIES",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "",
    ]
    lines += fixed_bias(env["lock_current"]) if fixed else dac_bias()
    lines += ["", "* LINE CODE"]
    for bit in range(7):
        points = [("0", vdd if windows[0][0] >> bit & 1 else 0.0)]
        for (code, _), (previous, _), first in zip(windows[1:], windows[:-1], firsts[1:]):
            old, new = previous >> bit & 1, code >> bit & 1
            if old != new:
                points += [(at(first), old * vdd), (at(first, SOURCE_EDGE), new * vdd)]
        lines.append(f"vcode{bit} code{bit}_source 0 {pwl(points)}")
        lines.append(f"rcode{bit} code{bit}_source code{bit} 100")

    # The source is inverted by the chain, so it starts high for a low line input.
    source = [("0", vdd)]
    level = vdd
    for edge in range(total):
        source += [(at(edge, LEAD), level), (at(edge, LEAD + SOURCE_EDGE), vdd - level)]
        level = vdd - level
    lines += [
        "",
        "* INPUT THROUGH AN INVERTER CHAIN",
        f"vsource drive_source 0 {pwl(source)}",
        "rsource drive_source drive 50",
        mos("xcp0", "chain1", "drive", "vdd", "vdd", "pfet_01v8", 1, 0.15, "first stage, light load on the 50 ohm source"),
        mos("xcn0", "chain1", "drive", "0", "0", "nfet_01v8", 0.5, 0.15, "half the PMOS for a balanced edge"),
        mos("xcp1", "chain2", "chain1", "vdd", "vdd", "pfet_01v8", 3, 0.15, "taper of three"),
        mos("xcn1", "chain2", "chain1", "0", "0", "nfet_01v8", 1.5, 0.15, "taper of three"),
        mos("xcp2", "line_in", "chain2", "vdd", "vdd", "pfet_01v8", 8, 0.15, "drives the line input as the receiver does"),
        mos("xcn2", "line_in", "chain2", "0", "0", "nfet_01v8", 4, 0.15, "drives the line input as the receiver does"),
        "cwin line_in 0 5f",
        "",
        "* MAIN LINE INTO ITS NEXT STAGE",
        "xline line_in line_out code0 code1 code2 code3 code4 code5 code6 0 0 pg ng vdd vddb 0 mootrim_line",
        "xload line_out 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_4",
        "cwout line_out 0 10f",
        "",
        ".control",
        "set num_threads=1",
        "save v(line_in) v(line_out)",
    ]
    lines += control(windows, half, fixed)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_bias():
    lines = ["* DAC AND BIAS", "iref vdd iref 20u"]
    for bit in range(6):
        lines.append(f"vdac{bit} dac{bit}_source 0 0")
        lines.append(f"rdac{bit} dac{bit}_source dac{bit} 1k")
    return lines + [
        "xdac iref dac0 dac1 dac2 dac3 dac4 dac5 0 0 0 0 imain irep vdd 0 mootrim_dac",
        "xbias imain 0 pg ng vddb 0 mootrim_bias",
        "rrep irep vdd 5k",
    ]


def fixed_bias(current):
    """Gate lines from a bench current through the bias block's output mirrors."""
    return [
        "* FIXED BIAS",
        f"iref vddb ref {DIODE_GAIN * current:.6e}",
        mos("xref", "ref", "ref", "0", "0", "nfet_01v8", 4, 2, "bench mirror, long for a flat output"),
        mos("xsink", "pg", "ref", "0", "0", "nfet_01v8", 4, 2, "sinks the PMOS gate-line diode current"),
        mos("xpd", "pg", "pg", "vddb", "vddb", "pfet_01v8", 37.5, 0.3, "1:4 to the starving PMOS, as in the bias block"),
        mos("xnp", "ng", "pg", "vddb", "vddb", "pfet_01v8", 18.75, 0.3, "half the PMOS line's current"),
        mos("xnd", "ng", "ng", "0", "0", "nfet_01v8", 2.5, 0.3, "1:8 to the starving NMOS"),
    ]


def dac_lines(code_variable):
    lines = [f"let bits = ${code_variable}"]
    for bit in range(6):
        lines += [
            "let level = (bits - 2 * floor(bits / 2)) * vdd_level",
            f"alter vdac{bit} dc = level",
            "let bits = floor(bits / 2)",
        ]
    return lines


def clamp(name):
    return [f"if {name} lt 0", f"  let {name} = 0", "end", f"if {name} gt 63", f"  let {name} = 63", "end"]


def control(windows, half, fixed=False):
    """Trim search on the first two windows, then every window at the chosen DAC code.

    Full scale goes nearly as one over the DAC current, which is linear in
    the code, so the search fits 1/full through two codes, tries the code
    that the fit gives, and takes up to two more steps along the same slope.
    Every value that outlives a transient is kept as a string variable,
    because vectors vanish with the plot of the analysis that made them.
    """
    if windows[0][0] != FULL_CODE or windows[1][0] != 0:
        raise ValueError("the trim search needs code 127 and then code 0 at the start")
    # The search stops after the third edge at code 0.
    trial_windows = [windows[0], (0, 3)]
    _, _, trim_stop = edge_times(trial_windows, TRIM_SPACING)
    full_edges = measured_edges(trial_windows, 0)
    zero_edges = measured_edges(trial_windows, 1)
    total = sum(count for _, count in windows)

    def meas(name, edge, number):
        return (f"meas tran {name} trig v(line_in) val={half} {edge}={number} "
                f"targ v(line_out) val={half} {edge}={number}")

    trial = ["let vdd_level = $vdd_level", f"option trtol={TRIM_TRTOL}"] + ([] if fixed else dac_lines("trial")) + [
        f"tran 10p {trim_stop + 0.2e-9:.6e} 0 100p",
        meas("rise_full", "rise", full_edges["rise"]),
        meas("fall_full", "fall", full_edges["fall"]),
        meas("rise_zero", "rise", zero_edges["rise"]),
        meas("fall_zero", "fall", zero_edges["fall"]),
        "let full = (fall_full + rise_full - fall_zero - rise_zero) / 2",
        "let zero = (fall_zero + rise_zero) / 2",
        "set full = \"$&full\"",
        "set zero = \"$&zero\"",
    ] + ([] if fixed else ["echo trial_code = $trial"]) + [
        "echo trial_full = $full",
        "echo trial_zero = $zero",
    ]

    start = [f"set vdd_level = {2 * half}", ""]
    if fixed:
        search = ["* SPACING", "set trial = 0"] + trial + [
            "set full_code = $full",
            "set zero_code = $zero",
        ]
    else:
        search = trim_search(trial)
    return start + search + all_windows(total, fixed)


def trim_search(trial):
    """Code of the DAC whose full scale lies nearest the target."""
    def nested(body, depth):
        return ["  " * depth + line for line in body]

    return [
        "* TWO POINTS",
        f"set trial = {TRIM_LOW}",
    ] + trial + [
        "set full_low = $full",
        f"set trial = {TRIM_HIGH}",
    ] + trial + [
        "set full_high = $full",
        "",
        "* FIT AND TRY",
        f"let fit = (1 / $full_high - 1 / $full_low) / {TRIM_HIGH - TRIM_LOW}",
        "if fit le 0",
        "  echo trim_error = 1",
        "  quit 1",
        "end",
        "set fit = \"$&fit\"",
        f"let guess = floor({TRIM_LOW} + (1 / {TARGET:.6e} - 1 / $full_low) / $fit + 0.5)",
    ] + clamp("guess") + [
        "set trial = \"$&guess\"",
    ] + trial + [
        "set code = $trial",
        "set full_code = $full",
        "set zero_code = $zero",
        "",
        "* STEPS ALONG THE SLOPE",
        "set stepping = 1",
        f"repeat {TRIM_STEPS}",
        "  if $stepping = 1",
        f"    let next = floor($code + (1 / {TARGET:.6e} - 1 / $full_code) / $fit + 0.5)",
    ] + nested(clamp("next"), 2) + [
        "    if next = $code",
        "      set stepping = 0",
        "    end",
        "  end",
        "  if $stepping = 1",
        "    set trial = \"$&next\"",
    ] + nested(trial, 2) + [
        f"    let distance_new = abs($full - {TARGET:.6e})",
        f"    let distance_old = abs($full_code - {TARGET:.6e})",
        "    if distance_new lt distance_old",
        "      set code = $trial",
        "      set full_code = $full",
        "      set zero_code = $zero",
        "    else",
        "      set stepping = 0",
        "    end",
        "  end",
        "end",
        "echo trim_code = $code",
        "echo trim_full = $full_code",
    ]


def all_windows(total, fixed):
    """Every window at the chosen DAC code, or at the fixed bias."""
    return [
        "",
        "* ALL WINDOWS",
        f"let spacing = {SPACING_GAIN} * ($zero_code + $full_code) + {SPACING_MARGIN:.6e}",
        f"let stop = {LEAD:.6e} + {total} * spacing",
        "set spacing = \"$&spacing\"",
        "set stop = \"$&stop\"",
        "echo spacing = $spacing",
        "alterparam spacing = $spacing",
        "reset",
        f"option trtol={TRTOL}",
    ] + ([] if fixed else ["set trial = $code", "let vdd_level = $vdd_level"] + dac_lines("trial")) + [
        "tran 10p $stop 0 100p",
        "wrdata lin_waveform.txt v(line_in) v(line_out)",
        "echo run_done = 1",
    ]


# MEASUREMENT

def edge_delays(time, line_in, line_out, level, count, guard=0.0):
    """Delay of every input edge to its own output edge, in input order.

    The input starts low, so even edges rise and odd edges fall. Every output
    edge must land guard ahead of the next input edge, where the code may
    change, or the edges were not apart.
    """
    rise_in = crossings(time, line_in, level, "rise")
    fall_in = crossings(time, line_in, level, "fall")
    rise_out = crossings(time, line_out, level, "rise")
    fall_out = crossings(time, line_out, level, "fall")
    expected = ((count + 1) // 2, count // 2)
    for name, found, want in (("input rising", rise_in, expected[0]), ("input falling", fall_in, expected[1]),
                              ("output rising", rise_out, expected[0]), ("output falling", fall_out, expected[1])):
        if found.size != want:
            raise RuntimeError(f"{found.size} {name} edges, expected {want}")

    launch = np.empty(count)
    arrival = np.empty(count)
    launch[0::2], launch[1::2] = rise_in, fall_in
    arrival[0::2], arrival[1::2] = rise_out, fall_out
    if np.any(np.diff(launch) <= 0):
        raise RuntimeError("input edges out of order")
    delays = arrival - launch
    if np.any(delays <= 0) or np.any(arrival[:-1] >= launch[1:] - guard):
        raise RuntimeError("an output edge overlaps the next input edge")
    return delays


def window_delays(delays, windows):
    """Rising and falling delay per code from the last two edges of its last window."""
    total = sum(count for _, count in windows)
    if len(delays) != total:
        raise RuntimeError(f"{len(delays)} edge delays for {total} scheduled edges")
    rise, fall = {}, {}
    index = 0
    for code, count in windows:
        for edge in (index + count - 2, index + count - 1):
            if edge % 2 == 0:
                rise[code] = float(delays[edge])
            else:
                fall[code] = float(delays[edge])
        index += count
    if set(rise) != set(fall) or len(rise) != len({code for code, _ in windows}):
        raise RuntimeError("a code has no measured edge")
    return rise, fall


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"garbled figure line: {line.strip()}")
    return found


def carry_figures(rise, fall):
    """Carry-class figures, worst of rising and falling, as printed lines."""
    results = {"rise": carry_linearity(rise), "fall": carry_linearity(fall)}
    dnl_edge, dnl = worst_edge(results["rise"].dnl, results["fall"].dnl)
    inl_edge, inl = worst_edge(results["rise"].inl, results["fall"].inl)
    miss_edge, miss = worst_edge(results["rise"].miss, results["fall"].miss)
    lines = [
        f"dnl_lsb = {dnl:.4f}",
        f"inl_lsb = {inl:.4f}",
        f"weight_miss_lsb = {miss:.4f}",
    ]
    for edge, result in results.items():
        lines += [
            f"dnl_{edge}_lsb = {result.dnl:.4f}",
            f"inl_{edge}_lsb = {result.inl:.4f}",
            f"weight_miss_{edge}_lsb = {result.miss:.4f}",
        ]
    lines += [
        f"worst_dnl_carry = {results[dnl_edge].worst_carry}",
        f"worst_dnl_falling = {int(dnl_edge == 'fall')}",
        f"worst_inl_code = {results[inl_edge].worst_inl_code}",
        f"worst_inl_falling = {int(inl_edge == 'fall')}",
        f"worst_miss_code = {results[miss_edge].worst_miss_code}",
        f"worst_miss_falling = {int(miss_edge == 'fall')}",
    ]
    return lines


def sweep_figures(rise, fall):
    """Figures of all 128 codes, with the carry-class figures of the same run beside them."""
    rise_array = np.array([rise[code] for code in range(FULL_CODE + 1)])
    fall_array = np.array([fall[code] for code in range(FULL_CODE + 1)])
    dnl_rise, inl_rise = dnl_inl(rise_array)
    dnl_fall, inl_fall = dnl_inl(fall_array)
    dnl_edge, dnl = worst_edge(worst_abs(dnl_rise), worst_abs(dnl_fall))
    inl_edge, inl = worst_edge(worst_abs(inl_rise), worst_abs(inl_fall))
    lines = [
        f"dnl_lsb = {dnl:.4f}",
        f"inl_lsb = {inl:.4f}",
        f"dnl_rise_lsb = {worst_abs(dnl_rise):.4f}",
        f"dnl_fall_lsb = {worst_abs(dnl_fall):.4f}",
        f"inl_rise_lsb = {worst_abs(inl_rise):.4f}",
        f"inl_fall_lsb = {worst_abs(inl_fall):.4f}",
        f"worst_dnl_code = {worst_code(dnl_rise if dnl_edge == 'rise' else dnl_fall)}",
        f"worst_dnl_falling = {int(dnl_edge == 'fall')}",
        f"worst_inl_code = {worst_code(inl_rise if inl_edge == 'rise' else inl_fall)}",
        f"worst_inl_falling = {int(inl_edge == 'fall')}",
    ]
    return lines + ["carry_" + line for line in carry_figures(rise, fall)[:3]]


# RUN

def environment():
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "process": os.environ["SIGNOFF_PROCESS"],
        }
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run through signoff")
    env["lock_current"] = LOCK_CURRENT.get(env["process"])
    return env


def load_cell(folder):
    """Copy the kit buffer that loads the line into the run folder."""
    library = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = library.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__buf_4 ")
    end = text.index(".ends", start) + len(".ends")
    (folder / "load_cell.spice").write_text(text[start:end] + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lin")
    parser.add_argument("--sweep", action="store_true", help="all 128 codes instead of the carry classes")
    parser.add_argument("--settle", type=int, default=0, help="unmeasured edges added to every window")
    parser.add_argument("--fixed", action="store_true",
                        help="the line alone at the corner's lock current, with no DAC and no search")
    arguments = parser.parse_args(argv)
    sweep = arguments.sweep
    if arguments.settle < 0:
        raise RuntimeError("--settle must not be negative")

    env = environment()
    if arguments.fixed and env["lock_current"] is None:
        raise RuntimeError(f"no lock current for process {env['process']}")
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    load_cell(folder)
    windows = schedule(sweep_plan() if sweep else carry_plan(), arguments.settle)
    (folder / "lin.sp").write_text(deck(env, windows, arguments.fixed))

    with open(folder / "lin.log", "w") as log_file:
        result = subprocess.run(["ngspice", "-b", "lin.sp"], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT)
    log = (folder / "lin.log").read_text()
    found = figures(log)
    if result.returncode != 0 or "run_done" not in found or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"simulation failed, see {folder / 'lin.log'}")
    for name in ("spacing",) if arguments.fixed else ("trim_code", "spacing"):
        if name not in found or not np.isfinite(found[name]):
            raise RuntimeError(f"{name} missing from the log")

    data = np.loadtxt(folder / "lin_waveform.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise RuntimeError("waveform file is garbled")
    delays = edge_delays(data[:, 0], data[:, 1], data[:, 3], env["vdd"] / 2,
                         sum(count for _, count in windows), LEAD)
    rise, fall = window_delays(delays, windows)
    np.savetxt(folder / "lin_edges.txt", delays, header="delay_s of every input edge, rising first")
    codes = sorted(rise)
    np.savetxt(folder / "lin_delays.txt", [[code, rise[code], fall[code]] for code in codes],
               header="code rise_s fall_s")

    lines = sweep_figures(rise, fall) if sweep else carry_figures(rise, fall)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    full = (rise[FULL_CODE] - rise[0] + fall[FULL_CODE] - fall[0]) / 2
    if arguments.fixed:
        print(f"bias_ua = {env['lock_current'] * 1e6:.2f}")
    else:
        print(f"trim_code = {int(found['trim_code'])}")
    print(f"fs_ns = {full * 1e9:.4f}")
    print(f"fs_error_pct = {(full / TARGET - 1) * 100:.2f}")
    print(f"d0_ns = {(rise[0] + fall[0]) / 2 * 1e9:.4f}")
    for line in lines:
        print(line)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"lin: {error}")
