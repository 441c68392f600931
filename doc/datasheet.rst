.. ------------------------------------------------------------------ datasheet.rst
.. SOLAF synthesizer datasheet

=====================================
 SOLAF 5.8 GHz integer-N synthesizer
=====================================

1. Design
=========

SOLAF is a charge-pump PLL for IHP SG13G2 at 1.2 V. A 192 MHz reference and
a divider of 30 or 31 give 5.76 and 5.952 GHz from a complementary LC
oscillator whose 4-bit MIM bank and MOS varactors cover 5.72 to 5.98 GHz. A
tri-state PFD drives a current-steering pump of 300 uA into a passive
third-order filter (R1 6.8 k, C1 56 pF, C2 2.2 pF, R3 4.7 k, C3 0.82 pF).
Once LCK rises, the varactors are moved from the third pole to a unity-gain
buffer followed by R4 (2 k) and C4 (2.4 pF), which adds a fourth pole at
29.5 MHz and cuts the reference spur. A CML 2/3 prescaler and a TSPC
pulse-swallow counter (P = 15, S = 0 or 1) close the loop, and a CML buffer
drives the output at 50 fF a side.

Every leaf cell is an xschem schematic. ``spice/solaf_top.spice`` joins them,
and the coil is a pi model with Q = 10 outside every cell.

2. Pins
=======

The following table gives the ports of ``solaf_top``.

==============================  =========  ==========================================
Port                            Direction  Function
==============================  =========  ==========================================
vdd, vss                        supply     1.2 V +-5 %
ref                             in         192 MHz reference, CMOS
div_rstb                        in         counter reset, low holds div low
pfd_rstb                        in         PFD reset, low holds UP and DN low
s                               in         swallow count (0 gives N = 30, 1 gives 31)
band3 .. band0                  in         MIM bank code, higher code is lower frequency
trim3 .. trim0                  in         UP source trim, about 1.4 % steps, code 8 nominal
gain1, gain0                    in         pump current 300, 400, 500, 600 uA (00 = 300)
cp_en                           in         pump enable
vco_en                          in         oscillator, dividers, buffer and output enable
hold                            in         opens the C1 switch (standby)
preset                          in         ties the filter to mid-swing
engage                          in         varactors on the buffered RC (high) or the third pole
div                             out        divided clock to the PFD and the logic. It
                                           drives the PFD, the sampler and at most
                                           10 fF beyond them, so the logic takes div
                                           through one buffer at the pin
sample                          out        sampler output, high when div leads ref
outp, outn                      out        CML output, 50 fF a side
==============================  =========  ==========================================

3. Blocks
=========

The following table gives each leaf with its transistor count, its supply
current in operation and its supply current in standby. The operating
currents are from each block's own check deck at the typical corner, and the
standby currents from the ``standby`` deck (``benches/standby_check.spice``,
``signoff sim signoff/solaf.toml standby --corner tt``, extracted PFD and
pump), which holds every block in its standby state with the reference
running. The other runs are schematic.

============  ===========  ===========  ==========  ======================================
Cell          Transistors  Operating    Standby     Operating current from
============  ===========  ===========  ==========  ======================================
bias          12           0.12 mA      122 uA      bias runs of the pump check
pfd           130          0.08 mA      3.5 uA      ``benches/cp_check.spice``
cp            102          0.65 mA      569 uA      ``benches/cp_check.spice``
sampler       62           0.06 mA      38 uA       ``benches/sampler_check.spice``
loopfilter    28           20 uA        3.1 uA      ``benches/filter_ac.spice`` (preset)
adaptive      33           0.28 mA      0.00 uA     ``benches/filter_ac.spice``
vco           28           1.2 mA       24 uA       tail of 1.19 mA set by its mirror
prescaler     39           2.6 mA       0.01 uA     ``benches/divider_check.spice``
counter       86           0.14 mA      4.1 uA      ``benches/divider_check.spice``
outbuf        14           4.3 mA       0.29 uA     ``outbuf_mirror`` deck
============  ===========  ===========  ==========  ======================================

