# ------------------------------------------------------------------ logic.py
# Logic bench: cocotb cases on Icarus around the plant

import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ngspice import SimulationError

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "logic_top.sv"]
TOP     = "logic_top"
MODULE  = "logic_tb"
SEED    = 5801
RESET   = "reset_outputs"


def run(here):
    """Build and run every case once; figures are failures, cases and unknown outputs."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("Icarus (iverilog, vvp) is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as missing:
        raise SimulationError(f"cocotb is not installed: {missing}") from None

    build = folder / "sim_build"
    results = folder / "results.xml"
    for stale in (results, folder / "reset.json"):
        stale.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_args=["-g2012"],
                     build_dir=build, always=True)
        runner.test(hdl_toplevel=TOP, test_module=MODULE, build_dir=build, test_dir=folder,
                    results_xml=str(results), seed=SEED,
                    extra_env={"LOGIC_RESULTS": str(folder),
                               "PYTHONPATH": os.pathsep.join(filter(None, [
                                   str(ROOT / "benches"), os.environ.get("PYTHONPATH")]))})
    except SystemExit as stop:
        raise SimulationError(f"logic simulation failed ({stop.code})") from None
    except (subprocess.CalledProcessError, OSError, RuntimeError) as error:
        raise SimulationError(f"logic build or simulation failed: {error}") from None
    return figures(results, folder / "reset.json", defined(ROOT / "benches" / f"{MODULE}.py"))


def defined(module):
    """Names of the cocotb tests in a test module's source."""
    return set(re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", Path(module).read_text()))


def figures(results, reset, expected):
    """Figures from the cases' xUnit file and the reset test's record; every EXPECTED case must have run."""
    cases = read_cases(results)
    missing = sorted(set(expected) - set(cases))
    if missing:
        raise SimulationError(f"cases that did not run: {', '.join(missing)}")
    if RESET not in cases:
        raise SimulationError("the reset test did not run")
    if not Path(reset).is_file():
        raise SimulationError(f"the reset test left no record ({reset})")
    try:
        unknown = int(json.loads(Path(reset).read_text())["unknown_outputs"])
    except (ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"unreadable reset record {reset}: {error}") from None

    scenarios = {name: passed for name, passed in cases.items() if name != RESET}
    if not scenarios:
        raise SimulationError("no case ran")
    misses = sorted(name for name, passed in scenarios.items() if not passed)
    for name in misses:
        print(f"miss: {name}")
    return {"failures": len(misses), "cases": len(scenarios), "unknown_outputs": unknown}


def read_cases(results):
    """Name and outcome of every case in an xUnit file."""
    results = Path(results)
    if not results.is_file():
        raise SimulationError(f"no results file {results}")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise SimulationError(f"unreadable results file {results}: {error}") from None
    cases = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"a case without a name in {results}")
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        if skipped:
            raise SimulationError(f"case {name} was skipped")
        cases[name] = not failed
    return cases
