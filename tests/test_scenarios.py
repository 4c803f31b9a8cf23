import dataclasses

import numpy as np
import pytest

import scenarios
from delay_table import BANDS, CODES, PointTable, TapTables
from environment import Environment, piecewise, ramp

TAPS = np.array([1250.0, 1500.0, 1750.0, 2000.0])


def flat_tables(by_temperature=None):
    """Every band and code alike; by_temperature maps -40, 25 and 125 C to a factor on TAPS."""
    by_temperature = by_temperature or {-40: 1.0, 25: 1.0, 125: 1.0}
    temperatures = sorted(by_temperature)
    delays = [np.broadcast_to(TAPS * by_temperature[t], (BANDS, CODES, 4)) for t in temperatures]
    return TapTables(temperatures, delays)


def quiet(tables, period_s, temperature_c=25.0, offsets=(0.0, 0.0, 0.0, 0.0)):
    return Environment(tables, period_s, temperature_c, seed=1, reference_jitter_ps=0.0,
                       detector_offset_ps=offsets, line_noise_ps=0.0)


# environment

def test_early_by_hand():
    tables = flat_tables()
    assert quiet(tables, 1.8e-9).early(0, 0, 0.0) == (True, True, True, False)
    assert quiet(tables, 1.8e-9, offsets=(0.0, 0.0, 60.0, -250.0)).early(0, 0, 0.0) == (True, True, False, True)
    assert quiet(tables, 1.2e-9).early(3, 127, 0.0) == (False, False, False, False)
    assert quiet(tables, 2.1e-9).early(1, 5, 0.0) == (True, True, True, True)


def test_early_follows_temperature_and_period_in_time():
    tables = flat_tables({-40: 0.9, 25: 1.0, 125: 1.1})
    temperature = piecewise([0.0, 1e-6], [-40.0, 125.0])
    environment = quiet(tables, piecewise([0.0, 1e-6], [2.05e-9, 2.05e-9]), temperature)
    # tap 8 is 1800 ps at -40 C and 2200 ps at 125 C, so it turns late on the way
    assert environment.early(0, 0, 0.0)[3] is True
    assert environment.early(0, 0, 1e-6)[3] is False
    assert environment.delays_ps(0, 0, 0.5e-6) == pytest.approx(TAPS * (1.0 + 0.1 * 17.5 / 100))


def test_early_with_jitter_by_hand():
    tables = flat_tables()
    environment = Environment(tables, 2.0e-9, 25.0, seed=7, reference_jitter_ps=2.0, line_noise_ps=3.0)
    random = np.random.default_rng(7)
    jitter_e0, jitter_e1 = random.normal(0.0, 2.0, 2)
    units = np.cumsum(random.normal(0.0, 3.0 / np.sqrt(8), 8))
    expected = tuple(bool(jitter_e0 + TAPS[index] + units[tap - 1] < 2000.0 + jitter_e1)
                     for index, tap in enumerate((5, 6, 7, 8)))
    assert environment.early(0, 0, 0.0) == expected


def test_tap8_on_the_period_reads_early_half_the_time():
    tables = flat_tables()
    environment = Environment(tables, 2.0e-9, 25.0, seed=3)
    share = np.mean([environment.early(0, 0, 0.0)[3] for _ in range(4000)])
    assert share == pytest.approx(0.5, abs=0.04)


@pytest.mark.parametrize("reference, line, tap, sigma", [(None, None, 8, 17 ** 0.5), (None, None, 5, 13.625 ** 0.5),
                                                           (2.0, 0.0, 8, 8 ** 0.5), (0.0, 3.0, 8, 3.0),
                                                           (0.0, 3.0, 5, 3.0 * (5 / 8) ** 0.5)])
