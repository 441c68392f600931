# ------------------------------------------------------------------ lock.py
# Whole transistor loop locking from a phase step

import os
import resource
import time
from pathlib import Path

import numpy as np

import measure
import ngspice
import tuning
from ngspice import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "solaf_top.spice"

# ------------------------------------------------------------------ run plan
REFERENCE_HZ = 192e6
DIVIDE = 30
STEP_S = 280e-12           # div edge behind the reference edge at the start
RUN_S = 0.6e-6             # fixed length after the pump is enabled
RELEASE_S = 40e-9          # counter reset released once the tank's bias has settled
STEPS_PER_CYCLE = 50
BANDS = list(range(16))
VTUNE_MID = 0.575          # middle of the buffer's swing
VTUNE_DELTA = 0.1
TRIM = 8
GAIN = 1
LAST_CYCLES = 20
KIT_CELLS = ["sg13g2_buf_2", "sg13g2_inv_1"]
CYCLES = 10
CYCLES_STEP_S = 100e-12
PROBE_S = 0.5e-9           # reference source delay in the start-up run
KICK_V = 0.005             # tank imbalance that starts the oscillation


# ------------------------------------------------------------------ deck
def bench(vdd, band, vtune, reference_delay, pump_on, stop, ref_running=True, divide=DIVIDE):
    """The top cell with its bench sources: clocks through a kit buffer, controls through 1 k.
    With ref_running False the reference gives a single rising edge at reference_delay."""
    bits = {f"band{k}": (band >> k) & 1 for k in range(4)}
    bits.update({f"trim{k}": (TRIM >> k) & 1 for k in range(4)})
    bits.update({f"gain{k}": (GAIN >> k) & 1 for k in range(2)})
    bits.update({"s": divide - 30, "vco_en": 1, "hold": 0, "preset": 0, "engage": 1})
    period = 1 / REFERENCE_HZ
    max_step = period / divide / STEPS_PER_CYCLE
    lines = [
        ".include " + str(TOP),
        "",
        "* supplies: the IP's own and the bench's",
        f"vdd_ip  vdd   0 {vdd}",
        f"vdd_tb  vtb   0 {vdd}",
        "",
        "* static controls",
    ]
    for name, value in bits.items():
        lines.append(f"v{name:<8} {name}_src 0 {vdd * value}")
        lines.append(f"r{name:<8} {name}_src {name} 1k")
    lines += [
        "",
        "* counter reset and pump enable, 50 ps edges through 1 k",
        f"vdiv_rstb rstb_src 0 pwl(0 0 {RELEASE_S:.6e} 0 {RELEASE_S + 50e-12:.6e} {vdd})",
        "rdiv_rstb rstb_src div_rstb 1k",
        f"vcp_en cpen_src 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 50e-12:.6e} {vdd})",
        "rcp_en cpen_src cp_en 1k",
        "",
        "* reference: pulse through 200 ohm into a kit buffer",
    ]
    if ref_running:
        lines.append(f"vref ref_src 0 pulse(0 {vdd} {reference_delay:.5e} 50p 50p "
                     f"{period / 2 - 50e-12:.5e} {period:.5e})")
    else:
        lines.append(f"vref ref_src 0 pwl(0 0 {reference_delay:.5e} 0 {reference_delay + 50e-12:.5e} {vdd})")
    lines += [
        "rref ref_src ref_in 200",
        "xrefbuf ref ref_in vtb 0 sg13g2_buf_2",
        "",
        "* output load, 50 fF a side",
        "xcloadp outp 0 cap_cmim w=5.77u l=5.77u",
        "xcloadn outn 0 cap_cmim w=5.77u l=5.77u",
        "",
        "xtop vdd 0 ref div_rstb s band3 band2 band1 band0 trim3 trim2 trim1 trim0",
        "+ gain1 gain0 cp_en vco_en hold preset engage div sample outp outn solaf_top",
        "",
        *preset(vdd, vtune),
        "",
        ".control",
        "set num_threads=1",
        "save v(ref) v(div) v(xtop.tp) v(xtop.tn) v(xtop.vtune) i(vdd_ip)",
        f"tran {max_step:.3e} {stop:.5e} 0 {max_step:.3e}",
        "let tank = v(xtop.tp) - v(xtop.tn)",
        "let supply = -i(vdd_ip)",
        "wrdata loop.txt v(ref) v(div) tank v(xtop.vtune) supply",
        "rusage totcputime",
        ".endc",
    ]
    return "\n".join(lines)


