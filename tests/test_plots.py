import importlib.util
import subprocess
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VDD = 1.8
PERIOD = 2e-9
LSB_NS = 2.0 / 128
RAMP_HEADER = "cycle,temp_c,vdd_v,dac,fine,full_scale_ns,phase_lsb,code_part_lsb\n"


# SMALL TABLES

def whole_table(path, codes, hold=20, locked_cycle=60):
    """Clock, reset release at cycle 2 and a DAC code that changes every hold cycles."""
    samples = 8
    cycles = hold * len(codes) + 10
    time = np.arange(cycles * samples) * PERIOD / samples
    cycle = time / PERIOD
    clock = np.where((np.arange(time.size) % samples) < samples // 2, VDD, 0.0)
    rst_n = np.where(cycle >= 2, VDD, 0.0)
    locked = np.where(cycle >= locked_cycle, VDD, 0.0)
    index = np.clip(((cycle - 2) // hold).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[index]
    columns = {"time": time, "clk_in": clock, "rst_n": rst_n, "locked": locked}
    for bit in range(6):
        columns[f"dac{bit}"] = np.where(code >> bit & 1, VDD, 0.0)
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.6e}" for name in names) for row in range(time.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


def codes_table(path, delays):
    path.write_text("code,delay_ns\n" + "".join(f"{code},{value:.6f}\n" for code, value in enumerate(delays)))
    return path


def straight(step_at=None, width=2.0):
    """Delays of an ideal line, with one step of the given width in LSB."""
    steps = np.ones(128)
    steps[0] = 0
    if step_at is not None:
        steps[step_at] = width
    return 3.7 + LSB_NS * np.cumsum(steps)


def ramp_table(path, rows=64, full_scale_ns=None):
    cycles = 2048 * np.arange(rows)
    place = np.minimum(np.arange(rows), rows - np.arange(rows)) / (rows / 2)
    temps = -40 + 145 * place
    full = np.full(rows, 2.0 * 127 / 128) if full_scale_ns is None else full_scale_ns
    phase = 240 + 0.1 * (temps + 40)
    code_part = 64 + 0.001 * (temps + 40)
    text = RAMP_HEADER + "".join(
        f"{cycle},{temp:.3f},1.80000,14,7,{value:.6f},{angle:.4f},{part:.4f}\n"
        for cycle, temp, value, angle, part in zip(cycles, temps, full, phase, code_part))
    path.write_text(text)
    return path


def inputs(tmp_path):
    return {
        "whole": whole_table(tmp_path / "whole.dat", [32, 16, 24, 20, 22, 21]),
        "whole_slow": whole_table(tmp_path / "whole_slow.dat", [32, 48, 40, 44, 42, 43]),
        "codes": codes_table(tmp_path / "model_codes.csv", straight(64)),
        "ramp": ramp_table(tmp_path / "model_ramp_temp.csv"),
    }


def command(files, out):
    return ["--whole", str(files["whole"]), "--whole-slow", str(files["whole_slow"]), "--vdd", str(VDD),
            "--model-codes", str(files["codes"]), "--model-ramp", str(files["ramp"]),
            "--corner", "tt_27C_1v80", "--out", str(out)]


# LINEARITY OF THE CODE TABLE

def test_double_step_is_reported_at_its_code(tmp_path):
    codes, delays, dnl, inl = plots.code_linearity(codes_table(tmp_path / "c.csv", straight(64)))
    # 128 LSB over 127 steps: the double step reads 2 * 127/128 - 1.
    assert int(np.argmax(np.abs(dnl))) == 64
    assert dnl[64] == pytest.approx(2 * 127 / 128 - 1, abs=1e-3)
    assert np.max(np.abs(inl)) == pytest.approx(63 / 128, abs=1e-3)
    assert inl[0] == pytest.approx(0) and inl[127] == pytest.approx(0)


@pytest.mark.parametrize("first, second", [(40, 90), (90, 40)])
def test_worst_step_found_in_either_order(tmp_path, first, second):
    delays = straight(first, 1.5) + np.where(np.arange(128) >= second, -0.7 * LSB_NS, 0)
    _, _, dnl, _ = plots.code_linearity(codes_table(tmp_path / "c.csv", delays))
    assert int(np.argmax(np.abs(dnl))) == second
    assert dnl[second] < 0 < dnl[first]


def test_falling_table_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="full scale"):
        plots.code_linearity(codes_table(tmp_path / "c.csv", straight()[::-1]))


@pytest.mark.parametrize("text", [
    "",
    "code,delay_ns\n",
    "code,delay\n0,1.0\n",
    "code,delay_ns\n" + "".join(f"{code},{3.7 + code / 64:.4f}\n" for code in range(127)),
    "code,delay_ns\n" + "".join(f"{code},{3.7 + code / 64:.4f}\n" for code in reversed(range(128))),
    "code,delay_ns\n0,3.7\n1,x\n",
    "code,delay_ns\n0,3.7\n1\n",
    "code,delay_ns\n0,nan\n1,3.8\n",
], ids=["empty", "no-rows", "wrong-column", "code-missing", "out-of-order", "garbled", "short-row", "nan"])
def test_bad_code_table_fails(tmp_path, text):
    path = tmp_path / "c.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotInputError):
        plots.code_linearity(path)


# RAMP TRACE

def test_ramp_figures_known_answer(tmp_path):
    full = np.full(64, 2.0 * 127 / 128 * 1.01)
    full[10] = 2.0 * 127 / 128 * 0.98
    cycles, temps, error, phase, code_part = plots.ramp_trace(ramp_table(tmp_path / "r.csv", full_scale_ns=full))
    assert error[0] == pytest.approx(1.0, abs=1e-3)
    assert error[10] == pytest.approx(-2.0, abs=1e-3)
    assert temps[32] == pytest.approx(105)
    # Phase rises 0.1 LSB per degree from its start at -40 C.
    assert phase[0] == 0
    assert phase[32] == pytest.approx(14.5, abs=1e-3)
    assert code_part[32] == pytest.approx(0.145, abs=1e-3)


def test_slow_range_trace_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="fast-range"):
        plots.ramp_trace(ramp_table(tmp_path / "r.csv", full_scale_ns=np.full(64, 4.0 * 127 / 128)))


