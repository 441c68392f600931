# ------------------------------------------------------------------ tuning.py
# Band coverage, oscillator gain and device stress

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import ngspice
from ngspice import SimulationError, read_wrdata

BANDS          = range(16)
FIRST_BANDS    = [0, 5, 10, 15]   # codes that place the channels in the bank
TARGET_GHZ     = 5.8
CHANNELS_GHZ   = (5.76, 5.952)
RESOLUTION_HZ  = 5.6e6
FOLLOW_V       = 0.010
SWEEP_STEP     = 0.005
STEP_S         = 3.4e-12
START_S        = 1.2e-9
STOP_S         = 2.2e-9
SETTLE_BAND    = 7
SETTLE_VTUNE   = 0.58
SETTLE_FIRST_S = 10e-9
SETTLE_S       = 30e-9
KICK_S         = 18e-12
KICK_PP_C      = 0.46e-12
RELEASE_S      = 0.1e-9      # counter out of reset, before the measured windows
LEAST_PP_V     = 0.3
WINDOW_POINTS  = 9
WINDOW_REACH_V = 0.4
OUT_LOAD       = "w=5.72u l=5.72u"
OSCILLATE_WORKERS = 3        # ngspice processes that share a list of oscillator points
DIV_LOAD       = "w=2.5u l=2.5u"

# Bias nodes that take tens of ns to find their average once the tank swings
SLOW_NODES = ("ib_vco", "ib_cml", "ib_out", "xvco.nbias")
TAIL_NODE  = "xvco.tail"

# Cells whose thin-oxide devices the tank drives, with their instance in the deck
STRESSED = {"vco": "xvco", "prescaler": "xpre", "outbuf": "xout"}
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")


# ------------------------------------------------------------------ buffer swing
def swing(here):
    """Output range of the adaptive buffer that follows its input within FOLLOW_V."""
    vdd = here["vdd"]
    body = f"""
vdd      vdd 0 {vdd}
xbias    vdd 0 ib_cp ib_buf ib_vco ib_cml ib_out bias

* controls
vsupply  on 0 {vdd}
voff     off 0 0
ren      on en 1k
rengage  on engage 1k
rengageb off engageb 1k
rband    off band 1k

* buffer under test, loaded by the varactors
vin      drive 0 0
rin      drive in 1k
xbuffer  vdd 0 ib_buf in engage engageb en vtune adaptive
xvco     vdd 0 ib_vco off vtune band band band band tp tn vco
xcoil    tp tn 0 coil

.control
set num_threads=1
dc vin 0 {vdd} {SWEEP_STEP}
wrdata {here["folder"] / "swing.dat"} v(in) v(vtune)
.endc
"""
    ngspice.run(here["folder"], "swing", body, here["header"], here["netlist"])
    _, vin, vout = read_wrdata(here["folder"] / "swing.dat", 2)
    return follow_range(vin, vout)


def follow_range(vin, vout, tolerance=FOLLOW_V):
    """Ends of the longest run of samples where vout stays within tolerance of vin."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size < 3 or vin.shape != vout.shape or not np.all(np.isfinite(vout)):
        raise SimulationError("buffer sweep is empty or garbled")
    good = np.concatenate(([False], np.abs(vout - vin) <= tolerance, [False]))
    edges = np.flatnonzero(np.diff(good.astype(int)))
    starts, stops = edges[0::2], edges[1::2] - 1
    if starts.size == 0:
        raise SimulationError("the buffer output never follows its input")
    k = np.argmax(stops - starts)
    if stops[k] - starts[k] < 2:
        raise SimulationError("the buffer follows its input over less than three points")
    return float(vout[starts[k]]), float(vout[stops[k]])


# ------------------------------------------------------------------ oscillator deck
INSTANCES = """
* oscillator and its loads
xvco     vdd 0 ib_vco en vtune band3 band2 band1 band0 tp tn vco
xcoil    tp tn 0 coil
xpre     vdd 0 ib_cml tp tn mc en prescaled prescaler
xcount   vdd 0 prescaled swallow rstb mc div counter
xdivload div 0 cap_cmim {div_load}
xout     vdd 0 ib_out tp tn en outp outn outbuf
xloadp   outp 0 cap_cmim {out_load}
xloadn   outn 0 cap_cmim {out_load}
"""


def _circuit(here, swallow="off"):
    vdd = here["vdd"]
    bands = "".join(f"vband{k}   bandx{k} 0 0\nrband{k}   bandx{k} band{k} 1k\n" for k in (3, 2, 1, 0))
    return f"""
