# ------------------------------------------------------------------ test_ngspice.py
# Reading ngspice data and finding kit cells

import subprocess
from pathlib import Path

import numpy as np
import pytest

import ngspice
from ngspice import SimulationError, corner, kit_cells, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------ good data
def test_good_file_gives_time_and_each_vector():
    time, vout, supply = read_wrdata(CASES / "wrdata_good.txt", 2)

    assert time == pytest.approx([0.0, 1e-12, 2e-12], rel=1e-12)
    assert vout == pytest.approx([1.2, 1.19, 0.6], rel=1e-12)
    assert supply == pytest.approx([0.0, -2.5e-3, -3e-3], rel=1e-12)


def test_single_vector(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" 0.0  0.1 \n 1e-9  0.2 \n 2e-9  0.4 \n")

    time, vout = read_wrdata(path, 1)

    assert time == pytest.approx([0.0, 1e-9, 2e-9])
    assert vout == pytest.approx([0.1, 0.2, 0.4])


# ------------------------------------------------------------------ bad data
@pytest.mark.parametrize("columns", [1, 2, 3])
def test_wrong_column_count_fails(columns):
    with pytest.raises(SimulationError, match="columns"):
        read_wrdata(CASES / "wrdata_three_columns.txt", columns)


@pytest.mark.parametrize("columns", [1, 3])
def test_good_file_read_with_wrong_vector_count_fails(columns):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_good.txt", columns)


def test_garbled_file_fails():
    with pytest.raises(SimulationError, match="unreadable"):
        read_wrdata(CASES / "wrdata_garbled.txt", 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_folder_instead_of_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        read_wrdata(tmp_path, 2)


def test_single_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0.0  1.2  0.0  0.0 \n")

    with pytest.raises(SimulationError):
        read_wrdata(path, 2)


# numpy warns about an empty file before the column check rejects it
@pytest.mark.filterwarnings("ignore::UserWarning")
def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")

    with pytest.raises(SimulationError):
        read_wrdata(path, 2)


def test_returns_arrays():
    columns = read_wrdata(CASES / "wrdata_good.txt", 2)

    assert all(isinstance(column, np.ndarray) for column in columns)


# ------------------------------------------------------------------ kit_cells
def test_kit_cells_adds_only_the_missing_ones(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends sg13g2_inv_1\n")

    found = kit_cells(tmp_path, netlist, ["sg13g2_inv_1", "sg13g2_buf_2"])

    text = found[0].read_text()
    assert text.lower().count(".subckt") == 1
    assert ".subckt sg13g2_buf_2 " in text.lower()


def test_kit_cells_with_nothing_missing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT sg13g2_buf_2 X A VDD VSS\n.ENDS\n")

    assert kit_cells(tmp_path, netlist, ["sg13g2_buf_2"]) == []


def test_kit_cells_refuses_a_name_the_kit_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")

    with pytest.raises(SimulationError):
        kit_cells(tmp_path, netlist, ["nokit_inv_1"])


# ------------------------------------------------------------------ batch runs
EMPTY_DECK = "* nothing\n.control\n.endc"

RC_DECK = """
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 10p 5n
wrdata rc.txt v(b)
.endc
"""


@pytest.fixture
def empty_cells(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    return header, netlist


def test_run_writes_deck_and_log(tmp_path, empty_cells):
    ngspice.run(tmp_path, "rc", RC_DECK, *empty_cells)

    time, vout = read_wrdata(tmp_path / "rc.txt", 1)
    assert (tmp_path / "rc.sp").read_text().startswith("* rc\n.include ")
    assert (tmp_path / "rc.log").is_file()
    assert vout[-1] == pytest.approx(1 - (1 - np.exp(-1)) * np.exp(-4), abs=2e-3)


def test_run_fails_on_an_unknown_cell(tmp_path, empty_cells):
    with pytest.raises(SimulationError, match="ngspice failed"):
        ngspice.run(tmp_path, "bad", "xbad a 0 nosuchcell\n.control\nop\n.endc\n", *empty_cells)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 5.4e-08, timestep = 4.2e-24",
    "tran simulation(s) aborted",
    "Error: incomplete or empty netlist",
    "Fatal error: out of memory",
])
def test_run_fails_on_a_failure_in_the_log(tmp_path, empty_cells, monkeypatch, line):
    done = subprocess.CompletedProcess([], 0, stdout=f"Circuit: * x\n{line}\n", stderr="")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: done)

    with pytest.raises(SimulationError):
        ngspice.run(tmp_path, "x", EMPTY_DECK, *empty_cells)


def test_run_fails_on_exit_code(tmp_path, empty_cells, monkeypatch):
    done = subprocess.CompletedProcess([], 1, stdout="Circuit: * x\n", stderr="")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: done)

    with pytest.raises(SimulationError):
        ngspice.run(tmp_path, "x", EMPTY_DECK, *empty_cells)


# ------------------------------------------------------------------ operating-point fallbacks
OP_FAILURE = ("Error: Transient op failed, timestep too small\n"
              "Error: The operating point could not be simulated successfully.\n")


def fake_ngspice(monkeypatch, solves):
    """ngspice that finds the operating point only in a deck holding one of SOLVES; returns
    the names of the decks it ran."""
    decks = []

    def fake(command, cwd, **kwargs):
        deck = Path(cwd, command[-1])
        decks.append(deck.name)
        text = deck.read_text()
        found = any(option in text for option in solves)
        return subprocess.CompletedProcess(command, 0, stdout="" if found else OP_FAILURE, stderr="")

    monkeypatch.setattr(subprocess, "run", fake)
    monkeypatch.setattr(ngspice, "RERUNS", [])
    return decks


