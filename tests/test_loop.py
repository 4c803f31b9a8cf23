import numpy as np
import pytest

from loop import alternation, settled_error, settling_time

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
