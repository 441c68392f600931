# ------------------------------------------------------------------ ngspice.py
# Deck writing and batch runs for the benches

import os
import re
import subprocess
from pathlib import Path

import numpy as np


KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set for this run."""
    try:
        return {
            "name":    os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd":     float(os.environ["SIGNOFF_VDD"]),
            "temp":    float(os.environ["SIGNOFF_TEMP"]),
            "header":  Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder":  Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


# For about one mismatch draw in fifty, ngspice's SPARSE solver finds no operating point for
# a deck that holds the bias cell: every node goes to NaN and it names xbias.kick. The same
# draw solves with KLU or with a 1 Tohm or 10 Gohm shunt on every node, of which the first
# two fail on some of the others (doc/failures.rst, 4.8). A deck whose operating point fails
# is run again with each of these in turn, the draw unchanged, and RERUNS lists each rerun
# that passed. 10 Gohm leaks 0.1 nA a volt, under 1 aC a reference cycle.
FALLBACKS = (("klu", ".option klu"), ("shunt1t", ".option rshunt=1e12"), ("shunt10g", ".option rshunt=1e10"))
RERUNS = []

# Once gmin and source stepping fail, ngspice by default runs a 10 us transient for the
# operating point (optran). With the oscillator enabled that transient crawls at picosecond
# steps for far longer than a bench's time-out (doc/failures.rst, 4.10), so every deck turns it
# off: a failed operating point then fails at once and goes to FALLBACKS.
NO_OPTRAN = "optran 1 1 1 0 0 0"

OP_FAILED = ("operating point could not be simulated", "transient op failed", "dc solution failed")


def op_failed(text):
    """Whether ngspice's output TEXT says that it found no operating point."""
    text = text.lower()
    return any(mark in text for mark in OP_FAILED)


def with_option(deck, option):
    """DECK with the OPTION line before its .end."""
    head, end, tail = deck.rstrip().rpartition("\n.end")
    if not end or tail.strip():
        raise SimulationError("the deck does not end in .end")
    return f"{head}\n{option}\n.end\n"


def without_optran(deck):
    """DECK with NO_OPTRAN first in its control section, which every bench deck has."""
    head, control, tail = deck.partition("\n.control\n")
    if not control:
        raise SimulationError("the deck has no .control section")
    return f"{head}{control}{NO_OPTRAN}\n{tail}"


def _failures(log):
    return [line for line in log.splitlines()
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
            or "simulation(s) aborted" in line.lower()]


def run(folder, name, body, header, netlist, includes=(), fallbacks=FALLBACKS):
    """Write NAME.sp from the corner's header, the cells and BODY, run it in FOLDER, and return the log.
    A run whose operating point fails is run again with each of FALLBACKS in turn, as NAME_klu.sp,
    NAME_shunt1t.sp and NAME_shunt10g.sp by default."""
    folder = Path(folder)
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    text = without_optran("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    tries = [(name, text)] + [(f"{name}_{label}", with_option(text, option)) for label, option in fallbacks]
    for deck_name, deck_text in tries:
        deck = folder / f"{deck_name}.sp"
        deck.write_text(deck_text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{deck_name}.log").write_text(log)
        bad = _failures(log)
        if done.returncode == 0 and not bad:
            if deck_name != name:
                RERUNS.append(deck_name)
            return log
        if not op_failed(log):
            break
    raise SimulationError(f"{deck_name}: ngspice failed ({done.returncode}): {bad[:3]}")


def kit_cells(folder, netlist, names):
    """Definitions of the kit logic cells NAMES that the cell netlist lacks, written to
    FOLDER/kit_cells.spice. Returns the includes that a deck needs (none or that file)."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    wanted = [name for name in names if name not in defined]
    if not wanted:
        return []
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS).read_text()
    blocks = []
    for name in wanted:
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library)
        if not found:
            raise SimulationError(f"kit cell {name} is not in the kit's library")
        blocks.append(found.group(0))
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n\n".join(blocks) + "\n")
    return [path]


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file as arrays: the first is time, then one per vector.

    wrdata repeats the scale before every vector, so a file of N vectors has 2N columns.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable data in {path}: {error}") from None
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    if data.shape[0] < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]
