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

RESULTS_TABLE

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
| `model/run.py` | Command benches (`tuning`, `loop`) |
| `model/measure.py` | Edge, frequency, phase error, power and overlap measurement |
| `benches/*.spice` | Block check decks (`make check-NAME`) and behavioural stand-ins |
| `signoff/solaf.toml` | Cells and benches, including the locked limits |
| `signoff/pending` | Every item not met yet, with its reason |
| `doc/` | Design review, design failures and attempts |
