import math
from pathlib import Path

import numpy as np
import pytest

import jitter

from measure import (band_integral, coloured_variance, combine_jitter, crossings, instant_weights,
                     kick_sensitivity, read_ascii_raw, white_variance)

CASES = Path(__file__).resolve().parent / "cases"
FC = 1e-15
PS = 1e-12


def ramp_node(kick_at, charge, capacitance=100e-15, slope=10e9, step=0.1e-12):
    """A node charged at slope (V/s) that takes charge on its capacitance at kick_at."""
    t = np.arange(0.0, 300e-12, step)
    v = slope * t + np.where(t >= kick_at, charge / capacitance, 0.0)
    return t, v


# kick response

def test_kick_on_a_ramp_gives_minus_one_over_c_times_slope():
    # 2 fC on 100 fF is 20 mV, which a 10 V/ns ramp covers in 2 ps, so the crossing moves 2 ps early
    plus = crossings(*ramp_node(50e-12, 2 * FC), 0.9, "rise")
    minus = crossings(*ramp_node(50e-12, -2 * FC), 0.9, "rise")
    h = kick_sensitivity(plus, minus, 2 * FC)
    assert h[0] == pytest.approx(-1 / (100e-15 * 10e9), rel=1e-3)
    assert h[0] * 2 * FC == pytest.approx(-2 * PS, rel=1e-3)


def test_kick_after_the_crossing_moves_nothing():
    plus = crossings(*ramp_node(150e-12, 2 * FC), 0.9, "rise")
    minus = crossings(*ramp_node(150e-12, -2 * FC), 0.9, "rise")
    assert kick_sensitivity(plus, minus, 2 * FC)[0] == pytest.approx(0.0, abs=1e-6)


def test_kick_sensitivity_takes_half_the_difference():
    h = kick_sensitivity([10 * PS, 3 * PS], [6 * PS, 5 * PS], 2 * FC)
    assert h == pytest.approx([1e3, -0.5e3])


@pytest.mark.parametrize("plus, minus, charge", [
    ([1e-12], [1e-12, 2e-12], FC),
    ([], [], FC),
    ([1e-12], [1e-12], 0.0),
    ([1e-12], [float("nan")], FC),
    (None, [1e-12], FC),
])
def test_kick_sensitivity_refuses_bad_input(plus, minus, charge):
    with pytest.raises(ValueError):
        kick_sensitivity(plus, minus, charge)


# integration

def test_weights_are_trapezoids():
    assert instant_weights([0.0, 1.0, 3.0]) == pytest.approx([0.5, 1.5, 1.0])


def test_white_variance_of_a_flat_sensitivity():
    # h = 1 ps/fC over 100 ps, S = 1e-22 A^2/Hz: 0.5 * (1e3)^2 * 1e-22 * 100e-12 = 5e-27 s^2
    instants = np.linspace(0.0, 100e-12, 11)
    variance = white_variance(instants, np.full(11, 1e3), np.full(11, 1e-22))
    assert variance == pytest.approx(5e-27, rel=1e-9)
    assert math.sqrt(variance) == pytest.approx(70.7e-15, rel=1e-3)


def test_white_variance_follows_the_density_at_each_instant():
    instants = np.linspace(0.0, 100e-12, 11)
    density = np.where(instants < 50e-12, 0.0, 1e-22)
    # zero over the first half, with the trapezoid's half weight at 50 ps
    assert white_variance(instants, np.full(11, 1e3), density) == pytest.approx(2.5e-27 + 0.25e-27, rel=1e-9)


def test_band_integral_of_white_and_flicker_by_hand():
    frequency = np.logspace(4, 8.4, 45)
    assert band_integral(frequency, np.full(45, 3e-24), 10e3, 250e6) == pytest.approx(3e-24 * (250e6 - 10e3), rel=1e-9)
    assert band_integral(frequency, 2e-18 / frequency, 10e3, 250e6) == pytest.approx(2e-18 * math.log(25e3), rel=1e-9)
    # one decade of 1/f holds ln 10 of it
    assert band_integral(frequency, 1 / frequency, 1e5, 1e6) == pytest.approx(math.log(10), rel=1e-9)