vdd      vdd 0 {vdd}
xbias    vdd 0 ib_cp ib_buf ib_vco ib_cml ib_out bias

* controls
vsupply  on 0 {vdd}
voff     off 0 0
ren      on en 1k
* The counter starts in reset, as the logic holds it until the oscillator runs. Its loop
* with the prescaler is then open at the operating point, which ngspice fails to find for
* some mismatch draws with the loop closed (doc/failures.rst, 4.10).
vrstb    rstbx 0 pwl(0 0 {RELEASE_S:.4e} 0 {RELEASE_S + 50e-12:.4e} {vdd})
rrstb    rstbx rstb 1k
rswallow {swallow} swallow 1k
{bands}
* tuning voltage
vtune    tunex 0 0
rtune    tunex vtune 1k
{INSTANCES.format(div_load=DIV_LOAD, out_load=OUT_LOAD)}
* The default trtol of 7 lets the step collapse on vtune near 0 V at -40 C,
* so truncation error is held tighter.
.option trtol=1

* kick
ikick    tn tp pulse(0 {{kick / {KICK_S}}} 10p 1p 1p {KICK_S - 1e-12} 1)
"""


def _operating_point(here):
    """DC node voltages of the loaded oscillator, its tank at the core's balance point."""
    table = here["folder"] / "operating.txt"
    body = (_circuit(here) + ".param kick=0\n"
            + f".control\nset num_threads=1\nop\nprint all > {table}\n.endc\n")
    ngspice.run(here["folder"], "operating", body, here["header"], here["netlist"])
    found = {}
    for line in table.read_text().splitlines():
        match = re.match(r"\s*([\w.#]+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in match.group(1):
            found[match.group(1)] = float(match.group(2))
    if len(found) < 10:
        raise SimulationError("operating point of the oscillator bench is missing")
    return found


def settle(here, guesses=""):
    """Runs of SETTLE_BAND at SETTLE_VTUNE that find the settled bias. Returns the late
    averages of the tank's common mode, the tail and the slow bias nodes, and the late
    peak-to-peak swing and frequency of the second run."""
    centre = _operating_point(here).get("tp", here["vdd"] / 2)

    # The first run starts at the DC balance of the core, below the swing's common mode, so
    # its coupled nodes are still moving at its end. The second starts from its averages.
    first = _settle_run(here, guesses + f".param kick={KICK_PP_C}\n.ic v(tp)={centre:.6g} v(tn)={centre:.6g}\n",
                        SETTLE_FIRST_S, "settle_first")
    second = _settle_run(here, guesses + start(first), SETTLE_S, "settle")

    # The swing relaxes over tens of ns, so the kick is trimmed by how far the second
    # run's early swing overshot its late one.
    second["kick"] = kick(first) * second["swing"] / second["early_swing"]
    return second


def _settle_run(here, lines, stop, name):
    vdd = here["vdd"]
    data = here["folder"] / f"{name}.dat"
    probes = ["v(tp)-v(tn)", "v(tp)+v(tn)", f"v({TAIL_NODE})"] + [f"v({node})" for node in SLOW_NODES]
    steps = ["set num_threads=1"]
    steps += [f"alter vband{bit} dc = {vdd * ((SETTLE_BAND >> bit) & 1)}" for bit in (3, 2, 1, 0)]
    steps += [f"alter vtune dc = {SETTLE_VTUNE}",
              f"tran {STEP_S} {stop} 0 {STEP_S}",
              f"wrdata {data} " + " ".join(probes)]
    body = _circuit(here) + lines + ".control\n" + "\n".join(steps) + "\n.endc\n"
    ngspice.run(here["folder"], name, body, here["header"], here["netlist"])

    t, vd, vsum, tail, *slow = read_wrdata(data, len(probes))
    late = t > stop - (STOP_S - START_S)
    early = (t > START_S) & (t <= STOP_S)
    if np.ptp(vd[late]) < LEAST_PP_V or np.ptp(vd[early]) < LEAST_PP_V:
        raise SimulationError(f"{name}: the oscillator did not start")
    try:
        frequency = measure.frequency(t[late], vd[late], 0.0)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    return {
        "centre":      float(np.mean(vsum[late]) / 2),
        "swing":       float(np.ptp(vd[late])),
        "early_swing": float(np.ptp(vd[early])),
        "frequency":   float(frequency),
        "tail":        float(np.mean(tail[late])),
        "tail_min":    float(np.min(tail[late])),
        "nodes":       {node: float(np.mean(v[late])) for node, v in zip(SLOW_NODES, slow)},
    }


def start(settled):
    """Deck lines that start a run from the settled bias: both tank sides at the settled
    common mode, the slow bias nodes at their averages and a kick sized to the swing."""
    centre = settled["centre"]
    held = " ".join(f"v({node})={value:.6g}" for node, value in settled["nodes"].items())
    return f".ic v(tp)={centre:.6g} v(tn)={centre:.6g} {held}\n.param kick={kick(settled):.4g}\n"


def kick(settled):
    """Charge of the kick that starts the tank near its settled swing."""
    if "kick" in settled:
        return settled["kick"]
    # KICK_PP_C lands the tank near 1.3 V peak-to-peak.
    return KICK_PP_C * settled["swing"] / 1.3


def nodesets(here):
    """Node voltages of the loaded oscillator as .nodeset lines, followed by the settled start."""
    found = _operating_point(here)
    lines = [f".nodeset v({node})={value:.6g}" for node, value in found.items() if node not in ("tp", "tn")]
    guesses = "\n".join(lines) + "\n"
    return guesses + start(settle(here, guesses))


# ------------------------------------------------------------------ device stress
def _subcircuit(netlist, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not found:
        raise SimulationError(f"cell {cell} is not in the netlist")
    return found.group(1).split(), found.group(2)


def stressed_devices(netlist):
    """Thin-oxide devices that see the tank, as (name, four deck nodes): every one of the
    oscillator, and those of the prescaler and output buffer whose gate hangs on a
    coupling capacitor from the tank."""
    instances = {}
    for line in INSTANCES.splitlines():
        words = line.split()
        if words and words[0] in STRESSED.values():
            instances[words[-1]] = (words[0], words[1:-1])

    devices = []
    for cell, instance in STRESSED.items():
        ports, body = _subcircuit(netlist, cell)
        name, nets = instances[cell]
        outside = dict(zip(ports, nets))

        def deck(node):
            return outside.get(node, f"{name}.{node}")

        lines = [line.split() for line in body.splitlines() if line[:1] in "Xx"]
        coupled = {words[2] for words in lines if len(words) > 3 and words[3] == "cap_cmim"
                   and outside.get(words[1]) in ("tp", "tn")}
        for words in lines:
            if len(words) > 5 and words[5] in THIN_OXIDE:
                if cell == "vco" or words[2] in coupled:
                    devices.append((f"{name}.{words[0].lower()}", [deck(node) for node in words[1:5]]))
    if not devices:
        raise SimulationError("no thin-oxide device found in the stressed cells")
    return devices


def _probes(devices):
    nodes = sorted({node for _, terminals in devices for node in terminals if node != "0"})
    return nodes


def stress(t, columns, nodes, devices):
    """Largest voltage between two terminals of any device over the samples given."""
    voltage = dict(zip(nodes, columns))
    zero = np.zeros_like(t)
    worst = 0.0
    for _, terminals in devices:
        stack = np.vstack([voltage.get(node, zero) if node != "0" else zero for node in terminals])
        worst = max(worst, float(np.max(stack.max(axis=0) - stack.min(axis=0))))
    return worst


# ------------------------------------------------------------------ oscillator runs
def oscillate(here, points, name, guesses="", with_stress=False):
    """Run every (band, vtune) point, shared over up to OSCILLATE_WORKERS ngspice processes
    (or here["oscillator_processes"]), and return f in GHz, read from START_S to STOP_S.
    With with_stress, also return the largest voltage across any thin-oxide device that
    the tank drives, over the same windows."""
    vdd = here["vdd"]
    folder = here["folder"]
    probes = ["v(tp)-v(tn)"]
    if with_stress:
        devices = stressed_devices(here["netlist"].read_text())
        nodes = _probes(devices)
        probes += [f"v({node})" for node in nodes]
    # Every tran solves a fresh operating point, which takes gmin stepping without these guesses.
    if ".param kick" not in guesses:
        guesses += f".param kick={KICK_PP_C}\n.ic v(tp)={vdd / 2} v(tn)={vdd / 2}\n"

    def share(deck, indices):
        steps = ["set num_threads=1"]
        for k in indices:
            band, vtune = points[k]
            steps += [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1)}" for bit in (3, 2, 1, 0)]
            steps += [f"alter vtune dc = {vtune:.4f}",
                      f"tran {STEP_S} {STOP_S} 0 {STEP_S}",
                      f"wrdata {folder / f'{name}_{k:03d}.dat'} " + " ".join(probes),
                      "destroy all"]
        body = _circuit(here) + guesses + ".control\n" + "\n".join(steps) + "\n.endc\n"
        ngspice.run(folder, deck, body, here["header"], here["netlist"])

    # Each point is a tran of its own from its own operating point, so the points are
    # shared over processes in runs of neighbours, which start from nearby solutions.
    workers = here.get("oscillator_processes", OSCILLATE_WORKERS)
    shares = [list(indices) for indices in np.array_split(np.arange(len(points)), workers) if len(indices)]
    if len(shares) == 1:
        share(name, shares[0])
    else:
        with ThreadPoolExecutor(max_workers=len(shares)) as pool:
            for done in [pool.submit(share, f"{name}_w{j}", indices) for j, indices in enumerate(shares)]:
                done.result()

    found = []
    worst = 0.0
    for k, (band, vtune) in enumerate(points):
        t, vd, *columns = read_wrdata(folder / f"{name}_{k:03d}.dat", len(probes))
        late = t > START_S
        if np.ptp(vd[late]) < LEAST_PP_V:
            raise SimulationError(f"band {band} at {vtune:.3f} V: the oscillator did not start")
        try:
            found.append(measure.frequency(t[late], vd[late], 0.0) / 1e9)
        except ValueError as error:
            raise SimulationError(f"band {band} at {vtune:.3f} V: {error}") from None
        if with_stress:
            worst = max(worst, stress(t[late], [c[late] for c in columns], nodes, devices))
    if with_stress:
        return np.array(found), worst
    return np.array(found)


# ------------------------------------------------------------------ figures
def kvco(curves, vtunes):
    """Mid-swing slope in MHz/V of the band whose middle lies nearest TARGET_GHZ."""
    curves = np.asarray(curves, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    if curves.ndim != 2 or curves.size == 0 or curves.shape[1] != vtunes.size or vtunes.size < 3 \
            or not np.all(np.isfinite(curves)):
        raise SimulationError("tuning curves are empty or garbled")
    middle = curves[:, vtunes.size // 2]
    band = int(np.argmin(np.abs(middle - TARGET_GHZ)))
    return band, 1e3 * np.gradient(curves[band], vtunes)[vtunes.size // 2]


def near_channels(here, middle, guesses, channels_hz, name="bands"):
    """Mid-swing frequencies in Hz of the bands that the search can keep for each channel
    and of their neighbours. A few codes spread over the bank place the channels, then the
    codes around each are run. Codes fall in frequency as they rise."""
    def measured(codes, label):
        return dict(zip(codes, 1e9 * oscillate(here, [(code, middle) for code in codes], label, guesses)))

    middles = measured(FIRST_BANDS, f"{name}_first")
    for attempt in range(3):
        codes = np.array(sorted(middles))
        frequencies = np.array([middles[code] for code in codes])
        if np.any(np.diff(frequencies) >= 0):
            raise SimulationError("band frequencies do not fall as the code rises")
        wanted = set()
        for channel in channels_hz:
            guess = int(np.clip(round(np.interp(-channel, -frequencies, codes)), 0, 15))
            nearest = min(middles, key=lambda code: abs(middles[code] - channel))
            for centre in (guess, nearest):
                wanted |= {code for code in (centre - 1, centre, centre + 1) if 0 <= code <= 15}
        missing = sorted(wanted - set(middles))
        if not missing:
            return middles
        middles.update(measured(missing, f"{name}_{attempt}"))
    raise SimulationError("the codes around the channels did not settle in three runs")


def landing(middles, channel, resolution=RESOLUTION_HZ / 1e9):
    """Band that the search keeps for CHANNEL and the range of frequencies, in GHz, at
    which the channel can lie from it: half the gap to each neighbour in frequency plus
    the count resolution."""
    middles = np.asarray(middles, dtype=float)
    if middles.ndim != 1 or middles.size < 2 or not np.all(np.isfinite(middles)):
        raise SimulationError("band centres are empty or garbled")
    band = int(np.argmin(np.abs(middles - channel)))
    order = np.sort(middles)
    position = int(np.searchsorted(order, middles[band]))
    below = middles[band] - order[position - 1] if position > 0 else order[1] - order[0]
    above = order[position + 1] - middles[band] if position + 1 < order.size else order[-1] - order[-2]
    return band, middles[band] - below / 2 - resolution, middles[band] + above / 2 + resolution


def window(vtunes, curve, low_ghz, high_ghz):
    """Tuning voltages at which a rising CURVE reaches low_ghz and high_ghz."""
    vtunes = np.asarray(vtunes, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if curve.shape != vtunes.shape or curve.size < 3 or np.any(np.diff(curve) <= 0):
        raise SimulationError("tuning curve does not rise with vtune")
    if low_ghz < curve[0] or high_ghz > curve[-1]:
        raise SimulationError(f"lock window {low_ghz:.4f} to {high_ghz:.4f} GHz runs off the band "
                              f"({curve[0]:.4f} to {curve[-1]:.4f} GHz)")
    return float(np.interp(low_ghz, curve, vtunes)), float(np.interp(high_ghz, curve, vtunes))


def gain_spread(vtunes, curve, low_v, high_v):
    """Largest and smallest slope in MHz/V of CURVE between low_v and high_v, from the
    chords between adjacent points with the window's ends cut in."""
    vtunes = np.asarray(vtunes, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if not low_v < high_v:
        raise SimulationError(f"empty lock window {low_v:.3f} to {high_v:.3f} V")
    # A grid point within a microvolt of an end would leave a chord of no width.
    inside = (vtunes > low_v + 1e-6) & (vtunes < high_v - 1e-6)
    v = np.concatenate(([low_v], vtunes[inside], [high_v]))
    f = np.interp(v, vtunes, curve)
    slopes = 1e3 * np.diff(f) / np.diff(v)
    return float(slopes.max()), float(slopes.min())


def plot(path, vtunes, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for band, curve in enumerate(curves):
        axes.plot(vtunes, curve, marker=".", linewidth=1, label=str(band) if band % 5 == 0 else None)
    for edge in (5.72, 5.98):
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(title="band", fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------ bench
def run(here):
    low, high = swing(here)
    middle = (low + high) / 2
    vtunes = np.array([low, middle, high])

    # settled start
    operating = _operating_point(here)
    guesses = "\n".join(f".nodeset v({node})={value:.6g}" for node, value in operating.items()
                        if node not in ("tp", "tn")) + "\n"
    settled = settle(here, guesses)
    guesses += start(settled)

    # bands at the ends and the middle of the swing, with the settling point last
    points = [(band, v) for band in BANDS for v in vtunes] + [(SETTLE_BAND, SETTLE_VTUNE)]
    found, vstress = oscillate(here, points, "bands", guesses, with_stress=True)
    curves = found[:-1].reshape(len(BANDS), vtunes.size)
    settle_error = 1e3 * (found[-1] - settled["frequency"] / 1e9)

    # The search keeps the band whose mid-swing frequency is nearest the channel, so a
    # channel lies within half the gap to the next band plus the count resolution of it.
    fine = np.linspace(max(low, middle - WINDOW_REACH_V), min(high, middle + WINDOW_REACH_V), WINDOW_POINTS)
    chosen = {}
    for channel in CHANNELS_GHZ:
        band, f_low, f_high = landing(curves[:, 1], channel)
        chosen.setdefault(band, []).append((f_low, f_high))
    runs, vstress_fine = oscillate(here, [(band, v) for band in chosen for v in fine], "window", guesses,
                                   with_stress=True)
    runs = runs.reshape(len(chosen), fine.size)
    window_low, window_high, slopes = np.inf, -np.inf, []
    for curve, reaches in zip(runs, chosen.values()):
        for f_low, f_high in reaches:
            v_low, v_high = window(fine, curve, f_low, f_high)
            window_low, window_high = min(window_low, v_low), max(window_high, v_high)
            slopes += gain_spread(fine, curve, v_low, v_high)
    centre_band = min(chosen, key=lambda band: abs(curves[band, 1] - TARGET_GHZ))
    slope = 1e3 * np.interp(middle, fine, np.gradient(runs[list(chosen).index(centre_band)], fine))

    if here["name"] == "tt":
        plot(here["folder"] / "tuning_tt.png", vtunes, curves)
    np.savetxt(here["folder"] / "bands.txt", np.column_stack((np.arange(16), curves)),
               header="band  f (GHz) at vtune " + " ".join(f"{v:.4f}" for v in vtunes), fmt="%.6f")
    np.savetxt(here["folder"] / "window.txt", np.column_stack((fine, runs.T)),
               header="vtune  f (GHz) of bands " + " ".join(str(band) for band in chosen), fmt="%.6f")

    try:
        overlap = measure.overlap(curves[:, [0, -1]])
    except ValueError as error:
        raise SimulationError(f"band overlap: {error}") from None

    return {
        "low_ghz":          float(curves.min()),
        "high_ghz":         float(curves.max()),
        "overlap_min":      overlap,
        "swing_low_v":      low,
        "swing_high_v":     high,
        "kvco_mhz_per_v":   float(slope),
        "window_low_v":     window_low,
        "window_high_v":    window_high,
        "kvco_ratio":       max(slopes) / min(slopes),
        "bank_step_mhz":    float(1e3 * np.median(np.abs(np.diff(curves[:, 1])))),
        "swing_pp_v":       settled["swing"],
        "tail_v":           settled["tail"],
        "tail_min_v":       settled["tail_min"],
        "settle_error_mhz": float(settle_error),
        "vstress_v":        max(vstress, vstress_fine),
    }
