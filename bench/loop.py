#!/usr/bin/env python3
"""Closed loop on transistors with the co-simulated logic, started in tracking mode."""

import os
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 500e6
PRESET_ERROR = 3        # codes above the lock code
CYCLES = 720            # reference cycles simulated
RESET_NS = 6.0
WINDOW_CYCLES = 192     # last cycles used for power and static error

SUPPLIES = ["clk", "sync", "main_in", "main", "main_tap", "ref_in", "ref_tap", "det",
            "rep_in", "rep", "rep_tap", "bias", "lane"]
EXCLUDED = {"lane"}
SAVED = ["ph0", "ph8", "lock", "oor", "launch_req", "band0", "band1"]
SAVED += [f"cr{bit}" for bit in range(7)] + [f"cm{bit}" for bit in range(7)]


def code_lines(prefix, code):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(7)]


def line_deck(env, band, code, cycles=6):
    """The main line alone, running at the loop's frequency, with its real loads and bias."""
    period = 1 / FREQUENCY
    lines = [f"line delay band {band} code {code}", spice.includes(env, "line.spice", "core.spice"),
             "vdd vdd 0 {vdd}",
             f"vref src 0 pulse(0 {{vdd}} 0 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
             "rref src refclk 50",
             "xbuf refclk ck vdd 0 ref_buf",
             f"vb0 b0 0 {{{band & 1}*vdd}}", f"vb1 b1 0 {{{band >> 1}*vdd}}",
             "xbias vdd b0 b1 vbn vbp vdd 0 bias_gen"]
    lines += code_lines("c", code)
    lines += ["xl ck vdd c0 c1 c2 c3 c4 c5 c6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd 0 line"]
    lines += [f"xload{k} t{k} vdd vdd 0 tap_load" for k in range(9)]
    last = (cycles - 1) * period
    lines += [".options method=trap",
              ".control", "set num_threads=1",
              f"tran 2p {cycles * period:.4e}",
              f"meas tran rise0 when v(t0)={{vdd/2}} rise=last",
              f"meas tran rise8 when v(t8)={{vdd/2}} rise=last",
              ".endc", ".end"]
    result = spice.run("\n".join(lines), env["dir"] / "line", f"band{band}_code{code}",
                       expect=("rise0", "rise8"))
    delay = result["rise8"] - result["rise0"]
    if delay < 0:
        delay += period
    return delay


def preset(env):
    """Band and lock code at this corner, by the rule the logic follows."""
    period = 1 / FREQUENCY
    band = 0
    for candidate in range(3, -1, -1):
        if line_deck(env, candidate, 54) < period:
            band = candidate
            break
    low, high = 0, 127
    while low < high:
        middle = (low + high) // 2
        if line_deck(env, band, middle) < period:
            low = middle + 1
        else:
            high = middle
    return band, low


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


