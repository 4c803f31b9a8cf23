from dataclasses import dataclass, field

import numpy as np

from delay_table import BANDS, CODES, TAPS

REFERENCE_PER_LOGIC = 8
LOGIC_PER_DECISION = 3
DETECTOR_TAPS = (5, 6, 7, 8)


@dataclass
class Parameters:
    bias_wait: int = 96
    band_code: int = 54
    segments: tuple = ((0, 30), (12, 68), (44, 104), (80, 127))
    window_below: int = 7
    window_above: int = 8
    agree: int = 3
    retry_wait: int = 1024

    # picoseconds; a positive offset makes the tap arrive later at its detector
    detector_offset: tuple = (0.0, 0.0, 0.0, 0.0)
    detector_noise: float = 0.0
    reference_jitter: float = 2.0
    line_jitter: float = 0.0


@dataclass
class Decision:
    cycle: int
    band: int
    code: int
    early: tuple


@dataclass
class Run:
    band: int
    locked: bool = False
    oor: bool = False
    lock_cycles: int | None = None
    code_rep: int | None = None
    results: list = field(default_factory=list)
    result_cycles: list = field(default_factory=list)
    replica: list = field(default_factory=list)
    replica_changes: int = 0
    decisions: list = field(default_factory=list)
    target: int | None = None
    settling_cycles: int | None = None

    @property
    def code(self):
        return self.results[-1] if self.results else None


class Dll:
    """Phase-domain model of the loop, stepped in logic cycles (reference / 8).

    Every decision is a first-edge decision. The main line lets in one
    reference edge E0, and detector k compares its tap's first edge with the
    next reference edge E1:

        early_k = E0 + D(band, code) * k/8 + offset_k + n_k  <  E1

    with E1 - E0 = T + j1 - j0 (j: reference edge jitter), n_k the line and
    detector noise. A decision takes three logic cycles.
    """

    def __init__(self, table, f_ref, seed, parameters=None, band=0):
        if not f_ref > 0:
            raise ValueError(f"reference frequency must be positive, not {f_ref!r}")
        self.table = table
        self.period = 1e12 / f_ref
        self.parameters = parameters or Parameters()
        if len(self.parameters.detector_offset) != len(DETECTOR_TAPS):
            raise ValueError("one detector offset per detector (taps 5, 6, 7, 8)")
        self.random = np.random.default_rng(seed)
        self.cycle = 0
        self.band = band
        self.code_main = 0
        self.run = Run(band=band)

    # timing

    def wait(self, cycles):
        self.cycle += cycles

    def set_band(self, band):
        # bias settles after every band change
        self.band = band
        self.run.band = band
        self.wait(self.parameters.bias_wait)

    # one first-edge decision on taps 5, 6, 7, 8

    def decide(self, code):
        p = self.parameters
        self.code_main = code
        jitter_e0, jitter_e1 = self.random.normal(0.0, p.reference_jitter, 2)
        unit_noise = self.random.normal(0.0, p.line_jitter / np.sqrt(TAPS), TAPS)
        detector_noise = self.random.normal(0.0, p.detector_noise, len(DETECTOR_TAPS))

        e0 = jitter_e0
        e1 = self.period + jitter_e1
        early = []
        for index, tap in enumerate(DETECTOR_TAPS):
            arrival = (e0 + self.table.tap(self.band, code, tap) + np.sum(unit_noise[:tap])
                       + p.detector_offset[index] + detector_noise[index])
            early.append(bool(arrival < e1))

        self.wait(LOGIC_PER_DECISION)
        self.run.decisions.append(Decision(self.cycle, self.band, code, tuple(early)))
        return dict(zip(DETECTOR_TAPS, early))

    def early(self, code, tap=8):
        return self.decide(code)[tap]

    # start-up and band search

    def band_search(self):
        p = self.parameters
        early_bands = []
        for band in range(BANDS):
            if band != self.band:
                self.set_band(band)
            if self.early(p.band_code):
                early_bands.append(band)
        chosen = max(early_bands, default=0)
        if chosen != self.band:
            self.set_band(chosen)

        in_range = self.early(0) and not self.early(CODES - 1)
        self.run.oor = not in_range
        return in_range

    # coarse lock: taps 5, 6, 7 at the slowest code

    def coarse_lock(self):
        early = self.decide(CODES - 1)
        count = sum(early[tap] for tap in (5, 6, 7))
        return self.parameters.segments[count]

    # binary search for the smallest late code in low..high

    def search(self, low, high):
        while low < high:
            middle = (low + high) // 2
            if self.early(middle):
                low = middle + 1
            else:
                high = middle
        return low

    def tracking_round(self, centre):
        p = self.parameters
        width = p.window_below + p.window_above
        low = min(max(centre - p.window_below, 0), CODES - 1 - width)
        return self.search(low, low + width)

    # lock and replica

    def add_result(self, result):
        run = self.run
        run.results.append(result)
        run.result_cycles.append(self.cycle * REFERENCE_PER_LOGIC)

        recent = run.results[-self.parameters.agree:]
        agreed = len(recent) == self.parameters.agree and len(set(recent)) == 1
        if agreed and not run.locked:
            run.locked = True
            run.lock_cycles = self.cycle * REFERENCE_PER_LOGIC
            run.code_rep = result
        elif agreed and result != run.code_rep:
            run.code_rep = result
            run.replica_changes += 1
        run.replica.append(run.code_rep)


