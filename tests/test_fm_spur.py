# ------------------------------------------------------------------ test_fm_spur.py
# Reference spur against the sideband of a modulated carrier

import math

import numpy as np
import pytest
from scipy.integrate import cumulative_trapezoid
from scipy.special import jv

from pfdcp import PERIOD_S, REFERENCE_HZ, ripple, spur_dbc

KVCO      = 140e6
VLOCK     = 0.6
DIVIDE    = 30
CARRIER   = DIVIDE * REFERENCE_HZ
PER_CYCLE = 8           # carrier samples a cycle
CYCLES    = 64          # reference cycles of the carrier record
PHASE     = 0.7


def vtune(t, beta):
    """Ripple at the reference that swings the oscillator by BETA radians."""
    return VLOCK + beta * REFERENCE_HZ / KVCO * np.cos(2 * math.pi * REFERENCE_HZ * t + PHASE)


def uneven_time(stop, step=3e-12, seed=11):
    steps = step * (0.3 + 1.4 * np.random.default_rng(seed).random(int(2 * stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def carrier(beta):
    """The oscillator's output under the ripple, its phase integrated from f(vtune)."""
    t = np.arange(CYCLES * DIVIDE * PER_CYCLE) / (PER_CYCLE * CARRIER)
    frequency = CARRIER + KVCO * (vtune(t, beta) - VLOCK)
    phase = 2 * math.pi * cumulative_trapezoid(frequency, t, initial=0.0)
    return t, np.cos(phase)


def first_sideband_dbc(v):
    """Upper first sideband over the carrier, both on exact bins of the record."""
    spectrum = np.abs(np.fft.rfft(v))
    centre = CYCLES * DIVIDE
    return 20 * math.log10(spectrum[centre + CYCLES] / spectrum[centre])


def bessel_dbc(beta):
    return 20 * math.log10(jv(1, beta) / jv(0, beta))


# ------------------------------------------------------------------ carrier
@pytest.mark.parametrize("beta", [0.004, 0.3])
def test_carrier_sideband_follows_bessel(beta):
    _, v = carrier(beta)

    assert first_sideband_dbc(v) == pytest.approx(bessel_dbc(beta), abs=0.02)


# ------------------------------------------------------------------ bench path
@pytest.mark.parametrize("beta", [0.004, 0.3])
def test_spur_from_vtune_matches_the_carrier_sideband(beta):
    t = uneven_time(4 * PERIOD_S)
    _, v = carrier(beta)

    found = spur_dbc(KVCO, ripple(t, vtune(t, beta), PERIOD_S, 2))

    assert found == pytest.approx(bessel_dbc(beta), abs=0.5)
    assert found == pytest.approx(first_sideband_dbc(v), abs=0.5)

