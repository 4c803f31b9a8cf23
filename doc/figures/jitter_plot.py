#!/usr/bin/env python3
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
import jitter  # noqa: E402
import measure  # noqa: E402

USAGE = "usage: python3 doc/figures/jitter_plot.py RUN_FOLDER CORNER OUTPUT_PNG"


def main(run, corner, output):
    path = pathlib.Path(run) / "jitter_density.csv"
    rows = list(csv.reader(path.open()))
    if len(rows) < 3:
        raise ValueError(f"{path} has no spectrum")
    names = [name.removesuffix(" s2_per_hz") for name in rows[0][1:]]
    table = np.array(rows[1:], dtype=float)
    frequency = table[:, 0]

    # phase noise from edge jitter, L = (2 pi f0)^2 S_x / 2
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    scale = (2 * np.pi * jitter.FREQUENCY) ** 2 / 2
    total = np.zeros_like(frequency)
    for index, name in enumerate(names):
        density = table[:, index + 1]
        total += density
        if np.max(density) <= 0:
            continue
        rms = np.sqrt(measure.band_integral(frequency, density, jitter.LOW, jitter.HIGH))
        style = "--" if name.endswith("thermal") else "-"
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density * scale, 1e-30)), style, lw=1,
                      label=f"{name.replace('_', ' ')}, {rms * 1e15:.0f} fs")
    rms = np.sqrt(measure.band_integral(frequency, total, jitter.LOW, jitter.HIGH))
    axes.semilogx(frequency, 10 * np.log10(total * scale), "k", lw=1.6, label=f"sum, {rms * 1e15:.0f} fs")
    axes.set_xlim(jitter.LOW, jitter.HIGH)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], 10 * np.log10(np.max(total * scale)) - 70))
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at the last tap (dBc/Hz)")
    axes.set_title(f"jitter bench, {corner}, schematic: estimate from kicks and .noise", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    main(*sys.argv[1:])
