import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mootrim import calib, edges, linearity, waves  # noqa: E402

HERE = Path(__file__).resolve().parent
SIZE = (6, 3.2)
DPI = 100

# The model's ramps run in the fast range.
PERIOD_NS = 2.0
RAMP_COLUMNS = ("cycle", "temp_c", "full_scale_ns", "phase_lsb", "code_part_lsb")


class PlotInputError(ValueError):
    """A table that is missing, garbled or not the kind that a plot needs."""


# TABLES

def read_csv(path, columns):
    """Named columns of a comma-separated table with a header line, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"no table at {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if len(rows) < 2:
        raise PlotInputError(f"{path} holds no rows")
    header, body = [name.strip() for name in rows[0]], rows[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotInputError(f"{path} lacks {', '.join(missing)}")
    values = []
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise PlotInputError(f"{path}:{number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError as error:
            raise PlotInputError(f"{path}:{number} is not numeric") from error
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise PlotInputError(f"{path} holds a non-finite value")
    return {name: data[:, header.index(name)] for name in columns}


def code_linearity(path):
    """Codes, delays in ns, DNL and INL in LSB (endpoint fit) of a per-code table."""
    table = read_csv(path, ("code", "delay_ns"))
    codes = table["code"]
    if not np.array_equal(codes, np.arange(linearity.FULL_CODE + 1)):
        raise PlotInputError(f"{path} must hold codes 0 to {linearity.FULL_CODE} once each, in order")
    try:
        dnl, inl = linearity.dnl_inl(table["delay_ns"])
    except ValueError as error:
        raise PlotInputError(f"{path}: {error}") from error
    return codes.astype(int), table["delay_ns"], dnl, inl


def ramp_trace(path):
    """Cycles, temperature, full-scale error in %, and the output phase and its code part in LSB from their start."""
    table = read_csv(path, RAMP_COLUMNS)
    cycles = table["cycle"]
    if cycles.size < 3 or np.any(np.diff(cycles) <= 0):
        raise PlotInputError(f"{path} needs three or more rows in rising cycle order")
    target = PERIOD_NS * 127 / 128
    error = (table["full_scale_ns"] / target - 1) * 100
    if np.max(np.abs(error)) > 10:
        raise PlotInputError(f"{path} is not a fast-range trace: full scale reaches {np.max(np.abs(error)):.1f}% off")
    phase = table["phase_lsb"] - table["phase_lsb"][0]
    code_part = table["code_part_lsb"] - table["code_part_lsb"][0]
    return cycles, table["temp_c"], error, phase, code_part


# LOCK SEQUENCE

def lock_trace(axis, table, vdd, label):
    try:
        data = waves.read_table(table, ["time", "clk_in", "rst_n", "locked"] + [f"dac{bit}" for bit in range(6)])
    except (OSError, ValueError) as error:
        raise PlotInputError(str(error)) from error
    t = data["time"]
    clock = edges.crossings(t, data["clk_in"], vdd / 2, "rise")
    release = edges.crossings(t, data["rst_n"], vdd / 2, "rise")
    if clock.size < 2 or release.size == 0:
        raise PlotInputError(f"{table} shows no clock or no reset release")
    period = float(np.median(np.diff(clock)))
    release = release[0]
    code = calib.decode_code([data[f"dac{bit}"] for bit in range(6)], vdd)
    times, values = calib.code_events(t, code, min_hold=period / 4)
    times = np.append(times, t[-1])
    values = np.append(values, values[-1])
    axis.step((times - release) / period, values, where="post", label=label)
    locked = edges.crossings(t, data["locked"], vdd / 2, "rise")
    if locked.size:
        axis.axvline((locked[0] - release) / period, linestyle=":", linewidth=0.8)


def lock_plot(fast, slow, vdd, corner, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    lock_trace(axis, fast, vdd, "fast range, 500 MHz")
    lock_trace(axis, slow, vdd, "slow range, 250 MHz")
    axis.set_xlabel("reference cycles after reset release")
    axis.set_ylabel("DAC code")
    axis.set_ylim(0, 63)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(f"Calibration from reset, {corner}, extracted line", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MODEL

def codes_plot(table, corner, path):
    codes, delays, dnl, inl = code_linearity(table)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.plot(codes, delays, linewidth=1.2)
    left.set_xlabel("skew code")
    left.set_ylabel("delay (ns)")
    left.set_xlim(0, 127)
    left.grid(alpha=0.3)
    right.step(codes, dnl, where="mid", linewidth=0.9,
               label=f"DNL, worst {linearity.worst_abs(dnl):.2f} at {linearity.worst_code(dnl)}")
    right.plot(codes, inl, linewidth=1.2,
               label=f"INL, worst {linearity.worst_abs(inl):.2f} at {linearity.worst_code(inl)}")
    right.set_xlabel("skew code")
    right.set_ylabel("LSB")
    right.set_xlim(0, 127)
    right.grid(alpha=0.3)
    low, high = right.get_ylim()
    right.set_ylim(low - 0.35 * (high - low), high)
    right.legend(loc="lower center", fontsize=7, ncol=1)
    figure.suptitle(f"Delay against code at the lock current, fast range, {corner}, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ramp_plot(table, corner, path):
    cycles, temps, error, phase, code_part = ramp_trace(table)
    thousands = cycles / 1000
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    # Every point is one decision of the trace, so the dither shows as scatter.
    left.plot(thousands, error, ".", markersize=1.5)
    left.set_ylabel("full-scale error (% of 127/128 T)")
    right.plot(thousands, phase, linewidth=1.2, label="output phase, code 64")
    right.plot(thousands, code_part, linewidth=1.2, label="code 64 minus code 0")
    right.set_ylabel("change from ramp start (LSB)")
    right.legend(loc="upper left", fontsize=7)

    # Temperature at the ends and the turn, on a top axis.
    turn = int(np.argmax(temps))
    for axis in (left, right):
        axis.set_xlabel("reference cycles (thousands)")
        axis.set_xlim(thousands[0], thousands[-1])
        axis.grid(alpha=0.3)
        top = axis.twiny()
        top.set_xlim(axis.get_xlim())
        top.set_xticks([thousands[0], thousands[turn], thousands[-1]])
        top.set_xticklabels([f"{temps[0]:.0f} C", f"{temps[turn]:.0f} C", f"{temps[-1]:.0f} C"], fontsize=7)
    figure.suptitle(f"Temperature ramp with tracking, fast range, {corner}, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# RUN

def arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    parser.add_argument("--whole", required=True, help="whole.dat of the whole bench")
    parser.add_argument("--whole-slow", required=True, help="whole_slow.dat of the whole_slow bench")
    parser.add_argument("--vdd", required=True, type=float, help="supply of the whole-circuit runs (V)")
    parser.add_argument("--model-codes", required=True, help="model_codes.csv of the model bench")
    parser.add_argument("--model-ramp", required=True, help="model_ramp_temp.csv of the model bench")
    parser.add_argument("--corner", required=True, help="corner of every run, for the titles and file names")
    parser.add_argument("--out", default=str(HERE), help="folder for the PNGs")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    out = Path(options.out)
    short = options.corner.split("_")[0]
    drawn = [out / f"lock_{short}.png", out / f"model_codes_{short}.png", out / f"model_ramp_{short}.png"]
    lock_plot(options.whole, options.whole_slow, options.vdd, options.corner, drawn[0])
    codes_plot(options.model_codes, options.corner, drawn[1])
    ramp_plot(options.model_ramp, options.corner, drawn[2])
    for path in drawn:
        print(path)


if __name__ == "__main__":
    try:
        main()
    except PlotInputError as error:
        sys.exit(f"plots: {error}")
