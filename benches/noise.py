# ------------------------------------------------------------------ noise.py
# Noise sources of the locked loop on transistors
"""Noise sources of the locked loop, measured at the corner on transistors.

    measure(here, loop) -> model.noise.Sources

loop is a model.loop.Loop at a lock point (vtune, divide, reference_hz, overlap_s, kvco and
extra["band"]). Every run goes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

Pump and PFD: .noise of the pump and its bias with UP and DN both on and the output held
at the lock voltage. Both sources reach the output only for the reset overlap, a share d of
the reference period. Noise that is wideband against 1/overlap (the sources' channel noise)
is scaled by d, and the rest of the white noise is given the same share, which overstates
the bias mirrors' band-limited part (its share lies between d squared and d). Flicker noise
barely moves within one overlap, so each cycle's charge error is d times a slow current,
and the devices' flicker parts (_flicker, _1overf) are scaled by d squared. The PFD's own
edge noise is not included.

Filter and buffer: .noise at vtune of the loopfilter and adaptive cells loaded by the
disabled oscillator's varactors, bypassed and engaged. Contributions are grouped by cell,
the bias cell going with the buffer. The bench's pump stand-in (a 10 M resistor that sets
the DC) and the idle oscillator are left out.

Oscillator (an estimate): ngspice devices are silent in a transient, so the impulse
sensitivity of each tank node comes from small charge kicks in one transient at the lock
point, and the device noise from .noise at bias points of one cycle with the tank nodes
held. Each bias point's noise current is weighted by the sensitivity at its phase. White
noise is read at the carrier and averaged in power over the cycle. Flicker noise is slow, so
only the cycle's mean of each device's weighted current reaches the phase (see
flicker_level). Noise on the varactor gates tunes the oscillator like vtune. Each gate
counts for its varactor's share of the varactors' width, and the gates are summed
coherently, which bounds their part from above.

Reference and divider are stated, not measured.
"""

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import ngspice
import plant
from model.noise import Sources
from plant import _controls, _instance
from ngspice import SimulationError, read_wrdata

NOISE_SWEEP    = "dec 20 5k 50meg"    # a trailing 1 also saves each device's part
TRIM           = 8
GAIN           = plant.GAIN
LOCK_FLOAT     = "10meg"               # sets vtune's DC, far above the filter from 5 kHz up
REFERENCE_DBC  = -150.0                # stated, at the 192 MHz reference
DIVIDER_DBC    = -155.0                # stated, flat at div
OUT_LOAD       = "w=5.77u l=5.77u"     # 50 fF a side
DIV_LOAD       = "w=2.5u l=2.5u"

# ------------------------------------------------------------------ kick run
KICKS          = 24                    # alternately tp and tn
KICK_CHARGE    = 10e-15                # about 0.5% of the tank's charge swing
KICK_WIDTH_S   = 4e-12
SETTLE_S       = 5e-9                  # the swing still falls fast for the first 3 ns
FIT_LEAD_S     = 0.5e-9                # crossings fitted from this long before the first kick
KICK_SPACING_S = 0.7e-9                # rounded to whole cycles
RECOVERY_S     = 0.35e-9               # crossings this soon after a kick stay out of the fit
STEPS_PER_CYCLE = 200
TREND_ORDER    = 5
DUTY_ORDER     = 2
HARMONICS      = 3
KICK_SCATTER   = 0.25
SWING_DRIFT    = 0.01                  # a ns, over the kicks
BIAS_POINTS    = 12
START_KICK_V   = 0.1
NO_GATE_NOISE  = 1e-40                 # V^2/Hz where every varactor sits on the tank


# ------------------------------------------------------------------ deck parts
def _bias(used):
    """The bias cell, with a diode on every output that the deck leaves unused."""
    outputs = ("ib_cp", "ib_buf", "ib_vco", "ib_cml", "ib_out")
    lines = ["xbias vdd 0 " + " ".join(outputs) + " bias"]
    for name in outputs:
        if name not in used:
            lines.append(f"x{name}load {name} {name} 0 0 sg13_lv_nmos w=2u l=1u")
    return lines


def _band_bits(band):
    return {f"band{k}": (band >> k) & 1 for k in range(4)}


