# ------------------------------------------------------------------ test_tuning.py
# Buffer swing and oscillator gain figures of the tuning bench

import numpy as np
import pytest

from ngspice import SimulationError
from tuning import follow_range, kvco


# ------------------------------------------------------------------ follow_range
def buffer_sweep(low, high, step=0.005, supply=1.2):
    """Ideal follower clipped at low and high, swept over the supply."""
    vin = np.arange(0.0, supply + step / 2, step)
    return vin, np.clip(vin, low, high)


def test_follow_range_of_clipped_follower():
    vin, vout = buffer_sweep(0.2, 0.95)

    low, high = follow_range(vin, vout)

    assert low == pytest.approx(0.2, abs=0.011)
    assert high == pytest.approx(0.95, abs=0.011)


def test_follow_range_is_reported_at_the_output():
    vin, vout = buffer_sweep(0.2, 0.95)
    vout = vout + 0.004

    low, high = follow_range(vin, vout)

    assert low == pytest.approx(vout[np.flatnonzero(np.abs(vout - vin) <= 0.01)[0]])
    assert high > low


def test_follow_range_keeps_the_longer_of_two_runs():
    vin, vout = buffer_sweep(0.0, 1.2)
    vout = vout.copy()
    vout[(vin > 0.3) & (vin < 0.35)] += 0.05

    assert follow_range(vin, vout)[0] == pytest.approx(0.35, abs=0.006)

    vout = np.clip(vin, 0.0, 1.2)
    vout[(vin > 0.85) & (vin < 0.9)] += 0.05

    assert follow_range(vin, vout)[1] == pytest.approx(0.85, abs=0.006)


def test_follow_range_tolerance_is_ten_millivolts():
    vin, vout = buffer_sweep(0.0, 1.2)

    assert follow_range(vin, vout + 0.009) == pytest.approx((0.009, 1.209), abs=1e-9)
    with pytest.raises(SimulationError):
        follow_range(vin, vout + 0.011)


@pytest.mark.parametrize("vin, vout", [
    ([], []),
    ([0.0, 0.1], [0.0, 0.1]),
    ([0.0, 0.1, 0.2], [0.0, 0.1]),
    ([0.0, 0.1, 0.2], [0.0, np.nan, 0.2]),
])
def test_follow_range_refuses_garbled_sweep(vin, vout):
    with pytest.raises(SimulationError):
        follow_range(vin, vout)


# ------------------------------------------------------------------ kvco
VTUNES = np.linspace(0.2, 0.95, 5)


def test_kvco_slope_of_the_band_nearest_target():
    slopes = np.array([0.10, 0.14, 0.20])
    middles = np.array([6.0, 5.81, 5.6])
    curves = middles[:, None] + slopes[:, None] * (VTUNES - VTUNES[2])

    band, slope = kvco(curves, VTUNES)

    assert band == 1
    assert slope == pytest.approx(140.0)


def test_kvco_band_choice_in_both_orders():
    curves = np.array([5.79, 5.82])[:, None] + 0.1 * (VTUNES - VTUNES[2])

    assert kvco(curves, VTUNES)[0] == 0
    assert kvco(curves[::-1], VTUNES)[0] == 1


def test_kvco_keeps_its_sign():
    curves = np.array([[5.8 - 0.14 * (v - VTUNES[2]) for v in VTUNES]])

    assert kvco(curves, VTUNES)[1] == pytest.approx(-140.0)


@pytest.mark.parametrize("curves, vtunes", [
    (np.empty((0, 5)), VTUNES),
    (np.ones((2, 4)), VTUNES),
    (np.array([[5.8, np.nan, 5.9, 5.95, 6.0]]), VTUNES),
    (np.ones((2, 2)), VTUNES[:2]),
])
def test_kvco_refuses_garbled_curves(curves, vtunes):
    with pytest.raises(SimulationError):
        kvco(curves, vtunes)
