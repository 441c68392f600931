# ------------------------------------------------------------------ relock.py
# Relock after standby, from measured droop and start times

import re
import resource
from pathlib import Path

import numpy as np

import measure
import ngspice
import plant
from ngspice import SimulationError, read_wrdata
from model import time as model_time
from settle import drop_repeats

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "solaf_sequencer.sv"

# ------------------------------------------------------------------ run plan
REFERENCE_HZ      = plant.REFERENCE_HZ
LOGIC_HZ          = REFERENCE_HZ / 4
DIVIDE            = 30
STANDBY_S         = 10e-3
LIMIT_S           = 50e-12
RUN_CYCLES        = 600           # about 3.1 us of relock, past the specification's 2 us
TRIM              = plant.TRIM
GAIN              = plant.GAIN
KIT_CELLS         = ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dfrbp_1"]

# oscillator start
KICK_A            = 5e-6          # 20 ps kicks every ns, about 0.1 mV on the tank, in place of noise
START_STEP_S      = 6e-12         # amplitude and one div edge, no frequency
COUNTER_RELEASE_S = 120e-9        # the tank starts after about 60 ns at slow
START_STOP_S      = 126e-9
WINDOW_S          = 0.5e-9        # amplitude windows
FULL_SWING        = 0.9
SETTLED           = 0.03          # amplitude spread over the last windows

# pump start
PUMP_EN_S         = 2e-9
PUMP_STOP_S       = 150e-9
PUMP_STEP_S       = 20e-12
FULL_CURRENT      = 0.99
PUMP_TAIL_S       = 20e-9         # span at the end over which the current must be flat


# ------------------------------------------------------------------ logic timing
def sequence(path=SEQUENCER):
    """Logic cycles that the sequencer waits on wake for the oscillator and for the hold
    switch and pump, from its parameter defaults."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"the sequencer can't be read: {error}") from None
    found = {}
    for name in ("WAKE_CYCLES", "CLOSE_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise SimulationError(f"{path}: no parameter {name}")
        found[name] = int(match.group(1))
    return found["WAKE_CYCLES"], found["CLOSE_CYCLES"]


# ------------------------------------------------------------------ netlist reading
def _number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise SimulationError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def c1_node(netlist, cell="loopfilter"):
    """Inner net of the cell's largest MIM capacitor, which is C1."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", Path(netlist).read_text())
    if not body:
        raise SimulationError(f"cell {cell} is not in the netlist")
    best, node = 0.0, None
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or "cap_cmim" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        area = _number(values["w"]) * _number(values["l"]) * _number(values.get("m", "1"))
        if area > best:
            terminals = words[1:words.index("cap_cmim")]
            inner = [net for net in terminals if net.lower() not in ("vss", "0")]
            best, node = area, inner[0] if inner else None
    if node is None:
        raise SimulationError(f"no MIM capacitor to ground in {cell}")
    return node


# ------------------------------------------------------------------ standby droop
def standby(here, vtunes):
    """C1 and the pump node after STANDBY_S in standby, from each lock voltage: the pump
    gated with the PFD in reset, the hold switch open, oscillator and buffer off."""
    vdd = here["vdd"]
    folder = here["folder"]
    node = c1_node(here["netlist"])
    state = {"cp_en": 0, "hold": 1, "preset": 0, "engage": 0, "vco_en": 0,
             "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    state.update({f"trim{k}": (TRIM >> k) & 1 for k in range(4)})
    state.update({f"gain{k}": (GAIN >> k) & 1 for k in range(2)})
    lines = [f"vdd vdd 0 {vdd}", "", "* standby controls through 1 k"]
    for name, value in state.items():
        lines += [f"v{name} {name}_src 0 {vdd * value:g}", f"r{name} {name}_src {name} 1k"]
    lines += ["xholdb holdb hold vdd 0 sg13g2_inv_1", "xengageb engageb engage vdd 0 sg13g2_inv_1"]
    probes = []
    for k, vtune in enumerate(vtunes):
        p = f"s{k}"
        lines += [
            "",
            f"* copy at {vtune:.4f} V",
            f"x{p}bias vdd 0 {p}ib_cp {p}ib_buf {p}ib_vco {p}ib_cml {p}ib_out bias",
            f"x{p}cml {p}ib_cml {p}ib_cml 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"x{p}out {p}ib_out {p}ib_out 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"x{p}cp vdd 0 {p}ib_cp up upb dn dnb cp_en trim3 trim2 trim1 trim0 gain1 gain0 {p}in cp",
            f"x{p}filter vdd 0 {p}in hold holdb preset {p}third loopfilter",
            f"x{p}adaptive vdd 0 {p}ib_buf {p}third engage engageb vco_en {p}vtune adaptive",
            f"x{p}vco vdd 0 {p}ib_vco vco_en {p}vtune 0 0 0 0 {p}tp {p}tn vco",
            f"x{p}coil {p}tp {p}tn 0 coil",
            f".ic v({p}in)={vtune:.5f} v(x{p}filter.{node})={vtune:.5f}",
        ]
        probes += [f"v(x{p}filter.{node})", f"v({p}in)"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STANDBY_S / 1000:.3e} {STANDBY_S:.3e} 0 {STANDBY_S / 100:.3e}",
        "wrdata standby.txt " + " ".join(probes),
        ".endc",
    ]
    includes = ngspice.kit_cells(folder, here["netlist"], ["sg13g2_inv_1"])
    ngspice.run(folder, "standby", "\n".join(lines), here["header"], here["netlist"], includes)

    columns = drop_repeats(read_wrdata(folder / "standby.txt", 2 * len(vtunes)))
    t = columns[0]
    if abs(t[-1] - STANDBY_S) > 1e-3 * STANDBY_S:
        raise SimulationError(f"the standby run stopped at {t[-1]:.4g} s")
    drifts = []
    for k, vtune in enumerate(vtunes):
        c1, pump_node = columns[1 + 2 * k], columns[2 + 2 * k]
        drifts.append((float(c1[-1] - vtune), float(pump_node[-1] - vtune)))
    return drifts


