#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock_search  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

FREQUENCY = lock_search.FREQUENCY
PERIOD = lock_search.PERIOD
CODES = lock_search.CODES
TAPS = 8
PRESET_ERROR = 3          # codes above the lock code
SETTLING_STEP = 20e-12
STEP_CYCLE = 256          # reference cycles from reset release to the frequency step, after lock
FREQUENCY_STEP = 0.02
HOLD_CYCLES = 48          # cycles for which code_rep must hold after its last change
MARGIN_CYCLES = 64        # one tracking round beyond the model's settling and the hold
RECORD_CYCLES = 2048      # stepped cycles of the model's own record that sizes the settling run
LOCKED_CYCLES = 32        # the drift check needs every one of them
STATIC_WINDOW = 16
DRIFT_LIMIT = 0.05        # ps a cycle
RESET_NS = 6.0
PCLK_PERIOD = 10e-9
CALIBRATION_STEP = 0.5e-12
CALIBRATION_ROUNDS = 3
CALIBRATION_TOLERANCE = 0.05e-12
DECISION_STOP = 5.5e-9
# A preset start launches 8 reference cycles after bias_en, before the behavioural bias with its
# own 10 kohm filter has settled (154 ps slow at the first launch at tt). The model's line has no
# bias to settle.
FILTER_RESISTANCE = 1e3

SUPPLIES = ["clk", "sync", "main_in", "main", "main_tap", "ref_in", "ref_tap", "det",
            "rep_in", "rep", "rep_tap", "bias", "lane"]
EXCLUDED = {"lane"}
SAVED = ["ph0", "ph8", "lock", "oor", "launch_req", "up8", "dn8"]
SAVED += [f"cr{bit}" for bit in range(7)] + [f"cm{bit}" for bit in range(7)]

pulse = lock_search.pulse


