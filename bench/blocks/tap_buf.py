#!/usr/bin/env python3

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 2e-9
STOP = 8e-9
CELLS = ["tap_buf", "gate", "in_stage"]

# inp and inn drive strengths (1 gives about 250 ps edges at tt)
CASES = {"equal": (1.2, 1.2), "inp_harder": (1.44, 1.0), "inn_harder": (1.0, 1.44)}

# delay_unit output stand-in
DRIVER = """
.subckt driver in out vdd vss strength=1
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={8*strength} l=0.3 ad={2.32*strength} as={2.32*strength}
+ pd={16*strength+0.58} ps={16*strength+0.58}
Xn out in vss vss sky130_fd_pr__nfet_01v8 w={2*strength} l=0.3 ad={0.58*strength} as={0.58*strength}
+ pd={4*strength+0.58} ps={4*strength+0.58}
cnode out vss 100f
.ends driver
"""


def includes(header):
    cells = spice.ROOT / "cells"
    return "\n".join([f".include {header}"] + [f".include {cells / name}.spice" for name in CELLS])


def deck(header, case):
    drive_p, drive_n = CASES[case]
    return "\n".join([
        f"tap_buf {case}", includes(header), DRIVER,
        "vdrv vdrv 0 {vdd}", "vdut vdut 0 {vdd}", "vload vload 0 {vdd}",
        f"vck ckp 0 pulse(0 {{vdd}} 0.475n 50p 50p 0.95n {PERIOD:.4e})",
        f"vckb ckn 0 pulse({{vdd}} 0 0.475n 50p 50p 0.95n {PERIOD:.4e})",
        "rck ckp ckp_in 50", "rckb ckn ckn_in 50",
        # inverting drivers, inp from the complement clock
        f"xdp ckn_in inp_src vdrv 0 driver strength={drive_p}",
        f"xdn ckp_in inn_src vdrv 0 driver strength={drive_n}",
        "vsensep inp_src inp 0", "vsensen inn_src inn 0",
        "xdut inp inn out vdut 0 tap_buf",
        "xgate out vload gout vload 0 gate",
        "xlane out 0 0 lanep lanen vload 0 in_stage",
        ".options method=trap klu",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {STOP:.4e}",
        "linearize inp inn out vdut#branch vsensep#branch vsensen#branch",
        "wrdata waves.txt v(inp) v(inn) v(out) i(vdut) i(vsensep) i(vsensen)",
        ".endc", ".end"])


def after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise RuntimeError(f"no edge after {time:.3e}")
    return later[0]


def analyse(path, vdd):
    names = ["v(inp)", "v(inn)", "v(out)", "i(vdut)", "i(vsensep)", "i(vsensen)"]
    waves = measure.read_wrdata(path, names)
    t = waves["v(inp)"][0]
    inp, inn, out = (waves[name][1] for name in names[:3])
    start = STOP - 2 * PERIOD
    figures = {}

    # delay from the input crossing to half supply
    difference = inp - inn
    cross_rise = measure.crossings(t, difference, 0.0, "rise")
    cross_fall = measure.crossings(t, difference, 0.0, "fall")
    out_rise = measure.crossings(t, out, vdd / 2, "rise")
    out_fall = measure.crossings(t, out, vdd / 2, "fall")
    edge = after(cross_rise, start)
    figures["delay_rise_ps"] = (after(out_rise, edge) - edge) * 1e12
    edge = after(cross_fall, start)
    figures["delay_fall_ps"] = (after(out_fall, edge) - edge) * 1e12

    # input edges (10 to 90 %) and output edges (20 to 80 %)
    edge = after(cross_rise, start) - 0.5e-9
    figures["inp_rise_time_ps"] = (after(measure.crossings(t, inp, 0.9 * vdd, "rise"), edge)
                                   - after(measure.crossings(t, inp, 0.1 * vdd, "rise"), edge)) * 1e12
    figures["inn_fall_time_ps"] = (after(measure.crossings(t, inn, 0.1 * vdd, "fall"), edge)
                                   - after(measure.crossings(t, inn, 0.9 * vdd, "fall"), edge)) * 1e12
    edge = after(cross_rise, start)
    figures["out_rise_time_ps"] = (after(measure.crossings(t, out, 0.8 * vdd, "rise"), edge)
                                   - after(measure.crossings(t, out, 0.2 * vdd, "rise"), edge)) * 1e12
    edge = after(cross_fall, start)
    figures["out_fall_time_ps"] = (after(measure.crossings(t, out, 0.2 * vdd, "fall"), edge)
                                   - after(measure.crossings(t, out, 0.8 * vdd, "fall"), edge)) * 1e12

    # power over the last two periods, and input charge
    time, current = waves["i(vdut)"]
    inside = time >= start
    figures["power_uw"] = -np.trapezoid(current[inside], time[inside]) * vdd / (2 * PERIOD) * 1e6
    figures["peak_current_ua"] = -current[inside].min() * 1e6
    for name, label in (("i(vsensep)", "inp"), ("i(vsensen)", "inn")):
        time, current = waves[name]
        charge = np.trapezoid(np.abs(current[inside]), time[inside])
        # two edges each way in the window, each moving the input by vdd
        figures[f"{label}_capacitance_ff"] = charge / (4 * vdd) * 1e15
    return figures


def main():
    header, folder, vdd = spice.block_arguments("tap_buf")
    corner = header.stem
    print(f"corner = {corner}")
    rises, falls = [], []
    failures = 0
    for case in CASES:
        spice.run(deck(header, case), folder / case, "tap_buf")
        figures = analyse(folder / case / "waves.txt", vdd)
        rises.append(figures["delay_rise_ps"])
        falls.append(figures["delay_fall_ps"])
        for name, value in figures.items():
            print(f"{case}_{name} = {value:.4g}")
        if not 0 < figures["delay_rise_ps"] < 500 or not 0 < figures["delay_fall_ps"] < 500:
            failures += 1
    # spread over the drive cases
    print(f"rise_delay_spread_ps = {max(rises) - min(rises):.4g}")
    print(f"fall_delay_spread_ps = {max(falls) - min(falls):.4g}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
