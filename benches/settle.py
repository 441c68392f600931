# ------------------------------------------------------------------ settle.py
# Settling from a phase step, behavioural oscillator and dividers

import resource

import numpy as np
from scipy.interpolate import CubicSpline

import measure
import ngspice
import plant
from ngspice import SimulationError, read_wrdata
from model import time as model_time

# ------------------------------------------------------------------ run plan
REFERENCE_HZ   = plant.REFERENCE_HZ
DIVIDE         = 30
STEP_S         = 280e-12        # div edge behind the reference edge after the PFD's release
REFERENCE_S    = 1e-9           # first reference edge at the source
PUMP_ON_S      = 5e-9
RELEASE_CYCLE  = 24             # PFD released just after this reference edge
ENGAGE_CYCLE   = 100            # cycles after the release at which the LCK source raises engage
CYCLES         = 200            # cycles after the release
CONTROL_CYCLES = 40             # control run with the PFD held in reset
LAST_CYCLES    = 20
HIT_CYCLES     = 10             # cycles after engage searched for the phase hit
MAX_STEP_S     = 20e-12
EDGE_GAIN      = 40             # tanh gain of the div wave, about 45 ps edges at 192 MHz
TRIM           = plant.TRIM     # the codes at which the plant measures the pump
GAIN           = plant.GAIN
KIT_CELLS      = ["sg13g2_buf_2", "sg13g2_inv_1"]


# ------------------------------------------------------------------ oscillator fit
def accumulator(measured):
    """Band, lock voltage and f(vtune) of the loaded oscillator from the plant's own runs:
    the cubic of the spline through the channel's band curve at the lock voltage, which
    is the spline itself within that segment and gives the model's Kvco."""
    band, vtunes, frequencies = measured.curves[DIVIDE]
    loop = measured.at(DIVIDE, "lock")
    spline = CubicSpline(vtunes, frequencies)
    target = DIVIDE * REFERENCE_HZ
    rest = float(spline(loop.vtune))
    if abs(rest / target - 1) > 1e-6:
        raise SimulationError(f"the band curve gives {rest / 1e9:.6f} GHz at the lock voltage")
    curve = np.array([float(spline(loop.vtune, 3)) / 6, float(spline(loop.vtune, 2)) / 2,
                      float(spline(loop.vtune, 1)), target])
    return {"band": int(band), "centre": loop.vtune, "curve": curve, "vtune": loop.vtune, "kvco": loop.kvco}


# ------------------------------------------------------------------ deck
def plan(cycles=CYCLES):
    """Times of the PFD release, the engage edge and the end at the bench's sources."""
    period = 1 / REFERENCE_HZ
    release = REFERENCE_S + RELEASE_CYCLE * period + 1e-9
    engage = REFERENCE_S + (RELEASE_CYCLE + ENGAGE_CYCLE + 0.5) * period
    stop = REFERENCE_S + (RELEASE_CYCLE + cycles + 0.6) * period
    return {"release": release, "engage": engage, "stop": stop}


def horner(curve, centre):
    """Polynomial CURVE of v(vtune) - CENTRE as a B-source expression."""
    x = f"(v(vtune) - {centre:.6f})"
    expression = f"{curve[0]:.12e}"
    for coefficient in curve[1:]:
        expression = f"({expression}) * {x} + {coefficient:.12e}"
    return expression


