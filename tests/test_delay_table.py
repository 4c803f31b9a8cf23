import numpy as np
import pytest

from delay_table import (BANDS, BITS, CODES, CHECK_POINTS, CURVE_EXPONENT, REFERENCE_BAND, PointTable, TapTables,
                         band_points, convex_weights, fit_band, fit_band_scaled, fit_error, fit_points)

TAP_SCALE = np.array([5, 6, 7, 8]) / 8
BAND_BASE = [1400.0, 1560.0, 1740.0, 1940.0]
BAND_SPAN = [1050.0, 1170.0, 1300.0, 1450.0]
WEIGHTS = 2.0 ** np.arange(BITS)


def bank(weights=WEIGHTS, curvature=0.0, exponent=CURVE_EXPONENT):
    """A line whose delay grows as X + curvature X^p with the bank load X, scaled to each band's span."""
    codes = np.arange(CODES)
    load = ((codes[:, None] >> np.arange(BITS)) & 1) @ weights
    share = (load + curvature * load**exponent) / (load[-1] + curvature * load[-1] ** exponent)
    table = np.empty((BANDS, CODES, 4))
    for band in range(BANDS):
        table[band] = (BAND_BASE[band] + BAND_SPAN[band] * share)[:, None] * TAP_SCALE
    return table


def points_of(table, points):
    return {point: table[point] for point in points}


# fit

def test_fit_recovers_a_bank_of_known_weights():
    true = bank()
    fitted = fit_band_scaled(points_of(true, fit_points()))
    assert fitted == pytest.approx(true, abs=1e-6)
    assert fitted[2, 100, 3] == pytest.approx(1740.0 + 1300.0 * 100 / 127)


def test_fit_follows_a_convex_bank():
    true = bank(curvature=0.003)
    fitted = fit_band_scaled(points_of(true, fit_points()))
    assert fitted == pytest.approx(true, abs=2.0)
    # a straight line through the single bits would miss code 96 by several ps
    single = sum(true[REFERENCE_BAND, 1 << bit, 3] - true[REFERENCE_BAND, 0, 3] for bit in (5, 6))
    assert abs(true[REFERENCE_BAND, 0, 3] + single - true[REFERENCE_BAND, 96, 3]) > 5


def test_bit_of_wrong_weight_shows():
    weights = WEIGHTS.copy()
    weights[5] = 16.0
    faulty = bank(weights)
    fitted = fit_band_scaled(points_of(faulty, fit_points()))
    assert fitted == pytest.approx(faulty, abs=1e-6)

    # bit 5 at half weight: code 32 sits below code 31 in every band
    for band in range(BANDS):
        assert fitted[band, 32, 3] < fitted[band, 31, 3]
    assert np.max(np.abs(fitted - bank())) > 50


def test_fit_uses_each_band_own_ends():
    true = bank()
    true[3] *= 1.05
    fitted = fit_band_scaled(points_of(true, fit_points()))
    assert fitted[3, 127] == pytest.approx(true[3, 127])
    assert fitted[3, 64] == pytest.approx(true[3, 64])


def test_fit_points_hold_each_bit_and_both_ends():
    points = fit_points()
    assert {(REFERENCE_BAND, 1 << bit) for bit in range(BITS)} <= set(points)
    assert {(band, code) for band in range(BANDS) for code in (0, CODES - 1)} <= set(points)
    assert not set(CHECK_POINTS) & set(points)


def test_one_band_fit_recovers_its_band():
    true = bank(curvature=0.05)
    for band in (0, 3):
        fitted = fit_band(points_of(true, band_points(band)), band)
        assert fitted == pytest.approx(true[band], abs=1e-6)


def test_one_band_fit_shows_a_bit_of_wrong_weight():
    weights = WEIGHTS.copy()
    weights[5] = 16.0
    fitted = fit_band(points_of(bank(weights), band_points(2)), 2)
    assert fitted[32, 3] < fitted[31, 3]