def test_decision_noise_known_answer(reference, line, tap, sigma):
    # E0 and E1 carry 2 ps rms each and the line 3 ps rms at tap 8, its units independent, so tap k
    # sees sqrt(2 * 2^2 + 9 k / 8) ps; a tap one sigma early reads early 84.1 % of the time, and a
    # factor of 2 on either source moves that to between 73 and 90 %
    slot = (5, 6, 7, 8).index(tap)
    offsets = [0.0] * 4
    offsets[slot] = 2000.0 - TAPS[slot] - sigma
    noise = {}
    if reference is not None:
        noise["reference_jitter_ps"] = reference
    if line is not None:
        noise["line_noise_ps"] = line
    environment = Environment(flat_tables(), 2.0e-9, 25.0, seed=11, detector_offset_ps=offsets, **noise)
    share = np.mean([environment.early(0, 0, 0.0)[slot] for _ in range(20000)])
    assert share == pytest.approx(0.8413, abs=0.012)


def test_error_sign():
    tables = flat_tables()
    assert scenarios.ramp_error([(0, 0, 25.0, 1990.0)], tables) == pytest.approx(10.0)
    assert scenarios.ramp_error([(0, 0, 25.0, 2010.0)], tables) == pytest.approx(-10.0)


def test_ramp_error_reads_the_replica_table_not_the_first_edge():
    first = flat_tables()
    running = PointTable([-40, 25, 125], [{(1, 60): 1970.0}, {(1, 60): 1960.0}, {(1, 60): 1980.0}])
    result = scenarios.ramp_run(setting(tables=first), -40.0, frequency=500e6, duration=20e-6)
    assert scenarios.ramp_points(result["path"]) == [(1, 60)]
    # the path passes 25 C, where the running replica is 40 ps short of the period
    assert scenarios.ramp_error(result["path"], running) == pytest.approx(-40.0, abs=0.01)
    assert scenarios.ramp_error(result["path"], first) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        scenarios.ramp_error([(1, 61, 25.0, 2000.0)], running)


def test_ramp_goes_there_and_back():
    temperature = ramp(-40.0, 125.0, 1e-6, 200e-6)
    assert temperature(0.0) == -40.0
    assert temperature(101e-6) == pytest.approx(125.0)
    assert temperature(51e-6) == pytest.approx(42.5)
    assert temperature(201e-6) == pytest.approx(-40.0)
    back = ramp(125.0, -40.0, 0.0, 200e-6)
    assert back(50e-6) == pytest.approx(42.5)
    assert back(100e-6) == pytest.approx(-40.0)


def test_environment_refuses_wrong_offsets():
    with pytest.raises(ValueError):
        Environment(flat_tables(), 2e-9, 25.0, seed=1, detector_offset_ps=(0.0, 0.0))


# a small machine that follows the interface

@dataclasses.dataclass
class FakeParameters:
    force_band: int | None = None


@dataclasses.dataclass
class FakeCycle:
    index: int
    time_s: float
    band: int
    code_main: int
    code_rep: int
    launch_req: bool
    lock: bool
    lol: bool
    oor_hi: bool
    oor_lo: bool
    state: int


class FakeDll:
    """Locks after lock_after cycles on a fixed band and code; subclasses change one habit."""
    lock_after = 10
    band = 1
    code = 60

    def __init__(self, environment, seed, parameters=None):
        self.environment = environment
        self.parameters = parameters or FakeParameters()
        self.index = 0
        self.time_s = 0.0

    def flags(self):
        return False, False

    def code_rep(self):
        return self.code

    def step(self):
        self.index += 1
        self.time_s += 8 * self.environment.period(self.time_s)
        band = self.parameters.force_band if self.parameters.force_band is not None else self.band
        oor_hi, oor_lo = self.flags()
        lock = self.index >= self.lock_after and not (oor_hi or oor_lo)
        return FakeCycle(self.index, self.time_s, band, self.code, self.code_rep() if lock else 0, False, lock,
                         False, oor_hi, oor_lo, 4 if lock else 0)


