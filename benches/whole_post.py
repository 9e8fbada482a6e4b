import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mootrim import waves, whole  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--wander", action="store_true", help="also print power and code_wander")
    args = parser.parse_args(argv)

    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read_table(run / args.table)
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = whole.lock_figures(data, vdd, args.wander)

    # A clock path that loses pulses leaves its figures unprinted, so their
    # rows fail with no value while the loop's own figures still count
    try:
        figures.update(whole.output_figures(data, vdd, args.wander))
    except ValueError as error:
        print(f"clock path not measured: {error}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
