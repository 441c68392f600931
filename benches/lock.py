# ------------------------------------------------------------------ lock.py
# Whole transistor loop locking from a phase step

import os
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import ngspice
import plant
import tuning
from model import time as model_time
from ngspice import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "solaf_top.spice"

# ------------------------------------------------------------------ run plan
REFERENCE_HZ    = 192e6
DIVIDE          = 30
STEP_S          = 280e-12   # div edge behind the reference edge at the PFD's release
RUN_S           = 0.6e-6    # fixed length after the PFD's release
PUMP_ON_S       = 5e-9      # pump enabled while the PFD is held in reset
RELEASE_S       = 25e-9     # counter reset released once the tank has settled from its start
RELEASE_PHASE   = 0.3       # PFD released this share of a period after the anchoring div edge
STEPS_PER_CYCLE = 50
VTUNE_MID       = 0.575     # middle of the buffer's swing
VTUNE_DELTA     = 0.1
TRIM            = 8
GAIN            = plant.GAIN
LAST_CYCLES     = 20
KIT_CELLS       = ["sg13g2_buf_2", "sg13g2_inv_1"]
CYCLES          = 10
CYCLES_STEP_S   = 100e-12
PROBE_S         = 0.5e-9    # reference source delay in the start-up runs
KICK_V          = 0.005     # tank imbalance that starts the oscillation
TRIM_WINDOW_S   = 5e-9      # tank read over this long before the counter's release
CONTROL_CYCLES  = CYCLES + 2.0
ANCHOR_CYCLES   = 2.0       # the short run that finds the anchoring div edge
ANCHOR_TOL_S    = 1e-12


# ------------------------------------------------------------------ deck
def bench(vdd, band, vtune, stop, reference_delay, ref_running=True, pump_on=None, pfd_release=None,
          divide=DIVIDE, tank=None):
    """The top cell with its bench sources: clocks through a kit buffer, controls through 1 k.
    With ref_running False the reference gives a single rising edge at reference_delay.
    A pump_on or pfd_release of None holds cp_en or pfd_rstb low throughout. TANK holds
    the oscillator's settled node voltages that the run starts from."""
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
        "* resets and pump enable, 50 ps edges through 1 k",
        *rising("div_rstb", RELEASE_S, vdd),
        *rising("pfd_rstb", pfd_release, vdd),
        *rising("cp_en", pump_on, vdd),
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
        "xtop vdd 0 ref div_rstb pfd_rstb s band3 band2 band1 band0 trim3 trim2 trim1 trim0",
        "+ gain1 gain0 cp_en vco_en hold preset engage div sample outp outn solaf_top",
        "",
        *preset(vdd, vtune, tank),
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


def rising(name, at, vdd):
    """A control that rises at AT, or stays low with AT None, through 1 k."""
    if at is None:
        source = f"v{name} {name}_src 0 0"
    else:
        source = f"v{name} {name}_src 0 pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {vdd})"
    return [source, f"r{name} {name}_src {name} 1k"]


def bench_cells(here):
    """Kit cells of the top level and the bench that no leaf cell brings along."""
    return ngspice.kit_cells(here["folder"], here["netlist"], KIT_CELLS)


def preset(vdd, vtune, tank=None):
    """Filter at the lock voltage, and the tank at its settled centre with a kick."""
    if os.environ.get("SOLAF_STANDINS"):
        # ngspice 45 crashes on .ic with XSPICE devices in the deck, so the stand-in
        # run forces the filter through a source that lets go after 0.5 ns
        return ["* filter preset",
                f"bpreset xtop.cpout 0 i = (time < 0.5n) * (v(xtop.cpout) - {vtune:.6f}) * 0.1"]
    tank = dict(tank or {"tp": vdd / 2, "tn": vdd / 2})
    tank["tp"] += KICK_V
    tank["tn"] -= KICK_V
    held = " ".join(f"v(xtop.{node})={value:.6f}" for node, value in tank.items())
    return ["* filter preset, tank and slow bias nodes at their settled values, and a kick",
            f".ic v(xtop.cpout)={vtune:.6f}",
            f".ic {held}"]


def settled_tank(guesses):
    """Node voltages of the tuning runs' settled start (tank centre and slow bias nodes),
    from the last .ic line of tuning.nodesets. The tank's common mode rises by about
    0.17 V (tt) as it starts to swing, so a start at mid-supply drifts for over 100 ns."""
    lines = re.findall(r"^\.ic\s+(.*)$", guesses, re.M)
    values = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", lines[-1])) if lines else {}
    if "tp" not in values or "tn" not in values:
        raise SimulationError("the tuning runs gave no settled start for the tank")
    return {node: float(value) for node, value in values.items()}


