import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("lin", Path(__file__).parent.parent / "benches" / "lin.py")
lin = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lin)

STEP = 1e-12
SLOPE = 20e-12


def square(edges, delays, stop):
    """Input and delayed output with linear 20 ps edges, sampled every 1 ps."""
    time = np.arange(0.0, stop, STEP)
    line_in = np.zeros_like(time)
    line_out = np.zeros_like(time)
    for index, (edge, delay) in enumerate(zip(edges, delays)):
        rising = index % 2 == 0
        for wave, start in ((line_in, edge), (line_out, edge + delay)):
            ramp = np.clip((time - start) / SLOPE, 0.0, 1.0)
            wave += ramp if rising else -ramp
    return time, line_in, line_out


# SCHEDULE

def test_sweep_covers_every_code_once():
    windows = lin.schedule(lin.sweep_plan())
    assert sorted({code for code, _ in windows}) == list(range(128))
    assert len(windows) == 129


def test_carry_plan_holds_carries_and_spaced_codes():
    plan = lin.carry_plan()
    assert plan[:2] == [127, 0] and plan[-1] == 127
    assert sorted(set(plan)) == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 63, 64, 79, 95, 111, 127]


def test_extra_edges_where_units_turn_off():
    windows = lin.schedule(lin.sweep_plan())
    assert windows[0] == (127, 3)
    assert windows[1] == (0, 3 + lin.SETTLE_EDGES)
    assert windows[2] == (1, 2)
    assert windows[3] == (2, 3)
    assert windows[-1] == (127, 2)
    counts = dict(windows[1:])
    assert counts[32] == counts[64] == counts[96] == 3 + lin.SETTLE_EDGES
    assert counts[16] == 3
    carry = dict(lin.schedule(lin.carry_plan())[1:])
    assert carry[8] == 3 and carry[15] == 2 and carry[111] == 3 and carry[63] == 2
    assert carry[32] == carry[64] == 3 + lin.SETTLE_EDGES


def test_settle_adds_edges_to_every_window():
    assert lin.schedule([127, 0, 1, 127], 2) == [(127, 5), (0, 8), (1, 4), (127, 4)]


def test_negative_settle_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RuntimeError):
        lin.main(["--settle", "-1"])


@pytest.mark.parametrize("plan", [[127, 0, 5, 5, 127], [127, 0, 5], [127, 0, 127, 5, 127]])
def test_bad_plan_fails(plan):
    with pytest.raises(ValueError):
        lin.schedule(plan)


def test_edges_form_one_even_train():
    windows = [(127, 3), (0, 3), (1, 2), (2, 3)]
    starts, edges, stop = lin.edge_times(windows, 5e-9)
    np.testing.assert_allclose(np.diff(edges), 5e-9)
    assert edges.size == 11
    np.testing.assert_allclose(starts, np.array([0, 3, 6, 8]) * 5e-9)
    np.testing.assert_allclose(edges[[0, 3, 6, 8]] - starts, lin.LEAD)
    assert stop == pytest.approx(edges[-1] + 5e-9)


def test_deck_times_follow_the_spacing():
    assert lin.at(6, 50e-12) == "{5.000000e-11+6*spacing}"


def test_measured_edges_count_as_meas_does():
    # Edges r1 f1 r2 in the first window, then f2 r3 f3.
    windows = [(127, 3), (0, 3)]
    assert lin.measured_edges(windows, 0) == {"fall": 1, "rise": 2}
    assert lin.measured_edges(windows, 1) == {"rise": 3, "fall": 3}
    # Edges r1 f1, then r2 f2 r3.
    windows = [(127, 2), (0, 3)]
    assert lin.measured_edges(windows, 0) == {"rise": 1, "fall": 1}
    assert lin.measured_edges(windows, 1) == {"fall": 2, "rise": 3}


def test_search_needs_full_then_zero():
    with pytest.raises(ValueError):
        lin.control([(0, 3), (127, 3)], 0.9)


# EDGE DELAYS

def test_edge_delays_known_answer():
    edges = [1e-9, 3e-9, 5e-9, 7e-9]
    delays = [400e-12, 800e-12, 500e-12, 700e-12]
    time, line_in, line_out = square(edges, delays, 9e-9)
    measured = lin.edge_delays(time, line_in, line_out, 0.5, 4)
    assert measured == pytest.approx(delays, abs=0.05e-12)


