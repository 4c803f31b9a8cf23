#!/usr/bin/env python3

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 2e-9
STEP = 10e-12
BAND = 0
TAPS = [f"t{k}" for k in range(9)]

# main against replica
MATCH_CODE = 32
MATCH_LAUNCH = 21.9e-9
MATCH_WINDOW = (14e-9, 26e-9)

# live replica code change
# bit 6 arrives first at instants 0, 1, 4 and 5 and last at the others, which gives every
# direction every skew twice
MOVE_START = 10e-9
MOVE_EVENT = 9.5e-9
MOVE_REQUEST = 0.5e-9
MOVE_RELEASE = 5e-9
MOVE_INSTANTS = 8
MOVE_SKEW = 400e-12
MOVE_CODES = (63, 64)
LAST_BIT = "xrline.c8_6"

# code settling
# the code changes 1 ns before launch falls because the decision's new code and the fall of
# launch_req share a logic edge
SETTLE_CHANGES = [(0, 127), (63, 64)]
LOGIC_CYCLE = 8 * PERIOD
FIRST_LAUNCH = 5.9e-9
CODE_LEAD = 1e-9
HELD_EDGE = 4e-9

CODE_EDGE = 100e-12
CODE_SOURCE = 1e3


def jobs():
    return max(1, int(os.environ.get("RUBATO_JOBS", "2")))


def bit(code, index):
    return (code >> index) & 1


def code_sources(prefix, changes, vdd):
    """A PWL source for each bit behind a logic-like resistance, from (time, code, skews) changes."""
    lines = []
    for index in range(7):
        level = bit(changes[0][1], index) * vdd
        points = [f"0 {level:g}"]
        for time, code, skews in changes[1:]:
            new = bit(code, index) * vdd
            if new == level:
                continue
            at = time + skews[index]
            points += [f"{at:.5e} {level:g}", f"{at + CODE_EDGE:.5e} {new:g}"]
            level = new
        lines += [f"v{prefix}{index} {prefix}{index}_source 0 pwl({' '.join(points)})",
                  f"r{prefix}{index} {prefix}{index}_source {prefix}{index} {CODE_SOURCE:g}"]
    return lines


def pulse_source(name, node, edges, vdd):
    """A logic signal behind 50 ohm that toggles at each of edges."""
    points = ["0 0"]
    level = 0.0
    for time in edges:
        new = vdd - level
        points += [f"{time:.5e} {level:g}", f"{time + 50e-12:.5e} {new:g}"]
        level = new
    return [f"v{name} {node}_source 0 pwl({' '.join(points)})", f"r{name} {node}_source {node} 50"]


def common(env, title, band=BAND):
    vdd = env["vdd"]
    return [
        title,
        spice.includes(env, "line.spice", "replica_line.spice"),
        "vdd vdd 0 {vdd}",
        f"vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})",
        "rref refsrc refclk 50",
        "xref refclk ck vdd 0 ref_buf",
        "cw_ck ck 0 20f $ wire estimate",
        "cload_ck ck 0 40f $ the core's other clock inputs",
        f"vband0 band0 0 {bit(band, 0) * vdd}",
        f"vband1 band1 0 {bit(band, 1) * vdd}",
        "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen",
        "cw_vbn vbn 0 20f $ wire estimate",
        "cw_vbp vbp 0 20f $ wire estimate",
    ]


def main_line(prefix, launch):
    taps = " ".join(f"{prefix}{tap}" for tap in TAPS)
    codes = " ".join(f"{prefix}c{index}" for index in range(7))
    lines = [f"x{prefix}line ck {launch} {prefix}once {codes} vbn vbp {taps} vdd vdd vdd 0 latched_line",
             # once rises after the operating point to start the stage with nothing passed
             f"v{prefix}once {prefix}once 0 pwl(0 0 10p {{vdd}})"]
    lines += [f"x{prefix}load{tap} {prefix}{tap} vdd vdd 0 tap_load" for tap in TAPS]
    return lines