# ------------------------------------------------------------------ lock point
def lock_point(here, divide=DIVIDE):
    """Band and tuning voltage that put the loaded oscillator on N times the reference, its
    gain, and the settled node voltages of the tank."""
    target = REFERENCE_HZ * divide
    if os.environ.get("SOLAF_STANDINS"):
        # The behavioural oscillator has none of the nodes that the settling run probes, and
        # an .ic line crashes ngspice beside XSPICE devices, so the tuning runs get only
        # their kick, which keeps oscillate from adding its own .ic.
        guesses, tank = f".param kick={tuning.KICK_PP_C}\n", None
    else:
        guesses = tuning.nodesets(here)
        tank = settled_tank(guesses)
    middle = tuning.near_channels(here, VTUNE_MID, guesses, [target], "search")
    band = min(middle, key=lambda code: abs(middle[code] - target))
    low, high = VTUNE_MID - VTUNE_DELTA, VTUNE_MID + VTUNE_DELTA
    f_low, f_high = 1e9 * tuning.oscillate(here, [(band, low), (band, high)], "slope", guesses)
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise SimulationError(f"band {band}: frequency does not rise with vtune")
    vtune = VTUNE_MID + (target - middle[band]) / kvco
    return band, float(vtune), float(kvco), tank


def trim_frequency(here, band, vtune, divide=DIVIDE, tank=None):
    """Tank frequency over the TRIM_WINDOW_S before the counter's release, with the pump off
    and the PFD in reset."""
    folder = here["folder"]
    deck = bench(here["vdd"], band, vtune, RELEASE_S, PROBE_S, ref_running=False, divide=divide, tank=tank)
    ngspice.run(folder, "start", deck.replace("loop.txt", "start.txt"), here["header"], here["netlist"],
                bench_cells(here))
    t, ref, div, swing, vt, supply = read_wrdata(folder / "start.txt", 5)
    window = t > RELEASE_S - TRIM_WINDOW_S
    try:
        return measure.frequency(t[window], swing[window], 0.0)
    except ValueError as error:
        raise SimulationError(f"start: tank before the release: {error}") from None


def start_up(here, band, vtune, divide=DIVIDE, cycles=CONTROL_CYCLES, name="control", tank=None, cells=None):
    """Run with the pump off and the PFD in reset for CYCLES reference periods after the
    counter's release. Returns the rising div edges after the release, the tank's mean
    frequency after the release, and the delay of the reference from its source to the
    detector. CELLS are the kit cells' includes, written here when None."""
    folder = here["folder"]
    stop = RELEASE_S + cycles / REFERENCE_HZ
    deck = bench(here["vdd"], band, vtune, stop, PROBE_S, ref_running=False, divide=divide, tank=tank)
    ngspice.run(folder, name, deck.replace("loop.txt", f"{name}.txt"), here["header"], here["netlist"],
                bench_cells(here) if cells is None else cells)
    t, ref, div, swing, vt, supply = read_wrdata(folder / f"{name}.txt", 5)
    edges = measure.crossings(t, div, here["vdd"] / 2, "rise")
    edges = edges[edges > RELEASE_S]
    if len(edges) == 0:
        raise SimulationError(f"{name}: the counter gave no div edge after its release")
    released = t > RELEASE_S
    try:
        frequency = measure.frequency(t[released], swing[released], 0.0)
    except ValueError as error:
        raise SimulationError(f"{name}: tank after the release: {error}") from None
    reference = measure.crossings(t, ref, here["vdd"] / 2, "rise")
    if len(reference) != 1:
        raise SimulationError(f"{name}: {len(reference)} reference edges where one was sent")
    return edges, frequency, reference[0] - PROBE_S


