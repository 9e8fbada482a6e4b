#!/usr/bin/env python3

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lin  # noqa: E402
from mootrim import model  # noqa: E402
from mootrim.edges import crossings  # noqa: E402

PERIOD = 2e-9
TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES = (1.62, 1.80, 1.98)
CORNER_FACTORS = (0.8,)
AXIS_FACTORS = (0.8, 1.25)
PROCESSES = 3
REFERENCE_UA = 20.0

# Code order at the reference: every step of the chain turns units on only,
# then the spaced codes turn some off, then the slow range turns B units on.
CHAIN = [(0, 0, 0), (1, 0, 0), (3, 0, 0), (7, 0, 0), (15, 0, 0), (31, 0, 0), (63, 0, 0), (127, 0, 0), (127, 1, 0)]
SPACED = [(119, 0, 0), (97, 0, 0)]
SLOW = [(127, 1, 1)]
SHORT = [(0, 0, 0), (127, 1, 0)]

# Edge timing from a pessimistic delay: D0 up to 2.3 periods at the lock
# current, slower still away from the corner's own supply and temperature.
# Each edge leaves the line before the next one enters. With edges 2.5 ns
# apart, the slow first edge after the operating point or a code change
# shortened the pulse behind it, and rising and falling delays split by up
# to 180 ps.
SOURCE_EDGE = 50e-12
LEAD = 0.3e-9
D0_PERIODS = 2.3
AWAY = 1.35
SPACING_GAIN = 1.15
SPACING_MARGIN = 0.4e-9
TRTOL = 1
CURRENT_TOLERANCE = 0.03

# RAMPS
# One decision per eight reference periods (16 ns). Each ramp runs over
# RAMP_CYCLES decisions one way and back, after LOCK_CYCLES at its start:
# -40 to 105 C in 1.05 ms (138 C/ms) and 1.62 to 1.98 V in 1.05 ms
# (0.34 V/ms). That is a fast thermal ramp for a module and still far slower
# than the loop, whose sub-step moves one count per decision. The hold at
# the corner, HOLD_CYCLES each way, shows the dither alone. The main filter
# takes the shortest tau that bias_filter measured (ss), where the dither
# shows most.
LOCK_CYCLES = 400
RAMP_CYCLES = 65536
HOLD_CYCLES = 4096
FILTER_NS = 200.0
WANDER_CODE = 64
TRACE_EVERY = 256


# LINE RUNS

def units_on(window):
    """A and B units switched in, as masks with the extra unit at bit 7."""
    code, extra, slow = window
    units = code | (extra << 7)
    return units, units if slow else 0


def unit_count(mask):
    return (mask & 127) + (mask >> 7 & 1)


def windows_of(plan):
    """Edge count of every window: two measured, and unmeasured edges where units turn off."""
    windows = [(plan[0], 3)]
    for previous, window in zip(plan[:-1], plan[1:]):
        old_a, old_b = units_on(previous)
        new_a, new_b = units_on(window)
        off = unit_count(old_a & ~new_a) + unit_count(old_b & ~new_b)
        count = 2 + int(off > 0) + (lin.SETTLE_EDGES if off >= lin.SETTLE_UNITS else 0)
        windows.append((window, count))
    return windows


def estimate(window, slowness):
    code, extra, slow = window
    units = (code + extra) * (2 if slow else 1)
    return PERIOD * (D0_PERIODS + units / model.FULL_UNITS) * slowness


def timing(windows, slowness):
    """Code change times, input edge times and stop time of one schedule."""
    changes, edges = [], []
    start = 0.0
    for window, count in windows:
        spacing = SPACING_GAIN * estimate(window, slowness) + SPACING_MARGIN
        changes.append(start)
        edges += [start + LEAD + index * spacing for index in range(count)]
        start = edges[-1] + spacing
    return np.array(changes), np.array(edges), start


