#!/usr/bin/env python3

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mootrim.edges import crossings  # noqa: E402
from mootrim.linearity import dnl_inl, worst_abs, worst_code  # noqa: E402

PERIOD = 2e-9
TARGET = PERIOD * 127 / 128
SOURCE_EDGE = 50e-12
LEAD = 0.3e-9
TRIM_SPACING = 9e-9
TRIM_LOW = 16
TRIM_HIGH = 48
TRIM_WALK = 6
SPACING_GAIN = 1.15
SPACING_MARGIN = 0.4e-9
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# EDGE SCHEDULE

def schedule():
    """Code and edge count of every window, in simulation order.

    Switching a unit off while its node is high leaves its bottom plate at
    ground, so the next fall of that node drives the plate below ground and
    the switch clamps it. Every window that turns a unit off, and the first
    window after the operating point, gets one extra edge that is not measured.
    Code 127 comes first so that every off unit at code 0 has been switched
    off by its gate, as in every later window, and not left as the operating
    point set it.
    """
    codes = [127, 0] + list(range(1, 127))
    windows = []
    previous = None
    for code in codes:
        turns_off = previous is None or (previous & ~code) != 0
        windows.append((code, 3 if turns_off else 2))
        previous = code
    return windows


def edge_times(windows, spacing):
    """Input edge times and window starts, for one spacing function of the code."""
    starts, edges = [], []
    time = 0.0
    for code, count in windows:
        starts.append(time)
        step = spacing(code)
        edges += [time + LEAD + index * step for index in range(count)]
        time += LEAD + count * step
    return np.array(starts), np.array(edges), time


def expression(constant, base, slope):
    """Time as an expression of the spacing parameters, for the deck."""
    return f"{{{constant:.6e}+{base}*spacing_base+{slope}*spacing_slope}}"


def symbolic_times(windows):
    """Edge and window-start times as (lead count, base count, slope sum) triples."""
    starts, edges = [], []
    leads = bases = slopes = 0
    for code, count in windows:
        starts.append((leads, bases, slopes))
        edges += [(leads + 1, bases + index, slopes + index * code) for index in range(count)]
        leads += 1
        bases += count
        slopes += count * code
    return starts, edges


def pwl(points):
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


# DECK

def mos(name, drain, gate, source, bulk, model, width, length, reason):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} $ {reason}")


def deck(env, windows):
    vdd = env["vdd"]
    half = vdd / 2
    starts, edges = symbolic_times(windows)

    def at(triple, offset=0.0):
        leads, bases, slopes = triple
        return expression(leads * LEAD + offset, bases, slopes)

    lines = [
        "mootrim lin",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include load_cell.spice",
        "* Wire load estimate: 5 fF on the line input and 10 fF on the line output (cw*).",
        f".param spacing_base={TRIM_SPACING:.6e} spacing_slope=0",
        "* trtol=0.3 keeps every delay within about 2 ps of a run with a 2 ps maximum step,",
        "* while the 100 ps maximum step keeps the quiet stretches cheap.",
        ".option klu trtol=0.3",
        "",
        "* SUPPLIES AND REFERENCE",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iref vdd iref 20u",
        "",
        "* DAC CODE",
    ]
    for bit in range(6):
        lines.append(f"vdac{bit} dac{bit}_source 0 0")
        lines.append(f"rdac{bit} dac{bit}_source dac{bit} 1k")
    lines += [
        "xdac iref dac0 dac1 dac2 dac3 dac4 dac5 0 0 0 0 imain irep vdd 0 mootrim_dac",
        "xbias imain 0 pg ng vddb 0 mootrim_bias",
        "rrep irep vdd 5k",
        "",
        "* LINE CODE",
    ]
    for bit in range(7):
        points = [("0", 0.0 if not windows[0][0] >> bit & 1 else vdd)]
        for (code, _), (previous, _), start in zip(windows[1:], windows[:-1], starts[1:]):
            old, new = previous >> bit & 1, code >> bit & 1
            if old != new:
                points += [(at(start), old * vdd), (at(start, SOURCE_EDGE), new * vdd)]
        lines.append(f"vcode{bit} code{bit}_source 0 {pwl(points)}")
        lines.append(f"rcode{bit} code{bit}_source code{bit} 100")

    # The source is inverted by the chain, so it starts high for a low line input.
    source = [("0", vdd)]
    level = vdd
    for triple in edges:
        source += [(at(triple), level), (at(triple, SOURCE_EDGE), vdd - level)]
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
    lines += control(windows, half)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_lines(code_variable):
    lines = [f"let bits = ${code_variable}"]
    for bit in range(6):
        lines += [
            "let level = (bits - 2 * floor(bits / 2)) * vdd_level",
            f"alter vdac{bit} dc = level",
            "let bits = floor(bits / 2)",
        ]
    return lines