def replica_line(prefix):
    taps = " ".join(f"{prefix}{tap}" for tap in TAPS)
    codes = " ".join(f"{prefix}c{index}" for index in range(7))
    lines = [f"x{prefix}line ck {prefix}req {codes} vbn vbp {taps} {prefix}load vdd vdd vdd 0 replica_line"]
    lines += [f"x{prefix}load{tap} {prefix}{tap} vdd vdd 0 tap_load" for tap in TAPS]
    return lines


def finish(lines, stop, saved):
    return "\n".join(lines + [
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({name})" for name in saved),
        f"tran {STEP / 2:.3e} {stop:.5e} 0 {STEP:.3e}",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in saved),
        ".endc",
        ".end",
    ]) + "\n"


def match_deck(env):
    vdd = env["vdd"]
    lines = common(env, f"main against replica, band {BAND} code {MATCH_CODE}")
    lines += main_line("m", "launch")
    lines += pulse_source("launch", "launch", [MATCH_LAUNCH], vdd)
    lines += code_sources("mc", [(0, MATCH_CODE, None)], vdd)
    lines += replica_line("r")
    lines += pulse_source("req", "rreq", [1e-9], vdd)
    lines += code_sources("rc", [(0, MATCH_CODE, None)], vdd)
    saved = ["mt0", "mt8", "rt0", "rt8", "rload"]
    return finish(lines, MATCH_WINDOW[1], saved), saved


def move_times():
    """(bits change, request rises, request falls, new code, skews) for every move."""
    events = []
    for instant in range(MOVE_INSTANTS):
        change = MOVE_START + instant * (MOVE_EVENT + PERIOD / MOVE_INSTANTS)
        code = MOVE_CODES[1] if instant % 2 == 0 else MOVE_CODES[0]
        if instant % 4 < 2:
            skews = [MOVE_SKEW] * 6 + [0.0]
        else:
            skews = [0.0] * 6 + [MOVE_SKEW]
        events.append((change, change + MOVE_REQUEST, change + MOVE_RELEASE, code, skews))
    return events


def move_deck(env):
    vdd = env["vdd"]
    events = move_times()
    lines = common(env, "replica code change")
    lines += replica_line("r")
    changes = [(0, MOVE_CODES[0], None)] + [(change, code, skews) for change, _, _, code, skews in events]
    lines += code_sources("rc", changes, vdd)
    # the first request loads the starting code
    requests = [1e-9, 5e-9]
    for _, rise, fall, _, _ in events:
        requests += [rise, fall]
    lines += pulse_source("req", "rreq", requests, vdd)
    saved = [f"r{tap}" for tap in TAPS] + ["rload", LAST_BIT]
    stop = events[-1][0] + MOVE_EVENT + 4 * PERIOD
    return finish(lines, stop, saved), saved


def settle_times(codes):
    """Launch edges and code changes of one settling deck."""
    launch = FIRST_LAUNCH
    edges = [launch]
    changes = [(0, codes[0], None)]
    for code in codes[1:]:
        change = launch + HELD_EDGE
        launch = change + LOGIC_CYCLE
        edges += [change + CODE_LEAD, launch]
        changes.append((change, code, [0.0] * 7))
    return edges, changes


def settle_deck(env, codes):
    vdd = env["vdd"]
    edges, changes = settle_times(codes)
    lines = common(env, "main line code settling, codes " + " then ".join(str(code) for code in codes))
    lines += main_line("m", "launch")
    lines += pulse_source("launch", "launch", edges, vdd)
    lines += code_sources("mc", changes, vdd)
    saved = ["mt0", "mt8"]
    return finish(lines, edges[-1] + 3 * PERIOD, saved), saved, edges[::2]


def settle_plans():
    """Codes before each launch of every settling deck, by name."""
    plans = {}
    for first, second in SETTLE_CHANGES:
        plans[f"settle_{first}_{second}"] = (first, second, first)
        for code in (first, second):
            plans[f"settle_{code}"] = (code, code, code)
    return plans


