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
are drawn, and every bench of the synthesizer simulates both from their
extracted netlists (capacitance only), the pump's parallel fingers merged
into devices with m. The other leaves run as schematics with kit models,
junction areas and estimated wire loads. The model figures take their parts
from such runs. The bench figures come from one run of `.ci/run` on a clean
clone of commit aa74cab with an empty HOME on 8 cores, which ended with
exit 0 after 110 minutes: `signoff/solaf.toml` SIGNOFF OPEN with 29 of 34
spec items passed, the five open ones being the flow rows on the pending
list, and its three faults caught; `signoff/pfd.toml` and
`signoff/cp.toml` SIGNOFF PASS. All 24 pfdcp samples solved without a
second solver (`op_reruns` 0). Its 34 spec figures equal those of the
clean-clone run of commit a7add32 to every printed digit. A row whose
last column names another run comes from that run. The block runs that gate no row are named in the last
column, and the check decks run with `make check-NAME CORNER=tt|slow|fast`.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | 5.446 | 5.324 | 5.551 | at most 5.72 | `tuning`, schematic |
| Highest band frequency (GHz) | 6.205 | 6.131 | 6.253 | at least 5.98 | `tuning`, schematic |
| Least overlap of adjacent codes | 0.607 | 0.561 | 0.659 | at least 0.3333 | `tuning`, schematic |
| Oscillator gain at mid-swing (MHz/V) | 193 | 205 | 172 | planned 140 | `tuning`, schematic |
| Oscillator gain spread over the lock window | 1.94 | 1.91 | 1.80 | planned 1.3, unmet | `tuning`, schematic |
| Tank swing, differential peak-to-peak (V) | 1.23 | 1.14 | 1.31 | planned about 1.3 | `tuning`, schematic |
| Largest voltage on a thin-oxide device (V) | 1.24 | 1.20 | 1.28 | at most 1.32 at fast | `tuning`, schematic |
| Lowest and highest band frequency at slow and -40 C (GHz) | | 5.282, 6.152 | | at most 5.72, at least 5.98 | `codes`, schematic |
| Least overlap of adjacent codes at slow and -40 C | | 0.571 | | at least 0.3333 | `codes`, schematic |
| Least tank swing of the 32 points at slow and -40 C (V) | | 0.419 | | at least 0.3 | `codes`, schematic |
| Wrong div counts at N = 30 and 31, fewest periods read, slow and -40 C | | 0, 1 | | 0, at least 1 | `codes`, schematic |
| Output duty cycle, 8 mismatch samples (%) | 49.18 to 51.02 | 49.17 to 51.10 | 49.15 to 50.95 | 48 to 52 | `outbuf`, schematic |
| Largest buffer device voltage, 8 samples (V) | 1.20 | 1.16 | 1.26 | at most 1.32 at fast | `outbuf`, schematic |
| Phase step at the start of the whole-loop run (ps) | 279.6 | | | at least 250 | `loop`, extracted PFD and pump |
| Phase error over the last 20 reference cycles of the whole loop (ps) | 42.2 | | | at most 50 | `loop`, extracted PFD and pump, fixed length |
| Drift of the phase error over those 20 cycles (ps) | 6.7 | | | | `loop`, extracted PFD and pump |
| Model against the whole loop (% of the step) | 7.4 | | | at most 20 | `loop`, model against extracted blocks |
| Supply power in lock (mW) | 11.65 | | | at most 36 | `loop`, extracted PFD and pump |
| CPU time of the whole-loop bench (min, one core a run, every core busy) | 82.0 | | | aim 30 | `loop`, plant 7.7 and transients 74.4 |
| Wrong oscillator counts in ten cycles at N = 31 | 0 of 10 | 0 of 10 | 0 of 10 | 0, at least 9 counted | `cycles`, extracted PFD and pump |
| Phase error removed in ten cycles from 100 ps, against the pump-off control (%) | 31.5 | 43.2 | 29.2 | at least 10 | `cycles`, extracted PFD and pump |
| Phase error of the pump-off control after ten cycles (ps) | 83.7 | 79.3 | 92.9 | | `cycles`, extracted PFD and pump |
| Phase error over the last 20 of 200 cycles, settle run (ps) | 13.7 | 12.3 | 9.5 | at most 50 | `settle`, extracted PFD and pump, behavioural oscillator |
| Phase step at the start of the settle run (ps) | 283.9 | 283.7 | 282.8 | at least 250 | `settle`, extracted PFD and pump, behavioural oscillator |
| Model against the settle run (% of the step) | 4.2 | 7.1 | 4.3 | at most 20 | `settle`, model against extracted blocks |
| Phase hit at the switch to engaged (ps) | -0.64 | -1.54 | 3.42 | | `settle`, extracted PFD and pump |
| Phase margin, engaged, worst of both channels and window ends (deg) | 57.0 | 52.6 | 56.1 | at least 45 | `model`, model |
| Bandwidth, engaged, point nearest a limit (MHz) | 1.22 | 1.47 | 1.22 | 1.2 to 3.2 | `model`, model |
| Closed-loop 3 dB bandwidth at that point (MHz) | 1.93 | 2.48 | 1.90 | | `model`, model |
| Integrated jitter, 10 kHz to 40 MHz (ps) | 0.529 | 0.503 | 0.663 | at most 1.5 at tt | `model`, model, oscillator estimated |
| Jitter of the adaptive buffer (fs) | 102.3 | 120.7 | 77.6 | | `model`, model |
| Relock after 10 ms of standby at 105 C (ns) | 1646 | 1593 | 1484 | at most 2000 | `relock`, model from block runs, extracted PFD and pump |
| Logic bench failures, cases, unknown outputs after reset | 0, 14, 0 | | | 0, at least 8, 0 | `logic`, logic simulation |
| Static phase offset after trim, 8 mismatch samples, worse lock voltage (ps) | 4.3 to 13.1 | 2.6 to 17.5 | 2.1 to 11.4 | at most 25 | `pfdcp`, extracted PFD and pump |
| Static phase offset before trim, same samples (ps) | 10.7 to 32.7 | 10.2 to 33.9 | 13.7 to 29.5 | | `pfdcp`, extracted PFD and pump |
| Reference spur, engaged, worst of 8 samples (dBc) | -110.4 | -112.4 | -100.4 | at most -45 (stretch -50) | `pfdcp`, extracted PFD and pump |
| Reference spur, bypassed, worst of 8 samples (dBc) | -99.2 | -96.4 | -89.8 | | `pfdcp`, extracted PFD and pump |
| Codes to spare at the trim's ends, least of 8 samples | 4 | 4 | 3 | | `pfdcp`, extracted PFD and pump |
| Offset moved by one trim code, both lock voltages (ps) | 7.9 to 13.8 | 7.1 to 14.3 | 8.5 to 10.8 | planned 5 to 8, unmet | `pfdcp`, extracted PFD and pump, clean-clone run of commit 6976bd8 |
| PFD reset overlap, coincident edges into the pump's first stages (ps) | 219.3 | 238.5 | 197.9 | 150 to 300 | `pfd` in `signoff/pfd.toml`, extracted |
| PFD reset overlap, 8 mismatch samples (ps) | 207.8 to 236.3 | 221.3 to 264.3 | 189.6 to 209.5 | stretch row 180 to 270 | `pfd` in `signoff/pfd.toml`, extracted |
| Pump UP/DN mismatch at trim code 8, 0.3 to 0.9 V, gain code 01 (%) | 3.94 | 6.10 | 3.19 | at most 8 | `cp` in `signoff/cp.toml`, extracted, bias cell |
| Drawn PFD: area (um2), wiring capacitance (fF) | 401.4, 100.7 | | | | `signoff/pfd.toml` lvs and pex |
| Drawn pump: area (um2), wiring capacitance (fF) | 21398, 2287 | | | planned about 8000, 400, unmet | `signoff/cp.toml` lvs and pex |
| Pump driver nets, largest (fF) | 10.3 (gup) | | | planned under 10, unmet | `signoff extract signoff/cp.toml cp` |
| Pump charge a cycle at coincident edges, drawn against schematic (fC) | -3.68 / -5.86 | -10.56 / -25.58 | +0.03 / -0.70 | | `make check-cp_check_drawn` |
| Pump switches of a pair both open, least margin (ps, negative is overlap) | -6.99 | not measured, the dump paths do not swing | -2.07 | at most 0 | `make check-cp_check_drawn`, extracted |
| Pump enable, UP / DN within 1% of their current (ns) | 2.13 / 1.12 | 2.79 / 9.48 | 1.61 / 1.61 | planned at most 2, unmet | `make check-cp_check_drawn`, extracted |
| Sampler decision point on the bit the logic reads (ps) | -0.43 | -0.65 | -0.32 | planned within 3 of zero | `make check-sampler_check`, schematic |
| Sampler decision point, 8 mismatch samples (ps) | | -2.69 to +0.79, sigma 1.29 | | planned sigma under 2 | `signoff sim signoff/solaf.toml sampler --samples 8`, schematic |
| Standby supply current of the IP, of it the pump (uA) | 763, 569 | | | pump planned under 50, unmet | `signoff sim signoff/solaf.toml standby`, extracted PFD and pump |
| C1 hold leakage at 105 C (pA) | 39.4 | 39.3 | 77.7 | at most 110 | `hold --at temp=105`, schematic, before the PFD and pump were drawn |
| Hold switch resistance at 105 C (Ohm) | 111 | 223 | 69 | at most 340 at slow | `hold --at temp=105`, schematic, before the PFD and pump were drawn |
| Zero, second pole and third pole of the filter | 418 kHz, 6.93 MHz, 30.2 MHz | | | | `make filter-ac`, schematic |

