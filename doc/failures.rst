.. ------------------------------------------------------------------ failures.rst
.. Design failures met, with cause and fix

=================
 Design failures
=================

Each entry gives what failed, its cause and the fix. Figures are from
schematic runs at the corner named.

1. Loop filter
==============

1.1 Hold switch resistance
   A 4u/8u transmission gate in series with C1 measured 1.17 kOhm at
   mid-swing, because both devices sit near threshold at 0.6 V on a 1.2 V
   supply. The zero fell to 360 kHz. The gate became 16u/32u (60 to 270 Ohm
   over the swing) and R1 was shortened to 6.6 k so that the sum stays at
   6.8 k.

1.2 Preset level at the slow corner
   An NMOS-only preset tie left the filter at 0.81 V after 3.5 us at ss,
   105 C, because the pass device had only 0.54 V of gate drive. It became
   a transmission gate with its own inverter.

2. Adaptive section
===================

2.1 Engage and bypass switches
   The first 4u/8u gates added about 1 k in series with R3 and R4. They
   became 16u/32u and R3 became 4.5 k. R4 was shortened at first as well,
   which moved the adaptive pole to 33.8 MHz. Because the engage gate is in
   series with the varactors only, R4 went back to 2 k.

2.2 Buffer bandwidth at the ends of the swing
   At ss, 105 C, only one input pair conducts near either rail and the
   buffer pole fell to 91 MHz, under the 150 MHz that the loop margin
   assumes. The pair widths were doubled, the Miller capacitor cut from
   0.2 pF to 0.13 pF and its series resistor raised from 1 k to 2.5 k.

2.3 Top cascode bias
   A 1u/4u bias diode put the top cascode gate at 0.1 V and left the top
   cascode 0.13 V. The diode length went to 1.5u, which leaves 0.3 V across
   each top device.

2.4 Bench bias resistor
   A 1 GOhm resistor that set the DC level in the .ac bench let the switch
   leakage at 105 C lift the node to 0.95 V, which showed as a false 74 MHz
   buffer pole. The bench resistor became 10 MOhm.

3. Output buffer
================

3.1 Input common mode
   Driven directly at the tank's 0.6 V common mode, a 10u pair cannot carry
   4 mA (2 mA per side needs 0.98 V of gate-source voltage). The inputs are
   AC coupled through 60 fF MIM capacitors, with the gates biased to vdd
   through 10 k.

4. Benches
==========

4.1 Initial conditions with XSPICE stand-ins
   ngspice 45 crashed (segmentation fault, no message) at the start of any
   transient of the behavioural loop once the deck held an .ic line, whatever
   node it named. The digital stand-ins (PFD, sampler, counter) are XSPICE
   models. The stand-in run now presets the filter through a source that lets
   go after 0.5 ns, and the transistor loop keeps its .ic lines.

4.2 Reference delay in the phase step
   The first stand-in loop run started with 207 ps of phase error instead of
   the 280 ps asked for, because the reference passes a kit buffer between
   its source and the PFD. The start-up run now measures that delay, and the
   reference source is placed with it.

4.3 Operating point of the output buffer bench
   At the fast corner one mismatch sample of the outbuf bench stopped with
   "Transient op failed, timestep too small". The counter's dynamic latches
   have no defined state at the operating point. The bench now holds the
   counter in reset until 0.5 ns, as the chip's start-up does.

4.4 Duty cycle at the start of the run
   The tank kick leaves the output buffer's coupling capacitors 0.2 V apart,
   which skewed the duty cycle to 47.6 % for the first 3 ns. The bench counts
   crossings from 4 ns on.

5. Prescaler and counter
========================

5.1 Tank coupled straight to the clock pair
   At L = 0.13 um the lv NMOS threshold is near 0.5 V, so at the tank's
   0.6 V common mode the latches followed their input with about 50 mV of
   swing. The tank is coupled in through MIM capacitors and the clock gates
   are biased from the ib diode through rppd, so the clock devices are the
   mirrored tails.

5.2 Latches that did not regenerate
   With 0.8 k loads and 3 um pairs the latch loop gain was under one and
   nothing divided. The loads became 1.5 k and the pairs 5 um.

5.3 Reset on the TSPC output node
   Releasing rstb while clk was high switched the output at once, so the
   first div edge came 0.3 ns after release and the first period held 28.2
   cycles. The reset now holds the first-stage node low.

5.4 Mode control sampled too late
   With mc gated into the first flip-flop, the delay from the prescaler
   output to mc (320 ps at tt) fell within 30 ps of the sampling edge, and
   ss divided by 33 instead of 31. mc is now gated into the second flip-flop
   as Q1 and mc, sampled one cycle after Q1 rises, and is launched straight
   from a flop.

