import math

import numpy as np

import pytest

import spice
from bias_gen import ENABLE_TOLERANCE, settle_time

NS = 1e-9


def exponential(tau, rising=True, final=400e-6, begin=100 * NS, end=3100 * NS):
    t = np.arange(0.0, end + NS, 0.5 * NS)
    step = 0.3 * final * np.exp(-(t - begin) / tau)
    current = np.where(t < begin, 0.7 * final, final - step if rising else final + step)
    return t, current, begin, end


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("tolerance", [0.02, 0.005])
def test_exponential_settles_at_tau_log_of_the_step_over_the_tolerance(rising, tolerance):
    tau = 100 * NS
    t, current, begin, end = exponential(tau, rising)
    expected = tau * math.log(0.3 / tolerance)
    assert settle_time(t, current, begin, end, tolerance) == pytest.approx(expected, abs=1 * NS)


def test_twice_the_time_constant_takes_twice_as_long():
    short = settle_time(*exponential(100 * NS), 0.02)
    long = settle_time(*exponential(200 * NS), 0.02)
    assert long == pytest.approx(2 * short, rel=0.02)


def test_a_late_excursion_counts_from_its_last_sample():
    t, current, begin, end = exponential(50 * NS)
    kick = (t > 1000 * NS) & (t < 1040 * NS)
    current = np.where(kick, current * 1.03, current)
    assert settle_time(t, current, begin, end, 0.02) == pytest.approx(940 * NS, abs=1 * NS)


def test_a_segment_still_moving_at_its_end_fails():
    t, current, begin, end = exponential(1000 * NS)
    with pytest.raises(spice.SimulationError, match="not settled"):
        settle_time(t, current, begin, end, ENABLE_TOLERANCE)


def test_a_segment_without_samples_fails():
    t, current, begin, end = exponential(100 * NS)
    with pytest.raises(spice.SimulationError, match="no usable samples"):
        settle_time(t[t < begin], current[t < begin], begin, end, 0.02)


def test_a_garbled_sample_fails():
    t, current, begin, end = exponential(100 * NS)
    current[len(current) // 2] = np.nan
    with pytest.raises(spice.SimulationError, match="no usable samples"):
        settle_time(t, current, begin, end, 0.02)
