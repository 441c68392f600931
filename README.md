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

The table below gives every figure measured so far. All come from schematic
runs (no block is drawn yet) with kit models, junction areas and estimated
wire loads, and the model figures take their parts from such runs. The bench
figures come from one run of `.ci/run` on a clean clone, which runs `signoff
run signoff/solaf.toml` in full on 8 cores. It ended SIGNOFF OPEN with every
failing item on the pending list, and took 76 minutes of wall time and 296
minutes of CPU, of which the whole-loop bench took 45. The check decks run with
`make check-NAME CORNER=tt|slow|fast`.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | 5.446 | 5.281 | 5.601 | at most 5.72 | `tuning`, schematic |
| Highest band frequency (GHz) | 6.227 | 6.094 | 6.344 | at least 5.98 | `tuning`, schematic |
| Least overlap of adjacent codes | 0.605 | 0.561 | 0.657 | at least 0.3333 | `tuning`, schematic |
| Oscillator gain at mid-swing (MHz/V) | 199 | 212 | 176 | planned 140 | `tuning`, schematic |
| Oscillator gain spread over the lock window | 1.90 | 1.88 | 1.85 | planned 1.3, unmet | `tuning`, schematic |
| Tank swing, differential peak-to-peak (V) | 1.26 | 1.14 | 1.37 | planned about 1.3 | `tuning`, schematic |
| Largest voltage on a thin-oxide device (V) | 1.24 | 1.20 | 1.29 | at most 1.32 at fast | `tuning`, schematic |
| Output duty cycle, 8 mismatch samples (%) | 49.64 to 50.31 | 49.60 to 50.36 | 49.65 to 50.43 | 48 to 52 | `outbuf`, schematic |
| Largest buffer device voltage, 8 samples (V) | 1.20 | 1.18 | 1.26 | at most 1.32 at fast | `outbuf`, schematic |
| Phase step at the start of the whole-loop run (ps) | 279.4 | | | at least 250 | `loop`, schematic |
| Phase error over the last 20 reference cycles of the whole loop (ps) | 14.8 | | | at most 50 | `loop`, schematic, fixed length |
| Model against the whole loop (% of the step) | 5.5 | | | at most 20 | `loop`, model against schematic |
| Supply power in lock (mW) | 11.22 | | | at most 36 | `loop`, schematic |
| CPU time of the whole-loop bench (min, one core) | 45.1 | | | aim 30 | `loop`, schematic |
| Wrong oscillator counts in ten cycles at N = 31 | 0 of 10 | 0 of 10 | 0 of 10 | 0, at least 9 counted | `cycles`, schematic |
| Phase error removed in ten cycles from 100 ps, against the pump-off control (%) | 35.1 | 37.8 | 29.0 | at least 10 | `cycles`, schematic |
| Phase error of the pump-off control after ten cycles (ps) | 91.1 | 80.9 | 86.4 | | `cycles`, schematic |
| Phase error over the last 20 of 200 cycles, settle run (ps) | 8.6 | 18.7 | 2.4 | at most 50 | `settle`, schematic, behavioural oscillator |
| Phase step at the start of the settle run (ps) | 272.0 | 268.7 | 273.2 | at least 250 | `settle`, schematic, behavioural oscillator |
| Model against the settle run (% of the step) | 5.8 | 18.9 | 16.9 | at most 20 | `settle`, model against schematic |
| Phase hit at the switch to engaged (ps) | -0.73 | -1.58 | 2.37 | | `settle`, schematic |
| Phase margin, engaged, worst of both channels and window ends (deg) | 56.0 | 50.4 | 56.8 | at least 45 | `model`, model |
| Bandwidth, engaged, point nearest a limit (MHz) | 1.48 | 2.57 | 1.31 | 1.2 to 3.2 | `model`, model |
| Closed-loop 3 dB bandwidth at that point (MHz) | 2.41 | 4.72 | 2.06 | | `model`, model |
| Integrated jitter, 10 kHz to 40 MHz (ps) | 0.425 | 0.516 | 0.476 | at most 1.5 at tt | `model`, model, oscillator estimated |
| Jitter of the adaptive buffer (fs) | 96.5 | 125.0 | 80.0 | | `model`, model |
| Relock after 10 ms of standby at 105 C (ns) | 1500 | 1745 | 1344 | at most 2000 | `relock`, model from schematic block runs |
| Logic bench failures, cases, unknown outputs after reset | 0, 14, 0 | | | 0, at least 8, 0 | `logic`, logic simulation |
| C1 hold leakage at 105 C (pA) | 39.4 | 39.3 | 77.7 | at most 110 | `hold --at temp=105`, schematic |
| Hold switch resistance at 105 C (Ohm) | 111 | 223 | 69 | at most 340 at slow | `hold --at temp=105`, schematic |
| Standby supply current (uA) | 768 | | | | `standby`, schematic |
| Pump enable, UP / DN within 1% of their current (ns) | 1.61 / 1.53 | 1.82 / 1.14 | 1.55 / 1.54 | planned at most 2 | `make check-cp_check`, schematic |
| Pump switches of a pair both open, UP / DN (ps, negative is overlap) | -20.0 / -4.5 | -34.0 / -15.7 | -11.5 / -5.2 | at most 0 | `make check-cp_check`, schematic |
| Pump UP/DN mismatch at trim code 8, 0.3 to 0.9 V, gain codes 0 and 1 (%) | 3.96 | 6.12 | 3.59 | at most 8 | `make check-cp_check`, schematic |
| Zero, second pole and third pole of the filter | 418 kHz, 6.93 MHz, 30.2 MHz | | | | `make filter-ac`, schematic |

