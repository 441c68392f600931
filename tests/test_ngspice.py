# ------------------------------------------------------------------ test_ngspice.py
# Reading ngspice data and finding kit cells

from pathlib import Path

import numpy as np
import pytest

from ngspice import SimulationError, kit_cells, read_wrdata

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
