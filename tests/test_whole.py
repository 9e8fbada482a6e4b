import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from mootrim import whole
from mootrim.errors import MeasureError
from mootrim.waves import TableError
from mootrim.whole import (COLUMNS, figures, load, lock_figures, mean_power, one_way_count, output_figures,
                           replica_figures, skew_code, skew_windows)

VDD = 1.8
PERIOD = 2e-9
RELEASE = 10.5e-9
FIRST_DECISION = RELEASE + 6 * PERIOD   # cal_clk edge of the discarded decision
WINDOW0 = RELEASE + 70.5 * PERIOD
D0 = 2.9e-9
LSB = PERIOD / 128 * 1.01     # full scale 1% long
CARRY = 0.3                   # extra LSB on the 63 to 64 step
RISE, FALL = 50e-12, 80e-12   # 0 to 100% output edges
PIN = 50e-12                  # logic and code pin edges
BALANCE = 40 * 8 + 3.5        # lock point in sub-steps
REPLICA_D0 = 2.6e-9
OFFSET = 0.023                # launch and arbiter offset, share of the period
CURRENTS = {"supply_line": -1e-3, "supply_rep": -0.25e-3, "supply_bias": -0.1e-3,
            "supply_logic": -0.05e-3, "supply_rest": -0.2e-3}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# LOGIC MODEL

def loop_states(balance, decisions):
    """(dac, fine, locked, track, late) after each decision of the calibration logic.

    balance(k) is the lock point in sub-steps seen by decision k, and a
    decision is late while the current is below it.
    """
    dac, fine, trial = 32, 0, 32
    locked = track = False
    previous, run = None, 0
    states = []
    for k in range(decisions):
        late = dac * 8 + fine < balance(k)
        if k == 0:
            pass
        elif trial:
            dac = (dac if late else dac & ~trial) | (trial >> 1)
            fine = 4 if trial == 1 else 0
            trial >>= 1
        else:
            track = track or (locked and late != previous)
            locked = True
            counted = min(fine + 1, 15) if late else max(fine - 1, 0)
            agree = run != 0 and late == previous
            # a move re-encodes a count at its end, so 8 dac + fine goes on by one
            if agree and run == 7 and late and counted == 15 and dac != 63:
                dac, fine, run = dac + 1, 7, 0
            elif agree and run == 7 and not late and counted == 0 and dac != 0:
                dac, fine, run = dac - 1, 8, 0
            else:
                fine = counted
                run = min(run + 1, 7) if agree else 1
            previous = late
        states.append((dac, fine, locked, track, late))
    return states


# WAVEFORMS

def logic(times, start_high=False, rise=PIN, fall=PIN):
    """Breakpoints of a logic wave that toggles at each of `times`."""
    tb, vb = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for time in times:
        tb += [time, time + (fall if level else rise)]
        vb += [vb[-1], 0.0 if level else VDD]
        level = not level
    return np.array(tb), np.array(vb)


def toggles(times, levels):
    """Times at which a bit that takes levels[k] from times[k] on changes, starting low."""
    result, level = [], False
    for time, new in zip(times, levels):
        if bool(new) != level:
            result.append(time)
            level = bool(new)
    return result


def skew_at(time, step, window0):
    k = (time - window0) / (step * PERIOD)
    return 0 if k < 1 else 63 if k < 2 else 64 if k < 3 else 127


def delay_of(code, carry=CARRY):
    return D0 + code * LSB + (carry * LSB if code >= 64 else 0.0)