def _oscillator(netlist, vtune, loads):
    """Oscillator with vtune held and its tank loads; with LOADS the prescaler drives the counter."""
    lines = [f"vtune vtune 0 {vtune:.4f}",
             _instance("xvco", netlist, "vco", {"vdd": "vdd", "vss": "0", "ib": "ib_vco", "en": "en",
                                                "vtune": "vtune", "tp": "tp", "tn": "tn",
                                                **{f"band{k}": f"band{k}" for k in range(4)}}),
             "xcoil tp tn 0 coil",
             _instance("xpre", netlist, "prescaler", {"vdd": "vdd", "vss": "0", "ib": "ib_cml", "inp": "tp",
                                                      "inn": "tn", "mc": "mc", "en": "en", "out": "prescaled"}),
             _instance("xout", netlist, "outbuf", {"vdd": "vdd", "vss": "0", "ib": "ib_out", "inp": "tp",
                                                   "inn": "tn", "en": "en", "outp": "outp", "outn": "outn"}),
             f"xloadp outp 0 cap_cmim {OUT_LOAD}",
             f"xloadn outn 0 cap_cmim {OUT_LOAD}"]
    if loads:
        lines += [_instance("xcount", netlist, "counter", {"vdd": "vdd", "vss": "0", "clk": "prescaled",
                                                           "s": "swallow", "rstb": "rstb", "mc": "mc",
                                                           "div": "div"}),
                  f"xdivload div 0 cap_cmim {DIV_LOAD}"]
    else:
        lines.append("rmc mc 0 1k")
    return lines


