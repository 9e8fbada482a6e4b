#!/usr/bin/env python3
"""Trim the DAC on the main line's own full scale, then measure all 128 codes."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

PERIOD = 2e-9
TARGET = PERIOD * 127 / 128
CODE_EDGE = 50e-12
LEAD = 0.4e-9
HALF_PERIOD = 1.2e-9
TAIL = 0.6e-9

# DAC codes for the first two full-scale runs, by process
TRIM_START = {"tt": (20, 32), "ss": (50, 62), "ff": (8, 20)}


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        }
    except KeyError as missing:
        sys.exit(f"lin: {missing} is not set; run through signoff")


def load_cell(folder):
    """Copy the kit buffer that loads the line into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__buf_4 ")
    end = text.index(".ends", start) + len(".ends")
    path = folder / "load_cell.spice"
    path.write_text(text[start:end] + "\n")
    return path


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def bit_waveform(levels, starts, vdd):
    """Piecewise-linear source for one pin from its level in each window."""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, start in zip(levels[1:], levels[:-1], starts[1:]):
        if level != previous:
            points.append((start, previous * vdd))
            points.append((start + CODE_EDGE, level * vdd))
    return pwl(points)


def deck(env, dac_code, codes, starts, stop):
    vdd = env["vdd"]
    lines = [
        "mootrim lin",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include load_cell.spice",
        "",
        "* SUPPLIES AND REFERENCE",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iref vdd iref 20u",
        "",
        "* DAC CODE",
    ]
    for bit in range(6):
        level = (dac_code >> bit) & 1
        lines.append(f"vdac{bit} dac{bit}_source 0 {level * vdd}")
        lines.append(f"rdac{bit} dac{bit}_source dac{bit} 1k")
    lines += [
        "xdac iref dac0 dac1 dac2 dac3 dac4 dac5 0 imain ilong ishort vdd 0 mootrim_dac",
        "rlong ilong vdd 5k",
        "rshort ishort vdd 5k",
        "",
        "* LINE CODE",
    ]
    # Every window gets one rising and one falling edge at the line input.
    for bit in range(7):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"vcode{bit} code{bit}_source 0 {bit_waveform(levels, starts, vdd)}")
        lines.append(f"rcode{bit} code{bit}_source code{bit} 100")
    clock = [(0.0, 0.0)]
    for start in starts:
        clock += [(start + LEAD, 0.0), (start + LEAD + CODE_EDGE, vdd),
                  (start + LEAD + HALF_PERIOD, vdd), (start + LEAD + HALF_PERIOD + CODE_EDGE, 0.0)]
    lines += [
        "",
        "* CLOCK THROUGH AN INVERTER CHAIN",
        f"vclock clock_source 0 {pwl(clock)}",
        "rclock clock_source clock 50",
    ]
    stages = [("clock", "chain1", 1, 0.5), ("chain1", "chain2", 3, 1.5), ("chain2", "line_in", 8, 4)]
    for index, (node_in, node_out, pmos, nmos) in enumerate(stages):
        lines.append(f"xcp{index} {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 w={pmos} l=0.15 "
                     f"ad={pmos * 0.29:.4g} as={pmos * 0.29:.4g} pd={2 * (pmos + 0.29):.4g} ps={2 * (pmos + 0.29):.4g}")
        lines.append(f"xcn{index} {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={nmos} l=0.15 "
                     f"ad={nmos * 0.29:.4g} as={nmos * 0.29:.4g} pd={2 * (nmos + 0.29):.4g} ps={2 * (nmos + 0.29):.4g}")
    lines += [
        "cwchain line_in 0 5f",
        "",
        "* MAIN LINE INTO ITS NEXT STAGE",
        "xline line_in line_out code0 code1 code2 code3 code4 code5 code6 0 0 0 imain vdd vddb 0 mootrim_line",
        "xload line_out 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_4",
        "cwout line_out 0 10f",
        "",
        ".control",
        "set num_threads=1",
        "save v(line_in) v(line_out)",
        f"tran 10p {stop:.6e}",
        "wrdata lin_waveform.txt v(line_in) v(line_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(time, voltage, level):
    """Times of rising and falling crossings of one level, linearly interpolated."""
    above = voltage >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - voltage[change]) / (voltage[change + 1] - voltage[change])
    moment = time[change] + fraction * (time[change + 1] - time[change])
    rising = above[change + 1]
    return moment[rising], moment[~rising]


