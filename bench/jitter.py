#!/usr/bin/env python3
import concurrent.futures
import csv
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock_search  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1 / FREQUENCY
STEP = 10e-12
KICK_STEP = 4e-12
UNITS = 8
LOW = 10e3
HIGH = 250e6
NOISE_SWEEP = "dec 10 1e4 2.6e8 1"
PROCESSES = 2

# kicks
CHARGE = 1e-15
HALF_WIDTH = 10e-12
INSTANTS = 6
SETTLE_PERIODS = 3
PILOT_PERIODS = 4
LINEARITY_LIMIT = 0.1
STAND_IN_LIMIT = 0.1

# Each kicked period carries the same node of two units four apart. The two single-ended chains
# cross at every unit and a tap buffer weighs its inputs unequally, so a shift is read at an even
# tap, where a chain drives the same input as at tap 8.
GROUPS = [(1, 5), (4, 8)]

# Units 2 to 7 see the same edge and load, so an interior unit that is not kicked takes the tables
# of unit 4 or 5. Its stand-in must have the same parity, because an odd unit's chain reaches tap 8
# through the other input of the tap buffer (unit 3 against unit 4 differs by a quarter). A check
# kick on unit 3 tests the stand-in.
STAND_IN = {2: 4, 6: 4, 3: 5, 7: 5}

# bias offsets for the static sensitivity to vbn and vbp
OFFSET_CURRENT = 5e-6

# a pin holds a node's bias point in .noise and is open at every analysed frequency
PIN_HENRY = 1e9

MECHANISMS = ["thermal", "flicker"]


def kicked_units():
    return sorted(unit for group in GROUPS for unit in group)


def represented(unit):
    """Units whose own noise a kicked unit stands for."""
    return [k for k in range(1, UNITS + 1) if STAND_IN.get(k, k) == unit]


