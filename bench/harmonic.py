#!/usr/bin/env python3
import concurrent.futures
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

# reference and the flag that the first-edge reach check must raise there
CASES = ((1000e6, "oor_hi"), (300e6, "oor_lo"))

# The bias generator is enabled from the operating point, so the bias waits are cut to one logic
# cycle: a band change is then launched on the next edge, like any other code change. Each decision
# prints the bias error at its launch against the settled bias of its band, and the first-edge delay
# of tap 8, so the margin left for an unsettled band can be read.
BIAS_WAIT = 1
BAND_WAIT = 1

RESET_CYCLES = 4          # reset synchroniser, register copy, start
HOLD_CYCLES = 4           # logic cycles that the flag must stand at the end of the run
PRESET_RELEASE = 0.5e-9   # presetn, ahead of the first pclk edge at 1 ns
RESET_TIME = 25e-9        # rst_n no earlier than this, after the write of CONTROL on the third pclk edge
PCLK_PERIOD = 10e-9
SOURCE_EDGE = 80e-12
STEP = 40e-12
# the edges' steps are set by the truncation error; the largest step only paces the quiet half periods
MAX_STEP = 100e-12

SUPPLIES = ("clk", "sync", "main_in", "main", "main_tap", "ref_in", "ref_tap", "det", "bias", "lane")
TAPS = (5, 6, 7, 8)
INPUTS = (["presetn", "pclk", "rep_ack"] + [f"pc{bit}" for bit in range(6, -1, -1)] + ["pb1", "pb0", "pen"]
          + [f"dn{tap}" for tap in (8, 7, 6, 5)] + [f"up{tap}" for tap in (8, 7, 6, 5)] + ["rst_n", "clk_logic"])
OUTPUTS = (["monitor_open", "lol", "oor_lo", "oor_hi", "rep_req", "st3", "st2", "st1", "st0", "oor", "lock",
            "launch_req"] + [f"cr{bit}" for bit in range(6, -1, -1)] + [f"cm{bit}" for bit in range(6, -1, -1)]
           + ["band1", "band0", "bias_en"])
SAVED = (["clk_logic", "rst_n", "launch_req", "xdetection.launch", "xdetection.m0", "xdetection.m8",
          "lock", "oor_hi", "oor_lo", "monitor_open", "band0", "band1", "vbn", "vbp"]
         + [f"st{bit}" for bit in range(4)] + [f"cm{bit}" for bit in range(7)]
         + [f"up{tap}" for tap in TAPS] + [f"dn{tap}" for tap in TAPS])
STATES = {0: "reset", 1: "band", 2: "check", 3: "locking", 4: "tracking", 5: "oor wait"}


def flag_cycles(flag):
    """Logic cycles from the release of rst_n to the last edge on which the search can raise flag.

    The longest search is the first probe after BIAS_WAIT and two more band waits. oor_hi comes from
    the reach check at code 0 after them, oor_lo from the check at code 127 one decision later.
    """
    first_read = RESET_CYCLES + BIAS_WAIT + 1
    return first_read + 2 * (BAND_WAIT + 1) + (2 if flag == "oor_lo" else 0)