# ------------------------------------------------------------------ lock transient
def transient(here, divide, step, length, point=None, beside=False):
    """Enable the pump with the PFD in reset, release the PFD so that its first div edge
    comes STEP after its first reference edge, and run LENGTH from the release. The control
    run is the same circuit with the pump off and the PFD in reset, for ten cycles. POINT
    is a lock point as lock_point gives it, found here when None. With BESIDE, a short run
    of the control's deck gives the anchoring div edge, and the control runs beside the
    loop run, which then waits for no more than that short run."""
    folder = here["folder"]
    vdd = here["vdd"]
    period = 1 / REFERENCE_HZ
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time()

    band, vtune, kvco, tank = point or lock_point(here, divide)

    # A short run trims vtune onto N times the reference at the counter's release, where the
    # tank still sits a few megahertz from the tuning runs' reading. The control run at the
    # trimmed vtune then gives the anchoring div edge itself, since the counter's first edge
    # after release can move by a whole prescaler cycle.
    frequency = trim_frequency(here, band, vtune, divide, tank)
    vtune += (REFERENCE_HZ * divide - frequency) / kvco
    cells = bench_cells(here)
    if beside:
        anchor_edges, _, latency = start_up(here, band, vtune, divide, ANCHOR_CYCLES, "anchor", tank, cells)
        anchor = anchor_edges[0]
    else:
        control_edges, control_hz, latency = start_up(here, band, vtune, divide, tank=tank, cells=cells)
        anchor = control_edges[0]

    # reference edges placed STEP ahead of the div edges, PFD released after the anchoring div edge
    first = anchor + period - step - latency
    reference_delay = (first - 0.5e-9) % period + 0.5e-9
    release = anchor + RELEASE_PHASE * period
    stop = release + length
    deck = bench(vdd, band, vtune, stop, reference_delay, pump_on=PUMP_ON_S, pfd_release=release,
                 divide=divide, tank=tank)
    if beside:
        with ThreadPoolExecutor(max_workers=1) as pool:
            control = pool.submit(start_up, here, band, vtune, divide, tank=tank, cells=cells)
            ngspice.run(folder, "loop", deck, here["header"], here["netlist"], cells)
            control_edges, control_hz, _ = control.result()
        # The short run is the control's deck cut short, so the two agree on the anchor.
        if abs(control_edges[0] - anchor) > ANCHOR_TOL_S:
            raise SimulationError(f"the anchoring div edge is {(control_edges[0] - anchor) * 1e12:.3f} ps "
                                  "later in the control run than in the short run")
    else:
        ngspice.run(folder, "loop", deck, here["header"], here["netlist"], cells)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - before

    t, ref, div, tank, vt, supply = read_wrdata(folder / "loop.txt", 5)
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges + period / 2 < t[-1])]
    if len(ref_edges) < 2:
        raise SimulationError(f"{len(ref_edges)} reference edges after the PFD's release")

    # The control run sends a single reference edge, so its div edges are paired with the
    # loop run's reference edges. With the PFD in reset and the pump off, nothing carries
    # the reference through to div.
    control_end = RELEASE_S + CONTROL_CYCLES * period
    return {
        "t": t, "tank": tank, "vtune": vt, "supply": supply,
        "ref_edges": ref_edges,
        "div_edges": measure.crossings(t, div, vdd / 2, "rise"),
        "control_ref_edges": ref_edges[ref_edges + period / 2 < control_end],
        "control_div_edges": control_edges,
        "control_hz": control_hz,
        "setup": {"band": band, "vtune_v": vtune, "kvco_mhz_per_v": kvco / 1e6,
                  "offset_mhz": (control_hz - REFERENCE_HZ * divide) / 1e6, "cpu_min": cpu / 60},
    }


def paired(ref_edges, div_edges, cycles, name):
    """Phase errors and slips over the first CYCLES + 1 reference cycles; fails when one
    of them holds no single div edge, naming the slips."""
    if len(ref_edges) < cycles + 1:
        raise SimulationError(f"{name}: {len(ref_edges)} reference cycles, need {cycles + 1}")
    ref_edges = ref_edges[: cycles + 1]
    try:
        errors = measure.phase_errors(ref_edges, div_edges)
        slips = measure.slips(ref_edges, div_edges)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    if np.isnan(errors).any():
        missing = np.flatnonzero(np.isnan(errors)).tolist()
        raise SimulationError(f"{name}: {slips} cycle slips, no single div edge in cycles {missing}")
    return errors, slips


def against_control(result, cycles=CYCLES):
    """Loop against control at cycle CYCLES, both paired with the loop run's reference edges."""
    errors, slips = paired(result["ref_edges"], result["div_edges"], cycles, "loop run")
    control, control_slips = paired(result["control_ref_edges"], result["control_div_edges"], cycles, "control run")
    if np.sign(control[cycles]) != np.sign(control[0]):
        raise SimulationError(f"the control run's error went from {control[0] * 1e12:.1f} to "
                              f"{control[cycles] * 1e12:.1f} ps, so the start was not in lock")
    return {
        "error_reduction_pct": measure.correction(errors[cycles], control[cycles]),
        "step_ps":             errors[0] * 1e12,
        "error_ps":            errors[cycles] * 1e12,
        "control_step_ps":     control[0] * 1e12,
        "control_error_ps":    control[cycles] * 1e12,
        "slips":               slips,
        "control_slips":       control_slips,
    }