def setting(machine=FakeDll, tables=None, offset=0.0):
    return scenarios.Setting(tables or flat_tables(), machine, FakeParameters(), 25.0, offset_ps=offset)


def test_interface_check():
    assert scenarios.check_machine(FakeDll, FakeCycle, FakeParameters) == []

    class Other:
        def __init__(self, table, f_ref, seed, parameters=None, band=0):
            pass

    @dataclasses.dataclass
    class Short:
        index: int

    @dataclasses.dataclass
    class Plain:
        bias_wait: int = 4

    assert len(scenarios.check_machine(Other, Short, Plain)) == 4


def test_replica_still_counts_changes():
    assert scenarios.replica_still(setting())["changes"] == 0

    class Moving(FakeDll):
        def code_rep(self):
            return self.code + (self.index > 300)

    result = scenarios.replica_still(setting(Moving))
    assert result["changes"] == 1


def test_hold_margin_either_side():
    assert scenarios.hold_margin(63 * 256 + 100, 62 * 256, 64 * 256 + 64) == pytest.approx(220 / 256)
    assert scenarios.hold_margin(63 * 256 - 200, 62 * 256, 64 * 256 + 64) == pytest.approx(56 / 256)
    assert scenarios.hold_margin(64 * 256 + 64, 62 * 256, 64 * 256 + 64) == 0.0
    assert scenarios.hold_margin(64 * 256 + 100, 62 * 256, 64 * 256 + 64) < 0


def test_replica_still_reports_the_closest_approach():
    @dataclasses.dataclass
    class AveragedCycle(FakeCycle):
        average: int = 0
        levels: tuple | None = None

    class Averaged(FakeDll):
        def step(self):
            cycle = super().step()
            wander = 200 if self.index == 150 else 40
            # the levels are not in force while the replica holds after lock, so no approach counts
            levels = None if self.index < 40 else ((self.code << 8) - 320, (self.code << 8) + 320)
            if self.index == 30:
                wander = 310
            return AveragedCycle(**dataclasses.asdict(cycle), average=(self.code << 8) - wander, levels=levels)

    result = scenarios.replica_still(scenarios.Setting(flat_tables(), Averaged, FakeParameters(), 25.0))
    assert result["changes"] == 0
    assert result["margin"] == pytest.approx(120 / 256)
    assert scenarios.replica_still(setting())["margin"] is None


def test_replica_boundary_puts_the_lock_point_near_the_code_with_reference_jitter_alone():
    class Recording(FakeDll):
        environments = []

        def __init__(self, environment, seed, parameters=None):
            super().__init__(environment, seed, parameters)
            self.environments.append(environment)

    result = scenarios.replica_boundary(setting(Recording, offset=3.0), 0.3, 7)
    assert (result["changes"], result["band"], result["code"]) == (0, 1, 60)
    assert len(Recording.environments) == 2
    watched = Recording.environments[-1]
    # tap 8 of the flat tables is 2000 ps at every code
    assert watched.period(0.0) == pytest.approx(2000.3e-12)
    assert watched.reference_jitter_ps == 2.0 and watched.line_noise_ps == 0.0
    assert list(watched.detector_offset_ps) == [0.0] * 4
    assert scenarios.replica_boundary(setting(Recording), -0.3, 7)["code"] == 60
    assert Recording.environments[-1].period(0.0) == pytest.approx(1999.7e-12)


def test_replica_boundary_counts_changes():
    class Moving(FakeDll):
        def code_rep(self):
            return self.code + (self.index > 300)

    assert scenarios.replica_boundary(setting(Moving), 0.0, 1)["changes"] == 1
    assert scenarios.replica_boundary(setting(), 0.0, 1)["changes"] == 0


def test_replica_still_puts_the_lock_code_on_the_boundary():
    result = scenarios.replica_still(setting(offset=-3.0))
    assert 1 / result["frequency"] == pytest.approx(1997e-12)