def build_logic(folder):
    """The logic behind the bench's wrapper, compiled for d_cosim in the run's own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = []
    for source in sorted((spice.ROOT / "rtl").glob("*.sv")):
        if source.name != "rubato_cosim.sv":
            shutil.copy(source, folder / source.name)
            sources.append(source.name)

    # vlnggen names the library after its first source that ends in .v
    shutil.copy(spice.ROOT / "bench" / "harmonic_cosim.sv", folder / "harmonic_cosim.v")
    command = ["ngspice", "vlnggen", "--", f"-GBIAS_WAIT={BIAS_WAIT}", f"-GBAND_WAIT={BAND_WAIT}",
               "--top-module", "harmonic_cosim", "harmonic_cosim.v", *sources]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "vlnggen.log").write_text(result.stdout)
    library = folder / "harmonic_cosim.so"
    if result.returncode != 0 or not library.is_file():
        raise spice.SimulationError(f"vlnggen failed; see {folder / 'vlnggen.log'}")
    return library


def run(text, folder, name, expect=()):
    return spice.run(text, folder, name, expect=expect)


def settled_bias(env):
    """vbn and vbp of each band at the operating point, with the bias generator enabled."""
    lines = ["bias of each band", spice.includes(env), "vdd vdd 0 {vdd}"]
    for band in range(4):
        lines += [f"vb{band}_0 b{band}_0 0 {{{band & 1}*vdd}}", f"vb{band}_1 b{band}_1 0 {{{band >> 1}*vdd}}",
                  f"xbias{band} vdd b{band}_0 b{band}_1 vbn{band} vbp{band} vdd 0 bias_gen"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print vbn{band} vbp{band}" for band in range(4)]
    lines += [".endc", ".end"]
    result = run("\n".join(lines), env["dir"] / "bias", "bias",
                 expect=[f"vbn{band}" for band in range(4)] + [f"vbp{band}" for band in range(4)])
    return {band: (result[f"vbn{band}"], result[f"vbp{band}"]) for band in range(4)}


def deck(env, library, frequency, cycles):
    period = 1 / frequency
    release = (np.ceil(RESET_TIME / period) + 0.3) * period
    # div8 gives a logic cycle of eight periods from the release on
    stop = release + (cycles + 1) * 8 * period
    pulse = (f"pulse(0 {{vdd}} {period / 2:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e}"
             f" {period / 2 - SOURCE_EDGE:.6e} {period:.6e})")
    lines = [f"harmonic bench at {frequency / 1e6:.0f} MHz", spice.includes(env, "line.spice", "core.spice")]

    # supplies, reference, divider
    lines += [f"vsup_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]
    lines += [f"vref ref_src 0 {pulse}", "rref ref_src refclk 50",
              "xref refclk ck vdd_clk 0 ref_buf", "cw_ck ck 0 20f $ wire estimate",
              f"vrst rst_src 0 pwl(0 0 {release:.6e} 0 {release + SOURCE_EDGE:.6e} {{vdd}})", "rrst rst_src rst_n 50",
              "xdiv ck rst_n clk_logic vdd_clk 0 div8", "cw_clk_logic clk_logic 0 10f $ wire estimate"]

    # the replica and lane input stages only load ck, held empty
    lines += [f"xck_load{k} ck 0 0 ck_load{k}p ck_load{k}n vdd_lane 0 in_stage" for k in range(5)]

    # bias enabled from the operating point, band from the logic
    lines += ["xbias vdd_bias band0 band1 vbn vbp vdd_bias 0 bias_gen",
              "cw_vbn vbn 0 20f $ wire estimate", "cw_vbp vbp 0 20f $ wire estimate"]

    decisions = " ".join(f"up{tap}" for tap in TAPS) + " " + " ".join(f"dn{tap}" for tap in TAPS)
    codes = " ".join(f"cm{bit}" for bit in range(7))
    lines += [f"xdetection ck launch_req vbn vbp {codes} {decisions}"
              " vdd_sync vdd_main_in vdd_main vdd_main_tap vdd_ref_in vdd_ref_tap vdd_det vdd_lane 0 detection"]

    # host clock and register reset, cold start, no replica handshake
    lines += [f"vpclk pclk 0 pulse(0 {{vdd}} 1n 100p 100p {PCLK_PERIOD / 2 - 100e-12:.3e} {PCLK_PERIOD:.3e})",
              f"vpresetn presetn 0 pwl(0 0 {PRESET_RELEASE:.3e} 0 {PRESET_RELEASE + 100e-12:.3e} {{vdd}})"]
    lines += [f"v{name} {name} 0 0" for name in ["rep_ack", "pen", "pb0", "pb1"] + [f"pc{bit}" for bit in range(7)]]

    digital = lambda names: " ".join("d_" + name for name in names)  # noqa: E731
    lines += [f"aadc [{' '.join(INPUTS)}] [{digital(INPUTS)}] adc_logic",
              f"alogic [{digital(INPUTS)}] [{digital(OUTPUTS)}] logic",
              f"adac [{digital(OUTPUTS)}] [{' '.join(OUTPUTS)}] dac_logic",
              ".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p",
              f".model logic d_cosim simulation=\"{library}\" delay=10p"]

    saved = " ".join(f"v({name})" for name in SAVED)
    # The bridges make ngspice cut trtol to 1. xtrtol keeps the 7 of the detect bench's decks, whose
    # decisions these are, and takes less than half the time points.
    lines += [".options method=trap klu xtrtol=7", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save " + saved, f"tran {STEP:.0e} {stop:.6e} 0 {MAX_STEP:.0e}",
              "wrdata harmonic.txt " + saved, ".endc", ".end"]
    return "\n".join(lines), release, stop


def levels(waves, name, times, vdd):
    """Logic level of a saved node at each time, read at half the supply as the bridges do."""
    t, v = waves[f"v({name})"]
    return np.interp(times, t, v) > vdd / 2


def word(waves, prefix, count, times, vdd):
    return sum(levels(waves, f"{prefix}{bit}", times, vdd).astype(int) << bit for bit in range(count))


def analyse(waves, release, vdd, flag, bias, period):
    """Decisions, band, flags and lock of one run, read on the edges of clk_logic after the release.

    Every level is taken 50 ps before an edge, which is what the logic sampled there. A read edge is
    an edge with launch_req high; its launch edge is the one before it. The outcome is wrong when lock
    rose at any time after the release, or when the expected flag does not stand, with the other
    flag low, on the last HOLD_CYCLES edges.
    """
    missing = [name for name in SAVED if f"v({name})" not in waves]
    if missing:
        raise ValueError(f"vectors missing: {', '.join(missing)}")
    t, v = waves["v(clk_logic)"]
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges > release]
    if edges.size < HOLD_CYCLES + 2:
        raise ValueError(f"{edges.size} edges of clk_logic after the release")
    before = edges - 50e-12

    launch = levels(waves, "launch_req", before, vdd)
    state = word(waves, "st", 4, before, vdd)
    band = word(waves, "band", 2, before, vdd)
    code = word(waves, "cm", 7, before, vdd)
    early = np.array([~levels(waves, f"up{tap}", before, vdd) for tap in TAPS])
    late = np.array([~levels(waves, f"dn{tap}", before, vdd) for tap in TAPS])
    vbn = np.interp(before, *waves["v(vbn)"])
    vbp = np.interp(before, *waves["v(vbp)"])

    launched_at = measure.crossings(*waves["v(xdetection.launch)"], vdd / 2, "rise")
    tap0 = measure.crossings(*waves["v(xdetection.m0)"], vdd / 2, "rise")
    tap8 = measure.crossings(*waves["v(xdetection.m8)"], vdd / 2, "rise")

    decisions = []
    for index in np.flatnonzero(launch[1:]) + 1:
        checked = TAPS if state[index] == 2 and code[index] == 127 else (8,)
        decided = all(early[TAPS.index(tap), index] != late[TAPS.index(tap), index] for tap in checked)
        launched = index - 1
        settled_n, settled_p = bias[int(band[launched])]
        # first edge through the main line, tap 0 to tap 8, in periods; none before the read is inf
        window = lambda times: times[(times > edges[launched]) & (times < edges[index])]  # noqa: E731
        delay = np.inf
        zero, eight = window(tap0), window(tap8)
        if window(launched_at).size and zero.size and eight.size:
            delay = (eight[0] - zero[0]) / period
        decisions.append({"cycle": index + 1, "tap8": delay, "band": int(band[index]),
                          "state": STATES.get(int(state[index]), str(state[index])), "code": int(code[index]),
                          "early": [bool(early[k, index]) for k in range(len(TAPS))],
                          "late": [bool(late[k, index]) for k in range(len(TAPS))], "decided": decided,
                          "bias_error": max(abs(vbn[launched] - settled_n), abs(vbp[launched] - settled_p))})

    other = "oor_lo" if flag == "oor_hi" else "oor_hi"
    raised = levels(waves, flag, before, vdd)
    lowered = ~levels(waves, other, before, vdd)
    lock_t, lock_v = waves["v(lock)"]
    lock = bool(np.any(lock_v[lock_t > release] > vdd / 2))
    standing = bool(np.all(raised[-HOLD_CYCLES:]) and np.all(lowered[-HOLD_CYCLES:]))
    first = int(np.flatnonzero(raised)[0]) + 1 if raised.any() else 0
    checks = [entry["band"] for entry in decisions if entry["state"] == "check"]
    opened = levels(waves, "monitor_open", before, vdd)
    return {"decisions": decisions, "band": checks[-1] if checks else -1, "lock": lock,
            "flag": standing, "flag_cycle": first, "cycles": int(edges.size),
            "monitor_open_cycle": int(np.flatnonzero(opened)[0]) + 1 if opened.any() else 0,
            "oor_hi": bool(levels(waves, "oor_hi", before[-1:], vdd)[0]),
            "oor_lo": bool(levels(waves, "oor_lo", before[-1:], vdd)[0]),
            "wrong": int(lock or not standing)}


def simulate(env, library, frequency, cycles):
    folder = env["dir"] / f"f{frequency / 1e6:.0f}"
    text, release, stop = deck(env, library, frequency, cycles)
    started = time.time()
    run(text, folder, "harmonic")
    waves = measure.read_wrdata(folder / "harmonic.txt", [f"v({name})" for name in SAVED])
    return waves, release, time.time() - started


def main():
    wall = time.time()
    env = spice.environment()
    library = build_logic(env["dir"] / "logic")
    bias = settled_bias(env)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {frequency: pool.submit(simulate, env, library, frequency, flag_cycles(flag) + HOLD_CYCLES)
                for frequency, flag in CASES}
        results = {frequency: run.result() for frequency, run in runs.items()}
    wrong = 0
    for frequency, flag in CASES:
        waves, release, seconds = results[frequency]
        outcome = analyse(waves, release, env["vdd"], flag, bias, 1 / frequency)
        wrong += outcome["wrong"]
        name = f"{frequency / 1e6:.0f}"
        for entry in outcome["decisions"]:
            taps = " ".join(f"{tap}:{'E' if early else '-'}{'L' if late else '-'}"
                            for tap, early, late in zip(TAPS, entry["early"], entry["late"]))
            print(f"# {name} MHz cycle {entry['cycle']:3d} {entry['state']:8s} band {entry['band']}"
                  f" code {entry['code']:3d}  {taps}  decided {int(entry['decided'])}"
                  f"  tap 8 at {entry['tap8']:.3f} periods  bias off by {entry['bias_error'] * 1e3:.1f} mV"
                  " at the launch")
        print(f"# {name} MHz: {outcome['cycles']} logic cycles in {seconds:.0f} s of wall time")
        print(f"band_{name} = {outcome['band']}")
        print(f"decisions_{name} = {len(outcome['decisions'])}")
        print(f"undecided_{name} = {sum(not entry['decided'] for entry in outcome['decisions'])}")
        print(f"oor_hi_{name} = {int(outcome['oor_hi'])}")
        print(f"oor_lo_{name} = {int(outcome['oor_lo'])}")
        print(f"flag_cycle_{name} = {outcome['flag_cycle']}")
        print(f"lock_{name} = {int(outcome['lock'])}")
        print(f"monitor_open_cycle_{name} = {outcome['monitor_open_cycle']}")
        if outcome["decisions"]:
            print(f"bias_error_mv_{name} = {max(e['bias_error'] for e in outcome['decisions']) * 1e3:.2f}")
    print(f"wrong_outcomes = {wrong}")
    print(f"wall_s = {time.time() - wall:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"harmonic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
