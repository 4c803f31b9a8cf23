import csv
from pathlib import Path

import numpy as np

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
