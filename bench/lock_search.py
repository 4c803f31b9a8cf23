import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1 / FREQUENCY
BANDS = 4
CODES = 128
PROBE_CODE = 54
PREDICTIONS = 2
FIRST_EDGE = 0.1e-9
# a tap 8 that has not risen by then reads late and gives no delay
RUN_PERIODS = 4
AGREEMENT = 0.1e-12
POLL_S = 0.2

# the op solutions of two decks of one sample agree to about 1 uV when their draws match, and
# differ by tens of mV between samples
BIAS_MATCH = 1e-3


@dataclasses.dataclass
class LockPoint:
    band: int
    code: int
    bracketed: bool
    delays: dict
    runs: list = dataclasses.field(default_factory=list)
    processor: float = 0.0

    def band_delays(self):
        return {code: delay for (band, code), delay in self.delays.items() if band == self.band}


def pulse(period):
    return f"pulse(0 {{vdd}} {FIRST_EDGE:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})"


def early(delay):
    return delay < PERIOD


# search

class Runs:
    """First-edge delays by band and code, each made once and kept in the order made."""

    def __init__(self, first_edge):
        self.first_edge = first_edge
        self.delays = {}
        self.order = []

    def __call__(self, band, code):
        if band not in range(BANDS) or code not in range(CODES):
            raise ValueError(f"band {band}, code {code} out of range")
        if (band, code) not in self.delays:
            delay = float(self.first_edge(band, code))
            if math.isnan(delay) or delay <= 0:
                raise ValueError(f"band {band}, code {code}: first-edge delay {delay!r}")
            self.delays[(band, code)] = delay
            self.order.append((band, code))
        return self.delays[(band, code)]

    def band(self, band):
        return {code: delay for (run_band, code), delay in self.delays.items() if run_band == band}


def pick_band(runs):
    """The logic's two probes: band 2, then band 3 or band 1, and the band below if that is late."""
    band = 3 if early(runs(2, PROBE_CODE)) else 1
    return band if early(runs(band, PROBE_CODE)) else band - 1


def bounds(delays):
    """The smallest late code run, and the largest early code run below it."""
    late = [code for code, delay in delays.items() if not early(delay)]
    if not late:
        raise ValueError("no late code run in the band")
    high = min(late)
    below = [code for code, delay in delays.items() if early(delay) and code < high]
    if not below:
        raise ValueError(f"no early code run below code {high}")
    return max(below), high


def monotonic(delays):
    values = [delays[code] for code in sorted(delays)]
    return all(lower < upper for lower, upper in zip(values, values[1:]))


def predict(delays, low, high):
    """The smallest late code on a straight line between the runs at low and high, or None."""
    if not math.isfinite(delays[high]):
        return None
    share = (PERIOD - delays[low]) / (delays[high] - delays[low])
    return min(high, max(low + 1, math.ceil(low + share * (high - low))))


def lock_code(runs, band):
    """Smallest late code of the band, and whether the code below it reads early."""
    far = CODES - 1 if early(runs(band, PROBE_CODE)) else 0
    end = runs(band, far)
    if far == CODES - 1 and early(end):
        return CODES - 1, False
    if far == 0 and not early(end):
        return 0, False

    # predicted code late and the code below early, or a tighter bound for the next prediction
    for _ in range(PREDICTIONS):
        delays = runs.band(band)
        low, high = bounds(delays)
        code = predict(delays, low, high) if high - low > 1 and monotonic(delays) else None
        if code is None:
            break
        if not early(runs(band, code)):
            runs(band, code - 1)

    # bisection inside the bound
    while True:
        low, high = bounds(runs.band(band))
        if high - low == 1:
            return high, True
        runs(band, (low + high) // 2)


def find_lock(first_edge):
    runs = Runs(first_edge)
    band = pick_band(runs)
    code, bracketed = lock_code(runs, band)
    finite = {key: delay for key, delay in runs.delays.items() if math.isfinite(delay)}
    return LockPoint(band, code, bracketed, finite, [(*key, runs.delays[key]) for key in runs.order])


# first-edge runs on transistors

def search_deck(env):
    """The main line alone; its runs come one at a time on the pipe."""
    reference, bias = shared_instances()
    lines = ["main line first edge search", spice.includes(env, "line.spice", "core.spice"),
             "vdd vdd 0 {vdd}",
             f"vref src 0 {pulse(PERIOD)}", "rref src refclk 50", reference,
             "vband0 band0 0 0", "vband1 band1 0 0", bias]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(7)]

    # once rises after the operating point and well before the first clock edge, so the input
    # stage starts with nothing passed
    lines += ["vonce once 0 pwl(0 0 10p {vdd})"]
    lines += main_line_instances("vdd", "once", "t")
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set noaskquit",
              "set wr_singlescale", "set wr_vecnames", ".endc", ".end"]
    return "\n".join(lines)


def run_commands(vdd, band, code, index):
    half = vdd / 2
    stop = FIRST_EDGE + RUN_PERIODS * PERIOD
    lines = [f"alter vband{bit} dc={((band >> bit) & 1) * vdd}" for bit in range(2)]
    lines += [f"alter vc{bit} dc={((code >> bit) & 1) * vdd}" for bit in range(7)]
    lines += ["save v(t0) v(t8)",
              f"stop when v(t8) > {half}",
              f"tran 2p {stop:.4e} 0 10p",
              f"meas tran first when v(t0)={half} rise=1",
              f"meas tran last when v(t8)={half} rise=1",
              f"wrdata edge{index} v(t0) v(t8)",
              "destroy all", "delete all"]
    return lines


