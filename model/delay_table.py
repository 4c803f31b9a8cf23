import bisect
import csv
from pathlib import Path

import numpy as np
import scipy.optimize

BANDS = 4
CODES = 128
TAPS = 8


class DelayTable:
    """Line delay D(band, code) from tap 0 to tap 8, in picoseconds.

    The eight units of a line are taken as equal, so tap k lies at k/8 of D.
    """

    def __init__(self, delays):
        delays = np.array(delays, dtype=float)
        if delays.shape != (BANDS, CODES):
            raise ValueError(f"table must be {BANDS} bands by {CODES} codes, not {delays.shape}")
        if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
            raise ValueError("every delay must be positive and finite")
        self.delays = delays

    def __call__(self, band, code):
        return self.delays[band, code]

    def tap(self, band, code, tap):
        return tap / TAPS * self.delays[band, code]

    def largest_step(self, band):
        return float(np.max(np.abs(np.diff(self.delays[band]))))

    @classmethod
    def from_dict(cls, delays_by_band):
        if sorted(delays_by_band) != list(range(BANDS)):
            raise ValueError(f"bands must be 0 to {BANDS - 1}, not {sorted(delays_by_band)}")
        return cls([delays_by_band[band] for band in range(BANDS)])

    @classmethod
    def from_csv(cls, path):
        """Read rows of band, code, delay_ps (header line first), one row per band and code."""
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        delays = np.full((BANDS, CODES), np.nan)
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["band", "code", "delay_ps"]:
                raise ValueError(f"{path}: header must be band,code,delay_ps")
            for row in reader:
                try:
                    band, code, delay = int(row["band"]), int(row["code"]), float(row["delay_ps"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: bad row {row}") from None
                if not (0 <= band < BANDS and 0 <= code < CODES):
                    raise ValueError(f"{path}: band {band} or code {code} out of range")
                if not np.isnan(delays[band, code]):
                    raise ValueError(f"{path}: band {band} code {code} given twice")
                delays[band, code] = delay
        if np.any(np.isnan(delays)):
            raise ValueError(f"{path}: {int(np.sum(np.isnan(delays)))} band and code pairs missing")
        return cls(delays)

    def to_csv(self, path):
        with Path(path).open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "code", "delay_ps"])
            for band in range(BANDS):
                for code in range(CODES):
                    writer.writerow([band, code, f"{self.delays[band, code]:.4f}"])


def synthetic(base=1270.0, span=1.8, band_ratio=1.13):
    """Linear bank, D(b, c) = base * band_ratio**b * (1 + (span - 1) * c / 127).

    The defaults give a line step of 8 ps in band 0 and put 500 MHz near
    code 63 of band 1.
    """
    codes = np.arange(CODES)
    fastest = base * (1 + (span - 1) * codes / (CODES - 1))
    return DelayTable([band_ratio**band * fastest for band in range(BANDS)])


# first-edge tables of the main line: taps 5 to 8, every band and code, at several temperatures

DETECTOR_TAPS = (5, 6, 7, 8)
BITS = 7
REFERENCE_BAND = 1
# the reference band measures the eight levels of bits 4 to 6 outright, each of bits 0 to 3 alone, and
# bits 0 to 3 together on the middle level
UPPER_BITS = 3
LOWER_BITS = BITS - UPPER_BITS
MIDDLE_LEVEL = 3
# every band but the reference gives its own bend at this code, bit 6 alone
CURVE_CODE = 64
CHECK_POINTS = ((0, 85), (1, 95), (2, 42), (3, 106))
FIT_BOUND_PS = 5.0
# the one-band fit takes the delay as X + beta X^p of the bank load X, which grows faster than the
# load by less than a square
CURVE_EXPONENT = 1.5


def fit_points(reference_band=REFERENCE_BAND):
    """Band and code pairs that the fit needs: codes 0 and 127 in every band, in the reference band
    each lower bit alone, each level of the upper bits and the middle level's top, and code 64 in the
    other bands."""
    points = [(band, code) for band in range(BANDS) for code in (0, CODES - 1)]
    points += [(reference_band, 1 << bit) for bit in range(LOWER_BITS)]
    points += [(reference_band, level << LOWER_BITS) for level in range(1, 1 << UPPER_BITS)]
    points += [(reference_band, ((MIDDLE_LEVEL + 1) << LOWER_BITS) - 1)]
    points += [(band, CURVE_CODE) for band in range(BANDS) if band != reference_band]
    return points


