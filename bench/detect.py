#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

EARLY, LATE, NONE = 1, -1, 0
NAMES = {EARLY: "early", LATE: "late", NONE: "none", None: "unread"}
SOURCE_EDGE = 80e-12

TAPS = (5, 6, 7, 8)
SUPPLIES = ("clk", "sync", "main_in", "main", "main_tap", "ref_in", "ref_tap", "det", "bias", "lane")
SETTINGS = ((0, 0), (3, 127))   # (band, code) of the fastest and the slowest line
FREQUENCY_LIMIT = 1.25e9
STEP = 40e-12
GUARD = 20e-12                  # calibrated tap this close to one period is not judged

# Each round is one decision of all four detectors: the tap-8 delay in periods, and the phase of
# launch_req after a rising clock edge in periods (the flop samples it near 0.55). Tap k sits near
# k/8 of tap 8, so every detector sees 0.6 to 2.6 periods or more, on both sides of one period,
# and the second round puts taps at 1.5 and 2 periods, where a harmonic would alias. The first
# round is the free-running case of a tap leading E1: tap 5 leads by 40 % of a period.
ROUNDS = ((0.96, 0.1), (2.0, 0.55), (4.16, 0.8))


def read_decision(up, dn, vdd):
    """EARLY (up low), LATE (dn low), NONE (both or neither low), or None if a level is not a logic level."""
    levels = []
    for value in (up, dn):
        if value < 0.2 * vdd:
            levels.append(0)
        elif value > 0.8 * vdd:
            levels.append(1)
        else:
            return None
    if levels == [0, 1]:
        return EARLY
    if levels == [1, 0]:
        return LATE
    return NONE


def clock_source(name, period, delay):
    """Ideal clock source, first rising edge starting at one period plus delay; put 50 ohm behind it."""
    high = period / 2 - SOURCE_EDGE
    return (f"v{name} {name} 0 pulse(0 {{vdd}} {period + delay:.9e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e}"
            f" {high:.9e} {period:.9e})")


def step_source(name, rise, fall):
    """One pulse from rise to fall, with the clock's edges."""
    points = [(0, 0), (rise, 0), (rise + SOURCE_EDGE, 1), (fall, 1), (fall + SOURCE_EDGE, 0)]
    text = " ".join(f"{time:.9e} {{{level}*vdd}}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def driver(name, source, out):
    """50 ohm and an inverter pair, sized like a tap buffer's output stage."""
    return [f"r{name} {source} {name}_in 50",
            f"x{name}a {name}_mid {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15"
            " ad=0.319 as=0.319 pd=2.78 ps=2.78",
            f"x{name}b {name}_mid {name}_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"
            " ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"x{name}c {out} {name}_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15"
            " ad=0.638 as=0.638 pd=4.98 ps=4.98",
            f"x{name}d {out} {name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15"
            " ad=0.29 as=0.29 pd=2.58 ps=2.58"]


class Protocol:
    """Source times of one first-edge decision, in reference periods from the first clock edge.

    launch_req rises a quarter period after rising edge 2, so launch rises after falling edge 2,
    E0 is rising edge 3 and E1 rising edge 4. The logic reads 16 periods after raising launch_req.
    """

    def __init__(self, period, start=0.0):
        self.period = period
        self.start = start
        self.request_rise = start + 2.25 * period
        self.edge_one = start + 4 * period
        self.read = self.request_rise + 16 * period
        self.request_fall = self.read + 0.1 * period
        self.fb_fall = start + 19 * period
        self.reset_check = start + 20.75 * period
        self.stop = start + 21 * period

    def samples(self):
        """Named times in the low phase of the clock from one period after E1 to the read."""
        times = [(f"s{n}", self.start + (n + 0.75) * self.period) for n in range(5, 18)]
        return times + [("read", self.read)]


def bits(prefix, value, count):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {{{(value >> bit) & 1}*vdd}}" for bit in range(count)]


def calibration_deck(env):
    """Both line settings side by side, each with its own bias, passing one clock edge.

    The clock rises once and stays high, so the edge travels alone and its delay does not depend
    on the frequency.
    """
    launch, edge, stop = 0.3e-9, 1e-9, 8e-9
    lines = ["line first-edge delays", spice.includes(env, "line.spice"), "vdd vdd 0 {vdd}",
             step_source("ref_src", edge, stop + 1e-9), "rref ref_src refclk 50",
             "xref refclk ck vdd 0 ref_buf", "cw_ck ck 0 20f $ wire estimate",
             step_source("launch_src", launch, stop + 1e-9), "rlaunch launch_src launch 50"]
    saved = []
    for index, (band, code) in enumerate(SETTINGS):
        taps = " ".join(f"t{index}_{k}" for k in range(9))
        code_nodes = " ".join(f"c{index}_{bit}" for bit in range(7))
        lines += bits(f"b{index}_", band, 2) + bits(f"c{index}_", code, 7)
        lines += [f"xbias{index} vdd b{index}_0 b{index}_1 vbn{index} vbp{index} vdd 0 bias_gen",
                  f"cw_vbn{index} vbn{index} 0 20f $ wire estimate",
                  f"cw_vbp{index} vbp{index} 0 20f $ wire estimate",
                  f"xline{index} ck launch vdd {code_nodes} vbn{index} vbp{index} {taps} vdd vdd vdd 0 line"]
        # the tap buffers of tap 0 and tap k are alike and equally loaded, so their loads are left
        # out: they cancel in the delay and do not reach the units
        saved += [f"v(t{index}_{k})" for k in range(9)]
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}",
              "wrdata calibration.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines), saved, launch