def simulate(env, name, text, saved):
    folder = env["dir"] / name
    spice.run(text, folder, name)
    return measure.read_wrdata(folder / "waves.txt", [f"v({node})" for node in saved])


def rises(waves, node, vdd):
    return measure.crossings(*waves[f"v({node})"], vdd / 2, "rise")


def first_after(edges, time, name):
    later = edges[edges > time]
    if later.size == 0:
        raise RuntimeError(f"{name}: no edge after {time:.4e} s")
    return later[0]


def match_figure(waves, vdd):
    main0 = first_after(rises(waves, "mt0", vdd), MATCH_LAUNCH, "main tap 0")
    main8 = first_after(rises(waves, "mt8", vdd), main0, "main tap 8")
    # only the level of load in the window counts, because the synchroniser may come up with it high
    time, load = waves["v(rload)"]
    inside = (time >= MATCH_WINDOW[0]) & (time <= MATCH_WINDOW[1])
    if not inside.any() or load[inside].min() < vdd / 2:
        raise RuntimeError("replica load is not high through the window")
    mean, _ = measure.static_error(rises(waves, "rt0", vdd), rises(waves, "rt8", vdd), PERIOD, MATCH_WINDOW[0])
    return {"main_delay": main8 - main0, "replica_delay": mean + PERIOD}


def move_figure(waves, vdd):
    events = move_times()
    load_rise = rises(waves, "rload", vdd)
    load_fall = measure.crossings(*waves["v(rload)"], vdd / 2, "fall")
    # the synchroniser may come up with load high, and then it falls once before the first request
    load_fall = load_fall[load_fall > load_rise[0]] if load_rise.size else load_fall
    if load_rise.size != len(events) + 1 or load_fall.size != len(events) + 1:
        raise RuntimeError(f"load rose {load_rise.size} and fell {load_fall.size} times, "
                           f"{len(events) + 1} expected")
    for (change, rise, _, _, _), up, down in zip(events, load_rise[1:], load_fall[1:]):
        if not rise < up < down < change + MOVE_EVENT:
            raise RuntimeError(f"handshake of the move at {change:.4e} s out of its window")

    # every move must reach bit 6 of the last unit's latch once
    last_up = rises(waves, LAST_BIT, vdd)
    last_down = measure.crossings(*waves[f"v({LAST_BIT})"], vdd / 2, "fall")
    for change, _, _, code, _ in events:
        window = (change, change + MOVE_EVENT)
        ups = np.count_nonzero((last_up > window[0]) & (last_up < window[1]))
        downs = np.count_nonzero((last_down > window[0]) & (last_down < window[1]))
        if (ups, downs) != ((1, 0) if bit(code, 6) else (0, 1)):
            raise RuntimeError(f"the move to {code} at {change:.4e} s did not reach the last unit once")

    # step of each move, with the line delay before and after it extrapolated to the rise of
    # load because the filtered bias drifts meanwhile
    tap0 = rises(waves, "rt0", vdd)
    tap8 = rises(waves, "rt8", vdd)
    starts = tap0[(tap0 > MOVE_START - 4 * PERIOD) & (tap0 < tap8[-1])]
    delays = np.array([tap8[tap8 > start][0] - start for start in starts])
    steps = {code: [] for code in MOVE_CODES}
    for (change, _, _, code, _), up in zip(events, load_rise[1:]):
        before = (starts > up - 3 * PERIOD) & (starts < up)
        after = (starts > up + 2 * PERIOD) & (starts < up + 4.5 * PERIOD)
        if before.sum() < 2 or after.sum() < 2:
            raise RuntimeError(f"too few cycles around the move at {change:.4e} s")
        fit_before = np.polyval(np.polyfit(starts[before], delays[before], 1), up)
        fit_after = np.polyval(np.polyfit(starts[after], delays[after], 1), up)
        steps[code].append(fit_after - fit_before)
    step = (np.mean(steps[max(MOVE_CODES)]) - np.mean(steps[min(MOVE_CODES)])) / 2

    by_tap = []
    for tap in TAPS:
        for edge in ("rise", "fall"):
            edges = measure.crossings(*waves[f"v(r{tap})"], vdd / 2, edge)
            by_tap.append((tap, edge, measure.edge_move(edges, PERIOD, MOVE_START - PERIOD / 2)))
    return {"edge_move": max(value for _, _, value in by_tap), "step": step, "by_tap": by_tap}


