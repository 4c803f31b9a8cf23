import numpy as np
import pytest

from delay_table import DelayTable, synthetic
from dll_model import (BAND, CHECK, CONTROL_ADDRESS, HIGH_ADDRESS, LOCKING, OOR_WAIT, RESET, STATUS_ADDRESS,
                       TRACKING, TRACKING_ADDRESS, Dll, Parameters, TableEnvironment, lock_code, phase_error,
                       pick_band, register_write, rtl_parameter, run, window_low)

QUIET = dict(reference_jitter=0.0)


def quiet(frequency, table=None, **options):
    return TableEnvironment(table or synthetic(), frequency, 0, **QUIET, **options)


def first(cycles, test):
    return next((c.index for c in cycles if test(c)), None)


class Scripted:
    """Answers from a fixed rule, for the machine's own arithmetic."""

    pclk_hz = 100e6

    def __init__(self, late_from, period_s=2e-9):
        self.late_from = late_from
        self.period_s = period_s

    def period(self, time_s):
        return self.period_s

    def early(self, band, code, time_s):
        return (True, True, True, code < self.late_from(time_s))


# delay table

def test_synthetic_table():
    table = synthetic()
    assert table(0, 0) == pytest.approx(1270.0)
    assert table(0, 127) / table(0, 0) == pytest.approx(1.8)
    assert table(2, 40) / table(1, 40) == pytest.approx(1.13)
    assert table.largest_step(0) == pytest.approx(8.0)
    assert table.tap(1, 63, 4) == pytest.approx(table(1, 63) / 2)


def test_table_csv_round_trip(tmp_path):
    table = synthetic()
    table.to_csv(tmp_path / "line.csv")
    again = DelayTable.from_csv(tmp_path / "line.csv")
    assert again.delays == pytest.approx(table.delays, abs=1e-4)


def test_table_from_dict():
    table = DelayTable.from_dict({band: [1000.0 + band + code for code in range(128)] for band in range(4)})
    assert table(3, 10) == 1013.0


