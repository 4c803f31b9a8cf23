#!/usr/bin/env python3

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["ref_buf", "in_stage", "delay_unit", "tap_buf", "gate", "pd", "dff", "div8", "bias_gen"]
SUPPLIES = ["clk", "sync", "main_in", "main", "main_tap", "ref_in", "ref_tap", "det",
            "rep_in", "rep", "rep_tap", "bias", "lane"]
STATES = ["reset", "settle", "band", "oor_wait", "coarse", "locking", "tracking"]
TAPS = [5, 6, 7, 8]

RESET_NS = 10.0
EDGE = 60e-12           # reference rise and fall time
PRESET_CYCLES = 640
WINDOW_CYCLES = 150
PCLK_PERIOD = 10e-9

# logic ports, most significant bit first for d_cosim
LOGIC_INPUTS = (["pclk", "rep_ack"] + [f"pc{bit}" for bit in range(6, -1, -1)] + ["pb1", "pb0", "pen"]
                + [f"dn{tap}" for tap in reversed(TAPS)] + [f"up{tap}" for tap in reversed(TAPS)]
                + ["rst_n", "clk_logic"])
LOGIC_OUTPUTS = (["lol", "oor_lo", "oor_hi", "rep_req", "st3", "st2", "st1", "st0", "oor", "lock", "launch_req"]
                 + [f"cr{bit}" for bit in range(6, -1, -1)] + [f"cm{bit}" for bit in range(6, -1, -1)]
                 + ["band1", "band0", "bias_en"])
FROM_CORE = ["clk_logic", "rst_n", "pclk", "rep_ack"] + [f"up{tap}" for tap in TAPS] + [f"dn{tap}" for tap in TAPS]
TO_CORE = (["bias_en", "band0", "band1", "launch_req", "rep_req"]
           + [f"cm{bit}" for bit in range(7)] + [f"cr{bit}" for bit in range(7)])
RECORDED = LOGIC_OUTPUTS + [f"up{tap}" for tap in TAPS] + [f"dn{tap}" for tap in TAPS]


class ClosureError(RuntimeError):
    pass


def arguments(argv=None):
    parser = argparse.ArgumentParser(
        description="Closed loop with any mix of behavioural and transistor cells and the co-simulated logic.")
    parser.add_argument("--mode", choices=["cold", "preset"], default="cold")
    parser.add_argument("--band", type=int, help="preset band (default: from line runs, as the logic picks it)")
    parser.add_argument("--code", type=int, help="preset code (default: lock code from line runs plus --offset)")
    parser.add_argument("--offset", type=int, default=3, help="preset code above the lock code")
    parser.add_argument("--frequency", type=float, default=500e6, help="reference, Hz")
    parser.add_argument("--stop", type=float, help="stop time, s (default by mode)")
    parser.add_argument("--transistor", default="",
                        help="comma-separated cells taken from cells/ instead of cells/behavioural/, or 'all'")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""),
                        help="model header of the corner, needed with any transistor cell")
    parser.add_argument("--folder", required=True, help="run folder (outside the repository)")
    parser.add_argument("--step", type=float, default=5e-12, help="largest time step, s")
    parser.add_argument("--reltol", type=float, default=1e-3, help="ngspice reltol")
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES,
                        help="last reference cycles used for static error and power")
    args = parser.parse_args(argv)

    if args.transistor == "all":
        args.transistor = list(CELLS)
    else:
        args.transistor = [name for name in args.transistor.split(",") if name]
    unknown = [name for name in args.transistor if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    if args.transistor and not args.header:
        parser.error("transistor cells need --header (or SIGNOFF_HEADER)")
    if args.header and not pathlib.Path(args.header).is_file():
        parser.error(f"no such header: {args.header}")
    if args.band is not None and not 0 <= args.band <= 3:
        parser.error("preset band must be 0..3")
    if args.code is not None and not 0 <= args.code <= 127:
        parser.error("preset code must be 0..127")
    if args.window < 10:
        parser.error("the window needs at least 10 cycles")
    if args.stop is None:
        cycles = PRESET_CYCLES if args.mode == "preset" else cold_cycles() + args.window
        args.stop = RESET_NS * 1e-9 + cycles / args.frequency
    args.folder = pathlib.Path(args.folder).resolve()
    return args


def cold_cycles():
    """Reference cycles from reset to lock, four bias waits and about 80 logic cycles with margin."""
    text = (ROOT / "rtl" / "rubato_logic.sv").read_text()
    match = re.search(r"parameter\s+int\s+BIAS_WAIT\s*=\s*(\d+)", text)
    if not match:
        raise ClosureError("rtl/rubato_logic.sv sets no BIAS_WAIT")
    return 8 * (4 * int(match.group(1)) + 80)


def supply_voltage(header):
    if not header:
        return 1.8
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ClosureError(f"{header} sets no vdd parameter")
    return float(match.group(1))


def build_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "rubato_cosim.sv" for path in sources):
        raise ClosureError("rtl/rubato_cosim.sv is missing")
    # one .v file, because vlnggen names its library after it
    combined = folder / "rubato_cosim.v"
    combined.write_text("\n".join(path.read_text() for path in sources))
    command = ["ngspice", "vlnggen", "--", "--top-module", "rubato_cosim", "-Wno-fatal", combined.name]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "vlnggen.log").write_text(result.stdout)
    library = folder / "rubato_cosim.so"
    if result.returncode != 0 or not library.is_file():
        raise ClosureError(f"vlnggen failed; see {folder / 'vlnggen.log'}")
    return library


