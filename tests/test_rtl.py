import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_calibration_logic_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"

    image = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "tests/rtl/tb_mootrim_cal.sv"), str(ROOT / "rtl/mootrim_cal.sv")],
        check=True, capture_output=True, text=True, timeout=60,
    )
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr

    unknowns = re.search(r"^unknowns = (\d+)$", output, re.MULTILINE)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert unknowns and summary, output
    assert int(unknowns.group(1)) == 0, output
    assert int(summary.group(2)) == 0, output
    assert int(summary.group(1)) > 1100, output