def line_deck(env, batch):
    """One schedule of codes, simulated once for every run of the batch.

    Each run sets the supply, the bias current and the temperature, so the
    models and the netlist are read once.
    """
    windows = batch["windows"]
    changes, edges, stop = timing(windows, batch["slowness"])
    lines = [
        "mootrim model line runs",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include load_cell.spice",
        "* Wire load estimate: 5 fF on the line input and 10 fF on the line output (cw*).",
        f".param level={env['vdd']} bias={env['lock_current']:.6e}",
        f"* trtol={TRTOL} kept line delays within about 5 ps of a 2 ps reference run.",
        f".option klu trtol={TRTOL} noinit",
        "",
        "* SUPPLIES",
        "vdd vdd 0 {level}",
        "vddb vddb 0 {level}",
        "",
        "* BIAS",
        "* The bench current enters an NMOS diode, whose mirror sinks the bias",
        "* block's input current as the DAC does, with track low.",
        "iref vddb ref {bias}",
        lin.mos("xref", "ref", "ref", "0", "0", "nfet_01v8", 4, 2, "bench mirror, long for a flat output"),
        lin.mos("xsink", "sink", "ref", "0", "0", "nfet_01v8", 4, 2, "bench mirror output"),
        "vsense ibias sink 0",
        "xbias ibias 0 pg ng vddb 0 mootrim_bias",
        "",
        "* CODE, EXTRA UNIT AND RANGE",
    ]
    pins = [f"code{bit}" for bit in range(7)] + ["extra", "range"]
    for index, pin in enumerate(pins):
        def level(window):
            code, extra, slow = window
            value = code >> index & 1 if index < 7 else (extra if pin == "extra" else slow)
            return "{level}" if value else "0"
        points = [(0, level(windows[0][0]))]
        for (window, _), (previous, _), change in zip(windows[1:], windows[:-1], changes[1:]):
            if level(window) != level(previous):
                points += [(f"{change:.6e}", level(previous)), (f"{change + SOURCE_EDGE:.6e}", level(window))]
        lines.append(f"v{pin} {pin}_source 0 {lin.pwl(points)}")
        lines.append(f"r{pin} {pin}_source {pin} 100")

    # The chain inverts the source, so it starts high for a low line input.
    source = [(0, "{level}")]
    high = True
    for edge in edges:
        levels = ("{level}", "0") if high else ("0", "{level}")
        source += [(f"{edge:.6e}", levels[0]), (f"{edge + SOURCE_EDGE:.6e}", levels[1])]
        high = not high
    lines += [
        "",
        "* INPUT THROUGH AN INVERTER CHAIN",
        f"vsource drive_source 0 {lin.pwl(source)}",
        "rsource drive_source drive 50",
        lin.mos("xcp0", "chain1", "drive", "vdd", "vdd", "pfet_01v8", 1, 0.15, "first stage, light load on the 50 ohm source"),
        lin.mos("xcn0", "chain1", "drive", "0", "0", "nfet_01v8", 0.5, 0.15, "half the PMOS for a balanced edge"),
        lin.mos("xcp1", "chain2", "chain1", "vdd", "vdd", "pfet_01v8", 3, 0.15, "taper of three"),
        lin.mos("xcn1", "chain2", "chain1", "0", "0", "nfet_01v8", 1.5, 0.15, "taper of three"),
        lin.mos("xcp2", "line_in", "chain2", "vdd", "vdd", "pfet_01v8", 8, 0.15, "drives the line input as the receiver does"),
        lin.mos("xcn2", "line_in", "chain2", "0", "0", "nfet_01v8", 4, 0.15, "drives the line input as the receiver does"),
        "cwin line_in 0 5f",
        "",
        "* LINE INTO ITS NEXT STAGE",
        "xline line_in line_out code0 code1 code2 code3 code4 code5 code6 extra range pg ng vdd vddb 0 mootrim_line",
        "xload line_out 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_4",
        "cwout line_out 0 10f",
        "",
        ".control",
        "set num_threads=1",
        "save v(line_in) v(line_out)",
    ]
    # The mirror's ratio is read at the operating point and the bench current
    # corrected once, so the bias block takes the wanted current within
    # about 0.1%. The current taken during the run is what the fit uses, and
    # it is cleared first because a failed meas keeps its old value.
    for index, run in enumerate(batch["runs"]):
        lines += [
            f"alterparam level = {run['vdd']}",
            f"alterparam bias = {run['current']:.6e}",
            "reset",
            f"option temp={run['temp']}",
            "op",
            f"let corrected = {run['current']:.6e} * {run['current']:.6e} / i(vsense)",
            "set corrected = \"$&corrected\"",
            "alterparam bias = $corrected",
            "reset",
            f"option temp={run['temp']}",
            f"tran 10p {stop + 0.2e-9:.6e} 0 100p",
            "let taken = 0",
            f"meas tran taken avg i(vsense) from=0 to={stop:.6e}",
            f"echo current{index} = $&taken",
            f"wrdata {run['name']}.txt v(line_in) v(line_out)",
        ]
    lines += ["echo run_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", changes, len(edges)


def edge_delays(time, line_in, line_out, level, changes, count):
    """Delay of every input edge to its own output edge, in input order.

    The input starts low, so even edges rise and odd edges fall. Every
    output edge must land before the next input edge and before the next
    code change.
    """
    found = {}
    for name, wave in (("input", line_in), ("output", line_out)):
        for sense, want in (("rise", (count + 1) // 2), ("fall", count // 2)):
            times = crossings(time, wave, level, sense)
            if times.size != want:
                raise RuntimeError(f"{times.size} {name} {sense} edges, expected {want}")
            found[name, sense] = times
    launch, arrival = np.empty(count), np.empty(count)
    launch[0::2], launch[1::2] = found["input", "rise"], found["input", "fall"]
    arrival[0::2], arrival[1::2] = found["output", "rise"], found["output", "fall"]
    if np.any(np.diff(launch) <= 0) or np.any(np.diff(arrival) <= 0):
        raise RuntimeError("edges out of order")
    delays = arrival - launch
    if np.any(delays <= 0):
        raise RuntimeError("an output edge comes before its input edge")
    if np.any(arrival[:-1] >= launch[1:]):
        raise RuntimeError("an output edge lands after the next input edge")
    window = np.searchsorted(changes, launch, side="right")
    ends = np.append(changes[1:], np.inf)
    if np.any(arrival >= ends[window - 1]):
        raise RuntimeError("an output edge lands after the next code change")
    return delays


def window_delays(delays, windows):
    """Delay of every window, the mean of its last rising and falling edges."""
    total = sum(count for _, count in windows)
    if len(delays) != total:
        raise RuntimeError(f"{len(delays)} edge delays for {total} scheduled edges")
    result = []
    index = 0
    for window, count in windows:
        result.append((window, float(np.mean(delays[index + count - 2:index + count]))))
        index += count
    return result


def line_batch(env, batch):
    text, changes, count = line_deck(env, batch)
    simulate(env["folder"], batch["name"] + ".sp", text)
    found = lin.figures((env["folder"] / (batch["name"] + ".log")).read_text())
    points, currents = [], {}
    for index, run in enumerate(batch["runs"]):
        taken = found.get(f"current{index}")
        if taken is None or not abs(taken / run["current"] - 1) < CURRENT_TOLERANCE:
            raise RuntimeError(f"{run['name']} took {taken} A against {run['current']:.4g} A")
        currents[run["name"]] = taken
        data = read_columns(env["folder"] / (run["name"] + ".txt"), 2)
        delays = edge_delays(data[:, 0], data[:, 1], data[:, 3], run["vdd"] / 2, changes, count)
        points += [model.Delay(code, extra, slow, taken, run["temp"], run["vdd"], value)
                   for (code, extra, slow), value in window_delays(delays, batch["windows"])]
    return points, currents


def make_batch(name, plan, runs, lock):
    """A batch's windows and its slowest run's delay scale."""
    slowness = max(lock / run["current"] * (AWAY if run["away"] else 1.0) for run in runs)
    return {"name": name, "windows": windows_of(plan), "runs": runs, "slowness": slowness}


def line_batches(env):
    """The reference codes, the corner's other currents with the temperature axis, and the supply axis."""
    temp, vdd, lock = env["temp"], env["vdd"], env["lock_current"]

    def run(name, run_temp, run_vdd, factor):
        away = run_temp != temp or run_vdd != vdd
        return {"name": name, "temp": run_temp, "vdd": run_vdd, "current": factor * lock, "away": away}

    reference = [run("line_reference", temp, vdd, 1.0)]
    currents = [run(f"line_{factor:g}", temp, vdd, factor) for factor in CORNER_FACTORS]
    currents += [run(f"line_{other:g}C_{factor:g}", other, vdd, factor)
                 for other in TEMPERATURES if other != temp for factor in AXIS_FACTORS]
    supplies = [run(f"line_{other:g}V_{factor:g}", temp, other, factor)
                for other in SUPPLIES if other != vdd for factor in AXIS_FACTORS]
    return [make_batch("line_codes", CHAIN + SPACED + SLOW, reference, lock),
            make_batch("line_temperature", SHORT, currents, lock),
            make_batch("line_supply", SHORT, supplies, lock)]


# DAC RUN

def dac_deck(env, temp, vdd):
    lines = [
        "mootrim model DAC",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "* SUPPLIES AND REFERENCE",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        f"iref vdd iref {REFERENCE_UA}u",
        "",
        "* CODE PINS",
        "* The code and the sub-step are two swept levels, split into bits at",
        "* the supply's level and fed through 1 kohm.",
        "vcode code 0 0",
        "vsub sub 0 0",
    ]
    for bit in range(6):
        lines.append(f"bd{bit} d{bit}_source 0 v = v(vdd)*(floor((v(code) + 0.5)/{2**bit}) - 2*floor((v(code) + 0.5)/{2**(bit + 1)}))")
        lines.append(f"rd{bit} d{bit}_source dac{bit} 1k")
    for bit in range(4):
        lines.append(f"bf{bit} f{bit}_source 0 v = v(vdd)*(floor((v(sub) + 0.5)/{2**bit}) - 2*floor((v(sub) + 0.5)/{2**(bit + 1)}))")
        lines.append(f"rf{bit} f{bit}_source fine{bit} 1k")
    lines += [
        "",
        "* LOADS",
        "* Each output sinks from a line bias block, the replica output from two.",
        "vmain load_main imain 0",
        "xload_main load_main 0 pg_main ng_main vddb 0 mootrim_bias",
        "xload_rep_a irep 0 pg_rep ng_rep vddb 0 mootrim_bias",
        "xload_rep_b irep 0 pg_rep ng_rep vddb 0 mootrim_bias",
        "",
        "xdac iref dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 imain irep vdd 0 mootrim_dac",
        "",
        ".control",
        "set num_threads=1",
        "save i(vmain)",
        "* Every code and every sub-step at the reference.",
        f"option temp={temp}",
        "dc vcode 0 63 1",
        "wrdata dac_code.txt i(vmain)",
        "alter vcode dc = 0",
        "dc vsub 0 15 1",
        "wrdata dac_sub.txt i(vmain)",
        "alter vsub dc = 0",
    ]
    for index, other in enumerate(t for t in TEMPERATURES if t != temp):
        lines += [f"option temp={other}", "dc vcode 0 63 9", f"wrdata dac_temp{index}.txt i(vmain)"]
    lines += [f"option temp={temp}"]
    for index, other in enumerate(v for v in SUPPLIES if v != vdd):
        lines += [f"alter vdd dc = {other}", f"alter vddb dc = {other}", "dc vcode 0 63 9",
                  f"wrdata dac_vdd{index}.txt i(vmain)"]
    lines += ["echo run_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * columns or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} is garbled")
    return data


def dac_points(folder, temp, vdd):
    """Rows of code, sub-step, temperature, supply and main output current."""
    rows = []
    for name, count in (("code", 64), ("sub", 16)):
        data = read_columns(folder / f"dac_{name}.txt", 1)
        levels = np.rint(data[:, 0]).astype(int)
        if list(levels) != list(range(count)):
            raise RuntimeError(f"dac_{name}.txt holds the wrong levels")
        rows += [((level, 0) if name == "code" else (0, level)) + (temp, vdd, value)
                 for level, value in zip(levels, data[:, 1])]
    for name, temps, vdds in (("temp", [t for t in TEMPERATURES if t != temp], [vdd] * 2),
                              ("vdd", [temp] * 2, [v for v in SUPPLIES if v != vdd])):
        for index, (other_temp, other_vdd) in enumerate(zip(temps, vdds)):
            data = read_columns(folder / f"dac_{name}{index}.txt", 1)
            codes = np.rint(data[:, 0]).astype(int)
            if list(codes) != list(range(0, 64, 9)):
                raise RuntimeError(f"dac_{name}{index}.txt holds the wrong codes")
            rows += [(code, 0, other_temp, other_vdd, value) for code, value in zip(codes, data[:, 1])]
    if np.any(np.array([row[4] for row in rows]) <= 0):
        raise RuntimeError("a DAC output current is not positive")
    return rows


def dac_lock_deck(env, code, sub):
    """The DAC alone at one code and sub-step, at the reference."""
    text = dac_deck(env, env["temp"], env["vdd"])
    head = text[:text.index(".control")]
    return head + "\n".join([
        ".control",
        "set num_threads=1",
        f"alter vcode dc = {code}",
        f"alter vsub dc = {sub}",
        "op",
        "let lock_current = i(vmain)",
        "print lock_current",
        "echo run_done = 1",
        ".endc",
        ".end",
    ]) + "\n"


# SIMULATION

def simulate(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log_path = folder / deck_name.replace(".sp", ".log")
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    log = log_path.read_text()
    if result.returncode != 0 or "run_done = 1" not in log or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"simulation failed, see {log_path}")


# RAMP TESTBENCH

RAMP_BENCH = """\
`timescale 1ns / 1ps

module model_ramp;

    // RAMP SETTINGS
    localparam real PERIOD_NS   = {period_ns};
    localparam int  LOCK_CYCLES = {lock_cycles};
    localparam int  RAMP_CYCLES = {ramp_cycles};
    localparam int  HOLD_CYCLES = {hold_cycles};
    localparam real FILTER_NS   = {filter_ns};
    localparam real TEMP_REF    = {temp};
    localparam real VDD_REF     = {vdd};
    localparam int  TRACE_EVERY = {trace_every};

    logic       cal_clk = 1'b0;
    logic       rst_n;                 // unknown until the first reset
    logic       late    = 1'b0;
    logic [5:0] dac;
    logic [3:0] fine;
    logic       locked;
    logic       track;
    real        temp_c  = TEMP_REF;
    real        vdd_v   = VDD_REF;
    real        long_ns, short_ns, full_ns, zero_ns, fixed_ns;

    mootrim_cal logic_under_test (.cal_clk(cal_clk), .rst_n(rst_n), .late(late), .dac(dac), .fine(fine),
                                  .locked(locked), .track(track));

    // REPLICA PAIR AND MAIN LINE
    mootrim_line_model long_line  (.code(7'd127), .extra(1'b1), .range_slow(1'b0), .dac(dac), .fine(fine),
                                   .temp_c(temp_c), .vdd_v(vdd_v), .delay_ns(long_ns));
    mootrim_line_model short_line (.code(7'd0), .extra(1'b0), .range_slow(1'b0), .dac(dac), .fine(fine),
                                   .temp_c(temp_c), .vdd_v(vdd_v), .delay_ns(short_ns));
    mootrim_line_model main_full  (.code(7'd127), .extra(1'b0), .range_slow(1'b0), .dac(dac), .fine(fine),
                                   .temp_c(temp_c), .vdd_v(vdd_v), .delay_ns(full_ns));
    mootrim_line_model main_zero  (.code(7'd0), .extra(1'b0), .range_slow(1'b0), .dac(dac), .fine(fine),
                                   .temp_c(temp_c), .vdd_v(vdd_v), .delay_ns(zero_ns));
    mootrim_line_model main_fixed (.code(7'd{wander_code}), .extra(1'b0), .range_slow(1'b0), .dac(dac), .fine(fine),
                                   .temp_c(temp_c), .vdd_v(vdd_v), .delay_ns(fixed_ns));

    // The main line follows the filtered DAC current once track is high.
    // The filter acts on the delays here, which is exact to first order
    // over the sub-step's dither.
    real smooth_full, smooth_zero, smooth_fixed, weight;
    real worst_error, fixed_low, fixed_high, step_low, step_high;
    int  saturated;

    task automatic decide_and_clock();
        late = long_ns > PERIOD_NS + short_ns;
        #(4 * PERIOD_NS) cal_clk = 1'b1;
        #(4 * PERIOD_NS) cal_clk = 1'b0;
        #0;
        if (!track) begin
            smooth_full  = full_ns;
            smooth_zero  = zero_ns;
            smooth_fixed = fixed_ns;
        end else begin
            smooth_full  += weight * (full_ns - smooth_full);
            smooth_zero  += weight * (zero_ns - smooth_zero);
            smooth_fixed += weight * (fixed_ns - smooth_fixed);
        end
        if (dac == 6'd0 || dac == 6'd63) saturated++;
        if (^{{dac, fine, late}} === 1'bx) begin
            $display("ramp_error = 1");
            $display("unknown code or decision at %0t", $time);
            $finish;
        end
    endtask

    task automatic record();
        real error;
        error = (smooth_full - smooth_zero) / (PERIOD_NS * 127.0 / 128.0) - 1.0;
        if (error < 0) error = -error;
        if (error > worst_error) worst_error = error;
        if (smooth_fixed < fixed_low) fixed_low = smooth_fixed;
        if (smooth_fixed > fixed_high) fixed_high = smooth_fixed;
        if (smooth_fixed - smooth_zero < step_low) step_low = smooth_fixed - smooth_zero;
        if (smooth_fixed - smooth_zero > step_high) step_high = smooth_fixed - smooth_zero;
    endtask

    // TRACE
    // Every TRACE_EVERY-th decision of a ramp, for the datasheet's plots.
    task automatic trace_row(input int file, input int step);
        $fdisplay(file, "%0d,%.3f,%.5f,%0d,%0d,%.6f,%.4f,%.4f", 8 * step, temp_c, vdd_v, dac, fine,
                  smooth_full - smooth_zero, smooth_fixed / (PERIOD_NS / 128.0),
                  (smooth_fixed - smooth_zero) / (PERIOD_NS / 128.0));
    endtask

    // One way and back over the cycles, on temperature or on supply. A
    // sweep from a value to itself holds the condition.
    task automatic sweep(input string axis, input bit on_temp, input real low, input real high, input int cycles,
                         input bit traced);
        int trace;
        worst_error = 0.0;
        fixed_low   = 1.0e9;
        fixed_high  = -1.0e9;
        step_low    = 1.0e9;
        step_high   = -1.0e9;
        saturated   = 0;
        trace       = 0;
        if (traced) begin
            trace = $fopen($sformatf("model_ramp_%s.csv", axis), "w");
            if (trace == 0) begin
                $display("ramp_error = 1");
                $display("cannot write the %s trace", axis);
                $finish;
            end
            $fdisplay(trace, "cycle,temp_c,vdd_v,dac,fine,full_scale_ns,phase_lsb,code_part_lsb");
        end
        for (int step = 0; step < 2 * cycles; step++) begin
            real place;
            place = step < cycles ? real'(step) / cycles : real'(2 * cycles - step) / cycles;
            if (on_temp) temp_c = low + (high - low) * place;
            else vdd_v = low + (high - low) * place;
            decide_and_clock();
            record();
            if (traced && (step % TRACE_EVERY == 0 || step == 2 * cycles - 1)) trace_row(trace, step);
        end
        if (traced) $fclose(trace);
        $display("%s_err_pct = %.4f", axis, 100.0 * worst_error);
        $display("%s_wander_lsb = %.4f", axis, (fixed_high - fixed_low) / (PERIOD_NS / 128.0));
        $display("%s_relative_lsb = %.4f", axis, (step_high - step_low) / (PERIOD_NS / 128.0));
        $display("%s_saturated_cycles = %0d", axis, saturated);
        $display("%s_end_code = %0d", axis, dac);
    endtask

    task automatic lock_at(input string axis, input real temp, input real vdd);
        temp_c = temp;
        vdd_v  = vdd;
        rst_n  = 1'b0;
        #(8 * PERIOD_NS) rst_n = 1'b1;
        for (int cycle = 0; cycle < LOCK_CYCLES; cycle++) decide_and_clock();
        // A loop held at either end of the DAC never dithers, so track stays
        // low; its full-scale error is still the figure.
        if (locked !== 1'b1 || ^{{dac, fine, track}} === 1'bx) begin
            $display("ramp_error = 1");
            $display("no lock at %.1f C, %.3f V (locked %b, track %b)", temp, vdd, locked, track);
            $finish;
        end
        $display("%s_lock_code = %0d", axis, dac);
        $display("%s_lock_fine = %0d", axis, fine);
        $display("%s_track = %0d", axis, track);
    endtask

    initial begin
        weight = 1.0 - $exp(-8.0 * PERIOD_NS / FILTER_NS);
        lock_at("hold", TEMP_REF, VDD_REF);
        sweep("hold", 1'b1, TEMP_REF, TEMP_REF, HOLD_CYCLES, 1'b0);
        lock_at("temp", {temp_low}, VDD_REF);
        sweep("temp", 1'b1, {temp_low}, {temp_high}, RAMP_CYCLES, 1'b1);
        lock_at("vdd", TEMP_REF, {vdd_low});
        sweep("vdd", 1'b0, {vdd_low}, {vdd_high}, RAMP_CYCLES, 1'b1);
        $display("ramp_done = 1");
        $finish;
    end

endmodule
"""


def ramp_bench(temp, vdd):
    return RAMP_BENCH.format(period_ns=PERIOD * 1e9, lock_cycles=LOCK_CYCLES, ramp_cycles=RAMP_CYCLES,
                             hold_cycles=HOLD_CYCLES, trace_every=TRACE_EVERY,
                             filter_ns=FILTER_NS, temp=temp, vdd=vdd, wander_code=WANDER_CODE,
                             temp_low=min(TEMPERATURES), temp_high=max(TEMPERATURES),
                             vdd_low=min(SUPPLIES), vdd_high=max(SUPPLIES))


def run_ramps(folder, temp, vdd):
    """Build the model and the logic in Verilator with the corner's fit and run both ramps."""
    (folder / "model_ramp.sv").write_text(ramp_bench(temp, vdd))
    # The corner's include sits in the run folder under the committed tt
    # file's name and shadows it, because the run folder is searched first.
    # --x-initial-edge lets the first reset act, as in the d_cosim build.
    build = folder / "ramp_build"
    command = ["verilator", "--binary", "--timing", "--x-initial-edge", "--timescale", "1ns/1ps",
               "--build-jobs", "1", "--top-module", "model_ramp", "--Mdir", str(build), "-o", "model_ramp",
               f"-I{folder}", f"-I{ROOT / 'rtl'}", str(ROOT / "rtl/mootrim_cal.sv"),
               str(ROOT / "rtl/mootrim_line_model.sv"), str(folder / "model_ramp.sv")]
    with open(folder / "ramp.log", "w") as log_file:
        result = subprocess.run(command, cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        if result.returncode == 0 and (build / "model_ramp").exists():
            result = subprocess.run([str(build / "model_ramp")], cwd=folder, stdout=log_file,
                                    stderr=subprocess.STDOUT)
    log = (folder / "ramp.log").read_text()
    found = lin.figures(log)
    if result.returncode != 0 or found.get("ramp_done") != 1 or "ramp_error" in found:
        raise RuntimeError(f"ramp failed, see {folder / 'ramp.log'}")
    for axis in ("temp", "vdd"):
        check_trace(folder / f"model_ramp_{axis}.csv", 2 * RAMP_CYCLES // TRACE_EVERY + 1)
    return found


def check_trace(path, rows):
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path.name} cannot be read: {error}")
    if data.shape != (rows, 8) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} holds {data.shape[0]} rows, expected {rows}")


def write_codes(path, fit, current_a, temp, vdd):
    """The model's delay at every code at the lock current, for the datasheet."""
    lines = ["code,delay_ns"]
    for code in range(2**model.CODE_BITS):
        lines.append(f"{code},{model.delay(fit, code, 0, 0, current_a, temp, vdd) * 1e9:.6f}")
    path.write_text("\n".join(lines) + "\n")


# RUN

def environment():
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "process": os.environ["SIGNOFF_PROCESS"],
            "corner": os.environ.get("SIGNOFF_CORNER", os.environ["SIGNOFF_PROCESS"]),
        }
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run through signoff")
    if env["temp"] not in TEMPERATURES or env["vdd"] not in SUPPLIES:
        raise RuntimeError("the corner's temperature and supply must be among the ramp points")
    if env["process"] not in lin.LOCK_CURRENT:
        raise RuntimeError(f"no lock current for process {env['process']}")
    env["lock_current"] = lin.LOCK_CURRENT[env["process"]]
    return env


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    lin.load_cell(folder)

    # BLOCK SIMULATIONS
    batches = line_batches(env)
    with ThreadPoolExecutor(PROCESSES) as pool:
        dac_job = pool.submit(simulate, folder, "dac.sp", dac_deck(env, env["temp"], env["vdd"]))
        line_jobs = [pool.submit(line_batch, env, item) for item in batches]
        dac_job.result()
        points, currents = [], {}
        for job in line_jobs:
            batch_points, batch_currents = job.result()
            points += batch_points
            currents.update(batch_currents)
    dac_rows = dac_points(folder, env["temp"], env["vdd"])

    # FIT
    fit = model.fit_model(dac_rows, points, env["temp"], env["vdd"], currents["line_reference"])
    source = f"the {env['corner']} block runs of the model bench"
    (folder / "mootrim_line_model_tt.svh").write_text(model.include_text(fit, source))
    residuals = [abs(model.delay(fit, p.code, p.extra, p.slow, p.current, p.temp, p.vdd) / p.delay - 1)
                 for p in points]

    # AGREEMENT AT THE LOCK POINT
    # The model's lock level is simulated on the DAC, and the line is then
    # simulated at the DAC's current there.
    code, sub = model.lock_level(fit, PERIOD, env["temp"], env["vdd"])
    simulate(folder, "dac_lock.sp", dac_lock_deck(env, code, sub))
    found = lin.figures((folder / "dac_lock.log").read_text())
    if "lock_current" not in found or not found["lock_current"] > 0:
        raise RuntimeError("the DAC run at the lock level printed no current")
    lock_current = found["lock_current"]
    check, taken = line_batch(env, {"name": "line_lock", "windows": windows_of([(0, 0, 0), (127, 0, 0)]),
                               "slowness": env["lock_current"] / lock_current,
                               "runs": [{"name": "line_lock", "temp": env["temp"], "vdd": env["vdd"],
                                         "current": lock_current, "away": False}]})
    delays = {(p.code, p.extra): p.delay for p in check}
    transistor_full = delays[(127, 0)] - delays[(0, 0)]
    model_current = model.current(fit, code, sub, env["temp"], env["vdd"])
    model_full = (model.delay(fit, 127, 0, 0, model_current, env["temp"], env["vdd"])
                  - model.delay(fit, 0, 0, 0, model_current, env["temp"], env["vdd"]))
    agreement = (model_full / transistor_full - 1) * 100
    write_codes(folder / "model_codes.csv", fit, model_current, env["temp"], env["vdd"])

    # RAMPS
    ramps = run_ramps(folder, env["temp"], env["vdd"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_code = {code}")
    print(f"lock_sub_step = {sub}")
    print(f"lock_current_ua = {lock_current * 1e6:.3f}")
    print(f"line_current_ua = {taken['line_lock'] * 1e6:.3f}")
    print(f"model_current_ua = {model_current * 1e6:.3f}")
    print(f"fs_transistor_ns = {transistor_full * 1e9:.4f}")
    print(f"fs_model_ns = {model_full * 1e9:.4f}")
    print(f"agree_signed_pct = {agreement:.3f}")
    print(f"agree_pct = {abs(agreement):.3f}")
    print(f"fit_worst_pct = {100 * max(residuals):.3f}")
    print(f"d0_ns = {delays[(0, 0)] * 1e9:.4f}")
    for axis in ("hold", "temp", "vdd"):
        for name in ("lock_code", "track", "err_pct", "wander_lsb", "relative_lsb", "saturated_cycles", "end_code"):
            print(f"{axis}_{name} = {ramps[f'{axis}_{name}']:g}")
    # The specification's ramp is the temperature ramp; the supply ramp and
    # the hold are printed beside it.
    print(f"ramp_err_pct = {ramps['temp_err_pct']:.4f}")
    print(f"wander_lsb = {ramps['temp_wander_lsb']:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