def settle_figure(waves, vdd, launches):
    """First-edge delay, tap 0 to tap 8, after every launch."""
    tap0 = rises(waves, "mt0", vdd)
    tap8 = rises(waves, "mt8", vdd)
    delays = []
    for launch in launches:
        first = first_after(tap0, launch, "main tap 0")
        last = first_after(tap8, first, "main tap 8")
        delays.append(last - first)
    return delays


def settle_error(delays, plans):
    """Worst difference between a launch after a code change and the same launch with the code held."""
    for name, codes in plans.items():
        values = np.asarray(delays.get(name, []), dtype=float)
        if values.shape != (len(codes),) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"{name}: expected {len(codes)} positive delays, got {delays.get(name)}")
    worst = 0.0
    rows = []
    for name, codes in plans.items():
        if len(set(codes)) == 1:
            continue
        for index in range(1, len(codes)):
            held_name = f"settle_{codes[index]}"
            if plans.get(held_name) != (codes[index],) * len(codes):
                raise ValueError(f"{name}: no deck holds code {codes[index]} over the same launches")
            held = delays[held_name][index]
            changed = delays[name][index]
            rows.append((codes[index - 1], codes[index], changed, held))
            worst = max(worst, abs(changed - held))
    return worst, rows


def main():
    env = spice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]

    runs = {"move": move_deck(env), "match": match_deck(env)}
    plans = settle_plans()
    launches = {}
    for name, codes in plans.items():
        text, saved, launches[name] = settle_deck(env, codes)
        runs[name] = (text, saved)

    # the longest decks first, so that the processes finish together
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {name: pool.submit(simulate, env, name, *deck) for name, deck in runs.items()}
        waves = {name: future.result() for name, future in futures.items()}

    match = match_figure(waves["match"], vdd)
    move = move_figure(waves["move"], vdd)
    delays = {name: settle_figure(waves[name], vdd, launches[name]) for name in plans}
    worst, rows = settle_error(delays, plans)

    report = env["dir"] / "code_change.txt"
    with report.open("w") as handle:
        handle.write(f"corner {env['corner']}, band {BAND}\n")
        handle.write(f"match code {MATCH_CODE}: main {match['main_delay'] * 1e12:.2f} ps, "
                     f"replica {match['replica_delay'] * 1e12:.2f} ps\n")
        handle.write(f"move: largest {move['edge_move'] * 1e12:.2f} ps, step {move['step'] * 1e12:.2f} ps\n")
        for tap, edge, value in move["by_tap"]:
            handle.write(f"move: {tap} {edge} {value * 1e12:.2f} ps\n")
        for name, values in delays.items():
            handle.write(f"{name}: " + " ".join(f"{value * 1e12:.3f}" for value in values) + " ps\n")
        for before, after, changed, held in rows:
            handle.write(f"settle: {after} after {before}: {changed * 1e12:.3f} ps, "
                         f"held {held * 1e12:.3f} ps\n")

    results = {
        "main_replica_ps": abs(match["main_delay"] - match["replica_delay"]) * 1e12,
        "main_delay_ps": match["main_delay"] * 1e12,
        "edge_move_ps": move["edge_move"] * 1e12,
        "code_step_ps": move["step"] * 1e12,
        "settle_error_ps": worst * 1e12,
    }
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"code: {error}", file=sys.stderr)
        sys.exit(1)
