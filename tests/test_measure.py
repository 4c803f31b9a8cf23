import numpy as np
import pytest

from measure import (crossings, duty_cycle, edge_move, edge_shift, read_wrdata, skew, static_error,
                     tap_phase, tap_spacing_error, tap_spacings)

PERIOD = 2e-9
PS = 1e-12


def clock(period, cycles, high, offset=0.0, edge=20e-12, step=5e-12):
    """Trapezoid clock from 0 to 1.8 V sampled every step, rising at offset + k*period."""
    corners_t = []
    corners_v = []
    for k in range(cycles):
        begin = offset + k * period
        corners_t += [begin, begin + edge, begin + high, begin + high + edge]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    t = np.arange(0.0, offset + cycles * period, step)
    return t, np.interp(t, corners_t, corners_v, left=0.0)


def write(path, text):
    path.write_text(text)
    return path


# read_wrdata

def test_wrdata_paired(tmp_path):
    path = write(tmp_path / "a.txt",
                 " 0.0e+00  1.0e+00  0.0e+00  -2.0e+00 \n"
                 " 1.0e-10  1.5e+00  1.0e-10  -2.5e+00 \n"
                 " 2.0e-10  1.7e+00  2.0e-10  -2.7e+00 \n")
    data = read_wrdata(path, ["v(a)", "v(b)"])
    t, v = data["v(a)"]
    assert t == pytest.approx([0, 1e-10, 2e-10])
    assert v == pytest.approx([1.0, 1.5, 1.7])
    assert data["v(b)"][1] == pytest.approx([-2.0, -2.5, -2.7])


def test_wrdata_single_scale_with_names(tmp_path):
    path = write(tmp_path / "a.txt",
                 " time            v(a)            v(b)            v(c)\n"
                 " 0.0e+00  1.0e+00  2.0e+00  3.0e+00 \n"
                 " 1.0e-10  4.0e+00  5.0e+00  6.0e+00 \n")
    data = read_wrdata(path, ["v(a)", "v(b)", "v(c)"])
    assert data["v(c)"][0] == pytest.approx([0, 1e-10])
    assert data["v(c)"][1] == pytest.approx([3.0, 6.0])
    assert data["v(a)"][1] == pytest.approx([1.0, 4.0])


def test_wrdata_paired_with_names(tmp_path):
    path = write(tmp_path / "a.txt",
                 " time  v(a)  time  v(b)\n"
                 " 0.0  1.0  0.0  2.0\n"
                 " 1.0  3.0  1.0  4.0\n")
    assert read_wrdata(path, ["v(a)", "v(b)"])["v(b)"][1] == pytest.approx([2.0, 4.0])


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    " time v(a) v(b)\n",
    " 0 1 0 2\n 1 3 1\n",
    " 0 1 0 2\n 1 3 1 4 5\n",
    " 0 1 0 2\n 1 x 1 4\n",
    " 0 1 0 2\n 1 nan 1 4\n",
    " 0\n 1\n",
    " 0 1 0 2 9\n 1 3 1 4 9\n",
    " 0 1 0 2\n 1 3 2 4\n",
    " 1 1 1 2\n 0 3 0 4\n",
    " time v(a) time v(c)\n 0 1 0 2\n",
])
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "a.txt", text), ["v(a)", "v(b)"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


# crossings

def test_crossings_rise_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    assert crossings(t, v, 0.25, "both") == pytest.approx([0.25, 2.75])
    assert crossings(t, v, 0.25).size == 1


def test_crossings_of_clock():
    t, v = clock(PERIOD, 4, 0.9e-9, offset=0.3e-9)
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")
    assert rise == pytest.approx(0.3e-9 + 10 * PS + PERIOD * np.arange(4), abs=1e-15)
    assert fall == pytest.approx(0.3e-9 + 0.9e-9 + 10 * PS + PERIOD * np.arange(4), abs=1e-15)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_repeated_time_point():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.0])