def loop_deck(env, library, band, code):
    period = 1 / FREQUENCY
    stop = RESET_NS * 1e-9 + CYCLES * period
    start = stop - WINDOW_CYCLES * period
    lines = ["rubato closed loop", spice.includes(env, "line.spice", "core.spice")]

    # supplies, one a block
    lines += [f"vsup_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]

    # reference through its source impedance
    lines += [f"vref src 0 pulse(0 {{vdd}} 0 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
              "rref src refclk 50",
              f"vrst rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})"]

    # preset word, read by the logic at reset release
    preset_bits = [("pen", 1), ("pb0", band & 1), ("pb1", band >> 1)]
    preset_bits += [(f"pc{bit}", (code >> bit) & 1) for bit in range(7)]
    lines += [f"v{name} {name} 0 {{{value}*vdd}}" for name, value in preset_bits]

    # logic
    inputs = [f"pc{bit}" for bit in range(6, -1, -1)] + ["pb1", "pb0", "pen"]
    inputs += [f"dn{tap}" for tap in (8, 7, 6, 5)] + [f"up{tap}" for tap in (8, 7, 6, 5)]
    inputs += ["rst_n", "clk_logic"]
    outputs = ["st3", "st2", "st1", "st0", "oor", "lock", "launch_req"]
    outputs += [f"cr{bit}" for bit in range(6, -1, -1)] + [f"cm{bit}" for bit in range(6, -1, -1)]
    outputs += ["band1", "band0", "bias_en"]
    lines += [f"aadc [{' '.join(inputs)}] [{' '.join('d_' + n for n in inputs)}] adc_logic",
              f"alogic [{' '.join('d_' + n for n in inputs)}] [{' '.join('d_' + n for n in outputs)}]"
              " logic",
              f"adac [{' '.join('d_' + n for n in outputs)}] [{' '.join(outputs)}] dac_logic",
              ".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
              " input_load=1f t_rise=100p t_fall=100p",
              f".model logic d_cosim simulation=\"{library}\" delay=10p"]

    # the core
    lines += ["xcore refclk rst_n launch_req bias_en band0 band1",
              "+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cr0 cr1 cr2 cr3 cr4 cr5 cr6",
              "+ clk_logic up5 up6 up7 up8 dn5 dn6 dn7 dn8",
              "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8",
              "+ " + " ".join(f"vdd_{name}" for name in SUPPLIES[:-1]) + " vdd_lane 0 core"]

    currents = [f"i(vsup_{name})" for name in SUPPLIES]
    lines += [".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({name})" for name in SAVED) + " " + " ".join(currents),
              f"tran 5p {stop:.4e} 0 10p"]
    lines += [f"meas tran iavg_{name} avg i(vsup_{name}) from={start:.4e} to={stop:.4e}"
              for name in SUPPLIES]
    lines += ["wrdata loop.txt " + " ".join(f"v({name})" for name in SAVED),
              ".endc", ".end"]
    return "\n".join(lines), start, stop


def code_at(data, prefix, index, vdd):
    return sum((1 << bit) for bit in range(7) if data[f"v({prefix}{bit})"][index] > 0.5 * vdd)


def main():
    wall = time.time()
    env = spice.environment()
    vdd = env["vdd"]
    period = 1 / FREQUENCY

    band, lock_code = preset(env)
    preset_code = min(127, lock_code + PRESET_ERROR)
    print(f"preset: band {band}, lock code {lock_code} from line runs, start code {preset_code}")

    library = build_logic(env["dir"] / "logic")
    deck, start, stop = loop_deck(env, library, band, preset_code)
    result = spice.run(deck, env["dir"], "loop",
                       expect=[f"iavg_{name}" for name in SUPPLIES])

    names = [f"v({name})" for name in SAVED]
    waves = measure.read_wrdata(env["dir"] / "loop.txt", names)
    time_axis = waves["v(ph0)"][0]
    data = {name: waves[name][1] for name in names}
    lock = data["v(lock)"] > 0.5 * vdd
    rising = np.flatnonzero(lock[1:] & ~lock[:-1])
    held = bool(lock[-1]) and len(rising) == 1 and time_axis[rising[0] + 1] < start
    window = time_axis >= start
    replica = {code_at(data, "cr", index, vdd) for index in np.flatnonzero(window)}
    if held and len(replica) != 1:
        held = False
    final_replica = code_at(data, "cr", -1, vdd)
    lock_time = time_axis[rising[0] + 1] if len(rising) else float("nan")

    rise0 = measure.crossings(time_axis, data["v(ph0)"], 0.5 * vdd, "rise")
    rise8 = measure.crossings(time_axis, data["v(ph8)"], 0.5 * vdd, "rise")
    error, _ = measure.static_error(rise0, rise8, period, start)

    powers = {name: -result[f"iavg_{name}"] * vdd * 1e3 for name in SUPPLIES}
    total = sum(value for name, value in powers.items() if name not in EXCLUDED)

    print("source = schematic, bench loop, preset tracking start, "
          f"{FREQUENCY / 1e6:.0f} MHz, {CYCLES} reference cycles")
    print(f"band = {band}")
    print(f"lock_code = {lock_code}")
    print(f"preset_code = {preset_code}")
    print(f"final_code_rep = {final_replica}")
    print(f"lock_time_ns = {(lock_time - RESET_NS * 1e-9) * 1e9:.1f}")
    for name in SUPPLIES:
        print(f"power_{name}_mw = {powers[name]:.4f}")
    print(f"lock_held = {int(held)}")
    print(f"static_error_signed_ps = {error * 1e12:.2f}")
    print(f"static_error_ps = {abs(error) * 1e12:.2f}")
    print(f"power_mw = {total:.3f}")
    print(f"wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