5.5 Decode gates after the mode-control flop
   A NAND3 and an inverter after the flop added 120 ps at ss, and the
   inverted flop output glitched at every clock edge. mc is now the flop's
   own output.

5.6 Converter mirror
   A 2 um PMOS mirror in the CML to CMOS converter narrowed the clk high
   phase to about 100 ps at ss and the counter miscounted (35). The mirror
   became 3 um and the first inverter was skewed to trip below mid-rail.

5.7 Hold delay on mode control
   Two inverters added on mc for hold margin at ff pushed the ss rising
   edge past setup (30 instead of 31). Only the falling edge of mc is slowed
   now, with a weaker pull-down in its flop.

6. PFD, charge pump and sampler
===============================

6.1 Kit cell port order
   Kit cells in hand-written SPICE take the port order of their subcircuit
   (Y A VDD VSS for an inverter). The first bench wired them as A Y, so ref
   and div sat near 0.6 V and the PFD never switched.

6.2 DN source against its drain voltage
   The DN current moved 20 % over 0.25 V of drain voltage, from DIBL in
   L = 0.5 um devices in weak inversion. Wider fingers made it worse. The
   sources are now L = 1 um in moderate inversion, with 47 DN fingers to
   balance UP at 0.6 V, and the DN diode has the same finger width as the
   source.

6.3 Steering switch drop
   10 um PMOS and 4 um NMOS switches dropped 0.26 to 0.28 V and took the
   sources out of saturation. They became 24 um and 12 um.

6.4 Reset overlap of 370 to 460 ps
   The kit flip-flop's reset-to-Q delay is about 250 ps, so the overlap
   could not be set by the reset loop. Both outputs are now gated by the
   reset delayed through a kit delay cell. Gating with the undelayed reset
   first removed the later input's pulse, a dead zone.

6.5 Output keepers
   Cross-coupled keeper inverters fought the NAND-driven outputs and latched
   them. They were removed.

6.6 Charge of the UP source node
   The UP dump switch opened before the switch to out closed, so the charge
   on the UP source node went into out (19 fC a cycle, 48 ps of offset). The
   drivers were reordered so that upb leads up and dn leads dnb.

6.7 Dump amplifier strength
   With 16 uA tails and 1 pF the dump node walked away from out, and UP read
   280 uA at 0.9 V in transient. The tails became 32 uA, with 2 pF on dump
   and 1 pF on each bias net.

6.8 Trim branch gates
   0.5 um NMOS pass gates on the trim branches ran near threshold and did
   not recover from switching kickback, so code 15 read +27 %. They became
   2 um devices.

6.9 Sampler threshold
   With its reference at vdd/2 the sense amplifier read q = 1 for div
   lagging by up to 180 ps, because a late full-swing d overturned the weak
   reference side. The devices were widened and d passes a kit buffer with
   12 fF on its output, which cancels the amplifier's aperture lag.

7. Whole loop
=============

7.1 Lock voltage taken before the tank's bias settled
   The first transistor loop run at typical ended 109 ps from lock after
   0.6 us. Its vtune had been trimmed from the first div period after
   start-up, but the tail mirror of the oscillator settles for about 40 ns
   after the tank starts, and the frequency rises by about 8 MHz meanwhile.
   The loop therefore started with a 56 mV error in vtune, a 9 MHz step on
   top of the phase step. The benches now release the counter 40 ns after
   the kick, as the chip's wake sequence does, and trim vtune from the div
   periods that follow.

7.2 Filter walk with the pump gated
   A second version let the reference and div run through a 40 ns wait with
   the pump gated. The PFD kept toggling the gated pump's switches, and
   their charge walked the filter node by 13 mV in 30 ns at typical and
   further at the slow corner. The cycles run at the slow corner then
   started 16 MHz off and its error grew by 5 % over ten cycles. With the
   counter held in reset until the pump starts, the reference only sets UP
   again and again, and the switches stay still.

7.3 First div edge after a vtune trim
   The counter's first edge after its release waits for the next prescaler
   edge, so a vtune trim that moves the tank's phase by a few tens of ps at
   the release can move that edge by a whole prescaler cycle. The benches
   run the start-up a second time at the trimmed vtune and place the
   reference from that run.

7.4 Second-harmonic ripple on vtune
   The varactor pair leaves about 45 mV of ripple at twice the tank frequency
   on vtune, and its rectified current shifts the average vtune against the
   buffer's output. The lock voltage found with vtune held through a source
   is therefore a few tens of mV off in the loop. The start-up run of the
   whole loop sets the final value.
