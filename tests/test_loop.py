import re

import numpy as np
import pytest

import loop
import spice
from loop import (FREQUENCY_STEP, HOLD_CYCLES, MARGIN_CYCLES, RECORD_CYCLES, SAVED, STEP_CYCLE, alternation, corrected,
                  decision_codes, decision_deck, decision_delays, decisions, fitted_cells, model_settling, off_table,
                  reference_edges, run_length, settled_error, settling_figures, settling_time, stepped_reference,
                  table_lock_code, table_margin)

PERIOD = 2e-9
PS = 1e-12
EDGES = reference_edges(2.39e-6)


def edges(cycles, swing=0.0, trend=0.0):
    """Rising edges whose periods alternate by +-swing around PERIOD and grow by trend a cycle."""
    periods = PERIOD + swing * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0) + trend * np.arange(cycles)
    return np.concatenate([[0.0], np.cumsum(periods)])


# alternation

def test_alternation_known():
    assert alternation(edges(16, 0.55 * PS)) == pytest.approx(0.55 * PS, rel=1e-6)


def test_alternation_either_phase():
    assert alternation(edges(16, -0.55 * PS)) == pytest.approx(0.55 * PS, rel=1e-6)
    assert alternation(edges(17, 0.55 * PS)[1:]) == pytest.approx(0.55 * PS, rel=1e-6)


def test_alternation_ignores_drift():
    assert alternation(edges(16, 0.0, 0.1 * PS)) == pytest.approx(0.0, abs=1e-18)
    assert alternation(edges(16, 0.3 * PS, 0.1 * PS)) == pytest.approx(0.3 * PS, rel=1e-6)


def test_alternation_bad_input():
    with pytest.raises(ValueError):
        alternation([0.0, 2e-9, 4e-9])
    with pytest.raises(ValueError):
        alternation([0.0, 2e-9, 1e-9, 6e-9])
    with pytest.raises(ValueError):
        alternation([0.0, 2e-9, np.nan, 6e-9, 8e-9])


# settled_error

def test_settled_error_known():
    errors = -2.0 + 0.1 * np.arange(20)
    mean, drift = settled_error(errors, 16)
    assert mean == pytest.approx(-2.0 + 0.1 * 11.5)
    assert drift == pytest.approx(0.1)


def test_settled_error_drift_either_sign():
    rising = 0.06 * np.arange(16)
    assert settled_error(rising, 16)[1] == pytest.approx(0.06)
    assert settled_error(-rising, 16)[1] == pytest.approx(0.06)


def test_settled_error_uses_the_last_cycles():
    errors = np.concatenate([np.linspace(-9, -3, 10), np.full(16, -2.5)])
    mean, drift = settled_error(errors, 16)
    assert mean == pytest.approx(-2.5)
    assert drift == pytest.approx(0.0, abs=1e-12)


def test_settled_error_bad_input():
    with pytest.raises(ValueError):
        settled_error(np.zeros(10), 16)
    with pytest.raises(ValueError):
        settled_error(np.array([0.0] * 15 + [np.nan]), 16)
    with pytest.raises(ValueError):
        settled_error(None, 16)


# settling_time

def test_settling_time_known():
    times = np.arange(0, 1000, 8)
    codes = np.where(times < 600, 28, np.where(times < 700, 26, 25))
    assert settling_time(times, codes, 352, 1000, 96) == pytest.approx(704 - 352)


def test_settling_time_not_held():
    times = np.arange(0, 1000, 8)
    codes = np.where(times < 960, 28, 25)
    assert np.isnan(settling_time(times, codes, 352, 1000, 96))


def test_settling_time_no_change():
    times = np.arange(0, 1000, 8)
    assert np.isnan(settling_time(times, np.full(times.size, 28), 352, 1000, 96))


def test_settling_time_ignores_changes_before_the_step():
    times = np.arange(0, 1000, 8)
    codes = np.where(times < 200, 31, np.where(times < 500, 28, 25))
    assert settling_time(times, codes, 352, 1000, 96) == pytest.approx(504 - 352)


