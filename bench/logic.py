#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from delay_table import synthetic  # noqa: E402
from dll_model import (BAND, CHECK, CONTROL_ADDRESS, HIGH_ADDRESS, LOCKING, OOR_WAIT, RESET,  # noqa: E402
                       STATUS_ADDRESS, TRACKING, TRACKING_ADDRESS, Dll, Parameters, TableEnvironment, lock_code,
                       pick_band)

PCLK_HZ = 100e6
FORCED_BAND = 3

# host writes of the host case: (pclk edge, address, data)
HOST_WRITES = (
    (1700, STATUS_ADDRESS, 0x2),
    (2000, TRACKING_ADDRESS, 5 | 2 << 4 | 2 << 8),
    (3000, CONTROL_ADDRESS, 0x3),
    (4000, CONTROL_ADDRESS, 0x1 | 1 << 7 | 20 << 8),
    (5000, CONTROL_ADDRESS, 0x1),
    (6500, CONTROL_ADDRESS, 0x0),
    (7000, CONTROL_ADDRESS, 0x1),
    (7600, HIGH_ADDRESS, 2000 | 3000 << 16),
)


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    environment: object
    cycles: int
    parameters: Parameters = field(default_factory=Parameters)
    writes: tuple = ()
    seed: int = 1


class StoppedClock:
    """A reference that stops for a while: clk_logic makes one long cycle, decisions see the nominal period."""

    def __init__(self, inner, stop_s, length_s):
        self.inner = inner
        self.stop_s = stop_s
        self.length_s = length_s
        self.pclk_hz = inner.pclk_hz

    def period(self, time_s):
        if self.stop_s <= time_s < self.stop_s + 20e-9:
            return self.length_s / 8
        return self.inner.period(time_s)

    def early(self, band, code, time_s):
        return self.inner.early(band, code, time_s)


class EarlyCoarseTaps:
    """Taps 5 to 7 read early at every launch, so the coarse lock picks the top segment above the lock point."""

    def __init__(self, inner):
        self.inner = inner
        self.table = inner.table
        self.frequency = inner.frequency
        self.pclk_hz = inner.pclk_hz

    def period(self, time_s):
        return self.inner.period(time_s)

    def early(self, band, code, time_s):
        return (True, True, True, self.inner.early(band, code, time_s)[3])


def pack(cycle):
    return (cycle.code_main | cycle.code_rep << 7 | cycle.band << 14 | cycle.state << 16
            | cycle.launch_req << 20 | cycle.rep_req << 21 | cycle.bias_en << 22 | cycle.lock << 23
            | cycle.lol << 24 | cycle.oor_hi << 25 | cycle.oor_lo << 26)


def ramp(start_hz, end_hz, from_s, to_s):
    def frequency(time_s):
        share = min(max((time_s - from_s) / (to_s - from_s), 0.0), 1.0)
        return start_hz + share * (end_hz - start_hz)
    return frequency


def cases():
    table = synthetic()
    on_boundary = 1e12 / table(1, 63)
    return [
        Case("lock_500", TableEnvironment(table, 500e6, 11, pclk_hz=PCLK_HZ), 1200),
        Case("preset_500", TableEnvironment(table, 500e6, 12, pclk_hz=PCLK_HZ), 600,
             Parameters(preset=(1, 66))),
        Case("drift", TableEnvironment(table, ramp(500e6, 510e6, 4e-6, 44e-6), 13, pclk_hz=PCLK_HZ), 4000),
        Case("dither", TableEnvironment(table, on_boundary, 14, pclk_hz=PCLK_HZ), 4000),
        Case("outside_650", TableEnvironment(table, 650e6, 15, pclk_hz=PCLK_HZ), 9000),
        Case("open_650", TableEnvironment(table, 650e6, 16, pclk_hz=PCLK_HZ), 9000,
             Parameters(monitor_open=True), ((CONTROL_ADDRESS, 0x5),)),
        Case("no_band", TableEnvironment(synthetic(base=2100.0), 500e6, 17, pclk_hz=PCLK_HZ), 3000),
        Case("clock_stop", StoppedClock(TableEnvironment(table, 500e6, 18, pclk_hz=PCLK_HZ), 6.4e-6, 5e-6), 1200),
        Case("lol_step", TableEnvironment(table, lambda time_s: 500e6 if time_s < 8e-6 else 560e6, 20,
                                          pclk_hz=PCLK_HZ), 2000,
             Parameters(lol_rounds=2), ((TRACKING_ADDRESS, 4 | 3 << 4 | 2 << 8),)),
        Case("host", StoppedClock(TableEnvironment(table, 500e6, 19, pclk_hz=PCLK_HZ), 6.4e-6, 5e-6), 5400,
             Parameters(writes=HOST_WRITES)),
        Case("reach_380", TableEnvironment(synthetic(base=1000.0), 380e6, 21, pclk_hz=PCLK_HZ), 5000),
        Case("monitor_390", TableEnvironment(table, 390e6, 22, pclk_hz=PCLK_HZ), 5000),
        Case("band3_402", TableEnvironment(table, 402e6, 23, pclk_hz=PCLK_HZ), 1200),
        Case("band2_430", TableEnvironment(table, 430e6, 24, pclk_hz=PCLK_HZ), 1200),
        Case("far_segment", EarlyCoarseTaps(TableEnvironment(table, 500e6, 26, pclk_hz=PCLK_HZ)), 1200),
        Case("forced_band", TableEnvironment(table, 500e6, 25, pclk_hz=PCLK_HZ), 1200,
             Parameters(force_band=FORCED_BAND), ((CONTROL_ADDRESS, 0x1 | 1 << 4 | FORCED_BAND << 5),)),
    ]


