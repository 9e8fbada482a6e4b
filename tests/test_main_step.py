import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mootrim.errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("main_step_post", ROOT / "benches/main_step_post.py")
main_step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(main_step_post)

VDD = 1.8
PERIOD = 2e-9
EDGE = 40e-12
STEP = 300e-9
END = 800e-9
D0 = 2.4e-9
LONG_D0 = 2.5e-9


def pulses(rises, width):
    """Breakpoints of a train of high pulses starting at `rises`."""
    tb, vb = [0.0], [0.0]
    for rise in rises:
        tb += [rise, rise + EDGE, rise + width, rise + width + EDGE]
        vb += [0.0, VDD, VDD, 0.0]
    return np.array(tb), np.array(vb)


def table(fs_main_step=1.98e-9, fs_main_late=1.98e-9, span=2.0e-9, main_lost=None):
    t = np.arange(0, END, 5e-12)
    clock = [PERIOD * (k + 0.5) for k in range(int(END / PERIOD)) if k != 2]
    out = []
    for number, rise in enumerate(clock):
        if rise < STEP - 6 * PERIOD:
            delay = D0
        elif rise < STEP:
            delay = D0 + fs_main_step * 64 / 127
        elif rise < STEP + 100e-9:
            delay = D0 + fs_main_step
        else:
            delay = D0 + fs_main_late
        if main_lost is not None and number == main_lost:
            continue
        if rise + delay < END - PERIOD:
            out.append(rise + delay)
    long_in = [PERIOD + 8 * PERIOD * m for m in range(int(END / (8 * PERIOD)))]
    short_in = [rise + PERIOD for rise in long_in]
    long_out = [rise + LONG_D0 + span for rise in long_in if rise + LONG_D0 + span < END - PERIOD]
    short_out = [rise + LONG_D0 for rise in short_in if rise + LONG_D0 < END - PERIOD]
    waves = {
        "clock": pulses(clock, PERIOD / 2),
        "main_out": pulses(out, PERIOD / 2),
        "long_in": pulses(long_in, 3 * PERIOD),
        "long_out": pulses(long_out, 3 * PERIOD),
        "short_in": pulses(short_in, 2 * PERIOD),
        "short_out": pulses(short_out, 2 * PERIOD),
        "code6": (np.array([0, STEP - 6 * PERIOD, STEP - 6 * PERIOD + EDGE, END]), np.array([0, 0, VDD, VDD])),
        "code": (np.array([0, STEP, STEP + EDGE, END]), np.array([0, 0, VDD, VDD])),
    }
    data = {"time": t}
    for name, (tb, vb) in waves.items():
        data[name] = np.interp(t, tb, vb)
    return data


def test_matched_main_line_reads_zero_error():
    result = main_step_post.figures(table(span=1.98e-9 * 128 / 127), VDD)
    assert result["main_err_pct"] == pytest.approx(0, abs=0.01)
    assert result["fs_replica_ns"] == pytest.approx(1.98, abs=1e-3)
    assert result["d0_ns"] == pytest.approx(2.4, abs=1e-3)


def test_error_just_after_the_step_is_reported():
    replica = 1.98e-9
    result = main_step_post.figures(table(fs_main_step=1.98e-9 * 0.99, span=replica * 128 / 127), VDD)
    assert result["main_err_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["fs_main_step_ns"] == pytest.approx(1.98 * 0.99, abs=1e-3)


@pytest.mark.parametrize("step, late", [(1.0, 1.004), (1.004, 1.0)])
def test_worst_of_the_two_windows_in_both_orders(step, late):
    replica = 1.98e-9
    data = table(fs_main_step=replica * step, fs_main_late=replica * late, span=replica * 128 / 127)
    assert main_step_post.figures(data, VDD)["main_err_pct"] == pytest.approx(0.4, abs=0.01)


def test_sign_of_a_short_main_line_is_lost_in_the_absolute_value():
    replica = 1.98e-9
    long_main = main_step_post.figures(table(fs_main_late=replica * 1.005, span=replica * 128 / 127), VDD)
    short_main = main_step_post.figures(table(fs_main_late=replica * 0.995, span=replica * 128 / 127), VDD)
    assert long_main["main_err_pct"] == pytest.approx(0.5, abs=0.01)
    assert short_main["main_err_pct"] == pytest.approx(0.5, abs=0.01)


def test_replica_span_halved_doubles_the_error():
    data = table(span=0.99e-9 * 128 / 127)
    assert main_step_post.figures(data, VDD)["main_err_pct"] == pytest.approx(100, abs=0.1)


def test_lost_main_pulse_fails():
    with pytest.raises(MeasureError):
        main_step_post.figures(table(main_lost=200), VDD)


def test_missing_step_fails():
    data = table()
    data["code"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        main_step_post.figures(data, VDD)


def test_missing_column_fails():
    data = table()
    del data["short_out"]
    with pytest.raises(KeyError):
        main_step_post.figures(data, VDD)


def test_garbled_table_fails(tmp_path, monkeypatch):
    path = tmp_path / "main_step.dat"
    path.write_text("time clock main_out\n0 0 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        main_step_post.main(["main_step.dat"])


def test_lost_main_pulse_prints_its_reason_and_no_figure(tmp_path, monkeypatch, capsys):
    data = table(main_lost=200)
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(tmp_path / "main_step.dat", rows, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    main_step_post.main(["main_step.dat"])
    printed = capsys.readouterr().out
    assert "main line not measured, lost pulses" in printed
    assert "=" not in printed
