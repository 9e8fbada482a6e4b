"""Draws the calibration trace of two whole-circuit runs into doc/lock_tt.png.

Usage: python3 doc/plots.py FAST_TABLE SLOW_TABLE VDD
The tables are the whole.dat and whole_slow.dat files of a signoff run. A PNG
made by this script is committed with it and names its run in the datasheet.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mootrim import calib, edges, waves  # noqa: E402

HERE = Path(__file__).resolve().parent


def lock_trace(axis, table, vdd, label):
    data = waves.read_table(table)
    t = data["time"]
    clock = edges.crossings(t, data["clk_in"], vdd / 2, "rise")
    period = float(np.median(np.diff(clock)))
    release = edges.crossings(t, data["rst_n"], vdd / 2, "rise")[0]
    code = calib.decode_code([data[f"dac{bit}"] for bit in range(6)], vdd)
    times, values = calib.code_events(t, code, min_hold=period / 4)
    times = np.append(times, t[-1])
    values = np.append(values, values[-1])
    axis.step((times - release) / period, values, where="post", label=label)
    locked = edges.crossings(t, data["locked"], vdd / 2, "rise")
    if locked.size:
        axis.axvline((locked[0] - release) / period, linestyle=":", linewidth=0.8)


def main(fast, slow, vdd):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    lock_trace(axis, fast, vdd, "fast range, 500 MHz")
    lock_trace(axis, slow, vdd, "slow range, 250 MHz")
    axis.set_xlabel("reference cycles after reset release")
    axis.set_ylabel("DAC code")
    axis.set_ylim(0, 63)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title("Calibration from reset, tt_27C_1v80, extracted line", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "lock_tt.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