def band_points(band):
    """Band and code pairs that the fit of one band alone needs: its codes 0 and 127 and each bit alone."""
    return [(band, 0), (band, CODES - 1)] + [(band, 1 << bit) for bit in range(BITS)]


def bank_curve(load, beta, exponent=CURVE_EXPONENT):
    return load + beta * np.power(load, exponent)


def convex_weights(single, full, exponent=CURVE_EXPONENT):
    """Weights c of the bits, and the curvature beta, of a delay that grows as X + beta X^p with the load X.

    single holds each bit's own delay step and full the step of the whole bank. Each bit then
    weighs c with single = c + beta c^p, and beta makes C + beta C^p = full for C the sum of c.
    """
    single = np.asarray(single, dtype=float)
    if np.any(single <= 0) or not full > 0:
        raise ValueError(f"every bit must slow the line: steps {single}, whole bank {full}")
    largest = float(np.max(single))

    def weights(beta):
        if abs(beta) < 1e-18:
            return single
        # below beta 0 the curve turns over at the load top, so each bit's root lies under it
        top = (-1 / (exponent * beta)) ** (1 / (exponent - 1)) if beta < 0 else 2 * largest
        return np.array([scipy.optimize.brentq(lambda load: bank_curve(load, beta, exponent) - step, 0.0, top,
                                               xtol=1e-12) for step in single])

    def miss(beta):
        total = np.sum(weights(beta))
        return bank_curve(total, beta, exponent) - full

    if abs(miss(0.0)) <= 1e-9 * full:
        return single, 0.0
    # the lowest beta still lifts every bit's step: its curve peaks at p / (p - 1) of the largest step
    low = -0.999 / (exponent * (largest * exponent / (exponent - 1)) ** (exponent - 1))
    high = 1.0 / largest ** (exponent - 1)
    if miss(low) * miss(high) > 0:
        raise ValueError(f"no convex shape joins the bits' steps {single} to the whole bank's {full}")
    beta = scipy.optimize.brentq(miss, low, high, xtol=1e-16, rtol=1e-14)
    return weights(beta), beta


def checked_points(measured, needed):
    missing = [point for point in needed if point not in measured]
    if missing:
        raise ValueError(f"fit points missing: {missing}")
    values = {point: np.atleast_1d(np.array(delay, dtype=float)) for point, delay in measured.items()}
    if len({len(delay) for delay in values.values()}) != 1:
        raise ValueError("every point must give the same number of taps")
    for point, delay in values.items():
        if not np.all(np.isfinite(delay)) or np.any(delay <= 0):
            raise ValueError(f"delay at band and code {point} is not positive and finite: {delay}")
    return values


def bank_share(values, reference_band):
    """Share of the whole bank's step at every code (CODES x taps), from one band's single bits and code 127."""
    base = values[(reference_band, 0)]
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)[None, :]) & 1
    share = np.empty((CODES, len(base)))
    for tap in range(len(base)):
        single = [values[(reference_band, 1 << bit)][tap] - base[tap] for bit in range(BITS)]
        full = values[(reference_band, CODES - 1)][tap] - base[tap]
        weights, beta = convex_weights(single, full)
        load = bits @ weights
        share[:, tap] = bank_curve(load, beta) / bank_curve(load[-1], beta)
    return share


