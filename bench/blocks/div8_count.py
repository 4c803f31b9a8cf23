#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import div8  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 500e6
STEPS_PER_CYCLE = 50
RATIO = 8
VECTORS = ["v(ck)", "v(out)", "i(vdut)"]


def rising_edges(waves, vdd, release):
    """Rising edges of ck and out after the release of reset."""
    clock = measure.crossings(*waves["v(ck)"], vdd / 2, "rise")
    output = measure.crossings(*waves["v(out)"], vdd / 2, "rise")
    return clock[clock > release], output[output > release]


def clock_counts(clock, output):
    """Rising clock edges in every output period, from one output rise up to the next."""
    edges = []
    for name, values in (("clock", clock), ("output", output)):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} edges are not numeric") from None
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} edges must be finite and strictly increasing")
        edges.append(values)
    clock, output = edges
    return [int(np.count_nonzero((clock >= begin) & (clock < end))) for begin, end in zip(output[:-1], output[1:])]


def count_failures(counts, periods):
    if len(counts) < periods:
        return [f"does not divide by {RATIO}: {len(counts)} output periods, {periods} expected"]
    if any(count != RATIO for count in counts):
        listed = " ".join(str(count) for count in counts)
        return [f"does not divide by {RATIO}: clock edges in each output period {listed}"]
    return []


def main():
    header, folder, vdd = spice.block_arguments("div8_count")
    print(f"corner = {header.stem}")
    text, release, _ = div8.deck(header, FREQUENCY, step=1 / FREQUENCY / STEPS_PER_CYCLE)
    spice.run(text, folder, "div8_count")
    waves = measure.read_wrdata(folder / "waves.txt", VECTORS)
    clock, output = rising_edges(waves, vdd, release)
    counts = clock_counts(clock, output)
    print(f"clock_edges = {clock.size}")
    print(f"output_periods = {len(counts)}")
    if counts:
        print(f"clock_edges_per_period_min = {min(counts)}")
        print(f"clock_edges_per_period_max = {max(counts)}")
    mhz = f"{FREQUENCY / 1e6:.0f} MHz"
    return spice.report([f"{mhz}: {failure}" for failure in count_failures(counts, div8.OUTPUT_PERIODS)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        sys.exit(f"div8_count failed: {failure}")