def run(balance=lambda k: BALANCE, cycles=272, early_scale=1.0, dac_gain=0.0, step=8, marker=True,
        drop_out=(), drop_long=(), swap_replicas=False, codes127=True, window0=WINDOW0, carry=CARRY,
        out_edges=(RISE, FALL)):
    """A whole-circuit table with known figures, keyed by the names of COLUMNS.

    Waves are piecewise linear and sampled at their own breakpoints, so
    every crossing is exact. early_scale multiplies the main line's delay
    for edges that enter before the end of the first code-127 window, and
    dac_gain is its relative change per DAC code away from the final code.
    """
    end = RELEASE + cycles * PERIOD
    decisions = [FIRST_DECISION + 8 * k * PERIOD for k in range(int((end - FIRST_DECISION) / (8 * PERIOD)) + 1)]
    states = loop_states(balance, len(decisions))
    final_dac = states[-1][0]
    waves = {}

    # CLOCK AND OUTPUT
    # pulse 2 is left out as the pairing marker, and pulse 0 is lost in the line
    rising = np.arange(0.5e-9, end - 4 * PERIOD, PERIOD)
    if marker:
        rising = np.delete(rising, 2)
    waves["clk_in"] = logic(np.sort(np.concatenate((rising, rising + PERIOD / 2))), rise=20e-12, fall=20e-12)
    dac_times = np.array(decisions) + 230e-12
    out_times = []
    for number, edge in enumerate(rising[1:], start=1):
        if number in drop_out:
            continue
        dac = states[max(0, np.searchsorted(dac_times, edge) - 1)][0]
        scale = early_scale if edge < window0 + (3 * step + 8) * PERIOD else 1.0
        delay = delay_of(skew_at(edge, step, window0), carry) * scale * (1 + dac_gain * (final_dac - dac))
        out_times += [edge + delay, edge + PERIOD / 2 + delay]
    waves["out"] = logic(out_times, rise=out_edges[0], fall=out_edges[1])

    # RESET, LOGIC AND CODE PINS
    waves["rst_n"] = logic([RELEASE])
    waves["cal_clk"] = logic(np.sort(np.concatenate((decisions, np.array(decisions) + 4 * PERIOD))))
    waves["late"] = logic(toggles([time - 2 * PERIOD for time in decisions], [state[4] for state in states]))
    for bit in range(6):
        times = [time + (80 + 30 * bit) * 1e-12 for time in decisions]
        waves[f"dac{bit}"] = logic(toggles(times, [(state[0] >> bit) & 1 for state in states]))
    for bit in range(4):
        times = [time + (90 + 30 * bit) * 1e-12 for time in decisions]
        waves[f"fine{bit}"] = logic(toggles(times, [(state[1] >> bit) & 1 for state in states]))
    waves["locked"] = logic(toggles([time + 100e-12 for time in decisions], [state[2] for state in states]))
    waves["track"] = logic(toggles([time + 100e-12 for time in decisions], [state[3] for state in states]))
    changes = window0 + step * PERIOD * np.array([1, 2, 3])
    waves["code0"] = logic(changes if codes127 else changes[:2])
    waves["code6"] = logic(changes[1:2])

    # REPLICAS
    # The long replica launches four periods before cal_clk and the short one
    # a period later. Their span is the offset after the last code move, and
    # 80% of a period before it, so that a wrong choice of measurements shows.
    last_move = max(k for k in range(1, len(states)) if states[k][0] != states[k - 1][0])
    launch = {"long_in": [], "long_out": [], "short_in": [], "short_out": []}
    for k, time in enumerate(decisions):
        t0, t1, t3 = time - 4 * PERIOD, time - 3 * PERIOD, time - PERIOD
        span = PERIOD * (1 + OFFSET) if k > last_move else 0.8 * PERIOD
        launch["long_in"] += [t0, t3]
        launch["short_in"] += [t1, t3]
        if k not in drop_long:
            launch["long_out"] += [t0 + REPLICA_D0 + span, t3 + REPLICA_D0 + span]
        launch["short_out"] += [t1 + REPLICA_D0, t3 + REPLICA_D0]
    for name, times in launch.items():
        times = [time for time in times if time < end]
        waves[name] = logic(times[: len(times) // 2 * 2])
    if swap_replicas:
        for side in ("in", "out"):
            waves[f"long_{side}"], waves[f"short_{side}"] = waves[f"short_{side}"], waves[f"long_{side}"]

    # SAMPLED ON THE UNION OF BREAKPOINTS
    t = np.unique(np.concatenate([tb for tb, _ in waves.values()] + [np.linspace(0, end, 2001)]))
    t = t[t <= end]
    data = {"time": t}
    for name, (tb, vb) in waves.items():
        data[name] = np.interp(t, tb, vb)
    for name, current in CURRENTS.items():
        data[name] = np.full(t.shape, current)
    assert set(data) == set(COLUMNS)
    return data


def drift_pct(scale):
    """Code-127 drift that a first window scaled by `scale` reads, with the ramp offset of the crossings."""
    last = delay_of(127) + (RISE - 20e-12) / 2
    return 100 * (1 - scale) * delay_of(127) / last


# BALANCED RUN

@pytest.fixture(scope="module")
def balanced():
    return figures(run(), VDD, wander=True)


def test_balanced_run_has_no_notes(balanced):
    _, notes = balanced
    assert notes == []


def test_full_scale_and_carry(balanced):
    result, _ = balanced
    assert result["fs_ns"] == pytest.approx((127 + CARRY) * LSB * 1e9, rel=1e-6)
    assert result["fs_err_pct"] == pytest.approx(((127 + CARRY) * 1.01 / 127 - 1) * 100, rel=1e-5)
    assert result["carry_dnl_lsb"] == pytest.approx((1 + CARRY) * 127 / (127 + CARRY) - 1, abs=1e-6)
    # both edges are timed at half swing, so the ramps add half their difference
    assert result["d0_ns"] == pytest.approx((D0 + (RISE - 20e-12) / 2) * 1e9, rel=1e-9)
    assert result["window_code"] == 40


def test_lock_figures(balanced):
    result, _ = balanced
    assert result["lock_code"] == 40
    assert result["sar_code"] == 40
    assert result["lock_margin"] == 23
    # locked rises at the eighth decision, 100 ps after cal_clk
    assert result["settle_cycles"] == pytest.approx(62 + 100e-12 / PERIOD, abs=1e-6)
    assert result["code_wander"] == 0


def test_sub_step_figures(balanced):
    result, _ = balanced
    # decisions 7 to 32 follow the last search step, the sub-step dithers 3, 4
    assert result["decisions_after_move"] == 26
    assert result["fine_duty"] == pytest.approx(0.5)
    assert result["balance_code"] == pytest.approx(40 + 3.5 / 8)
    # the sub-step first turns back at decision 8
    assert result["track_cycles"] == pytest.approx(70 + 100e-12 / PERIOD, abs=1e-6)


def test_replica_span(balanced):
    result, _ = balanced
    assert result["replica_span_pct"] == pytest.approx(100 * (1 + OFFSET), abs=1e-6)
    assert result["replica_d0_ns"] == pytest.approx(REPLICA_D0 * 1e9, abs=1e-6)


def test_edge_takes_the_slower_of_rise_and_fall(balanced):
    result, _ = balanced
    assert result["edge_ps"] == pytest.approx(0.6 * FALL * 1e12, rel=1e-6)
    result, _ = figures(run(cycles=140, out_edges=(FALL, RISE)), VDD)
    assert result["edge_ps"] == pytest.approx(0.6 * FALL * 1e12, rel=1e-6)


def test_narrow_carry_reads_as_its_magnitude():
    result, _ = figures(run(cycles=140, carry=-CARRY), VDD)
    assert result["carry_dnl_lsb"] == pytest.approx(1 - (1 - CARRY) * 127 / (127 - CARRY), abs=1e-6)
    assert result["fs_ns"] == pytest.approx((127 - CARRY) * LSB * 1e9, rel=1e-6)


def test_power_adds_every_supply(balanced):
    result, _ = balanced
    assert result["power_logic_mw"] == pytest.approx(0.05 * 1.8, rel=1e-9)
    assert result["power_line_mw"] == pytest.approx(1.8, rel=1e-9)
    assert result["power_mw"] == pytest.approx(1.6 * 1.8, rel=1e-9)
    assert result["code127_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_sub_step_bits_are_read_in_order():
    # a dither of 5 and 6 reads 5.5, where swapped fine0 and fine2 would read 4
    result, notes = figures(run(balance=lambda k: 40 * 8 + 5.5), VDD)
    assert notes == []
    assert result["balance_code"] == pytest.approx(40 + 5.5 / 8)
    # decisions 7 and 8 are both late, so the sub-step first turns back at 9
    assert result["track_cycles"] == pytest.approx(78 + 100e-12 / PERIOD, abs=1e-6)


# SETTLING

def test_walk_that_stops_counts_its_entry_into_the_band():
    # the search sees the balance three codes low, and tracking walks up twice
    result, notes = figures(run(balance=lambda k: (38 if k <= 6 else 41) * 8 + 3.5, cycles=300), VDD, wander=True)
    assert notes == []
    assert result["sar_code"] == 38
    assert result["lock_code"] == 40
    # the sub-step counts from 4 and reaches 15 at decision 17, whose move to
    # 39 enters the band; bit 0 changes 80 ps after cal_clk, and the code is
    # read to the sample
    assert result["settle_cycles"] == pytest.approx(6 + 8 * 17 + 80e-12 / PERIOD, abs=0.03)
    assert result["code_wander"] == 2
    # after the move to 40 at decision 25 the sub-step counts 8 to 12, then dithers 11, 12
    assert result["decisions_after_move"] == 11
    assert result["balance_code"] == pytest.approx(40 + (8 + 9 + 10 + 11 + 4 * 12 + 3 * 11) / 11 / 8)


def test_walk_after_the_windows_moves_code_127():
    # the main line follows the DAC: the first code-127 window sees code 38
    balance = lambda k: (38 if k <= 6 else 41) * 8 + 3.5  # noqa: E731
    result, notes = figures(run(balance=balance, dac_gain=0.015, cycles=300), VDD)
    assert "settle_cycles" not in result
    assert result["code127_drift_pct"] == pytest.approx(drift_pct(1.03), rel=1e-6)
    assert notes == [f"settle_cycles not printed: code-127 delay moved by {drift_pct(1.03):+.3g}% from its "
                     "first window to the end of the run, over 0.3%"]


def test_code_still_walking_gives_no_settling():
    # the balance moves 25 codes up after decision 12, beyond what the run can follow
    result, notes = figures(run(balance=lambda k: BALANCE + (200 if k >= 12 else 0)), VDD, wander=True)
    assert "settle_cycles" not in result
    assert result["code_wander"] >= 2
    assert len(notes) == 1
    assert re.fullmatch(r"settle_cycles not printed: only [0-7] decisions? after the last code move, need 8",
                        notes[0])


@pytest.mark.parametrize("balance, level, code", [(70 * 8, 1, 63), (-80, 0, 0)])
def test_lock_at_a_dac_end_gives_no_settling(balance, level, code):
    result, notes = figures(run(balance=lambda k: balance), VDD)
    assert "settle_cycles" not in result
    assert result["lock_code"] == code
    assert result["lock_margin"] == 0
    # the sub-step never turns back, so the main line's filter is never engaged
    assert notes == ["track rose 0 times, expected once",
                     f"settle_cycles not printed: fine0 stays at {level} over the last 8 of the "
                     f"{result['decisions_after_move']} decisions after the last code move"]


@pytest.mark.parametrize("drift", [0.002, -0.002, 0.00295, -0.00295])
def test_small_code_127_drift_keeps_settling(drift):
    result, notes = figures(run(early_scale=1 - drift), VDD)
    assert notes == []
    assert result["code127_drift_pct"] == pytest.approx(drift_pct(1 - drift), rel=1e-6)
    assert result["settle_cycles"] == pytest.approx(62.05, abs=1e-6)


@pytest.mark.parametrize("drift", [0.004, -0.004, 0.00305, -0.00305])
def test_large_code_127_drift_withholds_settling(drift):
    result, notes = figures(run(early_scale=1 - drift), VDD)
    assert "settle_cycles" not in result
    assert result["code127_drift_pct"] == pytest.approx(drift_pct(1 - drift), rel=1e-6)
    assert notes == [f"settle_cycles not printed: code-127 delay moved by {drift_pct(1 - drift):+.3g}% from its first "
                     "window to the end of the run, over 0.3%"]


# CLOCK-PATH FAILURES

FAILURES = {
    "lost pulses": dict(drop_out=(120,)),
    "marker pulse not found at the input": dict(marker=False),
    "skew-code windows not found": dict(codes127=False),
    "too few clean edges": dict(step=3),
    "DAC code moved inside a window": dict(balance=lambda k: BALANCE - (200 if k >= 7 else 0),
                                           window0=RELEASE + 100.5 * PERIOD),
}


@pytest.mark.parametrize("reason", FAILURES)
def test_clock_path_failure_names_its_reason(reason):
    result, notes = figures(run(**FAILURES[reason]), VDD)
    clock = [note for note in notes if note.startswith("clock path not measured")]
    assert clock == [note for note in clock if note.startswith(f"clock path not measured, {reason}: ")]
    assert len(clock) == 1
    assert "fs_ns" not in result
    assert "lock_margin" in result
    assert notes[-1].startswith("settle_cycles not printed: ")
    assert "code-127 drift not measured" in notes[-1]


def test_lost_pulse_names_its_edge():
    # input edge 120 after the first is dropped at the output; the marker is edge 2
    _, notes = figures(run(drop_out=(120,)), VDD)
    edge = 120 - 2
    time = (0.5e-9 + 121 * PERIOD) * 1e9
    assert notes[0] == ("clock path not measured, lost pulses: "
                        f"delay jumps by +2 ns at input edge {edge} ({time:.4g} ns)")


def test_clock_path_reasons_are_distinct():
    reasons = [figures(run(**arguments), VDD)[1][0].split(":")[0] for arguments in FAILURES.values()]
    assert len(set(reasons)) == len(FAILURES)


def test_output_that_stops_fails_apart_from_a_lost_pulse():
    data = run()
    data["out"] = np.where(data["time"] > WINDOW0 + 20 * PERIOD, 0.0, data["out"])
    assert lock_figures(data, VDD)["lock_code"] == 40
    with pytest.raises(MeasureError, match="^output stops early"):
        output_figures(data, VDD)


def test_notes_are_never_read_as_figures():
    for arguments in list(FAILURES.values()) + [dict(drop_long=(20,)), dict(balance=lambda k: 70 * 8)]:
        _, notes = figures(run(**arguments), VDD)
        assert notes
        assert not any(FIGURE.match(note) or "=" in note for note in notes)


# REPLICA FAILURES

def test_missing_replica_output_fails_the_span_only():
    result, notes = figures(run(drop_long=(20,)), VDD)
    time = (FIRST_DECISION + (8 * 20 - 4) * PERIOD) * 1e9
    assert notes == [f"replica span not measured, replica output edge missing: long replica output never rose "
                     f"after launch 20 at {time:.4g} ns"]
    assert "replica_span_pct" not in result
    assert result["fs_ns"] == pytest.approx((127 + CARRY) * LSB * 1e9, rel=1e-6)
    assert "settle_cycles" in result


def test_swapped_replicas_fail():
    with pytest.raises(MeasureError, match="^short launch not one period after the long one: 14 ns after"):
        replica_figures(run(swap_replicas=True), VDD)


def test_replica_span_needs_a_measurement_after_the_move():
    data = run(cycles=140, balance=lambda k: BALANCE + (200 if k >= 9 else 0))
    last = whole.loop_state(data, VDD).last_move
    data["long_out"] = np.where(data["time"] > last, 0.0, data["long_out"])
    with pytest.raises(MeasureError, match="^replica output edge missing"):
        replica_figures(data, VDD)


# LOOP FAILURES

@pytest.mark.parametrize("name, reason", [("locked", "lock not found"), ("rst_n", "reset release not found")])
def test_loop_without_lock_or_release_fails(name, reason):
    data = run(cycles=140)
    data[name] = np.zeros_like(data[name])
    with pytest.raises(MeasureError, match=f"^{reason}: "):
        figures(data, VDD)


def test_short_run_cannot_show_wander():
    with pytest.raises(MeasureError, match="^run too short for wander"):
        lock_figures(run(cycles=200), VDD, wander=True)


def test_missing_vector_fails():
    data = run(cycles=140)
    del data["fine1"]
    with pytest.raises(KeyError):
        figures(data, VDD)


# TABLE

def write_table(path, data, columns=COLUMNS):
    names = [columns[name] for name in data]
    rows = np.column_stack([data[name] for name in data])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_load_reads_every_column_by_its_table_name(tmp_path):
    data = {name: np.arange(3.0) + number for number, name in enumerate(COLUMNS)}
    write_table(tmp_path / "whole.dat", data)
    loaded = load(tmp_path / "whole.dat")
    assert list(loaded) == list(COLUMNS)
    np.testing.assert_allclose(loaded["supply_logic"], data["supply_logic"])
    np.testing.assert_allclose(loaded["fine2"], data["fine2"])


def test_load_fails_without_a_column(tmp_path):
    data = {name: np.arange(3.0) for name in COLUMNS if name != "supply_logic"}
    write_table(tmp_path / "whole.dat", data)
    with pytest.raises(TableError, match="vlogic#branch"):
        load(tmp_path / "whole.dat")


def test_a_renamed_column_is_one_edit(tmp_path, monkeypatch):
    monkeypatch.setitem(COLUMNS, "long_in", "xdut.long_in")
    data = {name: np.arange(3.0) for name in COLUMNS}
    write_table(tmp_path / "whole.dat", data)
    assert "long_in" in load(tmp_path / "whole.dat")


# PIECES

def test_skew_code_pins():
    np.testing.assert_array_equal(skew_code([0, 1.8, 0, 1.8], [0, 0, 1.8, 1.8], VDD), [0, 63, 64, 127])


def test_windows_need_all_four_codes():
    t = np.arange(100) * 0.5e-9
    skew = np.where(t < 20e-9, 0, 127)
    with pytest.raises(MeasureError, match="^skew-code windows not found"):
        skew_windows(t, skew, PERIOD)


def test_mean_power_sign_and_size():
    t = np.linspace(0, 10e-9, 101)
    assert mean_power(t, np.full(t.shape, -2e-3), 1.8, 0, 10e-9) == pytest.approx(3.6e-3)
    assert mean_power(t, np.full(t.shape, 2e-3), 1.8, 0, 10e-9) == pytest.approx(-3.6e-3)
    with pytest.raises(MeasureError, match="^power interval too short"):
        mean_power(t, np.zeros_like(t), 1.8, 0, 0.05e-9)


def test_one_way_count_reads_the_last_decisions_in_both_directions():
    assert one_way_count([3, 4, 3, 4, 3, 4, 3, 4]) is None
    assert one_way_count([9, 10, 11, 12, 11, 10, 9, 8]) is None
    # the first value lies before the last eight and turns back, which must not count
    assert one_way_count([6, 5, 6, 7, 8, 9, 10, 11, 12]) == ("the sub-step counts one way, from 5 to 12, "
                                                             "over the last 8 decisions after the last code move")
    assert one_way_count([11, 12, 11, 10, 9, 8, 7, 6, 5]).startswith("the sub-step counts one way, from 12 to 5,")
    assert one_way_count([15] * 8).startswith("the sub-step counts one way, from 15 to 15,")
    with pytest.raises(TypeError):
        one_way_count(["3", "4", "x", "4", "3", "4", "3", "4"])


# POST SCRIPT

@pytest.fixture(scope="module")
def post():
    spec = importlib.util.spec_from_file_location("whole_post", Path(__file__).parent.parent / "benches/whole_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(post, tmp_path, monkeypatch, capsys, data, *options):
    if data is not None:
        write_table(tmp_path / "whole.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = post.main(["whole.dat", *options])
    lines = capsys.readouterr().out.splitlines()
    printed = {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}
    notes = [line for line in lines if not FIGURE.match(line)]
    return status, printed, notes


def test_post_prints_every_figure(post, tmp_path, monkeypatch, capsys):
    status, printed, notes = run_post(post, tmp_path, monkeypatch, capsys, run(), "--wander")
    assert status == 0
    assert notes == []
    assert printed["settle_cycles"] == pytest.approx(62.05, abs=1e-4)
    assert printed["power_logic_mw"] == pytest.approx(0.09, rel=1e-5)
    assert printed["replica_span_pct"] == pytest.approx(102.3, rel=1e-5)
    assert printed["code_wander"] == 0


def test_post_prints_why_settling_is_withheld(post, tmp_path, monkeypatch, capsys):
    data = run(balance=lambda k: BALANCE + (200 if k >= 12 else 0))
    status, printed, notes = run_post(post, tmp_path, monkeypatch, capsys, data)
    assert status == 0
    assert "settle_cycles" not in printed
    assert printed["lock_margin"] >= 1
    assert len(notes) == 1 and notes[0].startswith("settle_cycles not printed: only ")


def test_post_fails_without_a_table(post, tmp_path, monkeypatch, capsys):
    status, printed, notes = run_post(post, tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert printed == {}
    assert notes[0].startswith("table not read: no table at ")


def test_post_fails_on_a_garbled_table(post, tmp_path, monkeypatch, capsys):
    data = run(cycles=140)
    write_table(tmp_path / "whole.dat", data)
    text = (tmp_path / "whole.dat").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 3)
    (tmp_path / "whole.dat").write_text("\n".join(text) + "\n")
    status, printed, notes = run_post(post, tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert printed == {}
    assert notes[0].endswith(":51 is not numeric")


def test_post_fails_when_the_loop_never_locks(post, tmp_path, monkeypatch, capsys):
    data = run(cycles=140)
    data["locked"] = np.zeros_like(data["locked"])
    status, printed, notes = run_post(post, tmp_path, monkeypatch, capsys, data)
    assert status == 1
    assert printed == {}
    assert notes == ["loop not measured, lock not found: locked rose 0 times, expected once"]


def test_balance_across_the_old_carry_settles():
    # Between (40, 7) and (41, 0) the sub-step dithers 7, 8 on code 40
    # without a move, where a 3-bit sub-step toggled the 6-bit code for ever.
    result, notes = figures(run(balance=lambda k: 40 * 8 + 7.5), VDD, wander=True)
    assert notes == []
    assert result["settle_cycles"] == pytest.approx(62.05, abs=1e-6)
    assert result["code_wander"] == 0
    assert result["fine_duty"] == pytest.approx(0.5)
    assert result["balance_code"] == pytest.approx(40 + (5 + 6 + 7 + 8 + 11 * 7 + 11 * 8) / 26 / 8)


def test_sub_step_still_counting_gives_no_settling():
    # The balance moves up 11 sub-steps after decision 24, so the sub-step
    # climbs from 3 or 4 to 12 without a move by the end of the run. fine0
    # toggles on the way, but the count never turns back.
    result, notes = figures(run(balance=lambda k: BALANCE + (11 if k > 24 else 0)), VDD, wander=True)
    assert "settle_cycles" not in result
    assert result["code_wander"] == 0
    assert notes == ["settle_cycles not printed: the sub-step counts one way, from 5 to 12, over the last 8 "
                     "decisions after the last code move"]