The pump-check figures are from block runs of the drawn pump at commit
fc1a74a, whose pump is the one in every bench above, the sampler and
standby figures from block runs of the arbiter and the IP at commit 994eb18,
and the hold and filter figures from earlier runs of cells that have not
changed since. None of these runs gates a row. Phase noise by source and
the buffer's in-band cost are in the datasheet, section 5.

The offset after trim is met at every corner. The pump's UP switches are
no longer open together at an UP edge, and a trim code is about 1.4% of the
UP current, so the code that the logic keeps lies within one step of zero,
and a step is 7.1 to 14.3 ps at slow (`doc/attempts/offset_trimmed_3.rst`),
still over the 5 to 8 ps a code planned. The time-domain model follows each
band's measured tuning curve, and its error against the settle run is 4.2,
7.1 and 4.3% at tt, slow and fast (`doc/failures.rst`, 9.8). The drawn pump's misses against its plan (size, driver nets, dump
paths at slow, enable time and standby current) stand in `signoff/pending`.

The table below gives the CPU time of each bench in that run, one core a
run with every core busy, from the figures that the benches print
(cpu_min), or the wall time of its run folders where a bench prints none.
The time-out of each bench in `signoff/solaf.toml` holds at least twice
the longest run. A sign-off runs the benches side by side on every core,
and inside a bench the runs that need nothing from each other run side by
side too: the plant's pump and PFD runs beside its oscillator runs, a list
of oscillator points over three processes (one in the pfdcp bench, whose
samples fill the cores), the model bench's kick run beside the pump runs,
the whole-loop bench's control beside its loop run once a short run of the
control's deck has found the anchoring div edge, and the codes bench's 32
points eight at a time. Every bench but the whole-loop one runs at
niceness 5, so that the longest single run of a sign-off has a core of its
own (`doc/failures.rst`, 4.11).