def test_op_failure_reruns_with_klu(tmp_path, empty_cells, monkeypatch):
    decks = fake_ngspice(monkeypatch, [".option klu"])

    ngspice.run(tmp_path, "osc", EMPTY_DECK, *empty_cells)

    assert decks == ["osc.sp", "osc_klu.sp"]
    assert ngspice.RERUNS == ["osc_klu"]
    assert (tmp_path / "osc_klu.sp").read_text().rstrip().endswith(".option klu\n.end")


def test_op_failure_under_klu_reruns_with_a_shunt(tmp_path, empty_cells, monkeypatch):
    decks = fake_ngspice(monkeypatch, [".option rshunt=1e12"])

    ngspice.run(tmp_path, "osc", EMPTY_DECK, *empty_cells)

    assert decks == ["osc.sp", "osc_klu.sp", "osc_shunt1t.sp"]
    assert ngspice.RERUNS == ["osc_shunt1t"]


def test_op_failure_under_the_fine_shunt_reruns_with_the_coarse_one(tmp_path, empty_cells, monkeypatch):
    decks = fake_ngspice(monkeypatch, [".option rshunt=1e10"])

    ngspice.run(tmp_path, "osc", EMPTY_DECK, *empty_cells)

    assert decks == ["osc.sp", "osc_klu.sp", "osc_shunt1t.sp", "osc_shunt10g.sp"]
    assert ngspice.RERUNS == ["osc_shunt10g"]


def test_op_failure_under_every_fallback_fails(tmp_path, empty_cells, monkeypatch):
    decks = fake_ngspice(monkeypatch, [])

    with pytest.raises(SimulationError, match="osc_shunt10g: ngspice failed"):
        ngspice.run(tmp_path, "osc", EMPTY_DECK, *empty_cells)
    assert len(decks) == 1 + len(ngspice.FALLBACKS)
    assert ngspice.RERUNS == []


def test_a_failure_other_than_the_operating_point_is_not_rerun(tmp_path, empty_cells, monkeypatch):
    decks = []

    def fake(command, cwd, **kwargs):
        decks.append(command[-1])
        return subprocess.CompletedProcess(command, 0, stdout="doAnalyses: TRAN:  Timestep too small; time = 5e-08\n",
                                           stderr="")

    monkeypatch.setattr(subprocess, "run", fake)
    with pytest.raises(SimulationError):
        ngspice.run(tmp_path, "osc", EMPTY_DECK, *empty_cells)
    assert decks == ["osc.sp"]


def test_a_passing_deck_runs_once(tmp_path, empty_cells, monkeypatch):
    decks = fake_ngspice(monkeypatch, ["* nothing"])

    ngspice.run(tmp_path, "osc", EMPTY_DECK, *empty_cells)

    assert decks == ["osc.sp"]
    assert ngspice.RERUNS == []


@pytest.mark.parametrize("text, failed", [
    (OP_FAILURE, True),
    ("DC solution failed -\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.4e-08\n", False),
    ("Error: incomplete or empty netlist\n", False),
])
def test_op_failed(text, failed):
    assert ngspice.op_failed(text) is failed


def test_optran_is_off_first_in_the_control_section(tmp_path, empty_cells):
    ngspice.run(tmp_path, "rc", RC_DECK, *empty_cells)

    lines = (tmp_path / "rc.sp").read_text().splitlines()
    assert lines[lines.index(".control") + 1] == ngspice.NO_OPTRAN


def test_a_deck_without_a_control_section_fails(tmp_path, empty_cells):
    with pytest.raises(SimulationError, match="no .control"):
        ngspice.run(tmp_path, "rc", "v1 a 0 1\nr1 a 0 1k\n.op", *empty_cells)


def test_option_goes_before_end():
    assert ngspice.with_option("* x\nr1 a 0 1k\n.end\n", ".option klu") == "* x\nr1 a 0 1k\n.option klu\n.end\n"


def test_option_needs_an_end():
    with pytest.raises(SimulationError, match=".end"):
        ngspice.with_option("* x\nr1 a 0 1k\n", ".option klu")


def test_klu_gives_the_same_result(tmp_path, empty_cells):
    ngspice.run(tmp_path, "rc", RC_DECK, *empty_cells)
    _, sparse = read_wrdata(tmp_path / "rc.txt", 1)
    ngspice.run(tmp_path, "rc_klu", RC_DECK.replace(".control", ".option klu\n.control"), *empty_cells)
    _, klu = read_wrdata(tmp_path / "rc.txt", 1)

    assert klu == pytest.approx(sparse, abs=1e-9)


# ------------------------------------------------------------------ corner
SIGNOFF = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "-40",
           "SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": "/run"}


def test_corner_from_signoff(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)

    here = corner()

    assert (here["name"], here["process"], here["vdd"], here["temp"]) == ("slow", "ss", 1.14, -40.0)
    assert here["folder"] == Path("/run")


@pytest.mark.parametrize("missing", sorted(SIGNOFF))
def test_corner_outside_signoff_fails(monkeypatch, missing):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)

    with pytest.raises(SimulationError, match=missing):
        corner()