def test_edge_delays_missing_output_edge_fails():
    edges = [1e-9, 3e-9, 5e-9, 7e-9]
    time, line_in, line_out = square(edges, [400e-12] * 4, 9e-9)
    line_out[time > 7.2e-9] = 1.0
    with pytest.raises(RuntimeError):
        lin.edge_delays(time, line_in, line_out, 0.5, 4)


def test_edge_delays_overlap_fails():
    edges = [1e-9, 2e-9, 3e-9, 4e-9]
    time, line_in, line_out = square(edges, [1.5e-9] * 4, 7e-9)
    with pytest.raises(RuntimeError):
        lin.edge_delays(time, line_in, line_out, 0.5, 4)


def test_edge_delays_inside_the_guard_fails():
    edges = [1e-9, 3e-9, 5e-9, 7e-9]
    time, line_in, line_out = square(edges, [1.8e-9] * 4, 9.5e-9)
    assert lin.edge_delays(time, line_in, line_out, 0.5, 4, 0.1e-9) == pytest.approx([1.8e-9] * 4, abs=0.05e-12)
    with pytest.raises(RuntimeError):
        lin.edge_delays(time, line_in, line_out, 0.5, 4, 0.3e-9)


def test_edge_delays_garbled_input_fails():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(ValueError):
        lin.edge_delays(time, np.zeros(5), np.zeros(5), 0.5, 2)


# WINDOWS

def test_window_delays_take_the_last_two_edges():
    windows = [(0, 3), (2, 2), (1, 3)]
    delays = [9.0, 10.0, 11.0, 20.0, 21.0, 9.0, 30.0, 31.0]
    rise, fall = lin.window_delays(delays, windows)
    assert rise == {0: 11.0, 2: 21.0, 1: 30.0}
    assert fall == {0: 10.0, 2: 20.0, 1: 31.0}


def test_window_delays_keep_the_last_window_of_a_code():
    windows = [(127, 3), (0, 3), (127, 2)]
    delays = [50.0, 51.0, 52.0, 9.0, 10.0, 11.0, 60.0, 61.0]
    rise, fall = lin.window_delays(delays, windows)
    assert rise == {127: 60.0, 0: 10.0}
    assert fall == {127: 61.0, 0: 11.0}


def test_window_delays_count_mismatch_fails():
    with pytest.raises(RuntimeError):
        lin.window_delays([1.0, 2.0], [(0, 3)])


# FIGURES

def carry_line(step_rise, step_fall, planted=None):
    codes = lin.carry_plan()
    rise = {code: 2.6e-9 + step_rise * code for code in codes}
    fall = {code: 2.5e-9 + step_fall * code for code in codes}
    if planted:
        edge, code, units = planted
        (rise if edge == "rise" else fall)[code] += units * (step_rise if edge == "rise" else step_fall)
    return rise, fall


