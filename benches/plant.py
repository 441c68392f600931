# ------------------------------------------------------------------ plant.py
# Loop parts measured on transistors for the model
"""Loop parts measured at the corner on transistors, as inputs of the model.

    measure(here, divides=(30, 31)) -> Plant
    Plant.loops             model.loop.Loop for every point: each channel's lock point and
                            the two ends of its lock window (label "N30 lock", "N30 low",
                            "N30 high", ...); loop.extra["band"] is the band code
    Plant.at(divide, where="lock")   one of them ("lock", "low" or "high")
    Plant.curves            {divide: (band, vtunes in V, frequencies in Hz)} of the channel's band
    Plant.pump              {"vout": V, "up": A, "down": A, "leak": A} from the pump's DC sweeps
    Plant.pulse_charge      charge per cycle at coincident edges beyond the pulse currents (C)
    Plant.swing             (low, high) of the adaptive buffer in V, as tuning.swing gives
    Plant.figures           plant figures for printing (name: number)
    Plant.start             the oscillator runs' nodesets and settled start (tuning.nodesets)

Every part comes from the corner's netlists through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The pump (bias, trim code 8, gain code GAIN, 300 uA) gives UP and DN from DC sweeps of its output,
and the PFD's reset overlap from a short transient with coincident edges. Beside that pair, two
more PFDs and pumps run with div late and early by PULSE_S, all outputs held. The change of a
cycle's charge with the offset gives the UP and DN currents that pulses deliver, which scale
the DC sweeps, and the charge at coincident edges less their difference times the overlap is
the charge that switching adds to each cycle. The filter's
transimpedance comes from one .ac run of the loopfilter and adaptive cells loaded by the
disabled oscillator's varactors, bypassed and engaged at every point's vtune, and is
fitted to the component network of model.loop.Filter. Kvco is the slope of the channel's
band, from short oscillator runs about the middle of the buffer's swing, where the band
search counts. The window's ends are where that band sits 28 MHz, the search's worst
landing, either side of its count there.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
import re

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from measure import crossings
from measure import cycle_charge as charge_from
import ngspice
import tuning
from ngspice import SimulationError, read_wrdata
from model.loop import Filter, Loop

REFERENCE_HZ     = 192e6
DIVIDES          = (30, 31)
TRIM             = 8

# The oscillator's gain came out near 200 MHz/V against the 140 planned, so the pump runs
# at gain code 0 (300 uA) to keep Icp times Kvco near the loop budget.
GAIN             = 0        # 300 uA
WORST_LANDING_HZ = 28e6
CURVE_OFFSETS_V  = np.arange(-3, 4) * 0.12    # past the window's ends at 30% low Kvco
SWEEP_STEP_V     = 0.01
PUMP_FLOOR_A     = 50e-6
LOCK_FLOAT_OHM   = 10e6     # sets vtune's DC, taken out of the .ac data again
AC_FROM_HZ       = 1e3
AC_TO_HZ         = 1e9
AC_POINTS        = 40       # a decade
FIT_TO_HZ        = 60e6     # the buffer's own poles lie above
KIT_CELLS        = ["sg13g2_inv_4"]
EDGE_S           = 40e-12
HELD_V           = 0.6
PULSE_S          = 150e-12    # div offset of the pulse pairs, about half the settle run's step
PAIRS            = {"t": 0.0, "late": PULSE_S, "early": -PULSE_S}
OVERLAP_STEP_S   = 2e-12
# Between the pulses nothing moves, so the step is left to the truncation error there. At
# tt a 10 ps ceiling moved the overlap by 0.3 ps and each pair's charge by under 0.06 fC
# against a 2 ps one, at a quarter of the CPU time.
PULSE_MAX_STEP_S = 10e-12


# ------------------------------------------------------------------ results
@dataclass
class Plant:
    loops: list
    curves: dict
    pump: dict
    swing: tuple
    overlap_s: float
    pulse_charge: float
    figures: dict = field(default_factory=dict)
    start: str = ""             # the oscillator's nodesets and settled start, as tuning.nodesets gives them
    beside: object = None       # future of the run that measure started beside the pump runs

    def at(self, divide, where="lock"):
        for loop in self.loops:
            if loop.label == f"N{divide} {where}":
                return loop
        raise KeyError(f"no point N{divide} {where}")


# ------------------------------------------------------------------ deck parts
def _ports(netlist, cell):
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", Path(netlist).read_text())
    if not found:
        raise SimulationError(f"cell {cell} is not in the netlist")
    return found.group(1).replace("\n+", " ").split()


def _instance(name, netlist, cell, nets):
    """An instance whose nets are given by port name, so added ports (rstb) can be tied off."""
    ports = _ports(netlist, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"{cell}: no net for port(s) {missing}")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def filter_network(netlist):
    """Loop filter from in to out, the adaptive buffer onto vtune, and the vco held off so
    that its varactors load vtune."""
    return [
        _instance("xfilter", netlist, "loopfilter", {"vdd": "vdd", "vss": "0", "in": "in", "hold": "hold",
                                                     "holdb": "holdb", "preset": "preset", "out": "out"}),
        _instance("xadaptive", netlist, "adaptive", {"vdd": "vdd", "vss": "0", "ib": "ib_buf", "in": "out",
                                                     "engage": "engage", "engageb": "engageb", "en": "en",
                                                     "vtune": "vtune"}),
        _instance("xvco", netlist, "vco", {"vdd": "vdd", "vss": "0", "ib": "ib_vco", "en": "off", "vtune": "vtune",
                                           "band3": "off", "band2": "off", "band1": "off", "band0": "off",
                                           "tp": "tp", "tn": "tn"}),
        "xcoil tp tn 0 coil",
    ]


def _controls(vdd, values, prefix=""):
    lines = []
    for name, value in values.items():
        lines.append(f"v{prefix}{name} {prefix}{name}_src 0 {vdd * value}")
        lines.append(f"r{prefix}{name} {prefix}{name}_src {prefix}{name} 1k")
    return lines


def _pump_codes():
    codes = {f"trim{k}": (TRIM >> k) & 1 for k in range(4)}
    codes.update({f"gain{k}": (GAIN >> k) & 1 for k in range(2)})
    return codes


def _pump_nets(prefix, supply, out):
    nets = {"vdd": supply, "vss": "0", "ib": f"{prefix}ib_cp", "up": f"{prefix}up", "upb": f"{prefix}upb",
            "dn": f"{prefix}dn", "dnb": f"{prefix}dnb", "en": f"{prefix}en", "out": out}
    nets.update({name: f"{prefix}{name}" for name in _pump_codes()})
    return nets


def _bias(prefix, supply, loaded=("ib_buf", "ib_vco", "ib_cml", "ib_out")):
    """The bias cell with a diode on each output that the deck leaves unused."""
    lines = [f"x{prefix}bias {supply} 0 {prefix}ib_cp {prefix}ib_buf {prefix}ib_vco {prefix}ib_cml "
             f"{prefix}ib_out bias"]
    for name in loaded:
        lines.append(f"x{prefix}{name}load {prefix}{name} {prefix}{name} 0 0 sg13_lv_nmos w=2u l=1u")
    return lines


# ------------------------------------------------------------------ pump and PFD
def pump(here):
    """UP and DN currents against the pump's output voltage, the PFD's reset overlap, and
    the pulse currents and switching charge from the PFD and pump at three div offsets."""
    vdd = here["vdd"]
    folder = here["folder"]
    netlist = here["netlist"]
    period = 1 / REFERENCE_HZ
    stop = 8 * period

    body = ["* pump held by a source on its output, switches set statically",
            f"vdd vdd 0 {vdd}", *_bias("s", "vdd"),
            *_controls(vdd, {"en": 1, **_pump_codes(), "up": 1, "upb": 0, "dn": 0, "dnb": 1}, "s"),
            _instance("xspump", netlist, "cp", _pump_nets("s", "vdd", "sout")),
            f"vsout sout 0 {HELD_V}",
            "",
            *_pulse_pairs(vdd, netlist, period),
            "",
            ".control",
            "set num_threads=1",
            f"dc vsout 0.1 {vdd - 0.1:.3f} {SWEEP_STEP_V}",
            f"wrdata {folder / 'pump_up.dat'} i(vsout)"]
    states = {"down": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}, "off": {"up": 0, "upb": 1, "dn": 0, "dnb": 1}}
    for state, values in states.items():
        body += [f"alter vs{name} dc = {vdd * value}" for name, value in values.items()]
        body += [f"dc vsout 0.1 {vdd - 0.1:.3f} {SWEEP_STEP_V}", f"wrdata {folder / f'pump_{state}.dat'} i(vsout)"]
    body += [f"tran {OVERLAP_STEP_S} {stop:.5e} 0 {PULSE_MAX_STEP_S}",
             f"wrdata {folder / 'overlap.dat'} v(tup) v(tdn) " + " ".join(f"i(v{name}out)" for name in PAIRS),
             ".endc"]
    includes = ngspice.kit_cells(folder, netlist, KIT_CELLS)
    ngspice.run(folder, "pump", "\n".join(body), here["header"], netlist, includes)

    vout, up = read_wrdata(folder / "pump_up.dat", 1)
    _, down = read_wrdata(folder / "pump_down.dat", 1)
    _, off = read_wrdata(folder / "pump_off.dat", 1)
    sourced, sunk = up - off, off - down
    t, v_up, v_dn, *into = read_wrdata(folder / "overlap.dat", 2 + len(PAIRS))
    overlap_s = overlap(t, v_up, v_dn, vdd, 2 * period)
    charges = dict(zip(PAIRS, (cycle_charge(t, current, period) for current in into)))
    held_up = float(np.interp(HELD_V, vout, sourced))
    held_down = float(np.interp(HELD_V, vout, sunk))
    up_gain, down_gain, extra = pulse_transfer(charges, held_up, held_down, overlap_s)
    pulses = {"up_gain": up_gain, "down_gain": down_gain, "charge": extra}
    return {"vout": vout, "up": sourced, "down": sunk, "leak": -off}, overlap_s, pulses


def _pulse_pairs(vdd, netlist, period):
    """A PFD and pump for each div offset in PAIRS, output held, all on one reference source."""
    lines = [f"vref refsrc 0 pulse(0 {vdd} 1n {EDGE_S} {EDGE_S} {period / 2:.5e} {period:.5e})"]
    for name, late in PAIRS.items():
        lines += ["", f"* div {late * 1e12:+.0f} ps from ref",
                  f"vdd{name} vdd{name} 0 {vdd}", *_bias(name, f"vdd{name}"),
                  *_controls(vdd, {"en": 1, **_pump_codes(), "rstb": 1}, name),
                  f"v{name}div {name}divsrc 0 pulse(0 {vdd} {1e-9 + late:.5e} {EDGE_S} {EDGE_S} "
                  f"{period / 2:.5e} {period:.5e})",
                  f"r{name}ref refsrc {name}refb 200", f"r{name}div {name}divsrc {name}divb 200",
                  f"x{name}refinv {name}ref {name}refb vdd{name} 0 sg13g2_inv_4",
                  f"x{name}divinv {name}div {name}divb vdd{name} 0 sg13g2_inv_4",
                  _instance(f"x{name}pfd", netlist, "pfd",
                            {"vdd": f"vdd{name}", "vss": "0", "ref": f"{name}ref", "div": f"{name}div",
                             "rstb": f"{name}rstb", "up": f"{name}up", "upb": f"{name}upb",
                             "dn": f"{name}dn", "dnb": f"{name}dnb"}),
                  _instance(f"x{name}pump", netlist, "cp",
                            {**_pump_nets(name, f"vdd{name}", f"{name}out"), "up": f"{name}up",
                             "upb": f"{name}upb", "dn": f"{name}dn", "dnb": f"{name}dnb"}),
                  f"v{name}out {name}out 0 {HELD_V}"]
    return lines


def pulse_transfer(charges, held_up, held_down, overlap_s):
    """Pulse currents as shares of the DC ones and the charge that switching adds to a cycle,
    from the charge of a cycle at coincident edges and with div late and early by PULSE_S."""
    up = (charges["late"] - charges["t"]) / PULSE_S
    down = (charges["t"] - charges["early"]) / PULSE_S
    if up <= 0 or down <= 0:
        raise SimulationError(f"the pulse pairs give {up * 1e6:.0f} uA up and {down * 1e6:.0f} uA down")
    return up / held_up, down / held_down, charges["t"] - (up - down) * overlap_s


def overlap(t, up, down, vdd, after):
    """Time during which both UP and DN are high in the first pulse pair after AFTER."""
    rises_up = crossings(t, up, vdd / 2, "rise")
    falls_up = crossings(t, up, vdd / 2, "fall")
    rises_dn = crossings(t, down, vdd / 2, "rise")
    falls_dn = crossings(t, down, vdd / 2, "fall")
    try:
        start = max(rises_up[rises_up > after][0], rises_dn[rises_dn > after][0])
        end = min(falls_up[falls_up > start][0], falls_dn[falls_dn > start][0])
    except IndexError:
        raise SimulationError("the PFD gave no UP and DN pulse pair to measure the overlap on") from None
    if end <= start:
        raise SimulationError("UP and DN pulses do not overlap")
    return float(end - start)


def cycle_charge(t, current, period):
    """Charge into the held output over the last whole reference cycle of the run, which
    starts half a period before a reference edge so it holds one whole pulse pair."""
    start = 1e-9 + period * np.floor((t[-1] - 1e-9 - period / 2) / period) - period / 2
    if start < 1e-9 + period:
        raise SimulationError("the transient holds no whole cycle after the first")
    return charge_from(t, current, start, period)


# ------------------------------------------------------------------ filter
def filter_ac(here, vtunes):
    """Transimpedance from pump out to vtune and to the pump node, bypassed and engaged, at each vtune."""
    vdd = here["vdd"]
    folder = here["folder"]
    netlist = here["netlist"]
    body = [f"vdd vdd 0 {vdd}", *_bias("", "vdd", ("ib_cp", "ib_cml", "ib_out")),
            *_controls(vdd, {"engage": 0, "engageb": 1, "en": 1, "hold": 0, "holdb": 1, "preset": 0, "off": 0}),
            "* pump as an ac current, vtune's DC set through a large resistor",
            "ipump 0 in dc 0 ac 1",
            "itune 0 vtune dc 0 ac 0",
            f"vset set 0 {vtunes[0]:.4f}",
            f"rset set in {LOCK_FLOAT_OHM:.6g}",
            "* filter and buffer, the oscillator off with its varactors on vtune",
            *filter_network(netlist),
            ".control", "set num_threads=1"]
    for k, vtune in enumerate(vtunes):
        body.append(f"alter vset dc = {vtune:.4f}")
        for mode, (engage, engageb) in (("bypassed", (0, 1)), ("engaged", (1, 0))):
            body += [f"alter vengage dc = {vdd * engage}", f"alter vengageb dc = {vdd * engageb}",
                     f"ac dec {AC_POINTS} {AC_FROM_HZ:.3g} {AC_TO_HZ:.3g}",
                     f"wrdata {folder / f'filter_{mode}_{k}.dat'} v(in) v(vtune)",
                     "destroy all"]

        # engaged, driven at vtune: R4 and C4 apart, which the pump's view gives only as a product
        body += ["alter @ipump[acmag] = 0", "alter @itune[acmag] = 1",
                 f"ac dec {AC_POINTS} {AC_FROM_HZ:.3g} {AC_TO_HZ:.3g}",
                 f"wrdata {folder / f'filter_output_{k}.dat'} v(vtune) v(in)",
                 "destroy all", "alter @ipump[acmag] = 1", "alter @itune[acmag] = 0"]

        # buffer offset, from a two-point sweep because wrdata wants two rows
        body += [f"dc vset {vtune:.4f} {vtune + 0.001:.4f} 0.001",
                 f"wrdata {folder / f'filter_offset_{k}.dat'} v(vtune) v(out)", "destroy all"]
    body.append(".endc")
    ngspice.run(folder, "filter", "\n".join(body), here["header"], netlist)

    found = []
    for k, vtune in enumerate(vtunes):
        point = {}
        for mode in ("bypassed", "engaged"):
            f, v_in, v_tune = _complex(folder / f"filter_{mode}_{k}.dat", 2)

            # The resistor that sets the DC shunts the pump node alone, so the node's
            # impedance without it scales both responses alike.
            z_in = 1 / (1 / v_in - 1 / LOCK_FLOAT_OHM)
            point["frequency"] = f
            point[f"in_{mode}"] = z_in
            point[f"z_{mode}"] = v_tune * z_in / v_in
        _, point["output"], _ = _complex(folder / f"filter_output_{k}.dat", 2)
        _, v_tune, v_out = read_wrdata(folder / f"filter_offset_{k}.dat", 2)
        point["offset"] = float(v_tune[0] - v_out[0])
        found.append(point)
    return found


def _complex(path, columns):
    """Frequency and complex vectors of an ngspice wrdata file of an .ac run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"unreadable .ac data in {path}: {error}") from None
    if data.shape[1] != 3 * columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: garbled .ac data")
    return [data[:, 0]] + [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def fit_filter(point):
    """Component values of model.loop.Filter that match the measured transimpedances."""
    f = point["frequency"]
    used = f <= FIT_TO_HZ
    guess = np.log([6.8e3, 56e-12, 2.2e-12, 4.7e3, 0.82e-12, 0.3e-12, 2e3, 2.4e-12])

    def misfit(logs):
        part = Filter(*np.exp(logs))
        errors = []
        for engaged, z, z_in in ((False, point["z_bypassed"], point["in_bypassed"]),
                                 (True, point["z_engaged"], point["in_engaged"])):
            errors.append(np.log(part.z(f[used], engaged) / z[used]))
            errors.append(np.log(_input(part, f[used], engaged) / z_in[used]))
        output = 1 / (2j * np.pi * f[used] * (part.c4 + part.cvar) + 1 / part.r4)
        errors.append(np.log(output / point["output"][used]))
        joined = np.concatenate(errors)
        return np.concatenate((joined.real, joined.imag))

    result = least_squares(misfit, guess, method="lm", max_nfev=4000)
    if not result.success:
        raise SimulationError(f"filter fit did not converge: {result.message}")
    part = Filter(*np.exp(result.x))
    worst = float(np.max(np.abs(misfit(result.x))))
    return part, worst


def _input(part, f, engaged):
    """Impedance at the pump node of the fitted network."""
    s = 2j * np.pi * f
    load = part.c3 if engaged else part.c3 + part.cvar
    return 1 / (s * part.c2 + 1 / (part.r1 + 1 / (s * part.c1)) + 1 / (part.r3 + 1 / (s * load)))


# ------------------------------------------------------------------ oscillator
def oscillator(here, divides):
    """The band the search picks for each channel and its curve around the middle of the swing."""
    low, high = tuning.swing(here)
    middle = (low + high) / 2
    vtunes = np.clip(middle + CURVE_OFFSETS_V, low, high)
    centre = int(np.argmin(np.abs(CURVE_OFFSETS_V)))
    if np.any(np.diff(vtunes) <= 0):
        raise SimulationError(f"the buffer's swing {low:.3f} to {high:.3f} V is too narrow for the curve")
    guesses = tuning.nodesets(here)
    centres = tuning.near_channels(here, middle, guesses, [divide * REFERENCE_HZ for divide in divides], "search")

    picked = {divide: min(centres, key=lambda band: abs(centres[band] - divide * REFERENCE_HZ)) for divide in divides}
    bands = sorted(set(picked.values()))
    others = [v for k, v in enumerate(vtunes) if k != centre]
    points = [(band, v) for band in bands for v in others]
    found = 1e9 * tuning.oscillate(here, points, "curves", guesses)

    curves = {}
    for divide, band in picked.items():
        rest = found[[k for k, (b, _) in enumerate(points) if b == band]]
        curve = np.insert(rest, centre, centres[band])
        if np.any(np.diff(curve) <= 0):
            raise SimulationError(f"band {band}: frequency does not rise with vtune")
        curves[divide] = (band, vtunes, curve)
    return (low, high), middle, curves, guesses


def lock_window(vtunes, curve, middle, target):
    """Lock voltage for TARGET and the window's ends, where the band sits WORST_LANDING_HZ
    either side of its centre, each with the slope of the spline through the curve and
    whether the band reaches it. An end that the band does not reach within the measured
    curve is taken at the curve's end on that side, where the loop would be left."""
    spline = CubicSpline(vtunes, curve)
    slope = spline.derivative()
    centre = float(spline(middle))

    def solve(frequency):
        roots = spline.solve(frequency, extrapolate=False)
        if roots.size:
            return float(roots[np.argmin(np.abs(roots - middle))]), True
        return float(vtunes[-1] if frequency > centre else vtunes[0]), False

    lock, reached = solve(target)
    if not reached:
        raise SimulationError(f"{target / 1e9:.4f} GHz lies outside the band's measured reach")
    points = {"lock": (lock, True),
              "low": solve(centre - WORST_LANDING_HZ),
              "high": solve(centre + WORST_LANDING_HZ)}
    return {where: (v, float(slope(v)), reached) for where, (v, reached) in points.items()}


# ------------------------------------------------------------------ bench entry
def measure(here, divides=DIVIDES, beside=None):
    """The plant at every lock point. BESIDE(band, vtune, divide), if given, is started at the
    first divide's lock point as soon as the oscillator runs give it, and runs beside the
    pump runs; the Plant holds its future."""
    # The pump and PFD runs need nothing from the oscillator's, so they run beside them. The
    # pool is let go without waiting, so that BESIDE runs on after the pump runs end.
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        pumped = pool.submit(pump, here)
        swing, middle, curves, guesses = oscillator(here, divides)
        windows = {divide: lock_window(vtunes, curve, middle, divide * REFERENCE_HZ)
                   for divide, (band, vtunes, curve) in curves.items()}
        first = divides[0]
        started = pool.submit(beside, curves[first][0], windows[first]["lock"][0], first) if beside else None
        charge, overlap_s, pulses = pumped.result()
    finally:
        pool.shutdown(wait=False)
    labels = [(divide, where) for divide in divides for where in ("lock", "low", "high")]
    vtunes = [windows[divide][where][0] for divide, where in labels]

    pulse_charge = pulses["charge"]
    if np.min(charge["up"]) <= 0 or np.min(charge["down"]) <= 0:
        raise SimulationError("a pump source gives no current somewhere in its sweep")
    responses = filter_ac(here, vtunes)

    loops = []
    worst_fit = 0.0
    for (divide, where), vtune, response in zip(labels, vtunes, responses):
        part, misfit = fit_filter(response)
        part.buffer_offset = response["offset"]
        worst_fit = max(worst_fit, misfit)
        up = pulses["up_gain"] * float(np.interp(vtune, charge["vout"], charge["up"]))
        down = pulses["down_gain"] * float(np.interp(vtune, charge["vout"], charge["down"]))
        if min(up, down) < PUMP_FLOOR_A:
            raise SimulationError(f"N{divide} {where}: the pump gives {up * 1e6:.0f} and {down * 1e6:.0f} uA")
        kvco = windows[divide][where][1]
        if kvco <= 0:
            raise SimulationError(f"N{divide} {where}: the band's slope is not positive at {vtune:.3f} V")
        loops.append(Loop(icp_up=up, icp_dn=down, kvco=kvco, divide=divide, vtune=vtune, filter=part,
                          curve=curves[divide][1:],
                          reference_hz=REFERENCE_HZ, overlap_s=overlap_s, pulse_charge=pulse_charge,
                          frequency=response["frequency"], z_bypassed=response["z_bypassed"],
                          z_engaged=response["z_engaged"], label=f"N{divide} {where}",
                          extra={"band": curves[divide][0], "reached": windows[divide][where][2]}))

    lock = [loop for loop in loops if loop.label.endswith("lock")]
    kvcos = [loop.kvco for loop in loops]
    products = [loop.icp * loop.kvco for loop in loops]
    first = lock[0]
    for loop in loops:
        if not loop.extra["reached"]:
            print(f"{loop.label}: the band does not reach {WORST_LANDING_HZ / 1e6:.0f} MHz from its centre; "
                  f"taken at {loop.vtune:.3f} V, the end of its measured curve")
    figures = {
        "icp_ua":            first.icp * 1e6,
        "icp_mismatch_pct":  100 * (first.icp_up - first.icp_dn) / first.icp,
        "overlap_ps":        overlap_s * 1e12,
        "pulse_charge_fc":   pulse_charge * 1e15,
        "pulse_gain_up":     pulses["up_gain"],
        "pulse_gain_down":   pulses["down_gain"],
        "kvco_mhz_per_v":    first.kvco / 1e6,
        "kvco_ratio":        max(kvcos) / min(kvcos),
        "gain_spread":       max(products) / min(products),
        "window_low_v":      min(loop.vtune for loop in loops),
        "window_high_v":     max(loop.vtune for loop in loops),
        "window_ends_short": sum(not loop.extra["reached"] for loop in loops),
        "r1_k":              first.filter.r1 / 1e3,
        "c1_pf":             first.filter.c1 * 1e12,
        "cvar_pf":           first.filter.cvar * 1e12,
        "filter_fit_error":  worst_fit,
        "buffer_offset_mv":  max((loop.filter.buffer_offset for loop in loops), key=abs) * 1e3,
    }
    for loop in lock:
        figures[f"vtune_n{loop.divide}_v"] = loop.vtune
        figures[f"band_n{loop.divide}"] = loop.extra["band"]
    return Plant(loops, curves, charge, swing, overlap_s, pulse_charge, figures, guesses, started)
