#!/usr/bin/env python3
import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 2e-9
STEP = 10e-12
FAST_END = 1.667e-9
SLOW_END = 2.5e-9
WORKERS = 3

# Each code is held for a slot, and edges launched after the first two periods are timed. An
# edge still in the line when the code changes is dropped, and at least one must arrive. The
# band sweeps run at 250 MHz, because at 500 MHz the slowest band at code 127 swallows pulses
# at ss_hot; the carries and the duty cycle are taken at 500 MHz.
SWEEP = {"period": 4e-9, "periods": 3, "timed": (1, 2)}
CLOCK = {"period": PERIOD, "periods": 5, "timed": (2, 3)}
SLOW_CLOCK = {"period": SLOW_END, "periods": 5, "timed": (2, 3)}
FAST_CLOCK = {"period": FAST_END, "periods": 5, "timed": (2, 3)}

# the delay is linear in the code within 0.3 codes, so three codes give each band's table; code 54
# is where the band search probes. The carries of bits 4, 5 and 6 hold the largest steps and are
# timed with their neighbours in the band that the search picks at 500 MHz.
SWEEP_CODES = [0, 54, 127]
PROBE_CODE = 54
CARRY_CODES = [15, 16, 31, 32, 63, 64]

# The bias generator starts from its enabled operating point with the line idle. Once the line
# runs, vbn and vbp move by about 10 mV and settle in some 20 ns, and they move a few mV more
# with the code, so the line starts early and the check compares slot averages. Successive
# edges of one code still differ by up to about 0.4 % for the same reason.
LAUNCH = 2e-9
SETTLE = 20e-9
BIAS_DRIFT = 10e-3
EDGE_SPREAD = 0.005

TAPS = [f"v(t{k})" for k in range(9)]
UNITS = [f"v(xline.{side}{k})" for k in range(9) for side in "pn"]


def bias_lines(env, band):
    vdd = env["vdd"]
    return [
        f"vband0 band0 0 {vdd if band & 1 else 0}",
        f"vband1 band1 0 {vdd if band & 2 else 0}",
        f"ven enable 0 {vdd}",
        "vbias vdd_bias 0 {vdd}",
        "xbias enable band0 band1 vbn vbp vdd_bias 0 bias_gen",
        "cw_vbn vbn 0 20f $ wire estimate",
        "cw_vbp vbp 0 20f $ wire estimate",
    ]


def code_sources(codes, start, slot, vdd):
    """One PWL source per bit, changing code at each slot boundary with 50 ps edges."""
    lines = []
    for bit in range(7):
        points = []
        level = 0.0
        for index, code in enumerate(codes):
            new = vdd if (code >> bit) & 1 else 0.0
            at = start + index * slot
            points += [f"{at:.4e} {level:g}", f"{at + 50e-12:.4e} {new:g}"]
            level = new
        lines.append(f"vb{bit} b{bit} 0 pwl(0 0 {' '.join(points)})")
    return lines


