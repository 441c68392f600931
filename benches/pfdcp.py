# ------------------------------------------------------------------ pfdcp.py
# PFD and pump offset, trim and reference spur

import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

import measure
import ngspice
import plant
import tuning
from measure import cycle_charge
from ngspice import FALLBACKS, SimulationError, kit_cells, op_failed, read_wrdata, with_option

REFERENCE_HZ   = 192e6
PERIOD_S       = 1 / REFERENCE_HZ
CHANNELS_GHZ   = tuning.CHANNELS_GHZ
TRIM_START     = 8
GAIN           = plant.GAIN
KIT_CELLS      = ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dfrbp_1"]

# pump runs
FIRST_EDGE_S   = 1e-9
CYCLES         = 4          # the last one is measured, still up to 0.3 fC (1 ps) from settled
ENGAGED_CYCLES = 6          # the adaptive pole starts from rest
SAMPLED        = 3          # sampler reads in the last cycles, odd so a majority always exists
RIPPLE_CYCLES  = 2
EDGE_S         = 50e-12
MAX_STEP_S     = 50e-12
PROBE_SPAN_S   = 20e-12     # second div offset of the first slope
OFFSET_TOL_S   = 1.5e-12    # sampler read this near the zero, about three times the loop's jitter
SETTLE_RUNS    = 3          # Newton steps before a line through the runs takes over
SLOPE_SPAN_S   = 8e-12      # least spread of offsets for a slope of their own
SHIFT_GUESS_S  = -8e-12     # offset a code up, for the first step only (tt)

# oscillator runs
WINDOW_OFFSETS_V = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])
KVCO_DELTA_V     = 0.03


# ------------------------------------------------------------------ measurement
def zero_offset(offsets, charges):
    """Div offset at which a cycle's net charge is zero, from a line through the points,
    and the slope of that line. The charge must rise as div lags, since a later div
    widens the UP pulse."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or not np.all(np.isfinite(charges)) \
            or not np.all(np.isfinite(offsets)):
        raise ValueError("need two or more finite offset and charge pairs")
    if np.ptp(offsets) <= 0:
        raise ValueError("the offsets do not differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise ValueError(f"charge falls as div lags ({slope * 1e-12 * 1e15:.3f} fC/ps), so a sign is swapped")
    return float(-intercept / slope), float(slope)


def majority(ones, count):
    """+1 for lead (div first, more than half of the reads high), -1 for lag, 0 for a tie."""
    if count <= 0 or not 0 <= ones <= count:
        raise ValueError(f"{ones} ones out of {count} reads")
    return 1 if 2 * ones > count else -1 if 2 * ones < count else 0


def trim_step(code, sign, first, down):
    """One trim window as the sequencer does it. Returns the next code, whether the
    search stops, and the direction of the step just taken (True for down)."""
    if sign == 0:
        raise ValueError("the sampler gave as many ones as zeros, so the window repeats")
    lead = sign > 0
    stuck = code == 0 if lead else code == 15
    if (not first and lead != down) or stuck:
        return code, True, down
    step = code - 1 if lead else code + 1
    return step, step in (0, 15), lead


def trim_search(sign_at, start=TRIM_START):
    """Codes visited and signs read, and the code kept. SIGN_AT(code) gives the majority
    sign at the offset that the loop settles to with that code. A code reached by a
    step to 0 or 15 is kept without a read."""
    code, first, down = start, True, False
    visited = []
    for _ in range(17):
        sign = sign_at(code)
        visited.append((code, sign))
        code, done, down = trim_step(code, sign, first, down)
        first = False
        if done:
            return visited, code
    raise ValueError("trim search did not stop within 17 windows")


def check_trim_direction(points):
    """A lower code weakens UP, so the zero-charge offset must move later (div lags more).
    POINTS are (code, offset) pairs; raises when a step moves the offset the wrong way."""
    ordered = sorted(points)
    for (code_a, offset_a), (code_b, offset_b) in zip(ordered, ordered[1:]):
        if code_b > code_a and offset_b > offset_a:
            raise ValueError(f"code {code_b} puts div later than code {code_a} "
                             f"({offset_b * 1e12:.2f} against {offset_a * 1e12:.2f} ps), so the trim acts backwards")


def ripple(t, v, start, cycles, frequency=REFERENCE_HZ, points=512, harmonics=8):
    """Amplitude of the component at FREQUENCY over whole CYCLES from START. It is fitted
    together with a straight-line drift and the next harmonics, because a drift alone
    taken out first would take part of the fundamental with it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or t.shape != v.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ValueError("vtune trace is empty or garbled")
    stop = start + cycles / frequency
    if cycles < 1 or start < t[0] or stop > t[-1]:
        raise ValueError("the ripple window lies outside the run")
    grid = start + (np.arange(cycles * points) + 0.5) / (points * frequency)
    phase = 2 * np.pi * frequency * (grid - start)
    basis = [np.ones_like(grid), (grid - start) * frequency]
    for k in range(1, harmonics + 1):
        basis += [np.cos(k * phase), np.sin(k * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(basis), np.interp(grid, t, v), rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def spur_dbc(kvco, amplitude, reference=REFERENCE_HZ):
    """Sideband of narrow-band FM by a tone of AMPLITUDE volts through KVCO (Hz/V)."""
    if not kvco > 0 or not amplitude > 0 or not np.isfinite(kvco * amplitude):
        raise ValueError(f"spur of Kvco {kvco} Hz/V and ripple {amplitude} V")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))


