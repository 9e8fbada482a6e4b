import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CAL = "rtl/mootrim_cal.sv"
MODEL = "rtl/mootrim_line_model.sv"
MODEL_BENCH = "tests/rtl/tb_model_cal.sv"
RESET_TEST = "tests/rtl/tb_cal_reset.sv"
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def read_count(text, name):
    """The one count printed as 'name = N' in a simulation's output."""
    values = re.findall(rf"^{re.escape(name)} =(.*)$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} =' line in the output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} =' lines in the output")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} ={values[0]}' is not a count")
    return int(value)


def simulate(name, top, sources, folder, includes=()):
    """Compiles and runs one testbench in Icarus and returns what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: {source} does not exist")
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-I{path}" for path in includes]
    command += [str(source) for source in sources]
    build = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{name}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}\n{output}")
    return output


def report(output):
    for line in output.splitlines():
        if line.startswith(("FAIL", "RULE", "MODEL")):
            print(line, file=sys.stderr)


def model_bench(cal, model, folder):
    model = Path(model)
    output = simulate("model_cal", "tb_model_cal", [ROOT / MODEL_BENCH, cal, model], folder,
                      includes=[model.parent, ROOT / "rtl"])
    report(output)
    return read_count(output, "failures")


def reset_test(cal, folder):
    output = simulate("cal_reset", "tb_cal_reset", [ROOT / RESET_TEST, cal], folder)
    return read_count(output, "unknowns")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration logic bench and reset test in Icarus.")
    parser.add_argument("--cal", default=str(ROOT / CAL), help="calibration logic source")
    parser.add_argument("--model", default=str(ROOT / MODEL), help="line model source")
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="rtl_") as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            failures = model_bench(arguments.cal, arguments.model, folder)
            unknowns = reset_test(arguments.cal, folder)
        except (BenchError, OSError, subprocess.TimeoutExpired) as error:
            print(f"rtl: {error}", file=sys.stderr)
            return 1

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
