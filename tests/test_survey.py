import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("survey", Path(__file__).resolve().parent.parent / "benches" / "survey.py")
survey = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(survey)

LSB = 1.4e-6
TRANSFER = [66e-6 + LSB * code for code in range(64)]


def line_model(lock_current, exponent=0.9, offset=0.0):
    """Full scale that equals the period at lock_current and falls as a power of the current."""
    calls = []

    def simulate_at(current):
        calls.append(current)
        return 2.5e-9, survey.PERIOD * (lock_current / current) ** exponent + offset

    return simulate_at, calls


# CURRENT SEARCH

def test_search_finds_a_known_lock_current():
    simulate_at, calls = line_model(123e-6)
    current, _, full, _ = survey.find_lock("known", 100e-6, simulate_at, log=lambda text: None)
    assert current == pytest.approx(123e-6, rel=survey.TOLERANCE)
    assert abs(full - survey.PERIOD) <= survey.TOLERANCE * survey.PERIOD
    assert current == calls[-1]


def test_search_tells_a_current_from_twice_it():
    for lock, first in ((61.5e-6, 100e-6), (123e-6, 100e-6), (246e-6, 100e-6), (123e-6, 250e-6)):
        simulate_at, _ = line_model(lock, exponent=0.7)
        current, _, _, _ = survey.find_lock("known", first, simulate_at, log=lambda text: None)
        assert current == pytest.approx(lock, rel=0.01)


def test_reported_current_is_the_last_simulated_one():
    simulate_at, calls = line_model(150e-6, exponent=1.3)
    current, _, full, points = survey.find_lock("known", 60e-6, simulate_at, log=lambda text: None)
    assert (current, full) == (points[-1][0], points[-1][2])
    assert current == calls[-1]


def test_search_that_cannot_reach_the_period_fails():
    # Full scale levels off above the period, as in a line whose switches limit the current.
    def simulate_at(current):
        return 2.5e-9, survey.PERIOD * (1.2 + 0.3 * 100e-6 / current)

    with pytest.raises(survey.SearchError):
        survey.find_lock("stuck", 100e-6, simulate_at, log=lambda text: None)


def test_full_scale_rising_with_current_fails():
    simulate_at, _ = line_model(100e-6, exponent=-1.0)
    with pytest.raises(survey.SearchError):
        survey.find_lock("inverted", 80e-6, simulate_at, log=lambda text: None)


def test_garbled_simulation_result_fails():
    with pytest.raises(survey.SearchError):
        survey.find_lock("garbled", 100e-6, lambda current: (2e-9, math.nan), log=lambda text: None)
    with pytest.raises(survey.SearchError):
        survey.find_lock("garbled", 100e-6, lambda current: (2e-9, -1e-9), log=lambda text: None)


# SIMULATOR OUTPUT

class Result:
    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


@pytest.mark.parametrize("status, output", [
    (1, "short_rise = 1e-9\nlong_rise = 3e-9\n"),      # failed simulation
    (0, "short_rise = 1e-9\n"),                         # missing figure
    (0, "short_rise = 1e-9\nlong_rise = failed\n"),    # garbled figure
])
def test_bad_simulation_raises(monkeypatch, status, output):
    monkeypatch.setattr(survey.subprocess, "run", lambda *args, **kwargs: Result(status, output))
    with pytest.raises(RuntimeError):
        survey.run("deck", ("short_rise", "long_rise"), "test")


def test_figures_are_read(monkeypatch):
    monkeypatch.setattr(survey.subprocess, "run", lambda *args, **kwargs: Result(0, "short_rise = 1e-9\nlong_rise  =  3.5e-09\n"))
    assert survey.run("deck", ("short_rise", "long_rise"), "test") == {"short_rise": 1e-9, "long_rise": 3.5e-9}


# DAC CODE

def test_code_inside_range():
    assert survey.code_for(TRANSFER[26] + 0.5 * LSB, TRANSFER) == pytest.approx(26.5)
    assert survey.code_for(TRANSFER[0], TRANSFER) == pytest.approx(0)
    assert survey.code_for(TRANSFER[63], TRANSFER) == pytest.approx(63)


def test_code_extrapolates_past_both_ends():
    assert survey.code_for(TRANSFER[63] + 2 * LSB, TRANSFER) == pytest.approx(65)
    assert survey.code_for(TRANSFER[0] - 3 * LSB, TRANSFER) == pytest.approx(-3)


def test_code_follows_an_uneven_step():
    transfer = list(TRANSFER)
    for code in range(32, 64):
        transfer[code] += LSB
    assert survey.code_for(transfer[31] + LSB, transfer) == pytest.approx(31.5)


def test_falling_transfer_is_rejected():
    with pytest.raises(ValueError):
        survey.code_for(TRANSFER[20], TRANSFER[:10] + [TRANSFER[8]] + TRANSFER[11:])


def test_short_or_garbled_transfer_is_rejected():
    with pytest.raises(ValueError):
        survey.code_for(TRANSFER[20], TRANSFER[:40])
    with pytest.raises(ValueError):
        survey.code_for(TRANSFER[20], TRANSFER[:63] + [math.nan])


def test_margin_takes_the_nearer_end():
    assert survey.margin(6.2) == pytest.approx(6.2)
    assert survey.margin(58.1) == pytest.approx(4.9)
    assert survey.margin(65) == pytest.approx(-2)
    assert survey.margin(-1) == pytest.approx(-1)


# NOMINAL CURRENT

def test_nominal_bounds_from_known_currents():
    low, high = survey.nominal_bounds([100e-6, 130e-6, 80e-6], [90e-6, 120e-6])
    top = 0.6 + 0.8 * 59 / 63
    bottom = 0.6 + 0.8 * 4 / 63
    assert low == pytest.approx(130e-6 / top)
    assert high == pytest.approx(80e-6 / bottom)


def test_nominal_bounds_in_any_order():
    signed = [100e-6, 130e-6, 80e-6]
    crossed = [70e-6, 140e-6]
    expected = survey.nominal_bounds(signed, crossed)
    assert survey.nominal_bounds(signed[::-1], crossed[::-1]) == pytest.approx(expected)
    assert survey.nominal_bounds(sorted(signed), sorted(crossed)) == pytest.approx(expected)
    assert expected[0] == pytest.approx(140e-6 / (0.6 + 0.8 * 62 / 63))
    assert expected[1] == pytest.approx(70e-6 / (0.6 + 0.8 / 63))