The IP holds 538 transistors in all, the leaves above and two kit inverters
in ``solaf_top`` that make holdb and engageb. Kit cells of the PFD, pump and
sampler are counted by their transistors. The whole IP draws 763 uA in
standby. The bias cell stays on, and its figure includes the reference
currents that it sources into the other blocks. The pump draws 569 uA of
it, because its sources keep running into the dump node while en is low,
and the sampler 38 uA, because its buffers follow the running reference.
The cut of the pump's sources at their cascodes that the plan asks for is
not built.

The PFD and the pump are drawn in Magic from scripts in ``layout/``, on
kit devices and kit standard cells with every wire placed by the script.
Both pass the kit's DRC and match their schematics in LVS, and their
netlists are extracted with capacitance only. The table below gives their
size from ``signoff run signoff/pfd.toml`` and ``signoff run
signoff/cp.toml`` in the clean-clone CI run of section 6. Every port is a
labelled pin in the top cell, with the schematic's name.

======  =============  ===============  =======================================
Cell    Area (um2)     Wiring (fF)      Floorplan
======  =============  ===============  =======================================
pfd     401.4          100.7            two rows of kit cells on a shared vdd
                                        rail, flip-flops mirrored, the reset
                                        RC (three rppd and one MIM) at the end
cp      21398          2287             switch quad and cascodes as a spine
                                        with the last stages beside them, UP,
                                        trim and DN arrays in common centroid,
                                        bias and dump amplifier in bands on
                                        a shared bus, MIMs over the arrays,
                                        1.8 um apart
======  =============  ===============  =======================================

The PFD's reset delay is an rppd-MIM RC sensed by an inv_8, whose gate
capacitance falls at slow where the MIM rises, and each output takes its
flop's Q_N through seven inverters, so that the set path slows with the
gates at slow. The extracted overlap is 219.3, 238.5 and 197.9 ps at tt,
slow and fast, and 189.6 to 264.3 ps over 8 mismatch samples at each
corner. The PFD is about 180 ps slower from the reference edge to its later
output than the first drawing (664 ps at slow).

The pump is drawn as a spine. The UP switch pair stands over the DN pair
with out and dump as short straps, each cascode has a column of its own
beside them, and the discrete last stages stand beside the switches they
drive. The UP source (fingers of 12.56 um by 1 um), its trim bits
(fingers of 9 um) and the DN sink (fingers of 4 um) are each a
common-centroid array with dummies. Bias, the dump amplifier and the kit
driver stages sit in bands on one shared bus, which sets the cell's width,
so the cell is 21,398 um2 against the planned 8,000 and its driver nets
carry 3.1 to 10.3 fF (``signoff/pending``). Every device is drawn with the
width and finger count of the schematic netlist, which the layout script
reads. Both extracted blocks replace their schematics in
every bench of ``signoff/solaf.toml``. Magic writes each finger of the pump
as its own transistor (410 in all), so ``layout/merge_fingers.py`` merges
fingers that share all four nets into one device with m (112 in all, every
wiring capacitor kept), and the benches simulate that netlist.

.. image:: layout_pfd.png

.. image:: layout_cp.png

The pictures are written from the built GDS by ``layout/png.py`` (``make
pictures``).

4. Operation
============

4.1 Loop modes
--------------

The loop acquires bypassed, with the varactors on the third pole (R3, C3),
and runs engaged once LCK rises, with the varactors behind the unity-gain
buffer and R4, C4. The buffer drives C4 in both modes, so C4 already sits at
the tuning voltage when engage switches and the phase hit at the change is
small. A loss of lock switches back to bypassed. In standby the C1 hold
switch opens and the filter keeps its charge on C1.

4.2 Control logic
-----------------

