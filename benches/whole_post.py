import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mootrim import waves, whole  # noqa: E402
from mootrim.errors import MeasureError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--wander", action="store_true", help="also print power and code_wander")
    args = parser.parse_args(argv)

    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = whole.load(run / args.table)
    except (FileNotFoundError, waves.TableError) as error:
        print(f"table not read: {error}")
        return 1

    # Without the loop's own figures nothing else can be placed in time
    try:
        figures, notes = whole.figures(data, vdd, args.wander)
    except MeasureError as error:
        print(f"loop not measured, {error}")
        return 1

    # A figure that is withheld leaves its row without a value, so the row
    # fails while the rest still count
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