| Bench | Runs in CI | CPU a run (min) | Sum (min) | Aim a run (min) | Time-out (min) |
|---|---|---|---|---|---|
| loop | 1 | 82.0 (plant 7.7, transients 74.4) | 82.0 | 40 | 160 |
| pfdcp | 24 | 9.2 to 14.5 | 268.9 | 2.5 | 30 |
| settle | 3 | 29.5 to 31.2 | 90.9 | 12 | 70 |
| cycles | 3 | 24.3 to 27.0 | 77.0 | 10 | 60 |
| model | 3 | 9.9 to 13.2 | 36.1 | 10 | 45 |
| relock | 3 | 14.1 to 16.3 | 45.5 | 5 | 45 |
| tuning | 3 | 6.7 to 10.2 (wall, three processes) | | 10 | 30 |
| codes | 1 | 12.3 (wall, eight points at a time) | | | 70 |
| outbuf | 24 | under 1 | about 3 | 1 | signoff's default |
| logic | 1 | under 1 (wall) | under 1 | 1 | 10 |
| R1 fault, model at each corner | 3 | 10.3 to 12.1 | 33.9 | | 45 |
| bank-bit fault, tuning at each corner | 3 | 4.4 to 5.7 (wall) | | | 30 |
| search-direction fault, logic | 1 | 0.6 (wall) | | | 10 |

