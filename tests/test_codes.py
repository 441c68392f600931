# ------------------------------------------------------------------ test_codes.py
# Div periods read at each ratio by the codes bench

import math

import numpy as np
import pytest

from codes import errors, tally
from ngspice import SimulationError


def periods(starts, counts, length=5.2e-9):
    return np.column_stack((starts, np.asarray(starts) + length, counts))


def test_tally_splits_the_periods_at_the_switch():
    starts = [3e-9, 8.2e-9, 13.4e-9, 18.6e-9, 23.8e-9, 29.0e-9, 34.2e-9]
    read = tally(periods(starts, [35, 30, 30, 31, 30, 31, 31]), settle=8e-9, switch=20e-9)

    # 3 ns is before settling, 18.6 holds the switch and 23.8 is the first period after it
    assert read == {30: [30, 30], 31: [31, 31]}


def test_tally_reads_nothing_from_an_empty_run():
    assert tally(np.empty((0, 3))) == {30: [], 31: []}


@pytest.mark.parametrize("bad", [
    np.array([[1e-9, 2e-9]]),
    np.array([[1e-9, 2e-9, math.nan]]),
    np.array([1e-9, 2e-9, 30.0]),
])
def test_tally_rejects_garbled_periods(bad):
    with pytest.raises(SimulationError):
        tally(bad)


def test_errors_count_every_wrong_period():
    assert errors({30: [30, 40, 30], 31: [31, 31]}) == (1, 2)
    assert errors({30: [30, 30], 31: [30, 41, 31]}) == (2, 2)


def test_errors_count_a_ratio_swapped_for_the_other():
    assert errors({30: [31, 31], 31: [30, 30]}) == (4, 2)


def test_errors_give_the_fewest_periods_read():
    assert errors({30: [30, 30, 30], 31: [31]})[1] == 1
    assert errors({30: [30], 31: [31, 31, 31]})[1] == 1
    assert errors({30: [], 31: [31, 31]}) == (0, 0)
