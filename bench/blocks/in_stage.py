#!/usr/bin/env python3

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 2e-9
FIRST_RISE = 0.5e-9
STOP = 14e-9
SAVED = ["refclk", "ck", "launch", "outp", "outn", "oncep", "oncen", "fp0", "i(vdut)", "i(vbuf)"]
CELLS = ["in_stage", "ref_buf", "tap_buf", "div8"]

# delay_unit input stand-in without starving
# its output node is kept small enough to settle within half a period, because an unsettled
# node changes the Miller load and makes the first edge after an idle line look slower
UNIT_INPUT = """
.subckt unit_input inp inn vdd vss
Xpp on inp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnp on inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpn op inn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnn op inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cop op vss 40f
con on vss 40f
.ends unit_input
"""

# launch driver, sized like a flop output
DRIVER = """
.subckt driver in out vdd vss
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends driver
"""


def includes(header):
    cells = spice.ROOT / "cells"
    return "\n".join([f".include {header}"] + [f".include {cells / name}.spice" for name in CELLS])


def launch_wave():
    """launch rises in a low phase, falls in a low phase, rises and falls in high phases."""
    points = [(2.0e-9, 1), (6.0e-9, 0), (7.0e-9, 1), (11.0e-9, 0)]
    text = ["0 0"]
    level = 0
    for time, new in points:
        text.append(f"{time:.4e} {{{level}*vdd}}")
        text.append(f"{time + 50e-12:.4e} {{{new}*vdd}}")
        level = new
    return " ".join(text)


def deck(header):
    lines = ["in_stage transient", includes(header), UNIT_INPUT, DRIVER,
             "vbuf vbufs 0 {vdd}", "vdut vduts 0 {vdd}", "vload vload 0 {vdd}",
             f"vpad pad 0 pulse(0 {{vdd}} {FIRST_RISE - 25e-12:.4e} 50p 50p 0.95n {PERIOD:.4e})",
             "rpad pad refclk 50",
             "xbuf refclk ck vbufs 0 ref_buf",
             "cck ck 0 20f",
             f"vlaunch lsrc 0 pwl({launch_wave()})",
             "xdrive lsrc launch vload 0 driver",
             "xdut ck launch 0 outp outn vduts 0 in_stage",
             "xunit outp outn vload 0 unit_input",
             "xtap outp outn tap vload 0 tap_buf",
             "ctap tap 0 8f",
             "xonce ck launch vload oncep oncen vload 0 in_stage",
             "xonce_unit oncep oncen vload 0 unit_input",
             "xonce_tap oncep oncen once_tap vload 0 tap_buf",
             "conce_tap once_tap 0 8f"]
    for k in range(8):
        lines += [f"xfan{k} ck vload 0 fp{k} fn{k} vload 0 in_stage", f"xfanu{k} fp{k} fn{k} vload 0 unit_input"]
    lines += ["xdiv ck vload divout vload 0 div8", "cdiv divout 0 10f",
              ".options method=trap klu",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP:.4e}",
              "linearize " + " ".join(name for name in SAVED if not name.startswith("i(")) + " vdut#branch vbuf#branch",
              "wrdata waves.txt " + " ".join(f"v({name})" if not name.startswith("i(") else name for name in SAVED),
              ".endc", ".end"]
    return "\n".join(lines)


def capacitance_deck(header):
    """Charge drawn by in over one 60 ps ramp each way, with launch high."""
    lines = ["in_stage input capacitance", includes(header), UNIT_INPUT,
             "vdd vdd 0 {vdd}",
             "vin src 0 pwl(0 0 1n 0 1.06n {vdd} 3n {vdd} 3.06n 0)",
             "vsense src in 0",
             "xdut in vdd 0 outp outn vdd 0 in_stage",
             "xunit outp outn vdd 0 unit_input",
             "xtap outp outn tap vdd 0 tap_buf", "ctap tap 0 8f",
             ".options method=trap klu",
             ".control", "set num_threads=1",
             "tran 1p 5n",
             "meas tran qrise integ i(vsense) from=0.9n to=2.5n",
             "meas tran qfall integ i(vsense) from=2.9n to=4.5n",
             ".endc", ".end"]
    return "\n".join(lines)


