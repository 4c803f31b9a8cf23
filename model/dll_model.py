import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from delay_table import BANDS, CODES, TAPS

LOGIC_TOP = Path(__file__).resolve().parent.parent / "rtl" / "rubato_logic.sv"

REFERENCE_PER_LOGIC = 8
DETECTOR_TAPS = (5, 6, 7, 8)
PCLK_HZ = 100e6

# sequencer states, as on the logic's state output
RESET, BAND, CHECK, LOCKING, TRACKING, OOR_WAIT = range(6)


def rtl_parameter(name, path=LOGIC_TOP):
    """An integer parameter of the logic's top level, so the machine waits exactly as the RTL does."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path} sets {name} {len(found)} times, not once")
    return int(found[0])


@dataclass(frozen=True)
class Parameters:
    # register fields, at their reset values
    enable: bool = True
    monitor_open: bool = False
    force_band: int | None = None
    force_code: int | None = None
    window_log2: int = 4
    average_shift: int = 3
    lol_rounds: int = 4
    high_set: int = 3074
    high_clear: int = 3058
    low_set: int = 2046
    low_clear: int = 2056

    # parameters of the logic
    bias_wait: int = rtl_parameter("BIAS_WAIT")
    band_wait: int = rtl_parameter("BAND_WAIT")
    replica_hold: int = rtl_parameter("REPLICA_HOLD")
    replica_settle: int = rtl_parameter("REPLICA_SETTLE")
    retry_wait: int = 1024
    probe_code: int = 54
    segments: tuple = ((0, 30), (12, 68), (44, 104), (80, 127))
    monitor_window: int = 4096
    watchdog: int = 256

    # preset start (band, code), held on the preset inputs from reset
    preset: tuple | None = None

    # host writes after reset: (pclk edge from the release of rst_n, address, data)
    writes: tuple = ()


CONTROL_ADDRESS = 0x04
TRACKING_ADDRESS = 0x08
HIGH_ADDRESS = 0x0C
LOW_ADDRESS = 0x10
STATUS_ADDRESS = 0x14

# the configuration copy at its reset value
ZERO = Parameters(enable=False, window_log2=0, average_shift=0, lol_rounds=0,
                  high_set=0, high_clear=0, low_set=0, low_clear=0)


def register_write(registers, address, data):
    """Register fields after an APB write, and whether it flips restart or lol clear."""
    restart = lol_clear = False
    if address == CONTROL_ADDRESS:
        registers = replace(registers, enable=bool(data & 1), monitor_open=bool(data >> 2 & 1),
                            force_band=(data >> 5 & 3) if data >> 4 & 1 else None,
                            force_code=(data >> 8 & 127) if data >> 7 & 1 else None)
        restart = bool(data >> 1 & 1)
    elif address == TRACKING_ADDRESS:
        registers = replace(registers, window_log2=data & 7, average_shift=data >> 4 & 7, lol_rounds=data >> 8 & 15)
    elif address == HIGH_ADDRESS:
        registers = replace(registers, high_set=data & 0xFFFF, high_clear=data >> 16 & 0xFFFF)
    elif address == LOW_ADDRESS:
        registers = replace(registers, low_set=data & 0xFFFF, low_clear=data >> 16 & 0xFFFF)
    elif address == STATUS_ADDRESS:
        lol_clear = bool(data >> 1 & 1)
    return registers, restart, lol_clear


@dataclass
class Cycle:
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
    bias_en: bool = False
    rep_req: bool = False
    average: int = 0
    levels: tuple | None = None


@dataclass
class Logic:
    """Every flop of the clk_logic domain, at its reset value."""
    reset_first: bool = False
    reset_n: bool = False
    captured: bool = False

    # sequencer
    state: int = RESET
    bias_en: bool = False
    band: int = 0
    code_main: int = 0
    launch_req: bool = False
    launched: bool = False
    second: bool = False
    count: int = 0
    low: int = 0
    high: int = 0
    round_low: int = 0
    round_high: int = 0
    last_result: int = 0
    older_result: int = 0
    results_held: int = 0
    misses: int = 0
    launch_window: int = 0
    lock: bool = False
    lol: bool = False
    reach_hi: bool = False
    reach_lo: bool = False

    # replica
    phase: int = 0
    code_rep: int = 0
    rep_req: bool = False
    ack_first: bool = False
    ack: bool = False
    seeded: bool = False
    running: bool = False
    jump: bool = False
    jump_code: int = 0
    average: int = 0
    anchor: int = 0
    anchored: bool = False
    settling: int = 0
    taken_lock: bool = False
    taken_result: bool = False
    taken_code: int = 0
    taken_difference: int = 0
    taken_unlock: bool = False
    taken_preset: bool = False
    stepped: bool = False
    step: int = 0

    # frequency monitor and watchdog restart
    window_first: bool = False
    window_sync: bool = False
    window_last: bool = False
    primed: bool = False
    flag_hi: bool = False
    flag_lo: bool = False
    monitor_count: int = 0
    beat: int = 0
    watchdog_first: bool = False
    watchdog_sync: bool = False
    watchdog_last: bool = False

    # configuration copy and its handshake
    config: Parameters = ZERO
    config_restart: bool = False
    config_lol_clear: bool = False
    request_first: bool = False
    request_sync: bool = False
    config_ack: bool = False
    restart: bool = False
    lol_clear: bool = False


@dataclass
class Watch:
    """Every flop of the pclk domain that the loop sees, at its reset value."""
    # registers, reset by presetn
    registers: Parameters = ZERO
    restart_flip: bool = False
    lol_clear_flip: bool = False

    # reset by rst_n
    bus: Parameters = ZERO
    bus_restart: bool = False
    bus_lol_clear: bool = False
    request: bool = False
    dirty: bool = True
    ack_first: bool = False
    ack_sync: bool = False
    reset_first: bool = False
    reset_n: bool = False
    window_count: int = 0
    window_toggle: bool = False
    restart_toggle: bool = False
    stopped: bool = False
    idle: int = 0
    beat_first: bool = False
    beat_sync: bool = False
    beat_last: bool = False


def window_low(around, size):
    """First code of a tracking window of size codes around a result, moved inside 0 to 127."""
    if around + 1 < size // 2:
        return 0
    if around + size // 2 > CODES - 1:
        return CODES - size
    return around + 1 - size // 2


class Dll:
    """The loop logic stepped one clk_logic edge at a time, cycle for cycle as the RTL.

    Time 0 is the release of rst_n. The first clk_logic edge comes four
    reference periods later and each next one eight periods after the last.
    pclk rises at (j + 1/2) of its period. Both are kept in integer
    picoseconds, and a pclk edge at the same instant as a clk_logic edge
    samples the clk_logic flops before that edge and the other way round.
    """

    def __init__(self, environment, seed, parameters=None):
        self.environment = environment
        self.seed = seed
        self.parameters = parameters or Parameters()
        p = self.parameters
        if p.force_band is not None and not 0 <= p.force_band < BANDS:
            raise ValueError(f"forced band {p.force_band} outside 0 to {BANDS - 1}")
        if p.force_code is not None and not 0 <= p.force_code < CODES:
            raise ValueError(f"forced code {p.force_code} outside 0 to {CODES - 1}")
        if p.preset is not None and not (0 <= p.preset[0] < BANDS and 0 <= p.preset[1] < CODES):
            raise ValueError(f"preset {p.preset} outside the bands and codes")
        self.pclk_ps = int(round(1e12 / environment.pclk_hz))
        if self.pclk_ps < 2:
            raise ValueError(f"pclk of {environment.pclk_hz} Hz is too fast")
        self.logic = Logic()
        self.watch = Watch(registers=self.parameters)
        self.writes = {edge: (address, data) for edge, address, data in self.parameters.writes}
        self.index = 0
        self.time_ps = 0
        self.edge_ps = 4 * self.reference_ps(0)
        self.pclk_index = 0
        self.answer = (False, False, False, False)
        self.answers = []
        self.periods_ps = []

    def reference_ps(self, time_ps):
        period = self.environment.period(time_ps * 1e-12)
        if not period > 0:
            raise ValueError(f"reference period {period!r} at {time_ps} ps")
        return int(round(period * 1e12))

    def pclk_edge_ps(self, index):
        return index * self.pclk_ps + self.pclk_ps // 2

    # one clk_logic edge

    def step(self):
        edge = self.edge_ps
        while self.pclk_edge_ps(self.pclk_index) < edge:
            self.watch = self.clock_watch(self.watch, self.logic)
            self.pclk_index += 1
        seen = self.watch
        while self.pclk_edge_ps(self.pclk_index) == edge:
            self.watch = self.clock_watch(self.watch, self.logic)
            self.pclk_index += 1

        self.index += 1
        self.time_ps = edge
        self.logic = self.clock_logic(self.logic, seen)
        period = REFERENCE_PER_LOGIC * self.reference_ps(edge)
        self.periods_ps.append(period)
        self.edge_ps = edge + period
        return self.cycle()

    def cycle(self):
        s = self.logic
        c = s.config
        monitor_hi = s.flag_hi and not c.monitor_open
        monitor_lo = s.flag_lo and not c.monitor_open
        oor_hi = s.reach_hi or monitor_hi
        oor_lo = s.reach_lo or monitor_lo
        return Cycle(index=self.index, time_s=self.time_ps * 1e-12, band=s.band, code_main=s.code_main,
                     code_rep=s.code_rep, launch_req=s.launch_req, lock=s.lock and not (oor_hi or oor_lo),
                     lol=s.lol, oor_hi=oor_hi, oor_lo=oor_lo, state=s.state, bias_en=s.bias_en,
                     rep_req=s.rep_req, average=s.average, levels=self.levels(s))

    # pclk domain: monitor window and watchdog

    def clock_watch(self, w, logic):
        p = self.parameters
        n = replace(w, reset_first=True, reset_n=w.reset_first)
        write = self.writes.get(self.pclk_index)
        if write is not None:
            n.registers, restart, lol_clear = register_write(w.registers, *write)
            n.restart_flip = w.restart_flip != restart
            n.lol_clear_flip = w.lol_clear_flip != lol_clear
        if not w.reset_n:
            return n

        # configuration bus, held until the loop acknowledges the copy
        if w.request == w.ack_sync and w.dirty:
            n.bus, n.bus_restart, n.bus_lol_clear = w.registers, w.restart_flip, w.lol_clear_flip
            n.request = not w.request
            n.dirty = write is not None
        elif write is not None:
            n.dirty = True
        n.ack_first, n.ack_sync = logic.config_ack, w.ack_first

        heartbeat = bool(logic.beat & 4)
        n.beat_first, n.beat_sync, n.beat_last = heartbeat, w.beat_first, w.beat_sync

        if w.window_count == p.monitor_window - 1:
            n.window_count = 0
            n.window_toggle = not w.window_toggle
        else:
            n.window_count = w.window_count + 1

        if w.beat_sync != w.beat_last:
            n.idle, n.stopped = 0, False
        elif not w.stopped:
            if w.idle == p.watchdog - 1:
                n.stopped = True
                n.restart_toggle = not w.restart_toggle
            else:
                n.idle = w.idle + 1
        return n

    # clk_logic domain

    def clock_logic(self, s, watch):
        n = replace(s, reset_first=True, reset_n=s.reset_first)
        if not s.reset_n:
            return n
        c = s.config
        self.register_copy(s, n, watch)

        n.watchdog_first, n.watchdog_sync, n.watchdog_last = watch.restart_toggle, s.watchdog_first, s.watchdog_sync
        watchdog_restart = s.watchdog_sync != s.watchdog_last
        monitor_flag = (s.flag_hi or s.flag_lo) and not c.monitor_open

        events = self.sequencer(s, n, c, monitor_flag, watchdog_restart)
        self.replica(s, n, c, *events)
        self.frequency_monitor(s, n, c, watch)
        return n

    def register_copy(self, s, n, watch):
        # the first edge after reset copies the registers directly, later ones take the bus
        n.captured = True
        n.request_first, n.request_sync = watch.request, s.request_first
        copy = s.request_sync != s.config_ack
        n.restart = n.lol_clear = False
        if not s.captured:
            n.config, n.config_restart, n.config_lol_clear = watch.registers, watch.restart_flip, watch.lol_clear_flip
        elif copy:
            n.config, n.config_restart, n.config_lol_clear = watch.bus, watch.bus_restart, watch.bus_lol_clear
            n.restart = watch.bus_restart != s.config_restart
            n.lol_clear = watch.bus_lol_clear != s.config_lol_clear
        if copy:
            n.config_ack = s.request_sync

    def sequencer(self, s, n, c, monitor_flag, watchdog_restart):
        p = self.parameters
        restart = s.restart
        if s.lol_clear:
            n.lol = False
        early = self.answer if s.launched else (False, False, False, False)
        tap8 = early[3]

        # binary search step: the result is the smallest code at which tap 8 reads late
        middle = (s.low + s.high) >> 1
        next_low, next_high = (middle + 1, s.high) if tap8 else (s.low, middle)
        search_done = next_low >= next_high
        found = next_high

        # a result's window takes its size from the register at the launch
        size = 1 << min(max(c.window_log2, 2), 6)
        launch_size = 1 << min(max(s.launch_window, 2), 6)
        result_low = window_low(found, launch_size)
        result_high = result_low + launch_size - 1

        agree = s.results_held == 2 and found == s.last_result == s.older_result
        window_edge = found in (s.round_low, s.round_high, 0, CODES - 1)
        lost = s.lock and window_edge and c.lol_rounds != 0 and s.misses + 1 >= c.lol_rounds

        reading = c.enable and s.launched and not restart and not watchdog_restart and not monitor_flag
        result_valid = reading and search_done and s.state in (LOCKING, TRACKING)
        lock_event = result_valid and not s.lock and agree
        preset_load = s.state == RESET and c.enable and p.preset is not None
        unlocked_event = s.state != RESET and (not c.enable or restart or watchdog_restart
                                               or (monitor_flag and s.state != OOR_WAIT)
                                               or (result_valid and lost))

        start_band = c.force_band if c.force_band is not None else 2
        start_probe = c.force_band is None

        def start_band_search(wait):
            n.band = start_band
            n.state = BAND if start_probe else CHECK
            n.second = False
            n.code_main = p.probe_code if start_probe else 0
            n.count = wait

        def open_round(low, high):
            n.low, n.high = low, high
            n.round_low, n.round_high = low, high
            n.code_main = (low + high) >> 1

        if not c.enable:
            n.state, n.bias_en, n.launch_req, n.launched = RESET, False, False, False
            n.lock, n.reach_hi, n.reach_lo, n.count = False, False, False, 0

        elif s.state == RESET:
            n.bias_en = True
            if p.preset is not None:
                band, code = p.preset
                low = window_low(code, size)
                n.band, n.state = band, TRACKING
                open_round(low, low + size - 1)
                n.count, n.results_held, n.misses = 0, 0, 0
            else:
                start_band_search(p.bias_wait - 1)

        elif restart or watchdog_restart or (result_valid and lost):
            start_band_search(p.band_wait - 1 if s.band != start_band else 0)
            n.launch_req, n.launched, n.lock = False, False, False
            n.results_held, n.misses = 0, 0
            if watchdog_restart or (result_valid and lost):
                n.lol = True

        elif monitor_flag and s.state != OOR_WAIT:
            n.state, n.launch_req, n.launched, n.lock, n.count = OOR_WAIT, False, False, False, 0

        elif s.state == OOR_WAIT:
            if s.count + 1 >= p.retry_wait:
                n.count = 0
                if not monitor_flag:
                    start_band_search(p.band_wait - 1 if s.band != start_band else 0)
            else:
                n.count = s.count + 1

        elif not s.launched:
            # code applied; launch once the bias has settled
            if s.count != 0:
                n.count = s.count - 1
            else:
                n.launch_req = n.launched = True
                n.launch_window = c.window_log2
                self.answer = tuple(bool(e) for e in self.environment.early(s.band, s.code_main, self.time_ps * 1e-12))
                if len(self.answer) != len(DETECTOR_TAPS):
                    raise ValueError(f"early() must give {len(DETECTOR_TAPS)} answers, not {self.answer}")
                self.answers.append(self.answer)

        else:
            # read, apply the next code and drop launch_req on the same edge
            n.launch_req = n.launched = False

            if s.state == BAND:
                if not s.second:
                    n.second = True
                    n.band = 3 if tap8 else 1
                    n.code_main = p.probe_code
                    n.count = p.band_wait - 1
                else:
                    n.second = False
                    n.state = CHECK
                    n.code_main = 0
                    if not tap8:
                        n.band = s.band - 1
                        n.count = p.band_wait - 1

            elif s.state == CHECK:
                if not s.second:
                    if tap8:
                        n.second, n.code_main = True, CODES - 1
                    else:
                        n.reach_hi, n.reach_lo, n.state, n.count = True, False, OOR_WAIT, 0
                else:
                    n.second = False
                    if not tap8:
                        segment = sum(early[:3])
                        n.reach_hi = n.reach_lo = False
                        n.state = LOCKING
                        open_round(*p.segments[segment])
                    else:
                        n.reach_hi, n.reach_lo, n.state, n.count = False, True, OOR_WAIT, 0

            elif s.state in (LOCKING, TRACKING):
                if search_done:
                    n.state = TRACKING
                    open_round(result_low, result_high)
                    n.older_result, n.last_result = s.last_result, found
                    n.results_held = min(s.results_held + 1, 2)
                    if agree:
                        n.lock = True
                    if not (s.lock and window_edge):
                        n.misses = 0
                    elif s.misses != 15:
                        n.misses = s.misses + 1
                else:
                    n.low, n.high = next_low, next_high
                    n.code_main = (next_low + next_high) >> 1

        return result_valid, found, lock_event, unlocked_event, preset_load

    def replica(self, s, n, c, result_valid, result, lock_event, unlocked_event, preset_load):
        # the line answers rep_req within a logic cycle, because tap 0 runs eight times faster
        n.ack_first, n.ack = s.rep_req, s.ack_first

        move, target = False, s.code_rep
        if c.force_code is not None:
            move, target = s.code_rep != c.force_code, c.force_code
        elif s.jump:
            move, target = True, s.jump_code
        elif s.seeded:
            down, up = self.levels(s)
            if s.code_rep != CODES - 1 and s.average >= up:
                move, target = True, s.code_rep + 1
            elif s.code_rep != 0 and s.average <= down:
                move, target = True, s.code_rep - 1

        # four-phase handshake
        if s.phase == 0:
            if move:
                n.code_rep, n.phase = target, 1
                if c.force_code is None:
                    n.jump = False
        elif s.phase == 1:
            n.rep_req, n.phase = True, 2
        elif s.phase == 2:
            if s.ack:
                n.rep_req, n.phase = False, 3
        elif not s.ack:
            n.phase = 0

        # results are taken a cycle after they are found, because tap 8 decides late in the cycle
        n.taken_lock = lock_event
        n.taken_result = result_valid
        n.taken_code = self.parameters.preset[1] if preset_load else result
        n.taken_difference = (result << 8) - s.average
        n.taken_unlock = unlocked_event
        n.taken_preset = preset_load

        # a step rounds away from zero both ways, so the average reaches a whole code from either side;
        # it is added a cycle after it is found
        difference = s.taken_difference
        rounding = (1 << c.average_shift) - 1 if difference > 0 else 0
        n.stepped, n.step = s.taken_result and s.running, (difference + rounding) >> c.average_shift

        # Every result from the first one after a start feeds the average. At lock the replica takes
        # the code under the average where that lies within a code of the agreed result, else the
        # result itself, which also restarts the average (a search that came from far away). The
        # settling count and the anchor follow, and any other move ends both.
        if s.taken_result and not s.running:
            n.running, n.average = True, s.taken_code << 8
        elif s.stepped:
            n.average = s.average + s.step

        if s.taken_lock:
            near = abs(s.average - (s.taken_code << 8)) < 256
            n.seeded, n.jump = True, True
            n.jump_code = s.average >> 8 if near else s.taken_code
            n.anchored, n.settling = False, 1 << (c.average_shift + self.parameters.replica_settle)
            if not near:
                # the step in flight was formed against the old average
                n.average, n.stepped = s.taken_code << 8, False
        elif s.phase == 0 and move and (c.force_code is not None or not s.jump):
            n.anchored, n.settling = False, 0
        elif s.settling and s.stepped:
            n.settling = s.settling - 1
            if s.settling == 1:
                low = s.code_rep << 8
                n.anchored, n.anchor = True, min(max(n.average, low), low + 255)
        if s.taken_preset:
            n.jump, n.jump_code = True, s.taken_code
        if s.taken_unlock:
            n.seeded = n.running = n.anchored = False
            n.settling = 0

    def levels(self, s):
        """The replica's move levels (1/256 code): while the average settles after lock, a whole hold
        outside the code; then, until the first move, around the anchor; else around the code."""
        hold = self.parameters.replica_hold
        if s.settling:
            return (s.code_rep << 8) - hold, (s.code_rep << 8) + 255 + hold
        return self.replica_levels(s.code_rep, hold, s.anchor if s.anchored else None)

    @staticmethod
    def replica_levels(code, hold, anchor=None):
        """Average (1/256 code) at or beyond which the replica moves down or up from code.

        The results are the smallest late code, so their mean lies half a code above the point where
        the line delay equals the period. The levels are centred half a code above the code for that
        reason, and the replica keeps the code under the average. Before the first move after lock
        they are centred on the anchor, the settled average kept within the code, because the code
        taken at lock comes from an average of a few results, which can lie half a code or more
        from the mean that it settles to.
        """
        centre = (code << 8) + 128 if anchor is None else anchor
        return centre - hold, centre + hold

    def frequency_monitor(self, s, n, c, watch):
        n.window_first, n.window_sync, n.window_last = watch.window_toggle, s.window_first, s.window_sync
        n.beat = (s.beat + 1) & 7
        if s.window_sync != s.window_last:
            n.monitor_count, n.primed = 1, True
            if s.primed:
                count = s.monitor_count
                if count > c.high_set:
                    n.flag_hi = True
                elif count < c.high_clear:
                    n.flag_hi = False
                if count < c.low_set:
                    n.flag_lo = True
                elif count > c.low_clear:
                    n.flag_lo = False
        elif s.monitor_count != 0xFFFF:
            n.monitor_count = s.monitor_count + 1


# environment built from a delay table

class TableEnvironment:
    """Reference and main line for the machine, from a table of line delays.

    A detector reports early when

        j0 + D_k(b, c) + sum of unit noise + o_k + n_k  <  T + j1

    with tap k at k/8 of the line delay, j0 and j1 the jitter of the two
    reference edges, o_k a fixed detector offset and n_k detector noise, all
    in picoseconds. frequency is in hertz, or a function of time in seconds.
    """

    def __init__(self, table, frequency, seed, reference_jitter=2.0, detector_offset=(0.0, 0.0, 0.0, 0.0),
                 detector_noise=0.0, line_jitter=0.0, pclk_hz=PCLK_HZ):
        if len(detector_offset) != len(DETECTOR_TAPS):
            raise ValueError("one detector offset per detector (taps 5, 6, 7, 8)")
        self.table = table
        self.frequency = frequency if callable(frequency) else (lambda time_s: frequency)
        if not self.frequency(0.0) > 0:
            raise ValueError(f"reference frequency must be positive, not {self.frequency(0.0)!r}")
        self.random = np.random.default_rng(seed)
        self.reference_jitter = reference_jitter
        self.detector_offset = tuple(detector_offset)
        self.detector_noise = detector_noise
        self.line_jitter = line_jitter
        self.pclk_hz = pclk_hz

    def period(self, time_s):
        return 1.0 / self.frequency(time_s)

    def early(self, band, code, time_s):
        period = self.period(time_s) * 1e12
        jitter_e0, jitter_e1 = self.random.normal(0.0, self.reference_jitter, 2)
        unit_noise = self.random.normal(0.0, self.line_jitter / np.sqrt(TAPS), TAPS)
        detector_noise = self.random.normal(0.0, self.detector_noise, len(DETECTOR_TAPS))
        answers = []
        for index, tap in enumerate(DETECTOR_TAPS):
            arrival = (jitter_e0 + self.table.tap(band, code, tap) + np.sum(unit_noise[:tap])
                       + self.detector_offset[index] + detector_noise[index])
            answers.append(bool(arrival < period + jitter_e1))
        return tuple(answers)


def run(environment, seed, parameters=None, cycles=1000):
    dll = Dll(environment, seed, parameters)
    return dll, [dll.step() for _ in range(cycles)]


# noise-free answers

def pick_band(table, f_ref, offset=0.0, probe_code=Parameters.probe_code):
    """Band of a noise-free two-probe search: the slowest band still early at the probe code, else band 0."""
    period = 1e12 / f_ref
    band = 3 if table(2, probe_code) + offset < period else 1
    return band if table(band, probe_code) + offset < period else band - 1


def lock_code(table, band, f_ref, offset=0.0):
    """Noise-free search result: the smallest code whose tap 8 is late (CODES - 1 if none)."""
    period = 1e12 / f_ref
    late = np.flatnonzero(table.delays[band] + offset >= period)
    return int(late[0]) if late.size else CODES - 1


def phase_error(table, band, code, f_ref):
    """Static error of a line on this code, tap 8 minus tap 0 minus one period, in ps."""
    return float(table(band, code) - 1e12 / f_ref)
