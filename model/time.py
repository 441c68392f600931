# ------------------------------------------------------------------ time.py
# Event-driven phase-domain model of the loop
"""Event-driven phase-domain loop.

    Start(c1_error=0.0, delay=None, pump_on=0.0)
        a relock start: C1 voltage minus the lock voltage at t = 0 (the other capacitors
        sit at the lock voltage), the first div edge's time after the first reference
        edge in s (None: the phase step), and the time the pump starts to act in s
    simulate(loop, cycles, phase_step=0.0, frequency_step=0.0, engage_cycle=None, start=None)
        -> numpy array of CYCLES phase errors in s, div edge minus reference edge, paired
        by cycle (entry k is div edge k minus reference edge k at k / reference_hz)

loop is a model.loop.Loop. The filter is its fitted component network (loop.filter).
Bypassed, the varactors (cvar) sit on the third pole's node; engaged, they sit on C4
behind the unity buffer and R4, and the buffer drives C4 at all times. engage_cycle
switches to engaged at that reference edge (0: engaged from the start, None: bypassed
throughout), sharing the varactors' charge with C4 as the switches do. phase_step
delays the first div edge by that many seconds beyond the loop's static offset, and
frequency_step moves the oscillator off N times the reference at the lock voltage (Hz).
The oscillator follows the band's measured curve (loop.curve): a cubic spline through
its points, continued beyond them along the end slopes, shifted so that it gives N times
the reference at the lock voltage. The phase of the tangent there (kvco) comes in closed
form, the bend, the curve less its tangent, by Gauss-Legendre quadrature over each step.
The PFD is tri-state: both sources stay on for loop.overlap_s after the later edge,
UP delivers loop.icp_up and DN loop.icp_dn. The pump's switching charge
(loop.pulse_charge) lands on the pump node at the end of every pulse pair.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

TOLERANCE_S = 1e-16
ITERATIONS = 60
NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)   # on [-1, 1]


@dataclass
class Start:
    c1_error: float = 0.0
    delay: float | None = None
    pump_on: float = 0.0


# ------------------------------------------------------------------ network
def _network(loop, engaged):
    """State matrices over x = [v(C1), v(in), v(third), v(C4), phase in cycles] and
    inputs u = [pump current, 1], and the row of x that is vtune."""
    part = loop.filter
    third = part.c3 if engaged else part.c3 + part.cvar
    store = part.c4 + part.cvar if engaged else part.c4
    g1, g3, g4 = 1 / part.r1, 1 / part.r3, 1 / part.r4
    a = np.zeros((5, 5))
    b = np.zeros((5, 2))

    a[0, 0], a[0, 1] = -g1 / part.c1, g1 / part.c1
    a[1, 0], a[1, 1], a[1, 2] = g1 / part.c2, -(g1 + g3) / part.c2, g3 / part.c2
    b[1, 0] = 1 / part.c2
    a[2, 1], a[2, 2] = g3 / third, -g3 / third
    a[3, 2], a[3, 3] = g4 / store, -g4 / store
    b[3, 1] = g4 * part.buffer_offset / store

    tune = 3 if engaged else 2
    a[4, tune] = loop.kvco
    return a, b, tune


class _Mode:
    """Exact steps of the linear network under a constant input, mode by mode.

    The network's matrix is diagonalised once, so a step costs a few exponentials and the
    phase, a linear read-out of vtune's integral, comes in closed form as well.
    """

    def __init__(self, loop, engaged, rest_hz):
        a, b, self.tune = _network(loop, engaged)
        b[4, 1] = rest_hz - loop.kvco * loop.vtune
        self.bend = _bend(loop)
        self.a, self.b = a, b
        network = a[:4, :4]
        self.poles, self.modes = np.linalg.eig(network)
        if np.linalg.cond(self.modes) > 1e8:
            raise ValueError("the filter network has repeated poles")
        self.inverse = np.linalg.inv(self.modes)
        self.drive = self.inverse @ b[:4]
        self.read = a[4, :4] @ self.modes
        self.constant = b[4]

    def step(self, x, current, h):
        if h <= 0:
            return x.copy()
        u = np.array([current, 1.0])
        z0 = self.inverse @ x[:4]
        g = self.drive @ u
        x_h = self.poles * h
        first, second = _phi1(x_h), _phi2(x_h)
        grown = z0 + h * first * (self.poles * z0 + g)
        area = h * (z0 * first) + h * h * second * g
        found = np.empty(5)
        found[:4] = (self.modes @ grown).real
        found[4] = x[4] + (self.read @ area).real + self.constant @ u * h + self._bent(z0, g, h)
        return found

    def _bent(self, z0, g, h):
        """Integral over the step of the bend's part of the frequency, in cycles."""
        if self.bend is None:
            return 0.0
        tau = h * (NODES + 1) / 2
        x_t = tau[:, None] * self.poles
        z = z0 + tau[:, None] * _phi1(x_t) * (self.poles * z0 + g)
        vtune = (z @ self.modes[self.tune]).real
        return h / 2 * float(WEIGHTS @ self.bend(vtune))

    def rate(self, x, current):
        rate = self.a[4] @ x + self.b[4] @ np.array([current, 1.0])
        return rate if self.bend is None else rate + float(self.bend(x[self.tune]))