# ------------------------------------------------------------------ benches
def run(here):
    vdd = here["vdd"]

    # The model's plant gives the lock point too, so the oscillator is searched once.
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time()
    measured = plant.measure(here, divides=(DIVIDE,))
    loop = measured.at(DIVIDE, "lock")
    plant_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - before
    tank = None if os.environ.get("SOLAF_STANDINS") else settled_tank(measured.start)
    result = transient(here, DIVIDE, STEP_S, RUN_S, (loop.extra["band"], loop.vtune, loop.kvco, tank), beside=True)
    ten = against_control(result)
    ref_edges = result["ref_edges"]
    errors = measure.phase_errors(ref_edges, result["div_edges"])
    slips = measure.slips(ref_edges, result["div_edges"])
    if len(errors) < LAST_CYCLES + CYCLES + 1:
        raise SimulationError(f"only {len(errors)} reference cycles in the lock run")
    if np.isnan(errors).any():
        raise SimulationError(f"{slips} cycle slips, and {int(np.isnan(errors).sum())} reference cycles "
                              f"without a single div edge (first {int(np.flatnonzero(np.isnan(errors))[0])})")
    try:
        end = result["t"][-1]
        power = measure.average_power(result["t"], result["supply"], vdd, end - 100e-9, end)
    except ValueError as error:
        raise SimulationError(f"power: {error}") from None

    # The model runs the loop measured at this corner from the same first div edge, with the
    # frequency error that the control run shows at the preset vtune.
    modelled = model_time.simulate(loop, len(errors), frequency_step=result["control_hz"] - DIVIDE * REFERENCE_HZ,
                                   engage_cycle=0, start=model_time.Start(delay=float(errors[0])))
    try:
        model_error = measure.model_error(errors, modelled, errors[0])
    except ValueError as error:
        raise SimulationError(f"model: {error}") from None

    if here["name"] == "tt":
        control = measure.phase_errors(result["control_ref_edges"], result["control_div_edges"])
        plot(here["folder"], ref_edges, errors, result["t"], result["vtune"], control, modelled)
    return {
        "step_ps":              ten["step_ps"],
        "phase_error_ps":       abs(measure.worst(errors[-LAST_CYCLES:])) * 1e12,
        "last_drift_ps":        (errors[-1] - errors[-LAST_CYCLES]) * 1e12,
        "model_error_pct":      model_error,
        "power_mw":             power * 1e3,
        "slips":                slips,
        "error_reduction_pct":  ten["error_reduction_pct"],
        "control_step_ps":      ten["control_step_ps"],
        "control_error_ps":     ten["control_error_ps"],
        "model_phase_error_ps": abs(measure.worst(modelled[-LAST_CYCLES:])) * 1e12,
        "model_kvco_mhz_per_v": loop.kvco / 1e6,
        "model_icp_ua":         loop.icp * 1e6,
        "plant_cpu_min":        plant_cpu / 60,
        **result["setup"],
    }


def cycles(here):
    """Ten reference cycles at N = 31 from 100 ps of phase error: the oscillator count of
    every div period and the share of the control run's error that the loop removes."""
    divide = 31
    period = 1 / REFERENCE_HZ
    result = transient(here, divide, CYCLES_STEP_S, (CYCLES + 1.3) * period)
    figures = against_control(result)
    div_edges = result["div_edges"]
    counts = oscillator_counts(result["t"], result["tank"],
                               div_edges[div_edges > result["ref_edges"][0] - period / 2])
    return {
        "count_errors": int(np.sum(counts != divide)),
        "counted":      len(counts),
        **figures,
        **result["setup"],
    }


def oscillator_counts(t, tank, div_edges):
    """Rising zero crossings of the tank in each div period."""
    if len(div_edges) < 2:
        raise SimulationError("fewer than two div edges to count between")
    tank_edges = measure.crossings(t, tank, 0.0, "rise")
    return np.diff(np.searchsorted(tank_edges, div_edges))


def plot(folder, times, errors, t, vtune, control=None, modelled=None):
    """Phase error and vtune averaged over each reference cycle, which hides the
    second-harmonic ripple that the varactors leave on vtune."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    averages = [np.trapezoid(vtune[(t >= start) & (t < stop)], t[(t >= start) & (t < stop)]) / (stop - start)
                for start, stop in zip(times[:-1], times[1:])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".", markersize=3, label="loop")
    if modelled is not None:
        top.plot(times * 1e9, modelled * 1e12, "-", linewidth=1, label="model")
    if control is not None:
        top.plot(times[: len(control)] * 1e9, control * 1e12, "x", markersize=3, label="pump off")
    if modelled is not None or control is not None:
        top.legend(fontsize=7)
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
