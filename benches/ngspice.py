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


def run(folder, name, body, header, netlist, includes=()):
    """Write NAME.sp from the corner's header, the cells and BODY, run it in FOLDER, and return the log."""
    folder = Path(folder)
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {bad[:3]}")
    return log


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