def calibrate(env):
    """First-edge delay from tap 0 to taps 5 to 8 for each setting."""
    folder = env["dir"] / "calibration"
    text, saved, launch = calibration_deck(env)
    spice.run(text, folder, "calibration")
    waves = measure.read_wrdata(folder / "calibration.txt", saved)
    half = env["vdd"] / 2
    delays = []
    for index in range(len(SETTINGS)):
        times = []
        for k in range(9):
            t, v = waves[f"v(t{index}_{k})"]
            edges = measure.crossings(t, v, half, "rise")
            edges = edges[edges > launch]
            if edges.size == 0:
                raise spice.SimulationError(f"calibration: no edge at tap {k} for setting {SETTINGS[index]}")
            times.append(edges[0])
        delays.append({k: times[k] - times[0] for k in TAPS})
    return delays


def plan(delays):
    """Band, code and frequency of each round: the fastest line that keeps the clock under its limit.

    Each round carries its calibrated tap delays in periods, from which the right decision follows.
    """
    rounds = []
    for ratio, phase in ROUNDS:
        index = 0 if ratio / delays[0][8] <= FREQUENCY_LIMIT else 1
        frequency = min(ratio / delays[index][8], FREQUENCY_LIMIT)
        band, code = SETTINGS[index]
        nominal = {k: delays[index][k] * frequency for k in TAPS}
        rounds.append({"phase": phase, "band": band, "code": code, "frequency": frequency, "nominal": nominal})
    return rounds