def test_one_band_fit_refuses_missing_and_garbled_points():
    measured = points_of(bank(), band_points(1))
    del measured[(1, 8)]
    with pytest.raises(ValueError):
        fit_band(measured, 1)
    measured = points_of(bank(), band_points(1))
    measured[(1, 127)] = np.array([np.nan, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        fit_band(measured, 1)
    # another band's points do not stand in for this band's
    with pytest.raises(ValueError):
        fit_band(points_of(bank(), band_points(0)), 1)


def test_fit_error_picks_the_worst_check_in_either_order():
    true = bank()
    checks = points_of(true, CHECK_POINTS)
    small, large = CHECK_POINTS[0], CHECK_POINTS[3]
    checks[small] = checks[small] + np.array([0.0, 0.0, 0.0, 2.0])
    checks[large] = checks[large] - np.array([7.0, 0.0, 0.0, 0.0])
    assert fit_error(true, checks) == (pytest.approx(7.0), large)
    reordered = dict(reversed(list(checks.items())))
    assert fit_error(true, reordered) == (pytest.approx(7.0), large)


def test_fit_refuses_a_missing_point():
    measured = points_of(bank(), fit_points())
    del measured[(REFERENCE_BAND, 16)]
    with pytest.raises(ValueError):
        fit_band_scaled(measured)


@pytest.mark.parametrize("value", [np.nan, -1.0, np.inf])
def test_fit_refuses_a_garbled_point(value):
    measured = points_of(bank(), fit_points())
    measured[(2, 0)] = np.array([value, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        fit_band_scaled(measured)


def test_fit_error_refuses_no_checks():
    with pytest.raises(ValueError):
        fit_error(bank(), {})


# tables over temperature

def tables_rising():
    base = bank()
    return TapTables([-40, 25, 125], [base * 0.9, base, base * 1.2])


def test_interpolation_between_tables():
    tables = tables_rising()
    base = bank()
    assert tables.taps(1, 40, 25.0) == pytest.approx(base[1, 40])
    assert tables.taps(1, 40, 75.0) == pytest.approx(base[1, 40] * 1.1)
    assert tables.taps(1, 40, -7.5) == pytest.approx(base[1, 40] * 0.95)
    assert tables.tap8(0, 0, 125.0) == pytest.approx(1400.0 * 1.2)


def test_interpolation_with_temperatures_in_either_order_and_either_slope():
    base = bank()
    falling = TapTables([125, -40, 25], [base * 0.8, base * 1.1, base])
    assert falling.taps(2, 10, 75.0) == pytest.approx(base[2, 10] * 0.9)
    assert falling.taps(2, 10, -7.5) == pytest.approx(base[2, 10] * 1.05)
    assert list(falling.temperatures) == [-40, 25, 125]


def test_tables_refuse_outside_their_temperatures():
    with pytest.raises(ValueError):
        tables_rising().taps(0, 0, 126.0)
    with pytest.raises(ValueError):
        tables_rising().taps(0, 0, -41.0)


@pytest.mark.parametrize("damage", ["shape", "nan", "order", "twice"])
def test_tables_refuse_a_garbled_table(damage):
    base = bank()
    temperatures = [-40, 25, 125]
    delays = np.array([base, base, base])
    if damage == "shape":
        delays = delays[:, :, :100]
    elif damage == "nan":
        delays[1, 2, 3, 0] = np.nan
    elif damage == "order":
        delays[0, 1, 20] = delays[0, 1, 20][::-1]
    elif damage == "twice":
        temperatures = [-40, 25, 25]
    with pytest.raises(ValueError):
        TapTables(temperatures, delays)


def test_tables_csv_round_trip(tmp_path):
    tables = tables_rising()
    tables.to_csv(tmp_path / "tables.csv")
    again = TapTables.from_csv(tmp_path / "tables.csv")
    assert again.delays == pytest.approx(tables.delays, abs=1e-3)
    assert list(again.temperatures) == [-40, 25, 125]


@pytest.mark.parametrize("damage", ["missing row", "twice", "not a number", "tap 4", "header"])
def test_tables_csv_garbled(tmp_path, damage):
    path = tmp_path / "tables.csv"
    tables_rising().to_csv(path)
    lines = path.read_text().splitlines()
    if damage == "missing row":
        del lines[40]
    elif damage == "twice":
        lines[40] = lines[41]
    elif damage == "not a number":
        lines[40] = "-40,0,9,5,fast"
    elif damage == "tap 4":
        lines[40] = "-40,0,9,4,1500"
    elif damage == "header":
        lines[0] = "temperature,band,code,tap,delay_ps"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        TapTables.from_csv(path)


def test_tables_missing_file(tmp_path):
    with pytest.raises(ValueError):
        TapTables.from_csv(tmp_path / "none.csv")


def test_fit_refuses_a_bit_that_does_not_slow_the_line():
    measured = points_of(bank(), fit_points())
    measured[(REFERENCE_BAND, 8)] = measured[(REFERENCE_BAND, 0)] - 1.0
    with pytest.raises(ValueError):
        fit_band_scaled(measured)


# reading the first-edge decks

def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "bench" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tap_delays_by_hand():
    result = {"p0_m0": 1.0e-9, "p0_m5": 2.25e-9, "p0_m6": 2.5e-9, "p0_m7": 2.75e-9, "p0_m8": 3.0e-9,
              "p1_m0": 1.0e-9, "p1_m5": 2.0e-9, "p1_m6": 2.2e-9, "p1_m7": 2.4e-9, "p1_m8": 2.6e-9}
    delays = bench().tap_delays(result, [(0, 0), (3, 127)])
    assert delays[(0, 0)] == pytest.approx([1250.0, 1500.0, 1750.0, 2000.0])
    assert delays[(3, 127)] == pytest.approx([1000.0, 1200.0, 1400.0, 1600.0])


@pytest.mark.parametrize("damage", ["missing", "before tap 0"])
def test_tap_delays_refuse_a_garbled_deck(damage):
    module = bench()
    result = {"p0_m0": 1.0e-9, "p0_m5": 2.25e-9, "p0_m6": 2.5e-9, "p0_m7": 2.75e-9, "p0_m8": 3.0e-9}
    if damage == "missing":
        del result["p0_m7"]
    else:
        result["p0_m5"] = 0.5e-9
    with pytest.raises(module.spice.SimulationError):
        module.tap_delays(result, [(0, 0)])


def test_temperature_of_every_run_is_checked():
    module = bench()
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 2
    module.check_temperature(log, -40.0, 2)
    for temperature, runs in ((25.0, 2), (-40.0, 3)):
        with pytest.raises(module.spice.SimulationError):
            module.check_temperature(log, temperature, runs)
    mixed = log + "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    with pytest.raises(module.spice.SimulationError):
        module.check_temperature(mixed, -40.0, 3)


def test_every_run_fires_on_the_same_edge():
    module = bench()
    points = [(0, 0), (1, 127), (3, 64)]
    result = {"p0_m0": 0.5590e-9, "p1_m0": 0.5586e-9, "p2_m0": 0.5583e-9}
    module.check_start(result, points)
    for late in range(len(points)):
        shifted = dict(result)
        shifted[f"p{late}_m0"] += 2e-9
        with pytest.raises(module.spice.SimulationError, match="tap 0 rose"):
            module.check_start(shifted, points)


def test_start_check_refuses_a_missing_tap_0():
    module = bench()
    with pytest.raises(module.spice.SimulationError, match="missing"):
        module.check_start({"p0_m0": 0.559e-9}, [(0, 0), (1, 127)])


def test_bias_outside_the_rails_is_refused():
    module = bench()
    points = [(1, 0), (2, 0)]
    result = {"p0_vbn": 0.904, "p0_vbp": 0.648, "p1_vbn": 0.882, "p1_vbp": 0.668}
    module.check_bias(result, points, 1.89)
    for name, value in (("p1_vbn", 7.868), ("p0_vbp", -3.727), ("p1_vbp", 1.95)):
        wrong = dict(result)
        wrong[name] = value
        with pytest.raises(module.spice.SimulationError, match="at the start"):
            module.check_bias(wrong, points, 1.89)
    missing = dict(result)
    del missing["p1_vbp"]
    with pytest.raises(module.spice.SimulationError, match="missing"):
        module.check_bias(missing, points, 1.89)


@pytest.mark.parametrize("beta", [0.05, -0.01])
def test_convex_weights_by_hand(beta):
    weights = 2.0 ** np.arange(BITS)
    single = weights + beta * weights**1.5
    full = weights.sum() + beta * weights.sum() ** 1.5
    found, curvature = convex_weights(single, full)
    assert found == pytest.approx(weights, rel=1e-9)
    assert curvature == pytest.approx(beta, rel=1e-6)


def test_one_band_fit_takes_the_exponent_from_the_curve():
    square = bank(curvature=0.004, exponent=2.0)
    fitted = fit_band(points_of(square, band_points(REFERENCE_BAND)), REFERENCE_BAND)
    assert np.max(np.abs(fitted[63] - square[REFERENCE_BAND, 63])) > 1.0


def paired_bank(extra=3.0):
    """A linear bank whose upper bits load each other: each pair of bits 4 to 6 set adds extra cells."""
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    upper = bits[:, 4:].sum(axis=1)
    load = bits @ WEIGHTS + extra * 4 * upper * (upper - 1) / 2
    share = load / load[-1]
    return np.stack([(BAND_BASE[band] + BAND_SPAN[band] * share)[:, None] * TAP_SCALE for band in range(BANDS)])


def test_fit_recovers_upper_bits_that_load_each_other():
    true = paired_bank()
    fitted = fit_band_scaled(points_of(true, fit_points()))
    assert fitted == pytest.approx(true, abs=1e-6)

    # a fit that takes every code from the single bits misses the pairs by tens of ps
    single = fit_band(points_of(true, band_points(REFERENCE_BAND)), REFERENCE_BAND)
    assert np.max(np.abs(single - true[REFERENCE_BAND])) > 20


def test_fit_takes_each_band_own_bend():
    true = bank(curvature=0.003)
    true[3] = bank(curvature=0.01)[3]
    fitted = fit_band_scaled(points_of(true, fit_points()))
    assert fitted == pytest.approx(true, abs=2.0)

    # the reference band's shape alone misses band 3 by several ps
    shared = bank(curvature=0.003)
    assert np.max(np.abs(shared[3] - true[3])) > 5


@pytest.mark.parametrize("code_64", [0.0, 1e9, float("nan")])
def test_fit_refuses_a_band_curvature_that_no_shape_meets(code_64):
    measured = points_of(bank(), fit_points())
    measured[(2, 64)] = np.full(4, code_64)
    with pytest.raises(ValueError):
        fit_band_scaled(measured)


def test_fit_refuses_lower_bits_that_do_not_slow_the_middle_level():
    measured = points_of(bank(), fit_points())
    measured[(REFERENCE_BAND, 63)] = measured[(REFERENCE_BAND, 48)]
    with pytest.raises(ValueError, match="slow the line"):
        fit_band_scaled(measured)


# running replica table

def test_point_table_interpolates_in_temperature_and_refuses_the_rest(tmp_path):
    table = PointTable([125, -40, 25], [{(1, 60): 1980.0, (1, 61): 1990.0},
                                        {(1, 60): 1930.0, (1, 61): 1940.0},
                                        {(1, 60): 1960.0, (1, 61): 1970.0}])
    assert table.points == [(1, 60), (1, 61)]
    assert table.tap8(1, 60, -40) == pytest.approx(1930.0)
    assert table.tap8(1, 60, 75) == pytest.approx(1970.0)
    assert table.tap8(1, 61, -7.5) == pytest.approx(1955.0)
    with pytest.raises(ValueError):
        table.tap8(1, 62, 25)
    with pytest.raises(ValueError):
        table.tap8(1, 60, 126)
    table.to_csv(tmp_path / "running.csv")
    assert (tmp_path / "running.csv").read_text().splitlines()[1] == "-40,1,60,8,1930.0000"


@pytest.mark.parametrize("delays", [
    [{(1, 60): 1930.0}, {(1, 61): 1960.0}],
    [{(1, 60): 1930.0}, {(1, 60): -1.0}],
    [{(4, 60): 1930.0}, {(4, 60): 1960.0}],
    [{}, {}],
])
def test_point_table_refuses_uneven_or_bad_points(delays):
    with pytest.raises(ValueError):
        PointTable([-40, 25], delays)