def test_coloured_variance_of_flicker_on_a_short_edge():
    # 1/f current noise K/f on a sensitivity of 1 ps/fC over 100 ps: (h W)^2 K ln(high/low)
    frequency = np.logspace(4, 8.4, 45)
    instants = np.linspace(0.0, 100e-12, 11)
    density = np.tile(1e-18 / frequency, (11, 1))
    variance = coloured_variance(frequency, instants, np.full(11, 1e3), density, 10e3, 250e6)
    expected = (1e3 * 100e-12) ** 2 * 1e-18 * math.log(25e3)
    assert variance == pytest.approx(expected, rel=2e-3)


def test_coloured_variance_adds_instants_coherently():
    # two instants of opposite sensitivity cancel for slow noise
    frequency = np.logspace(4, 8.4, 45)
    instants = np.array([0.0, 10e-12])
    density = np.tile(1e-18 / frequency, (2, 1))
    assert coloured_variance(frequency, instants, np.array([1e3, -1e3]), density, 10e3, 250e6) < 1e-4 * \
        coloured_variance(frequency, instants, np.array([1e3, 1e3]), density, 10e3, 250e6)


@pytest.mark.parametrize("frequency, low, high", [
    (np.logspace(4.5, 8.4, 40), 10e3, 250e6),
    (np.logspace(4, 8, 41), 10e3, 250e6),
    (np.logspace(4, 8.4, 45), 250e6, 10e3),
])
def test_band_integral_refuses_a_band_off_the_grid(frequency, low, high):
    with pytest.raises(ValueError):
        band_integral(frequency, np.ones(frequency.size), low, high)


def test_negative_density_fails():
    with pytest.raises(ValueError):
        white_variance([0.0, 1e-12], [1e3, 1e3], [1e-22, -1e-22])
    with pytest.raises(ValueError):
        band_integral(np.logspace(4, 8.4, 45), -np.ones(45), 10e3, 250e6)


def test_density_shape_must_match():
    with pytest.raises(ValueError):
        coloured_variance(np.logspace(4, 8.4, 45), [0.0, 1e-12], [1e3, 1e3], np.ones((3, 45)), 10e3, 250e6)


# summation of own and common parts

def test_own_adds_in_power_and_common_linearly():
    total, own, common = combine_jitter([0.3, 0.4], [0.1, 0.2])
    assert own == pytest.approx(0.5)
    assert common == pytest.approx(0.3)
    assert total == pytest.approx(math.sqrt(0.34))


def test_summation_does_not_depend_on_order_but_on_the_class():
    assert combine_jitter([0.4, 0.3], [0.2, 0.1]) == pytest.approx(combine_jitter([0.3, 0.4], [0.1, 0.2]))
    swapped = combine_jitter([0.1, 0.2], [0.3, 0.4])
    assert swapped[1] == pytest.approx(math.sqrt(0.05))
    assert swapped[2] == pytest.approx(0.7)
    assert swapped[0] == pytest.approx(math.sqrt(0.54))


def test_eight_equal_units():
    total, own, common = combine_jitter([0.9] * 8, [0.15] * 8)
    assert own == pytest.approx(0.9 * math.sqrt(8))
    assert common == pytest.approx(1.2)


@pytest.mark.parametrize("own, common", [([], [0.1]), ([0.1], []), ([0.1, -0.2], [0.1]), ([0.1], [None]),
                                         (None, [0.1])])
def test_combine_refuses_bad_input(own, common):
    with pytest.raises(ValueError):
        combine_jitter(own, common)


# noise files

def test_ascii_raw_reads_vectors():
    vectors = read_ascii_raw(CASES / "noise_two_points.txt")
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    assert vectors["inoise_spectrum"] == pytest.approx([2e-11, 1e-11])
    assert vectors["onoise_spectrum"] == pytest.approx([4e-6, 3e-6])


def test_ascii_raw_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_ascii_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("cut", ["No. Points: 2\n", "\t2.0e-11\n", "Values:\n"])
def test_ascii_raw_garbled_fails(tmp_path, cut):
    text = (CASES / "noise_two_points.txt").read_text().replace(cut, "", 1)
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_ascii_raw(path)


