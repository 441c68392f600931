#!/usr/bin/env python3
# ------------------------------------------------------------------ run.py
# Command benches of the synthesizer, one mode each

import importlib
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

from ngspice import SimulationError, corner  # noqa: E402

# mode: (module, function)
MODES = {
    "tuning": ("tuning", "run"),
    "codes":  ("codes", "run"),
    "loop":   ("lock", "run"),
    "cycles": ("lock", "cycles"),
    "settle": ("settle", "run"),
    "relock": ("relock", "run"),
    "logic":  ("logic", "run"),
    "model":  ("modelbench", "run"),
    "pfdcp":  ("pfdcp", "run"),
}

# modes that no corner bears on
CORNERLESS = {"logic"}

# The whole-loop bench is the longest single run of a sign-off, which runs the benches side
# by side on every core, so the others yield the processor to it.
YIELDING = set(MODES) - {"loop"}
NICENESS = 5


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: run.py {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    module, function = MODES[argv[1]]
    if argv[1] in YIELDING:
        os.nice(NICENESS)
    try:
        here = {} if argv[1] in CORNERLESS else corner()
        figures = getattr(importlib.import_module(module), function)(here)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
