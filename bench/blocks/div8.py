#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402
from loop import alternation  # noqa: E402

FREQUENCIES_MHZ = [300, 400, 500, 600, 1000, 1250]
POWER_MHZ = 500
RESET_CYCLES = 6
OUTPUT_PERIODS = 5
CELLS = ["div8", "ref_buf"]


def includes(header):
    cells = spice.ROOT / "cells"
    return "\n".join([f".include {header}"] + [f".include {cells / name}.spice" for name in CELLS])


def deck(header, frequency, step=None):
    period = 1 / frequency
    release = (RESET_CYCLES + 0.25) * period
    stop = release + (OUTPUT_PERIODS + 1.5) * 8 * period
    step = step or min(1e-12, period / 500)
    return "\n".join([
        f"div8 {frequency / 1e6:.0f} MHz", includes(header),
        "vbuf vbuf 0 {vdd}", "vdut vdut 0 {vdd}", "vrst vrst 0 {vdd}",
        f"vpad pad 0 pulse(0 {{vdd}} {period / 2:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
        "rpad pad refclk 50",
        "xbuf refclk ck vbuf 0 ref_buf",
        # rest of the core's clock load
        "cck ck 0 80f",
        # reset released in a low phase
        f"vrsrc rsrc 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {{vdd}})",
        "rrst rsrc rst_n 1k", "crst rst_n 0 2f",
        "xdut ck rst_n out vdut 0 div8",
        # logic clock input and wire
        "cout out 0 20f",
        ".options method=trap klu",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.3e} {stop:.4e}",
        "linearize ck out vdut#branch",
        "wrdata waves.txt v(ck) v(out) i(vdut)",
        ".endc", ".end"]), release, stop


def analyse(path, vdd, frequency, release):
    period = 1 / frequency
    waves = measure.read_wrdata(path, ["v(ck)", "v(out)", "i(vdut)"])
    t, ck = waves["v(ck)"]
    out = waves["v(out)"][1]
    figures = {}

    in_reset = t < release
    figures["reset_out_max_v"] = out[in_reset & (t > period)].max()
    ck_rise = measure.crossings(t, ck, vdd / 2, "rise")
    out_rise = measure.crossings(t, out, vdd / 2, "rise")
    out_fall = measure.crossings(t, out, vdd / 2, "fall")
    out_rise = out_rise[out_rise > release]
    out_fall = out_fall[out_fall > release]
    figures["output_rises"] = out_rise.size
    if out_rise.size < 2:
        figures["period_error_max_ps"] = float("inf")
        figures["duty_pct"] = float("nan")
        return figures

    first_clock = ck_rise[ck_rise > release][0]
    figures["first_edge_delay_ps"] = (out_rise[0] - first_clock) * 1e12
    # a state-dependent load on ck shows as alternating clock periods
    figures["ck_alternation_ps"] = alternation(ck_rise[ck_rise > out_rise[0]]) * 1e12
    periods = np.diff(out_rise)
    figures["period_error_max_ps"] = np.abs(periods - 8 * period).max() * 1e12
    highs = [fall - rise for rise in out_rise[:-1] for fall in out_fall[(out_fall > rise)][:1]]
    figures["duty_pct"] = 100 * np.mean(highs) / (8 * period)

    # power over whole output periods
    time, current = waves["i(vdut)"]
    start, stop = out_rise[0], out_rise[-1]
    inside = (time >= start) & (time <= stop)
    figures["power_uw"] = -np.trapezoid(current[inside], time[inside]) * vdd / (stop - start) * 1e6
    return figures


def main():
    header, folder, vdd = spice.block_arguments("div8")
    corner = header.stem
    print(f"corner = {corner}")
    failures = []
    for mhz in FREQUENCIES_MHZ:
        frequency = mhz * 1e6
        text, release, stop = deck(header, frequency)
        spice.run(text, folder / f"f{mhz}", "div8")
        figures = analyse(folder / f"f{mhz}" / "waves.txt", vdd, frequency, release)
        for name, value in figures.items():
            if name != "power_uw" or mhz == POWER_MHZ:
                print(f"f{mhz}_{name} = {value:.4g}")
        expected = OUTPUT_PERIODS + 1
        if figures["reset_out_max_v"] > 0.1 * vdd:
            failures.append(f"{mhz} MHz: output moved in reset")
        if figures["output_rises"] < expected or figures["period_error_max_ps"] > 0.25e12 / frequency:
            failures.append(f"{mhz} MHz: does not divide by 8")
        elif abs(figures["duty_pct"] - 50) > 5:
            failures.append(f"{mhz} MHz: duty {figures['duty_pct']:.1f} %")
    return spice.report(failures)


if __name__ == "__main__":
    sys.exit(main())
