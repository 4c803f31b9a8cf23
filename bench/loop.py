#!/usr/bin/env python3
"""Closed loop at one corner, as the specification's two runs.

The whole transistor deck runs at about 7 s of wall time per nanosecond here, so a settling run of
about 1 us would take two hours. The bench therefore makes the split run: the settling run uses
behavioural cells with the line fitted to this corner's transistor line runs, and a short run on
transistors alone, started in lock, shows the decisions, the divider's count, the static error and
the power.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1 / FREQUENCY
PRESET_ERROR = 3          # codes above the lock code
SETTLING_CYCLES = 480     # reference cycles of the settling run
HOLD_CYCLES = 96          # last cycles of the settling run in which lock and code_rep must hold
LOCKED_CYCLES = 20        # reference cycles of the transistor run, two logic clock periods and more
RESET_NS = 6.0
PROBE_CODE = 54
BAND_RATIO = 1.13         # the behavioural bias steps the unit delay by this per band

SUPPLIES = ["clk", "sync", "main_in", "main", "main_tap", "ref_in", "ref_tap", "det",
            "rep_in", "rep", "rep_tap", "bias", "lane"]
EXCLUDED = {"lane"}
SAVED = ["ph0", "ph8", "lock", "oor", "launch_req"]
SAVED += [f"cr{bit}" for bit in range(7)] + [f"cm{bit}" for bit in range(7)]


def pulse(period):
    return f"pulse(0 {{vdd}} 0.1n 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})"


def bit_value(code, bit):
    return f"{{{(code >> bit) & 1}*vdd}}"


def first_edge_delays(env, points, name):
    """First-edge delay of the main line, tap 0 to tap 8, from an empty line, at each (band, code)."""
    lines = [f"main line first edge {name}", spice.includes(env, "line.spice", "core.spice"),
             "vdd vdd 0 {vdd}",
             f"vref src 0 {pulse(PERIOD)}", "rref src refclk 50",
             "xbuf refclk ck vdd 0 ref_buf",
             "vband0 band0 0 0", "vband1 band1 0 0",
             "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(7)]
    # once high as at the main line's input; it rises after the operating point, well before the
    # first clock edge, so the stage starts with nothing passed
    lines += ["vonce once 0 pwl(0 0 10p {vdd})",
              "xline ck vdd once c0 c1 c2 c3 c4 c5 c6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd 0 line"]
    lines += [f"xload{tap} t{tap} vdd vdd 0 tap_load" for tap in range(9)]
    lines += [".options method=trap", ".control", "set num_threads=1"]
    for index, (band, code) in enumerate(points):
        lines += [f"alter vband0 dc={(band & 1) * env['vdd']}",
                  f"alter vband1 dc={(band >> 1) * env['vdd']}"]
        lines += [f"alter vc{bit} dc={((code >> bit) & 1) * env['vdd']}" for bit in range(7)]
        lines += [f"tran 2p {3 * PERIOD:.4e} 0 10p",
                  f"meas tran first{index} when v(t0)={env['vdd'] / 2} rise=1",
                  f"meas tran last{index} when v(t8)={env['vdd'] / 2} rise=1"]
    lines += [".endc", ".end"]

    # a tap 8 that has not risen within the run is later than one period
    expect = [f"first{index}" for index in range(len(points))]
    may_fail = [f"last{index}" for index in range(len(points))]
    result = spice.run("\n".join(lines), env["dir"] / "line", name, expect=expect, may_fail=may_fail)
    return {point: result.get(f"last{index}", float("inf")) - result[f"first{index}"]
            for index, point in enumerate(points)}


def lock_point(env):
    """Band and lock code by the logic's own rule, on the transistor line.

    Returns the band, the code, the delays of the codes around it, and whether the band brackets
    one period at all; where it does not, the code is the end nearest to one period.
    """
    probes = first_edge_delays(env, [(band, PROBE_CODE) for band in range(3, -1, -1)], "probe")
    band = next((band for band in range(3, -1, -1) if probes[(band, PROBE_CODE)] < PERIOD), 0)

    # the smallest late code: a coarse grid, then every code of the bracket
    grid = list(range(0, 128, 16)) + [127]
    table = {code: delay for (_, code), delay in
             first_edge_delays(env, [(band, code) for code in grid], "grid").items()}
    late = [code for code in grid if table[code] >= PERIOD]
    bracketed = bool(late) and table[0] < PERIOD
    if bracketed:
        high = min(late)
        low = max(code for code in grid if code < high)
        inside = list(range(low + 1, high))
        if inside:
            table.update({code: delay for (_, code), delay in
                          first_edge_delays(env, [(band, code) for code in inside], "near").items()})
        lock_code = min(code for code in range(low, high + 1) if table[code] >= PERIOD)
        near = {code: table[code] for code in range(low, high + 1)}
    else:
        lock_code = 0 if late else 127
        near = {code: delay for code, delay in table.items() if np.isfinite(delay)}

    rows = [(probe_band, code, delay) for (probe_band, code), delay in probes.items()]
    rows += [(band, code, delay) for code, delay in table.items()]
    text = "band,code,delay_ps\n" + "".join(f"{b},{c},{d * 1e12:.3f}\n" for b, c, d in sorted(set(rows))
                                             if np.isfinite(d))
    (env["dir"] / "line_table.csv").write_text(text)
    return band, lock_code, near, bracketed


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


def fitted_cells(folder, band, unit_delay_0, span):
    """Behavioural cells with the unit delay fitted to this corner's line runs."""
    text = "\n".join(path.read_text() for path in sorted((spice.ROOT / "cells" / "behavioural").glob("*.spice")))
    band1 = unit_delay_0 / BAND_RATIO ** (band - 1)
    text, count = re.subn(r"\.param d_band1=\S+", f".param d_band1={band1:.5e}", text)
    text, count_span = re.subn(r"(\.param .*\bspan=)\S+", rf"\g<1>{span * 127:.5f}", text)
    if count != 1 or count_span != 1:
        raise spice.SimulationError("the behavioural delay_unit has no d_band1 or span parameter to fit")
    path = folder / "fitted_cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def supply_lines():
    return [f"vsup_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]


def core_instance():
    return ["xcore refclk rst_n launch_req bias_en band0 band1",
            "+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cr0 cr1 cr2 cr3 cr4 cr5 cr6 vdd_sync rep_ack",
            "+ clk_logic up5 up6 up7 up8 dn5 dn6 dn7 dn8",
            "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8",
            "+ " + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0 core"]


def closed_loop_deck(title, includes, library, band, code, cycles, step):
    """The core with the co-simulated logic, started in tracking mode from a preset code."""
    stop = RESET_NS * 1e-9 + cycles * PERIOD
    lines = [title, includes]
    lines += supply_lines()
    lines += [f"vref src 0 {pulse(PERIOD)}", "rref src refclk 50",
              f"vrst rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})"]

    # preset word, read by the logic at reset release
    preset = [("pen", 1), ("pb0", band & 1), ("pb1", band >> 1)]
    preset += [(f"pc{bit}", (code >> bit) & 1) for bit in range(7)]
    lines += [f"v{name} {name} 0 {{{value}*vdd}}" for name, value in preset]

    inputs = [f"pc{bit}" for bit in range(6, -1, -1)] + ["pb1", "pb0", "pen"]
    inputs += [f"dn{tap}" for tap in (8, 7, 6, 5)] + [f"up{tap}" for tap in (8, 7, 6, 5)]
    inputs += ["rst_n", "clk_logic"]
    outputs = ["st3", "st2", "st1", "st0", "oor", "lock", "launch_req"]
    outputs += [f"cr{bit}" for bit in range(6, -1, -1)] + [f"cm{bit}" for bit in range(6, -1, -1)]
    outputs += ["band1", "band0", "bias_en"]
    digital = lambda names: " ".join("d_" + name for name in names)  # noqa: E731
    lines += [f"aadc [{' '.join(inputs)}] [{digital(inputs)}] adc_logic",
              f"alogic [{digital(inputs)}] [{digital(outputs)}] logic",
              f"adac [{digital(outputs)}] [{' '.join(outputs)}] dac_logic",
              ".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef=0"
              " input_load=1f t_rise=100p t_fall=100p",
              f".model logic d_cosim simulation=\"{library}\" delay=10p"]
    lines += core_instance()
    lines += [".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({name})" for name in SAVED),
              f"tran {step / 2:.3e} {stop:.4e} 0 {step:.3e}",
              "wrdata closed_loop.txt " + " ".join(f"v({name})" for name in SAVED),
              ".endc", ".end"]
    return "\n".join(lines), stop


def code_at(data, prefix, index, vdd):
    return sum(1 << bit for bit in range(7) if data[f"v({prefix}{bit})"][index] > 0.5 * vdd)


def settle(env, cells, library, band, lock_code):
    """Lock reached and held in the settling run, with the replica code it ends on."""
    includes = "\n".join([f".include {cells}",
                          f".include {spice.ROOT / 'netlist' / 'line.spice'}",
                          f".include {spice.ROOT / 'netlist' / 'core.spice'}",
                          f".param vdd={env['vdd']}"])
    deck, stop = closed_loop_deck("rubato settling run, fitted behavioural cells", includes, library,
                                  band, min(127, lock_code + PRESET_ERROR), SETTLING_CYCLES, 20e-12)
    spice.run(deck, env["dir"] / "settling", "settling")
    names = [f"v({name})" for name in SAVED]
    waves = measure.read_wrdata(env["dir"] / "settling" / "closed_loop.txt", names)
    axis = waves["v(lock)"][0]
    data = {name: waves[name][1] for name in names}
    hold_start = stop - HOLD_CYCLES * PERIOD

    lock = data["v(lock)"] > 0.5 * env["vdd"]
    rises = np.flatnonzero(lock[1:] & ~lock[:-1])
    held = bool(lock[-1]) and len(rises) == 1 and axis[rises[0] + 1] < hold_start
    replica = {code_at(data, "cr", index, env["vdd"]) for index in np.flatnonzero(axis >= hold_start)}
    lock_time = axis[rises[0] + 1] - RESET_NS * 1e-9 if len(rises) else float("nan")
    return {"held": held and len(replica) == 1, "lock_time": lock_time,
            "code_rep": code_at(data, "cr", -1, env["vdd"])}


def locked_deck(env, band, lock_code):
    """Transistors alone, started in lock: replica on the lock code, main three codes late."""
    stop = LOCKED_CYCLES * PERIOD
    main_code = min(127, lock_code + PRESET_ERROR)
    lines = ["rubato started in lock, transistors", spice.includes(env, "line.spice", "core.spice")]
    lines += supply_lines()
    lines += [f"vref src 0 {pulse(PERIOD)}", "rref src refclk 50",
              "vrst rst_n 0 pwl(0 0 0.5n 0 0.6n {vdd})", "vbias bias_en 0 {vdd}",
              f"vband0 band0 0 {bit_value(band, 0)}", f"vband1 band1 0 {bit_value(band, 1)}",
              "vlaunch launch_req 0 pwl(0 0 2.2n 0 2.3n {vdd})"]
    lines += [f"vcm{bit} cm{bit} 0 {bit_value(main_code, bit)}" for bit in range(7)]
    lines += [f"vcr{bit} cr{bit} 0 {bit_value(lock_code, bit)}" for bit in range(7)]
    lines += core_instance()
    start = 4 * PERIOD
    powered = 1 * PERIOD
    decisions = [f"up{tap}" for tap in (5, 6, 7, 8)] + [f"dn{tap}" for tap in (5, 6, 7, 8)]
    lines += [".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(ph0) v(ph8) v(clk_logic) v(xcore.xdetection.m0) v(xcore.xdetection.m8) "
              + " ".join(f"v({name})" for name in decisions)
              + " " + " ".join(f"i(vsup_{name})" for name in SUPPLIES),
              f"tran 5p {stop:.4e} 0 10p"]
    lines += [f"meas tran iavg_{name} avg i(vsup_{name}) from={powered:.4e} to={stop:.4e}" for name in SUPPLIES]
    lines += [f"meas tran {name}_end find v({name}) at={stop - 0.1e-9:.4e}" for name in decisions]
    lines += [f"meas tran main_first when v(xcore.xdetection.m0)={env['vdd'] / 2} rise=1",
              f"meas tran main_last when v(xcore.xdetection.m8)={env['vdd'] / 2} rise=1"]
    lines += ["wrdata locked.txt v(ph0) v(ph8) v(clk_logic)", ".endc", ".end"]
    expect = [f"iavg_{name}" for name in SUPPLIES] + [f"{name}_end" for name in decisions]
    expect += ["main_first", "main_last"]
    return "\n".join(lines), start, expect


def locked(env, band, lock_code):
    deck, start, expect = locked_deck(env, band, lock_code)
    result = spice.run(deck, env["dir"] / "locked", "locked", expect=expect)
    vdd = env["vdd"]
    waves = measure.read_wrdata(env["dir"] / "locked" / "locked.txt", ["v(ph0)", "v(ph8)", "v(clk_logic)"])

    # taps 5 to 7 are early at lock; tap 8, three codes late, must ask for less delay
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

    rise0 = measure.crossings(*waves["v(ph0)"], 0.5 * vdd, "rise")
    rise8 = measure.crossings(*waves["v(ph8)"], 0.5 * vdd, "rise")
    error, _ = measure.static_error(rise0, rise8, PERIOD, start)
    powers = {name: -result[f"iavg_{name}"] * vdd * 1e3 for name in SUPPLIES}
    return {"wrong": wrong, "count_right": count_right, "error": error, "powers": powers,
            "main_delay": result["main_last"] - result["main_first"]}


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


def main():
    wall = time.time()
    env = spice.environment()
    if os.environ.get("LOOP_WHOLE_CYCLES"):
        whole(env, int(os.environ["LOOP_WHOLE_CYCLES"]))
        return

    band, lock_code, table, bracketed = lock_point(env)
    codes = np.array(sorted(table))
    slope, offset = np.polyfit(codes, np.array([table[code] for code in codes]) / 8, 1)
    span = slope / offset
    line_wall = time.time() - wall

    # with no code of one period in reach the loop cannot lock, so only the transistor run is made
    settling = {"held": False, "lock_time": float("nan"), "code_rep": -1}
    if bracketed:
        library = build_logic(env["dir"] / "logic")
        cells = fitted_cells(env["dir"] / "settling", band, offset, span)
        settling = settle(env, cells, library, band, lock_code)
    settling_wall = time.time() - wall - line_wall

    transistors = locked(env, band, lock_code)
    locked_wall = time.time() - wall - line_wall - settling_wall

    agrees = abs(settling["code_rep"] - lock_code) <= 1
    held = settling["held"] and agrees and transistors["wrong"] == 0 and transistors["count_right"]
    total = sum(value for name, value in transistors["powers"].items() if name not in EXCLUDED)

    print(f"source = schematic; split run at {FREQUENCY / 1e6:.0f} MHz: line runs and a {LOCKED_CYCLES}-cycle "
          f"run on transistors, settling on behavioural cells fitted to the line runs")
    print(f"band = {band}")
    print(f"period_in_reach = {int(bracketed)}")
    print(f"lock_code = {lock_code}")
    if lock_code in table:
        print(f"line_first_edge_at_lock_ps = {table[lock_code] * 1e12:.1f}")
    print(f"unit_delay_code0_ps = {offset * 1e12:.2f}")
    print(f"unit_span = {1 + 127 * span:.3f}")
    print(f"settling_lock_held = {int(settling['held'])}")
    if np.isfinite(settling["lock_time"]):
        print(f"settling_lock_time_ns = {settling['lock_time'] * 1e9:.1f}")
    if bracketed:
        print(f"settling_code_rep = {settling['code_rep']}")
    print(f"transistor_wrong_decisions = {transistors['wrong']}")
    print(f"main_first_edge_in_core_ps = {transistors['main_delay'] * 1e12:.1f}")
    print(f"transistor_divider_count_right = {int(transistors['count_right'])}")
    for name in SUPPLIES:
        print(f"power_{name}_mw = {transistors['powers'][name]:.4f}")
    print(f"lock_held = {int(held)}")
    print(f"static_error_signed_ps = {transistors['error'] * 1e12:.2f}")
    print(f"static_error_ps = {abs(transistors['error']) * 1e12:.2f}")
    print(f"power_mw = {total:.3f}")
    print(f"wall_line_s = {line_wall:.0f}")
    print(f"wall_settling_s = {settling_wall:.0f}")
    print(f"wall_transistor_s = {locked_wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