def build_logic(folder):
    """Compile the logic for d_cosim in the run's own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for source in (spice.ROOT / "rtl").glob("*.sv"):
        shutil.copy(source, folder / source.name)

    # vlnggen names the library after its first source, which must end in .v
    top = folder / "rubato_cosim.v"
    shutil.copy(folder / "rubato_cosim.sv", top)
    (folder / "rubato_cosim.sv").unlink()
    others = sorted(path.name for path in folder.glob("*.sv"))
    result = subprocess.run(["ngspice", "vlnggen", top.name, *others], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "vlnggen.log").write_text(result.stdout)
    library = folder / "rubato_cosim.so"
    if result.returncode != 0 or not library.is_file():
        raise spice.SimulationError(f"vlnggen failed; see {folder / 'vlnggen.log'}")
    return library


def fitted_cells(folder, band, unit_delays):
    """Behavioural cells whose unit delay in this band follows unit_delays (s, one a code)."""
    unit_delays = np.asarray(unit_delays, dtype=float)
    if unit_delays.shape != (CODES,) or not np.all(np.isfinite(unit_delays)) or np.any(unit_delays <= 0):
        raise ValueError(f"one positive unit delay a code is needed, not {unit_delays.shape}")
    text = "\n".join(path.read_text() for path in sorted((spice.ROOT / "cells" / "behavioural").glob("*.spice")))
    ratio = re.findall(r"\.param d_band1=.*\bband_ratio=([0-9.]+)", text)
    if len(ratio) != 1:
        raise spice.SimulationError("the behavioural delay_unit has no band_ratio parameter")
    band1 = unit_delays[0] / float(ratio[0]) ** (band - 1)
    text, count = re.subn(r"\.param d_band1=\S+", f".param d_band1={band1:.6e}", text)

    # the code factor becomes a table, eight codes a line
    points = [f"{code},{delay / unit_delays[0]:.8f}" for code, delay in enumerate(unit_delays)]
    rows = [", ".join(points[start:start + 8]) for start in range(0, CODES, 8)]
    table = "bfactor factor 0 v = pwl(v(code),\n+ " + ",\n+ ".join(rows) + ")"
    text, count_factor = re.subn(r"^bfactor factor 0 v = .*$", lambda _: table, text, flags=re.MULTILINE)
    text, count_filter = re.subn(r"\.param filter_resistance=\S+", f".param filter_resistance={FILTER_RESISTANCE:g}",
                                 text)
    if count != 1 or count_factor != 1 or count_filter != 1:
        raise spice.SimulationError("the behavioural cells lack d_band1, the code factor or the bias filter to fit")
    path = folder / "fitted_cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def supply_lines(off=()):
    return [f"vsup_{name} vdd_{name} 0 {0 if name in off else '{vdd}'}" for name in SUPPLIES]


def core_instance():
    return ["xcore refclk rst_n launch_req bias_en band0 band1",
            "+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cr0 cr1 cr2 cr3 cr4 cr5 cr6",
            "+ clk_logic up5 up6 up7 up8 dn5 dn6 dn7 dn8",
            "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8",
            "+ " + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0 core"]


def closed_loop_deck(title, includes, library, band, code, cycles, step, reference=None, off=()):
    """The core with the co-simulated logic, started in tracking mode from a preset code."""
    stop = RESET_NS * 1e-9 + cycles * PERIOD
    lines = [title, includes]
    lines += supply_lines(off)
    lines += [f"vref src 0 {reference or pulse(PERIOD)}", "rref src refclk 50",
              f"vrst rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})"]

    # preset word, read by the logic at reset release
    preset = [("pen", 1), ("pb0", band & 1), ("pb1", band >> 1)]
    preset += [(f"pc{bit}", (code >> bit) & 1) for bit in range(7)]
    lines += [f"v{name} {name} 0 {{{value}*vdd}}" for name, value in preset]

    # pclk runs through reset, because the registers take their reset values only on its edges,
    # and it rises half a period after the release of rst_n as in the machine
    offset = (RESET_NS * 1e-9 + PCLK_PERIOD / 2) % PCLK_PERIOD
    lines += [f"vpclk pclk 0 pulse(0 {{vdd}} {offset:.4e} 100p 100p {PCLK_PERIOD / 2 - 100e-12:.4e} {PCLK_PERIOD:.4e})"]

    inputs = ["pclk", "rep_ack"] + [f"pc{bit}" for bit in range(6, -1, -1)] + ["pb1", "pb0", "pen"]
    inputs += [f"dn{tap}" for tap in (8, 7, 6, 5)] + [f"up{tap}" for tap in (8, 7, 6, 5)]
    inputs += ["rst_n", "clk_logic"]
    outputs = ["lol", "oor_lo", "oor_hi", "rep_req", "st3", "st2", "st1", "st0", "oor", "lock", "launch_req"]
    outputs += [f"cr{bit}" for bit in range(6, -1, -1)] + [f"cm{bit}" for bit in range(6, -1, -1)]
    outputs += ["band1", "band0", "bias_en"]
    digital = lambda names: " ".join("d_" + name for name in names)  # noqa: E731
    # The core has no rep_ack port yet, so the logic reads its own rep_req back. The line's own
    # acknowledge also comes within a logic cycle.
    analog = [{"rep_ack": "rep_req"}.get(name, name) for name in inputs]
    lines += [f"aadc [{' '.join(analog)}] [{digital(inputs)}] adc_logic",
              f"alogic [{digital(inputs)}] [{digital(outputs)}] logic",
              f"adac [{digital(outputs)}] [{' '.join(outputs)}] dac_logic",
              ".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef=0"
              " input_load=1f t_rise=100p t_fall=100p",
              f".model logic d_cosim simulation=\"{library}\" delay=10p"]
    lines += core_instance()
    lines += [".options method=trap klu",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({name})" for name in SAVED),
              f"tran {step / 2:.3e} {stop:.4e} 0 {step:.3e}",
              "wrdata closed_loop.txt " + " ".join(f"v({name})" for name in SAVED),
              ".endc", ".end"]
    return "\n".join(lines), stop


def code_at(data, prefix, index, vdd):
    return sum(1 << bit for bit in range(7) if data[f"v({prefix}{bit})"][index] > 0.5 * vdd)


def reference_edges(stop):
    """Rising edges (s) of the settling run's reference, its frequency stepped at STEP_CYCLE."""
    step_time = RESET_NS * 1e-9 + STEP_CYCLE * PERIOD
    edges, edge = [], lock_search.FIRST_EDGE
    while edge < stop:
        edges.append(edge)
        edge += PERIOD / (1 + FREQUENCY_STEP) if edge >= step_time else PERIOD
    return np.array(edges)


def stepped_reference(vdd, stop):
    """The reference as a PWL source: the bench's pulse, with its frequency stepped at STEP_CYCLE."""
    step_time = RESET_NS * 1e-9 + STEP_CYCLE * PERIOD
    edges = reference_edges(stop)
    points = []
    for edge, after in zip(edges, np.append(edges[1:], 2 * edges[-1] - edges[-2])):
        half = (after - edge) / 2
        points += [(edge, 0), (edge + 100e-12, vdd), (edge + half, vdd), (edge + half + 100e-12, 0)]
    first_stepped = float(edges[edges >= step_time][0])
    text = " ".join(f"{time:.6e} {value:g}" for time, value in [(0, 0)] + points)
    return f"pwl({text})", first_stepped


