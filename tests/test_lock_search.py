import itertools
import math
import shutil
from pathlib import Path

import pytest

import dll_model
import lock_search
import spice
from lock_search import PERIOD, check_same_draw, find_lock, operating_bias, run_delay

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def banded(delay, ratio=1.12):
    """Band 1 delays by code from delay (ps), and the other bands one ratio a band apart."""
    return lambda band, code: delay(code) * ratio ** (band - 1) * PS


def smallest_late(first_edge):
    """The answer by running every code of the band that the logic's two probes pick."""
    band = 3 if first_edge(2, 54) < PERIOD else 1
    band = band if first_edge(band, 54) < PERIOD else band - 1
    late = [code for code in range(128) if first_edge(band, code) >= PERIOD]
    return band, late[0] if late else 127


def searched(first_edge):
    point = find_lock(first_edge)
    assert (point.band, point.code) == smallest_late(first_edge)
    return point


def codes_run(point):
    return [(band, code) for band, code, _ in point.runs]


# prediction and confirmation

def test_linear_line_is_found_in_five_runs():
    point = searched(banded(lambda code: 1945.0 + 8.5 * (code - 54)))
    assert (point.band, point.code, point.bracketed) == (1, 61, True)
    assert codes_run(point) == [(2, 54), (1, 54), (1, 127), (1, 61), (1, 60)]
    assert point.delays[(1, 61)] == pytest.approx(2004.5 * PS)
    assert point.band_delays() == {code: delay for (band, code), delay in point.delays.items() if band == 1}


def test_every_run_is_listed_once_in_order():
    point = searched(banded(lambda code: 1945.0 + 8.5 * (code - 54)))
    assert len(point.runs) == len(set(codes_run(point))) == 5
    assert point.runs[2] == (1, 127, pytest.approx((1945.0 + 8.5 * 73) * PS))


def test_convex_line_misses_low_and_takes_the_next_code():
    # the chord lies above a convex line, so the first prediction reads early
    point = searched(banded(lambda code: 1945.0 + 8 * (code - 54) + 0.02 * (code - 54) ** 2))
    assert point.code == 61 and point.bracketed
    assert codes_run(point)[3] == (1, 60) and point.runs[3][2] < PERIOD
    assert len(point.runs) == 5


def test_concave_line_misses_high_and_steps_down():
    # the chord lies below a concave line, so the first prediction and the code below both read late
    point = searched(banded(lambda code: 1945.0 + 8 * (code - 54) - 0.005 * (code - 54) ** 2))
    assert point.code == 61 and point.bracketed
    assert codes_run(point)[3:5] == [(1, 62), (1, 61)]
    assert point.runs[4][2] >= PERIOD
    assert len(point.runs) == 6


def test_two_misses_end_in_bisection():
    point = searched(banded(lambda code: 1945.0 + 8 * (code - 54) - 0.02 * (code - 54) ** 2))
    assert point.code == 61 and point.bracketed
    assert len(point.runs) == 9


def test_non_monotonic_step_ends_in_bisection():
    # a carry 6 ps down between codes 63 and 64 that the first prediction lands on
    def delay(code):
        return 1945.0 + 8 * (code - 54) if code < 64 else 2011.0 + 5.5 * (code - 64)

    point = searched(banded(delay))
    assert point.code == 61 and point.bracketed
    assert codes_run(point)[3:5] == [(1, 64), (1, 63)]
    assert point.runs[3][2] < point.runs[4][2]
    assert len(point.runs) == 8


def test_far_end_without_an_edge_ends_in_bisection():
    point = searched(banded(lambda code: math.inf if code > 100 else 1945.0 + 8 * (code - 54)))
    assert point.code == 61 and point.bracketed
    assert point.runs[2][:2] == (1, 127) and math.isinf(point.runs[2][2])
    assert (1, 127) not in point.delays


def test_band_zero_below_the_probe_code_predicts_from_code_zero():
    point = searched(lambda band, code: (1700 + 8 * code + 300 * band) * PS)
    assert (point.band, point.code, point.bracketed) == (0, 38, True)
    assert codes_run(point) == [(2, 54), (1, 54), (0, 54), (0, 0), (0, 38), (0, 37)]


# no code of one period in reach

def test_every_code_early():
    point = searched(lambda band, code: (900 + 3 * code + 100 * band) * PS)
    assert (point.band, point.code, point.bracketed) == (3, 127, False)
    assert codes_run(point) == [(2, 54), (3, 54), (3, 127)]


def test_every_code_late():
    point = searched(lambda band, code: (2100 + 3 * code + 100 * band) * PS)
    assert (point.band, point.code, point.bracketed) == (0, 0, False)
    assert codes_run(point) == [(2, 54), (1, 54), (0, 54), (0, 0)]


def test_one_period_exactly_reads_late():
    point = searched(banded(lambda code: 2000.0 + 8 * (code - 61)))
    assert point.code == 61


# band rule

