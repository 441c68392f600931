# ------------------------------------------------------------------ noise.py
# Output phase noise by source and integrated jitter
"""Output phase noise of the locked loop by source, and its integrated jitter.

    Sources(frequency, pump, filter_engaged, filter_bypassed, buffer_engaged, buffer_bypassed,
            oscillator, varactor, reference, divider, notes={}, figures={})
        one-sided spectra on the frequency grid (Hz): pump in A^2/Hz at the pump output,
        filter, buffer and varactor in V^2/Hz at vtune (the varactor entry is the varactor
        gate bias's noise, which tunes like vtune), oscillator, reference and divider in
        rad^2/Hz (free-running oscillator, reference at the PFD, div at the PFD)
    output_noise(loop, sources, f=None, engaged=True)   {source: L(f)}, single sideband, 1/Hz
    rms_jitter(f, ssb, f0, low=10e3, high=40e6)         sqrt(2 * integral of L df) / (2 pi f0), s
    jitter(loop, sources, engaged=True)                 {source: s, "total": s}
    buffer_cost(loop, sources)                          the buffer's in-band cost (dict)
    figures(loop, sources)                              printed figures (jitter_ps, buffer_jitter_fs, ...)
    plot(path, loop, sources)                           PNG of L(f) by source, engaged

loop is a model.loop.Loop (icp, kvco, divide, reference_hz, z(f, engaged)). Each source
reaches the output through its own transfer: the reference, the divider and the pump
(input-referred through Icp / 2 pi) through N G / (1 + G); the filter, buffer and varactor
bias through Kvco / f and 1 / (1 + G); the free-running oscillator through 1 / (1 + G).
"""

from dataclasses import dataclass, field

import numpy as np

from model.loop import open_loop

LOW_HZ      = 10e3
HIGH_HZ     = 40e6
GRID_POINTS = 2000
IN_BAND_HZ  = 1e6
SOURCES     = ("pump", "filter", "buffer", "oscillator", "reference", "divider")


# ------------------------------------------------------------------ sources
@dataclass
class Sources:
    frequency: np.ndarray
    pump: np.ndarray
    filter_engaged: np.ndarray
    filter_bypassed: np.ndarray
    buffer_engaged: np.ndarray
    buffer_bypassed: np.ndarray
    oscillator: np.ndarray
    varactor: np.ndarray
    reference: np.ndarray
    divider: np.ndarray
    notes: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    def spectra(self):
        return {name: getattr(self, name) for name in
                ("pump", "filter_engaged", "filter_bypassed", "buffer_engaged", "buffer_bypassed",
                 "oscillator", "varactor", "reference", "divider")}

    def check(self, low=LOW_HZ, high=HIGH_HZ):
        """Raise ValueError unless every spectrum is finite, positive and spans low to high."""
        f = np.asarray(self.frequency, dtype=float)
        if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(f)):
            raise ValueError("noise frequency grid is empty, unsorted or garbled")
        if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
            raise ValueError(f"noise grid {f[0]:.3g} to {f[-1]:.3g} Hz does not span {low:.3g} to {high:.3g} Hz")
        for name, spectrum in self.spectra().items():
            spectrum = np.asarray(spectrum, dtype=float)
            if spectrum.shape != f.shape:
                raise ValueError(f"noise source {name} has {spectrum.size} points against {f.size}")
            if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
                raise ValueError(f"noise source {name} is negative, zero or nan")


def _resample(sources, name, f):
    """Log-log interpolation of one spectrum onto f."""
    x = np.log(sources.frequency)
    return np.exp(np.interp(np.log(f), x, np.log(np.asarray(getattr(sources, name), dtype=float))))


def _grid(low=LOW_HZ, high=HIGH_HZ):
    return np.geomspace(low, high, GRID_POINTS)


# ------------------------------------------------------------------ shaping
def output_noise(loop, sources, f=None, engaged=True):
    """Single-sideband phase noise L(f) at the output, 1/Hz, for each source."""
    sources.check()
    f = _grid() if f is None else np.asarray(f, dtype=float)
    g = open_loop(loop, f, engaged)
    low_pass = np.abs(loop.divide * g / (1 + g)) ** 2
    high_pass = np.abs(1 / (1 + g)) ** 2
    tuning = (loop.kvco / f) ** 2 * high_pass
    mode = "engaged" if engaged else "bypassed"

    phase = {
        "pump":       _resample(sources, "pump", f) * (2 * np.pi / loop.icp) ** 2 * low_pass,
        "filter":     _resample(sources, f"filter_{mode}", f) * tuning,
        "buffer":     _resample(sources, f"buffer_{mode}", f) * tuning,
        "oscillator": _resample(sources, "oscillator", f) * high_pass + _resample(sources, "varactor", f) * tuning,
        "reference":  _resample(sources, "reference", f) * low_pass,
        "divider":    _resample(sources, "divider", f) * low_pass,
    }
    return {name: spectrum / 2 for name, spectrum in phase.items()}


