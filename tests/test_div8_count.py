from pathlib import Path

import numpy as np
import pytest

import measure
from div8_count import VECTORS, clock_counts, count_failures, rising_edges

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2e-9
VDD = 1.8
RELEASE = 12.5e-9
STEP = 10e-12


def square(t, rises, high, edge=50e-12):
    """A 0 to VDD wave rising at each of rises and staying high for high seconds."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, points, levels)


def divider_waves(ratio, cycles=60, delay=600e-12):
    t = np.arange(0.0, cycles * PERIOD, STEP)
    clock_rises = np.arange(0.5e-9, cycles * PERIOD - PERIOD, PERIOD)
    after = clock_rises[clock_rises > RELEASE]
    output_rises = after[::ratio] + delay
    return {"v(ck)": (t, square(t, clock_rises, PERIOD / 2)),
            "v(out)": (t, square(t, output_rises, ratio * PERIOD / 2)),
            "i(vdut)": (t, np.zeros_like(t))}


def test_divide_by_eight_counts_eight_in_every_period():
    counts = clock_counts(*rising_edges(divider_waves(8), VDD, RELEASE))
    assert counts == [8] * 6
    assert count_failures(counts, 5) == []


@pytest.mark.parametrize("ratio", [4, 7, 9, 16])
def test_a_wrong_ratio_fails(ratio):
    counts = clock_counts(*rising_edges(divider_waves(ratio), VDD, RELEASE))
    assert set(counts) == {ratio}
    failures = count_failures(counts, 2)
    assert len(failures) == 1
    assert "does not divide by 8" in failures[0]


def test_reset_edges_are_not_counted():
    waves = divider_waves(8)
    t, out = waves["v(out)"]
    waves["v(out)"] = (t, np.maximum(out, square(t, [4.5e-9], PERIOD / 2)))
    clock, output = rising_edges(waves, VDD, RELEASE)
    assert output[0] > RELEASE
    assert clock_counts(clock, output) == [8] * 6


@pytest.mark.parametrize("counts", [[4, 8, 8, 8, 8], [8, 8, 8, 8, 4], [8, 8, 9, 8, 8]])
def test_one_wrong_period_fails_wherever_it_lies(counts):
    assert "does not divide by 8" in count_failures(counts, 5)[0]


def test_a_missed_clock_edge_gives_seven():
    clock = np.delete(np.arange(40) * PERIOD, 13)
    output = np.arange(0, 40, 8) * PERIOD + 0.3 * PERIOD
    assert clock_counts(clock, output) == [8, 7, 8, 8]


@pytest.mark.parametrize("output", [[], [1e-9], [1e-9, 17e-9, 33e-9]])
def test_too_few_output_periods_fail(output):
    clock = np.arange(60) * PERIOD
    failures = count_failures(clock_counts(clock, output), 5)
    assert "does not divide by 8" in failures[0]
    assert "output periods" in failures[0]


@pytest.mark.parametrize("clock, output", [([0.0, np.nan, 4e-9], [1e-9, 17e-9]),
                                           ([0.0, 2e-9, 4e-9], [17e-9, 1e-9]),
                                           ([[0.0, 2e-9]], [1e-9, 17e-9]),
                                           (["a", "b"], [1e-9, 17e-9])])
def test_garbled_edges_fail(clock, output):
    with pytest.raises(ValueError):
        clock_counts(clock, output)


@pytest.mark.parametrize("name", ["div8_count_garbled.txt", "div8_count_no_out.txt", "div8_count_absent.txt"])
def test_a_garbled_or_missing_waveform_file_fails(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, VECTORS)