In that run the spec check of `signoff/solaf.toml` took 95 minutes: the
whole-loop bench ended after 79, and the codes bench, whose rows come last
and so start last, after 95. The faults then took 14 minutes, running the
model and tuning benches two corners at a time. `signoff/pfd.toml` and
`signoff/cp.toml` ran beside the spec check, on one core each. The 110
minutes are under the 120 that CI may take on this host but over the 80
aimed at, and the benches' CPU sets them: the whole-loop, settle, cycles,
pfdcp and relock benches miss their aims (`loop_cpu_time` in
`signoff/pending`).

The plant's pulse pairs now run on a 10 ps step ceiling instead of 2 ps,
which cut them from about 8 to 2 CPU minutes at every bench that measures
the plant, the band search runs only the codes near the channels, the
whole-loop bench takes its lock point from the plant, and the pfdcp trim
runs a passing code once. The drawn blocks cost back much of that: the
symmetric sampler holds 62 transistors where the first held 23, the PFD's
set path 28 more, and a pfdcp pump run takes about 20 s where it took 14 s.

For about one mismatch draw in fifty, ngspice's default solver finds no
operating point for a deck that holds the bias cell (every node goes to
NaN). A deck or pfdcp run whose operating point fails is run again with
the KLU solver, then with a 1 Tohm and then a 10 Gohm shunt on every node,
with the same draw, and the pfdcp bench prints how many runs needed that
(`op_reruns`; `doc/failures.rst`, 4.8). ngspice's transient continuation
for the operating point is turned off in every deck, because with the
oscillator running it went on for far longer than a bench's time-out
(`doc/failures.rst`, 4.10), and the oscillator benches start with the
counter in reset, released at 0.1 ns, as the logic holds it. A run that
fails in every way still stops the bench.

The whole-loop run starts in lock at 5.76 GHz with the pump enabled and the
PFD held in reset, is stepped by about 280 ps when the PFD is released, and
runs 0.6 us with every leaf on transistors and the adaptive section engaged.
The run has a fixed length and holds trim code 8, so its last cycles carry
the untrimmed static offset, about 40 ps at typical. The settle run starts
bypassed, and a source standing in for LCK switches engage
at cycle 100, as the second plot below shows.

![Lock transient of the whole loop at typical](doc/plots/lock_tt.png)

![Settling from a phase step at typical](doc/plots/settle_tt.png)

![Tuning curves at typical](doc/plots/tuning_tt.png)

The plots are written by the benches themselves (`benches/lock.py`,
`benches/settle.py` and `benches/tuning.py`) into their run folders at the typical corner, and copied
here. The oscillator's gain came out near 200 MHz/V, so the pump runs at
gain code 0 (300 uA). The logic's flow is not built yet, and stands in
`signoff/pending` with the other open items.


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

The kit's KLayout rule deck, which `signoff` runs for DRC, checks the space
beside a metal line wider than 10 um (M1.f and M2.f to M5.f, 0.6 um over a
run of more than 10 um) only from a wide line to a narrower one, and does
not report two wide lines that stand too close. `tests/test_wide_space.py`
checks that rule on Metal1 to Metal5 of the drawn pump and PFD, so
`make test` builds both layouts first.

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
| `benches/codes.py` | Start-up, swing and division of every band code at both ends of the swing |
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
