import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mootrim import model

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TEMP = 27.0
VDD = 1.8
REFERENCE = 66.4e-6
CODES = bench.CHAIN + bench.SPACED + bench.SLOW


def known_fit():
    """A model with every term in use, as the fit should recover it."""
    relative = np.array([1, 2, 4, 8, 16, 32, 64, 1], float) * np.linspace(0.97, 1.03, 8)
    relative /= relative.sum()
    values = {"TEMP_REF_C": TEMP, "VDD_REF_V": VDD, "CURRENT_REF_UA": REFERENCE * 1e6, "DAC_ZERO_UA": 50.0}
    for bit in range(6):
        values[f"DAC_BIT{bit}_UA"] = 1.05 * 2**bit * (1 + 0.01 * bit)
    for bit in range(4):
        values[f"FINE_BIT{bit}_UA"] = 1.05 / 8 * 2**bit
    values.update({"DAC_T1": 2e-4, "DAC_T2": -1e-6, "DAC_V1": 0.01, "DAC_V2": 0.002})
    for bit in range(7):
        values[f"BIT{bit}_REL"] = relative[bit]
    values.update({"EXTRA_REL": relative[7], "BOW_REL": 0.012, "SLOW_GAIN": 0.93})
    values.update({"D0_NS": 3.6, "D0_EXP": 0.85, "D0_T1": 1e-3, "D0_T2": 2e-6, "D0_V1": 0.3, "D0_V2": -0.1,
                   "D0_EXP_T1": -4e-4, "D0_EXP_T2": 1e-6, "D0_EXP_V1": 0.05, "D0_EXP_V2": 0.02})
    values.update({"UNITS_NS": 2.0, "UNITS_EXP": 0.95, "UNITS_T1": 5e-4, "UNITS_T2": -1e-6, "UNITS_V1": 0.5,
                   "UNITS_V2": 0.1, "UNITS_EXP_T1": 2e-4, "UNITS_EXP_T2": -2e-6, "UNITS_EXP_V1": -0.03,
                   "UNITS_EXP_V2": 0.01})
    return model.Fit(values)


def simulated(fit):
    """DAC rows and line delays at the bench's points, from the model itself."""
    dac_rows = [(code, 0, TEMP, VDD, model.current(fit, code, 0, TEMP, VDD)) for code in range(64)]
    dac_rows += [(0, sub, TEMP, VDD, model.current(fit, 0, sub, TEMP, VDD)) for sub in range(16)]
    for temp, vdd in ((-40.0, VDD), (105.0, VDD), (TEMP, 1.62), (TEMP, 1.98)):
        dac_rows += [(code, 0, temp, vdd, model.current(fit, code, 0, temp, vdd)) for code in range(0, 64, 9)]

    def point(code, extra, slow, current, temp, vdd):
        return model.Delay(code, extra, slow, current, temp, vdd, model.delay(fit, code, extra, slow, current, temp, vdd))

    points = [point(*window, REFERENCE, TEMP, VDD) for window in CODES]
    points += [point(*window, 0.8 * REFERENCE, TEMP, VDD) for window in bench.SHORT]
    for temp, vdd in ((-40.0, VDD), (105.0, VDD), (TEMP, 1.62), (TEMP, 1.98)):
        for factor in bench.AXIS_FACTORS:
            points += [point(*window, factor * REFERENCE, temp, vdd) for window in bench.SHORT]
    return dac_rows, points


# FIT

def test_fit_recovers_a_known_model():
    truth = known_fit()
    fitted = model.fit_model(*simulated(truth), TEMP, VDD, REFERENCE)
    for name in model.PARAMETER_ORDER:
        assert fitted[name] == pytest.approx(truth[name], rel=1e-6, abs=1e-9), name


def test_fitted_model_reproduces_delays_away_from_the_points():
    truth = known_fit()
    fitted = model.fit_model(*simulated(truth), TEMP, VDD, REFERENCE)
    for code, temp, vdd in ((42, 60.0, 1.8), (100, -10.0, 1.8), (64, 27.0, 1.7)):
        current = model.current(fitted, 20, 5, temp, vdd)
        assert current == pytest.approx(model.current(truth, 20, 5, temp, vdd), rel=1e-9)
        assert model.delay(fitted, code, 0, 0, current, temp, vdd) == pytest.approx(
            model.delay(truth, code, 0, 0, current, temp, vdd), rel=1e-9)


