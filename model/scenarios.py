import dataclasses
import inspect
import math

from delay_table import CODES
from environment import DETECTOR_OFFSET_PS, Environment, ramp

REFERENCE_PER_LOGIC = 8
LOCK_LIMIT = 20000            # logic cycles from reset to lock
HANDOFF = 8                   # logic cycles after lock before the replica is watched
STILL_CYCLES = 4096           # reference cycles
RAMP_FREQUENCY = 500e6
RAMP_DURATION = 200e-6
RAMP_ENDS = (-40.0, 125.0)
RANGE_TIME = 100e-6           # two windows of the frequency monitor at 100 MHz pclk, and a margin
RANGE_LOW, RANGE_HIGH = 400e6, 600e6
HARMONIC = 1.5                # a lock with tap 8 beyond this many periods is on a harmonic
LOCK_FREQUENCIES = (400e6, 500e6, 600e6)
BOUNDARY_OFFSETS_PS = (-0.6, -0.3, 0.0, 0.3, 0.6)
BOUNDARY_SEEDS = 16


@dataclasses.dataclass
class Setting:
    """What every scenario shares: the tables, the machine and its registers, the corner."""
    tables: object
    machine: type
    parameters: object
    temperature_c: float
    offset_ps: float = 0.0
    seed: int = 1

    def environment(self, period_s, temperature_c=None, seed=None, **noise):
        return Environment(self.tables, period_s, self.temperature_c if temperature_c is None else temperature_c,
                           self.seed if seed is None else seed, detector_offset_ps=(self.offset_ps,) * 4, **noise)

    def dll(self, environment, seed=None, parameters=None):
        return self.machine(environment, self.seed if seed is None else seed,
                            self.parameters if parameters is None else parameters)


def offsets():
    return (DETECTOR_OFFSET_PS, -DETECTOR_OFFSET_PS)


def with_forced_band(parameters, band):
    names = {field.name for field in dataclasses.fields(parameters)}
    if "force_band" not in names:
        raise ValueError("the machine's parameters have no force_band field")
    return dataclasses.replace(parameters, force_band=band)


def run_to_lock(dll, limit=LOCK_LIMIT):
    for _ in range(limit):
        cycle = dll.step()
        if cycle.lock:
            return cycle
    return None


def hand_off(dll, cycles=HANDOFF):
    """The cycle after the replica has taken its first code, since the handoff follows the lock by a few cycles."""
    cycle = None
    for _ in range(cycles):
        cycle = dll.step()
    return cycle


def smallest_late_code(tables, band, period_s, temperature_c, offset_ps):
    """Noise-free search result in one band, or None where no code or every code is late."""
    period = period_s * 1e12
    late = [code for code in range(CODES) if tables.tap8(band, code, temperature_c) + offset_ps >= period]
    if not late or late[0] == 0:
        return None
    return late[0]


def boundary_period(tables, band, code, temperature_c, offset_ps):
    """The period that puts tap 8 at this code exactly on E1, so the code reads late or early alike."""
    return (tables.tap8(band, code, temperature_c) + offset_ps) * 1e-12


# replica still for 4096 reference cycles

def replica_still(setting, frequency=RAMP_FREQUENCY, cycles=STILL_CYCLES):
    """Replica code changes once locked, with the lock point on a code boundary.

    A first run at the nominal frequency gives the band and code of lock. The reference period is
    then set to that code's tap 8 delay plus the detector offset, so the code reads late and early
    with equal odds and the results dither between it and the next code. A second run from reset
    locks there and is watched for the given reference cycles. A loss of lock counts as a change.
    """
    temperature = setting.temperature_c
    period = 1 / frequency
    dll = setting.dll(setting.environment(period))
    if run_to_lock(dll) is None:
        return {"changes": None, "band": None, "code": None}
    first = hand_off(dll)
    band, code = first.band, first.code_rep

    for attempt in range(3):
        period = boundary_period(setting.tables, band, code, temperature, setting.offset_ps)
        seed = 1000 * setting.seed + 1 + attempt
        dll = setting.dll(setting.environment(period, seed=seed), seed=seed)
        locked = run_to_lock(dll)
        if locked is None:
            return {"changes": None, "band": band, "code": code}
        last = hand_off(dll)
        if last.band == band and last.code_rep == code:
            break
        band, code = last.band, last.code_rep

    start_code = last.code_rep
    changes, margin = watch_replica(dll, last, cycles)
    return {"changes": changes, "band": band, "code": start_code, "frequency": 1 / period, "margin": margin}


