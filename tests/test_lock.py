# ------------------------------------------------------------------ test_lock.py
# Oscillator counts between div edges

import numpy as np
import pytest

from lock import oscillator_counts
from ngspice import SimulationError

TANK_HZ = 5.952e9
STEP_S = 1 / TANK_HZ / 50


def tank(periods):
    t = np.arange(0.0, periods / TANK_HZ, STEP_S)
    return t, np.sin(2 * np.pi * TANK_HZ * t + 0.3)


def test_counts_31_cycles_per_div_period():
    t, v = tank(31 * 6)
    div_edges = (np.arange(5) * 31 + 0.5) / TANK_HZ

    assert list(oscillator_counts(t, v, div_edges)) == [31, 31, 31, 31]


def test_a_swallowed_cycle_shows():
    t, v = tank(31 * 6)
    div_edges = (np.array([0, 31, 61, 92]) + 0.5) / TANK_HZ

    assert list(oscillator_counts(t, v, div_edges)) == [31, 30, 31]


def test_counts_rising_edges_only():
    t, v = tank(40)
    div_edges = np.array([0.1, 30.1]) / TANK_HZ

    assert list(oscillator_counts(t, v, div_edges)) == [30]
    assert list(oscillator_counts(t, -v, div_edges)) == [30]


@pytest.mark.parametrize("div_edges", [np.array([]), np.array([1e-9])])
def test_too_few_div_edges_fail(div_edges):
    t, v = tank(40)

    with pytest.raises(SimulationError):
        oscillator_counts(t, v, div_edges)


def test_garbled_tank_fails():
    t, v = tank(40)
    v[10] = np.nan

    with pytest.raises(ValueError):
        oscillator_counts(t, v, np.array([0.1, 30.1]) / TANK_HZ)


def test_lock_plot_is_written(tmp_path):
    from lock import plot

    period = 1 / 192e6
    times = np.arange(30) * period
    errors = 280e-12 * np.exp(-times / 100e-9)
    t = np.linspace(0, times[-1], 3000)
    vtune = 0.55 + 0.04 * np.sin(2 * np.pi * 11.5e9 * t)

    plot(tmp_path, times, errors, t, vtune)

    assert (tmp_path / "lock_tt.png").stat().st_size > 1000