def check_log(text, source):
    for line in text.splitlines():
        # the measure of tap 8 fails when a run ends at its limit
        if re.search(r"measure\s+last\s", line):
            continue
        if spice.FATAL.search(line) and not spice.HARMLESS.search(line):
            raise spice.SimulationError(f"{source}: {line.strip()}")


def run_delay(waveforms, log, vdd):
    """Tap 8 minus tap 0 from a run's waveforms, inf if tap 8 never rose, checked against the log."""
    check_log(log, waveforms)
    measures = spice.parse_measures(log)
    waves = measure.read_wrdata(waveforms, ["v(t0)", "v(t8)"])
    first = measure.crossings(*waves["v(t0)"], vdd / 2, "rise")
    last = measure.crossings(*waves["v(t8)"], vdd / 2, "rise")
    if first.size == 0 or "first" not in measures:
        raise spice.SimulationError(f"{waveforms}: tap 0 never rose")
    if abs(first[0] - measures["first"]) > AGREEMENT:
        raise spice.SimulationError(f"{waveforms}: tap 0 at {first[0]:.6e} s, "
                                    f"ngspice measured {measures['first']:.6e} s")
    if last.size == 0 and "last" not in measures:
        return math.inf
    if last.size == 0 or "last" not in measures or abs(last[0] - measures["last"]) > AGREEMENT:
        read = f"{last[0]:.6e} s" if last.size else "none"
        raise spice.SimulationError(f"{waveforms}: tap 8 at {read}, ngspice measured {measures.get('last')}")
    return last[0] - first[0]


class Session:
    """One ngspice process that expands its deck once and takes commands on a pipe."""

    def __init__(self, deck_text, folder, name):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck_text)
        spice.write_spiceinit(self.folder)
        self.log = self.folder / f"{name}.log"
        self.batches = 0
        with self.log.open("w") as log:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
                                            stdin=subprocess.PIPE, stdout=log, stderr=subprocess.STDOUT)

    def send(self, commands):
        """Run commands and return what ngspice printed for them."""
        marker = f"batch_done {self.batches}"
        self.batches += 1
        start = self.log.stat().st_size
        self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        pattern = re.compile(rf"^{marker}$", re.MULTILINE)
        while True:
            with self.log.open("rb") as log:
                log.seek(start)
                text = log.read().decode(errors="replace")
            found = pattern.search(text)
            if found:
                return text[:found.start()]
            if self.process.poll() is not None:
                raise spice.SimulationError(f"ngspice exited with {self.process.returncode} during a run; "
                                            f"see {self.log}")
            time.sleep(POLL_S)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.processor = usage.ru_utime + usage.ru_stime
        if self.process.returncode != 0:
            raise spice.SimulationError(f"ngspice exited with {self.process.returncode}; see {self.log}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        return False


def search(env):
    """Band and lock code of the main line by the logic's rule, from first-edge runs on transistors.

    When no code brackets one period the code is 127 (every code early) or 0 (every code late)
    and ``bracketed`` is false.
    """
    folder = env["dir"] / "line"
    for old in folder.glob("edge*"):
        old.unlink()
    with Session(search_deck(env), folder, "search") as session:
        def first_edge(band, code):
            index = session.batches
            log = session.send(run_commands(env["vdd"], band, code, index))
            return run_delay(folder / f"edge{index}", log, env["vdd"])

        point = find_lock(first_edge)
        session.close()
    check_log(session.log.read_text(), session.log)
    point.processor = session.processor

    (env["dir"] / "line_table.csv").write_text(
        "band,code,delay_ps\n" + "".join(f"{band},{code},{delay * 1e12:.3f}\n"
                                         for (band, code), delay in sorted(point.delays.items())))
    for number, (band, code, delay) in enumerate(point.runs, start=1):
        read = f"{delay * 1e12:.1f} ps" if math.isfinite(delay) else "tap 8 never rose"
        print(f"# line run {number}: band {band}, code {code}, {read}, {'early' if early(delay) else 'late'}")
    return point


# same mismatch draws in every deck of a sample

def shared_instances():
    """Reference buffer and bias generator, first in every deck of a sample.

    ngspice draws mismatch instance by instance in the order of the deck, so a deck that starts
    with the lock search's first instances gives them the draws they had there.
    """
    return ["xbuf refclk ck vdd 0 ref_buf",
            "xbias vdd band0 band1 vbn vbp vdd 0 bias_gen"]


def main_line_instances(launch, once, prefix="m"):
    """The main line with its tap loads, next in the lock search's order.

    A line placed right after the bias generator would copy the main line's draws exactly, so a
    deck whose line must differ from the main line puts these instances in front of it.
    """
    taps = [f"{prefix}{tap}" for tap in range(9)]
    lines = [f"xline ck {launch} {once} c0 c1 c2 c3 c4 c5 c6 vbn vbp {' '.join(taps)} vdd vdd vdd 0 line"]
    lines += [f"xload{tap} {node} vdd vdd 0 tap_load" for tap, node in enumerate(taps)]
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
