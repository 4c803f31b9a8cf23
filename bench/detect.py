#!/usr/bin/env python3
"""First-edge decisions of the four detectors on the transistor core."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

EARLY, LATE, NONE = 1, -1, 0
NAMES = {EARLY: "early", LATE: "late", NONE: "none", None: "unread"}
SOURCE_EDGE = 80e-12


def read_decision(up, dn, vdd):
    """EARLY (up low), LATE (dn low), NONE (both or neither low), or None if a level is not a logic level."""
    levels = []
    for value in (up, dn):
        if value < 0.2 * vdd:
            levels.append(0)
        elif value > 0.8 * vdd:
            levels.append(1)
        else:
            return None
    if levels == [0, 1]:
        return EARLY
    if levels == [1, 0]:
        return LATE
    return NONE


def clock_source(name, period, delay):
    """Ideal clock source, first rising edge starting at one period plus delay; put 50 ohm behind it."""
    high = period / 2 - SOURCE_EDGE
    return (f"v{name} {name} 0 pulse(0 {{vdd}} {period + delay:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e}"
            f" {high:.6e} {period:.6e})")


def step_source(name, rise, fall):
    """One pulse from rise to fall, with the clock's edges."""
    points = [(0, 0), (rise, 0), (rise + SOURCE_EDGE, 1), (fall, 1), (fall + SOURCE_EDGE, 0)]
    text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def driver(name, source, out):
    """50 ohm and an inverter pair, sized like a tap buffer's output stage."""
    return [f"r{name} {source} {name}_in 50",
            f"x{name}a {name}_mid {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15"
            " ad=0.319 as=0.319 pd=2.78 ps=2.78",
            f"x{name}b {name}_mid {name}_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"
            " ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"x{name}c {out} {name}_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15"
            " ad=0.638 as=0.638 pd=4.98 ps=4.98",
            f"x{name}d {out} {name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15"
            " ad=0.29 as=0.29 pd=2.58 ps=2.58"]


class Protocol:
    """Source times of one first-edge decision, in reference periods from the first clock edge.

    launch_req rises a quarter period after rising edge 2, so launch rises after falling edge 2,
    E0 is rising edge 3 and E1 rising edge 4. The logic reads 16 periods after raising launch_req.
    """

    def __init__(self, period, start=0.0):
        self.period = period
        self.start = start
        self.request_rise = start + 2.25 * period
        self.edge_one = start + 4 * period
        self.read = self.request_rise + 16 * period
        self.request_fall = self.read + 0.1 * period
        self.fb_fall = start + 19 * period
        self.reset_check = start + 20.75 * period
        self.stop = start + 21 * period

    def samples(self):
        """Named times in the low phase of the clock from one period after E1 to the read."""
        times = [(f"s{n}", self.start + (n + 0.75) * self.period) for n in range(5, 18)]
        return times + [("read", self.read)]