def _bend(loop):
    """The band's curve less its tangent at the lock voltage, as a function of vtune in Hz,
    or None for a straight band."""
    if len(loop.curve) == 0:
        return None
    vtunes, frequencies = (np.asarray(values, dtype=float) for values in loop.curve)
    if vtunes.ndim != 1 or vtunes.size < 4 or vtunes.shape != frequencies.shape or np.any(np.diff(vtunes) <= 0):
        raise ValueError("the tuning curve needs four or more points at rising vtune")
    spline = CubicSpline(vtunes, frequencies)
    slope = spline.derivative()
    low, high = vtunes[0], vtunes[-1]

    def frequency(v):
        inside = np.clip(v, low, high)
        return spline(inside) + slope(inside) * (v - inside)

    centre, rest = loop.vtune, frequency(loop.vtune)
    return lambda v: frequency(v) - rest - loop.kvco * (v - centre)


def _phi1(x):
    """(exp(x) - 1) / x, continued to 1 at x = 0."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1 + x / 2, np.expm1(safe) / safe)


def _phi2(x):
    """(exp(x) - 1 - x) / x^2, continued to 1/2 at x = 0."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    return np.where(small, 0.5 + x / 6 + x * x / 24, (np.expm1(safe) - safe) / (safe * safe))


# ------------------------------------------------------------------ static offset
def static_offset(loop):
    """div edge minus reference edge at which the charge of a cycle sums to zero (s)."""
    up, down = loop.icp_up, loop.icp_dn
    excess = (up - down) * loop.overlap_s + loop.pulse_charge
    if excess <= 0:
        return -excess / up
    return -excess / down


# ------------------------------------------------------------------ simulation
def simulate(loop, cycles, phase_step=0.0, frequency_step=0.0, engage_cycle=None, start=None):
    start = start or Start()
    period = 1 / loop.reference_hz
    divide = loop.divide
    rest_hz = divide * loop.reference_hz + frequency_step
    modes = {False: _Mode(loop, False, rest_hz), True: _Mode(loop, True, rest_hz)}
    engaged = engage_cycle is not None and engage_cycle <= 0
    mode = modes[engaged]

    # begin half a period before reference edge 0, with div edge 0 where asked
    first = start.delay if start.delay is not None else static_offset(loop) + phase_step
    t = -period / 2
    offset = loop.filter.buffer_offset
    x = np.full(5, loop.vtune - offset if engaged else loop.vtune)
    x[3] = loop.vtune if engaged else loop.vtune + offset
    x[0] += start.c1_error
    x[4] = -rest_hz * (first - t)

    up = down = False
    reset_at = None
    ref_index = div_index = 0
    div_edges = np.full(cycles, np.nan)

    while div_index < cycles:
        pumping = t >= start.pump_on
        current = (loop.icp_up * up - loop.icp_dn * down) if pumping else 0.0
        events = [ref_index * period]
        if reset_at is not None:
            events.append(reset_at)
        if not pumping:
            events.append(start.pump_on)
        until = max(min(events), t)

        # div edge before the next scheduled event?
        target = divide * div_index
        ahead = mode.step(x, current, until - t)
        if ahead[4] >= target:
            when, x = _edge(mode, x, current, t, until, target)
            t = when
            div_edges[div_index] = when
            div_index += 1
            down = True
            if up and reset_at is None:
                reset_at = t + loop.overlap_s
            continue

        x, t = ahead, until
        if reset_at is not None and t >= reset_at:
            up = down = False
            reset_at = None
            if pumping:
                x[1] += loop.pulse_charge / loop.filter.c2
        if t >= ref_index * period:
            if engage_cycle is not None and ref_index == engage_cycle and not engaged:
                x = _engage(loop, x)
                engaged = True
                mode = modes[True]
            ref_index += 1
            up = True
            if down and reset_at is None:
                reset_at = t + loop.overlap_s
    return div_edges - np.arange(cycles) * period


def _edge(mode, x, current, t0, t1, target):
    """Time in [t0, t1] at which the phase reaches target, and the state there."""
    lo, hi = t0, t1
    when = t0 + (target - x[4]) / max(mode.rate(x, current), 1.0)
    when = min(max(when, lo), hi)
    for _ in range(ITERATIONS):
        state = mode.step(x, current, when - t0)
        miss = state[4] - target
        if miss >= 0:
            hi = when
        else:
            lo = when
        if hi - lo < TOLERANCE_S or abs(miss) < 1e-9:
            break
        newton = when - miss / max(mode.rate(state, current), 1.0)
        when = newton if lo < newton < hi else (lo + hi) / 2
    return when, state


def _engage(loop, x):
    """The varactors leave the third pole's node and share their charge with C4."""
    part = loop.filter
    x = x.copy()
    x[3] = (part.c4 * x[3] + part.cvar * x[2]) / (part.c4 + part.cvar)
    return x
