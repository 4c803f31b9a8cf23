"""The loop's first-edge rule on one mismatch sample's main line."""

import dataclasses
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402

PERIOD = loop.PERIOD
PROBE_CODE = loop.PROBE_CODE
TOP_CODE = 127

# the op solutions of two decks of one sample agree to about 1 uV when their draws match, and
# differ by tens of mV between samples
BIAS_MATCH = 1e-3


@dataclasses.dataclass
class LockPoint:
    band: int
    code: int
    bracketed: bool
    delays: dict


def band_rule(early):
    """Slowest band still early at the probe code, band 0 if none, from two probes.

    The bands are monotonic in delay, so the probe of band 2 halves the four bands and one more
    probe settles the choice.
    """
    if early(2):
        return 3 if early(3) else 2
    return 1 if early(1) else 0


def smallest_late(late, low=0, high=TOP_CODE):
    """Smallest code in [low, high] that reads late, by the logic's bisection.

    The middle is probed, an early result raises the low end past it and a late one lowers the
    high end to it, so 128 codes take seven probes. The high end itself is never probed: when no
    code reads late the result is the high end, and when every code reads late it is the low end.
    """
    while low < high:
        middle = (low + high) // 2
        if late(middle):
            high = middle
        else:
            low = middle + 1
    return low


def search(env, first_edge=None):
    """Band and lock code of this sample's main line, as the loop would find them.

    Every probe is one first-edge run of the loop bench's main-line deck. Code 127 is read with
    the first code probe, as the logic's band check reads it, so that the result says whether
    any code brackets one period. When none does, the code is where the search ends (0 when every
    code reads late, 127 when none does) and ``bracketed`` is false.
    """
    first_edge = first_edge or loop.first_edge_delays
    delays = {}
    count = [0]

    def measure(points):
        count[0] += 1
        result = first_edge(env, points, f"probe{count[0]}")
        for point in points:
            delay = result.get(point)
            if delay is None or math.isnan(delay) or delay <= 0:
                raise ValueError(f"first-edge run {count[0]}: no delay for band {point[0]} code {point[1]}")
            delays[point] = delay
        return result

    def early(band):
        measure([(band, PROBE_CODE)])
        return delays[(band, PROBE_CODE)] < PERIOD

    band = band_rule(early)

    def late(code):
        points = [(band, code)]
        if (band, TOP_CODE) not in delays:
            points.append((band, TOP_CODE))
        measure(points)
        return delays[(band, code)] >= PERIOD

    code = smallest_late(late)
    at = delays.get((band, code), math.inf)
    below = delays.get((band, code - 1), math.inf) if code > 0 else math.inf
    bracketed = at >= PERIOD and below < PERIOD
    return LockPoint(band, code, bracketed, delays)


def shared_instances():
    """Reference buffer and bias generator, first in every deck of a sample.

    ngspice draws mismatch instance by instance in the order of the deck, so a deck that starts
    with the lock search's first instances gives them the draws they had there.
    """
    return ["xbuf refclk ck vdd 0 ref_buf",
            "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen"]


def main_line_instances(launch, once):
    """The main line with its tap loads, next in the lock search's order.

    A line placed right after the bias generator would copy the main line's draws exactly, so a
    deck whose line must differ from the main line puts these instances in front of it.
    """
    lines = [f"xline ck {launch} {once} c0 c1 c2 c3 c4 c5 c6 vbn vbp"
             " m0 m1 m2 m3 m4 m5 m6 m7 m8 vdd vdd vdd 0 line"]
    lines += [f"xload{tap} m{tap} vdd vdd 0 tap_load" for tap in range(9)]
    return lines


def operating_bias(log):
    """vbn of the last initial transient solution printed in an ngspice log."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    tables = path.read_text().split("Initial Transient Solution")
    if len(tables) < 2:
        raise ValueError(f"{path}: no initial transient solution")
    match = re.search(r"^\s*vbn\s+(\S+)\s*$", tables[-1], re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no vbn in the last initial transient solution")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ValueError(f"{path}: vbn is not a number: {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: vbn is not finite")
    return value


def last_probe_log(env):
    logs = sorted((env["dir"] / "line").glob("probe*.log"), key=lambda path: int(path.stem[5:]))
    if not logs:
        raise ValueError("the lock search left no log")
    return logs[-1]


def check_same_draw(env, vbn_start):
    """Fail when a deck's bias generator drew other mismatch than in the lock search."""
    searched = operating_bias(last_probe_log(env))
    if not abs(vbn_start - searched) < BIAS_MATCH:
        raise ValueError(f"vbn at the start is {vbn_start:.6f} V against {searched:.6f} V in the lock search: "
                         "the deck does not share the lock search's mismatch")