def test_settling_time_bad_input():
    with pytest.raises(ValueError):
        settling_time([0, 8, 4], [1, 1, 1], 2, 10, 1)
    with pytest.raises(ValueError):
        settling_time([0, 8], [1], 2, 10, 1)
    with pytest.raises(ValueError):
        settling_time([0, 8, 16], [1, 1, 2], 20, 30, 1)


# table lock code and decision codes

def stepped_grid():
    """8 ps a code from 1540 ps: codes 53 (1964) and 58 (2004) are the first at or above the two periods."""
    return 1540.0 + 8.0 * np.arange(128)


def test_table_lock_code_known():
    assert table_lock_code(stepped_grid(), PERIOD) == 58
    assert table_lock_code(stepped_grid(), PERIOD / (1 + FREQUENCY_STEP)) == 53


def test_table_lock_code_either_side_of_the_period():
    grid = stepped_grid()
    grid[57] = 1999.99
    assert table_lock_code(grid, PERIOD) == 58
    grid[57] = 2000.01
    assert table_lock_code(grid, PERIOD) == 57


def test_table_lock_code_out_of_reach():
    assert table_lock_code(np.full(128, 1500.0), PERIOD) == 127


def test_table_lock_code_bad_input():
    with pytest.raises(ValueError):
        table_lock_code(stepped_grid()[:100], PERIOD)
    grid = stepped_grid()
    grid[3] = np.nan
    with pytest.raises(ValueError):
        table_lock_code(grid, PERIOD)


def test_decision_codes_known():
    assert decision_codes(stepped_grid()) == [52, 53, 57, 58]


def test_decision_codes_shared_and_clipped():
    # one code a period: both lock points fall on code 1, and code 0 is its only neighbour
    grid = 1950.0 + 100.0 * np.arange(128)
    assert decision_codes(grid) == [0, 1]


def test_table_margin_known():
    # 1964 ps against 1960.78 ps after the step is the nearest
    assert table_margin(stepped_grid()) == pytest.approx(1964.0 - 2000.0 / 1.02)
    grid = stepped_grid()
    grid[57] = 1999.6
    assert table_margin(grid) == pytest.approx(0.4)


# calibration of the behavioural line

def test_corrected_known():
    units = np.full(128, 200e-12)
    result = corrected(units, [55, 56, 60, 61], np.array([1960.0, 1968.0, 2001.0, 2010.0]) * PS,
                       np.array([1956.0, 1964.0, 1999.0, 2008.0]) * PS)
    # misses of -4, -4, -2 and -2 ps, an eighth in every unit, joined linearly and held beyond
    assert result[0] == pytest.approx(199.5e-12)
    assert result[58] == pytest.approx(200e-12 - 3e-12 / 8)
    assert result[127] == pytest.approx(199.75e-12)


def test_corrected_sign():
    units = np.full(128, 200e-12)
    assert corrected(units, [60], [1990 * PS], [2000 * PS])[60] == pytest.approx(200e-12 + 10e-12 / 8)
    assert corrected(units, [60], [2010 * PS], [2000 * PS])[60] == pytest.approx(200e-12 - 10e-12 / 8)


def test_corrected_bad_input():
    units = np.full(128, 200e-12)
    with pytest.raises(ValueError):
        corrected(units, [60, 55], [1.0, 1.0], [1.0, 1.0])
    with pytest.raises(ValueError):
        corrected(units, [55, 60], [1.0], [1.0, 1.0])
    with pytest.raises(ValueError):
        corrected(units, [55, 60], [1.0, np.nan], [1.0, 1.0])


def factors(text):
    """Code factors of the fitted delay unit's table, read back from the cells' text."""
    body = text[text.index("bfactor factor 0 v = pwl(v(code),"):]
    body = body[:body.index(")\n")].split("pwl(v(code),")[1].replace("+", " ").replace("\n", " ")
    values = [float(value) for value in body.split(",")]
    return dict(zip(values[0::2], values[1::2]))