The control logic (``rtl/solaf_ctrl.sv`` and its modules) runs at 48 MHz, the
reference divided by four inside the block, and brings out that clock as
``clk_logic`` for the register port. The div counter is Gray-coded and
crosses into the logic clock through two flip-flops, so a count within one of
the reference count is a match. Lock windows are 256 reference cycles.

The sequence after reset is given in the table below. Times are in logic
cycles of 20.8 ns, and a window is 64 of them.

==============================  ===============================================================
State (code)                    Outputs and action
==============================  ===============================================================
RESET (0), START (1)            preset high, pump gated, engage low; vco_en rises, then a wait
                                of 16 cycles
SETTLE (2), COUNT (3)           band search of channel 0, then channel 1, with div_rstb high
                                and pfd_rstb low: four binary steps of 512 reference cycles,
                                then the code found and its neighbour over 1024 each, the
                                nearer kept
CLOSE (4), RELEASE (12)         preset falls and cp_en rises with the counter and PFD in
                                reset, then div_rstb and pfd_rstb rise together just after a
                                reference edge; the first window starts 4 cycles later
ACQUIRE (5)                     bypassed; after two matching windows to LOCK, or to TRIM while
                                the channel's trim-valid bit is clear
TRIM (6)                        one trim code a window against the sampler's majority sign,
                                stop at the first reversal or at code 0 or 15
LOCK (7)                        LCK and engage high
SLEEP_ENTER (8), SLEEP (9)      cp_en, engage and LCK low, hold high, div_rstb and pfd_rstb
                                low, vco_en low 4 cycles later; every code is kept
WAKE_VCO (10), WAKE_HOLD (11)   vco_en high for 16 cycles, then hold low for 4 cycles, then
                                RELEASE
==============================  ===============================================================

Loss of lock is a count two or more away in one window, two successive
mismatches of the same sign, or signed count errors summing to two or more
over the last eight windows since engage. It drops LCK and engage. Every
window without lock counts toward a new band search of the active channel,
which starts at the fourth. The count clears after four engaged windows, on
a channel change, on wake and on a close. A write to the channel select, or
to the active channel's band or trim code while the loop is closed, drops LCK
and reloads that channel's codes.

4.3 Registers
-------------

Registers are 8 bits wide and written on ``clk_logic``. A write is refused
whole, and sets the write-refused bit, when it sets a bit outside its field,
addresses STATE or a reserved address, writes STATUS with any bit other than
3 or 4 set, or writes a code while start-up, a band search or a trim runs.
The following table gives the map.

====  ========  ===========  ======================================================  =====
Addr  Name      Access       Fields                                                  Reset
====  ========  ===========  ======================================================  =====
0     CONTROL   read/write   [0] channel (0 is N = 30 at 5.76 GHz, 1 is N = 31 at    0x00
                             5.952 GHz), [1] standby request
1     BAND0     read/write   [3:0] band code of channel 0                            0x08
2     TRIM0     read/write   [3:0] trim code, [4] trim valid, channel 0              0x08
3     BAND1     read/write   [3:0] band code of channel 1                            0x08
4     TRIM1     read/write   [3:0] trim code, [4] trim valid, channel 1              0x08
5     GAIN      read/write   [1:0] pump current 300, 400, 500, 600 uA                0x00
6     STATUS    read, write  [0] lock, [1] band at an end code, [2] trim at an end   0x00
                1 to clear   code (both of the active channel), [3] calibration
                             failed, [4] write refused
7     STATE     read only    [3:0] sequencer state                                   0x00
8-15  reserved  refused      read as 0                                               0x00
====  ========  ===========  ======================================================  =====

Calibration failed is set when the best 1024-cycle count of a search is more
than 8 counts (one bank step) from the reference count, or when a third
search restart would be needed.

5. Noise by source
==================