def deck(here, fit, times, release=True):
    vdd = here["vdd"]
    period = 1 / REFERENCE_HZ
    target = DIVIDE * REFERENCE_HZ
    advance = f"1e9 * (({horner(fit['curve'], fit['centre'])}) - {target:.12e}) / {target:.12e}"
    phase = (REFERENCE_HZ * (REFERENCE_S + 25e-12 + STEP_S)) % 1

    bits = {f"trim{k}": (TRIM >> k) & 1 for k in range(4)}
    bits.update({f"gain{k}": (GAIN >> k) & 1 for k in range(2)})
    bits.update({f"band{k}": (fit["band"] >> k) & 1 for k in range(4)})
    bits.update({"hold": 0, "preset": 0, "vco_en": 0, "buffer_en": 1})
    lines = [
        "* supplies: the IP's own and the bench's",
        f"vdd_ip  vdd   0 {vdd}",
        f"vdd_tb  vtb   0 {vdd}",
        "",
        "* static controls through 1 k",
    ]
    for name, value in bits.items():
        lines.append(f"v{name:<10} {name}_src 0 {vdd * value:g}")
        lines.append(f"r{name:<10} {name}_src {name} 1k")
    released, engage = times["release"], times["engage"]
    lines += [
        "",
        "* pump enable, PFD release and the source that stands in for LCK, 50 ps edges through 1 k",
        f"vcp_en    cpen_src  0 pwl(0 0 {PUMP_ON_S:.6e} 0 {PUMP_ON_S + 50e-12:.6e} {vdd})",
        "rcp_en    cpen_src  cp_en 1k",
        f"vpfd_rstb rstb_src  0 pwl(0 0 {released:.6e} 0 {released + 50e-12:.6e} {vdd if release else 0})",
        "rpfd_rstb rstb_src  pfd_rstb 1k",
        f"vengage   engage_src 0 pwl(0 0 {engage:.6e} 0 {engage + 50e-12:.6e} {vdd})",
        "rengage   engage_src engage 1k",
        "",
        "* reference: pulse through 200 ohm into a kit buffer",
        f"vref ref_src 0 pulse(0 {vdd} {REFERENCE_S:.5e} 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})",
        "rref ref_src ref_in 200",
        "xrefbuf ref ref_in vtb 0 sg13g2_buf_2",
        "",
        "* phase accumulator in place of the oscillator and dividers",
        "* v(advance) is the div edges' lead in ns, the integral of f(vtune) / (N fref) - 1.",
        "* The dividers' delay from the tank is left out, because it shifts every div edge alike",
        "* and the start phase is set at div itself; v(advance) moves under 1 fs within it.",
        f"badvance 0 advance i = {advance}",
        "cadvance advance 0 1",
        "radvance advance 0 1e12",
        ".ic v(advance)=0",
        f"bdiv div_src 0 v = {vdd / 2} * (1 + tanh({EDGE_GAIN} * sin(2 * pi * "
        f"({REFERENCE_HZ:.6e} * (time + 1e-9 * v(advance)) - {phase:.9f}))))",
        "rdiv div_src div_in 200",
        "xdivbuf div div_in vtb 0 sg13g2_buf_2",
        "",
        "* loop on transistors",
        "xbias      vdd 0 ib_cp ib_buf ib_vco ib_cml ib_out bias",
        "xpfd       vdd 0 ref div pfd_rstb up upb dn dnb pfd",
        "xcp        vdd 0 ib_cp up upb dn dnb cp_en trim3 trim2 trim1 trim0 gain1 gain0 cpout cp",
        "xsampler   vdd 0 ref div sample sampler",
        "xfilter    vdd 0 cpout hold holdb preset third loopfilter",
        "xadaptive  vdd 0 ib_buf third engage engageb buffer_en vtune adaptive",
        "xholdb     holdb hold vdd 0 sg13g2_inv_1",
        "xengageb   engageb engage vdd 0 sg13g2_inv_1",
        "",
        "* The oscillator is disabled on its own enable, so its varactors load vtune while the",
        "* buffer, which shares vco_en on the chip, stays on.",
        "xvco       vdd 0 ib_vco vco_en vtune band3 band2 band1 band0 tp tn vco",
        "xcoil      tp tn 0 coil",
        "",
        "* bias legs of the prescaler and output buffer, which are not in the bench",
        "xmcml      ib_cml ib_cml 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xmout      ib_out ib_out 0 0 sg13_lv_nmos w=1u l=0.13u",
        "",
        "* filter at the lock voltage",
        f".ic v(cpout)={fit['vtune']:.5f}",
        "",
        ".control",
        "set num_threads=1",
        "save v(ref) v(div) v(vtune) v(advance) v(engage)",
        f"tran {MAX_STEP_S:.3e} {times['stop']:.5e} 0 {MAX_STEP_S:.3e}",
        "wrdata settle.txt v(ref) v(div) v(vtune) v(advance) v(engage)",
        "rusage totcputime",
        ".endc",
    ]
    return "\n".join(lines)


def transient(here, fit, name, cycles, release=True):
    """One run of CYCLES after the release. Returns the phase error of each cycle, its
    reference edge, the times engage rose at the adaptive section and the CPU time."""
    folder = here["folder"]
    vdd = here["vdd"]
    times = plan(cycles)
    body = deck(here, fit, times, release).replace("settle.txt", f"{name}.txt")
    includes = ngspice.kit_cells(folder, here["netlist"], KIT_CELLS)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(folder, name, body, here["header"], here["netlist"], includes)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    t, ref, div, vtune, advance, engage = drop_repeats(read_wrdata(folder / f"{name}.txt", 5))
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > times["release"]][:cycles]
    if len(ref_edges) < cycles:
        raise SimulationError(f"{name}: only {len(ref_edges)} reference edges after the release, {cycles} wanted")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, div_edges)
    slipped = measure.slips(ref_edges, div_edges)
    if slipped or np.any(np.isnan(errors)):
        raise SimulationError(f"{name}: {slipped} div edges slipped against the reference")
    return {"errors": errors, "times": ref_edges, "engaged": measure.crossings(t, engage, vdd / 2, "rise"),
            "cpu_s": cpu}


