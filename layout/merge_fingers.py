#!/usr/bin/env python3
# ------------------------------------------------------------------ merge_fingers.py
# Parallel fingers of an extracted netlist as one device
"""Magic writes every finger of a drawn array as its own transistor, so the drawn pump
simulates about 410 devices where its schematic has about 100 with m. Fingers that share
all four nets (drain and source either way round), model, width and length become one
device with m set to their count and the mean of their junction areas and perimeters,
which keeps every junction and every wiring capacitor. A transistor whose four terminals sit on one net is dropped, since it
carries no current and its junctions are shorted. The kit scales threshold and mobility
mismatch with m, so only the fixed width and length errors of the merged fingers move
together.

    merge_fingers.py EXTRACTED > MERGED
"""

import re
import sys
from collections import OrderedDict

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional scale suffix."""
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def merge(lines):
    """Lines of a flat extracted subcircuit with parallel fingers merged."""
    devices = OrderedDict()
    out = []
    slot = None
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or "=" in words[5] \
                or "=" not in line:
            out.append(line)
            continue
        name, nets, model = words[0], tuple(words[1:5]), words[5]
        params = dict(word.split("=", 1) for word in words[6:])
        if len(set(nets)) == 1:
            continue

        # Magic picks drain and source per finger; the device is symmetric
        if nets[2] < nets[0]:
            nets = (nets[2], nets[1], nets[0], nets[3])
            params = {SWAPPED.get(k, k): v for k, v in params.items()}
        key = (nets, model, tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTIONS + ("m",))))
        if key not in devices:
            devices[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0), "params": params}
            if slot is None:
                slot = len(out)
                out.append(None)
        entry = devices[key]
        count = int(number(params.get("m", "1")))
        entry["count"] += count
        for junction in JUNCTIONS:
            entry["sums"][junction] += count * number(params.get(junction, "0"))

    merged = []
    for (nets, model, _), entry in devices.items():
        params = dict(entry["params"])
        for junction in JUNCTIONS:
            if junction in params:
                params[junction] = f"{entry['sums'][junction] / entry['count']:.6g}"
        params["m"] = str(entry["count"])
        merged.append(" ".join([entry["name"], *nets, model, *(f"{k}={v}" for k, v in params.items())]))
    if slot is None:
        raise ValueError("no transistor in the netlist")
    return out[:slot] + merged + out[slot + 1:]


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED > MERGED", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        print(f"error: no subcircuit in {argv[1]}", file=sys.stderr)
        return 1
    print(f"* parallel fingers merged by layout/merge_fingers.py from {argv[1]}")
    print("\n".join(merge(lines)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
