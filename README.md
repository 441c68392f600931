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

The table below gives every figure measured so far. The PFD and the pump
are drawn. Every bench that holds the PFD simulates its extracted netlist
(capacitance only). The other leaves run as schematics with kit models,
junction areas and estimated wire loads, except the pump, whose schematic
has lost its estimated loads with the drawing but whose extracted netlist is
not in the loop benches yet (datasheet, section 3). The model figures take
their parts from such runs. The bench figures come from one run of
`.ci/run` on a clean clone of commit 3809267, which runs `signoff run` in
full on `signoff/pfd.toml`, `signoff/cp.toml` and `signoff/solaf.toml` on 8
cores. The PFD and pump configurations ended SIGNOFF PASS. The synthesizer's
ended SIGNOFF FAIL (exit 1), because the model's error against the settle run
rose to 20.1% at slow, which was then added to the pending list; every other
failing item was on it, and all three planted faults were caught. The run
took 126 minutes of wall time and 529 minutes of CPU, of which the
whole-loop bench took 57 and the 24 pfdcp runs 137. The state with that row
added was not put through a second full run. The hold, standby
and pump-check rows come from runs made before the PFD and pump were drawn.
The check decks run with `make check-NAME CORNER=tt|slow|fast`.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | 5.446 | 5.281 | 5.601 | at most 5.72 | `tuning`, schematic |
| Highest band frequency (GHz) | 6.227 | 6.094 | 6.344 | at least 5.98 | `tuning`, schematic |
| Least overlap of adjacent codes | 0.605 | 0.561 | 0.657 | at least 0.3333 | `tuning`, schematic |
| Oscillator gain at mid-swing (MHz/V) | 199 | 212 | 176 | planned 140 | `tuning`, schematic |
| Oscillator gain spread over the lock window | 1.90 | 1.88 | 1.85 | planned 1.3, unmet | `tuning`, schematic |
| Tank swing, differential peak-to-peak (V) | 1.26 | 1.13 | 1.37 | planned about 1.3 | `tuning`, schematic |
| Largest voltage on a thin-oxide device (V) | 1.24 | 1.20 | 1.29 | at most 1.32 at fast | `tuning`, schematic |
| Output duty cycle, 8 mismatch samples (%) | 49.64 to 50.30 | 49.58 to 50.35 | 49.65 to 50.41 | 48 to 52 | `outbuf`, schematic |
| Largest buffer device voltage, 8 samples (V) | 1.20 | 1.17 | 1.26 | at most 1.32 at fast | `outbuf`, schematic |
| Phase step at the start of the whole-loop run (ps) | 279.4 | | | at least 250 | `loop`, schematic, extracted PFD |
| Phase error over the last 20 reference cycles of the whole loop (ps) | 30.6 | | | at most 50 | `loop`, schematic, extracted PFD, fixed length |
| Model against the whole loop (% of the step) | 14.2 | | | at most 20 | `loop`, model against schematic |
| Supply power in lock (mW) | 11.22 | | | at most 36 | `loop`, schematic, extracted PFD |
| CPU time of the whole-loop bench (min, one core) | 57.0 | | | aim 30 | `loop`, schematic, extracted PFD |
| Wrong oscillator counts in ten cycles at N = 31 | 0 of 10 | 0 of 10 | 0 of 10 | 0, at least 9 counted | `cycles`, schematic, extracted PFD |
| Phase error removed in ten cycles from 100 ps, against the pump-off control (%) | 37.0 | 43.7 | 30.7 | at least 10 | `cycles`, schematic, extracted PFD |
| Phase error of the pump-off control after ten cycles (ps) | 91.1 | 80.9 | 86.4 | | `cycles`, schematic, extracted PFD |
| Phase error over the last 20 of 200 cycles, settle run (ps) | 7.3 | 1.8 | 5.7 | at most 50 | `settle`, schematic, extracted PFD, behavioural oscillator |
| Phase step at the start of the settle run (ps) | 271.9 | 268.8 | 273.1 | at least 250 | `settle`, schematic, extracted PFD, behavioural oscillator |
| Model against the settle run (% of the step) | 16.6 | 20.1 | 18.2 | at most 20, unmet at slow | `settle`, model against schematic |
| Phase hit at the switch to engaged (ps) | -0.82 | -0.49 | 0.91 | | `settle`, schematic, extracted PFD |
| Phase margin, engaged, worst of both channels and window ends (deg) | 55.2 | 51.0 | 56.6 | at least 45 | `model`, model |
| Bandwidth, engaged, point nearest a limit (MHz) | 1.57 | 2.50 | 1.29 | 1.2 to 3.2 | `model`, model |
| Closed-loop 3 dB bandwidth at that point (MHz) | 2.57 | 4.58 | 2.02 | | `model`, model |
| Integrated jitter, 10 kHz to 40 MHz (ps) | 0.412 | 0.526 | 0.483 | at most 1.5 at tt | `model`, model, oscillator estimated |
| Jitter of the adaptive buffer (fs) | 93.7 | 126.7 | 80.9 | | `model`, model |
| Relock after 10 ms of standby at 105 C (ns) | 1443 | 1620 | 1307 | at most 2000 | `relock`, model from block runs, extracted PFD |
| Logic bench failures, cases, unknown outputs after reset | 0, 14, 0 | | | 0, at least 8, 0 | `logic`, logic simulation |
| C1 hold leakage at 105 C (pA) | 39.4 | 39.3 | 77.7 | at most 110 | `hold --at temp=105`, schematic |
| Hold switch resistance at 105 C (Ohm) | 111 | 223 | 69 | at most 340 at slow | `hold --at temp=105`, schematic |
| Standby supply current (uA) | 768 | | | | `standby`, schematic |
| Pump enable, UP / DN within 1% of their current (ns) | 1.61 / 1.53 | 1.82 / 1.14 | 1.55 / 1.54 | planned at most 2 | `make check-cp_check`, schematic |
| Pump switches of a pair both open, UP / DN (ps, negative is overlap) | -20.0 / -4.5 | -34.0 / -15.7 | -11.5 / -5.2 | at most 0 | `make check-cp_check`, schematic |
| Pump UP/DN mismatch at trim code 8, 0.3 to 0.9 V, gain codes 0 and 1 (%) | 3.96 | 6.12 | 3.59 | at most 8 | `make check-cp_check`, schematic |
| Static phase offset after trim, 8 mismatch samples, worse lock voltage (ps) | 3.4 to 27.1 | 11.4 to 44.4 | 5.0 to 18.5 | at most 25, unmet | `pfdcp`, extracted PFD, pump schematic |
| Static phase offset before trim, same samples (ps) | 15.8 to 39.0 | 21.6 to 39.8 | 11.7 to 39.0 | | `pfdcp`, extracted PFD, pump schematic |
| Reference spur, engaged, worst of 8 samples (dBc) | -104.5 | -107.8 | -101.1 | at most -45 (stretch -50) | `pfdcp`, extracted PFD, pump schematic |
| Reference spur, bypassed, worst of 8 samples (dBc) | -91.2 | -91.7 | -90.3 | | `pfdcp`, extracted PFD, pump schematic |
| Lowest and highest lock voltage that the band search allows (V) | 0.41, 0.72 | 0.36, 0.69 | 0.44, 0.76 | | `pfdcp`, schematic oscillator |
| CPU time of one pfdcp sample (min, one core) | 4.8 to 5.9 | 4.5 to 6.9 | 5.7 to 6.5 | aim 3 | `pfdcp` |
| PFD reset overlap, coincident edges into the pump's input gates (ps) | 208.6 | 296.2 | 152.7 | 150 to 300 | `pfd` in `signoff/pfd.toml`, extracted |
| Pump UP/DN mismatch at trim code 8, 0.3 to 0.9 V, gain code 01 (%) | 3.95 | 5.77 | 3.25 | at most 8 | `cp` in `signoff/cp.toml`, extracted |
| Drawn PFD: area (um2), wiring capacitance (fF) | 223.4, 64.4 | | | | `signoff/pfd.toml` lvs and pex |
| Drawn pump: area (um2), wiring capacitance (fF) | 45446, 3030 | | | | `signoff/cp.toml` lvs and pex |
| Zero, second pole and third pole of the filter | 418 kHz, 6.93 MHz, 30.2 MHz | | | | `make filter-ac`, schematic |

