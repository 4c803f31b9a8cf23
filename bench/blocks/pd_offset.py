#!/usr/bin/env python3

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import detect  # noqa: E402
import spice  # noqa: E402

FREQUENCIES = (400e6, 600e6)
REF_DELAY = 250e-12     # reference tap after the clock source, as in the core
GUARD = 5e-12           # every offset at least this large must give the right sign
FINE = (0.5e-12, 1e-12, 2e-12, 3e-12)
COARSE = (5e-12, 10e-12, 30e-12, 100e-12)
STEP = 5e-12
SETUP_LEADS = (200e-12, 150e-12, 120e-12, 100e-12, 80e-12, 60e-12, 40e-12, 20e-12)


def magnitudes(period):
    """Offsets of fb from ref at the gate inputs, fine near zero and out to half a period."""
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
    decided = []
    for k in range(len(points)):
        saved += [f"v(ref{k})", f"v(fb{k})", f"v(up{k})", f"v(dn{k})", f"v(up_n{k})", f"v(dn_n{k})"]
        after = f"td={timing.edge_one - timing.period / 2:.6e}"
        measures += [f"meas tran tref{k} when v(ref{k})={half:.4f} rise=1 {after}",
                     f"meas tran tfb{k} when v(fb{k})={half:.4f} rise=1 {after}"]
        # the product falls through half its height when the winning output does
        decided += [f"let both{k} = v(up_n{k}) * v(dn_n{k})",
                    f"meas tran tout{k} when both{k}={half * env['vdd']:.4f} fall=1 {after}"]
        for name, time in timing.samples():
            for node in (f"up{k}", f"dn{k}", f"up_n{k}", f"dn_n{k}"):
                measures.append(f"meas tran {node}_{name} find v({node}) at={time:.6e}")
        for node in (f"up_n{k}", f"dn_n{k}"):
            measures.append(f"meas tran {node}_reset find v({node}) at={timing.reset_check:.6e}")
    lines += [".ic v(xsync.m)=0 v(xarm.m)=0"]
    lines += [".options method=trap klu", ".control", "set num_threads=1", "save " + " ".join(saved),
              f"tran {STEP:.0e} {timing.stop:.6e} 0 {STEP:.0e}", *measures, *decided, ".endc", ".end"]
    names = [line.split()[2] for line in measures + decided if line.startswith("meas")]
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
        decision = result[f"tout{k}"] - min(result[f"tref{k}"], result[f"tfb{k}"])
        rows.append({"offset": offset, "arrival": arrival, "read": read, "held": held, "reset": reset,
                     "decision": decision, "right": read == expected and held and reset})
    return rows


def threshold(rows):
    """Arrival differences at the pd either side of the one turn from early to late, else None."""
    ordered = sorted(rows, key=lambda row: row["arrival"])
    reads = [row["read"] for row in ordered]
    changes = [i for i in range(1, len(reads)) if reads[i] != reads[i - 1]]
    if len(changes) != 1 or reads[0] != detect.EARLY or reads[-1] != detect.LATE:
        return None
    i = changes[0]
    return ordered[i - 1]["arrival"], ordered[i]["arrival"]


def flop_deck(env):
    """Decision flops at 600 MHz with data at falling leads before the sampling edge."""
    period = 1 / 600e6
    edge = 3.5 * period                     # source time of the sampled falling edge
    lines = ["decision flop setup and clock to q", spice.includes(env), "vdd vdd 0 {vdd}",
             detect.clock_source("ck_src", period, 0.0), "rck ck_src ck_in 50",
             "xbuf ck_in ck vdd 0 ref_buf"]
    for k, lead in enumerate(SETUP_LEADS):
        lines += [detect.step_source(f"d_src{k}", edge - lead - detect.SOURCE_EDGE / 2, 10 * period),
                  *detect.driver(f"dd{k}", f"d_src{k}", f"dmid{k}"),
                  *detect.driver(f"de{k}", f"dmid{k}", f"d{k}"),
                  f"xq{k} d{k} ck q{k} qb{k} vdd 0 dff", f"cq{k} q{k} 0 2f"]
    half = env["vdd"] / 2
    measures = [f"meas tran tck when v(ck)={half:.4f} fall=3"]
    for k in range(len(SETUP_LEADS)):
        measures += [f"meas tran td{k} when v(d{k})={half:.4f} rise=1",
                     f"meas tran q{k}_after find v(q{k}) at={edge + 0.45 * period:.6e}"]
    # clock to q from the longest lead, which is taken at every corner
    measures.append(f"meas tran tq0 when v(q0)={half:.4f} rise=1")
    lines += [".ic " + " ".join(f"v(xq{k}.m)=0" for k in range(len(SETUP_LEADS)))]
    lines += [".options method=trap klu", ".control", "set num_threads=1",
              f"tran 2p {edge + 0.5 * period:.6e} 0 2p", *measures, ".endc", ".end"]
    names = [line.split()[2] for line in measures]
    return "\n".join(lines), names


def flop_figures(env):
    """Setup time (the shortest lead of d that is still taken) and clock to q there."""
    text, names = flop_deck(env)
    result = spice.run(text, env["dir"], "flop", expect=names)
    taken = [k for k in range(len(SETUP_LEADS)) if result[f"q{k}_after"] > 0.8 * env["vdd"]]
    missed = [k for k in range(len(SETUP_LEADS)) if result[f"q{k}_after"] < 0.2 * env["vdd"]]
    if 0 not in taken or len(taken) + len(missed) != len(SETUP_LEADS):
        raise spice.SimulationError("flop deck: the longest lead was missed, or a flop was left between levels")
    leads = {k: result["tck"] - result[f"td{k}"] for k in range(len(SETUP_LEADS))}
    shortest = min(taken, key=lambda k: leads[k])
    if any(leads[k] > leads[shortest] for k in missed):
        raise spice.SimulationError("flop deck: a longer lead was missed than one that was taken")
    return leads[shortest], result["tq0"] - result["tck"]


def main():
    env = spice.environment()
    wrong = 0
    worst = 0.0
    for frequency in FREQUENCIES:
        mhz = f"{frequency / 1e6:.0f}"
        rows = []
        # one deck for each pair of offsets, because copies in one transient cost more than separate runs
        for magnitude in magnitudes(1 / frequency):
            points = (-magnitude, magnitude)
            text, timing, names = deck(env, frequency, points)
            result = spice.run(text, env["dir"], f"offset_{mhz}_{magnitude * 1e12:.1f}ps", expect=names)
            rows += judge(result, points, timing, env["vdd"])
        for row in rows:
            decision = f"{row['decision'] * 1e12:.0f} ps"
            print(f"# {mhz} MHz offset {row['offset'] * 1e12:8.2f} ps  at pd {row['arrival'] * 1e12:8.2f} ps"
                  f"  read {detect.NAMES[row['read']]:7s} held {row['held']} reset {row['reset']}"
                  f"  output after the first input {decision}")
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
    setup, clock_to_q = flop_figures(env)
    print(f"wrong_sign = {wrong}")
    print(f"offset_bound_ps = {worst * 1e12:.2f}")
    print(f"flop_setup_ps = {setup * 1e12:.0f}")
    print(f"flop_clock_to_q_ps = {clock_to_q * 1e12:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