# ------------------------------------------------------------------ integration
def rms_jitter(f, ssb, f0, low=LOW_HZ, high=HIGH_HZ):
    """RMS jitter in s of single-sideband phase noise ssb (1/Hz), both sidebands, low to high."""
    f = np.asarray(f, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError("phase noise does not span the integration band")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise ValueError("phase noise is negative or nan")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))

    # trapezoids in log f, where the grid is even
    power = np.trapezoid(ssb[inside] * f[inside], np.log(f[inside]))
    return float(np.sqrt(2 * power) / (2 * np.pi * f0))


def jitter(loop, sources, engaged=True):
    """RMS jitter in s, 10 kHz to 40 MHz, of each source and of all together."""
    f = _grid()
    f0 = loop.divide * loop.reference_hz
    spectra = output_noise(loop, sources, f, engaged)
    found = {name: rms_jitter(f, spectrum, f0) for name, spectrum in spectra.items()}
    found["total"] = rms_jitter(f, sum(spectra.values()), f0)
    return found


def buffer_cost(loop, sources):
    """The adaptive buffer's in-band cost: jitter and L at IN_BAND_HZ with and without its noise."""
    f = _grid()
    f0 = loop.divide * loop.reference_hz
    engaged = output_noise(loop, sources, f, True)
    bypassed = output_noise(loop, sources, f, False)
    with_buffer = sum(engaged.values())
    without = with_buffer - engaged["buffer"]
    at = np.argmin(np.abs(np.log(f / IN_BAND_HZ)))
    return {
        "total_fs":            1e15 * rms_jitter(f, with_buffer, f0),
        "without_buffer_fs":   1e15 * rms_jitter(f, without, f0),
        "bypassed_fs":         1e15 * rms_jitter(f, sum(bypassed.values()), f0),
        "buffer_fs":           1e15 * rms_jitter(f, engaged["buffer"], f0),
        "in_band_dbc":         10 * np.log10(with_buffer[at]),
        "in_band_without_dbc": 10 * np.log10(without[at]),
        "in_band_cost_db":     10 * np.log10(with_buffer[at] / without[at]),
    }


def figures(loop, sources):
    """Printed figures: total jitter in ps, each source's part in fs, the buffer's cost, the
    free-running oscillator's L at IN_BAND_HZ (where the loop does not act) and the
    measurement's own figures."""
    engaged = jitter(loop, sources, True)
    cost = buffer_cost(loop, sources)
    found = {"jitter_ps": engaged["total"] * 1e12, "buffer_jitter_fs": engaged["buffer"] * 1e15}
    found.update({f"{name}_jitter_fs": engaged[name] * 1e15 for name in SOURCES if name != "buffer"})
    at = np.array([IN_BAND_HZ])
    found.update({
        "oscillator_free_dbc":      10 * np.log10(_resample(sources, "oscillator", at)[0] / 2),
        "jitter_bypassed_ps":       cost["bypassed_fs"] / 1e3,
        "jitter_without_buffer_ps": cost["without_buffer_fs"] / 1e3,
        "in_band_dbc":              cost["in_band_dbc"],
        "buffer_in_band_cost_db":   cost["in_band_cost_db"],
    })
    found.update(sources.figures)
    return found


# ------------------------------------------------------------------ figure
def plot(path, loop, sources):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = _grid()
    spectra = output_noise(loop, sources, f, True)
    times = jitter(loop, sources, True)
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=100)
    for name, spectrum in spectra.items():
        axes.semilogx(f, 10 * np.log10(spectrum), linewidth=1,
                      label=f"{name} {times[name] * 1e15:.0f} fs")
    axes.semilogx(f, 10 * np.log10(sum(spectra.values())), color="black", linewidth=1.5,
                  label=f"total {times['total'] * 1e15:.0f} fs")
    axes.set_title(f"Phase noise by source, engaged {loop.label}", fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
