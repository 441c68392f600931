# ------------------------------------------------------------------ codes.py
# Start-up, swing and division of every band code

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import ngspice
import tuning
from ngspice import SimulationError, read_wrdata

CODES      = range(16)
RATIOS     = (30, 31)
KICK_C     = 0.07e-12    # about 0.2 V differential on the tank
STEP_S     = 3.4e-12
SETTLE_S   = 6e-9
SWITCH_S   = 18e-9
STOP_S     = 36e-9
SWING_S    = 10e-9       # last part of the run that the swing is read over
EDGE_S     = 50e-12
LEAST_PP_V = 0.02        # below this the tank has no crossings worth counting
WORKERS    = 8           # ngspice runs at once, one thread each: the bench starts last in a
                         # sign-off run, when most cores come free

# The counter's dynamic nodes all but float at -40 C, and without a shunt the operating point
# of some codes stalled for over ten minutes in ngspice's transient continuation. A 1 Tohm
# shunt on every node solves it in a second and leaks under a picoampere.
SHUNT     = ".option rshunt=1e12\n"
FALLBACKS = (ngspice.FALLBACKS[0], ngspice.FALLBACKS[2])


# ------------------------------------------------------------------ periods
def tally(periods, settle=SETTLE_S, switch=SWITCH_S):
    """Counts of the div periods read at each ratio. Periods wholly between settle and the
    switch of S are read at N = 30. The period that holds the switch and the next one are
    skipped, because the counter may take the new S at its reload, and every later period
    is read at N = 31."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 2 or periods.shape[1] != 3 or not np.all(np.isfinite(periods)):
        raise SimulationError("div periods are empty or garbled")
    starts, ends, counts = periods.T
    before = (starts >= settle) & (ends <= switch)
    after = np.flatnonzero(starts >= switch)[1:]
    return {RATIOS[0]: counts[before].astype(int).tolist(), RATIOS[1]: counts[after].astype(int).tolist()}


def errors(read):
    """Div periods whose tank cycle count differs from their ratio, and the fewest periods
    read at one ratio."""
    wrong = sum(int(np.sum(np.asarray(read[ratio]) != ratio)) for ratio in RATIOS)
    return wrong, min(len(read[ratio]) for ratio in RATIOS)


# ------------------------------------------------------------------ one code
def _deck(here, code, vtune, guesses):
    vdd = here["vdd"]
    steps = ["set num_threads=1"]
    steps += [f"alter vband{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in (3, 2, 1, 0)]
    steps += [f"alter vtune dc = {vtune:.4f}",
              f"tran {STEP_S} {STOP_S} 0 {STEP_S}",
              "wrdata {data} v(tp)-v(tn) v(div)"]
    return (tuning._circuit(here, swallow="swx")
            + f"vswallow swx 0 pwl(0 0 {SWITCH_S} 0 {SWITCH_S + EDGE_S} {vdd})\n"
            + SHUNT + guesses + f".param kick={KICK_C}\n"
            + ".control\n" + "\n".join(steps) + "\n.endc\n")


def point(here, code, vtune, guesses, name):
    """Frequency in GHz, late swing and div periods of CODE at VTUNE, started from a small kick."""
    data = here["folder"] / f"{name}.dat"
    body = _deck(here, code, vtune, guesses).replace("{data}", str(data))
    ngspice.run(here["folder"], name, body, here["header"], here["netlist"], fallbacks=FALLBACKS)
    t, tank, div = read_wrdata(data, 2)

    swing = float(np.ptp(tank[t > STOP_S - SWING_S]))
    late = t > SETTLE_S
    frequency, periods = np.nan, np.empty((0, 3))
    if swing >= LEAST_PP_V:
        try:
            frequency = measure.frequency(t[late], tank[late], 0.0) / 1e9
            periods = measure.period_counts(t, tank, div, here["vdd"] / 2)
        except ValueError:
            pass
    return frequency, swing, tally(periods)


# ------------------------------------------------------------------ bench
def run(here):
    low, high = tuning.swing(here)
    operating = tuning._operating_point(here)
    guesses = "".join(f".nodeset v({node})={value:.6g}\n" for node, value in operating.items()
                      if not node.startswith(("band", "swallow", "swx", "tunex", "vtune")))

    plan = [(code, vtune, f"code{code:02d}_{end}") for code in CODES for end, vtune in (("low", low), ("high", high))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda job: point(here, job[0], job[1], guesses, job[2]), plan))

    rows, frequencies, swings, wrong, fewest = [], [], [], 0, None
    for (code, vtune, _), (frequency, swing, read) in zip(plan, found):
        bad, least = errors(read)
        wrong += bad
        fewest = least if fewest is None else min(fewest, least)
        frequencies.append(frequency)
        swings.append(swing)
        rows.append(f"{code:4d}  {vtune:6.3f}  {frequency:9.4f}  {swing:6.3f}  "
                    f"{' '.join(map(str, read[30])) or '-':14s}  {' '.join(map(str, read[31])) or '-'}")

    table = "code  vtune   f (GHz)    swing   N = 30          N = 31\n" + "\n".join(rows) + "\n"
    (here["folder"] / "codes.txt").write_text(table)
    print(table, end="", file=sys.stderr)

    figures = {
        "least_swing_v": float(min(swings)),
        "count_errors":  wrong,
        "least_counted": fewest,
        "dead_points":   int(np.sum(~np.isfinite(frequencies))),
        "swing_low_v":   low,
        "swing_high_v":  high,
    }
    bands = np.array(frequencies).reshape(len(CODES), 2)
    if np.all(np.isfinite(bands)):
        try:
            figures["overlap_min"] = measure.overlap(bands)
        except ValueError as error:
            raise SimulationError(f"band overlap: {error}") from None
        figures["low_ghz"] = float(bands.min())
        figures["high_ghz"] = float(bands.max())
    return figures