def test_crossings_none():
    assert crossings([0, 1, 2], [0, 0.1, 0], 0.9).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([], [], "rise"),
    ([0, 1, 0.5], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
    (None, [0, 1], "rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


# tap_phase

def test_tap_phase_definition():
    ref = PERIOD * np.arange(6)
    tap = ref[:-1] + 0.3 * PERIOD
    tap = np.concatenate([[-0.2 * PERIOD], tap, [ref[-1] + 0.1 * PERIOD]])
    phase = tap_phase(ref, tap, PERIOD)
    assert phase == pytest.approx(np.full(5, 0.3 * PERIOD), abs=1e-15)


def test_tap_phase_near_a_period():
    ref = PERIOD * np.arange(5)
    tap = ref[:-1] + PERIOD - 3 * PS
    assert tap_phase(ref, tap, PERIOD) == pytest.approx(np.full(4, PERIOD - 3 * PS), abs=1e-15)
    tap = ref[1:] + 3 * PS
    assert tap_phase(ref, tap[:-1], PERIOD) == pytest.approx(np.full(3, 3 * PS), abs=1e-15)


@pytest.mark.parametrize("ref, tap, period", [
    (np.delete(PERIOD * np.arange(6), 3), PERIOD * np.arange(5) + 0.1e-9, PERIOD),
    (PERIOD * np.arange(6), [], PERIOD),
    ([], [0.1e-9], PERIOD),
    (PERIOD * np.arange(6), [20e-9], PERIOD),
    (PERIOD * np.arange(6), [0.1e-9, np.nan], PERIOD),
    (PERIOD * np.arange(6), [0.5e-9, 0.1e-9], PERIOD),
    (PERIOD * np.arange(6), [0.1e-9], 0.0),
    (PERIOD * np.arange(6), [0.1e-9], 2 * PERIOD),
])
def test_tap_phase_bad_input(ref, tap, period):
    with pytest.raises(ValueError):
        tap_phase(ref, tap, period)


# static_error

def test_static_error_sign_and_size():
    tap0 = 0.25e-9 + PERIOD * np.arange(20)
    tap8 = tap0[:-1] + PERIOD + 7 * PS
    mean, errors = static_error(tap0, tap8, PERIOD, 10e-9)
    assert mean == pytest.approx(7 * PS, abs=1e-16)
    assert errors.size == np.sum(tap8 >= 10e-9)

    tap8 = tap0[:-1] + PERIOD - 5 * PS
    mean, _ = static_error(tap0, tap8, PERIOD, 10e-9)
    assert mean == pytest.approx(-5 * PS, abs=1e-16)


def test_static_error_matches_by_time_not_index():
    tap0 = 0.25e-9 + PERIOD * np.arange(20)
    # tap 8 starts late, as from a line that was empty at first
    tap8 = tap0[3:] + PERIOD + 4 * PS
    mean, errors = static_error(tap0, tap8, PERIOD, 0.0)
    assert mean == pytest.approx(4 * PS, abs=1e-16)
    assert errors.size == tap8.size


def test_static_error_per_cycle():
    tap0 = 0.25e-9 + PERIOD * np.arange(6)
    offsets = np.array([2, -4, 9, 1, 0]) * PS
    tap8 = tap0[:-1] + PERIOD + offsets
    mean, errors = static_error(tap0, tap8, PERIOD, 0.0)
    assert errors == pytest.approx(offsets, abs=1e-16)
    assert mean == pytest.approx(1.6 * PS, abs=1e-16)


def test_static_error_start_excludes_settling():
    tap0 = 0.25e-9 + PERIOD * np.arange(20)
    tap8 = tap0[:-1] + PERIOD + np.where(np.arange(19) < 8, 60 * PS, 3 * PS)
    mean, _ = static_error(tap0, tap8, PERIOD, tap8[8] - 1e-12)
    assert mean == pytest.approx(3 * PS, abs=1e-16)


@pytest.mark.parametrize("drop0, drop8, start", [
    (7, None, 0.0),
    (None, 7, 0.0),
    (None, None, 100e-9),
])
def test_static_error_missing_edges(drop0, drop8, start):
    tap0 = 0.25e-9 + PERIOD * np.arange(20)
    tap8 = tap0[:-1] + PERIOD
    if drop0 is not None:
        tap0 = np.delete(tap0, drop0)
    if drop8 is not None:
        tap8 = np.delete(tap8, drop8)
    with pytest.raises(ValueError):
        static_error(tap0, tap8, PERIOD, start)


@pytest.mark.parametrize("tap0, tap8", [
    ([], [2.25e-9]),
    ([0.25e-9], []),
    ([0.25e-9, np.nan], [2.25e-9]),
    ([2.25e-9, 0.25e-9], [4.25e-9]),
    (None, [2.25e-9]),
])
def test_static_error_garbled(tap0, tap8):
    with pytest.raises(ValueError):
        static_error(tap0, tap8, PERIOD, 0.0)


# duty_cycle

def test_duty_cycle_known():
    t, v = clock(PERIOD, 6, 0.9e-9)
    duties, worst = duty_cycle(t, v, 0.9, 0.0)
    assert duties == pytest.approx(np.full(5, 45.0), abs=1e-3)
    assert worst == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("highs, expected", [
    ((0.94e-9, 1.08e-9), 4.0),
    ((1.08e-9, 0.94e-9), 4.0),
    ((0.92e-9, 1.06e-9), 4.0),
    ((1.06e-9, 0.92e-9), 4.0),
])
def test_duty_cycle_worst_either_order(highs, expected):
    first_t, first_v = clock(PERIOD, 1, highs[0])
    second_t, second_v = clock(PERIOD, 2, highs[1], offset=PERIOD)
    t = np.arange(0.0, 3 * PERIOD, 5e-12)
    v = np.where(t < PERIOD, np.interp(t, first_t, first_v), np.interp(t, second_t, second_v))
    duties, worst = duty_cycle(t, v, 0.9, 0.0)
    assert duties == pytest.approx([50 * highs[0] / 1e-9, 50 * highs[1] / 1e-9], abs=1e-3)
    assert worst == pytest.approx(expected, abs=1e-3)


def test_duty_cycle_after_start():
    t, v = clock(PERIOD, 6, 0.9e-9)
    v = np.where(t < PERIOD, np.where(t < 0.2e-9, 0.0, 1.8), v)
    assert duty_cycle(t, v, 0.9, 1.5e-9)[1] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("t, v, start", [
    (np.arange(0, 4e-9, 1e-11), np.zeros(400), 0.0),
    (*clock(PERIOD, 1, 0.9e-9), 0.0),
    (*clock(PERIOD, 6, 0.9e-9), 20e-9),
    ([], [], 0.0),
    ([0, 1e-9, 2e-9], [0, np.nan, 0], 0.0),
])
def test_duty_cycle_bad_input(t, v, start):
    with pytest.raises(ValueError):
        duty_cycle(t, v, 0.9, start)


# tap_spacing_error

def line_taps(offsets, cycles=10, base=0.25e-9):
    """Edges of taps 0..len(offsets)-1, tap k at k*period/8 plus its offset."""
    return [base + k * PERIOD / 8 + offset + PERIOD * np.arange(cycles) for k, offset in enumerate(offsets)]


def test_tap_spacing_ideal():
    assert tap_spacing_error(line_taps([0] * 9), PERIOD, 4e-9) == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("offsets, expected", [
    ([0, 0, 0, 7, 7, 7, 3, 3, 3], 7),
    ([0, 0, 0, 4, 4, 4, -3, -3, -3], 7),
    ([0, 0, 0, -7, -7, -7, -3, -3, -3], 7),
    ([0, 0, 0, -4, -4, -4, 3, 3, 3], 7),
    ([0, 5, 0, 0, 0, 0, 0, 0, 0], 5),
    ([0, 0, 0, 0, 0, 0, 0, 0, 11], 11),
])
def test_tap_spacing_worst_either_order(offsets, expected):
    taps = line_taps(np.array(offsets) * PS)
    assert tap_spacing_error(taps, PERIOD, 4e-9) == pytest.approx(expected * PS, abs=1e-16)


def test_tap_spacing_excludes_settling():
    taps = line_taps([0] * 9)
    taps[8] = taps[8] + np.where(np.arange(10) < 3, 40 * PS, 2 * PS)
    assert tap_spacing_error(taps, PERIOD, taps[8][3] - 1e-12) == pytest.approx(2 * PS, abs=1e-16)


@pytest.mark.parametrize("change", ["missing", "empty", "nan", "one tap", "late start", "none"])
def test_tap_spacing_bad_input(change):
    taps = line_taps([0] * 9)
    if change == "missing":
        taps[4] = np.delete(taps[4], 5)
    elif change == "empty":
        taps[2] = np.array([])
    elif change == "nan":
        taps[6][3] = np.nan
    elif change == "one tap":
        taps = taps[:1]
    elif change == "none":
        taps[3] = None
    start = 100e-9 if change == "late start" else 4e-9
    with pytest.raises(ValueError):
        tap_spacing_error(taps, PERIOD, start)


def test_tap_spacings_per_pair():
    taps = line_taps(np.array([0, 0, 0, 7, 7, 7, 3, 3, 3]) * PS)
    spacings = tap_spacings(taps, PERIOD, 4e-9)
    assert spacings.shape == (9, 8)
    assert spacings[0] == pytest.approx(np.array([250, 250, 257, 250, 250, 246, 250, 250]) * PS, abs=1e-16)
    assert np.ptp(spacings, axis=0) == pytest.approx(np.zeros(8), abs=1e-16)


def test_tap_spacings_short_first_pair():
    taps = line_taps(np.array([100, 0, 0, 0, 0, 0, 0, 0, 0]) * PS)
    spacings = tap_spacings(taps, PERIOD, 4e-9)
    assert spacings[:, 0] == pytest.approx(np.full(9, 150 * PS), abs=1e-16)
    assert spacings[:, 1:] == pytest.approx(np.full((9, 7), 250 * PS), abs=1e-16)
    assert tap_spacing_error(taps, PERIOD, 4e-9) == pytest.approx(100 * PS, abs=1e-16)


def test_tap_spacings_one_row_a_timed_cycle():
    taps = line_taps([0] * 9)
    taps[8] = taps[8] + np.where(np.arange(10) == 6, 9 * PS, 0.0)
    spacings = tap_spacings(taps, PERIOD, taps[8][4] - 1e-12)
    assert spacings.shape == (6, 8)
    assert spacings[2, 7] == pytest.approx(259 * PS, abs=1e-16)
    assert spacings[[0, 1, 3, 4, 5], 7] == pytest.approx(np.full(5, 250 * PS), abs=1e-16)


# skew

def lanes(offsets, cycles=10):
    return [0.5e-9 + offset + PERIOD * np.arange(cycles) for offset in offsets]


@pytest.mark.parametrize("offsets, expected", [
    ([0, 12, -9, 3], 21),
    ([3, -9, 12, 0], 21),
    ([-9, 0, 3, 12], 21),
    ([0, 0, 0, 0], 0),
    ([0, 25], 25),
    ([25, 0], 25),
])
def test_skew_known(offsets, expected):
    assert skew(lanes(np.array(offsets) * PS), 2e-9) == pytest.approx(expected * PS, abs=1e-16)


def test_skew_worst_cycle_either_order():
    for late_cycle, small_cycle in ((2, 6), (6, 2)):
        edges = lanes([0, 0, 0, 0])
        edges[1][late_cycle] += 17 * PS
        edges[2][small_cycle] -= 6 * PS
        assert skew(edges, 0.0) == pytest.approx(17 * PS, abs=1e-16)


def test_skew_lane_ending_early_is_not_a_miss():
    edges = lanes([0, 20 * PS, 0, 0])
    edges[1] = edges[1][:-1]
    assert skew(edges, 0.0) == pytest.approx(20 * PS, abs=1e-16)


@pytest.mark.parametrize("change", ["missing", "empty", "nan", "one lane", "late start", "extra"])
def test_skew_bad_input(change):
    edges = lanes([0, 5 * PS, 0, 0])
    if change == "missing":
        edges[2] = np.delete(edges[2], 4)
    elif change == "empty":
        edges[3] = np.array([])
    elif change == "nan":
        edges[1][2] = np.nan
    elif change == "one lane":
        edges = edges[:1]
    elif change == "extra":
        edges[3] = np.sort(np.append(edges[3], edges[3][4] + 0.3e-9))
    start = 100e-9 if change == "late start" else 0.0
    with pytest.raises(ValueError):
        skew(edges, start)


# edge_move

def test_edge_move_one_step():
    edges = np.arange(10) * PERIOD
    edges[5:] += 8 * PS
    assert edge_move(edges, PERIOD, 0.0) == pytest.approx(8 * PS)


@pytest.mark.parametrize("moves, expected", [((3, -12), 12), ((-12, 3), 12), ((5, 0), 5)])
def test_edge_move_worst_either_order(moves, expected):
    edges = np.arange(12) * PERIOD
    edges[4] += moves[0] * PS
    edges[8] += moves[1] * PS
    assert edge_move(edges, PERIOD, 0.0) == pytest.approx(expected * PS)


def test_edge_move_glitch_counts_both_ways():
    edges = np.arange(10) * PERIOD
    edges[6] -= 40 * PS
    assert edge_move(edges, PERIOD, 0.0) == pytest.approx(40 * PS)


def test_edge_move_excludes_settling():
    edges = np.arange(10) * PERIOD
    edges[1] += 100 * PS
    assert edge_move(edges, PERIOD, 1.5 * PERIOD) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("change", ["drop", "extra", "short", "nan", "none", "period"])
def test_edge_move_bad_input(change):
    edges = np.arange(10) * PERIOD
    period, start = PERIOD, 0.0
    if change == "drop":
        edges = np.delete(edges, 5)
    elif change == "extra":
        edges = np.sort(np.append(edges, 5.3 * PERIOD))
    elif change == "short":
        start = 8.5 * PERIOD
    elif change == "nan":
        edges[3] = np.nan
    elif change == "none":
        edges = None
    else:
        period = -PERIOD
    with pytest.raises(ValueError):
        edge_move(edges, period, start)


# edge_shift

def test_edge_shift_known():
    edges = 0.6e-9 + np.arange(6) * PERIOD
    assert edge_shift(edges, edges + 0.05 * PS, PERIOD, 0.0) == pytest.approx(0.05 * PS, abs=1e-18)
    assert edge_shift(edges, edges - 0.05 * PS, PERIOD, 0.0) == pytest.approx(0.05 * PS, abs=1e-18)
    assert edge_shift(edges, edges, PERIOD, 0.0) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("moves, expected", [((0.3, -1.2), 1.2), ((-1.2, 0.3), 1.2), ((2.0, 0.0), 2.0)])
def test_edge_shift_worst_either_order(moves, expected):
    edges = 0.6e-9 + np.arange(6) * PERIOD
    moved = edges.copy()
    moved[2] += moves[0] * PS
    moved[4] += moves[1] * PS
    assert edge_shift(edges, moved, PERIOD, 0.0) == pytest.approx(expected * PS, abs=1e-18)
    assert edge_shift(moved, edges, PERIOD, 0.0) == pytest.approx(expected * PS, abs=1e-18)


def test_edge_shift_excludes_settling():
    edges = 0.6e-9 + np.arange(6) * PERIOD
    moved = edges.copy()
    moved[1] += 30 * PS
    moved[3] += 0.02 * PS
    assert edge_shift(edges, moved, PERIOD, 3 * PERIOD) == pytest.approx(0.02 * PS, abs=1e-18)


@pytest.mark.parametrize("change", ["drop", "extra", "far", "late start", "nan", "none", "period"])
def test_edge_shift_bad_input(change):
    edges = 0.6e-9 + np.arange(6) * PERIOD
    moved = edges.copy()
    period, start = PERIOD, 0.0
    if change == "drop":
        moved = np.delete(moved, 3)
    elif change == "extra":
        moved = np.sort(np.append(moved, edges[3] + 0.1 * PERIOD))
    elif change == "far":
        moved[2] += 0.3 * PERIOD
    elif change == "late start":
        start = 20e-9
    elif change == "nan":
        moved[1] = np.nan
    elif change == "none":
        moved = None
    else:
        period = 0.0
    with pytest.raises(ValueError):
        edge_shift(edges, moved, period, start)
