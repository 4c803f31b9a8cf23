#!/usr/bin/env python3
"""Detector and decision flops through the first-edge protocol, offset swept over half a period."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import detect  # noqa: E402
import spice  # noqa: E402

FREQUENCIES = (400e6, 600e6)
REF_DELAY = 250e-12     # reference tap after the clock source, as in the core
GUARD = 5e-12           # every offset at least this large must give the right sign
FINE = (0.5e-12, 1e-12, 2e-12, 3e-12)
COARSE = (5e-12, 10e-12, 30e-12, 100e-12)
STEP = 5e-12


def magnitudes(period):
    """Offsets of fb from ref at the gate inputs, each taken both ways: fine near zero, out to half a period."""
    return sorted(set(FINE + COARSE + (period / 4, period / 2)))


def deck(env, frequency, points):
    period = 1 / frequency
    timing = detect.Protocol(period, start=period)
    lines = [f"detector offset at {frequency / 1e6:.0f} MHz", spice.includes(env), "vdd vdd 0 {vdd}"]

    # clock, launch_req and the reference tap, each through 50 ohm
    lines += [detect.clock_source("ck_src", period, 0.0),
              "rck ck_src ck_in 50",
              "xbuf ck_in ck vdd 0 ref_buf",
              detect.clock_source("ref_src", period, REF_DELAY),
              detect.step_source("req_src", timing.request_rise, timing.request_fall),
              "rreq req_src launch_req 50",
              "xsync launch_req ck launch launchb vdd 0 dff",
              "xarm launch ck arm armb vdd 0 dff"]

    # one detector for every offset, each input with its own driver
    for k, offset in enumerate(points):
        fb_rise = timing.edge_one + REF_DELAY + offset
        lines += [detect.step_source(f"fb_src{k}", fb_rise, timing.fb_fall),
                  *detect.driver(f"dr{k}", "ref_src", f"rt{k}"),
                  *detect.driver(f"df{k}", f"fb_src{k}", f"ft{k}"),
                  f"xgr{k} rt{k} arm ref{k} vdd 0 gate",
                  f"xgf{k} ft{k} launch fb{k} vdd 0 gate",
                  f"xd{k} ref{k} fb{k} up_n{k} dn_n{k} vdd 0 pd",
                  f"xqu{k} up_n{k} ck up{k} upb{k} vdd 0 dff",
                  f"xqd{k} dn_n{k} ck dn{k} dnb{k} vdd 0 dff"]

    half = env["vdd"] / 2
    saved = []
    measures = []
    for k in range(len(points)):
        saved += [f"v(ref{k})", f"v(fb{k})", f"v(up{k})", f"v(dn{k})", f"v(up_n{k})", f"v(dn_n{k})"]
        after = f"td={timing.edge_one - timing.period / 2:.6e}"
        measures += [f"meas tran tref{k} when v(ref{k})={half:.4f} rise=1 {after}",
                     f"meas tran tfb{k} when v(fb{k})={half:.4f} rise=1 {after}"]
        for name, time in timing.samples():
            for node in (f"up{k}", f"dn{k}", f"up_n{k}", f"dn_n{k}"):
                measures.append(f"meas tran {node}_{name} find v({node}) at={time:.6e}")
        for node in (f"up_n{k}", f"dn_n{k}"):
            measures.append(f"meas tran {node}_reset find v({node}) at={timing.reset_check:.6e}")
    lines += [".options method=trap", ".control", "set num_threads=1", "save " + " ".join(saved),
              f"tran {STEP:.0e} {timing.stop:.6e} 0 {STEP:.0e}", *measures, ".endc", ".end"]
    names = [line.split()[2] for line in measures]
    return "\n".join(lines), timing, names


def judge(result, points, timing, vdd):
    rows = []
    for k, offset in enumerate(points):
        arrival = result[f"tfb{k}"] - result[f"tref{k}"]
        read = detect.read_decision(result[f"up{k}_read"], result[f"dn{k}_read"], vdd)
        held = all(detect.read_decision(result[f"up{k}_{name}"], result[f"dn{k}_{name}"], vdd) == read
                   and detect.read_decision(result[f"up_n{k}_{name}"], result[f"dn_n{k}_{name}"], vdd) == read
                   for name, _ in timing.samples())
        reset = min(result[f"up_n{k}_reset"], result[f"dn_n{k}_reset"]) > 0.8 * vdd
        expected = detect.EARLY if offset < 0 else detect.LATE
        rows.append({"offset": offset, "arrival": arrival, "read": read, "held": held, "reset": reset,
                     "right": read == expected and held and reset})
    return rows


def threshold(rows):
    """The two arrival differences at the pd between which the decision turns from early to late.

    None if the decision changes sign more than once or does not start early and end late.
    """
    ordered = sorted(rows, key=lambda row: row["arrival"])
    reads = [row["read"] for row in ordered]
    changes = [i for i in range(1, len(reads)) if reads[i] != reads[i - 1]]
    if len(changes) != 1 or reads[0] != detect.EARLY or reads[-1] != detect.LATE:
        return None
    i = changes[0]
    return ordered[i - 1]["arrival"], ordered[i]["arrival"]


def main():
    env = spice.environment()
    detect.write_spiceinit(env["dir"])
    wrong = 0
    worst = 0.0
    for frequency in FREQUENCIES:
        mhz = f"{frequency / 1e6:.0f}"
        rows = []
        # one deck for each pair of offsets: copies in one transient cost more than separate runs
        for magnitude in magnitudes(1 / frequency):
            points = (-magnitude, magnitude)
            text, timing, names = deck(env, frequency, points)
            result = spice.run(text, env["dir"], f"offset_{mhz}_{magnitude * 1e12:.1f}ps", expect=names)
            rows += judge(result, points, timing, env["vdd"])
        for row in rows:
            print(f"# {mhz} MHz offset {row['offset'] * 1e12:8.2f} ps  at pd {row['arrival'] * 1e12:8.2f} ps"
                  f"  read {detect.NAMES[row['read']]:7s} held {row['held']} reset {row['reset']}")
            if abs(row["offset"]) >= GUARD and not row["right"]:
                wrong += 1
        bracket = threshold(rows)
        if bracket is None:
            print(f"# {mhz} MHz: the decision does not change sign exactly once")
            wrong += 1
        else:
            # the offset lies between the last early and the first late point
            low, high = bracket
            print(f"# {mhz} MHz: sign changes between {low * 1e12:.2f} and {high * 1e12:.2f} ps at the pd")
            worst = max(worst, abs(low), abs(high))
    print(f"wrong_sign = {wrong}")
    print(f"offset_bound_ps = {worst * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