@pytest.mark.parametrize("damage", ["missing row", "twice", "not a number", "band 4", "header", "negative"])
def test_table_csv_garbled(tmp_path, damage):
    path = tmp_path / "line.csv"
    synthetic().to_csv(path)
    lines = path.read_text().splitlines()
    if damage == "missing row":
        del lines[40]
    elif damage == "twice":
        lines[40] = lines[41]
    elif damage == "not a number":
        lines[40] = "0,39,fast"
    elif damage == "band 4":
        lines[40] = "4,39,1500"
    elif damage == "header":
        lines[0] = "band,code,delay"
    elif damage == "negative":
        lines[40] = "0,39,-1500"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        DelayTable.from_csv(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(ValueError):
        DelayTable.from_csv(tmp_path / "none.csv")


# parameters read from the rtl

def test_rtl_parameter(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top #(\n  parameter int BIAS_WAIT = 221,\n  parameter int BAND_WAIT   = 45\n) ();\nendmodule\n")
    assert rtl_parameter("BIAS_WAIT", top) == 221
    assert rtl_parameter("BAND_WAIT", top) == 45
    assert Parameters().bias_wait == rtl_parameter("BIAS_WAIT")
    assert Parameters().replica_hold == rtl_parameter("REPLICA_HOLD")
    assert Parameters().replica_settle == rtl_parameter("REPLICA_SETTLE")


@pytest.mark.parametrize("text", ["module top #(parameter int BIAS_WAIT = x) ();",
                                  "module top #(parameter int BIAS_WAIT = 1, parameter int BIAS_WAIT = 2) ();",
                                  "module top #(parameter int BIAS_WAITS = 1) ();", ""])
def test_rtl_parameter_refused(tmp_path, text):
    top = tmp_path / "top.sv"
    top.write_text(text)
    with pytest.raises(ValueError):
        rtl_parameter("BIAS_WAIT", top)
    with pytest.raises(ValueError):
        rtl_parameter("BIAS_WAIT", tmp_path / "none.sv")


# environment

def test_lock_code_is_smallest_late_code():
    table = synthetic()
    # D(1, c) = 1435.1 * (1 + 0.8 c / 127) reaches 2000 ps between codes 62 and 63
    assert pick_band(table, 500e6) == 1
    assert lock_code(table, 1, 500e6) == 63
    assert phase_error(table, 1, 63, 500e6) == pytest.approx(1435.1 * (1 + 0.8 * 63 / 127) - 2000)
    assert 0 < phase_error(table, 1, 63, 500e6) < table.largest_step(1)


def test_detector_offset_sign():
    table = synthetic()
    # a tap arriving 10 ps late looks late one code earlier
    assert lock_code(table, 1, 500e6, offset=10.0) == 62
    assert lock_code(table, 1, 500e6, offset=-10.0) == 64
    late = TableEnvironment(table, 500e6, 0, reference_jitter=0.0, detector_offset=(0.0, 0.0, 0.0, 10.0))
    assert late.early(1, 62, 0.0)[3] is False
    assert quiet(500e6).early(1, 62, 0.0)[3] is True


def test_taps_in_order():
    # taps 5 to 8 at 5/8 to 8/8 of the line: at code 127 of band 1 (2583 ps) against 2 ns, taps 5 and 6 are early
    assert quiet(500e6).early(1, 127, 0.0) == (True, True, False, False)


@pytest.mark.parametrize("margin, low, high", [(0.0, 0.45, 0.55), (2.83, 0.80, 0.88), (-2.83, 0.12, 0.20),
                                               (16.0, 1.0, 1.0)])
def test_decision_noise_statistics(margin, low, high):
    # 2 ps rms on each of E0 and E1 is 2.83 ps rms between them
    environment = TableEnvironment(DelayTable(np.full((4, 128), 2000.0 - margin)), 500e6, 5)
    share = np.mean([environment.early(0, 0, 0.0)[3] for _ in range(2000)])
    assert low <= share <= high


def test_environment_rejects_bad_input():
    with pytest.raises(ValueError):
        TableEnvironment(synthetic(), 0.0, 0)
    with pytest.raises(ValueError):
        TableEnvironment(synthetic(), 500e6, 0, detector_offset=(0.0, 0.0))


# the machine

@pytest.mark.parametrize("around, size, low", [(63, 16, 56), (3, 16, 0), (6, 16, 0), (7, 16, 0), (8, 16, 1),
                                               (119, 16, 112), (120, 16, 112), (127, 16, 112), (63, 8, 60),
                                               (63, 64, 32)])
def test_window_low(around, size, low):
    assert window_low(around, size) == low


def test_cold_start_noise_free():
    dll, cycles = run(quiet(500e6), 0, cycles=344)
    # reset 3, start 1, bias wait 221, first probe read 1, band wait 45, second probe read 1,
    # code 0 and code 127 two decisions each, six search decisions, two tracking rounds of eight
    assert [c.index for c in cycles if c.state == BAND][0] == 4
    assert first(cycles, lambda c: c.launch_req) == 225
    assert first(cycles, lambda c: c.state == CHECK) == 272
    assert first(cycles, lambda c: c.state == LOCKING) == 276
    assert first(cycles, lambda c: c.state == TRACKING) == 288
    assert first(cycles, lambda c: c.lock) == 304
    end = cycles[-1]
    assert end.band == 1 and end.code_rep == 63 and not (end.oor_hi or end.oor_lo or end.lol)


def test_decision_every_two_cycles():
    dll, cycles = run(quiet(500e6), 0, cycles=344)
    tracking = cycles[297:327]
    assert [c.launch_req for c in tracking] == [tracking[0].launch_req, not tracking[0].launch_req] * 15
    # the code moves only on the edge that lowers launch_req
    for before, after in zip(cycles, cycles[1:]):
        if after.code_main != before.code_main or after.band != before.band:
            assert not after.launch_req


def test_round_opens_at_the_last_result():
    dll, cycles = run(quiet(500e6), 0, cycles=344)
    launched = [c.code_main for c in cycles[288:304] if c.launch_req]
    assert launched == [63, 59, 61, 62, 63, 59, 61, 62]


@pytest.mark.parametrize("frequency", [400e6, 450e6, 500e6, 550e6, 600e6])
def test_two_probe_band_search(frequency):
    table = synthetic()
    dll, cycles = run(quiet(frequency), 0, cycles=400)
    assert cycles[-1].band == pick_band(table, frequency)
    assert cycles[-1].lock
    assert abs(cycles[-1].code_rep - lock_code(table, cycles[-1].band, frequency)) <= 0


def test_pick_band_is_slowest_early_band():
    table = synthetic()
    # band b is early at code 54 while 1702 * 1.13^b < T: 1702, 1923, 2173 and 2456 ps
    assert pick_band(table, 1e12 / 2500) == 3
    assert pick_band(table, 1e12 / 2200) == 2
    assert pick_band(table, 1e12 / 2000) == 1
    assert pick_band(table, 1e12 / 1800) == 0
    assert pick_band(table, 1e12 / 1500) == 0


def test_unreachable_period_flags_high_and_retries():
    dll, cycles = run(quiet(500e6, synthetic(base=2100.0)), 0, cycles=2000)
    assert not any(c.lock for c in cycles)
    assert cycles[-1].oor_hi and not cycles[-1].oor_lo
    waits = [c.index for a, c in zip(cycles, cycles[1:]) if a.state != OOR_WAIT and c.state == OOR_WAIT]
    searches = [c.index for a, c in zip(cycles, cycles[1:]) if a.state == OOR_WAIT and c.state == BAND]
    assert len(waits) >= 2 and searches[0] - waits[0] == 1024


def test_too_slow_reference_flags_low():
    # at 250 MHz even code 127 of band 3 (3299 ps) is early on tap 8
    dll, cycles = run(quiet(250e6), 0, cycles=400)
    assert cycles[-1].oor_lo and not cycles[-1].oor_hi and not cycles[-1].lock


@pytest.mark.parametrize("frequency, high, low", [(700e6, True, False), (350e6, False, True), (500e6, False, False)])
def test_monitor_flags(frequency, high, low):
    dll, cycles = run(quiet(frequency), 0, cycles=int(3.2 * 40.96e-6 * frequency / 8))
    assert (cycles[-1].oor_hi, cycles[-1].oor_lo) == (high, low)
    assert cycles[-1].lock == (not high and not low)


@pytest.mark.parametrize("high_set, flagged", [(2559, True), (2560, False)])
def test_monitor_count_at_500_mhz(high_set, flagged):
    # 4096 pclk cycles of 10 ns hold exactly 2560 clk_logic cycles of 16 ns
    dll, cycles = run(quiet(500e6), 0, Parameters(high_set=high_set), cycles=3 * 2560)
    assert cycles[-1].oor_hi == flagged
    if flagged:
        # judged at the second window end, the first is partial
        assert 2 * 2560 <= first(cycles, lambda c: c.oor_hi) <= 2 * 2560 + 8


def test_monitor_open_lets_the_reach_check_judge():
    dll, cycles = run(quiet(700e6), 0, Parameters(monitor_open=True), cycles=3 * 2900)
    assert cycles[-1].lock and not cycles[-1].oor_hi


def moving_lock_point(*steps):
    """Results of 63 from reset, then each (time, code) from its time on."""
    def late_from(time_s):
        code = 63
        for at, after in steps:
            if time_s >= at:
                code = after
        return code
    return Scripted(late_from)


@pytest.mark.parametrize("shift", [3, 4])
def test_replica_levels_while_the_average_settles(shift):
    # results of 63 throughout: the replica takes 63 at lock, its levels lie one code outside code 63
    # for 4 << shift results, and then centre on the settled average, 63.0, one code either way
    dll, cycles = run(moving_lock_point(), 0, Parameters(average_shift=shift), cycles=1200)
    locked = first(cycles, lambda c: c.lock)
    anchored = first(cycles, lambda c: c.index > locked + 8 and c.levels == (62 * 256, 64 * 256))
    assert cycles[locked + 8].code_rep == 63 and cycles[locked + 8].levels == (62 * 256, 64 * 256 + 255)
    assert (anchored - locked) / 8 == pytest.approx(4 << shift, abs=2)
    assert {c.code_rep for c in cycles[locked + 8:]} == {63}


def test_a_move_while_the_average_settles_ends_the_hold():
    # the lock point falls from 63 to 58 a round after lock: the replica leaves 63 once the average
    # reaches 62.0 and then steps down on the levels of its code, half a code above it either side
    dll, cycles = run(moving_lock_point((5.5e-6, 58)), 0, cycles=1200)
    locked = first(cycles, lambda c: c.lock)
    left = first(cycles, lambda c: c.index > locked + 8 and c.code_rep == 62)
    crossed = first(cycles, lambda c: c.index > locked + 8 and c.average <= 62 * 256)
    assert cycles[locked].time_s < 5.5e-6 and left is not None
    assert 0 < left - crossed <= 2
    assert cycles[left].levels == (61 * 256 + 128, 63 * 256 + 128)
    assert cycles[-1].code_rep == 58


@pytest.mark.parametrize("after, moved_to, shift, low, high", [(65, 64, 3, 6, 8), (65, 64, 4, 11, 13),
                                                               (62, 62, 3, 30, 32), (62, 62, 4, 52, 54)])
def test_first_move_from_the_settled_average(after, moved_to, shift, low, high):
    # The results move from 63 at 16 us and the distance to them falls by 1/2^shift a round. Until its
    # first move code 63 holds from 62.0 to 64.0, so a rise of two codes takes the replica one code up
    # once half of it is covered, and a fall of one code takes it down once all of it is covered,
    # which the rounding away from zero lets the average reach.
    dll, cycles = run(moving_lock_point((16e-6, after)), 0, Parameters(average_shift=shift), cycles=2500)
    step = first(cycles, lambda c: c.time_s >= 16e-6)
    moved = first(cycles, lambda c: c.code_rep == moved_to)
    assert cycles[step].code_rep == 63 and cycles[step].levels == (62 * 256, 64 * 256) and moved is not None
    rounds = (moved - step) / 8
    assert low <= rounds <= high
    assert [c.code_rep for c in cycles[moved:]] == [moved_to] * (len(cycles) - moved)


@pytest.mark.parametrize("after, moved_to, shift, low, high", [(67, 65, 3, 3, 5), (67, 65, 4, 5, 7),
                                                               (63, 63, 3, 10, 12), (63, 63, 4, 20, 22)])
def test_replica_follows_the_average(after, moved_to, shift, low, high):
    # After its first move (to 64, with the results at 65 from 16 us) code 64 holds from 63.5 to 65.5.
    # From 56 us a rise of two codes takes the replica up once a quarter of it is covered, and a fall
    # of two codes takes it down once three quarters of it are covered.
    dll, cycles = run(moving_lock_point((16e-6, 65), (56e-6, after)), 0, Parameters(average_shift=shift),
                      cycles=4500)
    step = first(cycles, lambda c: c.time_s >= 56e-6)
    moved = first(cycles, lambda c: c.index > step and c.code_rep == moved_to)
    assert cycles[step].code_rep == 64 and cycles[step].levels == (63 * 256 + 128, 65 * 256 + 128)
    assert moved is not None
    rounds = (moved - step) / 8
    assert low <= rounds <= high


def test_replica_keeps_a_code_taken_on_a_run_of_one_result():
    # Three results of 64 give lock on 64, and later results average 63.4. Code 64 with its levels
    # half a code above it would step down to 63 once the average passed 63.5; centred on the settled
    # average, kept within code 64 at 64.0, they hold it.
    def late_from(time_s):
        if time_s < 6e-6:
            return 64
        return 63 if int(time_s / 128e-9) % 5 in (0, 2, 4) else 64

    dll, cycles = run(Scripted(late_from), 0, cycles=3000)
    locked = first(cycles, lambda c: c.lock)
    settled = cycles[locked + 8:]
    assert {c.code_rep for c in settled} == {64}
    assert min(c.average for c in settled[300:]) < 63 * 256 + 128
    assert cycles[-1].levels == (63 * 256, 65 * 256)


def test_replica_takes_the_code_under_the_average():
    # the search comes down from code 80, so the average is far above the agreed 63 at lock and is
    # restarted there
    dll, cycles = run(moving_lock_point(), 0, cycles=400)
    locked = first(cycles, lambda c: c.lock)
    assert cycles[locked + 8].code_rep == 63 and cycles[locked + 8].average == 63 << 8

    # a lock point dithering between 63 and 64 puts the average near 63.5 and the replica on 63
    table = synthetic()
    environment = TableEnvironment(table, 1e12 / table(1, 63), 3)
    dll, cycles = run(environment, 3, cycles=1200)
    locked = first(cycles, lambda c: c.lock)
    assert {c.code_rep for c in cycles[locked + 8:]} == {63}


@pytest.mark.parametrize("code, hold, anchor, down, up", [(63, 256, None, 62 * 256 + 128, 64 * 256 + 128),
                                                          (10, 320, None, 10 * 256 - 192, 11 * 256 + 192),
                                                          (63, 256, 63 * 256 + 40, 62 * 256 + 40, 64 * 256 + 40)])
def test_replica_levels(code, hold, anchor, down, up):
    assert Dll.replica_levels(code, hold, anchor) == (down, up)


def test_replica_still_on_a_boundary():
    table = synthetic()
    environment = TableEnvironment(table, 1e12 / table(1, 63), 3)
    dll, cycles = run(environment, 3, cycles=5000)
    locked = first(cycles, lambda c: c.lock)
    settled = cycles[locked + 16:]
    assert {c.code_main for c in settled if c.state == TRACKING and c.launch_req} >= {63, 64}
    assert len({c.code_rep for c in settled}) == 1


def test_replica_handshake():
    dll, cycles = run(quiet(500e6), 0, cycles=344)
    moved = first(cycles, lambda c: c.code_rep != 0)
    # code first, rep_req on the next edge, held until the acknowledge has come through two flops
    assert [c.rep_req for c in cycles[moved - 2:moved + 5]] == [False, False, True, True, True, False, False]
    assert cycles[moved - 2].code_rep == 0 and cycles[moved - 1].code_rep == 63


@pytest.mark.parametrize("rounds, lost", [(2, True), (4, False)])
def test_loss_of_lock_on_window_edges(rounds, lost):
    # the lock point falls from 63 to 39: three rounds end on the window's low edge (56, 49, 42)
    dll, cycles = run(Scripted(lambda time_s: 63 if time_s < 6e-6 else 39), 0, Parameters(lol_rounds=rounds),
                      cycles=1000)
    assert cycles[-1].lol == lost
    restarted = any(a.state == TRACKING and c.state == BAND for a, c in zip(cycles, cycles[1:]))
    assert restarted == lost
    assert cycles[-1].lock and cycles[-1].code_rep == 39


def test_watchdog_restarts_after_a_stopped_clock():
    class Stopping(Scripted):
        def period(self, time_s):
            return 5e-6 / 8 if 6e-6 <= time_s < 6.016e-6 else 2e-9

    dll, cycles = run(Stopping(lambda time_s: 63), 0, cycles=700)
    gap = first(cycles, lambda c: c.time_s > 6.5e-6)
    assert not cycles[gap - 2].lol and cycles[gap - 2].lock
    assert cycles[gap + 3].lol and cycles[gap + 3].state == BAND
    assert cycles[-1].lock and cycles[-1].lol


def test_preset_start():
    dll, cycles = run(quiet(500e6), 0, Parameters(preset=(1, 66)), cycles=100)
    assert cycles[3].state == TRACKING and cycles[3].band == 1 and cycles[3].bias_en
    assert cycles[3].code_main == 66
    assert cycles[-1].lock and cycles[-1].code_rep == 63


def test_forced_band_and_code():
    dll, cycles = run(quiet(500e6), 0, Parameters(force_band=2, force_code=20), cycles=400)
    assert first(cycles, lambda c: c.state == CHECK) == 4
    assert cycles[-1].band == 2 and cycles[-1].lock and cycles[-1].code_rep == 20


def test_disabled_stays_in_reset():
    dll, cycles = run(quiet(500e6), 0, Parameters(enable=False), cycles=50)
    assert all(c.state == RESET and not c.bias_en and not c.launch_req for c in cycles)


def test_machine_rejects_bad_input():
    with pytest.raises(ValueError):
        Dll(quiet(500e6), 0, Parameters(force_band=4))
    with pytest.raises(ValueError):
        Dll(quiet(500e6), 0, Parameters(preset=(1, 128)))

    class Short(Scripted):
        def early(self, band, code, time_s):
            return (True,)

    with pytest.raises(ValueError):
        run(Short(lambda time_s: 63), 0, cycles=344)

    class Stopped(Scripted):
        def period(self, time_s):
            return 0.0

    with pytest.raises(ValueError):
        run(Stopped(lambda time_s: 63), 0, cycles=5)


# host writes

def test_register_write_fields():
    data = 0x1 | 0x2 | 0x4 | 0x10 | 0x40 | 0x80 | 20 << 8
    registers, restart, lol_clear = register_write(Parameters(), CONTROL_ADDRESS, data)
    assert (registers.enable, registers.monitor_open, registers.force_band, registers.force_code) == (True, True, 2, 20)
    assert restart and not lol_clear
    registers, restart, lol_clear = register_write(Parameters(), CONTROL_ADDRESS, 0x60 | 20 << 8)
    assert (registers.enable, registers.force_band, registers.force_code) == (False, None, None)
    registers, _, _ = register_write(Parameters(), TRACKING_ADDRESS, 5 | 2 << 4 | 7 << 8)
    assert (registers.window_log2, registers.average_shift, registers.lol_rounds) == (5, 2, 7)
    registers, _, _ = register_write(Parameters(), HIGH_ADDRESS, 3000 | 2900 << 16)
    assert (registers.high_set, registers.high_clear) == (3000, 2900)
    registers, restart, lol_clear = register_write(Parameters(), STATUS_ADDRESS, 0x2)
    assert registers == Parameters() and lol_clear and not restart


def test_restart_write_restarts_the_band_search():
    # pclk edge 3000 is at 30.005 us; the write crosses in a few logic cycles
    dll, cycles = run(quiet(500e6), 0, Parameters(writes=((3000, CONTROL_ADDRESS, 0x3),)), cycles=2200)
    restarted = [c for a, c in zip(cycles, cycles[1:]) if a.state == TRACKING and c.state == BAND]
    assert len(restarted) == 1 and 30.0e-6 < restarted[0].time_s < 30.2e-6
    assert cycles[-1].lock and not cycles[-1].lol
