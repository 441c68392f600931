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
tri-state PFD drives a current-steering pump of 400 uA into a passive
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
s                               in         swallow count (0 gives N = 30, 1 gives 31)
band3 .. band0                  in         MIM bank code, higher code is lower frequency
trim3 .. trim0                  in         UP source trim, 2 % steps, code 8 nominal
gain1, gain0                    in         pump current 300, 400, 500, 600 uA (01 = 400)
cp_en                           in         pump enable
vco_en                          in         oscillator, dividers, buffer and output enable
hold                            in         opens the C1 switch (standby)
preset                          in         ties the filter to mid-swing
engage                          in         varactors on the buffered RC (high) or the third pole
div                             out        divided clock to the PFD and the logic
sample                          out        sampler output, high when div leads ref
outp, outn                      out        CML output, 50 fF a side
==============================  =========  ==========================================

3. Blocks
=========

The following table gives each leaf with its transistor count and its
supply current. Currents are from each block's own check deck at the
typical corner (schematic).

============  ===========  ==========  ===================================
Cell          Transistors  Current     Check deck
============  ===========  ==========  ===================================
bias          12           0.12 mA     bias runs of the pump check
pfd           98           0.09 mA     ``benches/pfdcp_check.spice``
cp            42           0.54 mA     ``benches/pfdcp_check.spice``
sampler       23           0.03 mA     ``benches/pfdcp_check.spice``
loopfilter    7            20 uA       ``benches/filter_ac.spice`` (preset only)
adaptive      33           0.28 mA     ``benches/filter_ac.spice``
vco           24           3.6 mA      ``tuning`` bench
prescaler     43           2.2 mA      ``benches/divider_check.spice``
counter       79           0.11 mA     ``benches/divider_check.spice``
outbuf        8            4.3 mA      ``outbuf`` bench
============  ===========  ==========  ===================================

The IP holds 373 transistors in all, the leaves above and two kit inverters
in ``solaf_top`` that make holdb and engageb. The two kit flip-flops of the
PFD hold 68 of them.

4. Results
==========

The figures are in the table of results of the README, each with the run
that made it. The benches behind them are set up as follows, and every one
runs on the schematics with kit models, junction areas and estimated wire
loads.

* ``tuning`` sweeps the adaptive buffer's input to find the range over which
  its output follows within 10 mV, then runs every band at three points of
  that range (five at typical) with the tank loaded by the prescaler driving
  the counter and by the output buffer driving 50 fF a side.
* ``outbuf`` runs the oscillator into the output buffer with 50 fF a side and
  takes the duty cycle of outp minus outn at its zero crossing over 12
  cycles, for 8 mismatch samples at each corner.
* ``loop`` runs every leaf on transistors at typical. A short run of its own
  finds the band and vtune for 5.76 GHz. The tank starts from a kick, the
  counter is released 40 ns later, and a start-up run of the whole loop
  with the pump gated trims vtune from the div periods. The reference,
  passed through a kit buffer from a 200 ohm source, is placed 280 ps ahead
  of the div edges, the pump is enabled after the first div edge, and the
  run goes on for 0.6 us with the adaptive section engaged. The phase error
  is the largest over the last 20 reference cycles, and the power is the
  supply's average over the last 100 ns.
* ``cycles`` does the same at N = 31 (5.952 GHz) at every corner, starting
  100 ps from lock, and counts the tank's rising crossings in each of ten
  div periods.

5. Known limits of this version
===============================

The items below are known from the runs named in section 4 and from the
block check decks. Each open item of the specification is listed in
``signoff/pending``.

* The pump's UP/DN mismatch is about +-11 % at 0.3 V and 0.9 V on out at
  typical, and -16.6 % at 0.9 V at the fast corner, beyond the +14 % that
  the trim can add (``benches/pfdcp_check.spice``).
* The PFD's reset overlap is 210 ps at typical and 296 ps at the slow
  corner, above the 150 to 250 ps planned.
* The tank swings 2.1 to 2.3 V peak-to-peak differential. The output
  buffer's gates are biased at vdd behind coupling capacitors, so they can
  reach about 1.75 V. No reliability check has been run.
* The output buffer's current spreads from 3.5 to 5.1 mA over the mismatch
  samples of the ``outbuf`` bench, from its 200 to 1 tail mirror.
* The varactors leave about 45 mV of second-harmonic ripple on vtune while
  the tank runs, so the lock voltage in the loop differs from a bench that
  holds vtune through a source.
* The prescaler and counter hold about 33 ps of hold margin on mc at the
  fast corner.
* In the cycles runs the divided frequency rises by about 23 MHz over ten
  reference cycles from a 100 ps step at typical, about twice what a hand
  estimate from the pump charge and the tuning bench's gain of 168 MHz/V
  gives. The cause has not been isolated. The loop model, once built, must
  take its gain from the whole loop and not from the tuning bench alone.
* The whole-loop run takes longer than 30 minutes of CPU (the table of
  results in the README gives the figure).
* Nothing is drawn yet.
