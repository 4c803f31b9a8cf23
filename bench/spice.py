import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# lines of an ngspice log that void a run
FATAL = re.compile(r"(^|\s)(error|fatal|abort|singular matrix|timestep too small|"
                   r"no such|unknown subckt|could not find)", re.IGNORECASE)
HARMLESS = re.compile(r"(warning|note:|error\(s\) in|reltol|\bnumerr)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(values[name]).is_file():
            raise SimulationError(f"{name} names a missing file: {values[name]}")
    return {
        "header": pathlib.Path(values["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(values["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(values["SIGNOFF_DIR"]),
        "corner": values["SIGNOFF_CORNER"],
        "vdd": float(values["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }


def includes(env, *netlists):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'netlist' / name}" for name in netlists]
    return "\n".join(lines)


def write_spiceinit(folder):
    # ng_nomodcheck is set because checking the 48 model bins of every kit fet made a deck
    # about six times slower to expand
    (pathlib.Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def run(deck_text, folder, name, expect=(), may_fail=()):
    """Run one deck in batch mode and return its measures. Names in may_fail may fail."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    allowed = re.compile(r"measure\s+(" + "|".join(map(re.escape, may_fail)) + r")\s") if may_fail else None
    for line in result.stdout.splitlines():
        if allowed and allowed.search(line):
            continue
        if FATAL.search(line) and not HARMLESS.search(line):
            raise SimulationError(f"{deck}: {line.strip()}")
    measures = parse_measures(result.stdout)

    # a failed meas keeps its old value, so every expected measure must be printed
    missing = [key for key in expect if key not in measures]
    if missing:
        raise SimulationError(f"{deck}: measures missing or failed: {', '.join(missing)}")
    return measures


def parse_measures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def header_vdd(header):
    for line in pathlib.Path(header).read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=")[1])
    raise SimulationError(f"{header}: no vdd")


def block_arguments(name):
    if len(sys.argv) < 2:
        sys.exit(f"usage: {name}.py HEADER [FOLDER]")
    header = pathlib.Path(sys.argv[1]).resolve()
    folder = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else f"{name}_{header.stem}").resolve()
    return header, folder, header_vdd(header)


def report(failures):
    print(f"failures = {len(failures)}")
    for text in failures:
        print(f"# {text}")
    return 1 if failures else 0