@pytest.mark.parametrize("text", [
    RAMP_HEADER,
    "cycle,temp_c,full_scale_ns\n0,-40,1.98\n256,-39,1.98\n512,-38,1.98\n",
    RAMP_HEADER + "0,-40,1.8,14,7,1.98,240,64\n256,-39,1.8,14,x,1.98,240,64\n512,-38,1.8,14,7,1.98,240,64\n",
    RAMP_HEADER + "0,-40,1.8,14,7,1.98,240,64\n0,-39,1.8,14,7,1.98,240,64\n512,-38,1.8,14,7,1.98,240,64\n",
    RAMP_HEADER + "0,-40,1.8,14,7,1.98,240,64\n256,-39,1.8,14,7,1.98,240,64\n",
], ids=["no-rows", "columns-missing", "garbled", "cycle-repeated", "two-rows"])
def test_bad_ramp_table_fails(tmp_path, text):
    path = tmp_path / "r.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotInputError):
        plots.ramp_trace(path)


# WHOLE SCRIPT

def test_draws_every_plot(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    plots.main(command(inputs(tmp_path), out))
    for name in ("lock_tt.png", "model_codes_tt.png", "model_ramp_tt.png"):
        path = out / name
        assert path.stat().st_size < 60_000
        assert plt.imread(path).shape[:2] == (320, 600)


def test_whole_table_without_release_fails(tmp_path):
    files = inputs(tmp_path)
    text = files["whole"].read_text().splitlines()
    names = text[0].split()
    column = names.index("rst_n")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0"
    files["whole"].write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(plots.PlotInputError, match="reset release"):
        plots.main(command(files, tmp_path))


@pytest.mark.parametrize("name", ["whole", "whole_slow", "codes", "ramp"])
def test_missing_input_fails(tmp_path, name):
    files = inputs(tmp_path)
    files[name].unlink()
    result = subprocess.run([sys.executable, str(SCRIPT)] + command(files, tmp_path), capture_output=True, text=True)
    assert result.returncode != 0
    assert "plots:" in result.stderr


def test_missing_argument_fails(tmp_path):
    files = inputs(tmp_path)
    arguments = command(files, tmp_path)
    index = arguments.index("--model-ramp")
    with pytest.raises(SystemExit):
        plots.main(arguments[:index] + arguments[index + 2:])
