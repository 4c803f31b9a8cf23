#!/usr/bin/env python3
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402

USAGE = "usage: python3 doc/figures/plots.py RUN_FOLDER CORNER OUTPUT_FOLDER"


def tuning(run, corner, output):
    rows = list(csv.DictReader((run / "line_table.csv").open()))
    if not rows:
        raise ValueError(f"{run / 'line_table.csv'} has no rows")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((int(row["code"]), float(row["delay_ps"])) for row in rows if int(row["band"]) == band)
        codes, delays = zip(*points)
        axes.plot(codes, np.array(delays) / 1e3, "o-" if len(points) > 1 else "o", ms=3, label=f"band {band}")
    axes.axhline(loop.PERIOD * 1e9, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("code")
    axes.set_ylabel("line delay, tap 0 to tap 8 (ns)")
    axes.set_title(f"main line first edge, schematic, loop bench line run, {corner}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / f"tuning_{corner}.png")
    plt.close(figure)


def transient(run, corner, output):
    names = [f"v({name})" for name in loop.SAVED]
    waves = measure.read_wrdata(run / "settling" / "closed_loop.txt", names)
    axis = waves["v(lock)"][0] * 1e9
    data = {name: waves[name][1] for name in names}
    vdd = float(np.max(data["v(lock)"]))
    main = [loop.code_at(data, "cm", index, vdd) for index in range(len(axis))]
    replica = [loop.code_at(data, "cr", index, vdd) for index in range(len(axis))]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(axis, main, where="post", lw=0.8, label="code_main")
    axes.step(axis, replica, where="post", lw=1.5, label="code_rep")
    axes.fill_between(axis, 0, 1, where=data["v(lock)"] > 0.5 * vdd, transform=axes.get_xaxis_transform(),
                      color="green", alpha=0.12, label="lock")
    step = (loop.RESET_NS * 1e-9 + loop.STEP_CYCLE * loop.PERIOD) * 1e9
    axes.axvline(step, color="grey", lw=0.8, ls="--", label=f"{loop.FREQUENCY_STEP:.0%} frequency step")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("code")
    axes.set_title(f"preset start three codes late, then a frequency step, loop bench settling run, {corner}",
                   fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output / f"lock_{corner}.png")
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    run, corner, output = pathlib.Path(sys.argv[1]), sys.argv[2], pathlib.Path(sys.argv[3])
    output.mkdir(parents=True, exist_ok=True)
    tuning(run, corner, output)
    transient(run, corner, output)


if __name__ == "__main__":
    main()