Jitter is a model estimate. The phase-domain model (``model/``) takes the
loop's parts from the ``model`` bench at each corner and the noise of each
source from schematic runs at the 5.76 GHz lock point. The pump and its bias
are run in .noise with UP and DN both on and the output held at the lock
voltage. Both sources reach the output only during the PFD's reset overlap,
so their white noise is scaled by the overlap's share of the reference
period and their flicker noise by its square. The filter and the adaptive
buffer are run in .noise at vtune with the disabled oscillator's varactors
as load, in both modes.

The oscillator's noise is an estimate from simulated sensitivities and
device noise, because devices are silent in an ngspice transient. Twenty-four
charge kicks of 10 fC, alternately on tp and tn, in one transient at the lock
point give the impulse sensitivity of the tank nodes, and .noise at 12 bias
points of one cycle gives each device's noise current. Noise on the varactor
gates tunes the oscillator as vtune does. The reference is stated at
-150 dBc/Hz and the divider at -155 dBc/Hz at div. Each source reaches the
output through its own transfer, and jitter is integrated from 10 kHz to
40 MHz over both sidebands.

The following table gives the jitter of each source in fs with the adaptive
section engaged and the pump at gain code 0. The figures are the ``model``
bench's at each corner in the clean-clone CI run of commit 6976bd8, with
noise from .noise runs (extracted PFD and pump, the other leaves schematic)
and the oscillator's sensitivity from a transient of charge kicks.

=====================  ======  =====  =====  =====
Source                 Budget  tt     slow   fast
=====================  ======  =====  =====  =====
Pump and PFD           300     357    389    325
Oscillator (estimate)  250     205    195    377
R1 and R3              150     76     87     66
Buffer, engaged        150     100    126    83
Reference              100     80     90     77
Divider                        45     51     43
Total                  460     440    473    516
=====================  ======  =====  =====  =====

The pump's part is over its budget at every corner. Most of it is white noise
of the bias mirrors, and scaling it by the overlap's share overstates it,
because the bias noise is band-limited and its true share lies between the
square of the overlap's share and the share itself. The oscillator's part is
over its budget at fast, where flicker from the bias cell, multiplied by the
59.5 to 1 tail mirror, is converted up because the sensitivity's mean over a
cycle is about 11% of its first harmonic. The total stays under the
specification's 1.5 ps at every corner.

The buffer's in-band cost is given in the following table, which compares the
engaged loop with and without the buffer's noise, and the bypassed loop.

=======================================  =====  =====  =====
Figure                                   tt     slow   fast
=======================================  =====  =====  =====
Total, engaged (ps)                      0.440  0.473  0.516
Engaged without the buffer's noise (ps)  0.428  0.456  0.510
Bypassed (ps)                            0.419  0.435  0.509
Buffer's share of L(f) at 1 MHz (dB)     0.22   0.29   0.10
=======================================  =====  =====  =====

The buffer adds 6 to 17 fs to the total and under 0.3 dB in band. Most of
the change from bypassed to engaged comes from the engaged loop's lower
margin rather than from the buffer's own noise.

.. image:: plots/noise_tt.png

6. Results
==========

The figures are in the table of results of the README, each with the run
that made it. The benches behind them are set up as follows. Every one
runs with kit models on the extracted PFD and pump and on the schematics of
the other leaves, with junction areas and estimated wire loads.

* ``tuning`` sweeps the adaptive buffer's input to find the range over which
  its output follows within 10 mV. Two settling runs give the tank's bias,
  and every band is then read from that settled start at points of the
  range, with the tank loaded by the prescaler driving the counter and by
  the output buffer driving 50 fF a side. It prints the band edges, the
  overlap of adjacent codes in code order, Kvco and its spread over the lock
  window, the swing, the tail voltage and the largest voltage across any
  thin-oxide device.
