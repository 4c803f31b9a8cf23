#!/usr/bin/env python3

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 4e-9
CELLS = ["ref_buf", "in_stage", "tap_buf", "gate", "delay_unit"]
NODES = [f"v(xline.{side}{k})" for k in range(9) for side in "pn"]
STARVE_N = "w=20 l=0.6"
STARVE_P = "w=68 l=0.5"

# code latch clock input stand-in (about 2 fF)
LATCH = ("xlatch_p{k}{side} latch{k}{side} xline.{side}{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
         "xlatch_n{k}{side} latch{k}{side} xline.{side}{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")


def deck(options, current, code):
    vdd = spice.header_vdd(options.header)
    lines = ["unit delay against current", f".include {options.header}"]
    lines += [f".include {spice.ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    lines += [f".include {spice.ROOT / 'netlist' / 'line.spice'}",
              f"vdd vdd 0 {vdd}",
              f"ibn vdd vbn dc {current:.4e}",
              f"xfixture_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 {STARVE_N}",
              f"ibp vbp 0 dc {current:.4e}",
              f"xfixture_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 {STARVE_P}",
              f"vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})",
              "rref refsrc refclk 50",
              "xref refclk ck vdd 0 ref_buf",
              "cw_ck ck 0 20f $ wire estimate"]
    lines += [f"vb{bit} b{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]
    taps = " ".join(f"t{k}" for k in range(9))
    lines.append(f"xline ck vdd 0 b0 b1 b2 b3 b4 b5 b6 vbn vbp {taps} vdd vdd vdd 0 line")
    lines += [f"ctap{k} t{k} 0 10f $ tap load estimate" for k in range(9)]
    lines += [LATCH.format(k=k, side=side) for k in range(1, 9) for side in "pn"]
    stop = 0.5e-9 + 2 * PERIOD + 1.5e-9
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 3p {stop:.4e} 0 3p", f"wrdata waves.txt {' '.join(NODES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_delay(options, current, code):
    folder = options.folder / f"unit_{current * 1e6:.0f}ua_{code}"
    spice.run(deck(options, current, code), folder, "unit")
    waves = measure.read_wrdata(folder / "waves.txt", NODES)
    t = waves[NODES[0]][0]
    first = waves["v(xline.p2)"][1] - waves["v(xline.n2)"][1]
    last = waves["v(xline.p6)"][1] - waves["v(xline.n6)"][1]
    delays = []
    for edge in ("rise", "fall"):
        starts = measure.crossings(t, first, 0.0, edge)
        starts = starts[starts > PERIOD]
        if starts.size == 0:
            raise spice.SimulationError(f"{folder}: no {edge} at unit 2")
        ends = measure.crossings(t, last, 0.0, edge)
        ends = ends[ends > starts[0]]
        if ends.size == 0:
            raise spice.SimulationError(f"{folder}: the {edge} never reaches unit 6")
        delays.append((ends[0] - starts[0]) / 4)
    return float(np.mean(delays))


def main():
    parser = argparse.ArgumentParser(description="Unit delay against starving current")
    parser.add_argument("header", type=pathlib.Path)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--currents", default="0.35,0.45,0.55,0.7", help="starving currents in mA")
    parser.add_argument("--codes", default="0,127")
    options = parser.parse_args()
    options.header = options.header.resolve()
    options.folder = options.folder.resolve()
    currents = [float(text) * 1e-3 for text in options.currents.split(",")]
    codes = [int(text) for text in options.codes.split(",")]
    with ThreadPoolExecutor(3) as pool:
        jobs = {(current, code): pool.submit(unit_delay, options, current, code)
                for current in currents for code in codes}
        delays = {key: job.result() for key, job in jobs.items()}
    for (current, code), delay in delays.items():
        print(f"unit_{current * 1e6:.0f}ua_code{code}_ps = {delay * 1e12:.1f}")
    for code in codes:
        for low, high in zip(currents[:-1], currents[1:]):
            exponent = np.log(delays[(low, code)] / delays[(high, code)]) / np.log(high / low)
            print(f"exponent_{low * 1e6:.0f}_{high * 1e6:.0f}ua_code{code} = {exponent:.3f}")
    if 0 in codes and 127 in codes:
        for current in currents:
            print(f"span_{current * 1e6:.0f}ua = {delays[(current, 127)] / delays[(current, 0)]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"unit_current: {error}", file=sys.stderr)
        sys.exit(1)