def test_fitted_cells_known(tmp_path):
    units = 190e-12 * (1 + 0.006 * np.arange(128))
    text = fitted_cells(tmp_path, 0, units).read_text()
    table = factors(text)
    assert len(table) == 128
    assert table[0] == pytest.approx(1.0)
    assert table[100] == pytest.approx(1.6, abs=1e-7)
    # band 1 is one band ratio (1.10) slower than band 0, one vbn step apart
    assert re.search(r"\.param d_band1=(\S+)", text).group(1) == f"{190e-12 / 1.10 ** -1:.6e}"
    assert "1+span/127*v(code)" not in text
    assert ".param filter_resistance=1000\n" in text


def test_fitted_cells_bad_input(tmp_path):
    with pytest.raises(ValueError):
        fitted_cells(tmp_path, 1, np.full(100, 200e-12))
    with pytest.raises(ValueError):
        fitted_cells(tmp_path, 1, np.r_[np.full(127, 200e-12), -1.0])


@pytest.mark.parametrize("cell, old, new", [("delay_unit", "bfactor factor 0 v", "bother factor 0 v"),
                                             ("bias_gen", ".param filter_resistance", "* .param filter")])
def test_fitted_cells_without_a_fitted_line(tmp_path, monkeypatch, cell, old, new):
    cells = tmp_path / "root" / "cells" / "behavioural"
    cells.mkdir(parents=True)
    for name in ("delay_unit", "bias_gen"):
        source = (spice.ROOT / "cells" / "behavioural" / f"{name}.spice").read_text()
        (cells / f"{name}.spice").write_text(source.replace(old, new) if name == cell else source)
    monkeypatch.setattr(spice, "ROOT", tmp_path / "root")
    with pytest.raises(spice.SimulationError):
        fitted_cells(tmp_path / "out", 1, np.full(128, 200e-12))


def test_decision_deck_known():
    deck = decision_deck("cells.spice", 1.8, 2, [55, 60])
    assert deck.count("\ntran ") == 2
    # band 2 and code 60 (0111100)
    assert "alter vband0 dc=0.0\nalter vband1 dc=1.8\n" in deck
    bits = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 0.0]
    assert "".join(f"alter vc{bit} dc={value}\n" for bit, value in enumerate(bits)) in deck
    assert "meas tran c1_main when v(xdetection.fb8)=0.9 rise=1" in deck


def fake_run(measures):
    def run(deck, folder, name, expect=()):
        missing = [key for key in expect if key not in measures]
        if missing:
            raise spice.SimulationError(f"measures missing: {missing}")
        return measures
    return run


def test_decision_delays_known(tmp_path, monkeypatch):
    # the main gate passes tap 8 40.07 ps before the reference gate passes E1
    monkeypatch.setattr(spice, "run", fake_run({"c0_main": 4.36920e-9, "c0_reference": 4.40927e-9}))
    delays = decision_delays({"dir": tmp_path, "vdd": 1.8}, "cells.spice", 1, [55], "round1")
    assert delays[0] == pytest.approx(1959.93e-12, abs=1e-16)


def test_decision_delays_late_main(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run({"c0_main": 4.44927e-9, "c0_reference": 4.40927e-9}))
    delays = decision_delays({"dir": tmp_path, "vdd": 1.8}, "cells.spice", 1, [62], "round1")
    assert delays[0] == pytest.approx(2040.0e-12, abs=1e-16)


def test_decision_delays_bad_input(tmp_path, monkeypatch):
    env = {"dir": tmp_path, "vdd": 1.8}
    monkeypatch.setattr(spice, "run", fake_run({"c0_main": 4.36920e-9}))
    with pytest.raises(spice.SimulationError):
        decision_delays(env, "cells.spice", 1, [55], "round1")
    # a reference edge a whole period after the main one is not one decision
    monkeypatch.setattr(spice, "run", fake_run({"c0_main": 2.3692e-9, "c0_reference": 4.40927e-9}))
    with pytest.raises(spice.SimulationError):
        decision_delays(env, "cells.spice", 1, [55], "round1")


def fake_calibration(monkeypatch, offsets):
    """A behavioural line whose detector turns over at eight units plus the next of offsets (s)."""
    line = {}
    monkeypatch.setattr(loop, "fitted_cells", lambda folder, band, units: line.update(units=units))
    monkeypatch.setattr(loop, "decision_delays",
                        lambda env, cells, band, codes, name: 8 * line["units"][codes] + next(offsets))


