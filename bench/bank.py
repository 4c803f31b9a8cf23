#!/usr/bin/env python3

import concurrent.futures
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import code_change  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 2e-9
BAND = 0
# eight units and the dummy after them
UNITS = 9

# main line from the operating point, codes applied as the logic applies them: on the logic edge
# that drops launch_req one logic cycle after raising it, while the line still holds its first
# edge, and launch follows launch_req a reference period later. Each step releases or sets bits
# with outp high, and 127 to 0 and 63 to 64 release every divider
MAIN_CODES = [0, 127, 0, 63, 64, 63]
LOGIC_CYCLE = 8 * PERIOD
RETIME = PERIOD
FIRST_LAUNCH = 5.9e-9

# replica and lane lines, running from the operating point at codes that release every divider
RUNNING_CODES = [0, 96]
RUNNING_PERIODS = 12

BANK_NODE = re.compile(r"^(middle|plate)\d_[pn]$|^b\d(_bar)?$")
RAILS = {"vdd", "vss"}


def unit_devices(netlist):
    """Ports of delay_unit and (name, terminals) of its devices, from the netlist and its includes."""
    lines = []
    pending = [pathlib.Path(netlist)]
    while pending:
        path = pending.pop()
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                pending.append((path.parent / words[1].strip("'\"")).resolve())
            lines.append(line)
    try:
        return unit_devices_from_text("\n".join(lines))
    except ValueError as error:
        raise ValueError(f"{netlist}: {error}") from None


def unit_devices_from_text(text):
    inside = False
    ports = None
    devices = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "delay_unit":
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0].lower() == "x":
            model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ValueError(f"delay_unit: no kit device on line: {line.strip()}")
            devices.append((words[0], words[1:model]))
    if not ports or not devices:
        raise ValueError("no delay_unit subcircuit")
    return ports, devices


def bank_devices(devices):
    """Devices with a terminal on a divider middle node, a plate or a code bit."""
    bank = [(name, nodes) for name, nodes in devices if any(BANK_NODE.match(node) for node in nodes)]
    if not bank:
        raise ValueError("delay_unit has no bank devices")
    return bank


def node_vector(node, unit, ports, codes):
    """Saved vector of a local node of unit (1 is the first), None for a rail."""
    if node in RAILS:
        return None
    outside = {"inp": f"xline.p{unit - 1}", "inn": f"xline.n{unit - 1}",
               "outp": f"xline.p{unit}", "outn": f"xline.n{unit}",
               "vbn": "vbn", "vbp": "vbp"}
    outside.update({f"b{bit}": f"{codes}{bit}" for bit in range(7)})
    if node in ports:
        return f"v({outside[node]})"
    return f"v(xline.xu{unit}.{node})"


def vectors(ports, bank, codes):
    names = set()
    for unit in range(1, UNITS + 1):
        for _, nodes in bank:
            names.update(filter(None, (node_vector(node, unit, ports, codes) for node in nodes)))
    return sorted(names)


def stress(waves, ports, bank, codes, vdd):
    """Largest voltage across two terminals of a bank device and furthest excursion past a rail.

    Returns (volts, where) for each, with where naming the unit, device or node and the time.
    """
    def level(node, unit):
        name = node_vector(node, unit, ports, codes)
        if name is None:
            return None, (vdd if node == "vdd" else 0.0)
        if name not in waves:
            raise KeyError(f"{name} is not in the waves")
        value = np.asarray(waves[name][1], dtype=float)
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is empty or not finite")
        return name, value

    worst_across = (-np.inf, "")
    worst_outside = (-np.inf, "")
    time = next(iter(waves.values()))[0]
    for unit in range(1, UNITS + 1):
        for device, nodes in bank:
            values = [level(node, unit) for node in nodes]
            for first in range(len(nodes)):
                for second in range(first + 1, len(nodes)):
                    across = np.abs(np.asarray(values[first][1] - values[second][1]))
                    if across.ndim == 0:
                        across = np.full(time.shape, float(across))
                    index = int(np.argmax(across))
                    if across[index] > worst_across[0]:
                        worst_across = (float(across[index]),
                                        f"unit {unit} {device} {nodes[first]} to {nodes[second]} "
                                        f"at {time[index] * 1e9:.2f} ns")
            for node, (name, value) in zip(nodes, values):
                if name is None:
                    continue
                outside = np.maximum(value - vdd, -value)
                index = int(np.argmax(outside))
                if outside[index] > worst_outside[0]:
                    worst_outside = (float(outside[index]),
                                     f"unit {unit} {node} at {value[index]:.3f} V, {time[index] * 1e9:.2f} ns")
    if not np.isfinite(worst_across[0]) or not np.isfinite(worst_outside[0]):
        raise ValueError("no bank device voltage was read")
    return worst_across, worst_outside