def includes(args):
    lines = [f".include {args.header}"] if args.header else [".param vdd=1.8", ".temp 25"]
    for cell in CELLS:
        folder = ROOT / "cells" if cell in args.transistor else ROOT / "cells" / "behavioural"
        lines.append(f".include {folder / (cell + '.spice')}")
    lines += [f".include {ROOT / 'netlist' / 'line.spice'}", f".include {ROOT / 'netlist' / 'core.spice'}"]
    return lines


def line_delay(args, band, code, cycles=12):
    """Tap 8 minus tap 0 of a free-running main line with the same cells, bias and loads."""
    period = 1 / args.frequency
    lines = [f"line delay, band {band}, code {code}", *includes(args),
             "vsup vdd 0 {vdd}",
             f"vref refsrc 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{period / 2 - EDGE:.4e} {period:.4e})",
             "rref refsrc refclk 50",
             "xbuf refclk ck vdd 0 ref_buf",
             f"vband0 band0 0 {{{band & 1}*vdd}}",
             f"vband1 band1 0 {{{band >> 1}*vdd}}",
             "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen"]
    lines += [f"vcode{bit} c{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(7)]
    lines += ["xline ck vdd 0 c0 c1 c2 c3 c4 c5 c6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd 0 line"]
    lines += [f"xload{tap} t{tap} vdd vdd 0 tap_load" for tap in range(9)]
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(t0) v(t8)", f"tran {args.step:.3e} {cycles * period:.4e} 0 {args.step:.3e}",
              "wrdata line.txt v(t0) v(t8)", ".endc", ".end"]
    folder = args.folder / "line"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "line.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "-n", "line.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"band{band}_code{code}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise ClosureError(f"line run failed at band {band} code {code}; see {folder}")
    waves = measure.read_wrdata(folder / "line.txt", ["v(t0)", "v(t8)"])
    axis = waves["v(t0)"][0]
    vdd = supply_voltage(args.header)
    rise0 = measure.crossings(axis, waves["v(t0)"][1], vdd / 2, "rise")
    rise8 = measure.crossings(axis, waves["v(t8)"][1], vdd / 2, "rise")
    # the line is taken to be longer than 0.6 of a period, which holds near any lock point
    delays = []
    for last in rise8[-3:]:
        lags = last - rise0[(rise0 < last - 0.6 * period) & (rise0 > last - 2.6 * period)]
        if lags.size == 0:
            raise ClosureError(f"no tap-0 edge before a tap-8 edge at band {band} code {code}")
        delays.append(float(lags.min()))
    if max(delays) - min(delays) > 2e-12:
        raise ClosureError(f"line delay still moving at band {band} code {code}: "
                           + ", ".join(f"{delay * 1e12:.1f}" for delay in delays) + " ps")
    return delays[-1]