def bench_cells(here):
    """Kit cells of the top level and the bench that no leaf cell brings along."""
    return ngspice.kit_cells(here["folder"], here["netlist"], KIT_CELLS)


def preset(vdd, vtune):
    """Filter at the lock voltage and a kick to start the tank."""
    if os.environ.get("SOLAF_STANDINS"):
        # ngspice 45 crashes on .ic with XSPICE devices in the deck, so the stand-in
        # run forces the filter through a source that lets go after 0.5 ns
        return ["* filter preset",
                f"bpreset xtop.cpout 0 i = (time < 0.5n) * (v(xtop.cpout) - {vtune:.4f}) * 0.1"]
    return ["* filter preset and a kick to start the tank",
            f".ic v(xtop.cpout)={vtune:.4f}",
            f".ic v(xtop.tp)={vdd / 2 + KICK_V:.4f} v(xtop.tn)={vdd / 2 - KICK_V:.4f}"]


def lock_point(here, divide=DIVIDE):
    """Band and tuning voltage that put the loaded oscillator on N times the reference."""
    target = REFERENCE_HZ * divide
    guesses = tuning.nodesets(here)
    middle = 1e9 * tuning.oscillate(here, [(band, VTUNE_MID) for band in BANDS], "search", guesses)
    band = BANDS[int(np.argmin(abs(middle - target)))]
    low, high = VTUNE_MID - VTUNE_DELTA, VTUNE_MID + VTUNE_DELTA
    f_low, f_high = 1e9 * tuning.oscillate(here, [(band, low), (band, high)], "slope", guesses)
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise SimulationError(f"band {band}: frequency does not rise with vtune")
    vtune = VTUNE_MID + (target - middle[band]) / kvco
    return band, float(vtune), float(kvco)


def start_up(here, band, vtune, divide=DIVIDE):
    """Start-up run with the pump gated: the rising div edges after the counter's release,
    the oscillator frequency they give, and the delay of the reference from its source to
    the detector."""
    folder = here["folder"]
    stop = RELEASE_S + 2.5 / REFERENCE_HZ
    deck = bench(here["vdd"], band, vtune, PROBE_S, 2 * stop, stop, ref_running=False, divide=divide)
    ngspice.run(folder, "start", deck.replace("loop.txt", "start.txt"), here["header"], here["netlist"],
                bench_cells(here))
    t, ref, div, tank, vt, supply = read_wrdata(folder / "start.txt", 5)
    edges = measure.crossings(t, div, here["vdd"] / 2, "rise")
    if len(edges) < 2:
        raise SimulationError("the counter gave fewer than two div edges after its release")
    frequency = divide * (len(edges) - 1) / (edges[-1] - edges[0])
    reference = measure.crossings(t, ref, here["vdd"] / 2, "rise")
    return edges, frequency, reference[0] - PROBE_S


