"""The loop's first-edge rule on one mismatch sample's main line."""

import dataclasses
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402

PERIOD = loop.PERIOD

# the op solutions of two decks of one sample agree to about 1 uV when their draws match, and
# differ by tens of mV between samples
BIAS_MATCH = 1e-3


@dataclasses.dataclass
class LockPoint:
    band: int
    code: int
    bracketed: bool
    delays: dict


def search(env):
    """Band and lock code of this sample's main line, by the loop bench's own first-edge search.

    When no code brackets one period the code is where the search ends (0 when every code reads
    late, 127 when none does) and ``bracketed`` is false.
    """
    band, code, near, bracketed, _ = loop.lock_point(env)
    return LockPoint(band, code, bracketed, {(band, probe): delay for probe, delay in near.items()})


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


def search_log(env):
    path = env["dir"] / "line" / "search.log"
    if not path.is_file():
        raise ValueError("the lock search left no log")
    return path


def check_same_draw(env, vbn_start):
    """Fail when a deck's bias generator drew other mismatch than in the lock search."""
    searched = operating_bias(search_log(env))
    if not abs(vbn_start - searched) < BIAS_MATCH:
        raise ValueError(f"vbn at the start is {vbn_start:.6f} V against {searched:.6f} V in the lock search: "
                         "the deck does not share the lock search's mismatch")