def drop_repeats(columns):
    """Columns of a wrdata file without the repeated time points that ngspice can write at
    the end of a run. Time that runs backwards is an error."""
    t = np.asarray(columns[0], dtype=float)
    step = np.diff(t)
    if np.any(step < 0):
        raise SimulationError("time runs backwards in the simulation data")
    keep = np.concatenate(([True], step > 0))
    return [np.asarray(column)[keep] for column in columns]


# ------------------------------------------------------------------ figures
def engage_cycle(ref_edges, engage_s):
    """Index of the first reference edge after engage rose."""
    index = int(np.searchsorted(ref_edges, engage_s))
    if index == 0 or index >= len(ref_edges):
        raise SimulationError("engage rose outside the paired reference cycles")
    return index


def engage_hit(errors, index, cycles=HIT_CYCLES):
    """Largest move of the phase error in CYCLES after engage from its last value before, signed."""
    errors = np.asarray(errors, dtype=float)
    if index < 1 or index + cycles > errors.size:
        raise ValueError(f"need {cycles} cycles after and one before cycle {index}")
    return measure.worst(errors[index:index + cycles] - errors[index - 1])


def last_error(errors, cycles=LAST_CYCLES):
    """Largest phase error over the last CYCLES, unsigned."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} cycles, need the last {cycles}")
    return abs(measure.worst(errors[-cycles:]))


def plot(path, times, errors, engage_s, modelled=None, control=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(times * 1e9, errors * 1e12, ".", markersize=3, label="transistors")
    if modelled is not None:
        axes.plot(times * 1e9, modelled * 1e12, "-", linewidth=1, label="model")
    if control is not None:
        axes.plot(control["times"] * 1e9, control["errors"] * 1e12, ".", color="grey", markersize=3,
                  label="PFD held in reset (control)")
    axes.axvline(engage_s * 1e9, color="grey", linestyle="--", linewidth=1, label="engage")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.suptitle("Settling from a phase step, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------ bench
def run(here):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    measured = plant.measure(here, divides=(DIVIDE,))
    loop = measured.at(DIVIDE, "lock")
    fit = accumulator(measured)

    # A source stands in for LCK and raises engage ENGAGE_CYCLE cycles after the release.
    result = transient(here, fit, "settle", CYCLES)
    errors, times = result["errors"], result["times"]
    if result["engaged"].size != 1:
        raise SimulationError(f"engage rose {result['engaged'].size} times in the settling run")
    engage_s = float(result["engaged"][0])
    engage_index = engage_cycle(times, engage_s)

    # Control with the PFD held in reset, so the loop can't act. A disabled pump is no
    # control, because its idle sources share charge with vtune at every PFD pulse.
    control = transient(here, fit, "control", CONTROL_CYCLES, release=False)
    if control["engaged"].size:
        raise SimulationError("engage rose in the control run")

    # the model from the same measured loop, first div edge and engage cycle
    modelled = model_time.simulate(loop, CYCLES, engage_cycle=engage_index,
                                   start=model_time.Start(delay=float(errors[0])))
    if not np.all(np.isfinite(modelled)):
        raise SimulationError("the model left cycles without a div edge")

    np.savetxt(here["folder"] / "settle_errors.txt", np.column_stack((times, errors, modelled)),
               header="reference edge (s)  phase error (s)  model (s)")
    if here["name"] == "tt":
        plot(here["folder"] / "lock_settle_tt.png", times, errors, engage_s, modelled, control)
    return {
        "phase_error_ps":       last_error(errors) * 1e12,
        "step_ps":              errors[0] * 1e12,
        "model_error_pct":      measure.model_error(errors, modelled, errors[0]),
        "engage_hit_ps":        engage_hit(errors, engage_index) * 1e12,
        "last_drift_ps":        (errors[-1] - errors[-LAST_CYCLES]) * 1e12,
        "model_phase_error_ps": last_error(modelled) * 1e12,
        "control_error_ps":     control["errors"][-1] * 1e12,
        "loop_error_ps":        errors[CONTROL_CYCLES - 1] * 1e12,
        "band":                 fit["band"],
        "vtune_v":              fit["vtune"],
        "kvco_mhz_per_v":       fit["kvco"] / 1e6,
        "transient_cpu_min":    result["cpu_s"] / 60,
        "cpu_min":              (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60,
    }