def test_calibrate_known(tmp_path, monkeypatch):
    grid = stepped_grid()
    fake_calibration(monkeypatch, iter([5.6e-12] * 3))
    result = loop.calibrate({"dir": tmp_path, "vdd": 1.8}, 1, grid)
    assert result["codes"] == [52, 53, 57, 58]
    assert result["rounds"] == 2
    assert result["line_error"] < 1e-18
    assert result["unit_delays"][57] == pytest.approx((grid[57] * 1e-12 - 5.6e-12) / 8)


def test_calibrate_never_within_tolerance(tmp_path, monkeypatch):
    # a detector whose offset moves by more than the tolerance from round to round
    fake_calibration(monkeypatch, iter([5.6e-12, 1.0e-12, 0.5e-12]))
    with pytest.raises(spice.SimulationError):
        loop.calibrate({"dir": tmp_path, "vdd": 1.8}, 1, stepped_grid())


# reference of the settling run

def test_reference_edges_known():
    edges = reference_edges(2e-6)
    step = edges[np.searchsorted(edges, 6e-9 + STEP_CYCLE * PERIOD)]
    assert np.diff(edges[edges < step]) == pytest.approx(np.full(np.sum(edges < step) - 1, PERIOD))
    assert np.diff(edges[edges >= step]) == pytest.approx(np.full(np.sum(edges >= step) - 1, PERIOD / 1.02))
    assert step == pytest.approx(0.1e-9 + 259 * PERIOD)


def test_stepped_reference_matches_its_edges():
    text, first = stepped_reference(1.8, 1e-6)
    values = [float(value) for value in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][(levels[1:] == 1.8) & (levels[:-1] == 0)] - 100e-12
    # the source's times carry seven digits
    assert rises == pytest.approx(reference_edges(1e-6), abs=1e-13)
    assert first == pytest.approx(0.1e-9 + 259 * PERIOD)


# tap 8 decisions of the settling run

def decision_record(reads, codes=(60, 56, 58), vdd=1.8):
    """launch_req high from 0.3 to 8 ns after every 16th reference edge, code_main and the detector as given."""
    edges = reference_edges(120e-9)
    axis = np.arange(0.0, 110e-9, 10e-12)
    data = {f"v({name})": np.zeros(axis.size) for name in SAVED}
    for number, (read, code) in enumerate(zip(reads, codes)):
        start = edges[16 * number + 1] + 0.3e-9
        window = (axis >= start) & (axis < start + 8e-9)
        data["v(launch_req)"][window] = vdd
        for bit in range(7):
            data[f"v(cm{bit})"][window] = vdd * ((code >> bit) & 1)
        hold = (axis >= start + 4e-9) & (axis < start + 9e-9)
        data["v(up8)"][hold] = vdd * (read in ("late", "both"))
        data["v(dn8)"][hold] = vdd * (read in ("early", "both"))
    return axis, data, edges


def test_decisions_known():
    axis, data, edges = decision_record(["late", "early", None])
    found = decisions(axis, data, 1.8, edges)
    assert [(code, early) for code, _, early in found] == [(60, False), (56, True), (58, None)]
    assert [period for _, period, _ in found] == pytest.approx([PERIOD] * 3)


def test_decisions_both_held():
    axis, data, edges = decision_record(["both"], codes=(60,))
    assert decisions(axis, data, 1.8, edges)[0][2] is None


def test_decisions_bad_input():
    axis, data, edges = decision_record(["late"], codes=(60,))
    with pytest.raises(ValueError):
        decisions(axis, data, 1.8, edges[::-1])
    late = {name: values.copy() for name, values in data.items()}
    late["v(launch_req)"] = np.roll(late["v(launch_req)"], 120)
    with pytest.raises(ValueError):
        decisions(axis, late, 1.8, edges)


def test_off_table_known():
    grid = stepped_grid()
    found = [(57, PERIOD, True), (58, PERIOD, False), (53, PERIOD / 1.02, False), (52, PERIOD / 1.02, True)]
    assert off_table(found, grid) == 0
    assert off_table([(57, PERIOD, False), (58, PERIOD, True)], grid) == 2
    assert off_table([(57, PERIOD, None)], grid) == 1