# ------------------------------------------------------------------ raw files
def read_raw(path):
    """Names and values of an ASCII ngspice raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"unreadable raw file {path}: {error}") from None
    return names, values


def contributions(names, values, groups):
    """Output noise power (V^2/Hz) of each group, a group being a list of top-level instance names.

    A device's total is the onoise_ vector of which the device's parts are suffixed copies.
    Every device must fall in exactly one group or in the group named None, which is dropped.
    """
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(vectors)
    totals = []
    for name in dict.fromkeys(vectors):
        parts = [k for k, letter in enumerate(name) if letter == "_" and k > len("onoise")]
        if not any(name[:k] in known for k in parts):
            totals.append(name)
    owner = {instance: group for group, members in groups.items() for instance in members}
    found = {group: np.zeros(values.shape[0]) for group in groups if group is not None}
    for name in totals:
        device = name[len("onoise_"):].split(".")
        top = device[1] if len(device) > 1 else device[0]
        if top not in owner:
            raise SimulationError(f"noise of {name} belongs to no group")
        column = values[:, names.index(name)]
        if not np.all(np.isfinite(column)) or np.any(column < 0):
            raise SimulationError(f"noise of {name} is negative or nan")
        if owner[top] is not None:
            found[owner[top]] += column ** 2
    spectrum = values[:, names.index("onoise_spectrum")] ** 2
    kept = sum(found.values())
    dropped = spectrum - kept
    if np.any(dropped < -1e-6 * spectrum):
        raise SimulationError("device noise adds up to more than the total")
    return found


def flicker(names, values, members):
    """Output noise power (V^2/Hz) of the flicker parts (_flicker, _1overf) of the devices under MEMBERS."""
    found = np.zeros(values.shape[0])
    for k, name in enumerate(names):
        if name.startswith("onoise_") and name.endswith(("_flicker", "_1overf")):
            device = name[len("onoise_"):].split(".")
            top = device[1] if len(device) > 1 else device[0].rsplit("_", 1)[0]
            if top in members:
                found += values[:, k] ** 2
    return found


def _instances(netlist_lines):
    return [line.split()[0].lower() for line in netlist_lines
            if line and not line.startswith(("*", ".")) and line.split()[0][0].lower() in "xrvihec"]


# ------------------------------------------------------------------ pump
def pump(here, loop):
    """Pump output current noise with both sources on at the lock voltage, and its flicker part, A^2/Hz."""
    vdd = here["vdd"]
    folder = here["folder"]
    netlist = here["netlist"]
    codes = {f"trim{k}": (TRIM >> k) & 1 for k in range(4)}
    codes.update({f"gain{k}": (GAIN >> k) & 1 for k in range(2)})
    circuit = [f"vdd vdd 0 {vdd}", *_bias(("ib_cp",)),
               *_controls(vdd, {"en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0, **codes}),
               _instance("xcp", netlist, "cp", {"vdd": "vdd", "vss": "0", "ib": "ib_cp", "out": "out",
                                                **{name: name for name in ("up", "upb", "dn", "dnb", "en",
                                                                           *codes)}}),
               "vsense out lock 0",
               f"vlock lock 0 dc {loop.vtune:.4f} ac 1",
               "hsense sense 0 vsense 1"]
    raw = folder / "noise_pump.raw"
    body = circuit + [".control", "set num_threads=1", "set filetype=ascii",
                      f"noise v(sense) vlock {NOISE_SWEEP} 1", "setplot noise1", f"write {raw}", ".endc"]
    ngspice.run(folder, "noise_pump", "\n".join(body), here["header"], netlist)

    names, values = read_raw(raw)
    others = [name for name in _instances(circuit) if name not in ("xcp", "xbias")]
    groups = {"pump": ["xcp", "xbias"], None: others}
    return values[:, 0], contributions(names, values, groups)["pump"], flicker(names, values, groups["pump"])


# ------------------------------------------------------------------ filter and buffer
def filter_noise(here, loop):
    """Noise at vtune of the filter (R1, R3, switches) and of the buffer, bypassed and engaged."""
    vdd = here["vdd"]
    folder = here["folder"]
    netlist = here["netlist"]
    circuit = [f"vdd vdd 0 {vdd}", *_bias(("ib_buf", "ib_vco")),
               *_controls(vdd, {"engage": 0, "engageb": 1, "en": 1, "hold": 0, "holdb": 1, "preset": 0,
                                "off": 0}),
               "ipump 0 in dc 0 ac 1",
               f"vset set 0 {loop.vtune:.4f}",
               f"rset set in {LOCK_FLOAT}",
               *plant.filter_network(netlist)]
    body = circuit + [".control", "set num_threads=1", "set filetype=ascii"]
    for mode, (engage, engageb) in (("bypassed", (0, 1)), ("engaged", (1, 0))):
        body += [f"alter vengage dc = {vdd * engage}", f"alter vengageb dc = {vdd * engageb}",
                 f"noise v(vtune) ipump {NOISE_SWEEP} 1", "setplot noise1",
                 f"write {folder / f'noise_filter_{mode}.raw'}", "destroy all"]
    body.append(".endc")
    ngspice.run(folder, "noise_filter", "\n".join(body), here["header"], netlist)

    ours = ("xfilter", "xadaptive", "xbias")
    groups = {"filter": ["xfilter"], "buffer": ["xadaptive", "xbias"],
              None: [name for name in _instances(circuit) if name not in ours]}
    found = {}
    for mode in ("bypassed", "engaged"):
        names, values = read_raw(folder / f"noise_filter_{mode}.raw")
        parts = contributions(names, values, groups)
        found["frequency"] = values[:, 0]
        found[f"filter_{mode}"] = parts["filter"]
        found[f"buffer_{mode}"] = parts["buffer"]
    return found


# ------------------------------------------------------------------ oscillator sensitivity
def kick_times(period):
    """Centre, node and charge of each kick, spread over the cycle."""
    kicks = []
    pairs = KICKS // 2
    spacing = round(KICK_SPACING_S / period) * period
    for k in range(KICKS):
        share = (k // 2) / pairs + (k % 2) / (2 * pairs)
        kicks.append((SETTLE_S + k * spacing + share * period, "tp" if k % 2 == 0 else "tn", KICK_CHARGE))
    return kicks


def _pwl(kicks, node):
    peak = 2 * KICK_CHARGE / KICK_WIDTH_S
    points = ["0 0"]
    for t, where, _ in kicks:
        if where == node:
            points += [f"{t - KICK_WIDTH_S / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH_S / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_run_at(here, band, vtune, divide):
    """kick_run at BAND and VTUNE for DIVIDE, before the rest of the loop is measured."""
    point = SimpleNamespace(divide=divide, reference_hz=plant.REFERENCE_HZ, vtune=vtune, extra={"band": band})
    return kick_run(here, point)


def kick_run(here, loop):
    """One transient at the lock point with KICKS charge kicks; returns t, v(tp), v(tn), kicks."""
    vdd = here["vdd"]
    folder = here["folder"]
    netlist = here["netlist"]
    period = 1 / (loop.divide * loop.reference_hz)
    step = period / STEPS_PER_CYCLE
    kicks = kick_times(period)
    stop = kicks[-1][0] + KICK_SPACING_S
    controls = {"en": 1, "rstb": 1, "swallow": loop.divide - 30, **_band_bits(loop.extra["band"])}
    body = [f"vdd vdd 0 {vdd}", *_bias(("ib_vco", "ib_cml", "ib_out")), *_controls(vdd, controls),
            *_oscillator(netlist, loop.vtune, loads=True),
            f"ikickp 0 tp {_pwl(kicks, 'tp')}",
            f"ikickn 0 tn {_pwl(kicks, 'tn')}",
            "* Truncation error is held tight, because each kick moves the crossings by tens of fs.",
            ".option trtol=1",
            f".ic v(tp)={vdd / 2 + START_KICK_V} v(tn)={vdd / 2 - START_KICK_V}",
            ".control", "set num_threads=1",
            f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
            f"wrdata {folder / 'noise_kicks.dat'} v(tp) v(tn)",
            ".endc"]
    ngspice.run(folder, "noise_kicks", "\n".join(body), here["header"], netlist)
    t, vp, vn = read_wrdata(folder / "noise_kicks.dat", 2)
    return t, vp, vn, kicks


def crossings(t, v):
    """Times of every zero crossing of v, linearly interpolated, and whether each rises."""
    sign = v >= 0
    k = np.flatnonzero(sign[1:] != sign[:-1])
    times = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times, sign[k + 1]


def sensitivity(t, vp, vn, kicks):
    """Phase step per kicked charge (rad/C) of every kick, and its phase on the cycle.

    Crossing times of v(tp) - v(tn) are fitted with a smooth trend plus one step for each kick,
    leaving out the crossings during each kick's recovery. Phase is counted from the rising
    crossing. Returns (phases, nodes, rad per coulomb, period, residual in s).
    """
    times, rising = crossings(t, vp - vn)
    start = kicks[0][0] - FIT_LEAD_S
    times, rising = times[times > start], rising[times > start]
    if times.size < 20:
        raise SimulationError("the oscillator gave too few crossings in the kick run")
    half = np.diff(times)
    period = 2 * np.median(half)
    if np.any(half < 0.3 * period) or np.any(half > 0.7 * period):
        raise SimulationError("the kick run's crossings are uneven: a kick upset the oscillation")

    used = np.ones(times.size, dtype=bool)
    for centre, _, _ in kicks:
        used &= ~((times > centre - KICK_WIDTH_S) & (times < centre + RECOVERY_S))
    # The falling crossings get a slow offset of their own, because the tank's duty cycle
    # drifts by tens of fs while its bias settles.
    count = np.arange(times.size, dtype=float)
    x = 2 * count / count[-1] - 1
    columns = [x ** p for p in range(TREND_ORDER + 1)]
    columns += [~rising * x ** p for p in range(DUTY_ORDER + 1)]
    columns += [(times > centre).astype(float) for centre, _, _ in kicks]
    design = np.column_stack(columns).astype(float)[used]
    solution, *_ = np.linalg.lstsq(design, times[used], rcond=None)
    residual = float(np.sqrt(np.mean((design @ solution - times[used]) ** 2)))
    shifts = solution[TREND_ORDER + DUTY_ORDER + 2:]

    # local period from the trend's slope, two crossings a cycle
    slope = np.polyder(solution[TREND_ORDER::-1])
    phases, nodes, gains = [], [], []
    rises = times[rising]
    for (centre, node, charge), shift in zip(kicks, shifts):
        before = rises[rises < centre]
        if before.size == 0:
            raise SimulationError("a kick came before the first rising crossing")
        local = 2 * np.polyval(slope, np.interp(centre, times, x)) * 2 / count[-1]
        phases.append(2 * np.pi * ((centre - before[-1]) / local % 1))
        nodes.append(node)
        gains.append(-2 * np.pi * shift / local / charge)
    return np.array(phases), np.array(nodes), np.array(gains), float(period), residual


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a0 + sum(a_h cos h phi + b_h sin h phi) by least squares."""
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * phases), np.sin(h * phases)]
    design = np.column_stack(columns)
    if design.shape[0] <= design.shape[1]:
        raise SimulationError("too few kicks for the sensitivity's harmonics")
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return coefficients


