import math

import numpy as np
import pytest

from delay_table import DelayTable, synthetic
from dll_model import Dll, Parameters, cold_start, lock_code, phase_error, pick_band, track_from_preset

QUIET = Parameters(reference_jitter=0.0, bias_wait=4)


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


# quantisation and the decision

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
    late_detector = Parameters(reference_jitter=0.0, detector_offset=(0.0, 0.0, 0.0, 10.0))
    assert Dll(table, 500e6, 0, late_detector, band=1).early(62) is False
    assert Dll(table, 500e6, 0, QUIET, band=1).early(62) is True


@pytest.mark.parametrize("margin, low, high", [(0.0, 0.45, 0.55), (2.83, 0.80, 0.88), (-2.83, 0.12, 0.20), (16.0, 1.0, 1.0)])
def test_decision_noise_statistics(margin, low, high):
    # 2 ps rms on each of E0 and E1 is 2.83 ps rms between them
    table = DelayTable(np.full((4, 128), 2000.0 - margin))
    dll = Dll(table, 500e6, 5)
    share = np.mean([dll.early(0) for _ in range(2000)])
    assert low <= share <= high


def test_decision_takes_three_logic_cycles():
    dll = Dll(synthetic(), 500e6, 0, QUIET)
    dll.decide(10)
    dll.decide(20)
    assert [decision.cycle for decision in dll.run.decisions] == [3, 6]
    assert [decision.code for decision in dll.run.decisions] == [10, 20]


# coarse lock

@pytest.mark.parametrize("f_ref, segment", [(700e6, 0), (600e6, 1), (500e6, 2), (560e6, 2), (340e6, 3)])
def test_coarse_segment_holds_lock_code(f_ref, segment):
    table = synthetic()
    band = pick_band(table, f_ref)
    low, high = Dll(table, f_ref, 0, QUIET, band).coarse_lock()
    assert (low, high) == QUIET.segments[segment]
    assert low <= lock_code(table, band, f_ref) <= high


# cold start

def test_cold_start_noise_free():
    run = cold_start(synthetic(), 500e6, 0, QUIET)
    assert run.locked and not run.oor
    assert run.band == 1
    assert run.code == 63 and run.code_rep == 63
    # bias 4, bands 3 + 3 * (4 + 3), band change 4, code 0 and 127 checks 6,
    # coarse 3, six search decisions 18, two tracking rounds 24 logic cycles
    assert run.lock_cycles == 8 * 83
    assert run.results == [63, 63, 63]


@pytest.mark.parametrize("f_ref", [400e6, 450e6, 500e6, 550e6, 600e6])
def test_cold_start_with_jitter(f_ref):
    table = synthetic()
    band = pick_band(table, f_ref)
    run = cold_start(table, f_ref, 11)
    assert run.locked and run.band == band
    assert abs(run.code_rep - lock_code(table, band, f_ref)) <= 1


def test_cold_start_repeatable():
    first = cold_start(synthetic(), 500e6, 3)
    second = cold_start(synthetic(), 500e6, 3)
    assert [d.early for d in first.decisions] == [d.early for d in second.decisions]


@pytest.mark.parametrize("f_ref", [300e6, 1000e6])
def test_out_of_reach_raises_oor(f_ref):
    run = cold_start(synthetic(), f_ref, 0, QUIET, max_cycles=3000)
    assert run.oor and not run.locked
    assert run.lock_cycles is None and run.code_rep is None


# tracking from a preset

@pytest.mark.parametrize("preset", [60, 66])
def test_track_from_preset_noise_free(preset):
    run = track_from_preset(synthetic(), 500e6, preset, 0, parameters=QUIET, rounds=6)
    assert run.band == 1 and run.target == 63
    assert run.results == [preset] + [63] * 6
    # bias 4 and one round of four decisions
    assert run.settling_cycles == 8 * 12
    assert run.lock_cycles == 8 * 3 * 12
    assert run.replica[:3] == [preset] * 3 and run.replica[3:] == [63] * 4


def test_track_from_preset_on_target():
    run = track_from_preset(synthetic(), 500e6, 63, 0, parameters=QUIET, rounds=3)
    assert run.settling_cycles == 0
    assert run.lock_cycles == 8 * 2 * 12


def test_track_replica_moves_only_on_three_agreeing_results():
    # a period exactly on code 63 of band 1: the main code dithers between 63 and 64
    table = synthetic()
    run = track_from_preset(table, 1e12 / table(1, 63), 60, 0, band=1, rounds=300)
    assert run.locked and run.settling_cycles is not None
    assert set(run.results[1:]) == {63, 64}
    assert run.replica_changes > 0
    locked_at = run.result_cycles.index(run.lock_cycles)
    changes = [k for k in range(locked_at + 1, len(run.replica)) if run.replica[k] != run.replica[k - 1]]
    assert run.replica_changes == len(changes)
    for k in changes:
        assert run.results[k - 2:k + 1] == [run.replica[k]] * 3


@pytest.mark.parametrize("centre, result", [(55, 63), (54, 62), (70, 63), (71, 64)])
def test_track_window_reach(centre, result):
    # the window runs from centre - 7 to centre + 8, and the target is code 63
    dll = Dll(synthetic(), 500e6, 0, QUIET, band=1)
    assert dll.tracking_round(centre) == result
    assert len(dll.run.decisions) == 4


def test_track_round_codes():
    dll = Dll(synthetic(), 500e6, 0, QUIET, band=1)
    dll.tracking_round(63)
    assert [decision.code for decision in dll.run.decisions] == [63, 59, 61, 62]


def test_track_window_clipped_at_the_ends():
    table = synthetic()
    dll = Dll(table, 1e12 / table(0, 3), 0, QUIET)
    assert dll.tracking_round(1) == 3
    assert len(dll.run.decisions) == 4
    dll = Dll(table, 1e12 / (table(0, 127) + 1.0), 0, QUIET)
    assert dll.tracking_round(125) == 127
    assert len(dll.run.decisions) == 4


def test_track_bad_preset():
    with pytest.raises(ValueError):
        track_from_preset(synthetic(), 500e6, 128, 0)
    with pytest.raises(ValueError):
        cold_start(synthetic(), 0.0, 0)


def test_period_in_picoseconds():
    assert math.isclose(Dll(synthetic(), 500e6, 0).period, 2000.0)