# ------------------------------------------------------------------ lock transient
def transient(here, divide, step, length):
    """Lock the oscillator near N times the reference, start STEP behind it with the pump on,
    and run LENGTH. Returns the waveforms, the reference edges after pump-on and the set-up."""
    folder = here["folder"]
    vdd = here["vdd"]
    period = 1 / REFERENCE_HZ

    band, vtune, kvco = lock_point(here, divide)

    # The tank's bias settles for about 40 ns after the kick, so the counter is released only
    # then, as on the chip. Until then the reference only sets UP again and again, which
    # leaves the gated pump's switches still, so the filter keeps its preset.
    # A second start-up run at the trimmed vtune gives the first div edge itself, because
    # the counter's first edge after release can move by a whole prescaler cycle.
    edges, frequency, latency = start_up(here, band, vtune, divide)
    vtune += (REFERENCE_HZ * divide - frequency) / kvco
    edges, frequency, latency = start_up(here, band, vtune, divide)
    anchor = edges[0]

    # reference edges placed STEP ahead of the div edges, pump on after the anchoring div edge
    first = anchor + period - step - latency
    reference_delay = (first - 0.5e-9) % period + 0.5e-9
    pump_on = anchor + 0.3 * period
    stop = pump_on + length
    deck = bench(vdd, band, vtune, reference_delay, pump_on, stop, divide=divide)

    started = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(folder, "loop", deck, here["header"], here["netlist"], bench_cells(here))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before + time.process_time() - started

    t, ref, div, tank, vt, supply = read_wrdata(folder / "loop.txt", 5)
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > pump_on]
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    setup = {"band": band, "vtune_v": vtune, "kvco_mhz_per_v": kvco / 1e6, "cpu_min": cpu / 60}
    return t, tank, vt, supply, ref_edges, div_edges, stop, setup


def run(here):
    vdd = here["vdd"]
    t, tank, vt, supply, ref_edges, div_edges, stop, setup = transient(here, DIVIDE, STEP_S, RUN_S)
    errors = measure.phase_errors(ref_edges, div_edges)
    if len(errors) < LAST_CYCLES + 2:
        raise SimulationError(f"only {len(errors)} paired edges in the lock run")
    power = measure.average_power(t, supply, vdd, stop - 100e-9, stop)

    if here["name"] == "tt":
        plot(here["folder"], ref_edges[: len(errors)], errors, t, vt)
    return {
        "step_ps":        errors[0] * 1e12,
        "phase_error_ps": abs(measure.worst(errors[-LAST_CYCLES:])) * 1e12,
        "power_mw":       power * 1e3,
        **setup,
    }


def cycles(here):
    """Ten reference cycles at N = 31 from 100 ps of phase error: the oscillator count of
    every div period and the share of the error that the loop removes."""
    divide = 31
    t, tank, vt, supply, ref_edges, div_edges, stop, setup = transient(
        here, divide, CYCLES_STEP_S, (CYCLES + 1.1) / REFERENCE_HZ)
    errors = measure.phase_errors(ref_edges, div_edges)
    if len(errors) < CYCLES + 1:
        raise SimulationError(f"only {len(errors)} paired edges in {CYCLES} cycles")
    counts = oscillator_counts(t, tank, div_edges[div_edges > ref_edges[0] - 0.5 / REFERENCE_HZ])
    return {
        "count_errors":        int(np.sum(counts != divide)),
        "counted":             len(counts),
        "error_reduction_pct": 100 * (1 - abs(errors[CYCLES]) / abs(errors[0])),
        "step_ps":             errors[0] * 1e12,
        **setup,
    }


def oscillator_counts(t, tank, div_edges):
    """Rising zero crossings of the tank in each div period."""
    if len(div_edges) < 2:
        raise SimulationError("fewer than two div edges to count between")
    tank_edges = measure.crossings(t, tank, 0.0, "rise")
    return np.diff(np.searchsorted(tank_edges, div_edges))


def plot(folder, times, errors, t, vtune):
    """Phase error and vtune averaged over each reference cycle, which hides the
    second-harmonic ripple that the varactors leave on vtune."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    averages = [np.trapezoid(vtune[(t >= start) & (t < stop)], t[(t >= start) & (t < stop)]) / (stop - start)
                for start, stop in zip(times[:-1], times[1:])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(times[:-1] * 1e9, averages, ".", markersize=3)
    bottom.set_ylabel("vtune, cycle average (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    kind = "behavioural stand-ins" if os.environ.get("SOLAF_STANDINS") else "transistors"
    figure.suptitle(f"Lock transient, {kind}, tt")
    figure.tight_layout()
    figure.savefig(folder / "lock_tt.png", dpi=90)
    plt.close(figure)