def control(windows, half):
    """Trim search on the first two windows, then the full code run."""
    _, _, trim_stop = edge_times(windows[:2], lambda code: TRIM_SPACING)
    leads = len(windows)
    bases = sum(count for _, count in windows)
    slopes = sum(count * code for code, count in windows)
    trial = ["let vdd_level = $vdd_level"] + dac_lines("trial") + [
        f"tran 10p {trim_stop + 0.2e-9:.6e} 0 100p",
        f"meas tran fall_full trig v(line_in) val={half} fall=1 targ v(line_out) val={half} fall=1",
        f"meas tran rise_full trig v(line_in) val={half} rise=2 targ v(line_out) val={half} rise=2",
        f"meas tran fall_zero trig v(line_in) val={half} fall=3 targ v(line_out) val={half} fall=3",
        f"meas tran rise_zero trig v(line_in) val={half} rise=3 targ v(line_out) val={half} rise=3",
        "let full = (fall_full + rise_full - fall_zero - rise_zero) / 2",
        "let zero = (fall_zero + rise_zero) / 2",
        "set full = \"$&full\"",
        "set zero = \"$&zero\"",
        "echo trial_code = $trial",
        "echo trial_full = $full",
        "echo trial_zero = $zero",
    ]

    def nested(body, depth):
        return ["  " * depth + line for line in body]

    side = f"$full > {TARGET:.6e}"
    return [
        f"set vdd_level = {2 * half}",
        "",
        "* TWO POINTS",
        f"set trial = {TRIM_LOW}",
    ] + trial + [
        "set full_low = $full",
        f"set trial = {TRIM_HIGH}",
    ] + trial + [
        "set full_high = $full",
        "",
        "* GUESS",
        f"let slope = (1 / $full_high - 1 / $full_low) / {TRIM_HIGH - TRIM_LOW}",
        f"let guess = floor({TRIM_LOW} + (1 / {TARGET:.6e} - 1 / $full_low) / slope + 0.5)",
        "if guess < 0",
        "  let guess = 0",
        "end",
        "if guess > 63",
        "  let guess = 63",
        "end",
        "set trial = \"$&guess\"",
    ] + trial + [
        "set code = $trial",
        "set full_code = $full",
        "set zero_code = $zero",
        "set direction = -1",
        f"if {side}",
        "  set direction = 1",
        "end",
        "",
        "* WALK TO THE TARGET",
        # A slow line needs more current, so the walk goes up the DAC while
        # the full scale stays above the target and stops where it crosses.
        "set walking = 1",
        f"repeat {TRIM_WALK}",
        "  let next = $code + $direction",
        "  if next < 0",
        "    set walking = 0",
        "  end",
        "  if next > 63",
        "    set walking = 0",
        "  end",
        "  if $walking = 1",
        "    set trial = \"$&next\"",
    ] + nested(trial, 2) + [
        "    set crossed = 1",
        f"    if {side}",
        "      if $direction = 1",
        "        set crossed = 0",
        "      end",
        "    else",
        "      if $direction = -1",
        "        set crossed = 0",
        "      end",
        "    end",
        "    set keep = 1",
        "    if $crossed = 1",
        "      set walking = 0",
        f"      let distance_new = abs($full - {TARGET:.6e})",
        f"      let distance_old = abs($full_code - {TARGET:.6e})",
        "      if distance_new >= distance_old",
        "        set keep = 0",
        "      end",
        "    end",
        "    if $keep = 1",
        "      set code = $trial",
        "      set full_code = $full",
        "      set zero_code = $zero",
        "    end",
        "  end",
        "end",
        "echo trim_code = $code",
        "echo trim_full = $full_code",
        "",
        "* ALL CODES",
        f"let spacing = {SPACING_GAIN} * $zero_code + {SPACING_MARGIN:.6e}",
        f"let slope = {SPACING_GAIN} * $full_code / 127",
        f"let stop = {leads * LEAD:.6e} + {bases} * spacing + {slopes} * slope",
        "set spacing = \"$&spacing\"",
        "set slope = \"$&slope\"",
        "set stop = \"$&stop\"",
        "echo spacing_base = $spacing",
        "echo spacing_slope = $slope",
        "alterparam spacing_base = $spacing",
        "alterparam spacing_slope = $slope",
        "reset",
        "set trial = $code",
        "let vdd_level = $vdd_level",
    ] + dac_lines("trial") + [
        "tran 10p $stop 0 100p",
        "wrdata lin_waveform.txt v(line_in) v(line_out)",
        "echo run_done = 1",
    ]