def c1_error(part, drift_c1, drift_rest):
    """C1's offset that carries the charge of both drifts, for a model in which the other
    capacitors start at the lock voltage. On the chip the hold switch closes CLOSE_CYCLES
    before the release, so the charge has shared out through R1 by then."""
    rest = part.c2 + part.c3 + part.cvar
    return drift_c1 + rest / part.c1 * drift_rest


# ------------------------------------------------------------------ oscillator start
def oscillator_start(here, band, vtune):
    """Time from en rising to FULL_SWING of the tank's settled amplitude, and the counter's
    latency from its release to the first div edge."""
    vdd = here["vdd"]
    folder = here["folder"]
    bits = "".join(f"vband{k} band{k} 0 {vdd * ((band >> k) & 1):g}\n" for k in (3, 2, 1, 0))
    body = f"""
vdd      vdd 0 {vdd}
xbias    vdd 0 ib_cp ib_buf ib_vco ib_cml ib_out bias
xcpload  ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=0.13u
xbufload ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=0.13u

* enable, counter reset and channel through 1 k
ven      en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
ren      en_src en 1k
vrstb    rstb_src 0 pwl(0 0 {COUNTER_RELEASE_S:.4e} 0 {COUNTER_RELEASE_S + 50e-12:.4e} {vdd})
rrstb    rstb_src rstb 1k
vswallow swallow 0 0
{bits}vtune    tunex 0 {vtune:.5f}
rtune    tunex vtune 1k

* oscillator with its loads
xvco     vdd 0 ib_vco en vtune band3 band2 band1 band0 tp tn vco
xcoil    tp tn 0 coil
xpre     vdd 0 ib_cml tp tn mc en prescaled prescaler
xcount   vdd 0 prescaled swallow rstb mc div counter
xdivload div 0 cap_cmim w=2.5u l=2.5u
xout     vdd 0 ib_out tp tn en outp outn outbuf
xloadp   outp 0 cap_cmim w=5.72u l=5.72u
xloadn   outn 0 cap_cmim w=5.72u l=5.72u
.option trtol=1

* A kick decays before the tail current has built up at slow, so kicks are repeated.
ikick    tp tn pulse(0 {KICK_A:.3e} 0.2n 10p 10p 10p 1n)

.control
set num_threads=1
tran {START_STEP_S:.3e} {START_STOP_S:.4e} 0 {START_STEP_S:.3e}
let tank = v(tp) - v(tn)
wrdata start.txt tank v(div) v(rstb) v(en)
.endc
"""
    ngspice.run(folder, "start", body, here["header"], here["netlist"])
    t, tank, div, rstb, en = drop_repeats(read_wrdata(folder / "start.txt", 4))
    enabled = measure.crossings(t, en, vdd / 2, "rise")
    released = measure.crossings(t, rstb, vdd / 2, "rise")
    if enabled.size != 1 or released.size != 1:
        raise SimulationError("the start run's en or counter reset did not rise once")
    edges = measure.crossings(t, div, vdd / 2, "rise")
    edges = edges[edges > released[0]]
    if edges.size == 0:
        raise SimulationError("no div edge after the counter's release")
    return swing_time(t, tank, COUNTER_RELEASE_S) - enabled[0], float(edges[0] - released[0])