def test_a_doubled_bit_is_seen_in_its_weight():
    truth = known_fit()
    dac_rows, points = simulated(truth)
    # Add bit 5's own weight again wherever bit 5 is set.
    bit5 = truth["BIT5_REL"] * truth["UNITS_NS"] * 1e-9
    doubled = [model.Delay(p.code, p.extra, p.slow, p.current, p.temp, p.vdd,
                           p.delay + bit5 if p.current == REFERENCE and p.code & 32 else p.delay) for p in points]
    fitted = model.fit_model(dac_rows, doubled, TEMP, VDD, REFERENCE)
    ratio = fitted["BIT5_REL"] / fitted["BIT4_REL"]
    assert ratio == pytest.approx(2 * truth["BIT5_REL"] / truth["BIT4_REL"], rel=1e-6)


def test_delay_falls_with_current():
    currents = np.array([50e-6, 100e-6])
    amplitude, exponent = model.power_law(currents, 1e-9 * (currents / 50e-6) ** -1, 50e-6)
    assert exponent == pytest.approx(1.0)
    assert amplitude == pytest.approx(1e-9)
    _, rising = model.power_law(currents, 1e-9 * (currents / 50e-6), 50e-6)
    assert rising == pytest.approx(-1.0)


def test_dac_fit_known_bits():
    codes = np.arange(64)
    currents = 50e-6 + 1e-6 * codes
    currents[32:] += 1e-6  # bit 5 one unit heavy
    zero, weights, fine = model.fit_dac(np.r_[codes, np.zeros(16, int)], np.r_[np.zeros(64, int), np.arange(16)],
                                        np.r_[currents, 50e-6 + 0.125e-6 * np.arange(16)])
    assert zero == pytest.approx(50e-6)
    assert weights == pytest.approx([1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 33e-6])
    assert fine == pytest.approx([0.125e-6, 0.25e-6, 0.5e-6, 1e-6])


# LOCK

def test_lock_level_is_the_nearest_level():
    fit = known_fit()
    code, sub = model.lock_level(fit, 2e-9, TEMP, VDD)
    errors = {(c, s): abs(model.part(fit, "UNITS", model.current(fit, c, s, TEMP, VDD), TEMP, VDD) - 2e-9)
              for c in range(64) for s in range(16)}
    assert errors[(code, sub)] == min(errors.values())
    assert 0 < code < 63
    # Twice the period needs less current, so the level falls.
    slow_code, slow_sub = model.lock_level(fit, 4e-9, TEMP, VDD)
    assert 8 * slow_code + slow_sub < 8 * code + sub


# MISSING OR GARBLED INPUT

def test_missing_slow_point_fails():
    dac_rows, points = simulated(known_fit())
    with pytest.raises(ValueError, match="slow range"):
        model.fit_model(dac_rows, [p for p in points if not p.slow], TEMP, VDD, REFERENCE)


def test_one_current_on_an_axis_fails():
    dac_rows, points = simulated(known_fit())
    kept = [p for p in points if not (p.temp == 105.0 and p.current != 0.8 * REFERENCE)]
    with pytest.raises(ValueError, match="two currents"):
        model.fit_model(dac_rows, kept, TEMP, VDD, REFERENCE)


def test_missing_code_fails():
    dac_rows, points = simulated(known_fit())
    kept = [p for p in points if p.code != 97]
    kept = [p for p in kept if p.code != 119]
    with pytest.raises(ValueError, match="bit weight"):
        model.fit_model(dac_rows, kept, TEMP, VDD, REFERENCE)


def test_nan_delay_fails():
    dac_rows, points = simulated(known_fit())
    points[3] = model.Delay(points[3].code, 0, 0, points[3].current, TEMP, VDD, float("nan"))
    with pytest.raises(ValueError, match="not finite"):
        model.fit_model(dac_rows, points, TEMP, VDD, REFERENCE)


def test_garbled_dac_rows_fail():
    dac_rows, points = simulated(known_fit())
    with pytest.raises(ValueError, match="DAC rows"):
        model.fit_model([row[:4] for row in dac_rows], points, TEMP, VDD, REFERENCE)


def test_include_needs_every_parameter():
    fit = known_fit()
    text = model.include_text(fit, "a test")
    assert text.count("parameter real") == len(model.PARAMETER_ORDER)
    assert text.startswith("// Generated by benches/model.py")
    assert not text.rstrip().endswith(",")
    del fit.values["SLOW_GAIN"]
    with pytest.raises(ValueError, match="SLOW_GAIN"):
        model.include_text(fit, "a test")


# BENCH EDGES

STEP = 1e-12
SLOPE = 20e-12


def waves(edges, delays, stop):
    time = np.arange(0.0, stop, STEP)
    line_in, line_out = np.zeros_like(time), np.zeros_like(time)
    for index, (edge, delay) in enumerate(zip(edges, delays)):
        sign = 1 if index % 2 == 0 else -1
        line_in += sign * np.clip((time - edge) / SLOPE, 0, 1)
        line_out += sign * np.clip((time - edge - delay) / SLOPE, 0, 1)
    return time, line_in, line_out


