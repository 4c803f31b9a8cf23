import numpy as np

from delay_table import DETECTOR_TAPS, TAPS

REFERENCE_JITTER_PS = 2.0
# Bounds, not measurements: the line's noise at tap 8 is the specification's limit on the random
# jitter added at the last tap, spread over the eight units, and the detector and gate offset is
# the plan's budget for them, run at both signs. The model bench measures neither.
LINE_NOISE_PS = 3.0
DETECTOR_OFFSET_PS = 3.0
PCLK_HZ = 100e6


def constant(value):
    return lambda time_s: value


def piecewise(times_s, values):
    """Linear between (time, value) points, held at the ends."""
    times_s = np.array(times_s, dtype=float)
    values = np.array(values, dtype=float)
    if times_s.shape != values.shape or times_s.ndim != 1 or len(times_s) < 1:
        raise ValueError("one value for each time")
    if np.any(np.diff(times_s) <= 0):
        raise ValueError("times must rise")
    return lambda time_s: float(np.interp(time_s, times_s, values))


def ramp(start_c, turn_c, begin_s, duration_s):
    """From start_c to turn_c and back again in duration_s, beginning at begin_s."""
    return piecewise([begin_s, begin_s + duration_s / 2, begin_s + duration_s], [start_c, turn_c, start_c])


class Environment:
    """The reference and the main line as the machine's detectors see them.

    A detector reports early when

        j0 + D_k(b, c, temperature) + u_1 + ... + u_k + o_k  <  T + j1

    with D_k the table's first-edge delay of tap k, j0 and j1 the jitter of the edges E0 and
    E1, u the noise of each unit and o_k the detector's offset (positive when the tap arrives
    late). The replica's last-tap error is not taken from D_8: a running line is faster than the
    first edge of a line that stood still, so the error comes from a table of the running replica
    (scenarios.ramp_error). Times are in picoseconds inside, and period() is in seconds as the
    machine asks.
    """

    def __init__(self, tables, period_s, temperature_c, seed, reference_jitter_ps=REFERENCE_JITTER_PS,
                 detector_offset_ps=(0.0, 0.0, 0.0, 0.0), line_noise_ps=LINE_NOISE_PS, pclk_hz=PCLK_HZ):
        if len(detector_offset_ps) != len(DETECTOR_TAPS):
            raise ValueError("one detector offset for each of taps 5, 6, 7, 8")
        if reference_jitter_ps < 0 or line_noise_ps < 0:
            raise ValueError("noise must not be negative")
        self.tables = tables
        self.period_s = period_s if callable(period_s) else constant(period_s)
        self.temperature_c = temperature_c if callable(temperature_c) else constant(temperature_c)
        self.random = np.random.default_rng(seed)
        self.reference_jitter_ps = reference_jitter_ps
        self.detector_offset_ps = np.array(detector_offset_ps, dtype=float)
        self.line_noise_ps = line_noise_ps
        self.pclk_hz = pclk_hz
        self.decisions = 0

    def period(self, time_s):
        return self.period_s(time_s)

    def temperature(self, time_s):
        return self.temperature_c(time_s)

    def delays_ps(self, band, code, time_s):
        return self.tables.taps(band, code, self.temperature(time_s))

    def early(self, band, code, time_s):
        self.decisions += 1
        period = self.period(time_s) * 1e12
        jitter_e0, jitter_e1 = self.random.normal(0.0, self.reference_jitter_ps, 2)
        units = np.cumsum(self.random.normal(0.0, self.line_noise_ps / np.sqrt(TAPS), TAPS))
        noise = units[[tap - 1 for tap in DETECTOR_TAPS]]
        arrival = jitter_e0 + self.delays_ps(band, code, time_s) + noise + self.detector_offset_ps
        return tuple(bool(value) for value in arrival < period + jitter_e1)