def window(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    return v[inside]


def analyse(folder, vdd):
    waves = measure.read_wrdata(folder / "waves.txt", [f"v({n})" if not n.startswith("i(") else n
                                                       for n in SAVED])
    t = waves["v(ck)"][0]
    v = {name: waves[f"v({name})"][1] for name in ["refclk", "ck", "launch", "outp", "outn", "oncep", "oncen", "fp0"]}
    half = vdd / 2
    figures = {}

    # held empty, then the first edge after launch rises in a low phase
    figures["held_outp_max_v"] = window(t, v["outp"], 0, 2.4e-9).max()
    figures["held_outn_min_v"] = window(t, v["outn"], 0, 2.4e-9).min()
    ck_rise = measure.crossings(t, v["ck"], half, "rise")
    ck_fall = measure.crossings(t, v["ck"], half, "fall")
    outp_rise = measure.crossings(t, v["outp"], half, "rise")
    outp_fall = measure.crossings(t, v["outp"], half, "fall")
    outn_rise = measure.crossings(t, v["outn"], half, "rise")
    outn_fall = measure.crossings(t, v["outn"], half, "fall")

    def after(edges, time):
        later = edges[edges > time]
        if later.size == 0:
            raise RuntimeError(f"no edge after {time:.3e}")
        return later[0]

    first_ck = after(ck_rise, 2.1e-9)
    figures["first_edge_delay_ps"] = (after(outp_rise, 2.1e-9) - first_ck) * 1e12
    figures["first_edge_outp_max_v"] = window(t, v["outp"], first_ck, first_ck + 0.9e-9).max()

    # launch rising with in high passes nothing until the next rising edge
    figures["runt_outp_max_v"] = window(t, v["outp"], 6.2e-9, 8.3e-9).max()
    figures["runt_outn_min_v"] = window(t, v["outn"], 6.2e-9, 8.3e-9).min()
    figures["late_first_edge_delay_ps"] = (after(outp_rise, 8.3e-9) - after(ck_rise, 8.3e-9)) * 1e12

    # launch falling with in high keeps the pulse whole, and the line then stays empty
    last_fall = after(outp_fall, 11.0e-9)
    figures["last_pulse_fall_delay_ps"] = (last_fall - after(ck_fall, 11.0e-9)) * 1e12
    figures["empty_outp_max_v"] = window(t, v["outp"], last_fall + 0.3e-9, STOP).max()

    # steady edges with launch high
    rise_p, rise_n, fall_p, fall_n, skews = [], [], [], [], []
    for edge in ck_rise[(ck_rise > 8.3e-9) & (ck_rise < 10.8e-9)]:
        rise_p.append(after(outp_rise, edge) - edge)
        rise_n.append(after(outn_fall, edge) - edge)
    for edge in ck_fall[(ck_fall > 8.3e-9) & (ck_fall < 10.8e-9)]:
        fall_p.append(after(outp_fall, edge) - edge)
        fall_n.append(after(outn_rise, edge) - edge)
    skews = [p - n for p, n in zip(rise_p + fall_p, rise_n + fall_n)]
    figures["delay_rise_ps"] = np.mean(rise_p) * 1e12
    figures["delay_fall_ps"] = np.mean(fall_p) * 1e12
    figures["delay_rise_fall_difference_ps"] = (np.mean(rise_p) - np.mean(fall_p)) * 1e12
    figures["outp_outn_skew_max_ps"] = max(abs(x) for x in skews) * 1e12

    # edges of outp (20 to 80 %)
    low, high = 0.2 * vdd, 0.8 * vdd
    r20 = measure.crossings(t, v["outp"], low, "rise")
    r80 = measure.crossings(t, v["outp"], high, "rise")
    edge = after(ck_rise, 8.3e-9)
    figures["outp_rise_time_ps"] = (after(r80, edge) - after(r20, edge)) * 1e12
    f80 = measure.crossings(t, v["outp"], high, "fall")
    f20 = measure.crossings(t, v["outp"], low, "fall")
    edge = after(ck_fall, 8.3e-9)
    figures["outp_fall_time_ps"] = (after(f20, edge) - after(f80, edge)) * 1e12

    # once high, one edge after each rise of launch, held until launch falls with in low
    once_rise = measure.crossings(t, v["oncep"], half, "rise")
    first_once = after(once_rise, 2.1e-9)
    figures["once_first_edge_delay_ps"] = (first_once - first_ck) * 1e12
    figures["once_first_edge_match_ps"] = figures["once_first_edge_delay_ps"] - figures["first_edge_delay_ps"]
    figures["once_held_outp_min_v"] = window(t, v["oncep"], first_once + 0.3e-9, 6.0e-9).min()
    figures["once_held_outn_max_v"] = window(t, v["oncen"], first_once + 0.3e-9, 6.0e-9).max()
    once_fall = measure.crossings(t, v["oncep"], half, "fall")
    launch_fall = measure.crossings(t, v["launch"], half, "fall")
    release = after(once_fall, 5.9e-9)
    figures["once_release_delay_ps"] = (release - after(launch_fall, 5.9e-9)) * 1e12
    figures["once_empty_outp_max_v"] = window(t, v["oncep"], release + 0.3e-9, 8.4e-9).max()
    second_once = after(once_rise, 8.3e-9)
    figures["once_late_first_edge_delay_ps"] = (second_once - after(ck_rise, 8.3e-9)) * 1e12
    figures["once_held_late_outp_min_v"] = window(t, v["oncep"], second_once + 0.3e-9, 11.5e-9).min()
    # launch fell with in high, so the stage lets go when in falls
    figures["once_end_outp_max_v"] = window(t, v["oncep"], after(once_fall, 11.0e-9) + 0.3e-9, STOP).max()

    # a load stage with launch tied high and once low, as in the replica, passes every clock edge
    figures["tied_high_missed_edges"] = (ck_rise.size
                                         - measure.crossings(t, v["fp0"], half, "rise").size)

    # ref_buf delay and edges at its full load
    ref_rise = measure.crossings(t, v["refclk"], half, "rise")
    ref_fall = measure.crossings(t, v["refclk"], half, "fall")
    edge = after(ref_rise, 8.3e-9)
    figures["ref_buf_delay_rise_ps"] = (after(ck_rise, edge) - edge) * 1e12
    edge = after(ref_fall, 8.3e-9)
    figures["ref_buf_delay_fall_ps"] = (after(ck_fall, edge) - edge) * 1e12
    c20 = measure.crossings(t, v["ck"], low, "rise")
    c80 = measure.crossings(t, v["ck"], high, "rise")
    edge = after(ref_rise, 8.3e-9)
    figures["ref_buf_rise_time_ps"] = (after(c80, edge) - after(c20, edge)) * 1e12
    c80 = measure.crossings(t, v["ck"], high, "fall")
    c20 = measure.crossings(t, v["ck"], low, "fall")
    edge = after(ref_fall, 8.3e-9)
    figures["ref_buf_fall_time_ps"] = (after(c20, edge) - after(c80, edge)) * 1e12

    # power over one whole period with launch high
    start = after(ck_rise, 8.3e-9) - 0.2e-9
    for supply, name in (("i(vdut)", "in_stage_power_uw"), ("i(vbuf)", "ref_buf_power_uw")):
        time, current = waves[supply]
        inside = (time >= start) & (time <= start + PERIOD)
        charge = np.trapezoid(current[inside], time[inside])
        figures[name] = -charge * vdd / PERIOD * 1e6
    return figures


def main():
    header, folder, vdd = spice.block_arguments("in_stage")
    corner = header.stem
    spice.run(deck(header), folder, "in_stage")
    figures = analyse(folder, vdd)
    charge = spice.run(capacitance_deck(header), folder, "in_stage_cap", expect=("qrise", "qfall"))
    figures["in_capacitance_ff"] = (abs(charge["qrise"]) + abs(charge["qfall"])) / 2 / vdd * 1e15

    failures = []
    if figures["held_outp_max_v"] > 0.1 * vdd or figures["held_outn_min_v"] < 0.9 * vdd:
        failures.append("line not held empty with launch low")
    if figures["first_edge_outp_max_v"] < 0.9 * vdd:
        failures.append("first edge is not whole")
    if figures["runt_outp_max_v"] > 0.1 * vdd or figures["runt_outn_min_v"] < 0.9 * vdd:
        failures.append("runt while launch rose with in high")
    if figures["empty_outp_max_v"] > 0.1 * vdd:
        failures.append("edge passed after launch fell")
    if figures["last_pulse_fall_delay_ps"] > 1.5 * figures["delay_fall_ps"] + 20:
        failures.append("last pulse not ended by in")
    if abs(figures["once_first_edge_match_ps"]) > 2:
        failures.append("first edge with once high differs from once low")
    if figures["once_held_outp_min_v"] < 0.9 * vdd or figures["once_held_outn_max_v"] > 0.1 * vdd:
        failures.append("once high: output not held after the first edge")
    if figures["once_held_late_outp_min_v"] < 0.9 * vdd:
        failures.append("once high: output not held after the late first edge")
    if figures["once_empty_outp_max_v"] > 0.1 * vdd or figures["once_end_outp_max_v"] > 0.1 * vdd:
        failures.append("once high: edge passed while launch was low")
    if figures["tied_high_missed_edges"] != 0:
        failures.append("stage with launch tied high and once low does not pass the clock")
    print(f"corner = {corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return spice.report(failures)


if __name__ == "__main__":
    sys.exit(main())