def test_edge_delays_known_answer():
    windows = bench.windows_of(bench.SHORT)
    changes, edges, stop = bench.timing(windows, 1.0)
    truth = np.array([4.1e-9, 3.6e-9, 3.65e-9, 5.6e-9, 5.7e-9])
    delays = bench.edge_delays(*waves(edges, truth, stop), 0.5, changes, len(edges))
    assert delays == pytest.approx(truth, abs=2e-12)
    values = bench.window_delays(delays, windows)
    assert values[0][1] == pytest.approx(3.625e-9, abs=2e-12)
    assert values[1][1] == pytest.approx(5.65e-9, abs=2e-12)


def test_edge_after_a_code_change_fails():
    windows = bench.windows_of(bench.SHORT)
    changes, edges, stop = bench.timing(windows, 1.0)
    late = np.array([4.1e-9, 3.6e-9, changes[1] + 0.1e-9 - edges[2], 5.6e-9, 5.7e-9])
    with pytest.raises(RuntimeError, match="code change"):
        bench.edge_delays(*waves(edges, late, stop), 0.5, changes, len(edges))


def test_edge_after_the_next_edge_fails():
    windows = bench.windows_of(bench.SHORT)
    changes, edges, stop = bench.timing(windows, 1.0)
    late = np.array([4.1e-9, edges[2] + 0.1e-9 - edges[1], 3.6e-9, 5.6e-9, 5.7e-9])
    with pytest.raises(RuntimeError, match="next input edge|out of order"):
        bench.edge_delays(*waves(edges, late, stop), 0.5, changes, len(edges))


def test_lost_edge_fails():
    windows = bench.windows_of(bench.SHORT)
    changes, edges, stop = bench.timing(windows, 1.0)
    time, line_in, line_out = waves(edges, [4e-9] * 5, stop)
    line_out[time > edges[3]] = 0.0
    with pytest.raises(RuntimeError, match="output"):
        bench.edge_delays(time, line_in, line_out, 0.5, changes, len(edges))


def test_windows_add_edges_where_units_turn_off():
    plan = [(0, 0, 0), (3, 0, 0), (1, 0, 0), (127, 1, 0), (64, 0, 0), (127, 1, 1), (127, 1, 0), (96, 1, 0)]
    counts = [count for _, count in bench.windows_of(plan)]
    # 63 units off at 64, 128 B units off at the range change, 31 units at 96.
    assert counts == [3, 2, 3, 2, 6, 2, 6, 6]


def test_dac_points_known_answer(tmp_path):
    np.savetxt(tmp_path / "dac_code.txt", np.column_stack([np.arange(64), 50e-6 + 1e-6 * np.arange(64)]))
    np.savetxt(tmp_path / "dac_sub.txt", np.column_stack([np.arange(16), 50e-6 + 0.125e-6 * np.arange(16)]))
    for name in ("temp0", "temp1", "vdd0", "vdd1"):
        np.savetxt(tmp_path / f"dac_{name}.txt", np.column_stack([np.arange(0, 64, 9), np.full(8, 60e-6)]))
    rows = bench.dac_points(tmp_path, TEMP, VDD)
    assert len(rows) == 64 + 16 + 4 * 8
    assert rows[10] == (10, 0, TEMP, VDD, pytest.approx(60e-6))
    assert rows[64 + 4] == (0, 4, TEMP, VDD, pytest.approx(50.5e-6))
    assert {(row[2], row[3]) for row in rows[80:]} == {(-40.0, VDD), (105.0, VDD), (TEMP, 1.62), (TEMP, 1.98)}


def test_garbled_dac_file_fails(tmp_path):
    (tmp_path / "dac_code.txt").write_text("0 1e-6\n1 nan\n")
    with pytest.raises(RuntimeError, match="garbled"):
        bench.dac_points(tmp_path, TEMP, VDD)


def test_missing_dac_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench.dac_points(tmp_path, TEMP, VDD)


# SYSTEMVERILOG MODEL

CHECK_BENCH = """\
module check_model;
    logic [6:0] code;
    logic       extra, slow;
    logic [5:0] dac;
    logic [3:0] fine;
    real        temp, vdd, delay;
    mootrim_line_model line (.code(code), .extra(extra), .range_slow(slow), .dac(dac), .fine(fine),
                             .temp_c(temp), .vdd_v(vdd), .delay_ns(delay));
    initial begin
%s
        $finish;
    end
endmodule
"""
CHECK_CASES = [(0, 0, 0, 20, 5, 27.0, 1.8), (127, 1, 0, 20, 5, 27.0, 1.8), (64, 0, 1, 40, 3, -20.0, 1.7),
               (85, 0, 0, 63, 15, 105.0, 1.98), (1, 0, 0, 0, 0, -40.0, 1.62)]


