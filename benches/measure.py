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


# ------------------------------------------------------------------ loop figures
def phase_errors(ref_edges, div_edges):
    """Divider edge minus reference edge, for every pair closer than half a period."""
    ref = _increasing("ref_edges", ref_edges, 2)
    div = _increasing("div_edges", div_edges, 1)
    half = np.median(np.diff(ref)) / 2

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    lag_after = div[after] - ref
    lag_before = div[before] - ref
    lag = np.where(np.abs(lag_before) < np.abs(lag_after), lag_before, lag_after)

    paired = lag[np.abs(lag) < half]
    if paired.size == 0:
        raise ValueError("no divider edge lies within half a reference period")
    return paired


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
    return vdd * _integral(x, y) / (stop - start)


def overlap(bands):
    """Least overlap of neighbouring bands, as a share of the narrower one."""
    ends = _finite("bands", bands)
    if ends.ndim != 2 or ends.shape[1] != 2 or ends.shape[0] < 2:
        raise ValueError("need at least 2 bands, each a pair of frequencies")
    low = ends.min(axis=1)
    high = ends.max(axis=1)
    if np.any(high == low):
        raise ValueError("a band has zero width")

    order = np.argsort((low + high) / 2)
    low, high = low[order], high[order]
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(shared / narrower))
