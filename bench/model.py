#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import scenarios  # noqa: E402
import spice  # noqa: E402
from delay_table import (BANDS, CHECK_POINTS, DETECTOR_TAPS, FIT_BOUND_PS, PointTable,  # noqa: E402
                         TapTables, fit_band_scaled, fit_error, fit_points)
from environment import DETECTOR_OFFSET_PS, LINE_NOISE_PS, REFERENCE_JITTER_PS  # noqa: E402

TEMPERATURES = (125.0, 25.0, -40.0)
CLOCK_PERIOD = 2e-9
FIRST_EDGE = 0.1e-9       # the first rising reference edge starts here
RUN_LIMIT = 14e-9         # a tap 8 later than this is a failed run
START_SPREAD_PS = 10.0    # tap 0 moves by about 1 ps with the code, and by a period with a wrong start
RAMP_ERROR_LIMIT_PS = 25.0
# running replica: timed on its fourth rise, which must agree with the third
RUNNING_RISE = 4
RUNNING_SETTLED_PS = 1.0
RUNNING_MARGIN = 0.3e-9    # past the fourth rise at tap 8, for a line that runs slower
STILL_SEEDS = (1, 2, 3, 4)
BOUNDARY_FIRST_SEED = 101

TAP_NODES = ["m0"] + [f"m{tap}" for tap in DETECTOR_TAPS]
BIAS_NODES = ["vbn", "vbp"]
BIAS_TIME = 10e-12        # read before the first edge, close to the operating point

# deck count from free memory
DECK_GB = 1.3             # one deck peaked at 1.12 GB resident
RESERVE_GB = 4.0
FEWEST_DECKS = len(TEMPERATURES)
MOST_DECKS = 9
# Benches that start together all count memory that none has taken yet, so a deck beyond the
# fewest starts only once the deck before it has expanded and the memory is still free.
EXPANSION_S = 8.0
POLL_S = 1.0


def deck_head(env, title, temperature):
    """Reference buffer on a 500 MHz reference, the bias generator and the code sources."""
    lines = [title, spice.includes(env, "line.spice"),
             # a later .temp replaces the header's, while an .options temp line does not
             f".temp {temperature:g}",
             "vsup vdd 0 {vdd}",
             # The reference starts low, so the input stage's enable latch is transparent at the
             # operating point and holds the launched state; started high, the latch is bistable
             # there and came up fired at 125 C with the delay unit of 0.15 um switches.
             f"vref src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.4e} "
             f"{CLOCK_PERIOD:.4e})",
             "rref src refclk 50",
             "xref refclk ck vdd 0 ref_buf",
             "cw_ck ck 0 20f $ wire estimate",
             "vband0 band0 0 0", "vband1 band1 0 0",
             "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen",
             "cw_vbn vbn 0 20f $ wire estimate", "cw_vbp vbp 0 20f $ wire estimate"]
    return lines + [f"vc{bit} c{bit} 0 0" for bit in range(7)]