def check_bench(tmp_path, fit):
    (tmp_path / "mootrim_line_model_tt.svh").write_text(model.include_text(fit, "a test"))
    steps = "\n".join(
        f"        code = {c}; extra = {e}; slow = {s}; dac = {d}; fine = {f}; temp = {t}; vdd = {v};\n"
        f"        #1 $display(\"delay = %.9f\", delay);" for c, e, s, d, f, t, v in CHECK_CASES)
    (tmp_path / "check_model.sv").write_text(CHECK_BENCH % steps)
    return [str(Path(__file__).parent.parent / "rtl" / "mootrim_line_model.sv"), "check_model.sv"]


def expected_delays(fit):
    return [model.delay(fit, c, e, s, model.current(fit, d, f, t, v), t, v) * 1e9 for c, e, s, d, f, t, v in CHECK_CASES]


def printed(text):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("delay =")]
    assert len(values) == len(CHECK_CASES), text
    return values


def test_icarus_model_matches_the_fit(tmp_path):
    import subprocess
    fit = known_fit()
    sources = check_bench(tmp_path, fit)
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", "check.vvp"] + sources, cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "check.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert printed(result.stdout) == pytest.approx(expected_delays(fit), rel=1e-8)


def test_verilator_model_matches_the_fit(tmp_path):
    import subprocess
    fit = known_fit()
    sources = check_bench(tmp_path, fit)
    subprocess.run(["verilator", "--lint-only", "-Wall", f"-I{tmp_path}", "--top-module", "mootrim_line_model",
                    sources[0]], cwd=tmp_path, check=True)
    subprocess.run(["verilator", "--binary", "--build-jobs", "1", f"-I{tmp_path}", "--top-module", "check_model",
                    "-Wno-fatal", "-o", "check"] + sources, cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run([str(tmp_path / "obj_dir" / "check")], cwd=tmp_path, check=True, capture_output=True,
                            text=True)
    assert printed(result.stdout) == pytest.approx(expected_delays(fit), rel=1e-8)


def test_committed_include_compiles_with_every_parameter():
    include = Path(__file__).parent.parent / "rtl" / "mootrim_line_model_tt.svh"
    lines = include.read_text().splitlines()
    assert lines[0].startswith("// Generated by benches/model.py")
    names = [line.split()[2] for line in lines[1:]]
    assert names == list(model.PARAMETER_ORDER)


# RAMP BENCH

def test_ramp_bench_known_answer_with_the_loop_held_at_the_top(tmp_path):
    # 128 units take three periods at the reference current, far past the
    # DAC's top, so the loop rests at code 63 and sub-step 15 throughout
    # and every figure follows from the model alone.
    values = dict(known_fit().values)
    values["UNITS_NS"] = 6.0
    fit = model.Fit(values)
    (tmp_path / "mootrim_line_model_tt.svh").write_text(model.include_text(fit, "a test"))
    found = bench.run_ramps(tmp_path, TEMP, VDD)

    cycles = bench.RAMP_CYCLES
    steps = np.arange(2 * cycles)
    place = np.where(steps < cycles, steps / cycles, (2 * cycles - steps) / cycles)
    lsb = bench.PERIOD / 128
    target = bench.PERIOD * 127 / 128
    for axis, low, high in (("temp", -40.0, 105.0), ("vdd", 1.62, 1.98)):
        temp = low + (high - low) * place if axis == "temp" else np.full(place.shape, TEMP)
        vdd = low + (high - low) * place if axis == "vdd" else np.full(place.shape, VDD)
        current = model.current(fit, 63, 15, temp, vdd)
        full = model.delay(fit, 127, 0, 0, current, temp, vdd) - model.delay(fit, 0, 0, 0, current, temp, vdd)
        fixed = model.delay(fit, bench.WANDER_CODE, 0, 0, current, temp, vdd)
        assert found[f"{axis}_lock_code"] == 63
        assert found[f"{axis}_track"] == 0
        assert found[f"{axis}_saturated_cycles"] == 2 * cycles
        assert found[f"{axis}_err_pct"] == pytest.approx(100 * np.max(np.abs(full / target - 1)), abs=2e-4)
        assert found[f"{axis}_wander_lsb"] == pytest.approx(np.ptp(fixed) / lsb, abs=2e-4)
    assert found["hold_wander_lsb"] == pytest.approx(0, abs=1e-6)