def find_preset(args):
    """Band by the logic's rule and the lock code (smallest late code) from line runs."""
    period = 1 / args.frequency
    band = args.band
    if band is None:
        band = 0
        for candidate in range(3, -1, -1):
            delay = line_delay(args, candidate, 54)
            print(f"line band {candidate} code 54: {delay * 1e12:.1f} ps")
            if delay < period:
                band = candidate
                break
    low, high = 0, 127
    while low < high:
        middle = (low + high) // 2
        delay = line_delay(args, band, middle)
        print(f"line band {band} code {middle}: {delay * 1e12:.1f} ps")
        if delay < period:
            low = middle + 1
        else:
            high = middle
    return band, low


def deck(args, library):
    period = 1 / args.frequency
    start = args.stop - args.window * period
    kinds = ", ".join(args.transistor) if args.transistor else "none"
    lines = [f"rubato closure, {args.mode} start, {args.frequency / 1e6:g} MHz, transistor cells: {kinds}"]

    lines += includes(args)

    # supplies
    lines += [f"vsup_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]

    # reference and reset through 50 ohm
    lines += [f"vref refsrc 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE:.3e} {EDGE:.3e} "
              f"{period / 2 - EDGE:.4e} {period:.4e})",
              "rref refsrc refclk 50",
              f"vrst rstsrc 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})",
              "rrst rstsrc rst_n 50"]

    # pclk runs through reset because the registers take their reset values only on its edges,
    # and it rises half a period after rst_n is released
    offset = (RESET_NS * 1e-9 + PCLK_PERIOD / 2) % PCLK_PERIOD
    lines += [f"vpclk pclk 0 pulse(0 {{vdd}} {offset:.4e} 100p 100p {PCLK_PERIOD / 2 - 100e-12:.4e} {PCLK_PERIOD:.4e})"]

    # logic, bridges and preset word, with rep_req read back as rep_ack because the core has no
    # rep_ack port yet
    analog = [{"rep_ack": "rep_req"}.get(name, name) for name in FROM_CORE]
    lines += [f"aadc [{' '.join(analog)}] [{' '.join('d_' + name for name in FROM_CORE)}] adc_logic",
              f"alogic [{' '.join('d_' + name for name in LOGIC_INPUTS)}]"
              f" [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] logic",
              f"adac [{' '.join('d_' + name for name in TO_CORE)}] [{' '.join(TO_CORE)}] dac_logic"]
    preset = {"pen": int(args.mode == "preset"), "pb0": args.band & 1, "pb1": args.band >> 1}
    preset.update({f"pc{bit}": (args.code >> bit) & 1 for bit in range(7)})
    lines += [f"a{name} d_{name} {'logic_one' if value else 'logic_zero'}" for name, value in preset.items()]
    lines += [".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
              ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
              " input_load=1f t_rise=100p t_fall=100p",
              f".model logic d_cosim simulation=\"{library}\" delay=10p",
              ".model logic_one d_pullup",
              ".model logic_zero d_pulldown"]

    lines += ["xcore refclk rst_n launch_req bias_en band0 band1",
              "+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cr0 cr1 cr2 cr3 cr4 cr5 cr6",
              "+ clk_logic up5 up6 up7 up8 dn5 dn6 dn7 dn8",
              "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8",
              "+ " + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0 core"]

    currents = " ".join(f"i(vsup_{name})" for name in SUPPLIES)
    lines += [f".options method=trap klu reltol={args.reltol:g}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save v(ph0) v(ph8) {currents}",
              f"tran {args.step:.3e} {args.stop:.6e} 0 {args.step:.3e}",
              f"eprvcd {' '.join('d_' + name for name in RECORDED)} > logic.vcd",
              "wrdata phases.txt v(ph0) v(ph8)"]
    lines += [f"meas tran iavg_{name} avg i(vsup_{name}) from={start:.6e} to={args.stop:.6e}"
              for name in SUPPLIES]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", start


def simulate(folder, text):
    path = folder / "closure.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-n", path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / "closure.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise ClosureError(f"ngspice exited with {result.returncode}; see {log}")
    for line in result.stdout.splitlines():
        if re.search(r"(^|\s)(error|fatal|singular matrix|timestep too small|aborted)", line, re.IGNORECASE) \
                and not re.search(r"warning|error\(s\) in|no error", line, re.IGNORECASE):
            raise ClosureError(f"ngspice: {line.strip()}; see {log}")
    measures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(iavg_\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            measures[match.group(1)] = float(match.group(2))
    missing = [name for name in SUPPLIES if f"iavg_{name}" not in measures]
    if missing:
        raise ClosureError(f"supply current not measured: {', '.join(missing)}; see {log}")
    return measures


def read_vcd(path):
    """Changes of every recorded digital node as {name: [(time, value), ...]}, time in s."""
    text = pathlib.Path(path).read_text().split()
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
    unit = 1e-15
    names = {}
    changes = {}
    now = 0.0
    index = 0
    while index < len(text):
        token = text[index]
        if token == "$timescale":
            match = re.match(r"(\d+)(\w+)", text[index + 1] + (text[index + 2] if text[index + 2] != "$end" else ""))
            unit = int(match.group(1)) * scale[match.group(2)]
        elif token == "$var":
            identifier, name = text[index + 3], text[index + 4]
            names[identifier] = name[2:] if name.startswith("d_") else name
            changes[names[identifier]] = []
            index += 5
        elif token.startswith("#"):
            now = int(token[1:]) * unit
        elif token[0] in "01xXzZuU" and token[1:] in names:
            value = int(token[0]) if token[0] in "01" else None
            changes[names[token[1:]]].append((now, value))
        index += 1
    if not changes:
        raise ClosureError(f"{path}: no digital nodes recorded")
    return changes


def value_at(changes, name, when):
    value = None
    for moment, level in changes[name]:
        if moment > when:
            break
        value = level
    return value


def word(changes, prefix, width, when):
    bits = [value_at(changes, f"{prefix}{bit}", when) for bit in range(width)]
    if any(bit is None for bit in bits):
        return None
    return sum(bit << position for position, bit in enumerate(bits))


def trajectory(changes, release, frequency):
    """One row for each decision that the logic reads."""
    reads = [moment for moment, level in changes["launch_req"] if level == 0 and moment > release]
    rows = []
    for moment in reads:
        before = moment - 20e-12
        early = [value_at(changes, f"up{tap}", before) == 0 for tap in TAPS]
        late = [value_at(changes, f"dn{tap}", before) == 0 for tap in TAPS]
        result = "".join("e" if e and not l else "l" if l and not e else "?" for e, l in zip(early, late))
        rows.append({"time": moment, "cycle": (moment - release) * frequency,
                     "state": word(changes, "st", 4, before), "band": word(changes, "band", 2, before),
                     "code_main": word(changes, "cm", 7, before), "code_rep": word(changes, "cr", 7, before),
                     "taps": result, "lock": value_at(changes, "lock", before)})
    return rows


def main(argv=None):
    wall = time.time()
    args = arguments(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    if str(args.folder).startswith(str(ROOT) + os.sep):
        raise ClosureError("the run folder must be outside the repository")
    vdd = supply_voltage(args.header)
    period = 1 / args.frequency
    release = (RESET_NS + 0.05) * 1e-9

    if args.mode == "preset" and (args.band is None or args.code is None):
        band, lock = find_preset(args)
        args.band = band
        if args.code is None:
            args.code = min(127, lock + args.offset)
        print(f"preset: band {args.band}, lock code {lock} from line runs, start code {args.code}")
    elif args.mode == "cold":
        args.band = args.band or 0
        args.code = args.code or 0

    library = build_logic(args.folder / "logic")
    text, start = deck(args, library)
    measures = simulate(args.folder, text)
    changes = read_vcd(args.folder / "logic.vcd")

    # decisions and states
    rows = trajectory(changes, release, args.frequency)
    print(f"{'time_ns':>9} {'cycle':>7} {'state':>9} {'band':>4} {'main':>4} {'rep':>4} "
          f"{'taps 5678':>9} {'lock':>4}")
    for row in rows:
        state = STATES[row["state"]] if row["state"] is not None and row["state"] < len(STATES) else "?"
        print(f"{row['time'] * 1e9:9.1f} {row['cycle']:7.0f} {state:>9} {row['band']!s:>4} "
              f"{row['code_main']!s:>4} {row['code_rep']!s:>4} {row['taps']:>9} {row['lock']!s:>4}")
    print("state changes:", ", ".join(
        f"{STATES[word(changes, 'st', 4, moment)] if word(changes, 'st', 4, moment) is not None else '?'}"
        f" at {(moment - release) * args.frequency:.0f}"
        for moment in sorted({m for bit in range(4) for m, _ in changes[f'st{bit}'] if m > 0})))

    # lock
    lock_rises = [moment for moment, level in changes["lock"] if level == 1]
    lock_time = lock_rises[0] if lock_rises else None
    held = bool(lock_rises) and value_at(changes, "lock", args.stop) == 1 and lock_time < start
    final = {"band": word(changes, "band", 2, args.stop), "code_main": word(changes, "cm", 7, args.stop),
             "code_rep": word(changes, "cr", 7, args.stop)}
    replica_moves = [moment for bit in range(7) for moment, _ in changes[f"cr{bit}"] if moment >= start]

    # static phase error over the window
    waves = measure.read_wrdata(args.folder / "phases.txt", ["v(ph0)", "v(ph8)"])
    axis = waves["v(ph0)"][0]
    rise0 = measure.crossings(axis, waves["v(ph0)"][1], vdd / 2, "rise")
    rise8 = measure.crossings(axis, waves["v(ph8)"][1], vdd / 2, "rise")
    error, errors = measure.static_error(rise0, rise8, period, start)

    source = "behavioural" if not args.transistor else "schematic and behavioural"
    print(f"source = {source}, closure {args.mode} start, {args.frequency / 1e6:g} MHz, "
          f"transistor cells: {', '.join(args.transistor) or 'none'}, header: {args.header or 'none'}")
    print(f"lock_held = {int(held)}")
    if lock_time is not None:
        print(f"lock_time_ns = {(lock_time - release) * 1e9:.1f}")
        print(f"lock_time_cycles = {(lock_time - release) * args.frequency:.0f}")
    print(f"final_band = {final['band']}")
    print(f"final_code_main = {final['code_main']}")
    print(f"final_code_rep = {final['code_rep']}")
    print(f"replica_moves_in_window = {len(replica_moves)}")
    print(f"static_error_ps = {error * 1e12:.2f}")
    print(f"static_error_spread_ps = {(errors.max() - errors.min()) * 1e12:.2f}")
    total = 0.0
    for name in SUPPLIES:
        power = -measures[f"iavg_{name}"] * vdd * 1e3
        if name != "lane":
            total += power
        print(f"power_{name}_mw = {power:.4f}")
    print(f"power_without_lanes_mw = {total:.3f}")
    print(f"wall_s = {time.time() - wall:.0f}")
    return 0 if held else 2


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ClosureError, ValueError) as failure:
        print(f"closure failed: {failure}", file=sys.stderr)
        sys.exit(1)
