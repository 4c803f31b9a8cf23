#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import scenarios  # noqa: E402
from delay_table import TapTables  # noqa: E402
from dll_model import Dll, Parameters  # noqa: E402

FIRST_SEED = 5001
FIND_SEED = 5000


def corner_temperature(header):
    """The corner's temperature from the .temp card of a model bench run's header."""
    found = re.findall(r"^\.temp\s+(\S+)", pathlib.Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{header}: {len(found)} .temp cards, not one")
    return float(found[0])


def offsets(step_ps, points):
    """Periods from one code step below the lock code's delay to one above, in points per step."""
    return [step_ps * index / points for index in range(-points, points + 1)]


def run(job):
    tables_path, temperature, offset, seed = job
    setting = scenarios.Setting(TapTables.from_csv(tables_path), Dll, Parameters(), temperature)
    return offset, seed, scenarios.replica_boundary(setting, offset, seed)


def main():
    parser = argparse.ArgumentParser(description="replica still across the lock code's step, model bench tables")
    parser.add_argument("folder", help="a model bench run folder, with first_edge_tables.csv and header.spice")
    parser.add_argument("--points", type=int, default=10, help="periods per code step, each way")
    parser.add_argument("--seeds", type=int, default=32)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.folder)
    tables_path = folder / "first_edge_tables.csv"
    tables = TapTables.from_csv(tables_path)
    temperature = corner_temperature(folder / "header.spice")

    # the lock code at the nominal frequency sets the step that the periods cover
    setting = scenarios.Setting(tables, Dll, Parameters(), temperature)
    dll = setting.dll(setting.environment(1 / scenarios.RAMP_FREQUENCY, seed=FIND_SEED, line_noise_ps=0.0),
                      seed=FIND_SEED)
    if scenarios.run_to_lock(dll) is None:
        raise ValueError("no lock at 500 MHz")
    found = scenarios.hand_off(dll)
    band, code = found.band, found.code_rep
    step = tables.tap8(band, code + 1, temperature) - tables.tap8(band, code, temperature)

    jobs = [(tables_path, temperature, offset, FIRST_SEED + arguments.seeds * index + run_index)
            for index, offset in enumerate(offsets(step, arguments.points)) for run_index in range(arguments.seeds)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(run, jobs, chunksize=4))
    if any(value["changes"] is None for _, _, value in results):
        raise ValueError("a run did not lock")

    print(f"# source: the model on first-edge tables from {tables_path}, {temperature:g} C, "
          f"2 ps rms reference jitter alone")
    print(f"sweep_band = {band}")
    print(f"sweep_code = {code}")
    print(f"sweep_step_ps = {step:.2f}")
    print(f"sweep_runs = {len(results)}")
    print(f"sweep_changes = {sum(value['changes'] for _, _, value in results)}")
    print(f"sweep_moved_runs = {sum(value['changes'] > 0 for _, _, value in results)}")
    held = sorted(value["margin"] for _, _, value in results if not value["changes"])
    if not held:
        raise ValueError("the replica moved in every run")
    print(f"sweep_hold_margin_least_codes = {held[0]:.3f}")
    print(f"sweep_hold_margin_median_codes = {held[len(held) // 2]:.3f}")
    print(f"sweep_held_under_0p3_codes = {sum(margin < 0.3 for margin in held)}")
    for offset in sorted({offset for offset, _, _ in results}):
        runs = [(seed, value) for at, seed, value in results if at == offset]
        moved = [f"seed {seed} (lock on {value['replica_code']})" for seed, value in runs if value["changes"]]
        print(f"# {offset:+7.2f} ps: moved in {len(moved)} of {len(runs)}{': ' + ', '.join(moved) if moved else ''}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as failure:
        print(f"replica sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