def line_copy(folder, kicks):
    """The line netlist with a current source on each kicked node, written into the run folder."""
    text = (spice.ROOT / "netlist" / "line.spice").read_text()
    sources = []
    for node, pulses in sorted(kicks.items()):
        points = ["0 0"]
        for instant, charge in pulses:
            height = charge / HALF_WIDTH
            points += [f"{instant - HALF_WIDTH:.6e} 0", f"{instant:.6e} {height:.6e}",
                       f"{instant + HALF_WIDTH:.6e} 0"]
        sources.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    text, count = re.subn(r"^\.ends line\b", "\n".join(sources + [".ends line"]), text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError("netlist/line.spice has no '.ends line'")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "line_kicked.spice"
    path.write_text(text)
    return path


def source_edge(period_index):
    """Midpoint of the reference source's rising edge in a period."""
    return 0.1e-9 + period_index * PERIOD + 50e-12


def line_deck(env, band, code, line_path, periods, extra=(), step=STEP):
    vdd = env["vdd"]
    stop = source_edge(periods) + PERIOD
    taps = " ".join(f"t{k}" for k in range(9))
    vectors = [f"v(t{k})" for k in range(9)] + [f"v(xline.{side}{k})" for k in range(9) for side in "pn"]
    vectors += ["v(vbn)", "v(vbp)"]
    lines = [f"replica line band {band} code {code}",
             f".include {env['header']}", f".include {env['netlist']}", f".include {line_path}",
             "vdd vdd 0 {vdd}",
             f"vref src 0 pulse(0 {{vdd}} 0.1n 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
             "rref src refclk 50",
             "xbuf refclk ck vdd 0 ref_buf",
             f"vband0 band0 0 {(band & 1) * vdd}", f"vband1 band1 0 {(band >> 1) * vdd}",
             "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen",
             "vlaunch launch 0 {vdd}"]
    lines += [f"vc{bit} c{bit} 0 {((code >> bit) & 1) * vdd}" for bit in range(7)]

    # once low, so the input stage passes every clock edge
    lines += [f"xline ck launch 0 c0 c1 c2 c3 c4 c5 c6 vbn vbp {taps} vdd vdd vdd 0 line",
              "xload0 t0 vdd vdd 0 tap_load", "xload8 t8 vdd vdd 0 tap_load", *extra,
              ".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran {step / 2:.3e} {stop:.4e} 0 {step:.3e}",
              f"wrdata waves.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def solver(log):
    """The linear solver that an ngspice log names, KLU or SPARSE."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    found = set(re.findall(r"^Using (KLU|SPARSE \S+) as Direct Linear Solver", path.read_text(), re.MULTILINE))
    if len(found) != 1:
        raise ValueError(f"{path}: solvers named {sorted(found)}, expected exactly one")
    return found.pop().split()[0]


def require_solver(folder, name, expected):
    used = solver(pathlib.Path(folder) / f"{name}.log")
    if used != expected:
        raise spice.SimulationError(f"{folder / name}.sp ran on {used}, not {expected}")


def run_line(env, band, code, name, periods, kicks=None, extra=(), step=STEP):
    folder = env["dir"] / name
    line_path = line_copy(folder, kicks or {})
    text, vectors = line_deck(env, band, code, line_path, periods, extra, step)
    spice.run(text, folder, "line")
    require_solver(folder, "line", "KLU")
    return measure.read_wrdata(folder / "waves.txt", vectors)


def edge_chain(waves, vdd, period_index):
    """Times of the edge that the source launches in a period: each unit's differential crossing
    and each tap's rise, every one the first after the one before."""
    t = waves["v(t0)"][0]
    start = source_edge(period_index)
    t0 = measure.crossings(*waves["v(t0)"], vdd / 2, "rise")
    t0 = t0[t0 > start]
    if t0.size == 0:
        raise RuntimeError(f"no tap 0 edge after the source edge of period {period_index}")
    chain = {"t0": t0[0]}
    differential = measure.crossings(t, waves["v(xline.p0)"][1] - waves["v(xline.n0)"][1], 0.0, "rise")
    before = differential[differential <= t0[0]]
    if before.size == 0:
        raise RuntimeError("tap 0 rises before its unit output crosses")
    time_at = before[-1]
    for k in range(1, UNITS + 1):
        crossing = measure.crossings(t, waves[f"v(xline.p{k})"][1] - waves[f"v(xline.n{k})"][1], 0.0, "rise")
        later = crossing[crossing > time_at]
        if later.size == 0:
            raise RuntimeError(f"the edge of period {period_index} never reaches unit {k}")
        time_at = chain[f"c{k}"] = later[0]
        tap = measure.crossings(*waves[f"v(t{k})"], vdd / 2, "rise")
        tap = tap[tap > chain[f"c{k}"] - 0.5 * PERIOD]
        if tap.size == 0:
            raise RuntimeError(f"tap {k} does not rise after unit {k} in period {period_index}")
        chain[f"t{k}"] = tap[0]
    return chain


def transition(waves, node, centre, vdd):
    """10 % and 90 % instants of a unit output's transition nearest to centre."""
    t, v = waves[f"v(xline.{node})"]
    level = {}
    for name, fraction in (("a", 0.1), ("b", 0.9)):
        both = measure.crossings(t, v, fraction * vdd, "both")
        if both.size == 0:
            raise RuntimeError(f"{node} never crosses {fraction:.0%} of the supply")
        level[name] = both[np.argmin(np.abs(both - centre))]
    return tuple(sorted((level["a"], level["b"])))


def kick_windows(waves, vdd, period_index):
    """Kick instants of every unit output relative to the source edge, and its 50 % instant.

    The device that holds a node at its rail decays a charge for some 100 ps, so a kick counts
    from well before the node moves until the output that it drives has switched.
    """
    chain = edge_chain(waves, vdd, period_index)
    reference = source_edge(period_index)
    spans = {}
    for k in range(1, UNITS + 1):
        for side in "pn":
            spans[f"{side}{k}"] = transition(waves, f"{side}{k}", chain[f"c{k}"], vdd)
    tap_end = measure.crossings(*waves["v(t8)"], 0.9 * vdd, "rise")
    tap_end = tap_end[tap_end > chain["t8"]][0]
    windows = {}
    middles = {}
    for node, (begin, end) in spans.items():
        side, unit = node[0], int(node[1:])
        width = end - begin
        driven = spans[f"{'n' if side == 'p' else 'p'}{unit + 1}"][1] if unit < UNITS else tap_end
        windows[node] = np.linspace(begin - 1.5 * width, max(end + width / 2, driven), INSTANTS) - reference
        middles[node] = (begin + end) / 2 - reference
    return windows, middles, chain


def kick_plan():
    """Kicked periods as (group, side, instant index)."""
    return [(group, side, j) for side in "pn" for group in range(len(GROUPS)) for j in range(INSTANTS)]


def check_instant(windows, middles):
    """Instant index nearest to the middle of unit 3's rising output, where the check kicks go."""
    return int(np.argmin(np.abs(windows["p3"] - middles["p3"])))


def kick_sources(windows, plan, check, sign):
    kicks = {}
    for number, (group, side, j) in enumerate(plan):
        period_index = SETTLE_PERIODS + number
        for unit in GROUPS[group]:
            node = f"{side}{unit}"
            kicks.setdefault(node, []).append((source_edge(period_index) + windows[node][j], sign * CHARGE))

    # check kicks on unit 3 at one and two charges
    first = SETTLE_PERIODS + len(plan)
    for offset, scale in ((0, 1), (1, 2)):
        kicks.setdefault("p3", []).append((source_edge(first + offset) + windows["p3"][check],
                                           sign * scale * CHARGE))
    return kicks


def kick_count(plan):
    return sum(len(GROUPS[group]) for group, _, _ in plan) + 2


def tap_times(waves, vdd, periods):
    return [edge_chain(waves, vdd, index) for index in range(SETTLE_PERIODS, periods)]


def kick_instants(windows, plan):
    """Absolute instant of every kick on a kicked node, in window order."""
    instants = {}
    for number, (group, side, j) in enumerate(plan):
        for unit in GROUPS[group]:
            node = f"{side}{unit}"
            instants.setdefault(node, np.zeros(INSTANTS))[j] = source_edge(SETTLE_PERIODS + number) + windows[node][j]
    return instants


def read_tap(unit):
    """The first even tap at least two units after a unit, or tap 8."""
    return min(UNITS, unit + 2 + unit % 2)


def sensitivities(plan, check, plus, minus):
    """h(tau) of the last tap for each kicked node (s/C), and the check kicks' figures: the
    linearity error, tap 8 against the read tap for unit 3, and unit 3 against its stand-in."""
    shifts = {key: measure.kick_sensitivity([edge[key] for edge in plus], [edge[key] for edge in minus], CHARGE)
              for key in [f"t{k}" for k in range(9)]}
    table = {}
    for number, (group, side, j) in enumerate(plan):
        before = 0.0
        for unit in GROUPS[group]:
            after = shifts[f"t{read_tap(unit)}"][number]
            table.setdefault(f"{side}{unit}", np.zeros(INSTANTS))[j] = after - before
            before = after

    first = len(plan)
    single, double = shifts["t8"][first], shifts["t8"][first + 1]
    if single == 0:
        raise RuntimeError("the check kick on unit 3 moves the last tap by nothing")
    linearity = double / (2 * single) - 1
    propagation = single / shifts[f"t{read_tap(3)}"][first]
    reference = table.get(f"p{STAND_IN.get(3, 3)}")
    stand_in = single / reference[check] if reference is not None else float("nan")
    return table, linearity, propagation, stand_in


def bias_points(plus, minus, instants):
    """Node voltages at each kick, the mean of the two kicked runs, so that the kick cancels."""
    def value(node, at):
        return 0.5 * (np.interp(at, *plus[node]) + np.interp(at, *minus[node]))
    points = {}
    for node, times in instants.items():
        unit = int(node[1:])
        rows = []
        for at in times:
            rows.append({"inp": value(f"v(xline.p{unit - 1})", at), "inn": value(f"v(xline.n{unit - 1})", at),
                         "outp": value(f"v(xline.p{unit})", at), "outn": value(f"v(xline.n{unit})", at),
                         "vbn": value("v(vbn)", at), "vbp": value("v(vbp)", at)})
        points[node] = rows
    return points


def unit_noise_deck(env, code, points):
    """The .noise deck of one output's bias points, and the (node, instant) of each analysis."""
    vdd = env["vdd"]
    lines = ["delay unit pinned at the edge's bias points",
             f".include {env['header']}", f".include {env['netlist']}",
             "vdd vdd 0 {vdd}"]
    lines += [f"vc{bit} c{bit} 0 {((code >> bit) & 1) * vdd}" for bit in range(7)]
    sides = {node[0] for node in points}
    if len(sides) != 1:
        raise ValueError(f"one output per noise deck, not {sorted(sides)}")
    kicked = "outp" if sides == {"p"} else "outn"
    other = "outn" if kicked == "outp" else "outp"
    # the other output is held at AC too: its devices' noise reaches the edge through its own
    # kick table, and left open it would be counted again through the finishing devices' gates
    lines += ["vinp inp 0 0", "vinn inn 0 0", "vbiasn vbn 0 0", "vbiasp vbp 0 0",
              f"vpin{kicked[3]} pin{kicked[3]} 0 0", f"vpin{other[3]} {other} 0 0",
              f"lpin{kicked[3]} pin{kicked[3]} {kicked} {PIN_HENRY:g}",
              "xu inp inn outp outn c0 c1 c2 c3 c4 c5 c6 vbn vbp vdd 0 delay_unit",
              "iap 0 outp dc 0 ac 1", "ian 0 outn dc 0 ac 1",
              # sparse solver, because KLU gives wrong .noise results here
              ".options klu=0", ".control", "set num_threads=1", "set filetype=ascii"]
    names = []
    for node, rows in sorted(points.items()):
        port = "outp" if node[0] == "p" else "outn"
        for j, row in enumerate(rows):
            lines += [f"alter vinp dc={row['inp']:.6f}", f"alter vinn dc={row['inn']:.6f}",
                      f"alter vbiasn dc={row['vbn']:.6f}", f"alter vbiasp dc={row['vbp']:.6f}",
                      f"alter vpinp dc={row['outp']:.6f}", f"alter vpinn dc={row['outn']:.6f}",
                      f"noise v({port}) ia{port[3]} {NOISE_SWEEP}",
                      "setplot noise1", f"write {node}_{j}.raw", "destroy all"]
            names.append((node, j))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def unit_noise(env, code, points, name):
    """Each device's noise current into the kicked node, one unit pinned at each bias point."""
    folder = env["dir"] / name
    deck, names = unit_noise_deck(env, code, points)
    spice.run(deck, folder, "unit_noise")
    require_solver(folder, "unit_noise", "SPARSE")
    return {key: device_spectra(measure.read_ascii_raw(folder / f"{key[0]}_{key[1]}.raw"), "xu")
            for key in names}


def device_spectra(vectors, instance, gain=None):
    """Thermal and flicker density of each device of an instance, one-sided.

    With gain None, output densities are referred to the input current by inoise over onoise.
    """
    if "frequency" not in vectors:
        raise ValueError("no frequency vector in the noise file")
    if gain is None:
        if "inoise_spectrum" not in vectors or "onoise_spectrum" not in vectors:
            raise ValueError("no inoise or onoise spectrum in the noise file")
        gain = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]

    # a device's total is the vector whose name no other extends, and its parts (.id, .1overf) extend it
    prefix = f".{instance}."
    names = {name for name in vectors if name.startswith("onoise.") and prefix in name}
    squares = {}
    for name in names:
        if name.rsplit(".", 1)[0] in names:
            continue
        device = name.split(prefix, 1)[1].split(".")[0]
        entry = squares.setdefault(device, {"total": 0.0, "flicker": 0.0})
        entry["total"] = entry["total"] + vectors[name] ** 2
        entry["flicker"] = entry["flicker"] + vectors.get(f"{name}.1overf", 0.0) ** 2
    spectra = {}
    for device, entry in squares.items():
        flicker = entry["flicker"] * np.ones_like(vectors["frequency"])
        thermal = np.maximum(entry["total"] - flicker, 0.0)
        spectra[device] = {"thermal": thermal * gain ** 2, "flicker": flicker * gain ** 2}
    if not spectra:
        raise ValueError(f"no device of {instance} in the noise file")
    return vectors["frequency"], spectra


def device_kinds(netlist, cell="delay_unit"):
    """Kind of every transistor of a cell, by what drives its gate."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"{netlist}: no subckt {cell}")
    kinds = {}
    for line in match.group(2).splitlines():
        tokens = line.split()
        if len(tokens) < 6 or not tokens[0].lower().startswith("x") or "fet" not in tokens[5]:
            continue
        gate = tokens[2].lower()
        kind = {"vbn": "starving_n", "vbp": "starving_p", "inp": "switch", "inn": "switch",
                "outp": "finishing", "outn": "finishing"}.get(gate, "bank")
        kinds[tokens[0].lower()] = kind
    if not {"starving_n", "starving_p", "switch"} <= set(kinds.values()):
        raise ValueError(f"{cell}: no starving or switching device found by its gate")
    return kinds


def own_variances(windows, table, spectra, kinds):
    """Variance of the last tap for each kicked unit, device kind and mechanism."""
    result = {}
    for node, h in table.items():
        unit = int(node[1:])
        offsets = windows[node]
        frequency, devices = spectra[(node, 0)]
        for device in devices:
            thermal = []
            flicker = []
            for j in range(INSTANTS):
                grid, parts = spectra[(node, j)]
                if not np.allclose(grid, frequency):
                    raise ValueError("noise runs differ in frequency grid")
                thermal.append(float(np.median(parts[device]["thermal"][grid >= 1e6])))
                flicker.append(parts[device]["flicker"])
            entry = result.setdefault((unit, kinds.get(device, "bank")), {"thermal": 0.0, "flicker": 0.0})
            entry["thermal"] += measure.white_variance(offsets, h, thermal)
            entry["flicker"] += measure.coloured_variance(frequency, offsets, h, np.array(flicker), LOW, HIGH)
    return result


def bias_noise(env, band, code):
    """Voltage noise of vbn and vbp from each device of the bias generator, the line attached."""
    folder = env["dir"] / "bias_noise"
    line_path = line_copy(folder, {})
    text, _ = line_deck(env, band, code, line_path, 1)
    body = text.split(".options")[0]
    lines = [body, "iavbn 0 vbn dc 0 ac 1", "iavbp 0 vbp dc 0 ac 1",
             ".options klu=0", ".control", "set num_threads=1", "set filetype=ascii"]
    for node in ("vbn", "vbp"):
        lines += [f"noise v({node}) ia{node} {NOISE_SWEEP}", "setplot noise1", f"write {node}.raw", "destroy all"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "bias_noise")
    require_solver(folder, "bias_noise", "SPARSE")
    result = {}
    for node in ("vbn", "vbp"):
        vectors = measure.read_ascii_raw(folder / f"{node}.raw")
        result[node] = device_spectra(vectors, "xbias", gain=np.ones_like(vectors["frequency"]))
    return result


def offset_runs():
    return {"base": [], "vbn": [f"ioffset 0 vbn dc {OFFSET_CURRENT:g}"],
            "vbp": [f"ioffset 0 vbp dc {OFFSET_CURRENT:g}"]}


def bias_gains(waves, vdd):
    """Each unit's delay against vbn and vbp (s/V), by a 2 by 2 solution over the offset runs,
    and the offsets' moves of the two nodes."""
    last = PILOT_PERIODS - 1
    begin, end = source_edge(last), source_edge(last + 1)
    summary = {}
    for name, wave in waves.items():
        chain = edge_chain(wave, vdd, last)
        delays = np.diff([chain[f"t{k}"] for k in range(9)])
        means = []
        for node in ("v(vbn)", "v(vbp)"):
            t, v = wave[node]
            inside = (t >= begin) & (t <= end)
            means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        summary[name] = (delays, np.array(means))
    moves = np.array([summary[name][1] - summary["base"][1] for name in ("vbn", "vbp")])
    shifts = np.array([summary[name][0] - summary["base"][0] for name in ("vbn", "vbp")])
    if abs(np.linalg.det(moves)) < 1e-12:
        raise RuntimeError(f"the offsets do not move vbn and vbp apart: {moves}")
    gains = np.linalg.solve(moves, shifts)
    return gains[0], gains[1], moves


def common_variances(bias, gain_n, gain_p):
    """Each unit's variance from the bias generator's noise, a mechanism.

    A device's noise on vbn and on vbp are taken in phase, and every unit's share of it adds in
    amplitude in combine_jitter.
    """
    frequency, devices_n = bias["vbn"]
    _, devices_p = bias["vbp"]
    result = {}
    for unit in range(UNITS):
        for mechanism in MECHANISMS:
            total = np.zeros_like(frequency)
            for device, parts in devices_n.items():
                amplitude = abs(gain_n[unit]) * np.sqrt(parts[mechanism])
                amplitude = amplitude + abs(gain_p[unit]) * np.sqrt(devices_p[device][mechanism])
                total += amplitude ** 2
            result[(unit + 1, mechanism)] = measure.band_integral(frequency, total, LOW, HIGH)
    return result, frequency


def density_table(path, own, frequency, bias, gain_n, gain_p, windows, table, spectra, kinds):
    """Phase noise density of each source class on the .noise grid (s^2/Hz), written for the figure."""
    rows = {}
    nyquist = FREQUENCY / 2
    for (unit, kind), parts in own.items():
        rows.setdefault(f"{kind} thermal", np.zeros_like(frequency))
        rows[f"{kind} thermal"] += len(represented(unit)) * parts["thermal"] / (nyquist - LOW)
    for node, h in table.items():
        offsets = windows[node]
        weights = measure.instant_weights(offsets)
        for device in spectra[(node, 0)][1]:
            amplitude = np.zeros_like(frequency, dtype=complex)
            for j in range(INSTANTS):
                parts = spectra[(node, j)][1][device]
                amplitude += weights[j] * h[j] * np.sqrt(parts["flicker"]) \
                    * np.exp(-2j * np.pi * frequency * (offsets[j] - offsets[0]))
            key = f"{kinds.get(device, 'bank')} flicker"
            rows.setdefault(key, np.zeros_like(frequency))
            rows[key] += len(represented(int(node[1:]))) * np.abs(amplitude) ** 2

    _, devices_n = bias["vbn"]
    _, devices_p = bias["vbp"]
    for mechanism in MECHANISMS:
        total = np.zeros_like(frequency)
        for device, parts in devices_n.items():
            amplitude = np.sum(np.abs(gain_n)) * np.sqrt(parts[mechanism])
            amplitude = amplitude + np.sum(np.abs(gain_p)) * np.sqrt(devices_p[device][mechanism])
            total += amplitude ** 2
        rows[f"bias_gen {mechanism}"] = total

    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        names = sorted(rows)
        writer.writerow(["frequency_hz"] + [f"{name} s2_per_hz" for name in names])
        for index, f in enumerate(frequency):
            if LOW * 0.999 <= f <= HIGH * 1.05:
                writer.writerow([f"{f:.6e}"] + [f"{rows[name][index]:.6e}" for name in names])


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    started = time.time()
    env = spice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    if set(STAND_IN) & set(kicked_units()) or any(unit not in kicked_units() for unit in STAND_IN.values()):
        raise ValueError("a stand-in unit must be kicked and a kicked unit needs none")

    point = lock_search.search(env)
    band, code = point.band, point.code
    lock_wall = time.time() - started
    lock_cpu = processor_seconds()

    # bias offsets, kicked runs and noise, two decks at a time
    plan = kick_plan()
    periods = SETTLE_PERIODS + len(plan) + 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        offsets = {name: pool.submit(run_line, env, band, code, f"offset_{name}", PILOT_PERIODS, None, extra)
                   for name, extra in offset_runs().items() if name != "vbp"}
        pilot = offsets["base"].result()
        windows, middles, chain = kick_windows(pilot, vdd, PILOT_PERIODS - 1)
        check = check_instant(windows, middles)

        kick_started = time.time()
        kicked = {name: pool.submit(run_line, env, band, code, f"kick_{name}", periods,
                                    kick_sources(windows, plan, check, sign), (), KICK_STEP)
                  for name, sign in (("plus", 1), ("minus", -1))}
        offsets["vbp"] = pool.submit(run_line, env, band, code, "offset_vbp", PILOT_PERIODS, None,
                                     offset_runs()["vbp"])
        bias_future = pool.submit(bias_noise, env, band, code)
        plus_waves, minus_waves = kicked["plus"].result(), kicked["minus"].result()
        kick_wall = time.time() - kick_started

        points = bias_points(plus_waves, minus_waves, kick_instants(windows, plan))
        noise = [pool.submit(unit_noise, env, code, {node: rows for node, rows in points.items() if node[0] == side},
                             f"unit_noise_{side}") for side in "pn"]
        offset_waves = {name: future.result() for name, future in offsets.items()}
        bias = bias_future.result()
        spectra = {**noise[0].result(), **noise[1].result()}

    # sensitivities and checks
    plus = tap_times(plus_waves, vdd, periods)
    minus = tap_times(minus_waves, vdd, periods)
    table, linearity, propagation, stand_in = sensitivities(plan, check, plus, minus)
    quiet_plus = edge_chain(plus_waves, vdd, SETTLE_PERIODS - 1)
    quiet_minus = edge_chain(minus_waves, vdd, SETTLE_PERIODS - 1)
    floor = max(abs(quiet_plus[f"t{k}"] - quiet_minus[f"t{k}"]) for k in range(9))
    if abs(linearity) > LINEARITY_LIMIT:
        raise RuntimeError(f"kick response not linear: twice the charge gives {1 + linearity:.3f} times the shift")
    if STAND_IN and not abs(stand_in - 1) <= STAND_IN_LIMIT:
        raise RuntimeError(f"unit 3 is {stand_in:.3f} times as sensitive as unit {STAND_IN[3]}, which stands in for it")
    gain_n, gain_p, moves = bias_gains(offset_waves, vdd)

    # own and common parts
    kinds = device_kinds(env["netlist"])
    own = own_variances(windows, table, spectra, kinds)
    common, frequency = common_variances(bias, gain_n, gain_p)
    kicked_own = {unit: np.sqrt(sum(sum(parts.values()) for (k, _), parts in own.items() if k == unit))
                  for unit in kicked_units()}
    own_units = [kicked_own[STAND_IN.get(k, k)] for k in range(1, UNITS + 1)]
    common_units = [np.sqrt(sum(common[(k, mechanism)] for mechanism in MECHANISMS)) for k in range(1, UNITS + 1)]
    total, own_total, common_total = measure.combine_jitter(own_units, common_units)

    # shares of the total variance
    shares = {}
    for (unit, kind), parts in own.items():
        for mechanism, variance in parts.items():
            key = f"{kind}_{mechanism}"
            shares[key] = shares.get(key, 0.0) + len(represented(unit)) * variance
    common_split = {mechanism: sum(common[(k, mechanism)] for k in range(1, UNITS + 1)) for mechanism in MECHANISMS}
    for mechanism in MECHANISMS:
        shares[f"bias_gen_{mechanism}"] = common_total ** 2 * common_split[mechanism] / sum(common_split.values())
    density_table(env["dir"] / "jitter_density.csv", own, frequency, bias, gain_n, gain_p, windows, table, spectra,
                  kinds)

    line_delay = chain["t8"] - chain["t0"]
    print("# source: schematic; estimate from simulated sensitivities (charge kicks, bias offsets) and "
          ".noise device densities, 10 kHz to 250 MHz; no run here has random jitter")
    print(f"# kicked units {', '.join(map(str, kicked_units()))}; "
          + "; ".join(f"unit {k} takes unit {unit}" for k, unit in sorted(STAND_IN.items())))
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"period_in_reach = {int(point.bracketed)}")
    print(f"line_delay_running_ps = {line_delay * 1e12:.1f}")
    if not point.bracketed:
        print(f"# no code of band {band} brings the line to one period; the figures are at code {code}, "
              f"whose running delay is {line_delay * 1e12:.0f} ps against {PERIOD * 1e12:.0f} ps")
    print(f"last_tap_rms_ps = {total * 1e12:.3f}")
    print(f"own_rms_ps = {own_total * 1e12:.3f}")
    print(f"common_rms_ps = {common_total * 1e12:.3f}")
    for unit in kicked_units():
        print(f"own_unit{unit}_rms_ps = {kicked_own[unit] * 1e12:.4f}")
    print(f"own_unit_max_rms_ps = {max(own_units) * 1e12:.3f}")
    print(f"common_unit_max_rms_ps = {max(common_units) * 1e12:.4f}")
    for name in sorted(shares):
        print(f"share_{name}_pct = {100 * shares[name] / total ** 2:.2f}")
    print(f"vbn_sensitivity_ps_per_mv = {np.sum(gain_n) * 1e9:.3f}")
    print(f"vbp_sensitivity_ps_per_mv = {np.sum(gain_p) * 1e9:.3f}")
    print(f"vbn_offset_mv = {moves[0][0] * 1e3:.2f}")
    print(f"vbp_offset_mv = {moves[1][1] * 1e3:.2f}")
    print(f"kick_charge_fc = {CHARGE * 1e15:.2f}")
    print(f"kicks = {kick_count(plan)}")
    print(f"kicked_periods = {len(plan) + 2}")
    print(f"kick_linearity_error_pct = {100 * linearity:.2f}")
    print(f"kick_propagation_ratio = {propagation:.4f}")
    if STAND_IN:
        print(f"stand_in_ratio = {stand_in:.4f}")
    print(f"unkicked_edge_difference_fs = {floor * 1e15:.2f}")
    peak = max(np.max(np.abs(h)) for h in table.values())
    print(f"kick_peak_sensitivity_ps_per_fc = {peak * 1e12 * 1e-15:.4f}")
    edge = max(max(abs(h[0]), abs(h[-1])) / max(np.max(np.abs(h)), 1e-30) for h in table.values())
    print(f"kick_window_edge_ratio = {edge:.3f}")
    print(f"wall_lock_s = {lock_wall:.0f}")
    print(f"wall_kicked_runs_s = {kick_wall:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"cpu_lock_s = {lock_cpu:.0f}")
    print(f"cpu_s = {processor_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