def settle(env, cells, library, band, lock_code, cycles):
    includes = "\n".join([f".include {cells}",
                          f".include {spice.ROOT / 'netlist' / 'line.spice'}",
                          f".include {spice.ROOT / 'netlist' / 'core.spice'}",
                          f".param vdd={env['vdd']}"])
    stop = RESET_NS * 1e-9 + cycles * PERIOD
    reference, step_time = stepped_reference(env["vdd"], stop)
    # The replica's input stage is left unpowered to save time. Its edges took most of the run's
    # steps, no figure reads them, and behavioural units share no bias.
    deck, stop = closed_loop_deck("rubato settling run, fitted behavioural cells", includes, library,
                                  band, min(127, lock_code + PRESET_ERROR), cycles, SETTLING_STEP, reference,
                                  off=("rep_in",))
    spice.run(deck, env["dir"] / "settling", "settling")
    result = settling_figures(env["dir"] / "settling" / "closed_loop.txt", env["vdd"], step_time, stop,
                              reference_edges(stop))
    result["cycles"] = cycles
    return result


def settling_figures(path, vdd, step_time, stop, edges):
    names = [f"v({name})" for name in SAVED]
    waves = measure.read_wrdata(path, names)
    axis = waves["v(lock)"][0]
    data = {name: waves[name][1] for name in names}

    # lock rises once before the step and holds to the end
    lock = data["v(lock)"] > 0.5 * vdd
    rises = np.flatnonzero(lock[1:] & ~lock[:-1])
    held = bool(lock[-1]) and len(rises) == 1 and axis[rises[0] + 1] < step_time
    lock_time = axis[rises[0] + 1] - RESET_NS * 1e-9 if len(rises) else float("nan")
    before = code_at(data, "cr", np.searchsorted(axis, step_time) - 1, vdd)

    replica = [code_at(data, "cr", index, vdd) for index in range(len(axis))]
    stepped_period = PERIOD / (1 + FREQUENCY_STEP)
    settling = settling_time(axis, replica, step_time, stop, HOLD_CYCLES * stepped_period)
    return {"held": held, "lock_time": lock_time, "code_rep": before, "code_after": int(replica[-1]),
            "settled": bool(np.isfinite(settling)), "settling_cycles": settling / stepped_period,
            "step_time": step_time - RESET_NS * 1e-9, "decisions": decisions(axis, data, vdd, edges)}


def decisions(axis, data, vdd, edges):
    """Tap 8 decisions of the logic's launches: code_main, the period from E0 to E1 (s) and
    whether tap 8 read early (None when the detector held neither answer).

    E0 is the first reference edge after launch_req rises, because the launch flop takes the
    falling edge between. The detector is read just before launch_req falls, as the logic reads it.
    """
    axis, edges = np.asarray(axis, dtype=float), np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("at least two rising reference edges, in order")
    request = data["v(launch_req)"] > 0.5 * vdd
    rises = np.flatnonzero(request[1:] & ~request[:-1]) + 1
    falls = np.flatnonzero(~request[1:] & request[:-1]) + 1
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        first = np.searchsorted(edges, axis[rise])
        if first + 1 >= edges.size:
            break
        period = edges[first + 1] - edges[first]
        if first > 0 and axis[rise] - edges[first - 1] >= (edges[first] - edges[first - 1]) / 2:
            raise ValueError(f"launch_req rose {axis[rise]:.4e} s, after the falling reference edge")
        read = later[0] - 1
        up, down = data["v(up8)"][read] > 0.5 * vdd, data["v(dn8)"][read] > 0.5 * vdd
        early = None if up == down else bool(down)
        found.append((code_at(data, "cm", rise, vdd), period, early))
    return found


def off_table(found, grid):
    """Decisions that differ from the table (tap 8 in ps at every code): early below the period."""
    grid = np.asarray(grid, dtype=float)
    return sum(early is None or early != bool(grid[code] * 1e-12 < period) for code, period, early in found)


def settling_time(times, codes, step, stop, hold):
    """Time from the step to the last change of the replica code, or nan.

    The loop has settled at the last change after the step, provided that the code then holds
    for hold or longer up to stop. A code that never changes after the step has not settled.
    """
    times, codes = np.asarray(times, dtype=float), np.asarray(codes)
    if times.size != codes.size or times.size < 2 or np.any(np.diff(times) < 0):
        raise ValueError("times and codes must be equal, increasing and at least two long")
    if not times[0] <= step <= times[-1] or stop < step:
        raise ValueError(f"step {step!r} outside the record")
    after = np.flatnonzero(times >= step)
    changes = after[1:][codes[after[1:]] != codes[after[1:] - 1]]
    if changes.size == 0 or stop - times[changes[-1]] < hold:
        return float("nan")
    return float(times[changes[-1]] - step)


