# ------------------------------------------------------------------ measure.py
# Edge, frequency, phase, power and band figures

import numpy as np

EDGES = ("rise", "fall", "both")


# ------------------------------------------------------------------ input checks
def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or inf in the data")
    return array


def _increasing(name, values, least):
    array = _finite(name, values)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name}: need a flat list of at least {least} values")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return array


def _trace(t, values):
    t = _increasing("t", t, 2)
    values = _finite("values", values)
    if values.shape != t.shape:
        raise ValueError(f"{values.size} values for {t.size} time points")
    return t, values


def _integral(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


# ------------------------------------------------------------------ edges and frequency
def crossings(t, v, level, edge="rise"):
    """Times at which v passes level, interpolated linearly between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _trace(t, v)
    level = float(_finite("level", level))
    above = v >= level

    # A sample exactly on the level counts as above, so it starts a rise only once.
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    wanted = {"rise": rising, "fall": falling, "both": rising | falling}[edge]

    i = np.flatnonzero(wanted)
    share = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + share * (t[i + 1] - t[i])


def frequency(t, v, level, skip=0):
    """Mean frequency in Hz over the rising crossings left after skip."""
    if skip < 0:
        raise ValueError(f"skip must not be negative, got {skip}")
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after skipping {skip}, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])



def period_counts(t, tank, div, level):
    """Rising zero crossings of the tank in each div period, as rows of (start, end, count)
    between successive rising div edges at level."""
    tank_edges = crossings(t, tank, 0.0, "rise")
    div_edges = crossings(t, div, level, "rise")
    if div_edges.size < 2:
        raise ValueError(f"{div_edges.size} rising div edges, need 2")
    counts = np.searchsorted(tank_edges, div_edges[1:]) - np.searchsorted(tank_edges, div_edges[:-1])
    return np.column_stack((div_edges[:-1], div_edges[1:], counts))

# ------------------------------------------------------------------ loop figures
def _cycles(ref_edges, div_edges):
    """Div edges in each reference cycle, taken as the half period either side of its edge,
    and the lag of the div edge where there is exactly one."""
    ref = _increasing("ref_edges", ref_edges, 2)
    div = _increasing("div_edges", div_edges, 1)
    spacing = np.diff(ref)
    period = np.median(spacing)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise ValueError("reference edges are not evenly spaced, so cycles can't be told apart")

    first = np.searchsorted(div, ref - period / 2)
    counts = np.searchsorted(div, ref + period / 2) - first
    lags = np.full(ref.size, np.nan)
    single = counts == 1
    lags[single] = div[first[single]] - ref[single]
    return lags, counts


def phase_errors(ref_edges, div_edges):
    """Div edge minus reference edge, one value for each reference edge. A cycle that holds
    no div edge or more than one gives NaN, so an index always names a reference cycle."""
    lags, _ = _cycles(ref_edges, div_edges)
    if np.all(np.isnan(lags)):
        raise ValueError("no reference cycle holds exactly one div edge")
    return lags


def slips(ref_edges, div_edges):
    """Div edges lost or gained against the reference over the cycles of ref_edges."""
    _, counts = _cycles(ref_edges, div_edges)
    return int(np.sum(np.abs(counts - 1)))


def correction(error, control):
    """Share in % of the control run's phase error that the loop removed by the same cycle.
    An error driven past zero gives the negative ratio instead, so an overshoot never
    reads as a large correction."""
    error = float(_finite("error", error))
    control = float(_finite("control", control))
    if control == 0:
        raise ValueError("the control run's error is zero, so no share of it can be taken")
    ratio = error / control
    return 100 * (1 - ratio) if ratio >= 0 else 100 * ratio


def model_error(measured, modelled, step):
    """Largest difference of two phase-error runs paired by cycle, in % of the step."""
    measured = _finite("measured", measured)
    modelled = _finite("modelled", modelled)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != modelled.shape:
        raise ValueError(f"{measured.size} measured cycles against {modelled.size} modelled")
    step = float(_finite("step", step))
    if step == 0:
        raise ValueError("the step is zero")
    return 100 * float(np.max(np.abs(measured - modelled))) / abs(step)


def worst(values):
    """The value of largest magnitude, with its sign."""
    array = _finite("values", values).ravel()
    if array.size == 0:
        raise ValueError("no values")
    return float(array[np.argmax(np.abs(array))])


def average_power(t, current, vdd, start, stop):
    """Supply power in W, vdd times the mean delivered current over [start, stop]."""
    t, current = _trace(t, current)
    vdd = float(_finite("vdd", vdd))
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start}..{stop} s is empty or outside {t[0]}..{t[-1]} s")

    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    y = np.interp(x, t, current)
    power = vdd * _integral(x, y) / (stop - start)
    if not power > 0:
        raise ValueError(f"supply power of {power:.4g} W is not positive: a sign or probe is wrong")
    return power


def overlap(bands):
    """Least overlap of bands k and k + 1 in code order, as a share of the narrower one.

    The codes must step the frequency one way throughout, as the band search assumes.
    A pair that steps against the overall direction counts as minus its overlap, so a
    bank out of order fails the row instead of hiding behind a sort."""
    ends = _finite("bands", bands)
    if ends.ndim != 2 or ends.shape[1] != 2 or ends.shape[0] < 2:
        raise ValueError("need at least 2 bands, each a pair of frequencies")
    low = ends.min(axis=1)
    high = ends.max(axis=1)
    if np.any(high == low):
        raise ValueError("a band has zero width")

    centre = (low + high) / 2
    direction = np.sign(centre[-1] - centre[0])
    in_order = (np.sign(np.diff(centre)) == direction) & (direction != 0)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    share = shared / narrower
    return float(np.min(np.where(in_order, share, -np.abs(share))))


def cycle_charge(t, current, start, period):
    """Charge of CURRENT over one period from START, ends interpolated."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 3 or t.shape != current.shape or not np.all(np.isfinite(current)) or np.any(np.diff(t) <= 0):
        raise ValueError("current trace is empty or garbled")
    if start < t[0] or start + period > t[-1]:
        raise ValueError(f"cycle from {start * 1e9:.3f} ns lies outside the run")
    inside = (t > start) & (t < start + period)
    grid = np.concatenate(([start], t[inside], [start + period]))
    values = np.interp(grid, t, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))