def worst(values):
    """The value of largest magnitude, signed."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst of")
    return max(values, key=abs)


def reads(t, q, ref_edges, vdd, cycles):
    """Sampler output half a period after each of the last CYCLES reference edges, as
    (ones, count)."""
    if len(ref_edges) < cycles:
        raise ValueError(f"{len(ref_edges)} reference edges, need {cycles}")
    times = np.asarray(ref_edges[-cycles:]) + PERIOD_S / 2
    if times[-1] > t[-1]:
        raise ValueError("the last sampler read lies outside the run")
    levels = np.interp(times, t, q)
    return int(np.sum(levels > vdd / 2)), cycles


def read_run(path, vdd, cycles, offset):
    """Charge of the last cycle, pin skew of div beyond OFFSET, sampler majority, vtune
    ripple over the last whole cycles and mean vtune, from a pump run's data file."""
    t, ref, div, current, sample, vtune = read_wrdata(path, 5)
    try:
        ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
        div_edges = measure.crossings(t, div, vdd / 2, "rise")
        if len(ref_edges) != cycles or len(div_edges) != cycles:
            raise ValueError(f"{len(ref_edges)} ref and {len(div_edges)} div edges, sent {cycles} each")
        last = FIRST_EDGE_S + (cycles - 1) * PERIOD_S
        charge = cycle_charge(t, current, last - PERIOD_S / 2, PERIOD_S)
        sign = majority(*reads(t, sample, ref_edges, vdd, SAMPLED))
        amplitude = ripple(t, vtune, last + PERIOD_S / 2 - RIPPLE_CYCLES * PERIOD_S, RIPPLE_CYCLES)
    except ValueError as error:
        raise SimulationError(f"{Path(path).name}: {error}") from None
    return {
        "charge": charge, "skew": float(div_edges[-1] - ref_edges[-1] - offset), "sign": sign,
        "ripple": amplitude, "vtune": float(np.mean(vtune[t > last - PERIOD_S / 2])),
    }


