#!/usr/bin/env python3
"""Last-tap skew of four lane lines on one mismatch sample's broadcast code."""

import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock_search  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = lock_search.PERIOD
LANES = 4
CYCLES = 6
# the bias drift while it settles to the running lines is common to the four lanes, so the
# skew is timed before the bias has settled
TIMED_FROM = 3
STEP = 5e-12
LAST = [f"v(l{lane}t8)" for lane in range(LANES)]


def deck(env, point):
    vdd = env["vdd"]
    stop = CYCLES * PERIOD
    taps = " ".join(f"l{lane}t{tap}" for lane in range(LANES) for tap in range(9))
    lines = ["four lane lines at the broadcast code", spice.includes(env, "line.spice", "lanes.spice"),
             "vdd vdd 0 {vdd}",
             f"vref src 0 {loop.pulse(PERIOD)}", "rref src refclk 50",
             f"vband0 band0 0 {(point.band & 1) * vdd}", f"vband1 band1 0 {(point.band >> 1) * vdd}"]
    lines += [f"vc{bit} c{bit} 0 {((point.code >> bit) & 1) * vdd}" for bit in range(7)]

    # Lane 0 takes the main line's draws, since it follows the bias generator as the main line
    # does in the lock search. The skew depends only on the draws of the lanes against each other,
    # and leaving the main line out saves a fifth of the deck's 5 GB.
    lines += lock_search.shared_instances()
    lines += [f"xlanes ck c0 c1 c2 c3 c4 c5 c6 vbn vbp {taps} vdd vdd vdd vdd 0 lanes",
              "cw_ck ck 0 20f $ wire estimate"]

    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(LAST) + " v(vbn)",
              f"tran {STEP / 2:.3e} {stop:.4e} 0 {STEP:.3e}",
              "meas tran vbn_start find v(vbn) at=0",
              "wrdata lanes.txt " + " ".join(LAST), ".endc", ".end"]
    return "\n".join(lines)


def main():
    wall = time.time()
    env = spice.environment()
    point = lock_search.search(env)
    search_wall = time.time() - wall

    result = spice.run(deck(env, point), env["dir"] / "lanes", "lanes", expect=["vbn_start"])
    lock_search.check_same_draw(env, result["vbn_start"])
    waves = measure.read_wrdata(env["dir"] / "lanes" / "lanes.txt", LAST)
    edges = [measure.crossings(*waves[name], env["vdd"] / 2, "rise") for name in LAST]
    spread = measure.skew(edges, TIMED_FROM * PERIOD)

    print(f"band = {point.band}")
    print(f"lock_code = {point.code}")
    print(f"period_in_reach = {int(point.bracketed)}")
    print(f"main_first_edge_at_lock_ps = {point.delays[(point.band, point.code)] * 1e12:.1f}")
    print(f"last_tap_skew_ps = {spread * 1e12:.2f}")
    print(f"wall_search_s = {search_wall:.0f}")
    print(f"wall_lanes_s = {time.time() - wall - search_wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"lanes bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
