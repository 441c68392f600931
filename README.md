# SOLAF

SOLAF is a 5.8 GHz integer-N charge-pump frequency synthesizer IP for IHP
SG13G2 at 1.2 V, the local oscillator of a point-to-point radio. A 192 MHz
reference and a divider of 30 or 31 give 5.76 and 5.952 GHz from an LC
oscillator with a 4-bit MIM bank. Once the lock detector raises LCK, a
buffered RC pole is switched in between the loop filter and the varactors.
This cuts the reference spur while acquisition runs on the faster
third-order loop.

```
 ref 192M ─► PFD ═up/dn═► CP ─► R1,C1 ∥ C2 ─► R3,C3 ─┬────────── bypass ─┐
             ▲   (reset     │ trim[3:0]   hold(C1)   └► buffer ─► R4,C4 ─┤ engage
             │    delay)    ▼                                            ▼ vtune
   div ──────┘           sampler ─► logic ◄── LCK          coil ══ VCO core + bank[3:0]
    ▲                                                                 ║
    └── TSPC counter (P=15, S) ◄── CML 2/3 prescaler ◄════════════════╬═► CML outbuf ─► 50 fF
```

## 1. Results

The table below gives every figure measured so far. All are schematic
runs (no block is drawn yet) with kit models, junction areas and estimated
wire loads. The bench figures come from one run of `.ci/run` on a clean
clone, which runs `signoff run signoff/solaf.toml` in full on 8 cores and
took 66 minutes of wall time. The check decks run with `make check-NAME`.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | 5.473 | 5.348 | 5.586 | at most 5.72 | `tuning`, CI run, schematic |
| Highest band frequency (GHz) | 6.278 | 6.174 | 6.353 | at least 5.98 | `tuning`, CI run, schematic |
| Least band overlap | 0.582 | 0.530 | 0.624 | at least 0.3333 | `tuning`, CI run, schematic |
| Oscillator gain near 5.8 GHz (MHz/V) | 144 | 154 | 133 | | `tuning`, CI run, schematic |
| Output duty cycle, 8 mismatch samples (%) | 49.25 to 50.22 | 49.07 to 50.29 | 49.33 to 50.14 | 48 to 52 | `outbuf`, CI run, schematic |
| Phase step at the start of the whole-loop run (ps) | 278 | | | at least 250 | `loop`, CI run, schematic |
| Phase error over the last 20 reference cycles (ps) | 40.9 | | | at most 50 | `loop`, CI run, schematic |
| Supply power in lock (mW) | 13.76 | | | at most 36 | `loop`, CI run, schematic |
| CPU time of the whole-loop run (min, one core) | 50.6 | | | aim 30 | `loop`, CI run, schematic |
| Wrong oscillator counts in ten cycles at N = 31 | 0 of 10 | 0 of 10 | 0 of 10 | 0, at least 9 counted | `cycles`, CI run, schematic |
| Phase error removed over ten cycles from 100 ps (%) | 93.6 | 91.5 | 95.2 | at least 10 | `cycles`, CI run, schematic |
| Third pole, bypassed (MHz) | 30.3 | | | | `make filter-ac`, schematic |
| Adaptive pole, engaged (MHz) | 29.8 | | | | `make filter-ac`, schematic |
| Second pole of the filter (MHz) | 6.8 | | | | `make filter-ac`, schematic |

The whole-loop run starts 278 ps from lock at 5.76 GHz with every leaf on
transistors and the adaptive section engaged, and settles as the plot below
shows. Its CPU time misses the 30 minutes aimed at, which
`doc/attempts/loop_cpu_time.rst` explains. The cycles run shows more
correction than the pump charge alone predicts (datasheet, section 5).

![Lock transient at typical](doc/plots/lock_tt.png)

![Tuning curves at typical](doc/plots/tuning_tt.png)

Both plots are written by the benches themselves (`benches/lock.py` and
`benches/tuning.py`) into their run folders at the typical corner, and copied
here.

The reference spur, the static offset after trim, the loop model's rows
(phase margin, bandwidth, jitter, relock), the settle bench and the logic
are not built yet. Each stands in `signoff/pending` with its reason.


## 2. Use

Two commands run the work on a fresh machine with the tools of the `chip`
image (ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`).
The first runs the main job, the whole loop on transistors at the typical
corner. The second runs the tests.

```
make loop
make test
```

`make setup` makes a Python environment in `build/venv` (NumPy, SciPy,
Matplotlib, pytest), and both commands call it. `make ci` runs what CI runs:
every netlist from the schematics, the tests, `signoff run
signoff/solaf.toml` in full, and a print of `signoff/pending`.

The project needs `signoff`, which judges every figure against the locked
limits in `signoff/solaf.limits.toml`. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

## 3. Files

The following table gives where each part of the design lives.

| Path | Contents |
|---|---|
| `xschem/*.sch` | Leaf cells, one block a file, with the reason for each size beside the device |
| `spice/solaf_top.spice` | The leaves joined as in the diagram |
| `spice/coil.spice` | Tank coil, pi model at Q = 10 |
| `benches/run.py` | The bench script, one mode for each command bench |
| `benches/tuning.py`, `benches/lock.py` | Band coverage, and the whole loop from a phase step |
| `benches/measure.py`, `benches/ngspice.py` | Edge, frequency, phase error, power and overlap measurement, and deck runs |
| `benches/outbuf.spice` | Output duty-cycle bench |
| `benches/*_check.spice`, `benches/filter_ac.spice` | Block check decks (`make check-NAME`, `make filter-ac`) |
| `benches/standins.spice` | Behavioural stand-ins for any leaf, bench use only (`make loop-standin REAL="pfd cp"`) |
| `signoff/solaf.toml` | Cells and benches, including the locked limits |
| `signoff/pending` | Every item not met yet, with its reason |
| `doc/` | Datasheet, design review, design failures, attempts and plots |