def first_edge_deck(env, temperature, runs):
    """The main line as the core loads it, from an empty line, one transistor run for each
    (index, (band, code)) of runs, its measures named by the index."""
    vdd = env["vdd"]
    half = vdd / 2
    lines = deck_head(env, f"main line first edge at {temperature:g} C", temperature)
    lines += ["vreq reqsrc 0 {vdd}", "rreq reqsrc launch_req 50",
              "xsl launch_req ck launch launchb vdd 0 dff",
              "xsa launch ck arm armb vdd 0 dff",
              "cw_launch launch 0 10f $ wire estimate", "cw_arm arm 0 10f $ wire estimate",
              "xmain ck launch vdd c0 c1 c2 c3 c4 c5 c6 vbn vbp m0 m1 m2 m3 m4 m5 m6 m7 m8 vdd vdd vdd 0 line"]
    lines += [f"xml{tap} m{tap} vdd vdd 0 tap_load" for tap in range(5)]
    for tap in DETECTOR_TAPS:
        # the detector's reference input is held low, so fb carries its load and nothing fires back
        lines += [f"xmg{tap} m{tap} launch fb{tap} vdd 0 gate",
                  f"xmn{tap} m{tap} 0 0 l{tap}p l{tap}n vdd 0 in_stage",
                  f"xpd{tap} 0 fb{tap} up{tap} dn{tap} vdd 0 pd"]
    # The operating point of an idle line is not unique (at 125 C it settled with the input stage
    # fired and every tap high, and the launch flop's master kept the last run's state), so every
    # run starts from the same launched state: the launch flop and the input stage's enable latch
    # holding launch high, the stage not fired, every unit's p output low.
    start = [f"v(launch)={vdd}", f"v(xsl.m)={vdd}", "v(arm)=0", "v(xsa.m)=0",
             f"v(xmain.xin.m)={vdd}", "v(xmain.xin.fired)=0"]
    start += [f"v(xmain.p{tap})=0 v(xmain.n{tap})={vdd}" for tap in range(9)]
    lines += [".ic " + " ".join(start), ".options method=trap klu", ".control", "set num_threads=1"]

    for index, (band, code) in runs:
        lines += [f"alter vband0 dc={(band & 1) * vdd}", f"alter vband1 dc={(band >> 1) * vdd}"]
        lines += [f"alter vc{bit} dc={((code >> bit) & 1) * vdd}" for bit in range(7)]
        # halt at the first edge at tap 8, then run three periods more
        lines += [f"stop when v(m8) > {half}",
                  f"tran 2p {RUN_LIMIT:.4e} 0 10p"]
        lines += [f"meas tran p{index}_{node} when v({node})={half} rise=1" for node in TAP_NODES]
        lines += [f"meas tran p{index}_{node} find v({node}) at={BIAS_TIME:.4e}" for node in BIAS_NODES]
        lines += ["destroy all", "delete all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def running_deck(env, temperature, runs):
    """The replica line as the core runs it, on a continuous 500 MHz reference, one transistor run
    for each (index, (band, code)) of runs; rises RUNNING_RISE - 1 and RUNNING_RISE are named q
    and p."""
    vdd = env["vdd"]
    half = vdd / 2
    lines = deck_head(env, f"replica line running at {temperature:g} C", temperature)
    # launch high and once low, as in the core
    lines += ["xrep ck vdd 0 c0 c1 c2 c3 c4 c5 c6 vbn vbp m0 m1 m2 m3 m4 m5 m6 m7 m8 vdd vdd vdd 0 line"]
    lines += [f"xrl{tap} m{tap} vdd vdd 0 tap_load" for tap in range(9)]
    start = [f"v(xrep.p{tap})=0 v(xrep.n{tap})={vdd}" for tap in range(9)]
    lines += [".ic " + " ".join(start), ".options method=trap klu", ".control", "set num_threads=1"]

    for index, (band, code) in runs:
        lines += [f"alter vband0 dc={(band & 1) * vdd}", f"alter vband1 dc={(band >> 1) * vdd}"]
        lines += [f"alter vc{bit} dc={((code >> bit) & 1) * vdd}" for bit in range(7)]
        # halt at the first edge at tap 8, then run three periods more
        lines += [f"stop when v(m8) > {half}",
                  f"tran 2p {RUN_LIMIT + (RUNNING_RISE - 1) * CLOCK_PERIOD:.4e} 0 10p",
                  "let first_tap8 = time[length(time) - 1]",
                  f"let running_stop = first_tap8 + {(RUNNING_RISE - 1) * CLOCK_PERIOD + RUNNING_MARGIN:.4e}",
                  "delete all",
                  "stop when time > $&running_stop",
                  "resume"]
        for node in TAP_NODES:
            lines += [f"meas tran q{index}_{node} when v({node})={half} rise={RUNNING_RISE - 1}",
                      f"meas tran p{index}_{node} when v({node})={half} rise={RUNNING_RISE}"]
        lines += [f"meas tran p{index}_{node} find v({node}) at={BIAS_TIME:.4e}" for node in BIAS_NODES]
        lines += ["destroy all", "delete all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_running(result, runs):
    """Every running run must have settled: its last two rises at tap 8 the same line delay."""
    for index, point in runs:
        names = [f"{prefix}{index}_{node}" for prefix in "qp" for node in ("m0", "m8")]
        missing = [name for name in names if name not in result]
        if missing:
            raise spice.SimulationError(f"measures missing: {', '.join(missing)}")
        before = result[f"q{index}_m8"] - result[f"q{index}_m0"]
        last = result[f"p{index}_m8"] - result[f"p{index}_m0"]
        if abs(last - before) * 1e12 > RUNNING_SETTLED_PS:
            raise spice.SimulationError(f"band and code {point}: the running replica moved by "
                                        f"{(last - before) * 1e12:.2f} ps between its last two rises")


def check_temperature(log, temperature, runs, per_run=1):
    """Every run of a deck must say in its log that it was made at the table's temperature (a
    running run says it twice, once more when it resumes after its first edge)."""
    seen = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if len(seen) != runs * per_run or any(abs(value - temperature) > 1e-6 for value in seen):
        raise spice.SimulationError(f"{runs} runs at {temperature:g} C expected ({per_run} analyses each), "
                                    f"the log shows {seen}")


def check_start(result, points):
    """Every run must fire on the same reference edge, or it did not start from the same state."""
    names = [f"p{index}_m0" for index in range(len(points))]
    missing = [name for name in names if name not in result]
    if missing:
        raise spice.SimulationError(f"measures missing: {', '.join(missing)}")
    times = [result[name] * 1e12 for name in names]
    if max(times) - min(times) > START_SPREAD_PS:
        early, late = int(np.argmin(times)), int(np.argmax(times))
        raise spice.SimulationError(f"tap 0 rose at {times[early]:.1f} ps at {points[early]} and at "
                                    f"{times[late]:.1f} ps at {points[late]}")


def check_bias(result, points, vdd):
    """Every run must start with vbn and vbp between the rails, or its operating point is not the circuit's."""
    for index, point in enumerate(points):
        for node in BIAS_NODES:
            name = f"p{index}_{node}"
            if name not in result:
                raise spice.SimulationError(f"measure missing: {name}")
            if not 0.0 < result[name] < vdd:
                raise spice.SimulationError(f"band and code {point}: {node} at {result[name]:.3f} V at the start")


def tap_delays(result, points):
    """Tap 5 to 8 delays (ps) after tap 0 at each point, from the measures of one deck."""
    delays = {}
    for index, point in enumerate(points):
        names = [f"p{index}_m{tap}" for tap in (0, *DETECTOR_TAPS)]
        missing = [name for name in names if name not in result]
        if missing:
            raise spice.SimulationError(f"measures missing: {', '.join(missing)}")
        start = result[names[0]]
        delays[point] = [(result[name] - start) * 1e12 for name in names[1:]]
        if not all(0 < value < RUN_LIMIT * 1e12 for value in delays[point]):
            raise spice.SimulationError(f"band and code {point}: tap delays {delays[point]} ps out of reach")
    return delays


def available_gb(meminfo="/proc/meminfo"):
    """MemAvailable of the machine in GB."""
    try:
        text = pathlib.Path(meminfo).read_text()
    except OSError as failure:
        raise spice.SimulationError(f"free memory not readable: {failure}") from None
    match = re.search(r"^MemAvailable:\s+(\d+) kB$", text, re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"{meminfo} gives no MemAvailable")
    return int(match.group(1)) / 2**20


def deck_count(free_gb):
    """First-edge decks to run side by side with free_gb of memory free."""
    if not free_gb >= 0:
        raise ValueError(f"free memory {free_gb!r} GB")
    fits = int((free_gb - RESERVE_GB) // DECK_GB)
    return min(MOST_DECKS, max(FEWEST_DECKS, fits))


def process_count(setting=None, meminfo="/proc/meminfo"):
    """Processes for the decks and the scenarios, and the free memory (GB) they came from, or None
    when MODEL_PROCESSES sets them."""
    if setting is None:
        setting = os.environ.get("MODEL_PROCESSES", "")
    if setting.strip():
        try:
            count = int(setting)
        except ValueError:
            raise ValueError(f"MODEL_PROCESSES={setting!r} is not a whole number") from None
        if not FEWEST_DECKS <= count <= MOST_DECKS:
            raise ValueError(f"MODEL_PROCESSES={count} outside {FEWEST_DECKS} to {MOST_DECKS}")
        return count, None
    free = available_gb(meminfo)
    return deck_count(free), free


def split_points(points, parts):
    """Deal the points in turn into parts, each point with its index in points."""
    if isinstance(parts, bool) or not isinstance(parts, int) or not 1 <= parts <= len(points):
        raise ValueError(f"{len(points)} points cannot be split into {parts!r} decks")
    return [[(index, points[index]) for index in range(part, len(points), parts)] for part in range(parts)]


def deck_plan(temperatures, points, decks):
    """(temperature, runs) of every deck: the decks shared evenly over the temperatures, and any
    left over given to the coldest, whose operating points take gmin stepping."""
    if len(set(temperatures)) != len(temperatures) or not 1 <= len(temperatures) <= decks:
        raise ValueError(f"{decks!r} decks cannot cover the temperatures {list(temperatures)}")
    shares = {temperature: decks // len(temperatures) for temperature in temperatures}
    for temperature in sorted(temperatures)[:decks % len(temperatures)]:
        shares[temperature] += 1
    return [(temperature, runs) for temperature in temperatures
            for runs in split_points(points, shares[temperature])]


def deck_name(temperature, part, parts, kind="first_edge"):
    name = f"{kind}_{temperature:+.0f}c".replace("+", "p").replace("-", "m")
    return name if parts == 1 else f"{name}_{part + 1}"


class Admission:
    """Lets FEWEST_DECKS decks run at once, and more only while the machine has memory for them."""

    def __init__(self, meminfo="/proc/meminfo"):
        self.meminfo = meminfo
        self.condition = threading.Condition()
        self.running = 0
        self.started = -float("inf")

    def room(self):
        return (time.monotonic() - self.started >= EXPANSION_S
                and available_gb(self.meminfo) - RESERVE_GB >= DECK_GB)

    def __enter__(self):
        with self.condition:
            while self.running >= FEWEST_DECKS and not self.room():
                self.condition.wait(timeout=POLL_S)
            self.running += 1
            self.started = time.monotonic()
        return self

    def __exit__(self, kind, value, trace):
        with self.condition:
            self.running -= 1
            self.condition.notify_all()
        return False


DECKS = {"first_edge": first_edge_deck, "running": running_deck}


def measure_deck(env, temperature, runs, name, admission=None, kind="first_edge"):
    if admission is not None:
        with admission:
            return measure_deck(env, temperature, runs, name, kind=kind)
    folder = env["dir"] / name
    prefixes = "pq" if kind == "running" else "p"
    expect = [f"{prefix}{index}_{node}" for index, _ in runs for node in TAP_NODES for prefix in prefixes]
    expect += [f"p{index}_{node}" for index, _ in runs for node in BIAS_NODES]
    started = time.time()
    result = spice.run(DECKS[kind](env, temperature, runs), folder, name, expect=expect)
    check_temperature((folder / f"{name}.log").read_text(), temperature, len(runs), 2 if kind == "running" else 1)
    if kind == "running":
        check_running(result, runs)
    return result, time.time() - started


def temperature_delays(temperature, decks, points, vdd):
    """(temperature, delays, wall) from the (runs, measures, wall) of every deck run at one
    temperature, checked as one set and timed by its slowest deck."""
    merged, covered = {}, []
    for runs, result, _ in decks:
        for index, _ in runs:
            merged.update({name: value for name, value in result.items() if name.startswith(f"p{index}_")})
            covered.append(index)
    if sorted(covered) != list(range(len(points))):
        raise spice.SimulationError(f"the decks at {temperature:g} C ran points {sorted(covered)}, "
                                    f"not each of the {len(points)} once")
    check_start(merged, points)
    check_bias(merged, points, vdd)
    return temperature, tap_delays(merged, points), max(wall for _, _, wall in decks)


def measure_decks(env, plan, points, processes, kind="first_edge"):
    """Run the decks of a plan side by side, and give (temperature, delays, wall) for each temperature."""
    temperatures = list(dict.fromkeys(temperature for temperature, _ in plan))
    counts = {temperature: [other for other, _ in plan].count(temperature) for temperature in temperatures}
    names, seen = [], []
    for temperature, _ in plan:
        names.append(deck_name(temperature, seen.count(temperature), counts[temperature], kind))
        seen.append(temperature)

    # one deck of each temperature in turn, coldest first, so the first decks admitted cover all three
    order = sorted(range(len(plan)), key=lambda index: (seen[:index].count(seen[index]), seen[index]))
    admission = Admission()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        jobs = {index: pool.submit(measure_deck, env, *plan[index], names[index], admission, kind) for index in order}
        done = [jobs[index].result() for index in range(len(plan))]

    measured = []
    for temperature in temperatures:
        decks = [(runs, result, wall) for (other, runs), (result, wall) in zip(plan, done) if other == temperature]
        measured.append(temperature_delays(temperature, decks, points, env["vdd"]))
    return measured


def measure_temperature(env, temperature, points):
    """Tap 5 to 8 first-edge delays (ps) from tap 0 at each (band, code), at one temperature, in one deck."""
    return measure_decks(env, deck_plan([temperature], points, 1), points, 1)[0]


def measure_tables(env, processes):
    """First-edge delays of the main line at the points of the fit and the checks."""
    points = fit_points() + list(CHECK_POINTS)
    return measure_decks(env, deck_plan(TEMPERATURES, points, processes), points, processes)


def measure_running(env, points):
    """Running delays of the replica line at points, at every temperature of the tables, one deck a
    temperature."""
    # the running decks come once the other benches of a sign-off run have grown, so they take
    # no more than the decks that need no free memory
    decks = FEWEST_DECKS
    return measure_decks(env, deck_plan(TEMPERATURES, points, decks), points, decks, kind="running")


def build_tables(measured):
    """Fit every temperature's table and check it against the codes measured outright."""
    temperatures, tables, errors = [], [], []
    for temperature, delays, _ in measured:
        table = fit_band_scaled(delays)
        checks = {point: delays[point] for point in CHECK_POINTS}
        error, where = fit_error(table, checks)
        temperatures.append(temperature)
        tables.append(table)
        errors.append((error, where, temperature))
    return TapTables(temperatures, tables), errors


class MachineError(RuntimeError):
    pass


def machine():
    """The model machine, refused unless it follows the interface that the scenarios drive."""
    try:
        import dll_model
    except ImportError as failure:
        raise MachineError(f"model/dll_model.py does not load: {failure}") from None

    missing = [name for name in ("Dll", "Cycle", "Parameters") if not hasattr(dll_model, name)]
    if missing:
        raise MachineError(f"model/dll_model.py has no {', '.join(missing)}")
    problems = scenarios.check_machine(dll_model.Dll, dll_model.Cycle, dll_model.Parameters)
    if problems:
        raise MachineError("model/dll_model.py does not follow the machine's interface: " + "; ".join(problems))
    return dll_model.Dll, dll_model.Parameters()


def scenario_jobs(setting):
    jobs = []
    for offset in scenarios.offsets():
        signed = dataclasses.replace(setting, offset_ps=offset)
        jobs += [("still", offset, seed, scenarios.replica_still, (dataclasses.replace(signed, seed=seed),))
                 for seed in STILL_SEEDS]
        jobs += [("ramp", offset, start, scenarios.ramp_run, (signed, start)) for start in scenarios.RAMP_ENDS]
        jobs += [("lock", offset, frequency, scenarios.lock_time, (signed, frequency))
                 for frequency in scenarios.LOCK_FREQUENCIES]
        jobs += [("free", offset, frequency, scenarios.lock_time, (signed, frequency, False))
                 for frequency in scenarios.LOCK_FREQUENCIES]
        jobs += [("range", offset, frequency, scenarios.range_point, (signed, frequency))
                 for frequency in scenarios.range_frequencies()]
    for index, offset in enumerate(scenarios.BOUNDARY_OFFSETS_PS):
        seeds = [BOUNDARY_FIRST_SEED + scenarios.BOUNDARY_SEEDS * index + run for run in range(scenarios.BOUNDARY_SEEDS)]
        jobs += [("boundary", offset, seed, scenarios.replica_boundary, (setting, offset, seed)) for seed in seeds]
    return jobs


def call(job):
    kind, offset, key, function, arguments = job
    return kind, offset, key, function(*arguments)


def run_scenarios(setting, processes):
    jobs = scenario_jobs(setting)
    # the long range points first, so the pool ends together
    jobs.sort(key=lambda job: job[0] != "range")
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, processes)) as pool:
        return list(pool.map(call, jobs, chunksize=4))


def number(value, digits=1):
    return f"{value:.{digits}f}"


def report_tables(tables, measured, errors, prefix="table", what="table"):
    for (temperature, _, wall), (error, where, _) in zip(measured, errors):
        name = f"{temperature:+.0f}".replace("+", "p").replace("-", "m")
        print(f"{prefix}_{name}_temperature_c = {temperature:g}")
        print(f"{prefix}_{name}_wall_s = {wall:.0f}")
        print(f"{prefix}_{name}_fit_error_ps = {error:.2f}")
        print(f"# {what} at {temperature:g} C: worst fit error {error:.2f} ps at band {where[0]} code {where[1]}")
        for band in range(BANDS):
            low, high = tables.tap8(band, 0, temperature), tables.tap8(band, 127, temperature)
            steps = np.diff([tables.tap8(band, code, temperature) for code in range(128)])
            print(f"{prefix}_{name}_band{band}_tap8_code0_ps = {low:.1f}")
            print(f"{prefix}_{name}_band{band}_tap8_code127_ps = {high:.1f}")
            print(f"{prefix}_{name}_band{band}_largest_step_ps = {np.max(np.abs(steps)):.2f}")
    drift = tables.tap8(1, 64, tables.temperatures[-1]) / tables.tap8(1, 64, tables.temperatures[0]) - 1
    print(f"{'drift' if prefix == 'table' else prefix + '_drift'}_band1_code64_pct = {100 * drift:.1f}")


def running_table(measured):
    """The running replica's tap 8 table from its decks' (temperature, delays, wall)."""
    return PointTable([temperature for temperature, _, _ in measured],
                      [{point: values[-1] for point, values in delays.items()} for _, delays, _ in measured])


def report_running(first, running, measured):
    """The running replica against the main line's first edge at every point the ramps visit."""
    print(f"running_points = {len(running.points)}")
    print("# running replica, tap 8 (ps), at the band and codes that the ramps visit: "
          + ", ".join(f"{band}/{code}" for band, code in running.points))
    worst = None
    for temperature, _, wall in measured:
        name = f"{temperature:+.0f}".replace("+", "p").replace("-", "m")
        print(f"running_{name}_wall_s = {wall:.0f}")
        for band, code in running.points:
            offset = running.tap8(band, code, temperature) - first.tap8(band, code, temperature)
            print(f"# {temperature:g} C, band {band} code {code}: running {running.tap8(band, code, temperature):.2f}, "
                  f"first edge {first.tap8(band, code, temperature):.2f}, running minus first {offset:.2f}")
            if worst is None or abs(offset) > abs(worst):
                worst = offset
    print(f"running_minus_first_worst_ps = {worst:.2f}")


def report_scenarios(results):
    def pick(kind):
        return [(offset, key, value) for name, offset, key, value in results if name == kind]

    still = pick("still")
    if any(value["changes"] is None for _, _, value in still):
        print("# replica_changes not given: a run did not lock")
    else:
        worst = max(still, key=lambda item: item[2]["changes"])
        print(f"replica_changes = {worst[2]['changes']}")
        print(f"replica_band = {worst[2]['band']}")
        print(f"replica_code = {worst[2]['code']}")
        print(f"replica_boundary_mhz = {worst[2]['frequency'] / 1e6:.3f}")
    margins = [value["margin"] for _, _, value in still if value["margin"] is not None]
    if len(margins) == len(still):
        print(f"replica_hold_margin_codes = {min(margins):.3f}")
    else:
        print("# replica_hold_margin_codes not given: a run did not lock")
    for offset, seed, value in still:
        margin = "none" if value["margin"] is None else f"{value['margin']:.3f}"
        print(f"# replica still: offset {offset:+g} ps, seed {seed}: {value['changes']} changes, "
              f"band {value['band']} code {value['code']}, closest approach to a move {margin} codes")

    boundary = pick("boundary")
    if any(value["changes"] is None for _, _, value in boundary):
        print("# replica_boundary_changes not given: a run did not lock")
    else:
        print(f"replica_boundary_changes = {sum(value['changes'] for _, _, value in boundary)}")
        print(f"replica_boundary_runs = {len(boundary)}")
        print(f"replica_boundary_moved_runs = {sum(value['changes'] > 0 for _, _, value in boundary)}")
        margins = [value["margin"] for _, _, value in boundary]
        if None not in margins:
            print(f"replica_boundary_hold_margin_codes = {min(margins):.3f}")
        else:
            print("# replica_boundary_hold_margin_codes not given: the machine shows no levels")
        for offset in scenarios.BOUNDARY_OFFSETS_PS:
            runs = [(seed, value) for at, seed, value in boundary if at == offset]
            moved = [seed for seed, value in runs if value["changes"]]
            points = sorted({(value["band"], value["code"]) for _, value in runs})
            print(f"# replica boundary {offset:+.1f} ps from band and code {points}: moved in {len(moved)} of "
                  f"{len(runs)} runs{' (seeds ' + ', '.join(map(str, moved)) + ')' if moved else ''}")

    ramps = pick("ramp")
    print(f"ramp_lol_flags = {sum(value['flags'] for _, _, value in ramps)}")
    worst = max(ramps, key=lambda item: abs(item[2]["error"]))
    print(f"ramp_error_ps = {abs(worst[2]['error']):.2f}")
    print(f"ramp_error_signed_ps = {worst[2]['error']:.2f}")
    print(f"ramp_error_margin_ps = {RAMP_ERROR_LIMIT_PS - abs(worst[2]['error']):.2f}")
    first = max(ramps, key=lambda item: abs(item[2]["first_edge_error"]))
    print(f"ramp_error_first_edge_table_ps = {abs(first[2]['first_edge_error']):.2f}")
    print("# ramp_error_first_edge_table_ps: the same paths read on the main line's first-edge table, "
          "which a running replica does not follow")
    for offset, start, value in ramps:
        name = f"{'cold' if start < 0 else 'hot'}_{'plus' if offset > 0 else 'minus'}"
        print(f"ramp_{name}_band = {value['band']}")
        print(f"ramp_{name}_code = {value['code']}")
        print(f"ramp_{name}_flags = {value['flags']}")
        print(f"ramp_{name}_error_ps = {value['error']:.2f}")

    points = pick("range")
    print(f"range_errors = {sum(value['error'] for _, _, value in points)}")
    print(f"range_points = {len(points)}")
    for offset, frequency, value in points:
        if value["error"] or round(frequency / 1e6) in (300, 390, 400, 600, 610, 1000, 1250):
            print(f"# range {frequency / 1e6:.0f} MHz, offset {offset:+g} ps: lock {int(value['lock'])} "
                  f"flag {int(value['flag'])} harmonic {int(value['harmonic'])} band {value['band']} "
                  f"code {value['code']}{'  ERROR' if value['error'] else ''}")

    counts = []
    for kind in ("lock", "free"):
        for offset, frequency, value in pick(kind):
            name = f"lock_cycles_{frequency / 1e6:.0f}_{'band0' if kind == 'lock' else 'search'}_" \
                   f"{'plus' if offset > 0 else 'minus'}"
            if value["cycles"] is None:
                print(f"# {name}: no lock within {scenarios.LOCK_LIMIT} logic cycles")
                counts.append(None)
                continue
            counts.append(value["cycles"])
            print(f"{name} = {value['cycles']}")
            print(f"# {name}: band {value['band']} code {value['code']}"
                  f"{'' if value['forced'] or kind == 'free' else ', band 0 cannot hold it, search free'}")
    if None in counts:
        print("# lock_cycles not given: a run did not lock")
    else:
        print(f"lock_cycles = {max(counts)}")


def main():
    started = time.time()
    env = spice.environment()
    dll, parameters = machine()
    processes, free = process_count()

    measured = measure_tables(env, processes)
    tables, errors = build_tables(measured)
    tables.to_csv(env["dir"] / "first_edge_tables.csv")
    measuring = time.time() - started

    print(f"# source: the model on tables from the schematic, corner {env['corner']}: the main line's "
          f"first edge for the detectors, the running replica at 500 MHz for the last-tap error")
    print(f"deck_processes = {processes}")
    if free is None:
        print("# deck_processes set by MODEL_PROCESSES")
    else:
        print(f"# deck_processes from {free:.1f} GB of memory free at the start")
    report_tables(tables, measured, errors)
    worst = max(error for error, _, _ in errors)
    print(f"fit_error_ps = {worst:.2f}")
    print(f"fit_bound_ps = {FIT_BOUND_PS:.1f}")
    if worst > FIT_BOUND_PS:
        raise ValueError(f"the fit misses a code measured outright by {worst:.2f} ps, over {FIT_BOUND_PS} ps")

    print(f"reference_jitter_ps = {REFERENCE_JITTER_PS:g}")
    print(f"line_noise_ps = {LINE_NOISE_PS:g}")
    print(f"detector_offset_ps = {DETECTOR_OFFSET_PS:g}")
    print(f"replica_hold_codes = {parameters.replica_hold / 256:g}")
    print(f"replica_average_shift = {parameters.average_shift}")
    setting = scenarios.Setting(tables, dll, parameters, env["temp"])
    results = run_scenarios(setting, processes)
    scenario_time = time.time() - started - measuring

    # The replica copies code_rep and never feeds the detectors, so the ramps' paths do not depend
    # on its table: the points they visit are known before the replica is run, and only those are.
    ramps = [value for kind, _, _, value in results if kind == "ramp"]
    points = sorted({point for value in ramps for point in scenarios.ramp_points(value["path"])})
    if not points:
        raise ValueError("the ramps visit no replica code")
    running_started = time.time()
    measured_running = measure_running(env, points)
    running = running_table(measured_running)
    running.to_csv(env["dir"] / "running_tables.csv")
    for value in ramps:
        value["error"] = scenarios.ramp_error(value["path"], running)
        value["first_edge_error"] = scenarios.ramp_error(value["path"], tables)
    report_running(tables, running, measured_running)
    report_scenarios(results)
    print(f"wall_measure_s = {measuring:.0f}")
    print(f"wall_scenarios_s = {scenario_time:.0f}")
    print(f"wall_running_s = {time.time() - running_started:.0f}")
    print(f"wall_total_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MachineError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
