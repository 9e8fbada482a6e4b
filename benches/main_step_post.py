import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mootrim import calib, edges, waves  # noqa: E402
from mootrim.errors import MeasureError  # noqa: E402

PERIOD = 2e-9
LAUNCH_PERIODS = 8
KEEP = 4


def figures(data, vdd):
    t = data["time"]
    half = vdd / 2
    clock = edges.crossings(t, data["clock"], half, "rise")
    output = edges.crossings(t, data["main_out"], half, "rise")
    step = edges.crossings(t, data["code6"], half, "rise")
    low = edges.crossings(t, data["code"], half, "rise")
    if step.size != 1 or low.size != 1 or not 0 < low[0] - step[0] < 8 * PERIOD:
        raise ValueError("skew code did not step once from 0 through 64 to 127")
    step = low[0]
    end = t[-1]

    # MAIN LINE
    # Code 0 before the step to 64, code 127 just after the step to it (its
    # first edge is left out because off units then load their node fully)
    # and at the end.
    paired, delays = edges.pair_after_marker(clock, output, PERIOD)
    spans = [
        (step - 16 * PERIOD, step - 6 * PERIOD, step - 6 * PERIOD),
        (step + PERIOD, step + 7 * PERIOD, end),
        (end - 14 * PERIOD, end, end),
    ]
    d0, early, late = calib.window_delays(paired, delays, spans, keep=KEEP)

    # REPLICA PAIR
    # Long minus short is 128 units, so full scale is 127/128 of it.
    interval = LAUNCH_PERIODS * PERIOD
    launch_long = edges.crossings(t, data["long_in"], half, "rise")
    launch_short = edges.crossings(t, data["short_in"], half, "rise")
    _, long = edges.pair_launches(launch_long, edges.crossings(t, data["long_out"], half, "rise"),
                                  interval, end, "long replica")
    _, short = edges.pair_launches(launch_short, edges.crossings(t, data["short_out"], half, "rise"),
                                   interval, end, "short replica")
    count = min(long.size, short.size)
    if count < KEEP + 1:
        raise ValueError(f"only {count} replica measurements")
    span = (long[count - KEEP:count] - short[count - KEEP:count]).mean()
    fs_replica = span * 127 / 128

    errors = [(early - d0) / fs_replica - 1, (late - d0) / fs_replica - 1]
    return {
        "fs_replica_ns": fs_replica * 1e9,
        "fs_main_step_ns": (early - d0) * 1e9,
        "fs_main_late_ns": (late - d0) * 1e9,
        "d0_ns": d0 * 1e9,
        "main_err_pct": 100 * max(abs(error) for error in errors),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    args = parser.parse_args(argv)
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read_table(run / args.table)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # A main line that loses pulses leaves its figures unprinted, so the row
    # fails with no value and the reason is printed instead
    try:
        results = figures(data, vdd)
    except MeasureError as error:
        print(f"main line not measured, {error}")
        return
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