The hold, standby, pump and filter figures are from block runs that gate no row
(`signoff sim` of those decks, `make check-cp_check` and `make filter-ac`). Phase noise by source
and the buffer's in-band cost are in the datasheet, section 5. The model
met the settle run within 20% of the step at every corner once it took
the pump's pulse currents and switching charge from pulse pairs, as
`doc/attempts/model_corners_1.rst` to `model_corners_3.rst` describe. With
the extracted PFD and the pump's schematic without wire loads, the pulse
pairs give the pump +8.7 fC a cycle at coincident edges at tt, and the model
settles 32 ps from zero where the transistors settle 7 ps from it, so its
error rose to 16.6, 20.1 and 18.2% at tt, slow and fast.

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
gain code 0 (300 uA). The static offset after trim misses 25 ps in
some mismatch samples at tt and slow, and the logic's flow is not built
yet. Each stands in `signoff/pending` with its reason.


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
Matplotlib, pytest, cocotb, KLayout's Python module), and both commands call it. `make ci` runs what CI runs:
every netlist from the schematics, the drawn blocks from their scripts
(`make layout`, Magic, which also writes the drawn pump's extracted netlist
with its parallel fingers merged for the loop benches), the tests, `signoff run` in full on
`signoff/pfd.toml`, `signoff/cp.toml` and `signoff/solaf.toml`, and a print
of `signoff/pending`. The layouts need Magic, Netgen and KLayout besides the
tools above.