def round_deck(env, step):
    period = 1 / step["frequency"]
    band, code = step["band"], step["code"]
    request_rise = 2 * period + step["phase"] * period
    read = request_rise + 16 * period
    request_fall = read + 0.1 * period
    # The logic holds launch_req low for one logic cycle, eight periods, before the next round.
    # By then launch and arm have fallen, the gates and the pd have reset and the main line,
    # which holds its one edge until launch falls, is empty again.
    stop = request_fall + 8 * period
    lines = [f"first-edge round at {step['frequency'] / 1e6:.1f} MHz", spice.includes(env, "line.spice", "core.spice")]

    # supplies, clock and the other loads on ck
    lines += [f"vsup_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]
    lines += ["vdd vdd 0 {vdd}", clock_source("ref_src", period, 0.0), "rref ref_src refclk 50",
              "xref refclk ck vdd_clk 0 ref_buf", "cw_ck ck 0 20f $ wire estimate",
              # a source corner on a clock corner stalls the time step, so rst_n moves between edges
              step_source("rst_src", 1.3 * period, stop + period), "rrst rst_src rst_n 50",
              "xdiv ck rst_n clk_logic vdd_clk 0 div8", "cw_clk_logic clk_logic 0 10f $ wire estimate"]
    # the replica and lane input stages only load ck here, held empty
    lines += [f"xck_load{k} ck 0 0 ck_load{k}p ck_load{k}n vdd_lane 0 in_stage" for k in range(5)]

    # bias, band and code forced
    lines += bits("band", band, 2) + bits("cm", code, 7)
    lines += ["xbias vdd band0 band1 vbn vbp vdd_bias 0 bias_gen",
              "cw_vbn vbn 0 20f $ wire estimate", "cw_vbp vbp 0 20f $ wire estimate"]

    # launch_req as the logic drives it, behind 50 ohm
    lines += [step_source("request_src", request_rise, request_fall), "rrequest request_src launch_req 50"]

    decisions = " ".join(f"up{k}" for k in TAPS) + " " + " ".join(f"dn{k}" for k in TAPS)
    codes = " ".join(f"cm{bit}" for bit in range(7))
    lines += [f"xdetection ck launch_req vbn vbp {codes} {decisions}"
              " vdd_sync vdd_main_in vdd_main vdd_main_tap vdd_ref_in vdd_ref_tap vdd_det vdd_lane 0 detection"]
    lines += [f"cload_{name} {name} 0 1f" for name in decisions.split()]

    saved = ["v(ck)", "v(xdetection.launch)", "v(xdetection.arm)", "v(xdetection.m0)"]
    for k in TAPS:
        saved += [f"v(xdetection.m{k})", f"v(xdetection.rt{k})", f"v(xdetection.fb{k})", f"v(xdetection.ref{k})",
                  f"v(xdetection.xd{k}.up_n)", f"v(xdetection.xd{k}.dn_n)", f"v(up{k})", f"v(dn{k})"]
    # The operating point may leave either flop set, and a set launch lets a pulse into the line
    # that is still on its way when the real launch comes. Both masters start cleared (the clock
    # is low, so the slaves pass them), so the line starts empty and every gate and pd reset.
    lines += [".ic v(xdetection.xsl.m)=0 v(xdetection.xsa.m)=0"]
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}",
              "wrdata round.txt " + " ".join(saved), ".endc", ".end"]
    times = {"period": period, "request_rise": request_rise, "read": read, "stop": stop}
    return "\n".join(lines), saved, times


def first_after(waves, name, level, after, edge="rise"):
    t, v = waves[name]
    edges = measure.crossings(t, v, level, edge)
    edges = edges[edges > after]
    return edges[0] if edges.size else None


def level_at(waves, name, time):
    t, v = waves[name]
    return float(np.interp(time, t, v))


