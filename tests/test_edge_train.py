import numpy as np
import pytest

from edge_train import UNITS, edges, unit_times

PS = 1e-12
STEP = 1e-12


def ramp_waves(starts, unit_delay, tap_delays, stop, rising_first=True, slew=40e-12):
    """Unit outputs and taps for edges of alternating direction launched at starts, unit_delay a unit."""
    t = np.arange(0.0, stop, STEP)
    delays = unit_delay if isinstance(unit_delay, list) else [unit_delay] * len(starts)

    def square(offset_units, extra):
        level = np.full_like(t, -1.0 if rising_first else 1.0)
        for index, (start, delay) in enumerate(zip(starts, delays)):
            at = start + offset_units * delay + extra
            rising = (index % 2 == 0) == rising_first
            shifted = np.clip((t - at) / slew + 0.5, 0.0, 1.0)
            swing = -1.0 + 2.0 * shifted if rising else 1.0 - 2.0 * shifted
            level = np.where(t >= at - slew, swing, level)
        return level

    waves = {}
    for k in range(UNITS + 1):
        difference = square(k, 0.0)
        waves[f"v(xline.p{k})"] = (t, 0.9 + 0.9 * difference)
        waves[f"v(xline.n{k})"] = (t, 0.9 - 0.9 * difference)
    waves["v(t0)"] = (t, 0.9 + 0.9 * square(0, tap_delays[0]))
    waves["v(t8)"] = (t, 0.9 + 0.9 * square(UNITS, tap_delays[1]))
    return waves


def test_known_line_delay_and_direction():
    waves = ramp_waves([1e-9, 2e-9, 3e-9], 200 * PS, (60 * PS, 90 * PS), 6e-9)
    found = edges(waves, 1.8)
    assert len(found) == 3
    assert [edge["rising"] for edge in found] == [True, False, True]
    for edge in found:
        assert edge["line"] == pytest.approx(UNITS * 200 * PS + 30 * PS, abs=0.5 * PS)
        assert edge["units"] == pytest.approx([200 * PS] * UNITS, abs=0.5 * PS)


def test_falling_first_edge_is_read_as_falling():
    waves = ramp_waves([1e-9, 2e-9], 150 * PS, (50 * PS, 50 * PS), 5e-9, rising_first=False)
    found = edges(waves, 1.8)
    assert [edge["rising"] for edge in found] == [False, True]
    assert found[0]["line"] == pytest.approx(UNITS * 150 * PS, abs=0.5 * PS)


def test_later_edges_faster_than_the_first_in_both_orders():
    for first, later in ((250 * PS, 230 * PS), (230 * PS, 250 * PS)):
        waves = ramp_waves([1e-9, 3.5e-9], [first, later], (60 * PS, 60 * PS), 7e-9)
        found = edges(waves, 1.8)
        assert len(found) == 2
        assert found[0]["line"] - found[1]["line"] == pytest.approx(UNITS * (first - later), abs=1 * PS)


def test_edge_that_does_not_reach_tap_8_ends_the_list():
    waves = ramp_waves([1e-9, 2e-9], 200 * PS, (60 * PS, 90 * PS), 3.5e-9)
    found = edges(waves, 1.8)
    assert len(found) == 1


def test_unit_times_needs_every_unit_output():
    units = [np.array([1e-9])] * UNITS
    with pytest.raises(ValueError):
        unit_times(units, (np.array([1.05e-9]), np.array([3e-9])), 1e-9)


def test_missing_vector_fails():
    waves = ramp_waves([1e-9], 200 * PS, (60 * PS, 90 * PS), 4e-9)
    del waves["v(xline.p4)"]
    with pytest.raises(KeyError):
        edges(waves, 1.8)
