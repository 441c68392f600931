#!/usr/bin/env python3
# ------------------------------------------------------------------ run.py
# Command benches of the loop, one mode each

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ngspice import SimulationError, corner  # noqa: E402

MODES = ("tuning", "loop", "cycles")


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: run.py {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        here = corner()
        if mode == "tuning":
            import tuning
            figures = tuning.run(here)
        else:
            import loop
            figures = loop.run(here) if mode == "loop" else loop.cycles(here)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
