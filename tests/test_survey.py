import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("survey", Path(__file__).resolve().parent.parent / "benches" / "survey.py")
survey = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(survey)

LSB = 1.4e-6
TRANSFER = [66e-6 + LSB * code for code in range(64)]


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


def test_margin_takes_the_nearer_end():
    assert survey.margin(6.2) == pytest.approx(6.2)
    assert survey.margin(58.1) == pytest.approx(4.9)
    assert survey.margin(65) == pytest.approx(-2)
    assert survey.margin(-1) == pytest.approx(-1)


def test_falling_transfer_is_rejected():
    with pytest.raises(ValueError):
        survey.code_for(TRANSFER[20], TRANSFER[:10] + [TRANSFER[8]] + TRANSFER[11:])


def test_failed_simulation_raises(monkeypatch, tmp_path):
    class Result:
        returncode = 1
        stdout = "short_rise = 1e-9\n"
        stderr = "Error: no such model"

    monkeypatch.setattr(survey.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(RuntimeError):
        survey.run("deck", ("short_rise", "long_rise"), "test")
