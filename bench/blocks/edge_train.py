#!/usr/bin/env python3

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ["ref_buf", "in_stage", "delay_unit", "tap_buf", "gate", "dff", "bias_gen"]
UNITS = 8


def arguments(argv):
    parser = argparse.ArgumentParser(prog="edge_train.py")
    parser.add_argument("header", type=pathlib.Path)
    parser.add_argument("folder", type=pathlib.Path, nargs="?")
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--code", type=int, default=61)
    parser.add_argument("--period", type=float, default=2e-9)
    parser.add_argument("--launch-ns", type=float, default=10.0)
    parser.add_argument("--stop-ns", type=float, default=15.0)
    parser.add_argument("--once", action="store_true", help="main-line input stage: one edge after launch")
    parser.add_argument("--cells", type=pathlib.Path, default=spice.ROOT / "cells")
    parser.add_argument("--stiff-bias", type=float, nargs=2, metavar=("VBN", "VBP"),
                        help="exploratory only: ideal vbn and vbp in place of the filter")
    return parser.parse_args(argv)


def deck(options, vdd):
    netlists = spice.ROOT / "netlist"
    lines = ["edge train", f".include {options.header}"]
    lines += [f".include {options.cells / name}.spice" for name in CELLS]
    lines += [f".include {netlists / 'line.spice'}", f".include {netlists / 'core.spice'}"]
    lines += ["vdd vdd 0 {vdd}",
              f"vref src 0 pulse(0 {{vdd}} 0.1n 100p 100p {options.period / 2 - 100e-12:.4e} {options.period:.4e})",
              "rref src refclk 50",
              "xbuf refclk ck vdd 0 ref_buf",
              "cw_ck ck 0 20f $ wire estimate",
              f"vband0 band0 0 {(options.band & 1) * vdd}", f"vband1 band1 0 {(options.band >> 1) * vdd}",
              "xbias vdd band0 band1 vbn_filter vbp_filter vdd 0 bias_gen"]
    if options.stiff_bias:
        lines += [f"vvbn vbn 0 {options.stiff_bias[0]}", f"vvbp vbp 0 {options.stiff_bias[1]}",
                  "cw_vbn vbn_filter 0 20f $ wire estimate", "cw_vbp vbp_filter 0 20f $ wire estimate"]
    else:
        lines += ["vsense_vbn vbn_filter vbn 0", "vsense_vbp vbp_filter vbp 0",
                  "cw_vbn vbn 0 20f $ wire estimate", "cw_vbp vbp 0 20f $ wire estimate"]
    lines += [f"vc{bit} c{bit} 0 {((options.code >> bit) & 1) * vdd}" for bit in range(7)]
    once = "vdd" if options.once else "0"
    launch = options.launch_ns
    lines += [f"vlaunch launch 0 pwl(0 0 {launch}n 0 {launch + 0.05}n {{vdd}})",
              f"xline ck launch {once} c0 c1 c2 c3 c4 c5 c6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd 0 line"]
    lines += [f"xload{tap} t{tap} vdd vdd 0 tap_load" for tap in range(9)]
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {options.stop_ns}n 0 5p",
              f"wrdata waves.txt {' '.join(vectors())}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vectors():
    names = ["v(t0)", "v(t8)", "v(vbn)", "v(vbp)"]
    return names + [f"v(xline.{side}{k})" for k in range(UNITS + 1) for side in "pn"]


def unit_times(units, taps, start):
    """Crossings of the edge leaving unit output 0 at start, at every unit output and at taps 0 and 8.

    None when the edge has not reached tap 8 by the end of the run.
    """
    if len(units) != UNITS + 1:
        raise ValueError(f"{len(units)} unit outputs, {UNITS + 1} needed")
    times = [start]
    for crossings in units[1:]:
        later = crossings[crossings > times[-1]]
        if later.size == 0:
            return None
        times.append(later[0])
    tap0, tap8 = taps
    first = tap0[(tap0 > start) & (tap0 < times[1])]
    last = tap8[tap8 > times[-1]]
    if first.size == 0 or last.size == 0:
        return None
    return np.array(times), first[0], last[0]


def edges(waves, vdd):
    """Start, direction, unit delays and line delay of every edge that reaches tap 8."""
    t = waves["v(t0)"][0]
    units = []
    for k in range(UNITS + 1):
        difference = waves[f"v(xline.p{k})"][1] - waves[f"v(xline.n{k})"][1]
        units.append(measure.crossings(t, difference, 0.0, "both"))
    taps = [measure.crossings(*waves[name], vdd / 2, "both") for name in ("v(t0)", "v(t8)")]
    found = []
    for start in units[0]:
        timed = unit_times(units, taps, start)
        if timed is None:
            break
        times, tap0, tap8 = timed
        rising = np.interp(start + 5e-12, t, waves["v(xline.p0)"][1] - waves["v(xline.n0)"][1]) > 0
        found.append({"start": start, "rising": bool(rising), "units": np.diff(times), "line": tap8 - tap0})
    return found


def main(argv):
    options = arguments(argv)
    options.header = options.header.resolve()
    options.cells = options.cells.resolve()
    vdd = spice.header_vdd(options.header)
    folder = (options.folder or pathlib.Path(f"edge_train_{options.header.stem}")).resolve()
    spice.run(deck(options, vdd), folder, "train")
    waves = measure.read_wrdata(folder / "waves.txt", vectors())
    found = edges(waves, vdd)
    if not found:
        raise spice.SimulationError("no edge reached tap 8")
    for index, edge in enumerate(found):
        units = " ".join(f"{delay * 1e12:.1f}" for delay in edge["units"])
        print(f"edge {index} {'rise' if edge['rising'] else 'fall'} at {edge['start'] * 1e9:.3f} ns: "
              f"tap 0 to tap 8 {edge['line'] * 1e12:.2f} ps, units {units}")
    rising = [edge for edge in found if edge["rising"]]
    print(f"first_edge_ps = {found[0]['line'] * 1e12:.2f}")
    if len(rising) > 1:
        print(f"running_rise_ps = {rising[-1]['line'] * 1e12:.2f}")
        print(f"first_minus_running_ps = {(found[0]['line'] - rising[-1]['line']) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, ValueError) as failure:
        sys.exit(f"edge_train failed: {failure}")
