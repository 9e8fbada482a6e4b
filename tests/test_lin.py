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

def test_schedule_covers_every_code_once():
    windows = lin.schedule()
    assert sorted(code for code, _ in windows) == list(range(128))


def test_extra_edge_only_where_units_turn_off():
    windows = lin.schedule()
    assert windows[0] == (127, 3)
    assert windows[1] == (0, 3)
    assert windows[2] == (1, 2)
    assert dict(windows)[3] == 2
    assert dict(windows)[4] == 3


def test_symbolic_times_match_numeric_times():
    windows = lin.schedule()[:6]
    base, slope = 3e-9, 20e-12
    starts, edges, _ = lin.edge_times(windows, lambda code: base + slope * code)
    symbolic_starts, symbolic_edges = lin.symbolic_times(windows)
    for numeric, (leads, bases, slopes) in zip(edges, symbolic_edges):
        assert numeric == pytest.approx(leads * lin.LEAD + bases * base + slopes * slope)
    for numeric, (leads, bases, slopes) in zip(starts, symbolic_starts):
        assert numeric == pytest.approx(leads * lin.LEAD + bases * base + slopes * slope)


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


def test_edge_delays_garbled_input_fails():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(ValueError):
        lin.edge_delays(time, np.zeros(5), np.zeros(5), 0.5, 2)


# WINDOWS

def test_window_delays_take_the_last_two_edges():
    windows = [(0, 3), (2, 2), (1, 3)]
    delays = [9.0, 10.0, 11.0, 20.0, 21.0, 9.0, 30.0, 31.0]
    rise, fall = lin.window_delays(delays, windows)
    assert rise.tolist() == [11.0, 30.0, 21.0]
    assert fall.tolist() == [10.0, 31.0, 20.0]


def test_window_delays_count_mismatch_fails():
    with pytest.raises(RuntimeError):
        lin.window_delays([1.0, 2.0], [(0, 3)])


# LOG FIGURES

def test_figures_keep_last_value():
    found = lin.figures("trial_full = 2e-9\nnoise\ntrial_full = 1.9e-9\ntrim_code = 26\n")
    assert found == {"trial_full": 1.9e-9, "trim_code": 26.0}


def test_figures_garbled_value_fails():
    with pytest.raises(RuntimeError):
        lin.figures("trim_code = 2x6\n")
