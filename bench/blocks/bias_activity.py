#!/usr/bin/env python3

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

CELLS = ["ref_buf", "in_stage", "delay_unit", "tap_buf", "gate", "dff", "bias_gen"]
PERIOD = 2e-9
BAND = 1
CODE = 63
LAUNCH_NS = 19.0
STOP_NS = 25.0

# a lock code searched on a lone main line holds in the core only within this bound
ACTIVITY_BOUND_PS = 15.0


def deck(header, vdd, replica):
    cells = spice.ROOT / "cells"
    netlists = spice.ROOT / "netlist"
    half = vdd / 2
    lines = ["main line against a running replica", f".include {header}"]
    lines += [f".include {cells / name}.spice" for name in CELLS]
    lines += [f".include {netlists / 'line.spice'}", f".include {netlists / 'core.spice'}"]
    lines += ["vdd vdd 0 {vdd}",
              f"vref src 0 pulse(0 {{vdd}} 0.1n 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
              "rref src refclk 50",
              "xbuf refclk ck vdd 0 ref_buf",
              "cw_ck ck 0 20f $ wire estimate",
              f"vband0 band0 0 {(BAND & 1) * vdd}", f"vband1 band1 0 {(BAND >> 1) * vdd}",
              "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen",
              "cw_vbn vbn 0 20f $ wire estimate", "cw_vbp vbp 0 20f $ wire estimate"]
    lines += [f"vc{bit} c{bit} 0 {((CODE >> bit) & 1) * vdd}" for bit in range(7)]

    # main line, one edge after launch
    lines += [f"vlaunch launch 0 pwl(0 0 {LAUNCH_NS}n 0 {LAUNCH_NS + 0.1}n {{vdd}})",
              "xmain ck launch vdd c0 c1 c2 c3 c4 c5 c6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd 0 line"]
    lines += [f"xload{tap} t{tap} vdd vdd 0 tap_load" for tap in range(9)]

    # replica on a continuous clock
    if replica:
        lines += ["xrep ck vdd 0 c0 c1 c2 c3 c4 c5 c6 vbn vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vdd vdd 0 line"]
        lines += [f"xrload{tap} ph{tap} vdd vdd 0 tap_load" for tap in range(9)]

    lines += [".options method=trap klu", ".control", "set num_threads=1",
              f"tran 5p {STOP_NS}n 0 10p",
              f"meas tran first when v(t0)={half} rise=1",
              f"meas tran last when v(t8)={half} rise=1",
              "meas tran vbn_start find v(vbn) at=10p",
              f"meas tran vbn_launch find v(vbn) at={LAUNCH_NS}n",
              "meas tran vbp_start find v(vbp) at=10p",
              f"meas tran vbp_launch find v(vbp) at={LAUNCH_NS}n",
              ".endc", ".end"]
    return "\n".join(lines)


def main():
    header, folder, vdd = spice.block_arguments("bias_activity")
    corner = header.stem
    expect = ["first", "last", "vbn_start", "vbn_launch", "vbp_start", "vbp_launch"]
    print(f"corner = {corner}")

    delays = {}
    for name, replica in (("alone", False), ("replica", True)):
        result = spice.run(deck(header, vdd, replica), folder / name, "activity", expect)
        delays[name] = (result["last"] - result["first"]) * 1e12
        print(f"{name}_first_edge_ps = {delays[name]:.1f}")
        print(f"{name}_vbn_move_mv = {(result['vbn_launch'] - result['vbn_start']) * 1e3:.2f}")
        print(f"{name}_vbp_move_mv = {(result['vbp_launch'] - result['vbp_start']) * 1e3:.2f}")

    difference = delays["replica"] - delays["alone"]
    print(f"replica_moves_main_ps = {difference:.1f}")
    failures = []
    if abs(difference) > ACTIVITY_BOUND_PS:
        failures.append(f"the running replica moves the main line by {difference:.1f} ps")
    return spice.report(failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as failure:
        sys.exit(f"bias_activity bench failed: {failure}")