def symmetric_fit(phases, nodes, gains):
    """One sensitivity for tp, with tn taken as tp half a cycle later, as the differential
    circuit is. Returns its Fourier coefficients and the kicks' rms scatter about it, as a
    share of their rms, which holds both the kicks' own error and any asymmetry of the sides.
    """
    shifted = np.where(nodes == "tp", phases, (phases + np.pi) % (2 * np.pi))
    coefficients = fourier_fit(shifted, gains)
    scatter = np.sqrt(np.mean((fourier_value(coefficients, shifted) - gains) ** 2) / np.mean(gains ** 2))
    return coefficients, float(scatter)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for h in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * h - 1] * np.cos(h * phases) + coefficients[2 * h] * np.sin(h * phases)
    return value


def bias_points(t, vp, vn, period, first_kick):
    """Tank voltages at BIAS_POINTS phases of the last whole cycle before the first kick."""
    times, rising = crossings(t, vp - vn)
    rises = times[rising & (times < first_kick - KICK_WIDTH_S - period)]
    if rises.size < 2:
        raise SimulationError("no whole cycle before the first kick")
    start = rises[-1]
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    at = start + phases / (2 * np.pi) * period
    return phases, np.interp(at, t, vp), np.interp(at, t, vn)


# ------------------------------------------------------------------ oscillator noise
def varactor_gates(netlist):
    """Inner nets of the oscillator's MOS varactors (rfmode=1) on their side away from vtune, each
    with its width as a share of all the varactors' width.

    A varactor that sits on a port (tp, tn) has no bias network of its own and is left out,
    as the tank's noise covers it.
    """
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise SimulationError("cell vco is not in the netlist")
    ports = {port.lower() for port in found.group(1).split()}
    varactors = []
    for line in found.group(2).splitlines():
        if line.lower().startswith("x") and re.search(r"rfmode\s*=\s*1", line, re.I):
            width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)u", line, re.I)
            if not width:
                raise SimulationError(f"varactor without a width in um: {line}")
            _, drain, gate, *_ = line.split()
            varactors.append((gate if drain.lower() == "vtune" else drain, float(width.group(1))))
    if not varactors:
        raise SimulationError("the vco cell has no varactor (rfmode=1)")
    total = sum(width for _, width in varactors)
    return [(net, width / total) for net, width in varactors if net.lower() not in ports]


