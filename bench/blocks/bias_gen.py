#!/usr/bin/env python3

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402

UNITS = 48
ENABLE_TOLERANCE = 0.005
BAND_TOLERANCE = 0.02
EDGE = 0.2e-9
BAND_SEGMENTS = [3, 2, 1, 0, 3, 0]
BAND_SEGMENT = 1.5e-6
ENABLE_SEGMENT = 4e-6
LINE_UNITS = 6
LINE_PERIOD = 8e-9

# probes of the starving size, drains at mid-supply
PROBES = """
vprobe_n probe_n 0 {supply/2}
vprobe_p probe_p 0 {supply/2}
Xprobe_n probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=NW l=NL ad={NW*0.29} as={NW*0.29} pd={2*(NW+0.29)} ps={2*(NW+0.29)}
Xprobe_p probe_p vbp vunits vunits sky130_fd_pr__pfet_01v8 w=PW l=PL ad={PW*0.29} as={PW*0.29} pd={2*(PW+0.29)} ps={2*(PW+0.29)}
"""


def cell_parameters(cells):
    values = {}
    for line in (cells / "bias_gen.spice").read_text().splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                name, value = item.split("=")
                values[name] = value
    return values


def probes(cells):
    values = cell_parameters(cells)
    text = PROBES
    for key, name in (("NW", "nstarve_w"), ("NL", "nstarve_l"), ("PW", "pstarve_w"), ("PL", "pstarve_l")):
        text = text.replace(key, values[name])
    return text


def band_levels(band):
    return {"band0": band & 1, "band1": band >> 1}


def header_lines(options, title):
    lines = [f"* {title}", f".include {options.header}"]
    if options.temp is not None:
        lines.append(f".temp {options.temp}")
    lines.append(f".param supply={options.vdd if options.vdd is not None else '{vdd}'}")
    for cell in options.include:
        lines.append(f".include {options.cells / (cell + '.spice')}")
    return lines


def control(analysis, saved=(), wrdata=None, extra=()):
    solver = " klu" if analysis.startswith("tran") else ""
    lines = [".control", "set num_threads=1", f"option method=trap xmu=0.45{solver}", analysis, *extra]
    if wrdata:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wrdata} {' '.join(saved)}"]
    lines += [".endc", ".end"]
    return lines


def bands_test(options):
    figures = {}
    for band in range(4):
        levels = band_levels(band)
        lines = header_lines(options, f"bias_gen band {band}")
        lines += [
            "vbias vbias 0 {supply}",
            "vunits vunits 0 {supply}",
            "ven en 0 {supply}",
            f"vband0 band0 0 {'{supply}' if levels['band0'] else 0}",
            f"vband1 band1 0 {'{supply}' if levels['band1'] else 0}",
            "Xbias en band0 band1 vbn vbp vbias 0 bias_gen",
            probes(options.cells),
        ]
        lines += control("op", extra=[
            "let total = -i(vbias)",
            "let diode_n = @m.xbias.xdn.msky130_fd_pr__nfet_01v8[id]",
            "let diode_p = @m.xbias.xdp.msky130_fd_pr__pfet_01v8[id]",
            "let unit_n = -i(vprobe_n)",
            "let unit_p = i(vprobe_p)",
            "let line_n = v(vbn)",
            "let line_p = v(vbp)",
            "print total diode_n diode_p unit_n unit_p line_n line_p",
        ])
        found = spice.run("\n".join(lines), options.folder, f"bands_{band}",
                          expect=["total", "diode_n", "diode_p", "unit_n", "unit_p"])
        supply = found_supply(options)
        scale = float(cell_parameters(options.cells)["diode_scale"])
        figures[f"band{band}_n_ua"] = found["diode_n"] * scale * 1e6
        figures[f"band{band}_p_ua"] = found["diode_p"] * scale * 1e6
        figures[f"band{band}_probe_n_ua"] = found["unit_n"] * 1e6
        figures[f"band{band}_probe_p_ua"] = found["unit_p"] * 1e6
        figures[f"band{band}_vbn"] = found["line_n"]
        figures[f"band{band}_vbp"] = found["line_p"]
        figures[f"band{band}_total_uw"] = found["total"] * supply * 1e6
        figures[f"band{band}_reference_uw"] = (found["total"] - found["diode_n"] - found["diode_p"]) * supply * 1e6
    for band in range(3):
        figures[f"ratio_{band}_{band + 1}"] = figures[f"band{band}_n_ua"] / figures[f"band{band + 1}_n_ua"]

    lines = header_lines(options, "bias_gen disabled")
    lines += [
        "vbias vbias 0 {supply}",
        "vunits vunits 0 {supply}",
        "ven en 0 0",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "Xbias en band0 band1 vbn vbp vbias 0 bias_gen",
        probes(options.cells),
    ]
    lines += control("op", extra=["let total = -i(vbias)", "let line_n = v(vbn)", "let line_p = v(vbp)",
                                  "print total line_n line_p"])
    found = spice.run("\n".join(lines), options.folder, "bands_off", expect=["total", "line_n", "line_p"])
    figures["off_na"] = found["total"] * 1e9
    figures["off_vbn"] = found["line_n"]
    figures["off_vbp"] = found["line_p"]
    return figures