# model_settling

def fitted_line(unit=211.42e-12, span=0.837 / 127):
    return 8 * unit * (1 + span * np.arange(128)) * 1e12


def test_model_settling_known():
    # Lock on 28, and on 25 after the step. Codes 28, 27 and 26 hold down to 27.5, 26.5 and 25.5,
    # which an average of weight 1/8 falling by three codes passes with the 2nd, 6th and 14th result
    # after the step; a tracking round takes 64 reference cycles.
    cycles, code = model_settling(fitted_line(), 0, 31, STEP_CYCLE + RECORD_CYCLES)
    assert 13 * 64 < cycles < 15 * 64
    assert code == 25


def test_model_settling_no_move():
    # 100 ps a code: code 10 (2005 ps) is the smallest late code at 2000 and at 1960.8 ps, so the
    # replica never moves
    cycles, code = model_settling(1005.0 + 100.0 * np.arange(128), 0, 13, STEP_CYCLE + RECORD_CYCLES)
    assert np.isnan(cycles)
    assert code == 10


def test_model_settling_short_record():
    assert np.isnan(model_settling(fitted_line(), 0, 31, STEP_CYCLE - 8)[0])


def test_model_settling_bad_input():
    with pytest.raises(ValueError):
        model_settling(fitted_line()[:100], 0, 31, STEP_CYCLE + RECORD_CYCLES)
    with pytest.raises(ValueError):
        model_settling(fitted_line(), 0, 131, STEP_CYCLE + RECORD_CYCLES)


# run_length

def test_run_length_known():
    assert run_length(564.1) == STEP_CYCLE + 565 + HOLD_CYCLES + MARGIN_CYCLES


def test_run_length_bounded():
    assert run_length(float("nan")) == STEP_CYCLE + RECORD_CYCLES
    assert run_length(5000.0) == STEP_CYCLE + RECORD_CYCLES


# settling_figures

def settling_record(path, lock_rise=440e-9, lock_fall=None, changes=((0.0, 60), (700e-9, 57), (1000e-9, 56))):
    """A wrdata record of the settling run: lock and code_rep as given, every other vector low."""
    times = np.arange(0.0, 2.4e-6, 1e-9)
    lock = (times >= lock_rise) & ((times < lock_fall) if lock_fall else True)
    codes = np.zeros(times.size, dtype=int)
    for start, code in changes:
        codes[times >= start] = code
    columns = {name: np.zeros(times.size) for name in SAVED}
    columns["lock"] = 1.8 * lock
    for bit in range(7):
        columns[f"cr{bit}"] = 1.8 * ((codes >> bit) & 1)
    rows = [" ".join(f"{value:.6e}" for value in [time] + [columns[name][index] for name in SAVED])
            for index, time in enumerate(times)]
    path.write_text("time " + " ".join(f"v({name})" for name in SAVED) + "\n" + "\n".join(rows) + "\n")
    return path


def test_settling_figures_known(tmp_path):
    result = settling_figures(settling_record(tmp_path / "run.txt"), 1.8, 518e-9, 2.39e-6, EDGES)
    assert result["held"]
    assert result["lock_time"] == pytest.approx(434e-9, abs=1e-12)
    assert (result["code_rep"], result["code_after"]) == (60, 56)
    assert result["settled"]
    assert result["settling_cycles"] == pytest.approx(482e-9 / (PERIOD / (1 + FREQUENCY_STEP)), abs=1e-6)


def test_settling_figures_lock_lost(tmp_path):
    result = settling_figures(settling_record(tmp_path / "run.txt", lock_fall=800e-9), 1.8, 518e-9, 2.39e-6, EDGES)
    assert not result["held"]


def test_settling_figures_lock_after_the_step(tmp_path):
    result = settling_figures(settling_record(tmp_path / "run.txt", lock_rise=600e-9), 1.8, 518e-9, 2.39e-6, EDGES)
    assert not result["held"]


def test_settling_figures_missing_record(tmp_path):
    with pytest.raises(ValueError):
        settling_figures(tmp_path / "none.txt", 1.8, 518e-9, 2.39e-6, EDGES)