# what each case must show on the model

def first(cycles, test):
    return next((c.index for c in cycles if test(c)), None)


def judge(case, cycles):
    table = case.environment.inner.table if isinstance(case.environment, StoppedClock) else case.environment.table
    end = cycles[-1]
    locked_at = first(cycles, lambda c: c.lock)
    misses = []

    def expect(condition, message):
        if not condition:
            misses.append(message)

    if case.name in ("lock_500", "preset_500", "drift", "dither", "open_650", "band3_402", "band2_430",
                     "far_segment"):
        frequency = case.environment.frequency(end.time_s)
        band = case.parameters.preset[0] if case.parameters.preset else pick_band(table, frequency)
        expect(locked_at is not None, "no lock")
        expect(end.lock and not end.lol and not end.oor_hi and not end.oor_lo, "not locked at the end, or a flag")
        expect(end.band == band, f"band {end.band}, not {band}")
        target = lock_code(table, band, frequency)
        expect(abs(end.code_rep - target) <= 1, f"code_rep {end.code_rep}, lock code {target}")
        if locked_at is not None:
            expect(all(c.lock for c in cycles[locked_at - 1:]), "lock dropped")

    if case.name == "drift" and locked_at is not None:
        expect(abs(cycles[locked_at + 8].code_rep - end.code_rep) >= 2, "code_rep did not follow the drift")

    if case.name == "dither" and locked_at is not None:
        settled = cycles[locked_at + 16:]
        moves = sum(a.code_rep != b.code_rep for a, b in zip(settled, settled[1:]))
        codes = {c.code_main for c in settled if c.state == 4 and c.launch_req}
        expect(moves == 0, f"code_rep moved {moves} times on a code boundary")
        expect(len(codes) > 4, "the main code did not dither")

    if case.name == "outside_650":
        flagged = first(cycles, lambda c: c.oor_hi)
        expect(flagged is not None and end.oor_hi and not end.lock, "no oor_hi at 650 MHz, or lock")
        if flagged is not None:
            expect(not any(c.lock for c in cycles[flagged - 1:]), "lock while oor_hi")
            expect(any(c.state == OOR_WAIT for c in cycles[flagged - 1:]), "no retry wait")

    if case.name == "no_band":
        starts = sum(a.state != BAND and b.state == BAND for a, b in zip(cycles, cycles[1:]))
        expect(locked_at is None and end.oor_hi, "lock, or no oor_hi, where no band brackets the period")
        expect(starts >= 2, "the band search was not retried")

    if case.name == "clock_stop":
        lost = first(cycles, lambda c: c.lol)
        expect(locked_at is not None and lost is not None and lost > locked_at, "no loss of lock after the stop")
        expect(end.lock and end.lol, "no lock again after the stop, or the sticky bit cleared")

    if case.name == "lol_step":
        lost = first(cycles, lambda c: c.lol)
        expect(locked_at is not None and lost is not None and 8e-6 < cycles[lost - 1].time_s < 9e-6,
               "no loss of lock within 1 us of the 12 % step")
        expect(end.lock and end.lol and end.band == pick_band(table, 560e6), "no lock again in the new band")

    if case.name == "band3_402":
        expect(end.band == 3, f"band {end.band} kept at 402 MHz, not band 3")

    if case.name == "band2_430":
        probed = {c.band for c in cycles if c.state == BAND and c.launch_req}
        expect(end.band == 2 and probed == {2, 3}, f"band {end.band} kept after probes of {sorted(probed)}, "
                                                    "not band 2 after bands 2 and 3")

    if case.name == "reach_380":
        flagged = first(cycles, lambda c: c.oor_lo)
        expect(flagged is not None and flagged < first(cycles, lambda c: c.time_s > 40e-6),
               "no oor_lo from the reach check before the monitor's first verdict")
        expect(not any(c.oor_hi for c in cycles), "oor_hi where the line falls short of the period")
        expect(locked_at is None and end.oor_lo, "lock, or no oor_lo at the end")
        starts = sum(a.state != BAND and b.state == BAND for a, b in zip(cycles, cycles[1:]))
        expect(starts >= 2, "the band search was not retried")

    if case.name == "monitor_390":
        flagged = first(cycles, lambda c: c.oor_lo)
        expect(locked_at is not None and flagged is not None and flagged > locked_at,
               "no lock before the monitor's verdict, or no oor_lo from the monitor")
        if flagged is not None:
            expect(2 * 40.96e-6 < cycles[flagged - 1].time_s < 2 * 40.96e-6 + 1e-6,
                   "oor_lo not at the end of the second monitor window")
            expect(not any(c.lock for c in cycles[flagged - 1:]), "lock while oor_lo")
        expect(not any(c.oor_hi for c in cycles) and end.oor_lo, "oor_hi at 390 MHz, or no oor_lo at the end")

    if case.name == "forced_band":
        expect(not any(c.state == BAND for c in cycles), "band probes with a forced band")
        expect(all(c.band == FORCED_BAND for c in cycles if c.state in (CHECK, LOCKING, TRACKING)),
               f"a band other than the forced band {FORCED_BAND} in use")
        target = lock_code(table, FORCED_BAND, 500e6)
        expect(locked_at is not None and end.lock and abs(end.code_rep - target) <= 1,
               f"no lock in band {FORCED_BAND}, or code_rep {end.code_rep} against {target}")

    if case.name == "host":
        def at(time_s):
            return next(c for c in cycles if c.time_s >= time_s)

        expect(at(16.9e-6).lol and at(16.9e-6).lock, "no loss of lock after the stop, or no lock again")
        expect(not at(17.2e-6).lol, "lol not cleared by the write")
        restarted = [c for c in cycles if 30e-6 <= c.time_s < 30.3e-6]
        expect(any(c.state == BAND for c in restarted), "no band search after the restart write")
        expect(at(49e-6).code_rep == 20 and at(49e-6).lock, "code_rep not forced to 20")
        # released from below, the replica stops at the lower edge of its hold, one code under the lock code
        expect(at(64e-6).code_rep == end.code_rep and 0 <= lock_code(table, 1, 500e6) - end.code_rep <= 1,
               "code_rep did not return")
        expect(at(66e-6).state == RESET and not at(66e-6).bias_en, "not disabled")
        expect(at(80e-6).lock, "no lock after enable")
        expect(end.oor_hi and not end.lock, "no oor_hi after the lower monitor limit")

    return misses


