import math
from pathlib import Path

import pytest

import lock_search
from lock_search import PERIOD, band_rule, check_same_draw, operating_bias, search, smallest_late

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def recorder(answer):
    asked = []

    def probe(value):
        asked.append(value)
        return answer(value)
    return probe, asked


def line(base, step, band_ratio=1.12):
    """First-edge delay of a linear line whose bands stand band_ratio apart."""
    return lambda band, code: base * band_ratio ** band + step * code


def fake_first_edge(delay):
    runs = []

    def first_edge(env, points, name):
        runs.append((name, list(points)))
        return {point: delay(*point) for point in points}
    return first_edge, runs


# band rule

@pytest.mark.parametrize("early_bands, band", [
    ({0, 1, 2, 3}, 3),
    ({0, 1, 2}, 2),
    ({0, 1}, 1),
    ({0}, 0),
    (set(), 0),
])
def test_band_rule_picks_slowest_early_band(early_bands, band):
    probe, asked = recorder(lambda value: value in early_bands)
    assert band_rule(probe) == band
    assert len(asked) == 2
    assert asked[0] == 2


# bisection

@pytest.mark.parametrize("threshold", [1, 2, 17, 63, 64, 100, 126, 127])
def test_smallest_late_finds_threshold_in_seven_probes(threshold):
    probe, asked = recorder(lambda code: code >= threshold)
    assert smallest_late(probe) == threshold
    assert len(asked) == 7
    assert asked[0] == 63


def test_smallest_late_every_code_late_ends_at_zero():
    probe, asked = recorder(lambda code: True)
    assert smallest_late(probe) == 0
    assert 0 in asked


def test_smallest_late_no_code_late_ends_at_top_unprobed():
    probe, asked = recorder(lambda code: False)
    assert smallest_late(probe) == 127
    assert 127 not in asked


# search on a synthetic line

def test_search_known_answer():
    # band 1: 1.12 * 1.4 ns + 5 ps * code crosses 2 ns between codes 86 and 87
    delay = line(1.4e-9, 5 * PS)
    first_edge, runs = fake_first_edge(delay)
    point = search({}, first_edge)
    assert point.band == 1
    assert point.code == 87
    assert point.bracketed
    assert point.delays[(1, 86)] < PERIOD <= point.delays[(1, 87)]
    assert len(runs) == 9
    assert sum(len(points) for _, points in runs) == 10
    assert (1, 127) in runs[2][1]


def test_search_band_zero_when_every_band_late():
    first_edge, runs = fake_first_edge(line(1.505e-9, 10 * PS))
    point = search({}, first_edge)
    assert point.band == 0
    assert point.code == 50
    assert point.bracketed


def test_search_every_code_late_is_not_bracketed():
    first_edge, _ = fake_first_edge(line(2.1e-9, 1 * PS))
    point = search({}, first_edge)
    assert (point.band, point.code, point.bracketed) == (0, 0, False)


def test_search_no_code_late_is_not_bracketed():
    first_edge, _ = fake_first_edge(line(1.0e-9, 1 * PS, band_ratio=1.01))
    point = search({}, first_edge)
    assert (point.band, point.code, point.bracketed) == (3, 127, False)


def test_search_only_top_code_late_is_bracketed():
    first_edge, _ = fake_first_edge(lambda band, code: 2.5e-9 if code == 127 else 1.0e-9 + (band == 3) * 2e-9)
    point = search({}, first_edge)
    assert (point.band, point.code, point.bracketed) == (2, 127, True)


def test_search_tap_never_risen_reads_late():
    first_edge, _ = fake_first_edge(lambda band, code: math.inf if code >= 40 else 1.9e-9)
    point = search({}, first_edge)
    assert (point.band, point.code, point.bracketed) == (0, 40, True)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1e-9])
def test_search_rejects_garbled_delay(bad):
    first_edge, _ = fake_first_edge(lambda band, code: bad if code == 63 else 1.9e-9)
    with pytest.raises(ValueError):
        search({}, first_edge)


def test_search_rejects_missing_point():
    with pytest.raises(ValueError):
        search({}, lambda env, points, name: {})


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
    (folder / "probe2.log").write_text((CASES / "op_no_table.txt").read_text())
    (folder / "probe10.log").write_text((CASES / "op_two_tables.txt").read_text())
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