def model_table(env, band):
    """First-edge delay of tap 8 (ps) at every code of one band, measured and fitted as the model bench does."""
    sys.path.insert(0, str(spice.ROOT / "model"))
    import model as model_bench  # noqa: E402
    from delay_table import band_points, fit_band  # noqa: E402

    _, measured, _ = model_bench.measure_temperature(env, env["temp"], band_points(band))
    return fit_band(measured, band)[:, -1]


def table_lock_code(grid, period):
    """The smallest code whose tap 8 delay in the table (ps) reaches period (s), 127 if none."""
    grid = np.asarray(grid, dtype=float)
    if grid.shape != (CODES,) or not np.all(np.isfinite(grid)):
        raise ValueError(f"a finite table of {CODES} codes, not {grid.shape}")
    late = np.flatnonzero(grid >= period * 1e12)
    return int(late[0]) if late.size else CODES - 1


def decision_codes(grid):
    """The codes either side of the table's lock point before and after the step, the only codes
    at which a tap 8 decision of the settling run can go either way."""
    points = [table_lock_code(grid, PERIOD), table_lock_code(grid, PERIOD / (1 + FREQUENCY_STEP))]
    return sorted({code for point in points for code in (point - 1, point) if 0 <= code < CODES})


def table_margin(grid):
    """How near (ps) the table comes to the period before or after the step at a decision code."""
    periods = (PERIOD, PERIOD / (1 + FREQUENCY_STEP))
    return float(min(abs(grid[code] - period * 1e12) for code in decision_codes(grid) for period in periods))