# MEASUREMENT

def edge_delays(time, line_in, line_out, level, count):
    """Delay of every input edge to its own output edge, in input order.

    The input starts low, so even edges rise and odd edges fall. Every output
    edge must land before the next input edge, or the edges were not apart.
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
    if np.any(delays <= 0) or np.any(arrival[:-1] >= launch[1:]):
        raise RuntimeError("an output edge overlaps the next input edge")
    return delays


def window_delays(delays, windows):
    """Rising and falling delay per code from the last two edges of each window."""
    total = sum(count for _, count in windows)
    if len(delays) != total:
        raise RuntimeError(f"{len(delays)} edge delays for {total} scheduled edges")
    codes = len(windows)
    rise = np.full(codes, np.nan)
    fall = np.full(codes, np.nan)
    index = 0
    for code, count in windows:
        for edge in (index + count - 2, index + count - 1):
            if edge % 2 == 0:
                rise[code] = delays[edge]
            else:
                fall[code] = delays[edge]
        index += count
    if np.any(np.isnan(rise)) or np.any(np.isnan(fall)):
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


# RUN

def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        sys.exit(f"lin: {missing} is not set; run through signoff")


def load_cell(folder):
    """Copy the kit buffer that loads the line into the run folder."""
    library = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = library.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__buf_4 ")
    end = text.index(".ends", start) + len(".ends")
    (folder / "load_cell.spice").write_text(text[start:end] + "\n")


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    load_cell(folder)
    windows = schedule()
    (folder / "lin.sp").write_text(deck(env, windows))

    with open(folder / "lin.log", "w") as log_file:
        result = subprocess.run(["ngspice", "-b", "lin.sp"], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT)
    log = (folder / "lin.log").read_text()
    found = figures(log)
    if result.returncode != 0 or "run_done" not in found or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"simulation failed, see {folder / 'lin.log'}")
    for name in ("trim_code", "spacing_base", "spacing_slope"):
        if name not in found or not np.isfinite(found[name]):
            raise RuntimeError(f"{name} missing from the log")

    data = np.loadtxt(folder / "lin_waveform.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise RuntimeError("waveform file is garbled")
    delays = edge_delays(data[:, 0], data[:, 1], data[:, 3], env["vdd"] / 2,
                         sum(count for _, count in windows))
    rise, fall = window_delays(delays, windows)
    np.savetxt(folder / "lin_edges.txt", delays, header="delay_s of every input edge, rising first")
    np.savetxt(folder / "lin_delays.txt", np.column_stack([np.arange(128), rise, fall]),
               header="code rise_s fall_s")

    dnl_rise, inl_rise = dnl_inl(rise)
    dnl_fall, inl_fall = dnl_inl(fall)
    dnl_worst = max((dnl_rise, dnl_fall), key=worst_abs)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"trim_code = {int(found['trim_code'])}")
    print(f"fs_ns = {(rise[-1] - rise[0] + fall[-1] - fall[0]) / 2 * 1e9:.4f}")
    print(f"d0_ns = {(rise[0] + fall[0]) / 2 * 1e9:.4f}")
    print(f"dnl_lsb = {max(worst_abs(dnl_rise), worst_abs(dnl_fall)):.4f}")
    print(f"inl_lsb = {max(worst_abs(inl_rise), worst_abs(inl_fall)):.4f}")
    print(f"dnl_rise_lsb = {worst_abs(dnl_rise):.4f}")
    print(f"dnl_fall_lsb = {worst_abs(dnl_fall):.4f}")
    print(f"inl_rise_lsb = {worst_abs(inl_rise):.4f}")
    print(f"inl_fall_lsb = {worst_abs(inl_fall):.4f}")
    print(f"worst_dnl_code = {worst_code(dnl_worst)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"lin: {error}")