def judge_round(waves, times, nominal, vdd):
    """One row for each detector: the right decision from the calibrated tap delay, the read one, and checks.

    The first edge seen at the tap is kept beside it: a line that cannot carry the clock's pulses
    loses E0 on the way, and its taps then show a later edge or none.
    """
    half = vdd / 2
    period = times["period"]
    launch = first_after(waves, "v(xdetection.launch)", half, times["request_rise"])
    if launch is None:
        raise spice.SimulationError("launch never rose")
    edge_zero = first_after(waves, "v(xdetection.m0)", half, launch)
    if edge_zero is None:
        raise spice.SimulationError("no first edge at tap 0")
    t, v = waves["v(ck)"]
    clock_rises = measure.crossings(t, v, half, "rise")
    clock_falls = measure.crossings(t, v, half, "fall")
    # launch after the falling edge that set it, and ahead of the rising edge that makes E0
    sampled = clock_falls[clock_falls < launch][-1]
    passed = clock_rises[clock_rises < edge_zero][-1]
    timing = {"launch_delay": launch - sampled, "launch_lead": passed - launch}
    rows = []
    for k in TAPS:
        tap = first_after(waves, f"v(xdetection.m{k})", half, launch)
        edge_one = first_after(waves, f"v(xdetection.rt{k})", half, edge_zero + period / 2)
        if edge_one is None:
            raise spice.SimulationError(f"no E1 at the reference tap of detector {k}")
        ratio = np.inf if tap is None else (tap - edge_one) / period + 1
        right = EARLY if nominal[k] < 1 else LATE
        judged = abs(nominal[k] - 1) * period >= GUARD

        up, dn = f"v(up{k})", f"v(dn{k})"
        read = read_decision(level_at(waves, up, times["read"]), level_at(waves, dn, times["read"]), vdd)
        # every clock high phase from one period after E1 to the read, at the flops and at the pd
        checks = clock_rises[(clock_rises > edge_one + period) & (clock_rises < times["read"])]
        held = all(read_decision(level_at(waves, up, s), level_at(waves, dn, s), vdd) == read
                   and read_decision(level_at(waves, f"v(xdetection.xd{k}.up_n)", s),
                                     level_at(waves, f"v(xdetection.xd{k}.dn_n)", s), vdd) == read
                   for s in checks)
        end = times["stop"] - 0.2e-9
        reset = (min(level_at(waves, f"v(xdetection.xd{k}.up_n)", end),
                     level_at(waves, f"v(xdetection.xd{k}.dn_n)", end)) > 0.8 * vdd
                 and max(level_at(waves, f"v(xdetection.fb{k})", end),
                         level_at(waves, f"v(xdetection.ref{k})", end),
                         level_at(waves, f"v(xdetection.m{k})", end)) < 0.2 * vdd)
        gate = first_after(waves, f"v(xdetection.ref{k})", half, edge_zero)
        rows.append({"tap": k, "nominal": nominal[k], "ratio": ratio, "right": right, "read": read,
                     "held": held, "reset": reset, "judged": judged, "samples": len(checks),
                     "ref_gate": None if gate is None else (gate - edge_one) / period})
    return rows, timing


def main():
    env = spice.environment()
    vdd = env["vdd"]
    delays = calibrate(env)
    for index, setting in enumerate(SETTINGS):
        text = " ".join(f"tap{k} {delays[index][k] * 1e9:.3f}" for k in TAPS)
        print(f"# band {setting[0]} code {setting[1]}: first-edge delay from tap 0 (ns): {text}")

    rows = []
    for number, step in enumerate(plan(delays)):
        folder = env["dir"] / f"round{number}"
        text, saved, times = round_deck(env, step)
        spice.run(text, folder, "round")
        waves = measure.read_wrdata(folder / "round.txt", saved)
        band, code = step["band"], step["code"]
        judged_rows, timing = judge_round(waves, times, step["nominal"], vdd)
        print(f"# round {number}: launch {timing['launch_delay'] * 1e12:.0f} ps after the clock's falling edge,"
              f" {timing['launch_lead'] * 1e12:.0f} ps ahead of the rising edge that made E0")
        for row in judged_rows:
            row.update(number=number, frequency=step["frequency"], band=band, code=code, phase=step["phase"])
            rows.append(row)
            gate = "none" if row["ref_gate"] is None else f"{row['ref_gate']:.2f}"
            print(f"# round {number} {step['frequency'] / 1e6:7.1f} MHz band {band} code {code:3d}"
                  f" phase {step['phase']:.1f}  tap {row['tap']}: {row['nominal']:5.2f} periods"
                  f" ({row['ratio']:5.2f} to the first edge),"
                  f" right {NAMES[row['right']]}, read {NAMES[row['read']]}, held {row['held']}"
                  f" ({row['samples']} samples), reset {row['reset']}, ref gate after E1 {gate} periods")

    judged = [row for row in rows if row["judged"]]
    wrong = sum(1 for row in judged if row["read"] != row["right"] or not row["held"] or not row["reset"])
    unreadable = sum(1 for row in rows if row["read"] not in (EARLY, LATE))
    print(f"wrong_decisions = {wrong}")
    print(f"decisions = {len(judged)}")
    if unreadable:
        print(f"error: {unreadable} decisions unreadable", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