# ------------------------------------------------------------------ ngspice session
class Session:
    """One ngspice process in pipe mode, so that every run of a sample keeps its mismatch
    while alterparam and reset change the trim code, the div offset and the lock voltage."""

    def __init__(self, folder, name, deck):
        self.folder = Path(folder)
        self.name = name
        self.count = 0
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.send(["set num_threads=1", "set nomoremode", ngspice.NO_OPTRAN])

    def send(self, commands):
        """Run COMMANDS and wait for them to finish; returns what ngspice printed."""
        self.count += 1
        mark = f"done_{self.count}"
        self.log.write("\n".join(f"> {command}" for command in commands) + "\n")
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice quit") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.name}: ngspice quit during {commands[-1]!r}")
            if line.strip() == mark:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        bad = [line.strip() for line in lines
               if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()
               or "simulation(s) aborted" in line.lower() or "no such" in line.lower()]
        if bad:
            raise SimulationError(f"{self.name}: ngspice failed: {bad[:3]}")
        return text

    def close(self):
        """Quit, and fail on an error that ngspice printed after the last mark."""
        try:
            rest, _ = self.process.communicate("quit\n")
        except (BrokenPipeError, ValueError):
            rest = ""
        self.log.write(rest)
        self.log.close()
        bad = [line.strip() for line in rest.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
        if bad:
            raise SimulationError(f"{self.name}: ngspice failed: {bad[:3]}")


# ------------------------------------------------------------------ pump deck
def deck(here):
    """PFD, pump, sampler, filter and adaptive section on transistors, the oscillator off
    with its varactors on vtune. Clocks come through 200 ohm into kit buffers."""
    vdd = here["vdd"]
    codes = "".join(f" t{k}=0" for k in range(4))
    return f"""* pfdcp
.include {here["header"]}
.include {here["netlist"]}
{"".join(f".include {path}{chr(10)}" for path in here.get("includes", []))}
.param vlock=0.5 div_offset=0 engaged=0{codes}
.option trtol=1

* supplies
vdd      vdd 0 {vdd}
vbench   vtb 0 {vdd}

* bias, with diodes for the prescaler and output buffer
xbias    vdd 0 ib_cp ib_buf ib_vco ib_cml ib_out bias
xcmlload ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u
xoutload ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u

* reference and div, 50 ps edges through 200 ohm into kit buffers
vref     refsrc 0 pulse(0 {vdd} {FIRST_EDGE_S:.4e} {EDGE_S:.2e} {EDGE_S:.2e} {PERIOD_S / 2 - EDGE_S:.6e} {PERIOD_S:.6e})
vdiv     divsrc 0 pulse(0 {vdd} {{{FIRST_EDGE_S:.4e} + div_offset}} {EDGE_S:.2e} {EDGE_S:.2e} {PERIOD_S / 2 - EDGE_S:.6e} {PERIOD_S:.6e})
rref     refsrc refin 200
rdiv     divsrc divin 200
xrefbuf  ref refin vtb 0 sg13g2_buf_2
xdivbuf  div divin vtb 0 sg13g2_buf_2

* controls through 1 k
von      onsrc 0 {vdd}
voff     offsrc 0 0
ron      onsrc on 1k
roff     offsrc off 1k
{"".join(f"vtrim{k}   trim{k}src 0 {{{vdd} * t{k}}}{chr(10)}rtrim{k}   trim{k}src trim{k} 1k{chr(10)}" for k in range(4))}
{"".join(f"vgain{k}   gain{k}src 0 {vdd * ((GAIN >> k) & 1)}{chr(10)}rgain{k}   gain{k}src gain{k} 1k{chr(10)}" for k in range(2))}
vengage  engagesrc 0 {{{vdd} * engaged}}
rengage  engagesrc engage 1k

* detector, pump and sampler
xpfd     vdd 0 ref div on up upb dn dnb pfd
xcp      vdd 0 ib_cp up upb dn dnb on trim3 trim2 trim1 trim0 gain1 gain0 pump cp
vsense   pump cpout 0
xsampler vdd 0 ref div sample sampler
xsync    syncq syncqb ref sample vtb vtb 0 sg13g2_dfrbp_1

* filter and adaptive section, the oscillator off
xfilter  vdd 0 cpout off on off third loopfilter
xholdb   holdb off vdd 0 sg13g2_inv_1
xengageb engageb engage vdd 0 sg13g2_inv_1
xadapt   vdd 0 ib_buf third engage engageb on vtune adaptive
xvco     vdd 0 ib_vco off vtune off off off off tp tn vco
xcoil    tp tn 0 coil

* The filter starts at the lock voltage: the operating point holds it there, and the
* source lets go over the half nanosecond before the first edge.
bpreset  cpout 0 i = (v(cpout) - vlock) * 0.1 * max(0, min(1, ({FIRST_EDGE_S:.4e} - time) / 0.5n))
.end
"""


class Pump:
    """Runs of the pump bench in one session, each at a lock voltage, trim code, div
    offset and engage state, read over the last cycle."""

    def __init__(self, here):
        self.here = here
        self.folder = here["folder"]
        self.session = Session(self.folder, "pump", deck(here))
        self.fallbacks = {}
        self.runs = 0
        self.reruns = 0
        self.history = []

    def close(self):
        self.session.close()
        for session in self.fallbacks.values():
            session.close()

    def send(self, commands):
        """COMMANDS in the session; where the operating point fails, again in a session of
        each of ngspice.FALLBACKS in turn, which keep the sample's mismatch."""
        try:
            return self.session.send(commands)
        except SimulationError as error:
            if not op_failed(str(error)):
                raise
            failed = error
        for label, option in FALLBACKS:
            if label not in self.fallbacks:
                self.fallbacks[label] = Session(self.folder, f"pump_{label}", with_option(deck(self.here), option))
            try:
                found = self.fallbacks[label].send(commands)
            except SimulationError as error:
                if not op_failed(str(error)):
                    raise
                failed = error
                continue
            self.reruns += 1
            return found
        raise failed

    def run(self, vlock, code, offset, engaged=False):
        vdd = self.here["vdd"]
        cycles = ENGAGED_CYCLES if engaged else CYCLES
        self.runs += 1
        data = f"pump_{self.runs:03d}.txt"
        stop = FIRST_EDGE_S + (cycles - 0.5) * PERIOD_S + 0.2e-9
        self.send([
            f"alterparam vlock={vlock:.6f}",
            f"alterparam div_offset={offset:.6e}",
            f"alterparam engaged={int(engaged)}",
            *[f"alterparam t{k}={(code >> k) & 1}" for k in range(4)],
            "reset",
            f"tran 5p {stop:.6e} 0 {MAX_STEP_S:.2e}",
            f"wrdata {data} v(ref) v(div) i(vsense) v(sample) v(vtune)",
            "destroy all",
        ])
        found = {"vlock": vlock, "code": code, "offset": offset, "engaged": engaged,
                 **read_run(self.folder / data, vdd, cycles, offset)}
        self.history.append(found)
        return found


# ------------------------------------------------------------------ offset and trim
def local_slope(runs, slope):
    """Slope of a line through RUNS at one code once they span SLOPE_SPAN_S, else SLOPE.
    The first slope comes from two runs 20 ps apart at code 8 and was seen at about half
    the slope near another code's zero, where Newton steps on it dithered by 4 to 9 ps.
    A secant through two close runs would follow the tenths of a femtocoulomb by which
    the charge of a run is off, hence the span."""
    offsets = [run["offset"] for run in runs]
    if len(runs) < 2 or np.ptp(offsets) < SLOPE_SPAN_S:
        return slope
    try:
        _, fitted = zero_offset(offsets, [run["charge"] for run in runs])
    except ValueError:
        return slope
    return fitted if slope / 3 < fitted < 3 * slope else slope


def settle(pump, vlock, code, guess, slope, runs=()):
    """Div offset (at the sources) of zero net charge at CODE, by Newton steps from GUESS,
    and the run within OFFSET_TOL_S of it. RUNS already made at this code join the line
    that gives the slope."""
    offset = guess
    runs = list(runs)
    for _ in range(SETTLE_RUNS):
        found = pump.run(vlock, code, offset)
        runs.append(found)
        slope = local_slope(runs, slope)
        step = -found["charge"] / slope
        if abs(step) <= OFFSET_TOL_S:
            return offset + step, found
        offset += step

    # At slow the charge of a run scatters by up to 1 fC, so the Newton steps dither about
    # the zero. A line through every run at this code gives it instead.
    try:
        zero, _ = zero_offset([run["offset"] for run in runs], [run["charge"] for run in runs])
    except ValueError as error:
        raise SimulationError(f"{vlock:.3f} V, code {code}: no zero-charge offset in {len(runs)} runs: {error}") from None
    nearest = min(runs, key=lambda run: abs(run["offset"] - zero))
    if abs(nearest["offset"] - zero) <= OFFSET_TOL_S:
        return zero, nearest
    return zero, pump.run(vlock, code, zero)


def first_slope(pump, vlock, code):
    """Zero-charge offset and slope from two runs PROBE_SPAN_S apart."""
    a = pump.run(vlock, code, 0.0)
    b = pump.run(vlock, code, PROBE_SPAN_S)
    try:
        return zero_offset([0.0, PROBE_SPAN_S], [a["charge"], b["charge"]])
    except ValueError as error:
        raise SimulationError(f"{vlock:.3f} V, code {code}: {error}") from None


def bracketed(reads, offset, tolerance=OFFSET_TOL_S):
    """The sampler's sign at OFFSET where earlier reads at the same lock voltage decide it,
    else None. READS are (offset, sign) pairs. A later div reads lag, so a lead read at or
    after OFFSET, or a lag read at or before it, holds for OFFSET too."""
    if any(sign > 0 and read >= offset + tolerance for read, sign in reads):
        return 1
    if any(sign < 0 and read <= offset - tolerance for read, sign in reads):
        return -1
    return None


def trim_point(pump, vlock, guess=None, slope=None):
    """Untrimmed and trimmed offsets at one lock voltage, trimmed as the sequencer trims:
    the sampler's sign at each code's settled offset, one code a step, stop at the first
    reversal. Offsets are at the PFD's pins. A code on the way gets one run, whose charge
    gives its zero-charge offset, where the reads already made decide the sign there; the
    start code and the kept code are settled in full."""
    if slope is None:
        guess, slope = first_slope(pump, vlock, TRIM_START)
    settled = {}

    def predicted(code):
        # the next code's offset, from the shift of the last step
        base = min(settled, key=lambda other: abs(other - code))
        before = base - (code - base)
        shift = settled[base]["zero"] - settled[before]["zero"] if before in settled else SHIFT_GUESS_S * (code - base)
        return settled[base]["zero"] + shift

    def runs_at(code=None):
        return [run for run in pump.history
                if run["vlock"] == vlock and not run["engaged"] and code in (None, run["code"])]

    def full(code, start):
        nonlocal slope
        zero, found = settle(pump, vlock, code, start, slope, runs_at(code))
        slope = local_slope(runs_at(code), slope)
        settled[code] = {"zero": zero, "sign": found["sign"], "skew": found["skew"], "ripple": found["ripple"],
                         "full": True}

    def sign_at(code):
        if code in settled:
            return settled[code]["sign"]
        if not settled:
            full(code, guess)
            return settled[code]["sign"]
        start = predicted(code)
        found = pump.run(vlock, code, start)
        zero = start - found["charge"] / slope
        if abs(zero - start) <= OFFSET_TOL_S:
            sign = found["sign"]
        else:
            # The true zero lies between the run and half as far again past the estimate
            # for a slope up to 1.5 times too steep, so the sign must hold over all of it.
            reads = [(run["offset"], run["sign"]) for run in runs_at()]
            ends = {bracketed(reads, start), bracketed(reads, zero + 0.5 * (zero - start))}
            sign = ends.pop() if len(ends) == 1 else None
        if sign is None:
            full(code, zero)
        else:
            settled[code] = {"zero": zero, "sign": sign, "skew": found["skew"], "ripple": found["ripple"],
                             "full": abs(zero - start) <= OFFSET_TOL_S}
        return settled[code]["sign"]

    try:
        visited, kept = trim_search(sign_at)
    except ValueError as error:
        raise SimulationError(f"{vlock:.3f} V: {error}") from None
    if kept not in settled:
        sign_at(kept)
    if not settled[kept]["full"]:
        full(kept, settled[kept]["zero"])
    try:
        check_trim_direction([(code, point["zero"]) for code, point in settled.items()])
    except ValueError as error:
        raise SimulationError(f"{vlock:.3f} V: {error}") from None

    def pins(code):
        return settled[code]["zero"] + settled[code]["skew"]

    return {
        "untrimmed": pins(TRIM_START), "trimmed": pins(kept), "code": kept, "visited": visited,
        "source_offset": settled[kept]["zero"], "bypassed_ripple": settled[kept]["ripple"],
        "guess": settled[TRIM_START]["zero"], "slope": slope,
    }


# ------------------------------------------------------------------ lock voltages
def landing(middles, channel_hz):
    """tuning.landing on the codes around the nearest band, which match the whole bank's
    answer while codes are monotonic in frequency."""
    nearest = min(middles, key=lambda code: abs(middles[code] - channel_hz))
    codes = [code for code in (nearest - 1, nearest, nearest + 1) if code in middles]
    if len(codes) < 2 or any(0 <= code <= 15 and code not in middles for code in (nearest - 1, nearest + 1)):
        raise SimulationError(f"band {nearest} lacks a measured neighbour")
    band, f_low, f_high = tuning.landing([middles[code] / 1e9 for code in codes], channel_hz / 1e9)
    return codes[band], f_low * 1e9, f_high * 1e9


def lock_voltages(here):
    """Lowest and highest lock voltage that the band search allows, each with its band,
    as the tuning bench finds them, then refined and given a Kvco by a run either side."""
    low, high = tuning.swing(here)
    middle = (low + high) / 2
    operating = tuning._operating_point(here)
    guesses = "\n".join(f".nodeset v({node})={value:.6g}" for node, value in operating.items()
                        if node not in ("tp", "tn")) + "\n"
    guesses += f".param kick={tuning.KICK_PP_C}\n.ic v(tp)={here['vdd'] / 2} v(tn)={here['vdd'] / 2}\n"
    middles = tuning.near_channels(here, middle, guesses, [channel * 1e9 for channel in CHANNELS_GHZ])

    reaches = {}
    for channel in CHANNELS_GHZ:
        band, f_low, f_high = landing(middles, channel * 1e9)
        reaches.setdefault(band, []).append((f_low, f_high))
    vtunes = np.clip(middle + WINDOW_OFFSETS_V, low, high)
    if np.any(np.diff(vtunes) <= 0):
        raise SimulationError(f"the buffer's swing {low:.3f} to {high:.3f} V is too narrow")
    # the middle of each band's curve is the band's own mid-swing run
    outer = [k for k, offset in enumerate(WINDOW_OFFSETS_V) if offset != 0]
    found = 1e9 * tuning.oscillate(here, [(band, vtunes[k]) for band in reaches for k in outer], "window", guesses)
    curves = np.array([[middles[band]] * vtunes.size for band in reaches])
    curves[:, outer] = found.reshape(len(reaches), len(outer))
    ends = []
    for curve, (band, window) in zip(curves, reaches.items()):
        for f_low, f_high in window:
            v_low, v_high = tuning.window(vtunes, curve / 1e9, f_low / 1e9, f_high / 1e9)
            ends += [(v_low, band, f_low), (v_high, band, f_high)]
    lowest, highest = min(ends), max(ends)

    points = []
    for v, band, _ in (lowest, highest):
        points += [(band, v - KVCO_DELTA_V), (band, v + KVCO_DELTA_V)]
    found = 1e9 * tuning.oscillate(here, points, "kvco", guesses)
    result = {}
    for k, (where, (v, band, target)) in enumerate((("low", lowest), ("high", highest))):
        below, above = found[2 * k], found[2 * k + 1]
        kvco = (above - below) / (2 * KVCO_DELTA_V)
        if kvco <= 0:
            raise SimulationError(f"band {band}: frequency does not rise with vtune at {v:.3f} V")
        refined = v - KVCO_DELTA_V + (target - below) / kvco
        result[where] = {"vlock": float(np.clip(refined, low, high)), "band": band, "kvco": float(kvco),
                         "window_v": float(v)}
    result["swing"] = (low, high)
    return result


# ------------------------------------------------------------------ bench
def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time()


def run(here):
    before = _cpu()
    here = dict(here)
    # The samples fill every core in a sign-off run, so a sample's oscillator runs stay in
    # one process, which saves the start of each further one.
    here["oscillator_processes"] = 1
    locks = lock_voltages(here)
    oscillator_cpu = _cpu() - before

    here["includes"] = kit_cells(here["folder"], here["netlist"], KIT_CELLS)
    pump = Pump(here)
    try:
        points = {}
        guess = slope = None
        for where in ("low", "high"):
            vlock = locks[where]["vlock"]
            point = trim_point(pump, vlock, guess, slope)
            guess, slope = point["guess"], point["slope"]
            engaged = pump.run(vlock, point["code"], point["source_offset"], engaged=True)
            point["engaged_ripple"] = engaged["ripple"]
            points[where] = point
    finally:
        pump.close()

    figures = summarize(locks, points)
    figures.update({
        "swing_low_v":        locks["swing"][0],
        "swing_high_v":       locks["swing"][1],
        "pump_runs":          pump.runs,
        "op_reruns":          pump.reruns + len(ngspice.RERUNS),
        "oscillator_cpu_min": oscillator_cpu / 60,
        "cpu_min":            (_cpu() - before) / 60,
    })
    return figures


def summarize(locks, points):
    """Worst offsets and spurs over the lock voltages, then the figures at each."""
    if sorted(points) != ["high", "low"]:
        raise SimulationError(f"trim points at {sorted(points)}, need low and high")
    figures = {}
    try:
        untrimmed = worst(point["untrimmed"] for point in points.values())
        trimmed = worst(point["trimmed"] for point in points.values())
        spurs = {where: spur_dbc(locks[where]["kvco"], points[where]["engaged_ripple"]) for where in points}
        bypassed = {where: spur_dbc(locks[where]["kvco"], points[where]["bypassed_ripple"]) for where in points}
    except ValueError as error:
        raise SimulationError(str(error)) from None
    figures.update({
        "offset_ps":                  abs(trimmed) * 1e12,
        "offset_signed_ps":           trimmed * 1e12,
        "offset_untrimmed_ps":        abs(untrimmed) * 1e12,
        "offset_untrimmed_signed_ps": untrimmed * 1e12,
        "spur_dbc":                   max(spurs.values()),
        "spur_bypassed_dbc":          max(bypassed.values()),
        "trim_end_codes":             sum(point["code"] in (0, 15) for point in points.values()),
        "trim_spare_codes":           min(min(point["code"], 15 - point["code"]) for point in points.values()),
    })
    for where, point in points.items():
        figures.update({
            f"vlock_{where}_v":            locks[where]["vlock"],
            f"band_{where}":               locks[where]["band"],
            f"kvco_{where}_mhz_per_v":     locks[where]["kvco"] / 1e6,
            f"trim_{where}":               point["code"],
            f"trim_windows_{where}":       len(point["visited"]),
            f"offset_{where}_ps":          point["trimmed"] * 1e12,
            f"offset_untrimmed_{where}_ps": point["untrimmed"] * 1e12,
            f"spur_{where}_dbc":           spurs[where],
            f"spur_bypassed_{where}_dbc":  bypassed[where],
            f"ripple_{where}_uv":          point["engaged_ripple"] * 1e6,
            f"ripple_bypassed_{where}_uv": point["bypassed_ripple"] * 1e6,
        })
    return figures
