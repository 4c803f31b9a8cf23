import math
from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """{name: (t, v)} from a wrdata file, with or without wr_singlescale and wr_vecnames."""
    names = list(names)
    if not names:
        raise ValueError("no vector names given")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [tokens for tokens in lines if tokens]
    if not lines:
        raise ValueError(f"{path}: empty file")

    count = len(names)
    paired = [label.lower() for name in names for label in ("time", name)]
    single = ["time", *(name.lower() for name in names)]
    header = None
    if not _is_number(lines[0][0]):
        header = [token.lower() for token in lines[0]]
        if header not in (paired, single):
            raise ValueError(f"{path}: header {lines[0]} does not match {names}")
        lines = lines[1:]
        if not lines:
            raise ValueError(f"{path}: header but no data")

    width = len(lines[0]) if header is None else len(header)
    if width not in (2 * count, count + 1):
        raise ValueError(f"{path}: {width} columns for {count} vectors")
    rows = []
    for number, tokens in enumerate(lines, start=1):
        if len(tokens) != width:
            raise ValueError(f"{path}: data row {number} has {len(tokens)} columns, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}: data row {number} is not numeric: {tokens}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    result = {}
    for index, name in enumerate(names):
        if width == 2 * count:
            t, v = data[:, 2 * index], data[:, 2 * index + 1]
        else:
            t, v = data[:, 0], data[:, index + 1]
        if np.any(np.diff(t) < 0):
            raise ValueError(f"{path}: time of {name} goes backwards")
        result[name] = (t.copy(), v.copy())
    if width == 2 * count:
        reference = data[:, 0]
        for index in range(1, count):
            if not np.array_equal(data[:, 2 * index], reference):
                raise ValueError(f"{path}: time columns differ")
    return result


def crossings(t, v, level, edge="rise"):
    """Interpolated times where v crosses level. A sample exactly on the level counts as above it."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    t = _finite_array(t, "t")
    v = _finite_array(v, "v")
    if t.shape != v.shape:
        raise ValueError(f"t has {t.size} points, v has {v.size}")
    if t.size < 2:
        raise ValueError("at least two points are needed")
    if np.any(np.diff(t) < 0):
        raise ValueError("t goes backwards")
    level = _time(level, "level")

    above = v >= level
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        index = rise
    elif edge == "fall":
        index = fall
    else:
        index = np.sort(np.concatenate([rise, fall]))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def tap_phase(ref_edges, tap_edges, period):
    """Delay of each tap edge after the latest reference edge at or before it."""
    period = _period(period)
    ref = _edges(ref_edges, "reference", 2)
    tap = _edges(tap_edges, "tap", 1)
    _check_spacing(ref, period, "reference")

    inside = tap[(tap >= ref[0]) & (tap <= ref[-1])]
    if inside.size == 0:
        raise ValueError("no tap edge lies between the first and last reference edges")
    previous = np.searchsorted(ref, inside, side="right") - 1
    return inside - ref[previous]


def static_error(tap0_edges, tap8_edges, period, start):
    """Tap 8 minus tap 0 minus one period for every tap-8 edge after start, as (mean, errors)."""
    period = _period(period)
    start = _time(start, "start")
    tap0 = _edges(tap0_edges, "tap 0", 1)
    tap8 = _edges(tap8_edges, "tap 8", 1)

    late = tap8[tap8 >= start]
    if late.size == 0:
        raise ValueError("no tap-8 edge after start")
    _check_spacing(late, period, "tap 8")
    _check_spacing(tap0[tap0 >= late[0] - 1.5 * period], period, "tap 0")

    matched = _nearest(tap0, late - period, period / 2, "tap 0")
    errors = late - matched - period
    return float(np.mean(errors)), errors


def duty_cycle(t, v, level, start):
    """Duty in percent of every whole cycle after start, and the worst distance from 50."""
    start = _time(start, "start")
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")

    rise = rise[rise >= start]
    if rise.size < 2:
        raise ValueError("fewer than two rising edges after start")
    duties = []
    for begin, end in zip(rise[:-1], rise[1:]):
        high = fall[(fall > begin) & (fall < end)]
        if high.size != 1:
            raise ValueError(f"{high.size} falling edges in the cycle at {begin!r}")
        duties.append(100 * (high[0] - begin) / (end - begin))
    duties = np.array(duties)
    return duties, float(np.max(np.abs(duties - 50)))


def tap_spacing_error(tap_edges_list, period, start):
    """Worst |spacing - period/8| over adjacent taps and cycles after start."""
    return float(np.max(np.abs(tap_spacings(tap_edges_list, period, start) - _period(period) / 8)))


def tap_spacings(tap_edges_list, period, start):
    """Every adjacent tap spacing, a row a cycle and column k holding tap k+1 minus tap k."""
    period = _period(period)
    start = _time(start, "start")
    if len(tap_edges_list) < 2:
        raise ValueError("at least two taps are needed")
    taps = [_edges(edges, f"tap {k}", 1) for k, edges in enumerate(tap_edges_list)]
    step = period / 8

    later = taps[-1][taps[-1] >= start]
    if later.size == 0:
        raise ValueError("no last-tap edge after start")
    _check_spacing(later, period, f"tap {len(taps) - 1}")
    columns = []
    for k in range(len(taps) - 2, -1, -1):
        earlier = _nearest(taps[k], later - step, period / 2, f"tap {k}")
        columns.append(later - earlier)
        later = earlier
    return np.array(columns[::-1]).T


def edge_move(edges, period, start):
    """Largest move of an edge from one period after the edge before it."""
    period = _period(period)
    start = _time(start, "start")
    edges = _edges(edges, "edges", 1)
    later = edges[edges >= start]
    if later.size < 2:
        raise ValueError("fewer than two edges after start")
    _check_spacing(later, period, "edges")
    return float(np.max(np.abs(np.diff(later) - period)))


def skew(last_tap_edges_by_lane, start):
    """Worst spread of matching last-tap edges across lanes after start."""
    start = _time(start, "start")
    if len(last_tap_edges_by_lane) < 2:
        raise ValueError("at least two lanes are needed")
    lanes = [_edges(edges, f"lane {k}", 2) for k, edges in enumerate(last_tap_edges_by_lane)]
    period = float(np.median(np.diff(lanes[0])))

    stop = min(lane[-1] for lane in lanes) - period / 2
    base = lanes[0][(lanes[0] >= start) & (lanes[0] <= stop)]
    if base.size == 0:
        raise ValueError("no lane-0 edge after start with matching edges in every lane")
    for k, lane in enumerate(lanes):
        _check_spacing(lane[(lane >= base[0] - period) & (lane <= base[-1] + period)], period, f"lane {k}")
    matched = [base] + [_nearest(lane, base, period / 2, f"lane {k}") for k, lane in enumerate(lanes[1:], start=1)]
    matched = np.array(matched)
    return float(np.max(matched.max(axis=0) - matched.min(axis=0)))


def edge_shift(reference, moved, period, start):
    """Largest move of an edge between two runs of one waveform, either way.

    Every reference edge after start is matched to the nearest edge of the other run, which must
    lie within a quarter period of it, and the other run may have no edge between them that is
    not matched.
    """
    period = _period(period)
    start = _time(start, "start")
    reference = _edges(reference, "reference", 1)
    moved = _edges(moved, "moved", 1)

    base = reference[reference >= start]
    if base.size == 0:
        raise ValueError("no reference edge after start")
    _check_spacing(base, period, "reference")
    matched = _nearest(moved, base, period / 4, "moved")
    inside = moved[(moved >= base[0] - period / 4) & (moved <= base[-1] + period / 4)]
    if inside.size != base.size:
        raise ValueError(f"moved: {inside.size} edges against {base.size} in the reference")
    return float(np.max(np.abs(matched - base)))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _finite_array(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} has a non-finite value")
    return array


def _edges(values, name, minimum):
    edges = _finite_array(values, name)
    if edges.size < minimum:
        raise ValueError(f"{name}: {edges.size} edges, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times must increase strictly")
    return edges


def _period(period):
    period = _time(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, not {period!r}")
    return period


def _time(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def _check_spacing(edges, period, name):
    # a missing or extra edge shows as a gap far from one period
    gaps = np.diff(edges)
    bad = (gaps < 0.5 * period) | (gaps > 1.5 * period)
    if np.any(bad):
        where = edges[np.flatnonzero(bad)[0]]
        raise ValueError(f"{name}: edge spacing off by half a period or more near {where!r}")


def _nearest(edges, expected, tolerance, name):
    index = np.searchsorted(edges, expected)
    before = edges[np.maximum(index - 1, 0)]
    after = edges[np.minimum(index, edges.size - 1)]
    nearest = np.where(np.abs(expected - before) <= np.abs(after - expected), before, after)
    miss = np.abs(nearest - expected) >= tolerance
    if np.any(miss):
        where = expected[np.flatnonzero(miss)[0]]
        raise ValueError(f"{name}: no edge within {tolerance!r} of {where!r}")
    return nearest


def read_ascii_raw(path):
    """Real vectors of the first plot of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    if count < 1 or points < 1 or values - 1 - start != count:
        raise ValueError(f"{path}: {values - 1 - start} variables listed, header says {count}")
    names = [line.split()[1] for line in lines[start:values - 1]]
    flags = next((line for line in lines if line.startswith("Flags:")), "")
    if "complex" in flags:
        raise ValueError(f"{path}: complex data")

    tokens = " ".join(lines[values:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not numeric") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, index + 1].copy() for index, name in enumerate(names)}


def kick_sensitivity(plus, minus, charge):
    """Edge shift per unit charge from two runs kicked with +charge and -charge."""
    plus = _finite_array(plus, "plus")
    minus = _finite_array(minus, "minus")
    if plus.shape != minus.shape or plus.size == 0:
        raise ValueError(f"plus has {plus.size} edges, minus {minus.size}")
    charge = _time(charge, "charge")
    if charge <= 0:
        raise ValueError(f"charge must be positive, not {charge!r}")
    return (plus - minus) / (2 * charge)


def instant_weights(instants):
    instants = _edges(instants, "instants", 2)
    gaps = np.diff(instants)
    weights = np.zeros(instants.size)
    weights[:-1] += gaps / 2
    weights[1:] += gaps / 2
    return weights


def white_variance(instants, sensitivity, density):
    """Edge variance from white current noise of one-sided density S in A^2/Hz.

    All of it folds into the band of the sampled edges, so var = 1/2 * integral of h^2 S over tau.
    """
    weights = instant_weights(instants)
    sensitivity = _finite_array(sensitivity, "sensitivity")
    density = _finite_array(density, "density")
    if not sensitivity.size == density.size == weights.size:
        raise ValueError("instants, sensitivity and density differ in length")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return float(0.5 * np.sum(weights * sensitivity ** 2 * density))


def coloured_variance(frequency, instants, sensitivity, density, low, high):
    """Edge variance from current noise whose density follows the bias, a spectrum for each instant.

    The instants share their sources, so they add coherently:
    var = integral of |sum_j w_j h_j sqrt(S_j(f)) exp(-2 pi i f tau_j)|^2 df.
    """
    frequency = _edges(frequency, "frequency", 2)
    instants = _finite_array(instants, "instants")
    weights = instant_weights(instants)
    sensitivity = _finite_array(sensitivity, "sensitivity")
    density = np.asarray(density, dtype=float)
    if sensitivity.size != instants.size or density.shape != (instants.size, frequency.size):
        raise ValueError("density must have one spectrum a instant, on the frequency grid")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density is negative or not finite")
    phase = np.exp(-2j * np.pi * np.outer(instants - instants[0], frequency))
    amplitude = np.abs(np.sum((weights * sensitivity)[:, None] * np.sqrt(density) * phase, axis=0))
    return band_integral(frequency, amplitude ** 2, low, high)


def band_integral(frequency, spectrum, low, high):
    """Integral of a one-sided spectrum from low to high, a power law between grid points."""
    frequency = _edges(frequency, "frequency", 2)
    spectrum = _finite_array(spectrum, "spectrum")
    if spectrum.size != frequency.size:
        raise ValueError(f"{spectrum.size} spectrum points for {frequency.size} frequencies")
    if np.any(spectrum < 0):
        raise ValueError("a spectrum value is negative")
    low, high = _time(low, "low"), _time(high, "high")
    if not 0 < low < high:
        raise ValueError(f"band {low!r} to {high!r} is empty")
    if frequency[0] <= 0:
        raise ValueError("frequencies must be positive")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")

    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.array([_power_law(frequency, spectrum, f) for f in grid])
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(total)


def _power_law(frequency, spectrum, at):
    index = int(np.clip(np.searchsorted(frequency, at), 1, frequency.size - 1))
    f1, f2 = frequency[index - 1], frequency[index]
    s1, s2 = spectrum[index - 1], spectrum[index]
    if s1 <= 0 or s2 <= 0:
        return float(np.interp(at, [f1, f2], [s1, s2]))
    return float(s1 * (s2 / s1) ** (math.log(at / f1) / math.log(f2 / f1)))


def combine_jitter(own, common):
    """Line jitter from rms parts a unit, as (total, own, common). Common noise adds linearly."""
    own = _finite_array(own, "own")
    common = _finite_array(common, "common")
    if own.size == 0 or common.size == 0:
        raise ValueError("no units given")
    if np.any(own < 0) or np.any(common < 0):
        raise ValueError("an rms value is negative")
    own_total = float(np.sqrt(np.sum(own ** 2)))
    common_total = float(np.sum(common))
    return float(np.hypot(own_total, common_total)), own_total, common_total
