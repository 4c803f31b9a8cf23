#!/usr/bin/env python3
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: python3 doc/figures/tuning_plot.py LINE_RUN_FOLDER CORNER OUTPUT_FOLDER"


def read_tables(path):
    bands = {}
    carries = None
    for line in path.read_text().splitlines():
        match = re.match(r"band (\d) spare \S+ span \S+ ps (.*)$", line)
        if match:
            bands[int(match.group(1))] = points(match.group(2))
        match = re.match(r"carries band (\d) ps (.*)$", line)
        if match:
            carries = (int(match.group(1)), points(match.group(2)))
    if len(bands) != 4:
        raise ValueError(f"{path}: {len(bands)} band tables, expected 4")
    return bands, carries


def points(text):
    pairs = sorted((int(code), float(delay)) for code, delay in (item.split(":") for item in text.split()))
    if len(pairs) < 2:
        raise ValueError(f"too few points: {text!r}")
    return pairs


def main():
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    run, corner, output = pathlib.Path(sys.argv[1]), sys.argv[2], pathlib.Path(sys.argv[3])
    bands, carries = read_tables(run / "line_tables.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band, pairs in sorted(bands.items()):
        codes, delays = zip(*pairs)
        axes.plot(codes, [delay / 1e3 for delay in delays], "o-", ms=3, label=f"band {band}")
    if carries:
        band, pairs = carries
        codes, delays = zip(*pairs)
        axes.plot(codes, [delay / 1e3 for delay in delays], "k.", ms=3, label=f"band {band}, 500 MHz")
    for level in (1.667, 2.0, 2.5):
        axes.axhline(level, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("code")
    axes.set_ylabel("line delay, tap 0 to tap 8 (ns)")
    axes.set_title(f"line bench, schematic, {corner}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    output.mkdir(parents=True, exist_ok=True)
    figure.savefig(output / f"tuning_{corner}.png")
    plt.close(figure)


if __name__ == "__main__":
    main()