def line_lines(launch, once, codes):
    taps = " ".join(f"t{tap}" for tap in range(9))
    bits = " ".join(f"{codes}{bit}" for bit in range(7))
    lines = [f"xline ck {launch} {once} {bits} vbn vbp {taps} vdd vdd vdd 0 line"]
    lines += [f"xload{tap} t{tap} vdd vdd 0 tap_load" for tap in range(9)]
    return lines


def main_times():
    """Launch edges and code changes of the main deck."""
    edges = []
    changes = [(0, MAIN_CODES[0], None)]
    for index, code in enumerate(MAIN_CODES[1:]):
        rise = FIRST_LAUNCH + 2 * index * LOGIC_CYCLE
        edges += [rise, rise + LOGIC_CYCLE]
        changes.append((rise + LOGIC_CYCLE - RETIME, code, [0.0] * 7))
    return edges, changes


def main_deck(env, saved):
    vdd = env["vdd"]
    edges, changes = main_times()
    lines = code_change.common(env, "main line, codes " + " then ".join(map(str, MAIN_CODES)), BAND)
    lines += line_lines("launch", "once", "mc")
    # once rises after the operating point to start the stage with nothing passed
    lines += ["vonce once 0 pwl(0 0 10p {vdd})"]
    lines += code_change.pulse_source("launch", "launch", edges, vdd)
    lines += code_change.code_sources("mc", changes, vdd)
    return code_change.finish(lines, edges[-1] + 4 * PERIOD, saved), saved


def running_deck(env, code, saved):
    vdd = env["vdd"]
    lines = code_change.common(env, f"running line, code {code}", BAND)
    lines += line_lines("vdd", "0", "rc")
    lines += code_change.code_sources("rc", [(0, code, None)], vdd)
    return code_change.finish(lines, RUNNING_PERIODS * PERIOD, saved), saved


def main():
    env = spice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    ports, devices = unit_devices(env["netlist"])
    bank = bank_devices(devices)

    runs = {"main": ("mc", main_deck(env, [name[2:-1] for name in vectors(ports, bank, "mc")]))}
    for code in RUNNING_CODES:
        runs[f"running_{code}"] = ("rc", running_deck(env, code, [name[2:-1] for name in vectors(ports, bank, "rc")]))

    with concurrent.futures.ThreadPoolExecutor(max_workers=code_change.jobs()) as pool:
        futures = {name: pool.submit(code_change.simulate, env, name, text, saved)
                   for name, (_, (text, saved)) in runs.items()}
        waves = {name: future.result() for name, future in futures.items()}

    figures = {name: stress(waves[name], ports, bank, runs[name][0], vdd) for name in runs}
    report = env["dir"] / "bank.txt"
    with report.open("w") as handle:
        handle.write(f"corner {env['corner']}, band {BAND}, vdd {vdd:g} V, {len(bank)} bank devices a unit\n")
        for name, (across, outside) in figures.items():
            handle.write(f"{name}: across {across[0]:.3f} V ({across[1]}), "
                         f"outside the rails {outside[0]:.3f} V ({outside[1]})\n")

    results = {
        "device_max_v": max(across[0] for across, _ in figures.values()),
        "outside_rails_v": max(outside[0] for _, outside in figures.values()),
        "main_device_max_v": figures["main"][0][0],
        "main_outside_rails_v": figures["main"][1][0],
        "running_device_max_v": max(figures[f"running_{code}"][0][0] for code in RUNNING_CODES),
        "running_outside_rails_v": max(figures[f"running_{code}"][1][0] for code in RUNNING_CODES),
    }
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"bank: {error}", file=sys.stderr)
        sys.exit(1)