@pytest.mark.parametrize("early", list(itertools.product([False, True], repeat=4)))
def test_band_rule_matches_the_model(early):
    def first_edge(band, code):
        return (1990.0 if early[band] else 2010.0) * PS

    model = dll_model.pick_band(lambda band, code: first_edge(band, code) / PS, 500e6, probe_code=54)
    assert lock_search.pick_band(lock_search.Runs(first_edge)) == model


@pytest.mark.parametrize("delay", [float("nan"), 0.0, -1e-9])
def test_runs_refuse_a_bad_delay(delay):
    runs = lock_search.Runs(lambda band, code: delay)
    with pytest.raises(ValueError):
        runs(1, 54)


def test_runs_refuse_a_code_out_of_range():
    runs = lock_search.Runs(lambda band, code: 2e-9)
    with pytest.raises(ValueError):
        runs(1, 128)
    with pytest.raises(ValueError):
        runs(4, 54)


# one run's delay from its waveforms and log

def test_run_delay_known():
    delay = run_delay(CASES / "first_edge_run.txt", (CASES / "first_edge_run_log.txt").read_text(), 1.8)
    assert delay == pytest.approx(1.5e-9, abs=1e-15)


def test_run_delay_at_the_run_limit():
    assert math.isinf(run_delay(CASES / "first_edge_limit.txt", (CASES / "first_edge_limit_log.txt").read_text(), 1.8))


@pytest.mark.parametrize("waves, log", [
    ("missing.txt", "first_edge_run_log.txt"),
    ("first_edge_garbled.txt", "first_edge_run_log.txt"),
    ("first_edge_run.txt", "first_edge_no_first_log.txt"),
    ("first_edge_run.txt", "first_edge_moved_log.txt"),
    ("first_edge_run.txt", "first_edge_fatal_log.txt"),
    ("first_edge_run.txt", "first_edge_limit_log.txt"),
    ("first_edge_limit.txt", "first_edge_run_log.txt"),
])
def test_run_delay_refuses_bad_input(waves, log):
    with pytest.raises((ValueError, spice.SimulationError)):
        run_delay(CASES / waves, (CASES / log).read_text(), 1.8)


def test_run_delay_refuses_an_empty_log():
    with pytest.raises(spice.SimulationError):
        run_delay(CASES / "first_edge_run.txt", "", 1.8)


# ngspice on a pipe

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_session_runs_batches_in_turn(tmp_path):
    with lock_search.Session((CASES / "rc_pipe.sp").read_text(), tmp_path, "rc") as session:
        times = []
        for level in (0.3, 0.6):
            text = session.send([f"stop when v(b) > {level}", "tran 1p 6n",
                                 f"meas tran cross when v(b)={level} rise=1", "destroy all", "delete all"])
            times.append(spice.parse_measures(text)["cross"])
        session.close()
    # the middle of the 10 ps input ramp plus 1 ns times -ln(1 - level)
    assert times[0] == pytest.approx(1.005e-9 - 1e-9 * math.log(0.7), abs=1e-12)
    assert times[1] == pytest.approx(1.005e-9 - 1e-9 * math.log(0.4), abs=1e-12)
    assert session.processor > 0


@needs_ngspice
def test_session_fails_when_ngspice_quits(tmp_path):
    with pytest.raises(spice.SimulationError):
        with lock_search.Session((CASES / "rc_pipe.sp").read_text(), tmp_path, "rc") as session:
            session.send(["quit"])


# same draw in every deck of a sample

def test_operating_bias_takes_last_table():
    assert operating_bias(CASES / "op_two_tables.txt") == pytest.approx(1.14766)


@pytest.mark.parametrize("name", ["op_no_table.txt", "op_no_vbn.txt", "op_garbled_vbn.txt", "missing.txt"])
def test_operating_bias_rejects_bad_log(name):
    with pytest.raises(ValueError):
        operating_bias(CASES / name)


def test_same_draw_check(tmp_path):
    folder = tmp_path / "line"
    folder.mkdir()
    (folder / "search.log").write_text((CASES / "op_two_tables.txt").read_text())
    env = {"dir": tmp_path}
    check_same_draw(env, 1.14766 + 0.5e-3)
    check_same_draw(env, 1.14766 - 0.5e-3)
    with pytest.raises(ValueError):
        check_same_draw(env, 1.14766 + 2e-3)
    with pytest.raises(ValueError):
        check_same_draw(env, 1.14766 - 2e-3)
    with pytest.raises(ValueError):
        check_same_draw({"dir": tmp_path / "none"}, 1.14766)


def test_deck_order_of_the_lock_search():
    lines = lock_search.shared_instances() + lock_search.main_line_instances("0", "vdd")
    assert [text.split()[0] for text in lines[:3]] == ["xbuf", "xbias", "xline"]
    assert lines[0].endswith("ref_buf") and lines[1].endswith("bias_gen") and lines[2].endswith("line")
    assert [text.split()[0] for text in lines[3:]] == [f"xload{tap}" for tap in range(9)]


def test_search_deck_keeps_the_instance_order():
    env = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.8}
    deck = lock_search.search_deck(env)
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("x")]
    assert instances == ["xbuf", "xbias", "xline"] + [f"xload{tap}" for tap in range(9)]
    assert ".options method=trap klu" in deck