def deck(env, band, codes, loaded, clock, extra_time=0.0):
    vdd = env["vdd"]
    period = clock["period"]
    slot = clock["periods"] * period
    start = SETTLE
    stop = start + len(codes) * slot + extra_time
    taps = " ".join(f"t{k}" for k in range(9))
    lines = [
        f"line band {band}",
        spice.includes(env, "line.spice"),
        "vdd_ck vdd_ck 0 {vdd}",
        "vdd_in vdd_in 0 {vdd}",
        "vdd_unit vdd_unit 0 {vdd}",
        "vdd_tap vdd_tap 0 {vdd}",
        "vdd_det vdd_det 0 {vdd}",
        "vdd_lane vdd_lane 0 {vdd}",
        *bias_lines(env, band),
        # reference clock behind 50 ohm into the reference buffer
        f"vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
        "rref refsrc refclk 50",
        "xref refclk ck vdd_ck 0 ref_buf",
        "cw_ck ck 0 20f $ wire estimate",
        f"vlaunch launchsrc 0 pwl(0 0 {LAUNCH:.4e} 0 {LAUNCH + 50e-12:.4e} {vdd})",
        "rlaunch launchsrc launch 50",
        *code_sources(codes, start, slot, vdd),
        f"xline ck launch 0 b0 b1 b2 b3 b4 b5 b6 vbn vbp {taps} vdd_in vdd_unit vdd_tap 0 line",
        *[f"xload{k} t{k} vdd_det vdd_lane 0 tap_load" for k in loaded],
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
        f"wrdata waves.txt {' '.join(TAPS + UNITS)} v(vbn) v(vbp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start


def follow(units, tap8, launch):
    """Tap 8 time of the edge that leaves tap 0 at launch.

    The edge is followed through the differential unit outputs, each the first crossing after
    the one before, so a tap buffer in between cannot lose it. None if it has not reached tap 8
    by the end of the run.
    """
    before = units[0][units[0] <= launch]
    if before.size == 0:
        raise RuntimeError(f"tap 0 edge at {launch:.4e} s has no unit crossing before it")
    time = before[-1]
    for crossings in units[1:] + [tap8]:
        later = crossings[crossings > time]
        if later.size == 0:
            return None
        time = later[0]
    return time


def slot_delays(waves, codes, start, clock, vdd):
    """Line delay (tap 8 minus tap 0) for every code, from the timed edges of its slot."""
    period = clock["period"]
    slot = clock["periods"] * period
    tap0 = measure.crossings(*waves["v(t0)"], vdd / 2, "rise")
    tap8 = measure.crossings(*waves["v(t8)"], vdd / 2, "rise")
    t = waves["v(t0)"][0]
    units = [measure.crossings(t, waves[f"v(xline.p{k})"][1] - waves[f"v(xline.n{k})"][1], 0.0, "rise")
             for k in range(9)]
    delays = {}
    for index, code in enumerate(codes):
        begin = start + index * slot
        found = []
        for number in clock["timed"]:
            window = (tap0 >= begin + number * period) & (tap0 < begin + (number + 1) * period)
            if np.count_nonzero(window) != 1:
                raise RuntimeError(f"code {code}: {np.count_nonzero(window)} tap-0 edges in timed period {number}")
            launch = tap0[window][0]
            arrival = follow(units, tap8, launch)
            if arrival is not None and arrival < begin + slot:
                found.append(arrival - launch)
        if not found:
            raise RuntimeError(f"code {code}: no timed edge reaches tap 8 before the code changes")
        if max(found) - min(found) > EDGE_SPREAD * min(found):
            raise RuntimeError(f"code {code}: timed edges differ by {(max(found) - min(found)) * 1e12:.2f} ps")
        delays[code] = float(np.mean(found))
    return delays


def run_band(env, band, codes, name, loaded, clock, extra_time=0.0):
    text, start = deck(env, band, codes, loaded, clock, extra_time)
    slot = clock["periods"] * clock["period"]
    folder = env["dir"] / name
    spice.run(text, folder, "line")
    waves = measure.read_wrdata(folder / "waves.txt", TAPS + UNITS + ["v(vbn)", "v(vbp)"])
    for node in ("v(vbn)", "v(vbp)"):
        t, v = waves[node]
        means = []
        for index in range(len(codes)):
            inside = (t >= start + index * slot) & (t < start + (index + 1) * slot)
            means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        drift = max(means) - min(means)
        if drift > BIAS_DRIFT:
            raise RuntimeError(f"{name}: {node} moves by {drift * 1e3:.1f} mV while codes are timed")
    return slot_delays(waves, codes, start, clock, env["vdd"]), waves, start


def crossing_code(codes, delays, target):
    """Code (fractional) where the piecewise-linear table reaches target, extrapolated at the ends."""
    codes = np.asarray(codes, float)
    delays = np.asarray(delays, float)
    if target <= delays[0]:
        slope = (delays[1] - delays[0]) / (codes[1] - codes[0])
        return codes[0] + (target - delays[0]) / slope
    if target >= delays[-1]:
        slope = (delays[-1] - delays[-2]) / (codes[-1] - codes[-2])
        return codes[-1] + (target - delays[-1]) / slope
    return float(np.interp(target, delays, codes))


def band_figures(table):
    codes = sorted(table)
    delays = [table[code] for code in codes]
    fast = crossing_code(codes, delays, FAST_END)
    slow = crossing_code(codes, delays, SLOW_END)
    spare = min(np.floor(fast), np.floor(127 - slow))
    return {"spare": int(spare), "span": table[127] / table[0]}


def code_for(table, target):
    """Nearest whole code at which the band's table reaches target, within 0 to 127."""
    codes = sorted(table)
    code = crossing_code(codes, [table[c] for c in codes], target)
    return int(min(127, max(0, round(code))))


def search_band(tables):
    """The band the search picks: the slowest band still early at the probe code, else band 0."""
    early = [band for band in range(4) if tables[band][PROBE_CODE] < PERIOD]
    return max(early) if early else 0


def lock_code(table):
    """Smallest code whose delay is at least one period, the code the loop settles on."""
    codes = sorted(table)
    code = crossing_code(codes, [table[c] for c in codes], PERIOD)
    return int(min(127, max(0, np.ceil(code))))


def overlap(faster, slower):
    """Codes shared by two adjacent bands, counted in each band, the smaller of the two."""
    codes_fast = sorted(faster)
    codes_slow = sorted(slower)
    in_fast = 127 - crossing_code(codes_fast, [faster[c] for c in codes_fast], slower[0])
    in_slow = crossing_code(codes_slow, [slower[c] for c in codes_slow], faster[127])
    return int(np.floor(min(in_fast, in_slow)))


def duty_error(waves, begin, end, vdd):
    worst = 0.0
    for name in TAPS:
        t, v = waves[name]
        inside = (t >= begin) & (t <= end)
        _, error = measure.duty_cycle(t[inside], v[inside], vdd / 2, begin)
        worst = max(worst, error)
    return worst


def sweep_figures(tables, figures, best):
    results = {
        "spare_codes": figures[best]["spare"],
        "band_overlap_codes": min(overlap(tables[b], tables[b + 1]) for b in range(3)),
        "best_band": best,
        "span": figures[best]["span"],
    }
    for band in range(4):
        results[f"band{band}_d0_ns"] = tables[band][0] * 1e9
        results[f"band{band}_span"] = figures[band]["span"]
        results[f"band{band}_spare"] = figures[band]["spare"]
    for band in range(3):
        results[f"ratio_{band + 1}_{band}"] = tables[band + 1][PROBE_CODE] / tables[band][PROBE_CODE]
    return results


def main():
    parser = argparse.ArgumentParser(description="line bench")
    parser.add_argument("--sweep", action="store_true", help="band sweeps alone: band cover and overlap")
    options = parser.parse_args()
    env = spice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]

    # band sweeps; the band decks time taps 0 and 8 only, so only those two carry their tap loads
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {band: pool.submit(run_band, env, band, SWEEP_CODES, f"band{band}", (0, 8), SWEEP)
                for band in range(4)}
        tables = {band: job.result()[0] for band, job in jobs.items()}
    figures = {band: band_figures(table) for band, table in tables.items()}
    best = max(range(4), key=lambda band: figures[band]["spare"])
    if options.sweep:
        for name, value in sweep_figures(tables, figures, best).items():
            print(f"{name} = {value:.4g}")
        return 0
    chosen = search_band(tables)
    lock = lock_code(tables[chosen])

    # carries, then the lock step with a hold at the lock code, in the searched band at 500 MHz;
    # the running line at 400 and 600 MHz in the best band, each at the code that gives one period
    lock_codes = [max(lock - 1, 0), lock, min(lock + 1, 127)]
    slow_code = code_for(tables[best], SLOW_END)
    fast_code = code_for(tables[best], FAST_END)
    runs = [(chosen, CARRY_CODES, f"carries{chosen}", CLOCK, 0.0),
            (chosen, lock_codes, f"lock{chosen}", CLOCK, 4 * PERIOD),
            (best, [slow_code], f"slow{best}", SLOW_CLOCK, 4 * SLOW_END),
            (best, [fast_code], f"fast{best}", FAST_CLOCK, 4 * FAST_END)]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_band, env, band, codes, name, range(9), clock, extra_time=extra)
                for band, codes, name, clock, extra in runs]
        results = [job.result() for job in jobs]

    duties = []
    for (band, codes, name, clock, extra), (_, waves, start) in zip(runs[1:], results[1:]):
        period = clock["period"]
        slot = clock["periods"] * period
        begin = start + (len(codes) - 1) * slot + 3 * period
        duties.append(duty_error(waves, begin, begin + slot, vdd))
    carries = {**results[0][0], **results[1][0]}
    carry_codes = CARRY_CODES + lock_codes

    table = tables[chosen]
    codes = sorted(table)
    steps = [carries[b] - carries[a] for a, b in zip(CARRY_CODES[::2], CARRY_CODES[1::2])]
    lock_step = (carries[lock_codes[-1]] - carries[lock_codes[0]]) / (lock_codes[-1] - lock_codes[0])
    slopes = [(table[b] - table[a]) / (b - a) for a, b in zip(codes[:-1], codes[1:])]
    monotonic = all(step > 0 for step in steps) and lock_step > 0 and all(
        all(np.diff([tables[band][c] for c in sorted(tables[band])]) > 0) for band in range(4))

    report = env["dir"] / "line_tables.txt"
    with report.open("w") as handle:
        handle.write(f"corner {env['corner']}, best band {best}, searched band {chosen}, "
                     f"lock code {lock}, 400 MHz code {slow_code}, 600 MHz code {fast_code}\n")
        for band in range(4):
            row = " ".join(f"{code}:{tables[band][code] * 1e12:.1f}" for code in sorted(tables[band]))
            handle.write(f"band {band} spare {figures[band]['spare']} span {figures[band]['span']:.4f} ps {row}\n")
        row = " ".join(f"{code}:{carries[code] * 1e12:.1f}" for code in carry_codes)
        handle.write(f"carries band {chosen} ps {row}\n")
        handle.write("duty error 500, 400, 600 MHz (%) " + " ".join(f"{duty:.3f}" for duty in duties) + "\n")

    results = sweep_figures(tables, figures, best)
    results.update({
        "duty_error_pct": max(duties),
        "search_band": chosen,
        "lock_code": lock,
        "lock_step_ps": lock_step * 1e12,
        "step_ps": max(steps + slopes + [lock_step]) * 1e12,
        "monotonic": int(monotonic),
        "band0_early_at_54": int(tables[0][PROBE_CODE] < PERIOD),
        "duty_500_pct": duties[0],
        "duty_400_pct": duties[1],
        "duty_600_pct": duties[2],
        "code_400": slow_code,
        "code_600": fast_code,
    })
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