# case files for the replay

def write_case(case, folder):
    dll = Dll(case.environment, case.seed, case.parameters)
    cycles = [dll.step() for _ in range(case.cycles)]
    edges = [0, 4 * dll.reference_ps(0)]
    for period in dll.periods_ps:
        edges.append(edges[-1] + period)

    folder.mkdir(parents=True, exist_ok=True)
    preset = case.parameters.preset
    preset_word = (1 << 9 | preset[0] << 7 | preset[1]) if preset else 0
    header = [case.cycles, dll.pclk_ps, len(dll.answers), preset_word, len(case.writes)]
    for address, data in case.writes:
        header += [address, data]
    header.append(len(case.parameters.writes))
    for edge, address, data in case.parameters.writes:
        header += [edge, address, data]
    (folder / "header.mem").write_text("\n".join(f"{word:x}" for word in header) + "\n")
    (folder / "edges.mem").write_text("\n".join(f"{edge:x}" for edge in edges) + "\n")
    (folder / "answers.mem").write_text(
        "\n".join(f"{sum(bool(e) << k for k, e in enumerate(answer)):x}" for answer in dll.answers) + "\n")
    (folder / "expected.mem").write_text("\n".join(f"{pack(c):07x}" for c in cycles) + "\n")
    return cycles


# simulation

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def execute(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with (folder / log).open("a") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} failed: {(result.stderr or result.stdout).strip()[:400]}")
    return result.stdout


def compile_bench(top, folder):
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    image = folder / f"{top}.vvp"
    execute([tool("iverilog"), "-g2012", "-o", str(image), "-s", top, *sources,
             str(ROOT / "tests" / "rtl" / f"{top}.sv")], folder, f"{top}.log")
    return image


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if not match:
        raise BenchError(f"no '{name}' in the bench's output")
    return int(match.group(1))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    reset_image = compile_bench("reset_tb", folder)
    unknown = figure(execute([tool("vvp"), "-n", str(reset_image)], folder, "reset_tb.log"), "unknown_outputs")

    image = compile_bench("logic_tb", folder)
    failures = 0
    cycles_run = 0
    for case in cases():
        case_folder = folder / case.name
        cycles = write_case(case, case_folder)
        misses = judge(case, cycles)
        output = execute([tool("vvp"), "-n", str(image), f"+case={case_folder}"], folder, "logic_tb.log")
        if figure(output, "cycles") != case.cycles:
            raise BenchError(f"{case.name}: the replay stopped early")
        mismatches = figure(output, "mismatches")
        protocol = figure(output, "protocol_errors")
        if not case.parameters.writes and figure(output, "reads") == 0:
            misses.append("no register reads")
        failures += len(misses) + mismatches + protocol
        cycles_run += case.cycles
        locked = first(cycles, lambda c: c.lock)
        print(f"{case.name}: {case.cycles} cycles, lock at {locked}, band {cycles[-1].band}, "
              f"code_rep {cycles[-1].code_rep}, rtl mismatches {mismatches}, protocol errors {protocol}, "
              f"model misses {misses or 'none'}")

    print(f"cases = {len(cases())}")
    print(f"cycles = {cycles_run}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