* ``codes`` runs every band code at both ends of the buffer's swing at slow
  and -40 C, each started from a kick of about 0.2 V on the tank with the
  same loads. The counter divides by 30 until 18 ns and by 31 after it.
  The bench counts the tank's rising crossings in every div period after
  6 ns, skipping the period that holds the change of S and the next one,
  and prints the wrong counts, the fewest periods read at one code, end
  and ratio, the least swing over the last 10 ns and the band edges and
  overlap from the same runs.
* ``outbuf`` runs the oscillator into the output buffer with 50 fF a side and
  takes the duty cycle of outp minus outn at its zero crossing over 12
  cycles, for 8 mismatch samples at each corner.
* ``loop`` runs every leaf on transistors at typical. The model's plant,
  measured first, gives the band and vtune for 5.76 GHz, and a short run of
  the whole netlist trims vtune onto the channel. The pump is enabled with the PFD held
  in reset, the counter is released at 25 ns, and the PFD is released with
  the reference placed 280 ps ahead of the div edges. The run goes on for
  0.6 us with the adaptive section engaged, which is a fixed length, so the
  error is still settling at its end. A control run with the pump off gives
  the error that the loop removes; a short run of the control's deck finds
  the div edge that places the reference, and the control then runs beside
  the loop run. The model is run on the parts measured at the same corner
  for model_error_pct.
* ``cycles`` does the same at N = 31 (5.952 GHz) at every corner for ten
  reference cycles from 100 ps, counts the tank's rising crossings in each
  div period, and takes a signed correction against its pump-off control.
* ``settle`` runs the PFD, pump, sampler, filter and adaptive section on
  transistors, with the oscillator and dividers replaced by a phase
  accumulator fitted to the oscillator's curve at that corner. It starts in
  lock, is stepped by 280 ps, runs bypassed, and a source standing in for
  LCK raises engage at cycle 100. It runs 200 cycles and compares the model
  cycle by cycle.
* ``model`` measures the pump current, the PFD's reset overlap, the pump's
  pulse currents and switching charge (PFD and pump with div coincident with
  ref and 150 ps either side, output held), the filter's
  transimpedance in both modes (one .ac run with the varactor load), Kvco at
  both channels' lock points and at the ends of the lock window, and the
  noise of every source, then runs the model. Its rows are taken at the
  worst of those points.
* ``pfdcp`` runs the PFD, pump, sampler, filter and adaptive section on
  transistors with the oscillator disabled through en, so the varactors
  still load vtune. Band runs of its own give the lowest and highest lock
  voltage that the band search allows at the corner, and short oscillator
  runs about each give Kvco. At each it finds the div offset at which the
  pump's net charge per cycle is zero, trims as the sequencer does (the
  sampler's majority sign at that offset, one code a step, stop at the first
  reversal) and reads the vtune ripple at 192 MHz engaged and bypassed. A
  code on the way gets one run, whose charge gives its zero-charge offset,
  and the sampler's reads already made decide its sign there, where they
  bracket it from the run to half again past that offset; the start and
  kept codes are settled in full. The
  spur is 20 log10(Kvco A / 2 fref) for a ripple of amplitude A. It runs 8
  mismatch samples at each corner and prints the worse lock voltage.
* ``pfd`` and ``cp`` (``signoff/pfd.toml``, ``signoff/cp.toml``) run each
  drawn block alone on its extracted netlist. The PFD drives the pump's
  first gate stages from coincident ref and div edges and gives the time
  that UP and DN are both high, nominal and over 8 mismatch samples a
  corner. The pump takes its reference from the bias cell's schematic,
  with out held at 0.3, 0.6 and 0.9 V at gain code 01 and trim code 8, and
  gives the largest difference of UP and DN over their mean.
* ``sampler`` (``benches/sampler_check.spice``, also ``make
  check-sampler_check``) bisects the div offset at which the bit that the
  logic reads changes, with ref and div through 200 ohm and kit inverters
  and the PFD's clock pins as load, and reads that bit through a kit flop
  clocked as the logic's first synchroniser. It gates no row.