def bias_noise(here, loop, phases, tp, tn, f0):
    """Short-circuit noise of the held tank nodes at each bias point, and the varactor gates'.

    At every bias point m the outputs p, n and s are the currents out of tp, out of tn and
    their sum. Returns (frequency, {(m, output): low-band device flicker amplitudes},
    {(m, output): carrier power in A^2/Hz}, [gate spectra in V^2/Hz]).
    """
    vdd = here["vdd"]
    folder = here["folder"]
    netlist = here["netlist"]
    gates = [net for net, _ in varactor_gates(netlist)]
    controls = {"en": 1, **_band_bits(loop.extra["band"])}
    circuit = [f"vdd vdd 0 {vdd}", *_bias(("ib_vco", "ib_cml", "ib_out")), *_controls(vdd, controls),
               *_oscillator(netlist, loop.vtune, loads=False),
               f"vp tp 0 dc {tp[0]:.5f} ac 1",
               f"vn tn 0 dc {tn[0]:.5f}",
               "hp outp_i 0 vp 1",
               "hn outn_i 0 vn 1",
               "hs outs_i 0 poly(2) vp vn 0 1 1"]
    body = circuit + [".control", "set num_threads=1", "set filetype=ascii"]
    for k, gate in enumerate(gates):
        body += [f"noise v(xvco.{gate}) vp {NOISE_SWEEP}", "setplot noise1",
                 f"wrdata {folder / f'noise_gate_{k}.dat'} onoise_spectrum", "destroy all"]
    for m in range(len(phases)):
        body += [f"alter vp dc = {tp[m]:.5f}", f"alter vn dc = {tn[m]:.5f}"]
        for output in "pns":
            body += [f"noise v(out{output}_i) vp {NOISE_SWEEP} 1", "setplot noise1",
                     f"write {folder / f'noise_bias_{m}{output}.raw'}", "destroy all",
                     f"noise v(out{output}_i) vp lin 2 {f0:.6e} {1.001 * f0:.6e}", "setplot noise1",
                     f"wrdata {folder / f'noise_carrier_{m}{output}.dat'} onoise_spectrum", "destroy all"]
    body.append(".endc")
    ngspice.run(folder, "noise_bias", "\n".join(body), here["header"], netlist)

    low, carrier = {}, {}
    f = None
    for m in range(len(phases)):
        for output in "pns":
            names, values = read_raw(folder / f"noise_bias_{m}{output}.raw")
            f = values[:, 0]
            low[m, output] = device_flicker(names, values)
            _, at_carrier = read_wrdata(folder / f"noise_carrier_{m}{output}.dat", 1)
            carrier[m, output] = float(_power(at_carrier, f"carrier {m} {output}")[0])
    gate_spectra = []
    for k in range(len(gates)):
        _, density = read_wrdata(folder / f"noise_gate_{k}.dat", 1)
        gate_spectra.append(_power(density, f"varactor gate {gates[k]}"))
    return f, low, carrier, gate_spectra