def swing_time(t, tank, until):
    """First time the tank's amplitude, taken over WINDOW_S windows, reaches FULL_SWING of
    its value in the last windows before UNTIL, which must have settled."""
    t = np.asarray(t, dtype=float)
    tank = np.asarray(tank, dtype=float)
    starts = np.arange(t[0], until - WINDOW_S / 2, WINDOW_S)
    amplitude = []
    for start in starts:
        inside = (t >= start) & (t < start + WINDOW_S)
        if not np.any(inside):
            raise SimulationError(f"no samples between {start:.3g} and {start + WINDOW_S:.3g} s")
        amplitude.append(np.ptp(tank[inside]) / 2)
    amplitude = np.array(amplitude)
    final = amplitude[-4:]
    if final.mean() <= 0 or np.ptp(final) > SETTLED * final.mean():
        raise SimulationError(f"the tank's amplitude has not settled by {until * 1e9:.1f} ns")
    full = np.flatnonzero(amplitude >= FULL_SWING * final.mean())
    return float(starts[full[0]] + WINDOW_S)


# ------------------------------------------------------------------ pump start and release
def pump_start(here, vtune):
    """Time from en rising until UP and DN both give FULL_CURRENT of their final current,
    and the release flop's delay from the reference edge at its clock."""
    vdd = here["vdd"]
    folder = here["folder"]
    period = 1 / REFERENCE_HZ
    codes = {f"trim{k}": (TRIM >> k) & 1 for k in range(4)}
    codes.update({f"gain{k}": (GAIN >> k) & 1 for k in range(2)})
    lines = [f"vdd vdd 0 {vdd}", f"vdd_tb vtb 0 {vdd}",
             f"ven en_src 0 pwl(0 0 {PUMP_EN_S:.4e} 0 {PUMP_EN_S + 50e-12:.4e} {vdd})",
             "ren en_src en 1k"]
    for name, value in codes.items():
        lines += [f"v{name} {name}_src 0 {vdd * value:g}", f"r{name} {name}_src {name} 1k"]
    for side, (up, dn) in {"u": (1, 0), "d": (0, 1)}.items():
        lines += [
            "",
            f"x{side}bias vdd 0 {side}ib_cp {side}ib_buf {side}ib_vco {side}ib_cml {side}ib_out bias",
            *[f"x{side}{leg} {side}{leg} {side}{leg} 0 0 sg13_lv_nmos w=1u l=0.13u"
              for leg in ("ib_buf", "ib_vco", "ib_cml", "ib_out")],
            f"v{side}up {side}up 0 {vdd * up:g}", f"v{side}upb {side}upb 0 {vdd * (1 - up):g}",
            f"v{side}dn {side}dn 0 {vdd * dn:g}", f"v{side}dnb {side}dnb 0 {vdd * (1 - dn):g}",
            f"x{side}cp vdd 0 {side}ib_cp {side}up {side}upb {side}dn {side}dnb en "
            f"trim3 trim2 trim1 trim0 gain1 gain0 {side}out cp",
            f"v{side}out {side}out 0 {vtune:.5f}",
        ]
    lines += [
        "",
        "* release flop clocked by the reference through 200 ohm and a kit buffer",
        f"vref ref_src 0 pulse(0 {vdd} {period / 2:.5e} 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})",
        "rref ref_src ref_in 200",
        "xrefbuf ref ref_in vtb 0 sg13g2_buf_2",
        "vhigh high 0 {vdd}".format(vdd=vdd),
        f"vclear clear 0 pwl(0 0 {period / 4:.4e} 0 {period / 4 + 50e-12:.4e} {vdd})",
        "xrelease release releaseb ref high clear vtb 0 sg13g2_dfrbp_1",
        "xload releaseload release vtb 0 sg13g2_inv_1",
        "",
        ".control",
        "set num_threads=1",
        f"tran {PUMP_STEP_S:.3e} {PUMP_STOP_S:.4e} 0 {PUMP_STEP_S:.3e}",
        "wrdata pumpstart.txt i(vuout) i(vdout) v(en) v(ref) v(release)",
        ".endc",
    ]
    includes = ngspice.kit_cells(folder, here["netlist"], KIT_CELLS)
    ngspice.run(folder, "pumpstart", "\n".join(lines), here["header"], here["netlist"], includes)
    t, up, down, en, ref, release = drop_repeats(read_wrdata(folder / "pumpstart.txt", 5))
    enabled = measure.crossings(t, en, vdd / 2, "rise")
    if enabled.size != 1:
        raise SimulationError("the pump's en did not rise once")
    start = max(full_current(t, up, enabled[0]), full_current(t, -down, enabled[0])) - enabled[0]

    clocks = measure.crossings(t, ref, vdd / 2, "rise")
    outputs = measure.crossings(t, release, vdd / 2, "rise")
    if outputs.size != 1 or not np.any(clocks < outputs[0]):
        raise SimulationError("the release flop did not rise once after a reference edge")
    return start, float(outputs[0] - clocks[clocks < outputs[0]][-1])