def found_supply(options):
    if options.vdd is not None:
        return options.vdd
    for line in options.header.read_text().splitlines():
        if line.replace(" ", "").lower().startswith(".paramvdd="):
            return float(line.split("=")[1])
    raise spice.SimulationError(f"{options.header} defines no vdd")


def pwl(events, start_level):
    """PWL text of a logic signal from (time, level) events with real edges."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in events:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return " ".join(f"{t:.4g} {'{supply}' if v else 0}" for t, v in points)


def static_units(count):
    """Delay units with their inputs held, sharing vbn and vbp."""
    lines = []
    for index in range(count):
        lines.append(f"Xunit{index} vss_units vunits out{index}p out{index}n "
                     "vss_units vss_units vss_units vss_units vss_units vss_units vss_units "
                     "vbn vbp vunits vss_units delay_unit")
    lines.append("vss_units vss_units 0 0")
    return lines


def settle_test(options):
    start = 50e-9
    enable_band = options.enable_band
    times = [start]
    bands = [enable_band]
    time = start + ENABLE_SEGMENT
    for band in ([] if options.enable_only else BAND_SEGMENTS):
        if band != bands[-1]:
            times.append(time)
            bands.append(band)
            time += BAND_SEGMENT
    stop = time
    events0 = [(t, band_levels(b)["band0"]) for t, b in zip(times, bands)]
    events1 = [(t, band_levels(b)["band1"]) for t, b in zip(times, bands)]
    first = band_levels(enable_band)

    lines = header_lines(options, "bias_gen settling")
    lines += [
        "vbias vbias 0 {supply}",
        "vunits vunits 0 {supply}",
        f"ven en_source 0 pwl({pwl([(start, 1)], 0)})",
        f"vband0 band0_source 0 pwl({pwl(events0[1:], first['band0'])})",
        f"vband1 band1_source 0 pwl({pwl(events1[1:], first['band1'])})",
        "ren en_source en 50",
        "rband0 band0_source band0 50",
        "rband1 band1_source band1 50",
        "Xbias en band0 band1 vbn vbp vbias 0 bias_gen",
        f"cwline_n vbn 0 {options.wire_n} $ wire estimate, both lines and four lanes",
        f"cwline_p vbp 0 {options.wire_p} $ wire estimate, both lines and four lanes",
        probes(options.cells),
        *static_units(UNITS),
    ]
    saved = ["v(vbn)", "v(vbp)", "i(vprobe_n)", "i(vprobe_p)", "i(vbias)"]
    data = options.folder / "settle.txt"
    lines += control(f"tran 0.2n {stop:.4g} 0 0.5n", saved, data.name)
    spice.run("\n".join(lines), options.folder, "settle")
    waves = measure.read_wrdata(data, saved)
    t = waves["v(vbn)"][0]
    unit_n = -waves["i(vprobe_n)"][1]
    unit_p = waves["i(vprobe_p)"][1]
    supply_current = -waves["i(vbias)"][1]

    figures = {}
    off = t < start
    figures["off_na"] = float(np.max(supply_current[off & (t > 10e-9)])) * 1e9
    ends = times[1:] + [stop]
    for index, (begin, end, band) in enumerate(zip(times, ends, bands)):
        name = "enable" if index == 0 else f"band_{bands[index - 1]}_{band}"
        worst = 0.0
        tolerance = ENABLE_TOLERANCE if index == 0 else BAND_TOLERANCE
        for side, current in (("n", unit_n), ("p", unit_p)):
            settled = settle_time(t, current, begin, end, tolerance)
            figures[f"{name}_{side}_ns"] = settled * 1e9
            worst = max(worst, settled)
        figures[f"{name}_ns"] = worst * 1e9
        if index > 0:
            fine = max(settle_time(t, current, begin, end, ENABLE_TOLERANCE) for current in (unit_n, unit_p))
            figures[f"{name}_fine_ns"] = fine * 1e9
        window = (t > end - 50e-9) & (t < end)
        figures[f"{name}_final_n_ua"] = float(np.mean(unit_n[window])) * 1e6
        figures[f"{name}_final_p_ua"] = float(np.mean(unit_p[window])) * 1e6
    band_keys = [key for key in figures if key.startswith("band_") and key.count("_") == 3]
    figures["settle_enable_ns"] = figures["enable_ns"]
    if band_keys:
        figures["settle_band_ns"] = max(figures[key] for key in band_keys)
        figures["settle_band_fine_ns"] = max(figures[f"{key[:-3]}_fine_ns"] for key in band_keys)
    return figures


def settle_time(t, current, begin, end, tolerance):
    """Time after begin at which current last lies outside tolerance of its final value."""
    final_window = (t > end - 50e-9) & (t < end)
    if not np.any(final_window) or not np.all(np.isfinite(current)):
        raise spice.SimulationError(f"segment ending at {end * 1e9:.0f} ns has no usable samples")
    final = float(np.mean(current[final_window]))

    # a segment still drifting over its last 100 ns has no final value to settle to
    tail = (t > end - 100e-9) & (t < end)
    drift = float(np.max(np.abs(current[tail] - final))) / abs(final)
    if drift > ENABLE_TOLERANCE / 10:
        raise spice.SimulationError(f"segment ending at {end * 1e9:.0f} ns has not settled")
    segment = (t >= begin) & (t < end)
    outside = segment & (np.abs(current - final) > tolerance * abs(final))
    if not np.any(outside):
        return 0.0
    return float(t[outside][-1] - begin)


def line_test(options):
    code = options.code
    bits = ["vunits" if (code >> k) & 1 else "vss_units" for k in range(7)]
    figures = {}
    for band in options.bands:
        levels = band_levels(band)
        lines = header_lines(options, f"bias_gen line band {band}")
        lines += [
            "vbias vbias 0 {supply}",
            "vunits vunits 0 {supply}",
            "vss_units vss_units 0 0",
            "ven en 0 {supply}",
            f"vband0 band0 0 {'{supply}' if levels['band0'] else 0}",
            f"vband1 band1 0 {'{supply}' if levels['band1'] else 0}",
            "Xbias en band0 band1 vbn vbp vbias 0 bias_gen",
            f"vclock clock_source 0 pulse(0 {{supply}} 1n {EDGE} {EDGE} {LINE_PERIOD / 2 - EDGE} {LINE_PERIOD})",
            "rclock clock_source clock 50",
            "Xdrive_p drive_n clock vunits vunits sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "Xdrive_n drive_n clock vss_units vss_units sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "Xdrive_pb drive_p drive_n vunits vunits sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "Xdrive_nb drive_p drive_n vss_units vss_units sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ]
        previous = ("drive_p", "drive_n")
        for index in range(1, LINE_UNITS + 1):
            outp, outn = f"tap{index}p", f"tap{index}n"
            lines.append(f"Xunit{index} {previous[0]} {previous[1]} {outp} {outn} {' '.join(bits)} "
                         "vbn vbp vunits vss_units delay_unit")
            lines.append(f"Xtap{index} {outp} {outn} phase{index} vunits vss_units tap_buf")
            lines.append(f"cphase{index} phase{index} 0 10f")
            previous = (outp, outn)
        saved = ["v(tap1p)", "v(tap1n)", f"v(tap{LINE_UNITS - 1}p)", f"v(tap{LINE_UNITS - 1}n)"]
        data = options.folder / f"line_{band}.txt"
        stop = 1e-9 + 3 * LINE_PERIOD
        lines += control(f"tran 2p {stop:.4g} 0 2p", saved, data.name)
        spice.run("\n".join(lines), options.folder, f"line_{band}")
        waves = measure.read_wrdata(data, saved)
        t = waves["v(tap1p)"][0]
        first = waves["v(tap1p)"][1] - waves["v(tap1n)"][1]
        last = waves[f"v(tap{LINE_UNITS - 1}p)"][1] - waves[f"v(tap{LINE_UNITS - 1}n)"][1]
        delays = []
        for edge in ("rise", "fall"):
            starts = measure.crossings(t, first, 0.0, edge)
            ends = measure.crossings(t, last, 0.0, edge)
            begin = [s for s in starts if s > 1e-9 + LINE_PERIOD][0]
            finish = [e for e in ends if e > begin][0]
            delays.append((finish - begin) / (LINE_UNITS - 2))
        figures[f"unit_band{band}_ps"] = float(np.mean(delays)) * 1e12
        figures[f"unit_band{band}_rise_fall_ps"] = float(delays[0] - delays[1]) * 1e12
    for band in range(3):
        if band in options.bands and band + 1 in options.bands:
            figures[f"unit_ratio_{band + 1}_{band}"] = figures[f"unit_band{band + 1}_ps"] / figures[f"unit_band{band}_ps"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="bias_gen at one corner")
    parser.add_argument("header", type=pathlib.Path)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("tests", nargs="*", help="bands, settle or line (default: all three)")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the header's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the header's")
    parser.add_argument("--cells", type=pathlib.Path, default=spice.ROOT / "cells")
    parser.add_argument("--enable-band", type=int, default=3, choices=range(4))
    parser.add_argument("--code", type=int, default=54)
    parser.add_argument("--bands", type=lambda text: [int(x) for x in text.split(",")], default=[0, 1, 2, 3],
                        help="bands of the line test, e.g. 0,3")
    parser.add_argument("--enable-only", action="store_true", help="settle: the enable step alone")
    parser.add_argument("--wire-n", default="1p", help="vbn route to 48 units")
    parser.add_argument("--wire-p", default="1p", help="vbp route to 48 units")
    options = parser.parse_args()
    known = ["bands", "settle", "line"]
    if not options.tests:
        options.tests = known
    unknown = [name for name in options.tests if name not in known]
    if unknown:
        parser.error(f"unknown test {', '.join(unknown)}")
    options.header = options.header.resolve()
    options.folder = options.folder.resolve()
    options.cells = options.cells.resolve()
    options.folder.mkdir(parents=True, exist_ok=True)
    spinit = options.folder / ".spiceinit"
    if not spinit.exists():
        spinit.write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    tests = {"bands": (bands_test, ["bias_gen"]),
             "settle": (settle_test, ["bias_gen", "delay_unit"]),
             "line": (line_test, ["bias_gen", "delay_unit", "tap_buf"])}
    for name in options.tests:
        function, cells = tests[name]
        options.include = cells
        for key, value in function(options).items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
