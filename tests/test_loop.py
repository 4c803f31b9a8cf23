import numpy as np
import pytest

from loop import (FREQUENCY_STEP, HOLD_CYCLES, MARGIN_CYCLES, RECORD_CYCLES, SAVED, STEP_CYCLE, alternation, chord,
                  model_settling, run_length, settled_error, settling_figures, settling_time)

PERIOD = 2e-9
PS = 1e-12


def edges(cycles, swing=0.0, trend=0.0):
    """Rising edges whose periods alternate by +-swing around PERIOD and grow by trend a cycle."""
    periods = PERIOD + swing * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0) + trend * np.arange(cycles)
    return np.concatenate([[0.0], np.cumsum(periods)])


# alternation

def test_alternation_known():
    assert alternation(edges(16, 0.55 * PS)) == pytest.approx(0.55 * PS, rel=1e-6)


def test_alternation_either_phase():
    assert alternation(edges(16, -0.55 * PS)) == pytest.approx(0.55 * PS, rel=1e-6)
    assert alternation(edges(17, 0.55 * PS)[1:]) == pytest.approx(0.55 * PS, rel=1e-6)


def test_alternation_ignores_drift():
    assert alternation(edges(16, 0.0, 0.1 * PS)) == pytest.approx(0.0, abs=1e-18)
    assert alternation(edges(16, 0.3 * PS, 0.1 * PS)) == pytest.approx(0.3 * PS, rel=1e-6)


def test_alternation_bad_input():
    with pytest.raises(ValueError):
        alternation([0.0, 2e-9, 4e-9])
    with pytest.raises(ValueError):
        alternation([0.0, 2e-9, 1e-9, 6e-9])
    with pytest.raises(ValueError):
        alternation([0.0, 2e-9, np.nan, 6e-9, 8e-9])


# settled_error

def test_settled_error_known():
    errors = -2.0 + 0.1 * np.arange(20)
    mean, drift = settled_error(errors, 16)
    assert mean == pytest.approx(-2.0 + 0.1 * 11.5)
    assert drift == pytest.approx(0.1)


def test_settled_error_drift_either_sign():
    rising = 0.06 * np.arange(16)
    assert settled_error(rising, 16)[1] == pytest.approx(0.06)
    assert settled_error(-rising, 16)[1] == pytest.approx(0.06)


def test_settled_error_uses_the_last_cycles():
    errors = np.concatenate([np.linspace(-9, -3, 10), np.full(16, -2.5)])
    mean, drift = settled_error(errors, 16)
    assert mean == pytest.approx(-2.5)
    assert drift == pytest.approx(0.0, abs=1e-12)


def test_settled_error_bad_input():
    with pytest.raises(ValueError):
        settled_error(np.zeros(10), 16)
    with pytest.raises(ValueError):
        settled_error(np.array([0.0] * 15 + [np.nan]), 16)
    with pytest.raises(ValueError):
        settled_error(None, 16)


# settling_time

def test_settling_time_known():
    times = np.arange(0, 1000, 8)
    codes = np.where(times < 600, 28, np.where(times < 700, 26, 25))
    assert settling_time(times, codes, 352, 1000, 96) == pytest.approx(704 - 352)


def test_settling_time_not_held():
    times = np.arange(0, 1000, 8)
    codes = np.where(times < 960, 28, 25)
    assert np.isnan(settling_time(times, codes, 352, 1000, 96))


def test_settling_time_no_change():
    times = np.arange(0, 1000, 8)
    assert np.isnan(settling_time(times, np.full(times.size, 28), 352, 1000, 96))


def test_settling_time_ignores_changes_before_the_step():
    times = np.arange(0, 1000, 8)
    codes = np.where(times < 200, 31, np.where(times < 500, 28, 25))
    assert settling_time(times, codes, 352, 1000, 96) == pytest.approx(504 - 352)


def test_settling_time_bad_input():
    with pytest.raises(ValueError):
        settling_time([0, 8, 4], [1, 1, 1], 2, 10, 1)
    with pytest.raises(ValueError):
        settling_time([0, 8], [1], 2, 10, 1)
    with pytest.raises(ValueError):
        settling_time([0, 8, 16], [1, 1, 2], 20, 30, 1)


# chord of the fitted table

def test_chord_known():
    # 1600 ps at code 0 and 10 ps a code, bent below code 10: the chord at 30 ignores the bend
    grid = 1600.0 + 10.0 * np.arange(128)
    grid[:10] -= 50.0
    offset, span = chord(grid, 30)
    assert offset == pytest.approx(200e-12)
    assert span == pytest.approx(10.0 / 1600.0)