def test_ascii_raw_non_numeric_fails(tmp_path):
    text = (CASES / "noise_two_points.txt").read_text().replace("3.0e-06", "3.0e-0x")
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_ascii_raw(path)


# device spectra and kinds of the jitter bench

def noise_vectors():
    frequency = np.array([1e4, 1e6])
    device = "onoise.m.xu.xup.msky130_fd_pr__pfet_01v8"
    return {
        "frequency": frequency,
        "inoise_spectrum": np.array([1e-11, 1e-12]),
        "onoise_spectrum": np.array([1e-6, 1e-7]),
        device: np.array([5e-7, 5e-8]),
        f"{device}.1overf": np.array([4e-7, 0.0]),
        f"{device}.id": np.array([3e-7, 5e-8]),
        "onoise.r.xu.xres.rbody": np.array([2e-7, 2e-8]),
        "onoise.m.xother.xup.msky130_fd_pr__pfet_01v8": np.array([9.0, 9.0]),
    }


def test_device_spectra_splits_flicker_and_refers_to_current():
    import jitter
    frequency, spectra = jitter.device_spectra(noise_vectors(), "xu")
    assert sorted(spectra) == ["xres", "xup"]
    # transimpedance 1e5 ohm: 4e-7 V/rtHz of flicker is 4e-12 A/rtHz
    assert spectra["xup"]["flicker"][0] == pytest.approx(16e-24)
    assert spectra["xup"]["thermal"][0] == pytest.approx((25e-14 - 16e-14) / 1e10)
    assert spectra["xup"]["thermal"][1] == pytest.approx(25e-16 / 1e10)
    assert spectra["xres"]["flicker"] == pytest.approx([0.0, 0.0])
    assert spectra["xres"]["thermal"][0] == pytest.approx(4e-14 / 1e10)


def test_device_spectra_without_transfer_or_devices_fails():
    import jitter
    vectors = noise_vectors()
    del vectors["inoise_spectrum"]
    with pytest.raises(ValueError):
        jitter.device_spectra(vectors, "xu")
    with pytest.raises(ValueError):
        jitter.device_spectra(noise_vectors(), "xnone")


def test_device_kinds_by_gate():
    import jitter
    kinds = jitter.device_kinds(CASES / "unit_for_kinds.spice")
    assert kinds == {"xtop": "starving_p", "xup": "switch", "xdown": "switch", "xbottom": "starving_n",
                     "xfinish": "finishing", "xbank": "bank"}


def test_device_kinds_needs_the_cell(tmp_path):
    import jitter
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "unit_for_kinds.spice").read_text().replace("delay_unit", "other_unit"))
    with pytest.raises(ValueError):
        jitter.device_kinds(path)


# kick plan and stand-ins

def test_kick_count_within_the_method():
    import jitter
    assert 20 <= jitter.kick_count(jitter.kick_plan()) <= 50
    assert jitter.kick_count(jitter.kick_plan()) == 2 * len(jitter.kick_plan()) + 2


def test_every_unit_kicked_or_stood_in_for_once():
    import jitter
    units = sorted(k for unit in jitter.kicked_units() for k in jitter.represented(unit))
    assert units == list(range(1, jitter.UNITS + 1))
    assert jitter.represented(4) == [2, 4, 6]
    assert jitter.represented(5) == [3, 5, 7]
    assert jitter.represented(1) == [1]


def kicked_edges(plan, table, check_shift, propagation):
    """Tap times of the +q and -q runs for known sensitivities (s/C) of every kicked node."""
    import jitter
    plus, minus = [], []
    for number, (group, side, j) in enumerate(plan):
        shift = np.zeros(9)
        for unit in jitter.GROUPS[group]:
            shift[unit:] += table[f"{side}{unit}"][j] * FC
        plus.append({f"t{k}": 1e-9 + shift[k] for k in range(9)})
        minus.append({f"t{k}": 1e-9 - shift[k] for k in range(9)})
    for scale, linear in ((1, 1.0), (2, 1.04)):
        shift = np.zeros(9)
        shift[3:] = scale * linear * check_shift * FC
        shift[8] = shift[6] * propagation
        plus.append({f"t{k}": 2e-9 + shift[k] for k in range(9)})
        minus.append({f"t{k}": 2e-9 - shift[k] for k in range(9)})
    return plus, minus