def watch_replica(dll, last, cycles):
    """Replica code changes and losses of lock over the given reference cycles after last, and the
    closest that the replica's average came to a move level (codes, None where the machine does not
    show its average and levels)."""
    changes, margin = 0, None
    for _ in range(math.ceil(cycles / REFERENCE_PER_LOGIC)):
        cycle = dll.step()
        changes += cycle.code_rep != last.code_rep
        changes += last.lock and not cycle.lock
        if getattr(cycle, "levels", None) is not None and hasattr(cycle, "average"):
            here = hold_margin(cycle.average, *cycle.levels)
            margin = here if margin is None else min(margin, here)
        last = cycle
    return changes, margin


def replica_boundary(setting, offset_ps, seed, frequency=RAMP_FREQUENCY, cycles=STILL_CYCLES):
    """Replica code changes once locked, with the lock point offset_ps from a code's first-edge delay.

    Reference jitter is the only noise and the detectors have no offset. A first run at the
    nominal frequency gives the band and code of lock, and the reference period is then set to
    that code's tap 8 delay plus offset_ps, so the results dither between it and the next code
    with nearly equal odds. A second run from reset locks there and is watched for the given
    reference cycles. A loss of lock counts as a change.
    """
    temperature = setting.temperature_c
    alone = {"line_noise_ps": 0.0}
    plain = dataclasses.replace(setting, offset_ps=0.0)
    dll = plain.dll(plain.environment(1 / frequency, seed=seed, **alone), seed=seed)
    if run_to_lock(dll) is None:
        return {"changes": None, "band": None, "code": None, "margin": None}
    first = hand_off(dll)
    band, code = first.band, first.code_rep

    period = boundary_period(setting.tables, band, code, temperature, offset_ps)
    dll = plain.dll(plain.environment(period, seed=seed, **alone), seed=seed)
    if run_to_lock(dll) is None:
        return {"changes": None, "band": band, "code": code, "margin": None}
    last = hand_off(dll)
    changes, margin = watch_replica(dll, last, cycles)
    return {"changes": changes, "band": band, "code": code, "replica_code": last.code_rep, "margin": margin}


def hold_margin(average, down, up):
    """Codes by which the replica's average stays inside its move levels, all in 1/256 code."""
    return min(up - average, average - down) / 256


# temperature ramp with the band kept

def ramp_run(setting, start_c, frequency=RAMP_FREQUENCY, duration=RAMP_DURATION):
    """Lock at start_c, then ramp to the other end and back in duration.

    Flags are rises of the loss-of-lock output and falls of lock. The path holds the band, the
    replica code, the temperature and the period (ps) on every logic cycle of the ramp, and
    ramp_error() turns it into the last-tap error from a table of the running replica. A loop
    that does not lock counts one flag, and the ramp then starts at the lock limit, so the error
    still shows where the replica sits.
    """
    turn_c = RAMP_ENDS[1] if start_c == RAMP_ENDS[0] else RAMP_ENDS[0]
    environment = setting.environment(1 / frequency, temperature_c=start_c)
    dll = setting.dll(environment)
    locked = run_to_lock(dll)
    start = hand_off(dll)
    flags = 0 if locked is not None else 1
    begin = start.time_s if locked is None else locked.time_s

    environment.temperature_c = ramp(start_c, turn_c, begin, duration)
    path, last = [], start
    while last.time_s < begin + duration:
        cycle = dll.step()
        flags += (cycle.lol and not last.lol) + (last.lock and not cycle.lock)
        path.append((cycle.band, cycle.code_rep, environment.temperature(cycle.time_s),
                     environment.period(cycle.time_s) * 1e12))
        last = cycle
    return {"flags": flags, "path": path, "band": start.band, "code": start.code_rep}


def ramp_points(path):
    """The (band, replica code) pairs that a ramp's path visits."""
    return sorted({(band, code) for band, code, _, _ in path})