def full_current(t, current, after):
    """First time after AFTER from which CURRENT stays above FULL_CURRENT of its final value."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    tail = current[t >= t[-1] - PUMP_TAIL_S]
    final = np.mean(tail)
    if final <= 0:
        raise SimulationError("the pump gives no current at the end of its start run")
    if np.ptp(tail) > (1 - FULL_CURRENT) * final:
        raise SimulationError("the pump current is still moving at the end of its start run")
    short = np.flatnonzero((t > after) & (current < FULL_CURRENT * final))
    return float(t[short[-1] + 1]) if short.size else float(after)


# ------------------------------------------------------------------ relock figures
def settle_cycle(errors, limit=LIMIT_S):
    """First cycle from which every phase error stays within LIMIT."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the relock run has missing cycles")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError(f"the phase error is still over {limit * 1e12:.0f} ps at the end of the run")
    return int(outside[-1] + 1) if outside.size else 0


def slowest(times):
    """Index of the point that takes longest to relock."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("relock times are missing or not finite")
    return int(np.argmax(times))


def run(here):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wake_cycles, close_cycles = sequence()
    logic_period = 1 / LOGIC_HZ
    period = 1 / REFERENCE_HZ

    measured = plant.measure(here, divides=(DIVIDE,))
    loops = [measured.at(DIVIDE, where) for where in ("lock", "low", "high")]
    drifts = standby(here, [loop.vtune for loop in loops])
    lock = loops[0]
    start_s, latency_s = oscillator_start(here, lock.extra["band"], lock.vtune)
    pump_s, release_s = pump_start(here, lock.vtune)
    if start_s > wake_cycles * logic_period:
        raise SimulationError(f"the oscillator needs {start_s * 1e9:.1f} ns to reach full swing, "
                              f"the logic waits {wake_cycles * logic_period * 1e9:.1f} ns")

    # The release follows a reference edge by the flop's delay, and the model's first
    # reference edge is the next one. The pump was enabled with the hold switch, so it
    # reaches full current that long before the release.
    delay = release_s + latency_s - period
    pump_on = pump_s - close_cycles * logic_period + release_s - period
    first_edge = (wake_cycles + close_cycles) * logic_period + period - release_s

    # engage stays low, since LCK needs two matching 256-cycle windows
    times = []
    errors = {}
    for loop, (drift_c1, drift_rest) in zip(loops, drifts):
        start = model_time.Start(c1_error=c1_error(loop.filter, drift_c1, drift_rest),
                                 delay=delay, pump_on=pump_on)
        relock = model_time.simulate(loop, RUN_CYCLES, engage_cycle=None, start=start)
        errors[loop.label] = relock
        times.append(first_edge + settle_cycle(relock) * period)
    worst = slowest(times)

    # control with the pump held off, so the loop can't act
    start = model_time.Start(c1_error=c1_error(loops[worst].filter, *drifts[worst]), delay=delay,
                             pump_on=RUN_CYCLES * period)
    control = model_time.simulate(loops[worst], RUN_CYCLES, engage_cycle=None, start=start)
    np.savetxt(here["folder"] / "relock_errors.txt", np.column_stack([errors[loop.label] for loop in loops]),
               header="phase error (s) a reference cycle after the release: " + ", ".join(errors))

    figures = {
        "time_ns":             times[worst] * 1e9,
        "c1_droop_mv":         max((drift[0] for drift in drifts), key=abs) * 1e3,
        "pump_node_drift_mv":  max((drift[1] for drift in drifts), key=abs) * 1e3,
        "leak_pa":             max(abs(drift[0]) for drift in drifts) * lock.filter.c1 / STANDBY_S * 1e12,
        "oscillator_start_ns": start_s * 1e9,
        "pump_start_ns":       pump_s * 1e9,
        "first_error_ps":      delay * 1e12,
        "control_error_ps":    float(control[-1]) * 1e12,
        "cpu_min":             (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60,
    }
    for loop, when in zip(loops, times):
        figures[f"time_{loop.label.split()[-1]}_ns"] = when * 1e9
    return figures
