#!/usr/bin/env python3

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import detect  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 500e6
REF_DELAY = 250e-12
EDGES = (150e-12, 60e-12)   # starved unit output, input stage output
LIMIT = 3e-12
STEP = 2e-12
STAGES = (("tap", "rt", "ft"), ("gate", "ref", "fb"))


def differential(name, edges, edge):
    """A differential pair that toggles at each of edges, rising first."""
    points_p, points_n = [(0.0, 0)], [(0.0, 1)]
    level = 0
    for time in edges:
        points_p += [(time, level), (time + edge, 1 - level)]
        points_n += [(time, 1 - level), (time + edge, level)]
        level = 1 - level
    lines = []
    for suffix, points in (("p", points_p), ("n", points_n)):
        text = " ".join(f"{time:.6e} {{{value}*vdd}}" for time, value in points)
        lines += [f"v{name}{suffix} {name}{suffix}_src 0 pwl({text})",
                  f"r{name}{suffix} {name}{suffix}_src {name}{suffix} 50"]
    return lines


def deck(env, edge):
    period = 1 / FREQUENCY
    timing = detect.Protocol(period, start=period)
    stop = timing.edge_one + 3 * period
    lines = [f"detector path offset, {edge * 1e12:.0f} ps input edge", spice.includes(env),
             "vdd vdd 0 {vdd}"]

    # clock, launch and arm as in the core, with their other loads
    lines += [detect.clock_source("ck_src", period, 0.0),
              "rck ck_src ck_in 50",
              "xbuf ck_in ck vdd 0 ref_buf",
              detect.step_source("req_src", timing.request_rise, timing.request_fall),
              "rreq req_src launch_req 50",
              "xsync launch_req ck launch launchb vdd 0 dff",
              "xarm launch ck arm armb vdd 0 dff",
              "cw_launch launch 0 10f",
              "cw_arm arm 0 10f",
              "xmain_in ck launch vdd mainp mainn vdd 0 in_stage"]
    lines += [f"xother_fb{k} 0 launch other_fb{k} vdd 0 gate" for k in range(3)]
    lines += [f"xother_ref{k} 0 arm other_ref{k} vdd 0 gate" for k in range(3)]

    # reference tap as a clock, feedback tap stepping once with E1
    ref_edges = []
    time = period + REF_DELAY
    while time < stop:
        ref_edges += [time, time + period / 2]
        time += period
    lines += differential("r", ref_edges, edge)
    lines += differential("f", [timing.edge_one + REF_DELAY], edge)

    # two equal paths with their loads in the core
    lines += ["xref_tap rp rn rt vdd 0 tap_buf",
              "xref_gate rt arm ref vdd 0 gate",
              "xref_lane rt 0 0 rlp rln vdd 0 in_stage",
              "xfb_tap fp fn ft vdd 0 tap_buf",
              "xfb_gate ft launch fb vdd 0 gate",
              "xfb_lane ft 0 0 flp fln vdd 0 in_stage",
              "xpd ref fb up_n dn_n vdd 0 pd",
              "xup up_n ck up upb vdd 0 dff",
              "xdn dn_n ck dn dnb vdd 0 dff"]

    half = env["vdd"] / 2
    after = f"td={timing.edge_one - period / 2:.6e}"
    measures = []
    for _, ref, fb in STAGES:
        measures += [f"meas tran t{ref} when v({ref})={half:.4f} rise=1 {after}",
                     f"meas tran t{fb} when v({fb})={half:.4f} rise=1 {after}"]
    lines += [".ic v(xsync.m)=0 v(xarm.m)=0"]
    lines += [".options method=trap klu", ".control", "set num_threads=1",
              "save v(rt) v(ft) v(ref) v(fb) v(up_n) v(dn_n)",
              f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}", *measures, ".endc", ".end"]
    names = [line.split()[2] for line in measures]
    return "\n".join(lines), names


def main():
    env = spice.environment()
    worst = 0.0
    for edge in EDGES:
        text, names = deck(env, edge)
        result = spice.run(text, env["dir"], f"path_{edge * 1e12:.0f}ps", expect=names)
        for stage, ref, fb in STAGES:
            difference = result[f"t{fb}"] - result[f"t{ref}"]
            print(f"# {edge * 1e12:.0f} ps input edge: fb after ref at the {stage} output"
                  f" {difference * 1e12:7.3f} ps")
        print(f"# {edge * 1e12:.0f} ps input edge: gate delay {(result['tfb'] - result['tft']) * 1e12:.1f} ps"
              f" (fb), {(result['tref'] - result['trt']) * 1e12:.1f} ps (ref)")
        worst = max(worst, abs(result["tfb"] - result["tref"]))
    print(f"path_offset_ps = {worst * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
