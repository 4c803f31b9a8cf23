#!/usr/bin/env python3
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock_search  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = lock_search.PERIOD
CYCLES = 4
# The first cycle leaves a line that stood still and is a few ps off. The bias then keeps moving
# with the replica's activity for some tens of ns, so the last-tap error is that of cycles 2 and 3,
# not of a settled bias.
TIMED_FROM = 2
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

    # The empty main line stays in front of the replica so that the replica draws mismatch of its
    # own. Its tap loads do not switch and are left out.
    lines += lock_search.shared_instances() + lock_search.main_line_instances("0", "vdd")[:1]
    lines += ["xrep ck vdd 0 c0 c1 c2 c3 c4 c5 c6 vbn vbp " + " ".join(f"r{tap}" for tap in range(9))
              + " vdd vdd vdd 0 line"]
    lines += [f"xrload{tap} r{tap} vdd vdd 0 tap_load" for tap in range(9)]
    lines += ["cw_ck ck 0 20f $ wire estimate"]

    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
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
    spacings = measure.tap_spacings(edges, PERIOD, start)
    spacing = measure.tap_spacing_error(edges, PERIOD, start)
    worst_pair = int(np.argmax(np.max(np.abs(spacings - PERIOD / 8), axis=0)))
    last_tap, _ = measure.static_error(edges[0], edges[8], PERIOD, start)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"band = {point.band}")
    print(f"lock_code = {point.code}")
    print(f"period_in_reach = {int(point.bracketed)}")
    print(f"main_first_edge_at_lock_ps = {point.delays[(point.band, point.code)] * 1e12:.1f}")
    print(f"replica_last_tap_error_ps = {last_tap * 1e12:.2f}")
    print(f"spacing_error_ps = {spacing * 1e12:.2f}")
    print(f"worst_pair_from_tap = {worst_pair}")
    for pair, mean in enumerate(np.mean(spacings, axis=0)):
        print(f"spacing_{pair}_{pair + 1}_ps = {mean * 1e12:.2f}")
    print(f"wall_search_s = {search_wall:.0f}")
    print(f"wall_replica_s = {time.time() - wall - search_wall:.0f}")
    print(f"processor_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"peak_memory_mb = {children.ru_maxrss / 1024:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"taps bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