def first_after(edges, start, stop):
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) != 1:
        raise RuntimeError(f"expected one edge between {start:.3e} and {stop:.3e}, found {len(inside)}")
    return inside[0]


def run(env, name, dac_code, codes, windows):
    starts = [float(start) for start in np.cumsum([0.0] + list(windows[:-1]))]
    stop = starts[-1] + windows[-1]
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    load_cell(folder)
    (folder / "lin.sp").write_text(deck(env, dac_code, codes, starts, stop))
    result = subprocess.run(["ngspice", "-b", "lin.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "lin.log").write_text(result.stdout + result.stderr)
    waveform = folder / "lin_waveform.txt"
    if result.returncode != 0 or not waveform.exists() or "rror" in result.stdout:
        raise RuntimeError(f"simulation {name} failed, see {folder / 'lin.log'}")
    data = np.loadtxt(waveform)
    time, line_in, line_out = data[:, 0], data[:, 1], data[:, 3]
    half = env["vdd"] / 2
    in_rise, in_fall = crossings(time, line_in, half)
    out_rise, out_fall = crossings(time, line_out, half)
    rise, fall = [], []
    for start, end in zip(starts, list(starts[1:]) + [stop]):
        launch_rise = first_after(in_rise, start, end)
        launch_fall = first_after(in_fall, start, end)
        rise.append(first_after(out_rise, launch_rise, end) - launch_rise)
        fall.append(first_after(out_fall, launch_fall, end) - launch_fall)
    return np.array(rise), np.array(fall)


def full_scale(env, dac_code):
    rise, fall = run(env, f"trim_{dac_code}", dac_code, [0, 0, 127], [9e-9, 9e-9, 9e-9])
    return (rise[2] + fall[2] - rise[1] - fall[1]) / 2, (rise[1] + fall[1]) / 2


def trim(env):
    # 1/FS is nearly linear in the DAC code, since the current is.
    low, high = TRIM_START.get(env["process"], (20, 32))
    full_low, _ = full_scale(env, low)
    full_high, delay_zero = full_scale(env, high)
    slope = (1 / full_high - 1 / full_low) / (high - low)
    code = low + (1 / TARGET - 1 / full_low) / slope
    return int(min(63, max(0, round(code)))), delay_zero


def linearity(delays):
    lsb = (delays[-1] - delays[0]) / (len(delays) - 1)
    steps = np.diff(delays) / lsb
    dnl = steps - 1
    inl = (delays - delays[0]) / lsb - np.arange(len(delays))
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), lsb


def main():
    env = environment()
    code, delay_zero = trim(env)

    # Each window leaves room for the rising edge, the falling edge and the line delay.
    full = TARGET
    # The first window only clamps the bottom plates of the off units, whose
    # first falling edge sees them fully, and is not measured.
    codes = [0] + list(range(128))
    windows = [LEAD + HALF_PERIOD + 1.6 * delay_zero + full * index / 127 + TAIL for index in codes]
    rise, fall = run(env, "codes", code, codes, windows)
    rise, fall, codes = rise[1:], fall[1:], codes[1:]

    dnl_rise, inl_rise, lsb_rise = linearity(rise)
    dnl_fall, inl_fall, lsb_fall = linearity(fall)
    np.savetxt(env["folder"] / "lin_delays.txt", np.column_stack([codes, rise, fall]),
               header="code rise_s fall_s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"trim_code = {code}")
    print(f"fs_ns = {(rise[-1] - rise[0] + fall[-1] - fall[0]) / 2 * 1e9:.4f}")
    print(f"lsb_ps = {(lsb_rise + lsb_fall) / 2 * 1e12:.3f}")
    print(f"d0_ns = {(rise[0] + fall[0]) / 2 * 1e9:.4f}")
    print(f"dnl_lsb = {max(dnl_rise, dnl_fall):.4f}")
    print(f"inl_lsb = {max(inl_rise, inl_fall):.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"lin: {error}")