def test_chord_at_the_ends():
    grid = 1600.0 + 10.0 * np.arange(128)
    assert chord(grid, 0) == pytest.approx((200e-12, 10.0 / 1600.0))
    assert chord(grid, 127) == pytest.approx((200e-12, 10.0 / 1600.0))


def test_chord_bad_input():
    with pytest.raises(ValueError):
        chord(1600.0 + 10.0 * np.arange(128), 128)
    with pytest.raises(ValueError):
        chord(np.full(128, 1600.0), 30)
    with pytest.raises(ValueError):
        chord(2000.0 - 10.0 * np.arange(128), 30)


# model_settling

def fitted_line(unit=211.42e-12, span=0.837 / 127):
    return 8 * unit * (1 + span * np.arange(128)) * 1e12


def test_model_settling_known():
    # Lock on 28, and on 25 after the step. Codes 28, 27 and 26 hold down to 27.5, 26.5 and 25.5,
    # which an average of weight 1/8 falling by three codes passes with the 2nd, 6th and 14th result
    # after the step; a tracking round takes 64 reference cycles.
    cycles, code = model_settling(fitted_line(), 0, 31, STEP_CYCLE + RECORD_CYCLES)
    assert 13 * 64 < cycles < 15 * 64
    assert code == 25


def test_model_settling_no_move():
    # 100 ps a code: code 10 (2005 ps) is the smallest late code at 2000 and at 1960.8 ps, so the
    # replica never moves
    cycles, code = model_settling(1005.0 + 100.0 * np.arange(128), 0, 13, STEP_CYCLE + RECORD_CYCLES)
    assert np.isnan(cycles)
    assert code == 10


def test_model_settling_short_record():
    assert np.isnan(model_settling(fitted_line(), 0, 31, STEP_CYCLE - 8)[0])


def test_model_settling_bad_input():
    with pytest.raises(ValueError):
        model_settling(fitted_line()[:100], 0, 31, STEP_CYCLE + RECORD_CYCLES)
    with pytest.raises(ValueError):
        model_settling(fitted_line(), 0, 131, STEP_CYCLE + RECORD_CYCLES)


# run_length

def test_run_length_known():
    assert run_length(564.1) == STEP_CYCLE + 565 + HOLD_CYCLES + MARGIN_CYCLES


def test_run_length_bounded():
    assert run_length(float("nan")) == STEP_CYCLE + RECORD_CYCLES
    assert run_length(5000.0) == STEP_CYCLE + RECORD_CYCLES


# settling_figures

def settling_record(path, lock_rise=440e-9, lock_fall=None, changes=((0.0, 60), (700e-9, 57), (1000e-9, 56))):
    """A wrdata record of the settling run: lock and code_rep as given, every other vector low."""
    times = np.arange(0.0, 2.4e-6, 1e-9)
    lock = (times >= lock_rise) & ((times < lock_fall) if lock_fall else True)
    codes = np.zeros(times.size, dtype=int)
    for start, code in changes:
        codes[times >= start] = code
    columns = {name: np.zeros(times.size) for name in SAVED}
    columns["lock"] = 1.8 * lock
    for bit in range(7):
        columns[f"cr{bit}"] = 1.8 * ((codes >> bit) & 1)
    rows = [" ".join(f"{value:.6e}" for value in [time] + [columns[name][index] for name in SAVED])
            for index, time in enumerate(times)]
    path.write_text("time " + " ".join(f"v({name})" for name in SAVED) + "\n" + "\n".join(rows) + "\n")
    return path


def test_settling_figures_known(tmp_path):
    result = settling_figures(settling_record(tmp_path / "run.txt"), 1.8, 518e-9, 2.39e-6)
    assert result["held"]
    assert result["lock_time"] == pytest.approx(434e-9, abs=1e-12)
    assert (result["code_rep"], result["code_after"]) == (60, 56)
    assert result["settled"]
    assert result["settling_cycles"] == pytest.approx(482e-9 / (PERIOD / (1 + FREQUENCY_STEP)), abs=1e-6)


def test_settling_figures_lock_lost(tmp_path):
    result = settling_figures(settling_record(tmp_path / "run.txt", lock_fall=800e-9), 1.8, 518e-9, 2.39e-6)
    assert not result["held"]


def test_settling_figures_lock_after_the_step(tmp_path):
    result = settling_figures(settling_record(tmp_path / "run.txt", lock_rise=600e-9), 1.8, 518e-9, 2.39e-6)
    assert not result["held"]


def test_settling_figures_missing_record(tmp_path):
    with pytest.raises(ValueError):
        settling_figures(tmp_path / "none.txt", 1.8, 518e-9, 2.39e-6)
