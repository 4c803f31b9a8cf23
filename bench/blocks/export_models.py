#!/usr/bin/env python3

import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]


def main():
    folder = ROOT / "build" / "models"
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ["SIGNOFF_CORNER"]
    shutil.copy(os.environ["SIGNOFF_HEADER"], folder / f"{corner}.spice")
    shutil.copy(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")
    print("exported = 1")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError) as failure:
        sys.exit(f"export failed: {failure}")