def test_sensitivities_recover_each_unit_of_a_period():
    import jitter
    plan = jitter.kick_plan()
    rng = np.random.default_rng(1)
    table = {f"{side}{unit}": rng.uniform(-3e3, -1e3, jitter.INSTANTS)
             for side in "pn" for unit in jitter.kicked_units()}
    plus, minus = kicked_edges(plan, table, -2.2e3, 1.01)
    found, linearity, propagation, stand_in = jitter.sensitivities(plan, 2, plus, minus)
    assert sorted(found) == sorted(table)
    for node in table:
        assert found[node] == pytest.approx(table[node], rel=1e-6)
    assert linearity == pytest.approx(0.04, rel=1e-6)
    assert propagation == pytest.approx(1.01, rel=1e-6)
    assert stand_in == pytest.approx(-2.2e3 * 1.01 / table["p5"][2], rel=1e-6)


def test_sensitivities_keep_the_first_and_second_unit_apart():
    import jitter
    plan = jitter.kick_plan()
    table = {f"{side}{unit}": np.full(jitter.INSTANTS, -1e3 * unit) for side in "pn" for unit in jitter.kicked_units()}
    found, _, _, _ = jitter.sensitivities(plan, 0, *kicked_edges(plan, table, -1e3, 1.0))
    assert found["p1"][0] == pytest.approx(-1e3)
    assert found["p5"][0] == pytest.approx(-5e3)
    assert found["n8"][0] == pytest.approx(-8e3)


def test_sensitivities_refuse_unequal_runs():
    import jitter
    plan = jitter.kick_plan()
    table = {f"{side}{unit}": np.full(jitter.INSTANTS, -1e3) for side in "pn" for unit in jitter.kicked_units()}
    plus, minus = kicked_edges(plan, table, -1e3, 1.0)
    with pytest.raises(ValueError):
        jitter.sensitivities(plan, 0, plus, minus[:-1])


# solver named in an ngspice log

def test_solver_read_from_the_log():
    import jitter
    assert jitter.solver(CASES / "ngspice_klu.txt") == "KLU"
    assert jitter.solver(CASES / "ngspice_sparse.txt") == "SPARSE"


def test_solver_needs_exactly_one(tmp_path):
    import jitter
    both = tmp_path / "both.txt"
    both.write_text((CASES / "ngspice_klu.txt").read_text() + (CASES / "ngspice_sparse.txt").read_text())
    none = tmp_path / "none.txt"
    none.write_text((CASES / "ngspice_klu.txt").read_text().replace("Using KLU", "Using"))
    for path in (both, none, tmp_path / "missing.txt"):
        with pytest.raises(ValueError):
            jitter.solver(path)


# noise decks

ROW = {"inp": 0.01, "inn": 1.70, "vbn": 0.98, "vbp": 0.54, "outp": 0.05, "outn": 1.56}


@pytest.mark.parametrize("side, kicked, other", [("p", "outp", "outn"), ("n", "outn", "outp")])
def test_noise_deck_holds_the_other_output_at_ac(side, kicked, other):
    env = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    deck, names = jitter.unit_noise_deck(env, 47, {f"{side}4": [ROW, ROW]})
    lines = deck.splitlines()
    assert names == [(f"{side}4", 0), (f"{side}4", 1)]
    assert f"vpin{other[3]} {other} 0 0" in lines
    assert f"lpin{kicked[3]} pin{kicked[3]} {kicked} 1e+09" in lines
    assert not any(line.startswith(f"lpin{other[3]}") for line in lines)
    assert deck.count(f"noise v({kicked}) ia{kicked[3]}") == 2


def test_noise_deck_takes_one_output():
    with pytest.raises(ValueError):
        jitter.unit_noise_deck({"vdd": 1.8, "header": "h", "netlist": "n"}, 47, {"p4": [ROW], "n4": [ROW]})