def reference_share(values, reference_band):
    """Share of the whole bank's step at every code (CODES x taps) in the reference band.

    The eight levels M(u) of the upper bits are measured. The lower bits add S(u) F(l), where
    F(l) shares their whole step by their own single steps. A cell's weight grows with the load
    beside it, so codes with several bits set are slower than the sum of the single bits, and
    the lower bits' whole step S(u) grows with the level. It is measured on the middle level and
    at the top (code 127), taken as the sum of the single steps at level 0, and interpolated
    linearly in u between them:

        D(16 u + l) = M(u) + S(u) F(l)
    """
    size = 1 << LOWER_BITS
    levels = 1 << UPPER_BITS
    base, top = values[(reference_band, 0)], values[(reference_band, CODES - 1)]
    upper = np.array([base] + [values[(reference_band, level * size)] for level in range(1, levels)])
    single = np.array([values[(reference_band, 1 << bit)] - base for bit in range(LOWER_BITS)])
    middle = values[(reference_band, (MIDDLE_LEVEL + 1) * size - 1)] - upper[MIDDLE_LEVEL]
    if np.any(single <= 0) or np.any(middle <= 0) or np.any(top <= upper[-1]):
        raise ValueError("every lower bit and the lower bits together must slow the line on every level")
    lower = (np.arange(size)[:, None] >> np.arange(LOWER_BITS)[None, :]) & 1
    fraction = (lower @ single) / single.sum(axis=0)

    known = np.array([0, MIDDLE_LEVEL, levels - 1])
    steps = np.empty_like(upper)
    for tap in range(upper.shape[1]):
        steps[:, tap] = np.interp(np.arange(levels), known,
                                  [single[:, tap].sum(), middle[tap], top[tap] - upper[-1, tap]])

    codes = np.arange(CODES)
    delay = upper[codes // size] + steps[codes // size] * fraction[codes % size]
    return (delay - base) / (top - base)


def fit_band_scaled(measured, reference_band=REFERENCE_BAND):
    """Delays of every band and code (BANDS x CODES x taps) from the fit points.

    The reference band gives the bank's share s(c) of the whole step at every code, so a bank
    bit of the wrong weight shows in every band. A slower band carries less current and its
    delay bends more with the load, so each other band warps that share by its own k(b), which
    meets its own code 64, and its own codes 0 and 127 fix its ends:

        D(b, c) = D(b, 0) + (D(b, 127) - D(b, 0)) (s + k(b) s (1 - s))
    """
    values = checked_points(measured, fit_points(reference_band))
    share = reference_share(values, reference_band)
    table = np.empty((BANDS, CODES, share.shape[1]))
    for band in range(BANDS):
        low, high = values[(band, 0)], values[(band, CODES - 1)]
        warped = share
        if band != reference_band:
            middle = share[CURVE_CODE]
            bend = ((values[(band, CURVE_CODE)] - low) / (high - low) - middle) / (middle * (1 - middle))
            if not np.all(np.abs(bend) < 1):
                raise ValueError(f"band {band} bends by {bend} at code {CURVE_CODE}, beyond a monotonic warp")
            warped = share + bend * share * (1 - share)
        table[band] = low + (high - low) * warped
    return table


def fit_band(measured, band):
    """Delays of every code of one band (CODES x taps) on the curve X + beta X^p of the bank load,
    from the band's own single bits and code 127."""
    values = checked_points(measured, band_points(band))
    low, high = values[(band, 0)], values[(band, CODES - 1)]
    return low + (high - low) * bank_share(values, band)


def fit_error(table, checks):
    """Largest |fit - measured| (ps) over the check points and taps, and the point where it lies."""
    if not checks:
        raise ValueError("no check points")
    worst, where = -1.0, None
    for (band, code), delay in checks.items():
        error = np.max(np.abs(table[band, code] - np.atleast_1d(np.array(delay, dtype=float))))
        if not np.isfinite(error):
            raise ValueError(f"check at band and code {(band, code)} is not finite")
        if error > worst:
            worst, where = float(error), (band, code)
    return worst, where


class TapTables:
    """First-edge delays (ps) of taps 5 to 8 from tap 0, per temperature, band and code.

    Between the measured temperatures the delay is interpolated linearly, and outside them
    the tables refuse to answer.
    """

    def __init__(self, temperatures, delays):
        temperatures = np.array(temperatures, dtype=float)
        delays = np.array(delays, dtype=float)
        shape = (len(temperatures), BANDS, CODES, len(DETECTOR_TAPS))
        if temperatures.ndim != 1 or len(temperatures) < 1:
            raise ValueError("at least one temperature")
        if delays.shape != shape:
            raise ValueError(f"tables must be {shape}, not {delays.shape}")
        if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
            raise ValueError("every delay must be positive and finite")
        if not np.all(np.isfinite(temperatures)) or len(set(temperatures)) != len(temperatures):
            raise ValueError(f"temperatures must be finite and distinct, not {temperatures}")
        if np.any(np.diff(delays, axis=3) <= 0):
            raise ValueError("taps 5, 6, 7 and 8 must come in order at every band and code")
        order = np.argsort(temperatures)
        self.temperatures = temperatures[order]
        self.delays = delays[order]
        self._temperature_list = [float(value) for value in self.temperatures]

    def taps(self, band, code, temperature):
        """Delays of taps 5, 6, 7, 8 at this band, code and temperature (C)."""
        if not 0 <= band < BANDS or not 0 <= code < CODES:
            raise ValueError(f"band {band} or code {code} out of range")
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low - 1e-9 <= temperature <= high + 1e-9:
            raise ValueError(f"temperature {temperature} C outside the tables' {low:g} to {high:g} C")
        if len(self.temperatures) == 1:
            return self.delays[0, band, code].copy()
        upper = min(max(bisect.bisect_left(self._temperature_list, temperature), 1), len(self.temperatures) - 1)
        t0, t1 = self._temperature_list[upper - 1], self._temperature_list[upper]
        weight = (temperature - t0) / (t1 - t0)
        return (1 - weight) * self.delays[upper - 1, band, code] + weight * self.delays[upper, band, code]

    def tap8(self, band, code, temperature):
        return float(self.taps(band, code, temperature)[-1])

    def to_csv(self, path):
        with Path(path).open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["temperature_c", "band", "code", "tap", "delay_ps"])
            for index, temperature in enumerate(self.temperatures):
                for band in range(BANDS):
                    for code in range(CODES):
                        for slot, tap in enumerate(DETECTOR_TAPS):
                            writer.writerow([f"{temperature:g}", band, code, tap,
                                             f"{self.delays[index, band, code, slot]:.4f}"])

    @classmethod
    def from_csv(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        rows = {}
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["temperature_c", "band", "code", "tap", "delay_ps"]:
                raise ValueError(f"{path}: header must be temperature_c,band,code,tap,delay_ps")
            for row in reader:
                try:
                    key = (float(row["temperature_c"]), int(row["band"]), int(row["code"]), int(row["tap"]))
                    delay = float(row["delay_ps"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: bad row {row}") from None
                if key[3] not in DETECTOR_TAPS or not (0 <= key[1] < BANDS and 0 <= key[2] < CODES):
                    raise ValueError(f"{path}: band, code or tap out of range in {row}")
                if key in rows:
                    raise ValueError(f"{path}: {key} given twice")
                rows[key] = delay
        temperatures = sorted({key[0] for key in rows})
        delays = np.full((len(temperatures), BANDS, CODES, len(DETECTOR_TAPS)), np.nan)
        for (temperature, band, code, tap), delay in rows.items():
            delays[temperatures.index(temperature), band, code, DETECTOR_TAPS.index(tap)] = delay
        if np.any(np.isnan(delays)):
            raise ValueError(f"{path}: {int(np.sum(np.isnan(delays)))} entries missing")
        return cls(temperatures, delays)


class PointTable:
    """Tap 8 delays (ps) of the running replica at the (band, code) points measured outright, at
    each temperature. Between the measured temperatures the delay is interpolated linearly; a
    point that was not measured, or a temperature outside them, gets no answer."""

    def __init__(self, temperatures, delays):
        temperatures = [float(value) for value in temperatures]
        if len(temperatures) < 1 or len(set(temperatures)) != len(temperatures):
            raise ValueError(f"temperatures must be distinct, not {temperatures}")
        if len(delays) != len(temperatures):
            raise ValueError("one set of delays for each temperature")
        points = set(delays[0])
        if not points or any(set(each) != points for each in delays):
            raise ValueError("every temperature must hold the same points")
        for each in delays:
            for (band, code), delay in each.items():
                if not 0 <= band < BANDS or not 0 <= code < CODES:
                    raise ValueError(f"band {band} or code {code} out of range")
                if not np.isfinite(delay) or delay <= 0:
                    raise ValueError(f"band {band} code {code}: delay {delay} ps")
        order = sorted(range(len(temperatures)), key=temperatures.__getitem__)
        self.temperatures = [temperatures[index] for index in order]
        self.delays = [dict(delays[index]) for index in order]
        self.points = sorted(points)

    def tap8(self, band, code, temperature):
        if (band, code) not in self.delays[0]:
            raise ValueError(f"band {band} code {code} was not measured")
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low - 1e-9 <= temperature <= high + 1e-9:
            raise ValueError(f"temperature {temperature} C outside the table's {low:g} to {high:g} C")
        values = [each[(band, code)] for each in self.delays]
        return float(np.interp(temperature, self.temperatures, values))

    def to_csv(self, path):
        with Path(path).open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["temperature_c", "band", "code", "tap", "delay_ps"])
            for temperature, each in zip(self.temperatures, self.delays):
                for (band, code), delay in sorted(each.items()):
                    writer.writerow([f"{temperature:g}", band, code, 8, f"{delay:.4f}"])
