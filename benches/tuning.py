# ------------------------------------------------------------------ tuning.py
# Band coverage and oscillator gain over the buffer swing

import re

import numpy as np

import measure
import ngspice
from ngspice import SimulationError, read_wrdata

BANDS       = range(16)
TARGET_GHZ  = 5.8
FOLLOW_V    = 0.010
SWEEP_STEP  = 0.005
STEP_S      = 3.4e-12
SETTLE_S    = 0.6e-9
STOP_S      = 1.5e-9
LEAST_PP_V  = 0.3
OUT_LOAD    = "w=5.72u l=5.72u"
DIV_LOAD    = "w=2.5u l=2.5u"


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


# ------------------------------------------------------------------ oscillator runs
def _circuit(here):
    vdd = here["vdd"]
    bands = "".join(f"vband{k}   bandx{k} 0 0\nrband{k}   bandx{k} band{k} 1k\n" for k in (3, 2, 1, 0))
    return f"""
vdd      vdd 0 {vdd}
xbias    vdd 0 ib_cp ib_buf ib_vco ib_cml ib_out bias

* controls
vsupply  on 0 {vdd}
voff     off 0 0
ren      on en 1k
rrstb    on rstb 1k
rswallow off swallow 1k
{bands}
* tuning voltage
vtune    tunex 0 0
rtune    tunex vtune 1k

* oscillator and its loads
xvco     vdd 0 ib_vco en vtune band3 band2 band1 band0 tp tn vco
xcoil    tp tn 0 coil
xpre     vdd 0 ib_cml tp tn mc en prescaled prescaler
xcount   vdd 0 prescaled swallow rstb mc div counter
xdivload div 0 cap_cmim {DIV_LOAD}
xout     vdd 0 ib_out tp tn en outp outn outbuf
xloadp   outp 0 cap_cmim {OUT_LOAD}
xloadn   outn 0 cap_cmim {OUT_LOAD}

* The default trtol of 7 lets the step collapse on vtune near 0 V at -40 C,
* so truncation error is held tighter.
.option trtol=1

* kick
.ic v(tp)={vdd / 2 + 0.1} v(tn)={vdd / 2 - 0.1}
"""


def nodesets(here):
    """Node voltages of the loaded oscillator, held at its kick, as .nodeset lines."""
    table = here["folder"] / "operating.txt"
    body = _circuit(here) + f".control\nset num_threads=1\nop\nprint all > {table}\n.endc\n"
    ngspice.run(here["folder"], "operating", body, here["header"], here["netlist"])
    lines = []
    for line in table.read_text().splitlines():
        found = re.match(r"\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if found and found.group(1) not in ("tp", "tn"):
            lines.append(f".nodeset v({found.group(1)})={float(found.group(2)):.6g}")
    if len(lines) < 10:
        raise SimulationError("operating point of the oscillator bench is missing")
    return "\n".join(lines) + "\n"


def oscillate(here, points, name, guesses=""):
    """Run every (band, vtune) point in one ngspice process and return f in GHz."""
    vdd = here["vdd"]
    folder = here["folder"]
    steps = ["set num_threads=1"]
    for k, (band, vtune) in enumerate(points):
        steps += [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1)}" for bit in (3, 2, 1, 0)]
        steps += [f"alter vtune dc = {vtune:.4f}",
                  f"tran {STEP_S} {STOP_S} 0 {STEP_S}",
                  "let vd = v(tp) - v(tn)",
                  f"wrdata {folder / f'{name}_{k:03d}.dat'} vd",
                  "destroy all"]
    # Every tran solves a fresh operating point, which takes gmin stepping without these guesses.
    body = _circuit(here) + guesses + ".control\n" + "\n".join(steps) + "\n.endc\n"
    ngspice.run(folder, name, body, here["header"], here["netlist"])

    found = []
    for k, (band, vtune) in enumerate(points):
        t, vd = read_wrdata(folder / f"{name}_{k:03d}.dat", 1)
        late = t > SETTLE_S
        if np.ptp(vd[late]) < LEAST_PP_V:
            raise SimulationError(f"band {band} at {vtune:.3f} V: the oscillator did not start")
        try:
            found.append(measure.frequency(t[late], vd[late], 0.0) / 1e9)
        except ValueError as error:
            raise SimulationError(f"band {band} at {vtune:.3f} V: {error}") from None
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
    count = 5 if here["name"] == "tt" else 3
    vtunes = np.linspace(low, high, count)
    points = [(band, v) for band in BANDS for v in vtunes]
    guesses = nodesets(here)
    curves = oscillate(here, points, "bands", guesses).reshape(len(BANDS), count)

    # Three points leave no central slope, so the chosen band gets its quarter points.
    band, slope = kvco(curves, vtunes)
    if count == 3:
        quarters = np.array([low + (high - low) / 4, high - (high - low) / 4])
        ends = oscillate(here, [(band, v) for v in quarters], "kvco", guesses)
        slope = 1e3 * (ends[1] - ends[0]) / (quarters[1] - quarters[0])

    if here["name"] == "tt":
        plot(here["folder"] / "tuning_tt.png", vtunes, curves)
    np.savetxt(here["folder"] / "bands.txt", np.column_stack((np.arange(16), curves)),
               header="band  f (GHz) at vtune " + " ".join(f"{v:.4f}" for v in vtunes), fmt="%.6f")

    try:
        overlap = measure.overlap(curves[:, [0, -1]])
    except ValueError as error:
        raise SimulationError(f"band overlap: {error}") from None

    return {
        "low_ghz":        float(curves.min()),
        "high_ghz":       float(curves.max()),
        "overlap_min":    overlap,
        "swing_low_v":    low,
        "swing_high_v":   high,
        "kvco_mhz_per_v": float(slope),
    }

