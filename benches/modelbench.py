# ------------------------------------------------------------------ modelbench.py
# Loop model from the parts measured at the corner

import resource
import sys
import time

import numpy as np

import noise
import plant
from model import loop as model
from model import noise as noise_model

BANDWIDTH_ROW_MHZ = (1.2, 3.2)    # to pick the point nearest either end of the row
GAIN_WINDOW = (0.65, 1.75)


# ------------------------------------------------------------------ worst points
def nearest_limit(crossovers_hz):
    """Index of the crossover with the least ratio margin to the bandwidth row."""
    low, high = BANDWIDTH_ROW_MHZ
    mhz = np.asarray(crossovers_hz) / 1e6
    return int(np.argmin(np.minimum(mhz / low, high / mhz)))


def worst(loops, engaged, gain=1.0):
    """Least margin over LOOPS, and the crossover and closed-loop 3 dB at the point nearest a limit."""
    figures = [model.summary(loop, engaged, gain) for loop in loops]
    k = nearest_limit([figure.crossover_hz for figure in figures])
    sampled = [figure.margin_deg - model.sampling_lag_deg(loop, figure.crossover_hz)
               for loop, figure in zip(loops, figures)]
    return {
        "pm_deg":       min(figure.margin_deg for figure in figures),
        "pm_sampled":   min(sampled),
        "bw_mhz":       figures[k].crossover_hz / 1e6,
        "closed_mhz":   figures[k].closed_loop_hz / 1e6,
        "bw_low_mhz":   min(figure.crossover_hz for figure in figures) / 1e6,
        "bw_high_mhz":  max(figure.crossover_hz for figure in figures) / 1e6,
        "point":        loops[k].label,
    }


# ------------------------------------------------------------------ noise
def noise_figures(here, loop, kicked=None):
    """Jitter by source from the corner's noise runs, and at tt the plot of phase noise.
    KICKED is the future of the oscillator's kick run at LOOP's band and vtune, if started."""
    sources = noise.measure(here, loop, kicked)
    if here["name"] == "tt":
        noise_model.plot(here["folder"] / "noise_tt.png", loop, sources)
    return noise_model.figures(loop, sources)


# ------------------------------------------------------------------ plot
def plot(path, loop):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(1e4, 3e8, 400)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for engaged, name in ((False, "bypassed"), (True, "engaged")):
        g = model.open_loop(loop, f, engaged)
        top.semilogx(f, 20 * np.log10(np.abs(g)), label=name)
        bottom.semilogx(f, np.degrees(np.unwrap(np.angle(g))), label=name)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_ylabel("|G| (dB)")
    bottom.set_ylabel("angle of G (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend()
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Open loop at {loop.label}, parts measured on transistors, tt")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------ bench
def run(here):
    started = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # The oscillator's kick run needs only the lock point, so it runs beside the pump runs.
    parts = plant.measure(here, beside=lambda band, vtune, divide: noise.kick_run_at(here, band, vtune, divide))
    engaged = worst(parts.loops, True)
    bypassed = worst(parts.loops, False)
    lock = [parts.at(divide) for divide in plant.DIVIDES]
    low_gain = worst(lock, True, GAIN_WINDOW[0])
    high_gain = worst(lock, True, GAIN_WINDOW[1])

    figures = {
        "pm_deg":                 engaged["pm_deg"],
        "bw_mhz":                 engaged["bw_mhz"],
        "pm_sampled_deg":         engaged["pm_sampled"],
        "bw_closed_mhz":          engaged["closed_mhz"],
        "bw_low_mhz":             engaged["bw_low_mhz"],
        "bw_high_mhz":            engaged["bw_high_mhz"],
        "pm_bypassed_deg":        bypassed["pm_deg"],
        "bw_bypassed_mhz":        bypassed["bw_mhz"],
        "bw_closed_bypassed_mhz": bypassed["closed_mhz"],
        "pm_gain_low_deg":        low_gain["pm_deg"],
        "bw_gain_low_mhz":        low_gain["bw_low_mhz"],
        "pm_gain_high_deg":       high_gain["pm_deg"],
        "bw_gain_high_mhz":       high_gain["bw_high_mhz"],
        **parts.figures,
    }
    try:
        figures.update(noise_figures(here, parts.at(plant.DIVIDES[0]), parts.beside))
    except Exception:
        # the run fails, but the loop's figures still go to the log
        for name, value in figures.items():
            print(f"before the noise run failed: {name} = {value:.6g}", file=sys.stderr)
        raise
    if here["name"] == "tt":
        plot(here["folder"] / "model_tt.png", parts.at(plant.DIVIDES[0]))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before + time.process_time() - started
    figures["cpu_min"] = cpu / 60
    print(f"worst point: engaged {engaged['point']}, bypassed {bypassed['point']}")
    return figures