def device_flicker(names, values):
    """Output noise density of each device's flicker parts, {device: V/sqrt(Hz) against frequency}."""
    found = {}
    for k, name in enumerate(names):
        if name.startswith("onoise_") and name.endswith(("_flicker", "_1overf")):
            column = values[:, k]
            if not np.all(np.isfinite(column)) or np.any(column < 0):
                raise SimulationError(f"noise of {name} is negative or nan")
            device = name[len("onoise_"):].rsplit("_", 1)[0]
            found[device] = found.get(device, 0) + column ** 2
    return {device: np.sqrt(power) for device, power in found.items()}


def _power(density, what):
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SimulationError(f"noise of {what} is negative or nan")
    return density ** 2


def carrier_level(carrier, gp, gn):
    """Mean over the bias points of the power of gp i_p + gn i_n at the carrier, (rad/s)^2/Hz."""
    levels = []
    for m in range(len(gp)):
        p, n, s = carrier[m, "p"], carrier[m, "n"], carrier[m, "s"]
        levels.append(gp[m] ** 2 * p + gn[m] ** 2 * n + gp[m] * gn[m] * (s - p - n))
    return float(np.mean(levels))


def flicker_level(low, gp, gn):
    """Frequency noise from flicker, (rad/s)^2/Hz: for each device, the square of the cycle's mean of
    its signed, sensitivity-weighted noise current, summed over devices.

    ngspice gives magnitudes only. The sign between a device's currents into tp and tn comes
    from the sum output; the sign of its current into the node it feeds most is taken as
    fixed over the cycle, as a noise generator's direction in a quasi-static circuit is.
    """
    points = len(gp)
    devices = set().union(*(set(parts) for parts in low.values()))
    total = 0
    for device in devices:
        try:
            amplitude = {key: parts[device] for key, parts in low.items()}
        except KeyError:
            raise SimulationError(f"{device} is missing from some bias point's noise") from None
        into_p = sum(np.mean(amplitude[m, "p"]) for m in range(points))
        into_n = sum(np.mean(amplitude[m, "n"]) for m in range(points))
        weighted = []
        for m in range(points):
            p, n, s = amplitude[m, "p"], amplitude[m, "n"], amplitude[m, "s"]
            sign = np.sign(np.mean(s ** 2 - p ** 2 - n ** 2))
            if into_p >= into_n:
                weighted.append(gp[m] * p + sign * gn[m] * n)
            else:
                weighted.append(sign * gp[m] * p + gn[m] * n)
        total = total + np.mean(weighted, axis=0) ** 2
    return total


