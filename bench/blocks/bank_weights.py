#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import model  # noqa: E402
import spice  # noqa: E402

BAND = 1
TEMPERATURE = 25.0
UPPER_BITS = (4, 5, 6)
# bits 4 to 6 switch 1, 2 and 4 cells, each with its own switch, so each step doubles the one
# before it (2.02 to 2.04 at tt, ss_hot and ff_cold, schematic)
RATIO_LOW, RATIO_HIGH = 1.6, 2.4


def points():
    return [(BAND, 0)] + [(BAND, 1 << bit) for bit in UPPER_BITS]


def weight_failures(delays):
    """The steps of bits 4, 5 and 6 from code 0 must each double the one before it."""
    base = delays[(BAND, 0)]
    steps = {bit: delays[(BAND, 1 << bit)] - base for bit in UPPER_BITS}
    failures = [f"bank bit {bit} does not slow the line: step {step:.2f} ps"
                for bit, step in steps.items() if step <= 0]
    if failures:
        return steps, failures
    for lower, upper in zip(UPPER_BITS, UPPER_BITS[1:]):
        ratio = steps[upper] / steps[lower]
        if not RATIO_LOW <= ratio <= RATIO_HIGH:
            failures.append(f"bank bit {upper} weighs {ratio:.2f} of bit {lower}, not 2 "
                            f"(steps {steps[upper]:.2f} and {steps[lower]:.2f} ps)")
    return steps, failures


def main():
    header, folder, vdd = spice.block_arguments("bank_weights")
    netlist = header.parent / "cells.spice"
    if not netlist.is_file():
        raise spice.SimulationError(f"{netlist} is missing: make block exports it with the header")
    env = {"header": header, "netlist": netlist, "dir": folder, "vdd": vdd}
    print(f"corner = {header.stem}")
    runs = list(enumerate(points()))
    result, _ = model.measure_deck(env, TEMPERATURE, runs, "bank_weights")
    delays = {point: values[-1] for point, values in model.tap_delays(result, points()).items()}
    steps, failures = weight_failures(delays)
    print(f"tap8_code0_ps = {delays[(BAND, 0)]:.2f}")
    for bit, step in steps.items():
        print(f"bit{bit}_step_ps = {step:.2f}")
    return spice.report(failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        sys.exit(f"bank_weights failed: {failure}")