def test_ramp_error_is_worst_at_the_slow_end_from_either_start():
    tables = flat_tables({-40: 0.995, 25: 1.0, 125: 1.015})
    for start in (-40.0, 125.0):
        result = scenarios.ramp_run(setting(tables=tables), start, frequency=500e6, duration=20e-6)
        assert result["flags"] == 0
        assert scenarios.ramp_error(result["path"], tables) == pytest.approx(30.0, abs=0.01)


def test_ramp_error_keeps_a_negative_sign():
    tables = flat_tables({-40: 0.98, 25: 1.0, 125: 1.005})
    result = scenarios.ramp_run(setting(tables=tables), 125.0, frequency=500e6, duration=20e-6)
    assert scenarios.ramp_error(result["path"], tables) == pytest.approx(-40.0, abs=0.01)


def test_ramp_counts_a_lost_lock():
    class Losing(FakeDll):
        def flags(self):
            return 200 < self.index < 210, False

    result = scenarios.ramp_run(setting(Losing), -40.0, frequency=500e6, duration=20e-6)
    assert result["flags"] == 1


def test_range_rules():
    class Monitored(FakeDll):
        def flags(self):
            frequency = 1 / self.environment.period(self.time_s)
            return frequency > 600.5e6, frequency < 399.5e6

    good = setting(Monitored)
    for frequency in (390e6, 400e6, 600e6, 610e6):
        assert not scenarios.range_point(good, frequency, duration=2e-6)["error"]

    always = setting(FakeDll)
    assert scenarios.range_point(always, 610e6, duration=2e-6)["error"]
    assert not scenarios.range_point(always, 500e6, duration=2e-6)["error"]

    # inside the range, a lock with tap 8 at two periods is an error though it raises no flag
    doubled = flat_tables({-40: 2.0, 25: 2.0, 125: 2.0})
    result = scenarios.range_point(setting(Monitored, doubled), 500e6, duration=2e-6)
    assert result["lock"] and not result["flag"]
    assert result["harmonic"] and result["error"]


def test_range_frequencies_hold_the_named_points():
    frequencies = scenarios.range_frequencies()
    assert frequencies[0] == 250e6 and frequencies[-1] == 1250e6
    for value in (300e6, 390e6, 400e6, 600e6, 610e6, 1000e6, 1250e6):
        assert value in frequencies
    assert len(frequencies) == 101


def test_lock_time_forces_band_zero_on_a_boundary():
    tables = flat_tables()
    result = scenarios.lock_time(setting(tables=tables), 500e6)
    # every code of the flat table is 2000 ps, so code 0 is already late and band 0 holds no boundary
    assert not result["forced"]

    codes = np.arange(CODES)
    line = (1400.0 + 8.0 * codes)[:, None] * np.array([5, 6, 7, 8]) / 8
    sloped = TapTables([-40, 25, 125], [np.broadcast_to(line, (BANDS, CODES, 4))] * 3)
    result = scenarios.lock_time(setting(tables=sloped), 500e6)
    assert result["forced"] and result["band"] == 0
    assert result["cycles"] == 80


def test_forced_band_needs_the_field():
    @dataclasses.dataclass
    class Plain:
        bias_wait: int = 4

    with pytest.raises(ValueError):
        scenarios.with_forced_band(Plain(), 0)
    assert scenarios.with_forced_band(FakeParameters(), 0).force_band == 0


def test_ramp_without_lock_is_a_flag_with_the_replica_error():
    class Never(FakeDll):
        lock_after = 10**9

    tables = flat_tables({-40: 1.0, 25: 1.0, 125: 1.05})
    result = scenarios.ramp_run(setting(Never, tables), -40.0, frequency=500e6, duration=20e-6)
    assert result["flags"] == 1
    # the replica sits on its reset code 0 here, whose tap 8 reaches 2100 ps at 125 C
    assert scenarios.ramp_error(result["path"], tables) == pytest.approx(100.0, abs=0.01)
