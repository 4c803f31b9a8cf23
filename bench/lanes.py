#!/usr/bin/env python3
import argparse
import pathlib
import resource
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock_search  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = lock_search.PERIOD
LANES = 4
CYCLES = 4
# the first cycle leaves lines that stood still, and the later bias drift is common to the four
# lanes, so the skew is timed from the second cycle
TIMED_FROM = 2
STEP = 5e-12
LAST = [f"v(l{lane}t8)" for lane in range(LANES)]


def deck(env, point, input_stages=False):
    vdd = env["vdd"]
    stop = CYCLES * PERIOD
    taps = " ".join(f"l{lane}t{tap}" for lane in range(LANES) for tap in range(9))
    lines = ["four lane lines at the broadcast code", spice.includes(env, "line.spice", "lanes.spice"),
             "vdd vdd 0 {vdd}",
             f"vref src 0 {loop.pulse(PERIOD)}", "rref src refclk 50",
             f"vband0 band0 0 {(point.band & 1) * vdd}", f"vband1 band1 0 {(point.band >> 1) * vdd}"]
    lines += [f"vc{bit} c{bit} 0 {((point.code >> bit) & 1) * vdd}" for bit in range(7)]

    # Lane 0 comes right after the bias generator, so it takes the main line's draws of the lock
    # search. The skew depends only on the lanes' draws against each other.
    lines += lock_search.shared_instances()
    lines += [f"xlanes ck c0 c1 c2 c3 c4 c5 c6 vbn vbp {taps} vdd vdd vdd vdd 0 lanes",
              "cw_ck ck 0 20f $ wire estimate"]

    # input stages of taps 0 to 7 for the check of their load, placed last so that the lanes keep
    # their draws
    if input_stages:
        lines += [f"xs{lane}_{tap} l{lane}t{tap} 0 0 s{lane}_{tap}p s{lane}_{tap}n vdd 0 in_stage"
                  for lane in range(LANES) for tap in range(8)]

    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(LAST) + " v(vbn)",
              f"tran {STEP / 2:.3e} {stop:.4e} 0 {STEP:.3e}",
              "meas tran vbn_start find v(vbn) at=0",
              "wrdata lanes.txt " + " ".join(LAST), ".endc", ".end"]
    return "\n".join(lines)


def last_tap_edges(env, point, name, input_stages=False):
    folder = env["dir"] / name
    result = spice.run(deck(env, point, input_stages), folder, "lanes", expect=["vbn_start"])
    lock_search.check_same_draw(env, result["vbn_start"])
    waves = measure.read_wrdata(folder / "lanes.txt", LAST)
    return [measure.crossings(*waves[vector], env["vdd"] / 2, "rise") for vector in LAST]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--input-stages", action="store_true",
                        help="run the lanes again with the input stages of taps 0 to 7 and print how far tap 8 moves")
    arguments = parser.parse_args()

    wall = time.time()
    env = spice.environment()
    point = lock_search.search(env)
    search_wall = time.time() - wall

    start = TIMED_FROM * PERIOD
    edges = last_tap_edges(env, point, "lanes")
    spread = measure.skew(edges, start)
    lanes_wall = time.time() - wall - search_wall

    print(f"band = {point.band}")
    print(f"lock_code = {point.code}")
    print(f"period_in_reach = {int(point.bracketed)}")
    print(f"main_first_edge_at_lock_ps = {point.delays[(point.band, point.code)] * 1e12:.1f}")
    print(f"last_tap_skew_ps = {spread * 1e12:.2f}")
    for lane, lane_edges in enumerate(edges):
        print(f"lane{lane}_first_timed_edge_ps = {lane_edges[lane_edges >= start][0] * 1e12:.2f}")

    if arguments.input_stages:
        loaded = last_tap_edges(env, point, "lanes_input_stages", input_stages=True)
        move = max(measure.edge_shift(plain, full, PERIOD, start) for plain, full in zip(edges, loaded))
        print(f"input_stage_skew_ps = {measure.skew(loaded, start) * 1e12:.2f}")
        print(f"input_stage_tap8_move_ps = {move * 1e12:.4f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_search_s = {search_wall:.0f}")
    print(f"wall_lanes_s = {lanes_wall:.0f}")
    print(f"processor_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"peak_memory_mb = {children.ru_maxrss / 1024:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"lanes bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