def decision_deck(cells, vdd, band, codes):
    """Main line, reference paths and detectors on behavioural cells, one launch a code.

    launch rises on the falling edge at 1.1 ns, so E0 is the rising edge at 2.1 ns and the
    reference gates pass E1 at 4.1 ns. Each run gives the first passed edge of tap 8 and of the
    reference path of detector 8.
    """
    half = vdd / 2
    lines = ["behavioural detection, first edge", f".include {cells}",
             f".include {spice.ROOT / 'netlist' / 'line.spice'}", f".include {spice.ROOT / 'netlist' / 'core.spice'}",
             f".param vdd={vdd}", "vdd vdd 0 {vdd}",
             f"vref src 0 {pulse(PERIOD)}", "rref src refclk 50", "xbuf refclk ck vdd 0 ref_buf",
             "vband0 band0 0 0", "vband1 band1 0 0", "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen",
             "vreq launch_req 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(7)]
    lines += ["xdetection ck launch_req vbn vbp c0 c1 c2 c3 c4 c5 c6 up5 up6 up7 up8 dn5 dn6 dn7 dn8",
              "+ vdd vdd vdd vdd vdd vdd vdd vdd 0 detection",
              ".options method=trap", ".control", "set num_threads=1"]
    for index, code in enumerate(codes):
        lines += [f"alter vband{bit} dc={((band >> bit) & 1) * vdd}" for bit in range(2)]
        lines += [f"alter vc{bit} dc={((code >> bit) & 1) * vdd}" for bit in range(7)]
        lines += [f"tran 1p {DECISION_STOP:.3e} 0 {CALIBRATION_STEP:.3e}",
                  f"meas tran c{index}_main when v(xdetection.fb8)={half} rise=1",
                  f"meas tran c{index}_reference when v(xdetection.ref8)={half} rise=1",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_delays(env, cells, band, codes, name):
    """The line delay (s) at which detector 8 would turn over, at each code: the period less the
    lead of tap 8's gated edge over the reference's."""
    expect = [f"c{index}_{side}" for index in range(len(codes)) for side in ("main", "reference")]
    result = spice.run(decision_deck(cells, env["vdd"], band, codes), env["dir"] / "calibration", name,
                       expect=expect)
    delays = np.array([PERIOD - (result[f"c{index}_reference"] - result[f"c{index}_main"])
                       for index in range(len(codes))])
    if not np.all(np.abs(delays - PERIOD) < 0.5 * PERIOD):
        raise spice.SimulationError(f"detector 8 did not see both edges of one decision: {delays}")
    return delays


def corrected(unit_delays, codes, measured, targets):
    """Unit delays moved by an eighth of each code's miss (s), the misses joined linearly between
    the codes run and held beyond them."""
    unit_delays = np.asarray(unit_delays, dtype=float)
    codes, measured, targets = (np.asarray(value, dtype=float) for value in (codes, measured, targets))
    if codes.ndim != 1 or codes.size == 0 or measured.shape != codes.shape or targets.shape != codes.shape:
        raise ValueError("one measured and one target delay for every code")
    if np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(measured)) or not np.all(np.isfinite(targets)):
        raise ValueError("codes must rise and every delay must be finite")
    miss = np.interp(np.arange(unit_delays.size), codes, targets - measured)
    return unit_delays + miss / TAPS


def calibrate(env, band, grid):
    """Behavioural cells on which detector 8 turns over at the table's delay at every decision code.

    The first guess puts an eighth of the table's tap 8 delay in each unit, and every round
    corrects it by the misses of detection runs at the decision codes.
    """
    grid = np.asarray(grid, dtype=float)
    codes = decision_codes(grid)
    targets = grid[codes] * 1e-12
    unit_delays = grid * 1e-12 / TAPS
    folder = env["dir"] / "settling"
    for attempt in range(1, CALIBRATION_ROUNDS + 1):
        cells = fitted_cells(folder, band, unit_delays)
        measured = decision_delays(env, cells, band, codes, f"round{attempt}")
        worst = float(np.max(np.abs(measured - targets)))
        if worst <= CALIBRATION_TOLERANCE:
            return {"cells": cells, "unit_delays": unit_delays, "codes": codes, "line_error": worst,
                    "rounds": attempt}
        unit_delays = corrected(unit_delays, codes, measured, targets)
    raise spice.SimulationError(f"the behavioural line misses the table by {worst * 1e12:.3f} ps after "
                                f"{CALIBRATION_ROUNDS} rounds at codes {codes}")


def model_settling(grid, band, preset, cycles):
    """The machine's settling time after the loop's preset and step, in stepped reference cycles,
    and its last replica code.

    The machine runs without noise on this run's fitted table of the band (tap 8 in ps at every
    code), with the reference stepped by FREQUENCY_STEP at STEP_CYCLE and its record ending at
    cycles, both counted from the release of rst_n as in the settling run. Its time 0 is that release.
    """
    sys.path.insert(0, str(spice.ROOT / "model"))
    import dll_model  # noqa: E402
    from delay_table import BANDS, CODES, DelayTable  # noqa: E402

    grid = np.asarray(grid, dtype=float)
    if grid.shape != (CODES,):
        raise ValueError(f"a table of {CODES} codes, not {grid.shape}")
    grid = np.tile(grid, (BANDS, 1))
    step_time = STEP_CYCLE * PERIOD
    stop = cycles * PERIOD

    def frequency(time_s):
        return FREQUENCY * (1 + FREQUENCY_STEP) if time_s >= step_time else FREQUENCY

    environment = dll_model.TableEnvironment(DelayTable(grid), frequency, seed=1, reference_jitter=0.0)
    dll = dll_model.Dll(environment, 1, dll_model.Parameters(preset=(band, preset)))
    times, codes = [0.0], [0]
    while True:
        cycle = dll.step()
        if cycle.time_s > stop:
            break
        times.append(cycle.time_s)
        codes.append(cycle.code_rep)

    stepped_period = PERIOD / (1 + FREQUENCY_STEP)
    if times[-1] < step_time:
        return float("nan"), codes[-1]
    return settling_time(times, codes, step_time, stop, HOLD_CYCLES * stepped_period) / stepped_period, codes[-1]


def run_length(model_cycles):
    """Reference cycles of the settling run: the model's settling, the hold and one round to spare."""
    if not np.isfinite(model_cycles):
        return STEP_CYCLE + RECORD_CYCLES
    return STEP_CYCLE + min(RECORD_CYCLES, int(np.ceil(model_cycles)) + HOLD_CYCLES + MARGIN_CYCLES)


class Waiting(lock_search.Session):
    """A deck expanded at once, whose commands come in one batch once the search has ended."""

    def finish(self, commands, expect):
        self.process.stdin.write("\n".join(["set noaskquit", *commands]) + "\n")
        self.close()
        text = self.log.read_text()
        for line in text.splitlines():
            if spice.FATAL.search(line) and not spice.HARMLESS.search(line):
                raise spice.SimulationError(f"{self.log}: {line.strip()}")
        measures = spice.parse_measures(text)
        missing = [key for key in expect if key not in measures]
        if missing:
            raise spice.SimulationError(f"{self.log}: measures missing or failed: {', '.join(missing)}")
        return measures

    def cancel(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()


def locked_deck(env):
    lines = ["rubato started in lock, transistors", spice.includes(env, "line.spice", "core.spice")]
    lines += supply_lines()
    lines += [f"vref src 0 {pulse(PERIOD)}", "rref src refclk 50",
              "vrst rst_n 0 pwl(0 0 0.5n 0 0.6n {vdd})", "vbias bias_en 0 {vdd}",
              "vband0 band0 0 0", "vband1 band1 0 0",
              "vlaunch launch_req 0 pwl(0 0 2.2n 0 2.3n {vdd})"]
    lines += [f"vcm{bit} cm{bit} 0 0" for bit in range(7)]
    lines += [f"vcr{bit} cr{bit} 0 0" for bit in range(7)]
    lines += core_instance()
    lines += [".options method=trap klu", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines)


def locked_commands(env, band, lock_code):
    """Replica on the lock code, main three codes late, then the run and its measures."""
    vdd = env["vdd"]
    stop = LOCKED_CYCLES * PERIOD
    main_code = min(127, lock_code + PRESET_ERROR)
    decisions = [f"up{tap}" for tap in (5, 6, 7, 8)] + [f"dn{tap}" for tap in (5, 6, 7, 8)]
    commands = [f"alter vband{bit} dc={((band >> bit) & 1) * vdd}" for bit in range(2)]
    commands += [f"alter vcm{bit} dc={((main_code >> bit) & 1) * vdd}" for bit in range(7)]
    commands += [f"alter vcr{bit} dc={((lock_code >> bit) & 1) * vdd}" for bit in range(7)]
    commands += ["set wr_singlescale", "set wr_vecnames",
                 "save v(ph0) v(ph8) v(clk_logic) v(xcore.xdetection.m0) v(xcore.xdetection.m8) "
                 + " ".join(f"v({name})" for name in decisions)
                 + " " + " ".join(f"i(vsup_{name})" for name in SUPPLIES),
                 f"tran 5p {stop:.4e} 0 10p"]
    commands += [f"meas tran iavg_{name} avg i(vsup_{name}) from={PERIOD:.4e} to={stop:.4e}" for name in SUPPLIES]
    commands += [f"meas tran {name}_end find v({name}) at={stop - 0.1e-9:.4e}" for name in decisions]
    commands += [f"meas tran main_first when v(xcore.xdetection.m0)={vdd / 2} rise=1",
                 f"meas tran main_last when v(xcore.xdetection.m8)={vdd / 2} rise=1",
                 "wrdata locked.txt v(ph0) v(ph8) v(clk_logic)"]
    expect = [f"iavg_{name}" for name in SUPPLIES] + [f"{name}_end" for name in decisions]
    expect += ["main_first", "main_last"]
    return commands, expect


def alternation(edges):
    """Half the mean alternating difference of successive periods, which a steady drift cancels."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise ValueError("at least four increasing edges are needed")
    periods = np.diff(edges)
    steps = np.diff(periods)
    steps = steps[len(steps) % 2:]
    signs = np.where(np.arange(len(steps)) % 2 == 0, 1.0, -1.0)
    return abs(float(np.mean(signs * steps))) / 2


def settled_error(errors, window):
    """Mean of the last cycles' errors and the slope of a straight line through them (a cycle)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window or window < 3 or not np.all(np.isfinite(errors)):
        raise ValueError(f"{errors.size} cycles of static error, {window} finite ones needed")
    last = errors[-window:]
    return float(np.mean(last)), abs(float(np.polyfit(np.arange(window), last, 1)[0]))


def locked(env, waiting, band, lock_code):
    commands, expect = locked_commands(env, band, lock_code)
    result = waiting.finish(commands, expect)
    vdd = env["vdd"]
    waves = measure.read_wrdata(waiting.folder / "locked.txt", ["v(ph0)", "v(ph8)", "v(clk_logic)"])
    start = 4 * PERIOD

    # three codes late, taps 5 to 7 must read early and tap 8 late
    wanted = {5: "early", 6: "early", 7: "early", 8: "late"}
    wrong = 0
    for tap, sign in wanted.items():
        up_low = result[f"up{tap}_end"] < 0.5 * vdd
        down_low = result[f"dn{tap}_end"] < 0.5 * vdd
        read = "early" if up_low and not down_low else "late" if down_low and not up_low else "none"
        wrong += read != sign

    clock = measure.crossings(*waves["v(clk_logic)"], 0.5 * vdd, "rise")
    clock = clock[clock > start]
    count_right = len(clock) >= 2 and bool(np.all(np.abs(np.diff(clock) - 8 * PERIOD) < 0.05 * PERIOD))

    # static error over the last cycles, judged only once its drift has died away
    rise0 = measure.crossings(*waves["v(ph0)"], 0.5 * vdd, "rise")
    rise8 = measure.crossings(*waves["v(ph8)"], 0.5 * vdd, "rise")
    _, errors = measure.static_error(rise0, rise8, PERIOD, start)
    error, drift = settled_error(errors, STATIC_WINDOW)
    late8 = rise8[rise8 >= start]
    (waiting.folder / "static_error.csv").write_text(
        "tap8_ns,error_ps\n" + "".join(f"{edge * 1e9:.4f},{value * 1e12:.3f}\n" for edge, value in zip(late8, errors)))

    tail = LOCKED_CYCLES * PERIOD - (STATIC_WINDOW + 1) * PERIOD
    late0, late8 = rise0[rise0 > tail], rise8[rise8 > tail]
    powers = {name: -result[f"iavg_{name}"] * vdd * 1e3 for name in SUPPLIES}
    return {"wrong": wrong, "count_right": count_right, "error": error * 1e12, "drift": drift * 1e12,
            "errors": errors * 1e12, "alternation": max(alternation(late0), alternation(late8)) * 1e12,
            "powers": powers, "main_delay": result["main_last"] - result["main_first"],
            "processor": waiting.processor}


def whole(env, cycles):
    """The whole transistor deck with the logic for a few cycles: its simulation rate."""
    library = build_logic(env["dir"] / "logic")
    includes = spice.includes(env, "line.spice", "core.spice")
    deck, stop = closed_loop_deck("rubato closed loop, transistors", includes, library, 0, 64, cycles, 10e-12)
    wall = time.time()
    spice.run(deck.replace(".control", ".control\nrusage all").replace(".endc", "rusage all\n.endc"),
              env["dir"] / "whole", "whole")
    log = (env["dir"] / "whole" / "whole.log").read_text()
    setup = sum(float(value) for value in re.findall(r"(?:Subckt and Param expansion|Netlist parsing) time = ([0-9.]+)", log))
    analysis = re.findall(r"Transient analysis time = ([0-9.]+)", log)
    if not analysis:
        raise spice.SimulationError("no transient analysis time in the log")
    print(f"whole_deck_setup_s = {setup:.0f}")
    print(f"whole_deck_s_per_ns = {float(analysis[-1]) / (stop * 1e9):.2f}")
    print(f"whole_deck_wall_s = {time.time() - wall:.0f}")


def timed(job, *arguments):
    wall = time.time()
    return job(*arguments), time.time() - wall


def settling_job(env, library, band, lock_code):
    grid = model_table(env, band)
    calibration = calibrate(env, band, grid)

    # the run ends one round after the model's settling and the hold, both on this run's table
    preset = min(127, lock_code + PRESET_ERROR)
    cycles = run_length(model_settling(grid, band, preset, STEP_CYCLE + RECORD_CYCLES)[0])
    result = settle(env, calibration["cells"], library, band, lock_code, cycles)
    result.update(calibration, model_table=grid)
    return result


def processor_time(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def main():
    wall = time.time()
    env = spice.environment()
    if os.environ.get("LOOP_WHOLE_CYCLES"):
        whole(env, int(os.environ["LOOP_WHOLE_CYCLES"]))
        return

    # the transistor deck expands and the logic compiles during the search
    waiting = Waiting(locked_deck(env), env["dir"] / "locked", "locked")
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            logic = pool.submit(build_logic, env["dir"] / "logic")
            point = lock_search.search(env)
            line_wall = time.time() - wall
            band, lock_code, bracketed, table = point.band, point.code, point.bracketed, point.band_delays()

            # The settling and transistor runs go side by side. With no code of one period in reach
            # the loop cannot lock, so only the transistor run is made.
            transistor_job = pool.submit(timed, locked, env, waiting, band, lock_code)
            settling = {"held": False, "lock_time": float("nan"), "code_rep": -1, "settled": False}
            settling_wall = 0.0
            if bracketed:
                # a failed settling run ends the transistor run too, rather than waiting for it
                try:
                    settling, settling_wall = pool.submit(timed, settling_job, env, logic.result(), band,
                                                          lock_code).result()
                except BaseException:
                    waiting.cancel()
                    raise
            transistors, locked_wall = transistor_job.result()
    finally:
        waiting.cancel()

    agrees = abs(settling["code_rep"] - lock_code) <= 1
    held = settling["held"] and agrees and transistors["wrong"] == 0 and transistors["count_right"]
    total = sum(value for name, value in transistors["powers"].items() if name not in EXCLUDED)
    static_settled = transistors["drift"] < DRIFT_LIMIT

    print(f"source = schematic; split run at {FREQUENCY / 1e6:.0f} MHz: line runs, a {LOCKED_CYCLES}-cycle "
          f"run on transistors, settling on behavioural cells calibrated to the model bench's table")
    print(f"band = {band}")
    print(f"period_in_reach = {int(bracketed)}")
    print(f"lock_code = {lock_code}")
    print(f"line_runs = {len(point.runs)}")
    if lock_code in table:
        print(f"line_first_edge_at_lock_ps = {table[lock_code] * 1e12:.1f}")
    if bracketed:
        grid, unit_delays = settling["model_table"], settling["unit_delays"]
        stepped = PERIOD / (1 + FREQUENCY_STEP)
        print(f"table_lock_code = {table_lock_code(grid, PERIOD)}")
        print(f"table_lock_code_after_step = {table_lock_code(grid, stepped)}")
        print(f"table_margin_ps = {table_margin(grid):.2f}")
        print(f"unit_delay_code0_ps = {unit_delays[0] * 1e12:.2f}")
        print(f"unit_span = {unit_delays[-1] / unit_delays[0]:.3f}")
        print(f"calibration_rounds = {settling['rounds']}")
        print(f"settling_line_error_ps = {settling['line_error'] * 1e12:.3f}")
    print(f"settling_lock_held = {int(settling['held'])}")
    if np.isfinite(settling["lock_time"]):
        print(f"settling_lock_time_ns = {settling['lock_time'] * 1e9:.1f}")
    if bracketed:
        print(f"settling_run_cycles = {settling['cycles']}")
        print(f"settling_code_rep = {settling['code_rep']}")
        print(f"settling_code_rep_after_step = {settling['code_after']}")
        expected = table_lock_code(grid, stepped)
        settled = settling["settled"] and settling["held"] and abs(settling["code_after"] - expected) <= 1
        print(f"settling_code_rep_expected_after_step = {expected}")
        print(f"settling_step_settled = {int(settled)}")
        print(f"settling_tap8_decisions = {len(settling['decisions'])}")
        print(f"settling_decisions_off_table = {off_table(settling['decisions'], grid)}")
        if settled:
            model, model_code = model_settling(grid, band, min(127, lock_code + PRESET_ERROR), settling["cycles"])
            print(f"settling_cycles = {settling['settling_cycles']:.0f}")
            print(f"model_code_rep_after_step = {model_code}")
            print(f"model_step_settled = {int(np.isfinite(model))}")
            if np.isfinite(model):
                print(f"model_settling_cycles = {model:.0f}")
                mismatch = abs(model - settling["settling_cycles"]) / settling["settling_cycles"] * 100
                print(f"settling_mismatch_pct = {mismatch:.1f}")
    print(f"transistor_wrong_decisions = {transistors['wrong']}")
    print(f"main_first_edge_in_core_ps = {transistors['main_delay'] * 1e12:.1f}")
    print(f"transistor_divider_count_right = {int(transistors['count_right'])}")
    for name in SUPPLIES:
        print(f"power_{name}_mw = {transistors['powers'][name]:.4f}")
    print(f"lock_held = {int(held)}")
    print(f"period_alternation_ps = {transistors['alternation']:.3f}")
    print(f"static_drift_ps = {transistors['drift']:.3f}")
    print(f"static_error_signed_ps = {transistors['error']:.2f}")
    # a drifting error is not yet static, so the row gets no figure
    if static_settled:
        print(f"static_error_ps = {abs(transistors['error']):.2f}")
    else:
        print(f"static_error_unsettled_ps = {abs(transistors['error']):.2f}")
    print(f"power_mw = {total:.3f}")
    print(f"wall_line_s = {line_wall:.0f}")
    print(f"wall_settling_s = {settling_wall:.0f}")
    print(f"wall_transistor_s = {locked_wall:.0f}")
    print(f"wall_total_s = {time.time() - wall:.0f}")

    # the settling share holds the logic's compilation too
    children = processor_time(resource.RUSAGE_CHILDREN)
    line_processor = point.processor
    print(f"processor_line_s = {line_processor:.0f}")
    print(f"processor_transistor_s = {transistors['processor']:.0f}")
    print(f"processor_settling_s = {children - line_processor - transistors['processor']:.0f}")
    print(f"processor_total_s = {children + processor_time(resource.RUSAGE_SELF):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
