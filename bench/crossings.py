#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import spice  # noqa: E402

# the crossings of the supply, temperature and passive ranges beyond the specification's corners:
# slow and cold, fast and hot at low supply, then the passives against the transistors
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "passives": "high", "vdd": 1.71, "temp": -40},
    {"name": "ff_hot", "process": "ff", "passives": "low", "vdd": 1.71, "temp": 125},
    {"name": "ss_low_passives", "process": "ss", "passives": "low", "vdd": 1.71, "temp": 125},
    {"name": "ff_high_passives", "process": "ff", "passives": "high", "vdd": 1.89, "temp": -40},
]
FIGURES = ("spare_codes", "band_overlap_codes", "best_band", "span")

# the typical header's kit files and their names at another process and passive corner
REPLACEMENTS = [
    (r"parameters_fet_tt\.spice", "parameters_fet_{process}.spice"),
    (r"parameters_res_nom\.spice", "parameters_res_{passives}.spice"),
    (r"parameters_cap_nom\.spice", "parameters_cap_{passives}.spice"),
    (r"corners/tt\.spice", "corners/{process}.spice"),
    (r"corners/tt/specialized_cells\.spice", "corners/{process}/specialized_cells.spice"),
    (r"res_typical__cap_typical\.spice", "res_{passives}__cap_{passives}.spice"),
    (r"res_typical__cap_typical__lin\.spice", "res_{passives}__cap_{passives}__lin.spice"),
    (r"^\.temp\s+\S+$", ".temp {temp:g}"),
    (r"^\.param vdd=\S+$", ".param vdd={vdd:g}"),
]


def crossing_header(typical, crossing):
    """The header of a crossing, from the typical corner's header that sign-off wrote."""
    text = typical
    for pattern, replacement in REPLACEMENTS:
        text, count = re.subn(pattern, replacement.format(**crossing), text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the typical header holds {count} lines of {pattern!r}, not one")
    text = re.sub(r"\A\*[^\n]*", f"* {crossing['name']}", text)
    for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE):
        if not pathlib.Path(path).is_file():
            raise ValueError(f"{crossing['name']}: the kit has no {path}")
    return text


def figures(output):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"the line bench printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def sweep(env, crossing):
    """The line bench's band sweeps at one crossing, in a folder of its own."""
    folder = env["dir"] / crossing["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(crossing_header(env["header"].read_text(), crossing))
    variables = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
                     SIGNOFF_CORNER=crossing["name"], SIGNOFF_VDD=f"{crossing['vdd']:g}",
                     SIGNOFF_TEMP=f"{crossing['temp']:g}")
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "line.py"), "--sweep"], cwd=ROOT,
                            env=variables, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "line.log").write_text(result.stdout)
    if result.returncode != 0:
        raise spice.SimulationError(f"{crossing['name']}: the line bench exited with {result.returncode}; "
                                    f"see {folder / 'line.log'}")
    return figures(result.stdout)


def main():
    env = spice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # one crossing at a time: each sweep runs three decks, and the machine's memory is shared
    found = {crossing["name"]: sweep(env, crossing) for crossing in CROSSINGS}
    print("# source: schematic; line bench band sweeps at the crossings, headers made from the tt header")
    for name, values in found.items():
        for figure in FIGURES:
            print(f"{name}_{figure} = {values[figure]:.4g}")
    print(f"spare_codes = {min(values['spare_codes'] for values in found.values()):.4g}")
    print(f"band_overlap_codes = {min(values['band_overlap_codes'] for values in found.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"crossings: {failure}", file=sys.stderr)
        sys.exit(1)
