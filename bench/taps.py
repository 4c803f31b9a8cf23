#!/usr/bin/env python3
"""Tap spacing of the replica line at one mismatch sample's own lock code."""

import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock_search  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = lock_search.PERIOD
CYCLES = 6
# The bias moves for some 30 ns once the replica runs. That moves each spacing by under 0.5 ps but
# the last tap by about 5 ps, so the last-tap error printed is that of the first 12 ns.
TIMED_FROM = 3
STEP = 5e-12
TAPS = [f"v(r{tap})" for tap in range(9)]


def deck(env, point):
    vdd = env["vdd"]
    stop = CYCLES * PERIOD
    lines = ["replica line at the lock code", spice.includes(env, "line.spice"),
             "vdd vdd 0 {vdd}",
             f"vref src 0 {loop.pulse(PERIOD)}", "rref src refclk 50",
             f"vband0 band0 0 {(point.band & 1) * vdd}", f"vband1 band1 0 {(point.band >> 1) * vdd}"]
    lines += [f"vc{bit} c{bit} 0 {((point.code >> bit) & 1) * vdd}" for bit in range(7)]

    # main line empty, as between decisions
    lines += lock_search.shared_instances() + lock_search.main_line_instances("0", "vdd")
    lines += ["xrep ck vdd 0 c0 c1 c2 c3 c4 c5 c6 vbn vbp " + " ".join(f"r{tap}" for tap in range(9))
              + " vdd vdd vdd 0 line"]
    lines += [f"xrload{tap} r{tap} vdd vdd 0 tap_load" for tap in range(9)]
    lines += ["cw_ck ck 0 20f $ wire estimate"]

    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(TAPS) + " v(vbn)",
              f"tran {STEP / 2:.3e} {stop:.4e} 0 {STEP:.3e}",
              "meas tran vbn_start find v(vbn) at=0",
              "wrdata replica.txt " + " ".join(TAPS), ".endc", ".end"]
    return "\n".join(lines)


def main():
    wall = time.time()
    env = spice.environment()
    point = lock_search.search(env)
    search_wall = time.time() - wall

    result = spice.run(deck(env, point), env["dir"] / "replica", "replica", expect=["vbn_start"])
    lock_search.check_same_draw(env, result["vbn_start"])
    waves = measure.read_wrdata(env["dir"] / "replica" / "replica.txt", TAPS)
    edges = [measure.crossings(*waves[name], env["vdd"] / 2, "rise") for name in TAPS]
    start = TIMED_FROM * PERIOD
    spacing = measure.tap_spacing_error(edges, PERIOD, start)
    last_tap, _ = measure.static_error(edges[0], edges[8], PERIOD, start)

    print(f"band = {point.band}")
    print(f"lock_code = {point.code}")
    print(f"period_in_reach = {int(point.bracketed)}")
    print(f"main_first_edge_at_lock_ps = {point.delays[(point.band, point.code)] * 1e12:.1f}")
    print(f"replica_last_tap_error_ps = {last_tap * 1e12:.2f}")
    print(f"spacing_error_ps = {spacing * 1e12:.2f}")
    print(f"wall_search_s = {search_wall:.0f}")
    print(f"wall_replica_s = {time.time() - wall - search_wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"taps bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