* ``relock`` takes C1's droop from a 10 ms standby run at 105 C, the
  oscillator's and pump's start from their own runs and the wake sequence of
  the logic, and runs the model bypassed to 50 ps of phase error.
* ``logic`` runs the control logic in Icarus under cocotb around a plant
  model typed from the plan's values (14 cases), and a reset test that
  counts unknown outputs.
* ``hold``, ``standby`` and ``outbuf_mirror`` are block decks whose figures
  gate no row: the hold switch's leakage and on-resistance (run with
  ``--at temp=105``), every block's standby current, and the buffer's tail
  current under mismatch.

7. Known limits of this version
===============================

The items below are known from the runs named in section 6, the block check
decks and the model. Each open item of the specification is listed in
``signoff/pending``.

* Kvco is about 200 MHz/V at the band centre against the 140 MHz/V planned,
  and it spreads by 1.80 to 1.94 over the lock window against the 1.3
  planned (``tuning`` bench). The pump runs at gain code 0 (300 uA) so that
  Icp times Kvco stays near the budget. At 1.75 times that product the
  margin falls to 37.6 deg at slow (``model`` bench), so the loop-gain
  calibration that the plan allows for is still needed there.
* One trim code moves the static offset by 7.1 to 14.3 ps (``pfdcp``
  bench) against the 5 to 8 ps planned, and the logic keeps the code at
  which it sees the reversal, so the offset after trim can lie anywhere
  within one step of zero (2.6 to 17.5 ps over 8 samples at slow).
* The whole-loop run holds trim code 8, so its last cycles carry the
  untrimmed static offset (``loop`` bench, 42.2 ps over the last 20 cycles
  at typical against the 50 ps row).
* The drawn pump is 21,398 um2 with 2,287 fF of wiring against the plan's
  spine of about 8,000 um2 and 400 fF, gup carries 10.3 fF, and three
  driver nets take 99 to 145 ps from 10 to 90% at slow (``make
  check-cp_check_drawn``, extracted).
* At slow the pump's dump drivers lose the short pulses of coincident
  edges, so the dump switches keep conducting through each UP or DN pulse
  and the schematic nets about -26 fC a cycle (extracted -10.6 fC), which
  the trim absorbs. The pump reaches 1% of its DN current 9.5 ns after en
  at slow, because the dump node drifts after en.
* The pump draws 0.57 mA while disabled, because its sources run into the
  dump node.
* While a long UP-only or DN-only pulse lasts, the pump's dump amplifiers
  draw up to about 0.6 mA more through their boost tails. Below about
  0.45 V on out the NMOS boost can't act, and near 0.9 V at slow the PMOS
  boost has little headroom, so the dump node follows out less closely at
  the ends of the lock window (scratch runs of the pump check only).
* The PFD takes 465, 664 and 330 ps at tt, slow and fast from the later
  input edge to its later output, about 180 ps more than the first drawing,
  because of the seven inverters in each output path (block runs of
  ``benches/pfd.spice`` on the extracted PFD).
* The counter's first div edge comes 1.0 to 1.1 ns after its release, so
  after a wake div leads the reference by about 0.8 of a period, and most of
  the relock time goes to pulling that in (``relock`` bench).
* The varactors leave second-harmonic ripple on vtune while the tank runs,
  so the lock voltage in the loop differs from a bench that holds vtune
  through a source.
* A heavier load on div, such as the logic's div counter clocked from it
  directly, slows the div edge. The sampler's decision then moves away from
  the PFD's zero, and the offset after trim fails the specification's
  limit.
* The whole-loop bench takes 82 minutes of CPU with every core busy, and
  the settle, cycles, pfdcp and relock benches miss their CPU aims too, so
  a clean-clone CI run takes about 110 minutes on 8 cores against the 80
  aimed at (README, section 1).
* Blocks other than the PFD and the pump are not drawn.