def printed(lines):
    return lin.figures("\n".join(lines))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_carry_figures_pick_the_planted_edge(edge):
    # Half a unit more on code 64 of one edge only: DNL +0.5 at carry 6
    # (less the small change of the LSB), nothing on the other edge.
    rise, fall = carry_line(15e-12, 16e-12, (edge, 64, 0.5))
    found = printed(lin.carry_figures(rise, fall))
    assert found["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert found[f"dnl_{edge}_lsb"] == pytest.approx(0.5, abs=0.01)
    other = "fall" if edge == "rise" else "rise"
    assert found[f"dnl_{other}_lsb"] < 1e-6
    assert found["worst_dnl_carry"] == 6
    assert found["worst_dnl_falling"] == int(edge == "fall")


def test_carry_figures_weight_miss_known_answer():
    rise, fall = carry_line(15e-12, 16e-12, ("fall", 79, -0.25))
    found = printed(lin.carry_figures(rise, fall))
    assert found["weight_miss_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert found["worst_miss_code"] == 79
    assert found["worst_miss_falling"] == 1
    assert found["inl_lsb"] == pytest.approx(0.25, abs=1e-4)


def test_carry_figures_missing_code_fails():
    rise, fall = carry_line(15e-12, 16e-12)
    del fall[32]
    with pytest.raises(ValueError):
        lin.carry_figures(rise, fall)


def test_sweep_figures_match_carry_figures_on_an_additive_line():
    weights = 15e-12 * 2.0 ** np.arange(7) * np.array([1.1, 0.95, 1.0, 1.02, 0.99, 1.0, 1.0])
    codes = np.arange(128)
    delays = 2.6e-9 + ((codes[:, None] >> np.arange(7)) & 1) @ weights
    rise = dict(zip(codes.tolist(), delays))
    fall = dict(zip(codes.tolist(), delays * 1.01))
    found = printed(lin.sweep_figures(rise, fall))
    assert found["dnl_lsb"] == pytest.approx(found["carry_dnl_lsb"], abs=1e-4)
    assert found["inl_lsb"] == pytest.approx(found["carry_inl_lsb"], abs=1e-4)
    assert found["carry_weight_miss_lsb"] < 1e-4
    assert found["dnl_lsb"] > 0.05


# LOG FIGURES

def test_figures_keep_last_value():
    found = lin.figures("trial_full = 2e-9\nnoise\ntrial_full = 1.9e-9\ntrim_code = 26\n")
    assert found == {"trial_full": 1.9e-9, "trim_code": 26.0}


def test_figures_garbled_value_fails():
    with pytest.raises(RuntimeError):
        lin.figures("trim_code = 2x6\n")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        lin.main([])


# RUN

def fake_run(log, waveform=None):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        if waveform is not None:
            (Path(cwd) / "lin_waveform.txt").write_text(waveform)
        return type("Result", (), {"returncode": 0})()
    return run


@pytest.fixture
def run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    return tmp_path


@pytest.mark.parametrize("log, waveform, error, match", [
    ("trim_code = 19\nspacing = 5e-9\n", None, RuntimeError, "simulation failed"),
    ("Error: RHS invalid\ntrim_code = 19\nspacing = 5e-9\nrun_done = 1\n", "0 0 0 0\n", RuntimeError, "simulation failed"),
    ("trim_code = 19\nspacing = 5e-9\nrun_done = 1\n", None, OSError, None),
    ("trim_code = 19\nspacing = 5e-9\nrun_done = 1\n", "0 0\n1e-9 1.8\n", RuntimeError, "garbled"),
], ids=["no end mark", "error line", "no waveform", "garbled waveform"])
def test_bad_run_fails(monkeypatch, run_folder, log, waveform, error, match):
    monkeypatch.setattr(lin.subprocess, "run", fake_run(log, waveform))
    with pytest.raises(error, match=match):
        lin.main([])


# FIXED BIAS

def fixed_env(process):
    return {"header": "h.spice", "netlist": "n.spice", "vdd": 1.62, "process": process,
            "lock_current": lin.LOCK_CURRENT[process]}


def test_fixed_deck_feeds_the_diode_at_the_corner_current():
    windows = lin.schedule(lin.carry_plan())
    text = lin.deck(fixed_env("ss"), windows, fixed=True)
    assert "mootrim_dac" not in text and "mootrim_bias" not in text
    source = next(line for line in text.splitlines() if line.startswith("iref "))
    assert float(source.split()[-1]) == pytest.approx(1.375 * 108.2e-6)
    assert "alter vdac" not in text and "trim_code" not in text


def test_searched_deck_keeps_the_dac():
    windows = lin.schedule(lin.carry_plan())
    text = lin.deck(fixed_env("tt"), windows)
    assert "mootrim_dac" in text and "alter vdac0" in text and "echo trim_code" in text


def test_fixed_unknown_process_fails(monkeypatch, run_folder):
    monkeypatch.setenv("SIGNOFF_PROCESS", "fs")
    with pytest.raises(RuntimeError, match="no lock current"):
        lin.main(["--fixed"])


def test_fixed_run_needs_no_trim_code(monkeypatch, run_folder):
    monkeypatch.setattr(lin.subprocess, "run", fake_run("spacing = 5e-9\nrun_done = 1\n", "0 0\n1e-9 1.8\n"))
    with pytest.raises(RuntimeError, match="garbled"):
        lin.main(["--fixed"])