def ramp_error(path, replica):
    """Worst replica tap 8 minus tap 0 minus one period along a path, from the running replica's
    table, signed."""
    worst = 0.0
    for band, code, temperature, period_ps in path:
        error = replica.tap8(band, code, temperature) - period_ps
        if abs(error) > abs(worst):
            worst = error
    return worst


# range sweep from reset

def range_frequencies():
    steps = [250e6 + 10e6 * index for index in range(101)]
    extra = [300e6, 390e6, 400e6, 600e6, 610e6, 1000e6, 1250e6]
    return sorted({round(value) for value in steps + extra})


def range_point(setting, frequency, duration=RANGE_TIME):
    """Outcome of one frequency from reset: an error where the rule of the range is broken.

    Inside 400 to 600 MHz the run must end locked with no flag, outside it must end flagged and
    unlocked, and at no cycle may the loop hold lock with tap 8 beyond 1.5 periods.
    """
    period = 1 / frequency
    environment = setting.environment(period)
    dll = setting.dll(environment)
    harmonic = False
    checked = set()
    cycle = None
    for _ in range(math.ceil(duration / (REFERENCE_PER_LOGIC * period))):
        cycle = dll.step()
        if cycle.lock and (cycle.band, cycle.code_main, cycle.code_rep) not in checked:
            checked.add((cycle.band, cycle.code_main, cycle.code_rep))
            for code in (cycle.code_main, cycle.code_rep):
                if environment.delays_ps(cycle.band, code, cycle.time_s)[-1] > HARMONIC * period * 1e12:
                    harmonic = True
    flagged = cycle.oor_hi or cycle.oor_lo
    inside = RANGE_LOW - 1 <= frequency <= RANGE_HIGH + 1
    wrong = harmonic or (cycle.lock == flagged) or (cycle.lock != inside)
    return {"frequency": frequency, "error": bool(wrong), "lock": bool(cycle.lock), "flag": bool(flagged),
            "harmonic": harmonic, "band": cycle.band, "code": cycle.code_rep}


# lock time from reset

def lock_time(setting, frequency, force=True):
    """Reference cycles from reset to the first lock.

    With force, band 0 is forced and the reference period is set so that tap 8 of band 0's lock
    code lies exactly on E1. Where band 0 cannot hold the frequency, and without force, the count
    is made at the nominal frequency with the band search free, and the result says so.
    """
    temperature = setting.temperature_c
    code = smallest_late_code(setting.tables, 0, 1 / frequency, temperature, setting.offset_ps) if force else None
    if code is not None:
        period = boundary_period(setting.tables, 0, code, temperature, setting.offset_ps)
        parameters = with_forced_band(setting.parameters, 0)
    else:
        period = 1 / frequency
        parameters = setting.parameters
    locked = run_to_lock(setting.dll(setting.environment(period), parameters=parameters))
    if locked is None:
        return {"cycles": None, "band": None, "code": None, "forced": code is not None}
    return {"cycles": round(locked.time_s / period), "band": locked.band, "code": locked.code_main,
            "forced": code is not None}


def check_machine(machine, cycle_type, parameters_type):
    """Refuse a machine that does not follow the interface the scenarios drive."""
    problems = []
    try:
        names = list(inspect.signature(machine.__init__).parameters)[1:]
    except (TypeError, ValueError):
        names = []
    if names[:3] != ["environment", "seed", "parameters"]:
        problems.append(f"Dll.__init__ takes {names}, not (environment, seed, parameters)")
    if not callable(getattr(machine, "step", None)):
        problems.append("Dll has no step()")
    wanted = ["index", "time_s", "band", "code_main", "code_rep", "launch_req", "lock", "lol", "oor_hi", "oor_lo",
              "state"]
    have = [field.name for field in dataclasses.fields(cycle_type)] if dataclasses.is_dataclass(cycle_type) else []
    if [name for name in wanted if name not in have]:
        problems.append(f"Cycle lacks {[name for name in wanted if name not in have]}")
    if not dataclasses.is_dataclass(parameters_type) or "force_band" not in {
            field.name for field in dataclasses.fields(parameters_type)}:
        problems.append("Parameters is not a dataclass with force_band")
    return problems

