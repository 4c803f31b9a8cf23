#!/usr/bin/env python3
"""The logic's reset test and self-checking bench in Icarus."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def simulate(top, folder):
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    image = folder / f"{top}.vvp"
    for command in (["iverilog", "-g2012", "-o", str(image), "-s", top, *sources,
                     str(ROOT / "tests" / "rtl" / f"{top}.sv")],
                    ["vvp", "-n", str(image)]):
        if shutil.which(command[0]) is None:
            raise RuntimeError(f"{command[0]} is not installed")
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{top}.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{command[0]} failed on {top}: {result.stderr.strip()[:400]}")
    return result.stdout


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if not match:
        raise RuntimeError(f"no '{name}' in the bench's output")
    return int(match.group(1))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"unknown_outputs = {figure(simulate('reset_tb', folder), 'unknown_outputs')}")
    print(f"failures = {figure(simulate('logic_tb', folder), 'failures')}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