def oscillator(here, loop, kicked=None):
    """Free-running phase noise of the oscillator (rad^2/Hz) and its varactor gate noise (V^2/Hz).
    KICKED is the future of a kick run at LOOP's band and vtune, which is run here when None."""
    t, vp, vn, kicks = kick_run(here, loop) if kicked is None else kicked.result()
    phases, nodes, gains, period, residual = sensitivity(t, vp, vn, kicks)
    fit, scatter = symmetric_fit(phases, nodes, gains)
    if scatter > KICK_SCATTER:
        raise SimulationError(f"the kicks scatter by {scatter:.2f} of their rms about one sensitivity")
    points, tp, tn = bias_points(t, vp, vn, period, kicks[0][0])
    early = np.ptp(tp - tn)
    late = np.ptp((vp - vn)[t > t[-1] - 2 * period])
    drift = abs(early / late - 1) / ((t[-1] - kicks[0][0]) * 1e9)
    if drift > SWING_DRIFT:
        raise SimulationError(f"the tank's swing moves {100 * drift:.2f}% a ns over the kicks")
    f0 = 1 / period
    f, low, carrier, gates = bias_noise(here, loop, points, tp, tn, f0)

    gp = fourier_value(fit, points)
    gn = fourier_value(fit, points + np.pi)
    white = carrier_level(carrier, gp, gn)
    if white <= 0:
        raise SimulationError("the oscillator's weighted white noise is not positive")
    phase_noise = (white + flicker_level(low, gp, gn)) / (2 * np.pi * f) ** 2

    shares = [share for _, share in varactor_gates(here["netlist"])]
    if gates:
        varactor = sum(share * np.sqrt(spectrum) for share, spectrum in zip(shares, gates)) ** 2
    else:
        varactor = np.full_like(f, NO_GATE_NOISE)
    figures = {
        "kick_fit_residual_fs": residual * 1e15,
        "kick_scatter":         scatter,
        "kick_rad_per_fc_rms":  float(np.sqrt(np.mean(gains ** 2))) * 1e-15,
        "kick_run_ghz":         f0 / 1e9,
    }
    return f, phase_noise, varactor, figures


# ------------------------------------------------------------------ bench entry
def measure(here, loop, kicked=None):
    f, pump_noise, pump_flicker = pump(here, loop)
    duty = loop.overlap_s * loop.reference_hz
    if not 0 < duty < 0.5:
        raise SimulationError(f"reset overlap of {loop.overlap_s * 1e12:.0f} ps is no share of the cycle")
    filters = filter_noise(here, loop)
    f_osc, phase_noise, varactor, figures = oscillator(here, loop, kicked)
    for grid in (filters["frequency"], f_osc):
        if grid.shape != f.shape or not np.allclose(grid, f, rtol=1e-6):
            raise SimulationError("the noise runs gave different frequency grids")

    flat = np.ones_like(f)
    sources = Sources(
        frequency=f,
        pump=duty * (pump_noise - pump_flicker) + duty ** 2 * pump_flicker,
        filter_engaged=filters["filter_engaged"],
        filter_bypassed=filters["filter_bypassed"],
        buffer_engaged=filters["buffer_engaged"],
        buffer_bypassed=filters["buffer_bypassed"],
        oscillator=phase_noise,
        varactor=varactor,
        reference=2 * 10 ** (REFERENCE_DBC / 10) * flat,
        divider=2 * 10 ** (DIVIDER_DBC / 10) * flat,
        notes={
            "pump":       f"schematic .noise, both sources on at {loop.vtune:.3f} V, white part times "
                          f"{duty:.4f} (reset overlap over the period), flicker part times its square",
            "filter":     "schematic .noise of the loopfilter cell at vtune",
            "buffer":     "schematic .noise of the adaptive cell and its bias at vtune",
            "oscillator": f"estimate: {KICKS} kicks and .noise at {BIAS_POINTS} bias points, plus the "
                          "varactor gates' .noise through Kvco",
            "reference":  f"stated, {REFERENCE_DBC:.0f} dBc/Hz",
            "divider":    f"stated, {DIVIDER_DBC:.0f} dBc/Hz at div",
        },
        figures={"pump_share": duty, **figures},
    )
    sources.check()
    return sources
