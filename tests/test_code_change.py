import math

import numpy as np

import pytest

from code_change import settle_error, settle_plans, settle_times

PS = 1e-12


def plans():
    return {"settle_0_127": (0, 127, 0), "settle_0": (0, 0, 0), "settle_127": (127, 127, 127)}


def delays(changed_127=3000.0, changed_0=1750.0):
    return {"settle_0_127": [1750.0 * PS, changed_127 * PS, changed_0 * PS],
            "settle_0": [1750.0 * PS, 1751.0 * PS, 1752.0 * PS],
            "settle_127": [3001.0 * PS, 3002.0 * PS, 3003.0 * PS]}


# settle_error

def test_settle_error_compares_the_same_launch():
    worst, rows = settle_error(delays(3002.5, 1752.0), plans())
    assert worst == pytest.approx(0.5 * PS)
    assert [(before, after) for before, after, _, _ in rows] == [(0, 127), (127, 0)]


@pytest.mark.parametrize("changed, expected", [((3004.0, 1751.0), 2.0), ((3002.5, 1755.0), 3.0)])
def test_settle_error_takes_the_worst_in_either_launch(changed, expected):
    worst, _ = settle_error(delays(*changed), plans())
    assert worst == pytest.approx(expected * PS)


def test_settle_error_counts_a_fast_edge():
    worst, _ = settle_error(delays(2990.0, 1752.0), plans())
    assert worst == pytest.approx(12.0 * PS)


@pytest.mark.parametrize("change", ["no held deck", "short", "nan", "negative", "other launches"])
def test_settle_error_rejects_bad_input(change):
    table, schedule = delays(), plans()
    if change == "no held deck":
        del table["settle_127"]
        del schedule["settle_127"]
    elif change == "short":
        table["settle_0"] = table["settle_0"][:2]
    elif change == "nan":
        table["settle_0_127"][1] = math.nan
    elif change == "negative":
        table["settle_127"][1] = -3000.0 * PS
    else:
        schedule["settle_127"] = (127, 127)
        table["settle_127"] = table["settle_127"][:2]
    with pytest.raises(ValueError):
        settle_error(table, schedule)


# launch plans

def test_settle_plans_hold_every_code():
    schedule = settle_plans()
    for name, codes in schedule.items():
        for code in codes:
            assert schedule[f"settle_{code}"] == (code,) * len(codes)


def test_settle_times_change_one_logic_cycle_before_launch():
    edges, changes = settle_times((63, 64, 63))
    launches = edges[::2]
    assert len(launches) == 3
    for (time, code, _), launch, after in zip(changes[1:], launches[1:], (64, 63)):
        assert code == after
        assert launch - time == pytest.approx(16e-9)
    assert changes[0][:2] == (0, 63)
    assert all(fall - rise == pytest.approx(5e-9) for rise, fall in zip(edges[::2], edges[1::2]))


# live replica code change

from code_change import LAST_BIT, MOVE_CODES, PERIOD, TAPS, move_figure, move_times  # noqa: E402

VDD = 1.8
UNIT = {63: 220 * PS, 64: 221 * PS}


def square(time, rises, width=20 * PS):
    """A 0 to VDD wave with the given rising edges, high for half a period."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise - width / 2, rise + width / 2, rise + PERIOD / 2 - width / 2, rise + PERIOD / 2 + width / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return time, np.interp(time, points, levels)


def steps(time, changes, width=20 * PS):
    """A level wave that moves to each (time, level) in turn."""
    points, levels = [0.0], [changes[0][1]]
    for at, level in changes[1:]:
        points += [at - width / 2, at + width / 2]
        levels += [levels[-1], level]
    return time, np.interp(time, points, levels)


def move_waves(glitch=0.0, skip_bit=False, skip_load=False):
    events = move_times()
    stop = events[-1][0] + 17.5e-9
    time = np.arange(0.0, stop, 2 * PS)
    loads = [(0.0, 0.0), (4e-9, VDD), (8e-9, 0.0)]
    codes = [(0.0, MOVE_CODES[0])]
    for change, rise, fall, code, _ in events:
        loads += [(rise + 2.5e-9, VDD), (fall + 2.5e-9, 0.0)]
        codes.append((rise + 3e-9, code))
    if skip_load:
        loads = loads[:-2]
    starts = np.arange(0.3e-9, stop - 4e-9, PERIOD)
    waves = {}
    for index, tap in enumerate(TAPS):
        rises = []
        for start in starts:
            code = [code for at, code in codes if at <= start][-1]
            edge = start + index * UNIT[code]
            if index == 8 and abs(start - (codes[3][0] + PERIOD)) < PERIOD / 2:
                edge -= glitch
            rises.append(edge)
        waves[f"v(r{tap})"] = square(time, rises)
    waves["v(rload)"] = steps(time, loads)
    bits = [(0.0, 0.0)] + [(at + 1e-9, VDD * ((code >> 6) & 1)) for at, code in codes[1:]]
    if skip_bit:
        bits = bits[:-1]
    waves[f"v({LAST_BIT})"] = steps(time, bits)
    return waves


def test_move_figure_step_only():
    figure = move_figure(move_waves(), VDD)
    assert figure["step"] == pytest.approx(8 * PS, abs=0.3 * PS)
    assert figure["edge_move"] == pytest.approx(8 * PS, abs=0.3 * PS)


def test_move_figure_counts_a_glitch():
    figure = move_figure(move_waves(glitch=30 * PS), VDD)
    assert figure["edge_move"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert figure["step"] == pytest.approx(8 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("change", ["skip_bit", "skip_load"])
def test_move_figure_rejects_a_lost_move(change):
    with pytest.raises(RuntimeError):
        move_figure(move_waves(**{change: True}), VDD)