def pick_band(table, f_ref, offset=0.0, band_code=Parameters.band_code):
    """Band that a noise-free band search picks: the slowest still early at band_code."""
    period = 1e12 / f_ref
    early = [band for band in range(BANDS) if table(band, band_code) + offset < period]
    return max(early, default=0)


def lock_code(table, band, f_ref, offset=0.0):
    """Noise-free search result: the smallest code whose tap 8 is late (CODES - 1 if none)."""
    period = 1e12 / f_ref
    late = np.flatnonzero(table.delays[band] + offset >= period)
    return int(late[0]) if late.size else CODES - 1


def phase_error(table, band, code, f_ref):
    """Static error of a line on this code, tap 8 minus tap 0 minus one period, in ps."""
    return float(table(band, code) - 1e12 / f_ref)


def cold_start(table, f_ref, seed, parameters=None, max_cycles=8192):
    """Run from reset until lock; lock_cycles and result_cycles are in reference cycles."""
    dll = Dll(table, f_ref, seed, parameters)
    p = dll.parameters
    dll.wait(p.bias_wait)

    while not dll.band_search():
        dll.wait(p.retry_wait)
        if dll.cycle >= max_cycles:
            return dll.run
        if dll.band != 0:
            dll.set_band(0)

    segment = dll.coarse_lock()
    dll.add_result(dll.search(*segment))
    while not dll.run.locked and dll.cycle < max_cycles:
        dll.add_result(dll.tracking_round(dll.run.results[-1]))
    return dll.run


def track_from_preset(table, f_ref, preset_code, seed, band=None, parameters=None, rounds=32, tolerance=1):
    """Start in tracking mode from a preset band and code and run a number of rounds.

    The preset counts as the first result and the replica starts on it. The
    settling time is the end of the first round from which every result stays
    within tolerance of the noise-free lock code, in reference cycles from reset.
    """
    if not 0 <= preset_code < CODES:
        raise ValueError(f"preset code {preset_code} outside 0 to {CODES - 1}")
    p = parameters or Parameters()
    if band is None:
        band = pick_band(table, f_ref, p.detector_offset[-1], p.band_code)
    dll = Dll(table, f_ref, seed, p, band)
    dll.run.code_rep = preset_code
    dll.add_result(preset_code)
    for _ in range(rounds):
        dll.add_result(dll.tracking_round(dll.run.results[-1]))

    run = dll.run
    run.target = lock_code(table, band, f_ref, p.detector_offset[-1])
    outside = [k for k, result in enumerate(run.results) if abs(result - run.target) > tolerance]
    settled_from = outside[-1] + 1 if outside else 0
    if settled_from < len(run.results):
        run.settling_cycles = run.result_cycles[settled_from]
    return run
