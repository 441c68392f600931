# ------------------------------------------------------------------ loop.py
# Open and closed loop of the synthesizer in the frequency domain
"""Phase-domain loop in the frequency domain.

    Filter(r1, c1, c2, r3, c3, cvar, r4, c4, buffer_offset=0.0)
        component values in ohm, farad and volt; z(f, engaged) is the transimpedance
        from the pump output to vtune, rational(engaged) its numerator and denominator
        in s (highest power first)
    Loop(icp_up, icp_dn, kvco, divide, vtune, filter, reference_hz=192e6,
         overlap_s=200e-12, pulse_charge=0.0, frequency=None, z_bypassed=None,
         z_engaged=None, label="", curve=())
        one operating point: pump currents in A, Kvco in Hz/V, the lock voltage, the
        charge that switching adds to every PFD cycle (C, into the filter), and
        the measured .ac transimpedance (complex ohm against frequency in Hz); without
        it the filter's component values are used. curve is the band's measured tuning
        curve, (vtunes in V, frequencies in Hz), or empty for a straight line of slope
        kvco. The time-domain model follows it; the small-signal figures use kvco.
    open_loop(loop, f, engaged=True, gain=1.0)     G(f), complex
    closed_loop(loop, f, engaged=True, gain=1.0)   G / (1 + G), div phase over ref phase
    crossover(loop, engaged=True, gain=1.0)        unity-gain frequency of G in Hz
    phase_margin(loop, engaged=True, gain=1.0)     180 deg plus the angle of G there
    closed_loop_3db(loop, engaged=True, gain=1.0)  first fall of |G / (1 + G)| to -3 dB, Hz
    summary(loop, engaged=True, gain=1.0)          Figures(crossover_hz, margin_deg, closed_loop_hz)
    sampling_lag_deg(loop, f)                      phase of a half-period delay at f, which G leaves out
    error_step(loop, times, engaged=True)          phase error after a unit phase step, 1 / (s (1 + G))

gain scales the product Icp * Kvco. Phase is counted in cycles throughout, so the
pump gives Icp amperes for a whole cycle of error and no 2 pi appears in G.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import signal

GRID_POINTS = 4000


# ------------------------------------------------------------------ filter
@dataclass
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    cvar: float
    r4: float
    c4: float
    buffer_offset: float = 0.0

    def z(self, f, engaged=True):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        load = self.c3 if engaged else self.c3 + self.cvar
        zero_branch = self.r1 + 1 / (s * self.c1)
        third_branch = self.r3 + 1 / (s * load)
        z_in = 1 / (s * self.c2 + 1 / zero_branch + 1 / third_branch)
        third = 1 / (1 + s * self.r3 * load)
        if not engaged:
            return z_in * third
        return z_in * third / (1 + s * self.r4 * (self.c4 + self.cvar))

    def rational(self, engaged=True):
        """Numerator and denominator of z in s, highest power first."""
        load = self.c3 if engaged else self.c3 + self.cvar
        tau1 = self.r1 * self.c1

        # admittance of the input node over a common denominator
        zero_den = [tau1, 1]
        third_den = [self.r3 * load, 1]
        y_num = np.polyadd(np.polyadd(np.polymul([self.c2, 0], np.polymul(zero_den, third_den)),
                                      np.polymul([self.c1, 0], third_den)),
                           np.polymul([load, 0], zero_den))
        numerator = np.array(zero_den, dtype=float)
        denominator = y_num
        if engaged:
            denominator = np.polymul(denominator, [self.r4 * (self.c4 + self.cvar), 1])
        return numerator, denominator


# ------------------------------------------------------------------ operating point
@dataclass
class Loop:
    icp_up: float
    icp_dn: float
    kvco: float
    divide: int
    vtune: float
    filter: Filter
    reference_hz: float = 192e6
    overlap_s: float = 200e-12
    pulse_charge: float = 0.0
    frequency: np.ndarray | None = None
    z_bypassed: np.ndarray | None = None
    z_engaged: np.ndarray | None = None
    label: str = ""
    extra: dict = field(default_factory=dict)
    curve: tuple = ()

    @property
    def icp(self):
        return (self.icp_up + self.icp_dn) / 2

    def z(self, f, engaged=True):
        """Transimpedance from pump out to vtune: the .ac data where measured, else the filter."""
        measured = self.z_engaged if engaged else self.z_bypassed
        if self.frequency is None or measured is None:
            return self.filter.z(f, engaged)
        f = np.asarray(f, dtype=float)
        lo, hi = self.frequency[0], self.frequency[-1]
        if np.any(f < lo * (1 - 1e-9)) or np.any(f > hi * (1 + 1e-9)):
            raise ValueError(f"frequency outside the measured {lo:.3g} to {hi:.3g} Hz")
        x = np.log(self.frequency)
        magnitude = np.interp(np.log(f), x, np.log(np.abs(measured)))
        angle = np.interp(np.log(f), x, np.unwrap(np.angle(measured)))
        return np.exp(magnitude + 1j * angle)

    def band(self):
        """Frequency range over which G is evaluated."""
        if self.frequency is None:
            return 1e3, 1e9
        return float(self.frequency[0]), float(self.frequency[-1])


@dataclass
class Figures:
    crossover_hz: float
    margin_deg: float
    closed_loop_hz: float


# ------------------------------------------------------------------ loop gain
def open_loop(loop, f, engaged=True, gain=1.0):
    f = np.asarray(f, dtype=float)
    return gain * loop.icp * loop.z(f, engaged) * loop.kvco / (loop.divide * 2j * np.pi * f)


def closed_loop(loop, f, engaged=True, gain=1.0):
    g = open_loop(loop, f, engaged, gain)
    return g / (1 + g)


def _grid(loop):
    lo, hi = loop.band()
    return np.geomspace(lo, hi, GRID_POINTS)


def _first_fall(f, magnitude, level):
    """First frequency at which magnitude falls through level, log-interpolated."""
    below = np.flatnonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))
    if below.size == 0:
        raise ValueError("the response never falls through the level inside the measured range")
    k = below[0]
    x0, x1 = np.log(f[k]), np.log(f[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def crossover(loop, engaged=True, gain=1.0):
    f = _grid(loop)
    return _first_fall(f, np.abs(open_loop(loop, f, engaged, gain)), 1.0)


def phase_margin(loop, engaged=True, gain=1.0):
    f = _grid(loop)
    fc = crossover(loop, engaged, gain)

    # angle unwrapped from the low end, where G sits near -180 deg
    angle = np.unwrap(np.angle(open_loop(loop, f, engaged, gain)))
    angle -= 2 * np.pi * np.round((angle[0] + np.pi) / (2 * np.pi))
    at = np.interp(np.log(fc), np.log(f), angle)
    return float(180 + np.degrees(at))


def closed_loop_3db(loop, engaged=True, gain=1.0):
    f = _grid(loop)
    return _first_fall(f, np.abs(closed_loop(loop, f, engaged, gain)), 1 / np.sqrt(2))


def sampling_lag_deg(loop, f):
    """Phase that the PFD's sampling costs at f, taken as a delay of half a reference period."""
    return 180 * f / loop.reference_hz


def summary(loop, engaged=True, gain=1.0):
    return Figures(crossover(loop, engaged, gain), phase_margin(loop, engaged, gain),
                   closed_loop_3db(loop, engaged, gain))


# ------------------------------------------------------------------ time response
def error_step(loop, times, engaged=True):
    """Phase error after a unit step of div phase, from the filter's component values.

    With G = K Zn / (s Zd) and K = Icp Kvco / N, the error is the step response of
    1 / (1 + G) = s Zd / (s Zd + K Zn).
    """
    numerator, denominator = loop.filter.rational(engaged)
    k = loop.icp * loop.kvco / loop.divide
    closed = np.polyadd(np.polymul([1, 0], denominator), k * numerator)
    _, response = signal.step(signal.lti(np.polymul([1, 0], denominator), closed),
                              T=np.asarray(times, dtype=float))
    return response