The project needs `signoff`, which judges every figure against the locked
limits in `signoff/solaf.limits.toml`, `signoff/pfd.limits.toml` and
`signoff/cp.limits.toml`. Only a last line of `SIGNOFF PASS` is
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
| `benches/pfdcp.py` | Offset before and after trim and reference spur, at both ends of the lock window |
| `benches/logic*.py`, `benches/logic_top.sv` | Logic bench (cocotb on Icarus) with its plant model |
| `benches/measure.py`, `benches/ngspice.py` | Edge, frequency, phase error, power and overlap measurement, and deck runs |
| `benches/outbuf.spice`, `benches/hold_leak.spice`, `benches/standby_check.spice`, `benches/outbuf_mirror.spice` | Decks run by `signoff` |
| `benches/pfd.spice`, `benches/cp.spice` | Block decks of the PFD's reset overlap and the pump's current mismatch |
| `layout/pfd.tcl`, `layout/cp.tcl` | Magic scripts that draw the PFD and the pump (`make layout`) |
| `layout/gds_markers.py`, `layout/png.py` | The rhigh and rppd marker layers Magic leaves out, and the layout pictures (`make pictures`) |
| `layout/merge_fingers.py` | The drawn pump's extracted netlist with parallel fingers as one device with m, which every loop bench simulates |
| `benches/*_check.spice`, `benches/filter_ac.spice` | Block check decks (`make check-NAME CORNER=...`, `make filter-ac`); `cp_check_drawn` runs the extracted pump beside its schematic after `signoff extract signoff/cp.toml cp`, and `sampler_check` also runs under signoff with mismatch (`signoff sim signoff/solaf.toml sampler --samples 8`) |
| `benches/standins.spice` | Behavioural stand-ins for any leaf, bench use only (`make loop-standin REAL="pfd cp"`) |
| `signoff/solaf.toml` | Cells, benches and faults, including the locked limits |
| `signoff/pfd.toml`, `signoff/cp.toml` | The drawn PFD and pump, each with its block row and the locked limits |
| `signoff/pending` | Every item not met yet, with its reason |
| `tests/` | Tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures, attempts and plots |