The hold, standby, pump and filter figures are from block runs that gate no row
(`signoff sim` of those decks, `make check-cp_check` and `make filter-ac`). Phase noise by source
and the buffer's in-band cost are in the datasheet, section 5. The model
met the settle run within 20% of the step at every corner only once it took
the pump's pulse currents and switching charge from pulse pairs, as
`doc/attempts/model_corners_1.rst` to `model_corners_3.rst` describe.

The whole-loop run starts in lock at 5.76 GHz with the pump enabled and the
PFD held in reset, is stepped by about 280 ps when the PFD is released, and
runs 0.6 us with every leaf on transistors and the adaptive section engaged.
The run has a fixed length, so its error is still settling at its end. The
settle run starts bypassed, and a source standing in for LCK switches engage
at cycle 100, as the second plot below shows. The whole-loop bench's CPU
time misses the 30 minutes aimed at, which `doc/attempts/loop_cpu_time.rst`
explains.

![Lock transient of the whole loop at typical](doc/plots/lock_tt.png)

![Settling from a phase step at typical](doc/plots/settle_tt.png)

![Tuning curves at typical](doc/plots/tuning_tt.png)

The plots are written by the benches themselves (`benches/lock.py`,
`benches/settle.py` and `benches/tuning.py`) into their run folders at the typical corner, and copied
here. The oscillator's gain came out near 200 MHz/V, so the pump runs at
gain code 0 (300 uA). The reference spur and the static offset after trim
(the pfdcp bench) and the logic's flow are not built yet. Each stands in
`signoff/pending` with its reason.


## 2. Use

Two commands run the work on a fresh machine with the tools of the `chip`
image (ngspice, xschem, Icarus, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`
and `signoff`).
The first runs the main job, the whole loop on transistors at the typical
corner. The second runs the tests.

```
make loop
make test
```

`make setup` makes a Python environment in `build/venv` (NumPy, SciPy,
Matplotlib, pytest, cocotb), and both commands call it. `make ci` runs what CI runs:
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
| `rtl/*.sv` | Control logic (`solaf_ctrl` and its modules) |
| `model/` | Phase-domain loop model: open loop, event-driven time model, noise by source |
| `benches/run.py` | The bench script, one mode for each command bench |
| `benches/tuning.py`, `benches/lock.py` | Band coverage, and the whole loop and the cycles run from a phase step |
| `benches/settle.py`, `benches/relock.py` | Settling with a fitted phase accumulator, and the relock after standby |
| `benches/plant.py`, `benches/noise.py`, `benches/modelbench.py` | The loop's parts and noise measured at a corner, and the model bench |
| `benches/logic*.py`, `benches/logic_top.sv` | Logic bench (cocotb on Icarus) with its plant model |
| `benches/measure.py`, `benches/ngspice.py` | Edge, frequency, phase error, power and overlap measurement, and deck runs |
| `benches/outbuf.spice`, `benches/hold_leak.spice`, `benches/standby_check.spice`, `benches/outbuf_mirror.spice` | Decks run by `signoff` |
| `benches/*_check.spice`, `benches/filter_ac.spice` | Block check decks (`make check-NAME CORNER=...`, `make filter-ac`) |
| `benches/standins.spice` | Behavioural stand-ins for any leaf, bench use only (`make loop-standin REAL="pfd cp"`) |
| `signoff/solaf.toml` | Cells, benches and faults, including the locked limits |
| `signoff/pending` | Every item not met yet, with its reason |
| `tests/` | Tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures, attempts and plots |
