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

1.3 Hold switch leakage in standby
   The PMOS half of the C1 hold switch leaked 0.5 nA at 105 C from its drain
   junction, so C1 would drift about 90 mV in 10 ms of standby. The switch
   became a CMOS T-switch whose middle node, and the well of its C1-side
   PMOS, are driven by a unity follower of C1 while hold is high.

1.4 Well of the zero-side PMOS on the middle node
   With the zero-side PMOS well also on the follower, the well forward-biased
   from the zero node in standby (95 mV of follower offset). That well went
   back to vdd.

1.5 Gate current of the C1-side switches
   With the C1-side gates at the rails in standby, thin-oxide gate current
   into C1 reached 394 pA at ff, 105 C. Source followers now hold those
   gates about 0.45 V outside the middle node. A first version with clamp
   level shifters fed current into the middle node and gave the follower
   21 mV of offset, and its NMOS shifter sat only 0.19 V below the node at
   ff, so the shifters became plain source followers with a 0.3u/8u device.

1.6 Follower offset
   The follower's offset ran to about 10 mV across the lock window, which
   at ff moves the leakage by about 7 pA a mV. A 10% width skew in its input
   pair centres it.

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

3.2 Tail mirror spread
   The 200 to 1 tail mirror from a single 1 um diode spread the buffer's
   current from 3.5 to 5.1 mA under mismatch. It became two stages of large
   devices (a 4u/4u diode scaled by ten, a 48u/1u PMOS mirror, a 20u/0.5u
   diode and a 460u/0.5u tail). The tail has 23 times the diode's fingers
   rather than 20 because its drain sits lower and it lost 12%.

3.3 Tail starved at the slow corner
   Lowering the gate bias to keep the input devices under 1.32 V left the
   tail 2.5 mA at slow. A replica of the pair half now biases the gates and
   the pair became 16u. With the earlier oscillator, which swung from rail
   to rail, a replica resistor of 9u gave 1.34 V in one fast mismatch
   sample and 7u gave 1.30 V.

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

4.5 Zero-charge search in the pfdcp bench
   At slow, two mismatch samples stopped with no zero-charge offset found
   within five runs. A secant step through runs a few picoseconds apart
   followed the 0.2 to 1 fC of scatter in each run's charge. The search now
   takes its slope from two runs 20 ps apart and ends with a line fit
   through every run of that trim code.

4.6 Ripple read low on a pure sine
   Removing a straight line before the Fourier sum took part of the
   fundamental, so a known ripple read 0.8 dB low in the tests. Drift,
   fundamental and harmonics are now fitted together.

4.7 Time-step tolerance lost after reset
   The pfdcp bench set trtol inside its control commands, where reset drops
   it, and a 50 ps maximum step then left the charge 0.44 fC off a fine-step
   reference. The option is now an .option line of the deck.

4.8 Operating point of a mismatch draw
   A CI run of an earlier draft of the pump stopped in the pfdcp bench at
   tt sample 2 with "Transient op failed, timestep too small" and every node
   at NaN, ngspice naming xbias.kick, the node of the bias cell's start-up.
   Operating points of the pump deck for seeds 1 to 150 at each corner
   (scratch runs of the bench's own deck with ``op`` alone) failed for 10
   of 450 draws with the SPARSE solver, and the oscillator's operating deck
   for 9 others: about 2% a deck, so a CI run of 24 samples met one about
   two times in five. In the 440 draws that solved, kick sat at 4.7 to
   14.9 mV, so the start-up is cleared as designed. A nodeset on the bias
   nodes and a wider or a longer start-up PMOS each solved a few of the
   failing draws, more gmin and source steps none. KLU solved
   all 10 of the pump deck's and 3 of the oscillator's, a 1 Tohm shunt on
   every node 7 of the oscillator's, and a 10 Gohm shunt all 19. On a pump
   run that all of them solve, KLU gave the same cycle charge as SPARSE to
   six digits and the 1 Tohm shunt to within 0.1 aC. A deck whose
   operating point fails is now run again with KLU, then each shunt, the
   draw unchanged, and the pfdcp bench prints how many runs took a second
   try (``op_reruns``). 10 Gohm leaks 0.1 nA a volt, under 1 aC a
   reference cycle.

4.9 Operating point of the codes bench at -40 C
   At slow and -40 C the operating point of the oscillator deck with the
   counter stalled in ngspice's transient continuation for over ten
   minutes at vtune 0.9 and 1.11 V, with and without nodesets, after gmin
   and source stepping had failed (scratch runs of the codes bench's deck).
   Without the counter it solved, because the counter's dynamic nodes all
   but float at -40 C. A 1 Tohm shunt on every node solves the same decks
   in half a second, so every deck of the codes bench carries one. It
   leaks under a picoampere.

4.10 Operating point that never ended
   A clean-clone CI run stopped the pfdcp bench at five samples, the first
   tt sample 4, after 30 minutes each. In a scratch rerun of that sample the
   oscillator's operating deck (bias cell, oscillator, prescaler, counter
   and output buffer) failed Newton, gmin and source stepping, and ngspice
   then ran its transient continuation (optran, 10 us by default), in which
   the enabled oscillator ran at picosecond steps: 17 CPU minutes without an
   end. Without the prescaler or without the counter the same deck solved
   in seconds. With the continuation off the deck failed at once, KLU and
   the 1 Tohm shunt failed as well, and the 10 Gohm shunt solved it. Every
   deck of the Python benches now turns the continuation off
   (``benches/ngspice.py``, ``NO_OPTRAN``), so a failed operating point
   goes straight to the fallbacks of 4.8.

4.11 Sign-off past the two hours of CI
   A clean-clone CI run of commit a7add32 took 127 minutes, over the 120
   that CI may take. The synthesizer's spec check took 102 of them: the
   whole-loop bench ran 98 minutes for its 84 CPU minutes, sharing the 8
   cores with up to nine other runs, and the codes bench, whose rows come
   last, ended at 102. The three faults then took 23 minutes, running the
   model and tuning benches two corners at a time. Inside a bench, runs
   waited on others whose results they did not use. The plant's pump and
   PFD runs now run beside its oscillator runs, a list of oscillator points
   is shared over three ngspice processes, the model bench's kick run runs
   beside the pump runs, the whole-loop bench finds its anchoring div edge
   in a short run of the control's deck and runs the control beside the
   loop run, the codes bench runs eight points at once, and every bench but
   the whole-loop one runs at niceness 5, so that it yields the processor
   to that run. Scratch runs of ``signoff sim ... --corner tt`` gave the
   figures of the clean-clone CI runs to every printed digit, CPU time
   aside: against that of commit a7add32 the tuning bench's 15, the model
   bench's 51 and the cycles bench's 13 (its control run beside its loop
   run), and against that of commit aa74cab the model bench's 51 with its
   kick run beside the pump runs and the pfdcp bench's 34 a sample, all 8
   samples, with its oscillator runs in one process. The clean-clone CI
   run of commit aa74cab, which holds all of these but those two, took 110
   minutes: the spec check 95 and the faults 14.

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

5.8 Dividers at slow and cold
   At ss, 1.14 V and -40 C the dividers counted 40 tank cycles a div
   period from about 6.0 GHz at N = 30, and 33 or 36 at N = 31 from 5.4
   GHz up. The converter's output was high for about 65% of each period
   and reached only 0.15 V low, so the counter's first stages, which
   charge through two series PMOS while the clock is low, reached 0.6 to
   0.9 V in 110 ps. The mode control passed the converter, the M flop and
   the mcb inverter before the third latch, too late at cold. mc now acts
   alone against a reference device biased from the ib diode, with no
   inverter in the loop. The converter is driven from the first master,
   a phase earlier, with a 16u tail and one inverter after it. The clock
   bias diode is 0.3u, so the latches swing about 0.4 V at -40 C, and
   the A, B and M flops are wider. Each y node is precharged while rstb
   is low, because the first period after release otherwise held 31 and
   32 cycles at slow and -40 C. Prescaler and counter now divide right
   from 5.2 to 6.6 GHz at tt, slow, slow and -40 C and fast and hot at
   1.14 V, and to 7.0 GHz at fast, with 0.15 and 0.33 V a side (scratch
   runs of the prescaler and counter from a differential sine).

5.9 Counter in reset with its clock low
   The converter of 5.8 leaves its output low while the prescaler is off,
   so in standby the counter sat in reset with its clock low. The first
   flop's output node then had no path to either rail, floated near
   0.8 V, and with ab and the B to E outputs at mid levels the counter
   drew 157 uA in standby (``standby`` deck at tt). Pulling the
   converter's amplifier output low in standby forced its output high
   but drew 124 uA through the amplifier's mirror instead. A minimum NMOS
   now holds the first flop's output low in reset, the level that a clock
   high in reset gives it, and the counter draws 4.1 uA in standby.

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

6.10 Switches between source and cascode
   With the switches between each source and its cascode, the cascode node
   of the off branch kept discharging into out for about 1 ns, giving 9 to
   15 fC a cycle. Each source now has one cascode, and the out and dump
   switches follow it.

6.11 Make-before-break from cross-coupled kit gates
   A cross-coupled NOR and NAND pair in kit cells was too slow for pulses
   of 200 ps, so the dump switch never opened. The PFD now hands each pair
   over in order (Q_N against Q, the delayed reset against the clear) into
   equal three-stage drivers.

6.12 Reference mirrors of other widths
   Reference fingers of a different width from the output fingers gave a
   10% mirror error through the models' width dependence. The references
   are built from the same unit fingers.

6.13 Shared cascode bias
   The output cascodes and the references shared vcp, so a swing of the
   dump node kicked the mirror gates and held DN 15% low for tens of ns.
   The references got their own cascode biases.

6.14 Delay cell in the PFD reset
   The dlygate4sd1 in the reset path had a slow edge, which left 4 ps with
   both UP switches open and an overlap of 209 to 404 ps. Two plain
   inverters replaced it.

6.15 Reset overlap over the corners
   An overlap set by gate delays alone spreads by 1.9 from fast to slow,
   so the planned 150 to 250 ps cannot hold at every corner. The pump's
   check deck measures 157 to 298 ps.

6.16 DN current sagging after enable
   With one source steered to out, the other ran into the dump node alone,
   and the 32 uA dump amplifiers let the node reach a rail in about 5 ns.
   The idle UP array and its cascode left saturation, their gate charge
   lifted pbias by about 20 mV, and the DN reference carried that to nbias,
   so DN sagged 12 to 16% for tens of ns. Boost tails now switch into both
   dump amplifiers while exactly one source is steered to out, and the
   standing tails hang on filtered copies of the bias. A filter between
   pbias and the DN reference also worked but put a resistor's noise in the
   loop band, and boost tails switched on UP or DN alone moved the charge
   at coincident edges to -7 fC.

6.17 DN switches both open at a hand-over
   The PFD hands dn and dnb over at the same moment, and the DN out and
   dump gates had drivers of equal strength, so their crossings came 0 to
   5 ps apart and both switches were open for 6 to 11 ps. The dump gates'
   last stages are now skewed, and the UP pull-up was trimmed so that the
   charge lost at the UP and DN edges stays balanced.

6.18 Switch timing run from an arbitrary PFD state
   The check deck's PFD flops took their state from the operating point,
   and one driver variant started with an extra DN edge, so the timing
   measures read the wrong pulse. rstb now holds the PFD in reset for the
   first 0.5 ns. Summing a sampled both-open product also missed windows
   shorter than a time step, so the crossings are interpolated at each
   edge.

6.19 Reset overlap of the first drawn PFD
   The first layout, one row of cells, gave 341 ps of overlap at tt on its
   extracted netlist, because the resetb and qup wires ran about 30 um
   (14 fF each) and the kit cells' own wiring is not in their schematic.
   Two rows share the vdd rail with the flip-flops mirrored, so RESET_B sits
   beside the a21oi, and the delay chain was retuned (x4 inv_2, x13 inv_1).
   Gate delays spread about 1.94 to 1 from slow to fast against a window of
   2 to 1, so the extracted overlap of 152.7 to 296.2 ps keeps only 1 to 2%
   at each end.

6.20 DN switches both open after the wire loads went
   With the estimated wire loads gone from the PFD, an inv_2 trial for x10
   left DN's out and dump switches both open for 9.8 ps. qdn now drives
   input B of x8 (the NMOS next to vss), qdnb input B of x9 (the PMOS at the
   output), and x13 is an inv_1.

6.21 Drawn pump swallows the pulses of coincident edges
   On the extracted pump at slow the coincident-edge pulse never reached
   the UP switches (gup and gupb did not cross mid-supply), and a 300 ps
   pulse from ideal sources brought uponb only to 0.79 V. Each driver net
   goes down to its own metal3 line in the channel between the PMOS and
   NMOS rows and back, so net2 carries 19 fF, upoffb 55 fF and gup 93 fF,
   which the kit's X1 gates charge in about 100 ps each at slow. The pump
   is not put back into the loop benches until the drivers sit beside the
   switches with local wires, or their first stages are sized up. The
   switch quad, its last stages and the kit driver stages now sit together
   beside the channel on lines that run only there, so the driver nets
   carry 3.9 to 19.2 fF, and at slow the drawn pump nets -1.9 fC a cycle
   against -5.0 fC for its schematic (``make check-cp_check_drawn``).

6.22 Trim settles on the sampler's decision point
   In the pfdcp bench of the CI run three of eight samples at slow kept 28
   to 44 ps of offset after trim, and one at tt 27 ps. In the worst, the
   untrimmed offset of -18 ps at the low lock voltage became +44 ps: the
   trim stepped down three codes, because the sampler's majority sign
   reverses only 20 to 40 ps toward div late, and the logic keeps the code
   at which the reversal is seen, one step (up to 20 ps there) past it. The
   sampler is now a symmetric arbiter (6.25). The step is not finer yet,
   so one sample at slow still keeps 25.2 ps (``doc/attempts``,
   offset_trimmed_2).

6.23 Reset delay from an RC alone
   The first rppd-MIM reset delay spread 1.72 to 1 on the extracted layout
   (202.6, 263.8 and 349.5 ps at fast, tt and slow). rppd and MIM both move
   about 10% toward their worst case at slow, so the RC alone spreads about
   1.5 to 1, and the a21oi, driver, sense and gating stages around it added
   about 110 ps at tt that spread 2 to 1. Each output now takes its flop's
   Q_N through seven inverters, so the set path slows with the gates at
   slow, and the sense gate is an inv_8, whose gate capacitance falls at
   slow where the MIM rises. The extracted overlap is 198.0, 219.4 and
   238.6 ps at fast, tt and slow.

6.24 Leftover link across the reset RC
   A Metal2 link from the old reset chain (x4 Y to x14 A) stayed in the
   layout script and shorted resetm to rc, so LVS found the rppd with both
   ends on one net and the extracted overlap fell to 136.2 ps at fast. The
   link was removed.

6.25 Arbiter built from small kit cells
   The first symmetric arbiter, with buf_2 input buffers and a nand2_1
   latch, decided 2.5 and 5.1 ps from zero in two mismatch samples at tt,
   and with buf_8 and nand2_2 the sigma over 8 samples was still 2.1 ps.
   Most of it came from the two input buffers, because the kit draws a 2 nm
   gate-length error for every transistor whatever its width, so each stage
   at 0.13 um keeps about 1.5% of its delay as mismatch. The buffers are now
   drawn from transistors with a 3 um first stage and a 6 um second stage,
   and the latch from 4 um devices. With the capture path of 6.26 the
   decision point lies 0.32 to 0.65 ps from zero at the three corners, and
   its sigma over 8 samples at slow is 1.29 ps (schematic, sampler check
   deck).

6.26 Capture delay that depended on the previous cycle
   The first RC capture delay was an inverter driving a 22 k rppd into a
   57 fF MIM, so the resistor set both edges. Its time constant of about
   1.4 ns left the capacitor only about 83% recharged after the 2.6 ns low
   half of ref, so a steady clock captured at 1.06 ns at tt while a first
   edge from a full capacitor captured at 1.27 ns (1.67 ns at slow). The
   resistor now sits in the pull-down only, so the PMOS refills the MIM
   within a few hundred picoseconds, and with 16 k the capture comes 0.79,
   1.04 and 1.38 ns after ref at fast, tt and slow.

6.27 X1 NOR first stages in the drawn pump
   With its wiring, the series pull-up of the X1 NOR in the UP dump path
   left upoff short of the rail within a pulse at slow, so gup never rose
   and the drawn pump netted -28 fC a cycle against -10 fC for its
   schematic. An X4 inverter after that NOR kept upoff short at tt as well,
   and a 1.2 um DN dump pull-down left gdnb short of vss at tt and fast.
   Both NOR first stages are X2, the inverter after the UP NOR stays X2 and
   the DN dump pull-down is 1.8 um, so every driver net swings rail to
   rail at every corner. The UP dump pull-up was then cut from 6.3 to
   5.4 um, because the faster dump path had left both UP switches open for
   0.75 ps at fast.

6.28 Boost selects taken from the first stages
   Taking the boost selects from upoff and dnoff, two stages before the
   dump gates, took load off those gates but moved the schematic's charge
   at coincident edges from -5.4 to -9.9 fC a cycle at slow. The selects
   come from the dump gates again, at about 2 fF more on gup and gdnb.

6.29 Pump mirror gates held on their own capacitance
   The first standby cut stopped the pump's references as well as its
   sources and held the mirror and cascode gates on MIM. The held pbias
   leaks 1.3 to 2.3 nA, mostly gate current of the UP source arrays, into
   8 pF, so it droops 0.17 to 0.27 V/ms. Started from its standby
   operating point at slow and 105 C, as after a long standby, the pump
   gave 217 uA (UP) and 10 uA (DN) 62 ns after en, against about 325 uA
   settled, and was still moving 150 ns after en (relock bench). That
   cut was withdrawn, because a standby of any length must leave the
   mirror gates at their operating point.

6.30 Standby cut with the references running
   Cutting only the sources below their cascodes and the dump amplifier's
   tails left 124 uA in standby at slow, but closing the cuts moved the
   sources' channel charge onto the running mirror gates, so UP and DN
   were 3.2 and 2.9% high 62 ns after en. With dump tied to out the pump
   node drifted -251 mV in 10 ms at 105 C, against +576 mV with the
   sources running into dump, and relock at slow took 2885 ns against
   2000. The pump's sources still run into dump in standby.

6.31 UP switches both open at the UP edges
   A nand2_1 first stage pulled gupb down through two 0.74 um NMOS, so
   both UP switches were open for 4 ps at tt and 7 ps at fast, and on the
   spine drawing the dump switch opened 19 ps before the out switch
   closed. The offset at trim code 8 moved 23 to 25 ps over the lock
   window at tt. The stage is now a nand2_2, and both UP switches are
   never open together at tt and fast.

6.32 Trim step set by the dump amplifiers
   The dump amplifiers' 16 uA tails carry UP minus DN, so dump sits 14 to
   50 mV above out and moves 11 to 21 mV a code, and the switch nodes
   carry that voltage into out at each edge. A 1.85% code therefore moved
   the offset by 6 ps at tt where an ideal dump gives 1.9 ps. The trim
   finger is now 9 um against 12.56 um for the fixed fingers, about 1.4%
   a code. A 50th DN finger, tried to unload the amplifiers, raised the
   offset at code 8 by 3.5 to 10 ps at slow and was removed.

6.33 Dump paths of the pump at slow
   At slow the PFD drives upb only to 0.15 to 0.23 V for about 160 ps
   around a coincident edge, and the UP dump driver loses that pulse, so
   gup peaks at 0.09 to 0.30 V and the UP dump switch keeps conducting
   through each UP pulse. The DN dump path fails the same way. The
   schematic nets -25.6 to -27.7 fC a cycle there, and the trim absorbs
   it. An inv_2 and nand2_2 on upb opened the dump switch at every corner
   but moved the offset 3 to 6 ps more over the lock window. Not fixed:
   the PFD's hand-over at slow and the dump drivers must both change.

6.34 Folded fingers in the drawn pump
   Drawing the cascodes and tall mirrors with two to four times their
   fingers, each that much narrower, kept their total width and passed
   LVS, but the extracted UP/DN mismatch rose from 6.12 to 7.04%, because
   the kit models depend on finger width. Every device is now drawn with
   the schematic's width and finger count, which the layout script reads
   from the schematic netlist.

6.35 Dump-path variants at slow
   Five driver variants on the pump schematic with the drawn wiring as
   lumped capacitors (doc/attempts/dump_drivers_1.rst) left the dump gates
   at slow at 5 to 89 mV (UP) and 0.38 to 1.11 V (DN) on a coincident-edge
   pulse, and four of them opened a pair together at tt or fast. At slow
   the out path takes 245 ps from up to gupb against a 240 ps pulse, so a
   dump window nested inside the out window has under 100 ps. Not fixed.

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

7.5 Cycles correction was the pump's start-up
   The cycles run enabled the pump at the step while its mirror gates were
   parked at the rails, so its 93.6% correction was mostly the pump's own
   start-up charge. The pump now keeps its bias while disabled, the bench
   enables it with the PFD held in reset before the step, and the figure is
   taken against a control run whose pump stays off.

7.6 Cycles correction missed at the fast corner
   With the tank started at mid-supply, its common mode rose about 0.17 V
   as it swung, and the oscillator drifted by up to 22 MHz over the first
   40 ns. At fast the control run moved from 95 to 32 ps by itself, and the
   correction against it read 9.24%. The bench now starts the tank from the
   tuning runs' settled nodes, trims vtune in a run of its own and releases
   the counter at 25 ns (35.3% at fast).

8. Oscillator
=============

8.1 Voltage-limited core
   A tail of 3.6 mA into a tank of about 500 Ohm drove each side from rail
   to rail with the tail device in triode, and the varactor gates peaked at
   1.55 V. The tail was cut to 1.25 mA, which gives 1.13 to 1.37 V
   peak-to-peak differential with 0.17 V or more across the tail.

8.2 Bank plates over 1.5 V
   Off plates biased at vdd plus the swing put more than 1.5 V on the bank
   switches. They are biased from the 0.74 vdd tap.

8.3 Upper varactor gates near 1.32 V
   At the top of the swing the varactor's low capacitance raises the
   coupling ratio, so the upper section's gates reached 1.32 V at tt. That
   section got a coupling capacitor of a quarter size.

8.4 Bias drift in the tuning runs
   The tail mirror's diode rectifies ripple from the tail, so its gate
   drifted for tens of ns and readings moved by 4 to 11 MHz. A 1.3 pF
   capacitor holds the mirror gate, and the bench starts from settled bias.

8.5 Reach above the preset at slow
   With a 48u upper varactor section the bands reached about 20 MHz above
   their preset frequency at slow, against the 29 MHz that the band search
   needs. The section became 80u, which raised Kvco to about 200 MHz/V and
   its spread over the lock window to 1.85 to 1.90 (three attempts in
   ``doc/attempts/kvco_ratio_1.rst`` to ``kvco_ratio_3.rst``).

8.6 Tail dip at slow
   With a 72u NMOS pair the tail fell to 0.143 V at the bottom of its
   ripple at slow. The pair became 96u.

8.7 Core starved at slow and cold
   At ss, 1.14 V and -40 C the two gate-source voltages of the 96u NMOS
   and 120u PMOS pairs took nearly the whole supply, the tail sat at
   29 mV in triode and the core drew 0.47 mA, against 1.40 mA at typical.
   Started from a 0.2 V kick, codes 10 to 15 at the low end of the swing
   and 12 to 15 at 0.9 V rang down (``codes`` bench at slow and -40 C, 3 of
   32 points dead, least swing 6 mV). Doubling both pairs started every
   code, but it raised the tank's common mode to 0.82 V, doubled the
   mean of the impulse sensitivity over a cycle and with it the bias
   flicker converted up, and it moved the lock windows onto a flatter part
   of the varactor curves, so the bandwidth row fell to 1.10 and 1.07 MHz
   at tt and fast. Only the NMOS pair became 192u, which keeps the common
   mode at 0.76 V at typical, and CF shrank from 16.85 to 14.5 um a side
   for the added capacitance. The tail became 238u (59.5 times the
   diode), so the swing stays near 1.23 V at typical and Kvco at the
   window ends where the bandwidth row holds (``model`` bench at the three
   corners, scratch runs).

9. Loop model and noise
=======================

9.1 Loop gain above the budget
   With Kvco near 200 MHz/V instead of 140, Icp times Kvco at 400 uA put
   the crossover at 3.24 MHz and the margin at 44.3 deg at slow (model
   bench, schematic parts). The pump runs at gain code 0 (300 uA), the
   fallback that the plan gives for a measured gain spread.

9.2 Vtune's DC path in the filter's .ac run
   The 10 MOhm resistor that sets vtune's DC shunts the pump node, which
   moved the fitted filter by 1.5 deg at low frequency. It is taken out of
   the .ac data before the fit.

9.3 R4 and C4 from the pump side
   Seen from the pump, the adaptive pole gives only the product of R4 and
   C4. A second .ac run drives vtune directly to separate them.

9.4 Device parts of .noise
   ngspice keeps each device's part only when the noise command has a
   summary count, so a trailing 1 was added to the sweep.

9.5 Impulse sensitivity from the kicks
   Kick spacing that was not a whole number of cycles put the kicks on six
   phases only, rising and falling crossings drifted apart as the bias
   settled, and the first kicks landed while the swing still fell. The
   kicks are spaced by whole cycles, the falling crossings get their own
   slow offset, and the first kick comes at 5 ns. The scatter fell from 62%
   to 3 to 5%.

9.6 Oscillator flicker overstated
   Weighting each device's flicker by the rms sensitivity ignored that the
   tail's noise enters tp and tn alternately and cancels over a cycle. Each
   device now uses its signed cycle mean, and tp and tn are fitted as one
   sensitivity half a cycle apart.

9.7 Model offset with the drawn PFD
   Once the extracted PFD replaced its schematic and the pump lost its
   estimated wire loads, the pulse pairs at tt gave the pump +8.7 fC a cycle
   at coincident edges (-12.9 fC at slow before), and the model settled
   32 ps from zero where the settle run's transistors settled 7 ps from it.
   The model's error against the settle run rose to 16.6, 20.1 and 18.2% at
   tt, slow and fast, over the 20% of the row at slow. The pulse pairs hold
   the pump's output at 0.6 V and read the eighth cycle after start, while
   the loop's pump runs into the filter. Which of the two the pump's bias
   and dump nodes follow was not isolated. Not mended yet.

9.8 Model against the settle run at slow
   With the wider NMOS pair and the smaller CF of 8.7, the clean-clone CI
   run gave 24.0% at slow against the 20% of the row. The settle run's
   behavioural oscillator follows the cubic of the band's curve at the
   lock voltage. At slow the lock voltage, 0.616 V, lay below the curve's
   upper knee, where the slope falls from 203 MHz/V to about 80 MHz/V at
   the 85 mV above lock to which the step drives vtune, so the loop pulled
   in more slowly than the model with its one Kvco. Moving the lock voltage
   by CF did not hold every row: 14.3 um gave 4.1% at slow but 1.2007 MHz
   of bandwidth at fast, and 14.4 um put the fast lock where Kvco is
   123 MHz/V and the bandwidth at 1.16 MHz (scratch runs of the settle and
   model benches). A model that took the same cubic, extended beyond its
   piece of the curve, gave 4.2, 5.4 and 4.1% at tt, slow and fast, but
   in the relock bench vtune fell 0.25 V from lock during the pull-in,
   where that cubic's slope turns negative, and the model never relocked.
   The time-domain model now follows the band's whole measured curve, a
   spline continued along its end slopes (``Loop.curve``): 4.2, 7.1 and
   4.1% against the settle runs, and relock in 1593 ns at slow (those
   scratch runs' outputs, with the model rerun on them).

10. Control logic
=================

10.1 Half-count error not counted after engage
   The signed-error sum carried the relock's count error into the engaged
   windows, so a steady half count was found on the fifth engaged window
   and the search never restarted. The sum is cleared at engage.

10.2 First window after a release
   The first window read about 12 counts short because its end snapshot
   lagged the restarted div edges by the synchroniser's three cycles, and
   LCK returned after three windows. A RELEASE state starts the first
   window 4 cycles after the release.

10.3 Restart counted only mismatching windows
   A drift out of reach gave alternating errors of one and two counts, which
   kept LCK low without a restart. Every window without lock now counts.

11. Layout
==========

11.1 Stale cell merged into the pump
   Magic's load read a cp.mag left in the run folder by a debugging save,
   and merged it into every later run until the GDS reached 4.7 GB. The
   script deletes cp.mag before it loads the cell.

11.2 Ports missing from the extraction
   Labels made on a zero-size box gave only the text layer and no pin, so
   the extracted subcircuit had no ports. Each port is now labelled on a
   painted area and made a port.

11.3 Via regions that give no cut
   A via region 0.1 um wide gives no cut in Magic, silently, and LVS showed
   standard-cell pins open. Every via region is at least 0.2 um square.

11.4 rhigh not seen as a device
   Magic writes rhigh without the EXTBlock and nSD layers, so the kit's deck
   found no resistor. layout/gds_markers.py adds them to the GDS.

11.5 Extra NMOS in the DN array
   The right DN dummy had source and drain on nsd and its gate on vss, and
   LVS counts such a dummy as a device. The whole dummy is tied to nsd.

11.6 DRC of the first drafts
   Small metal1 pads (M1.d), via1 on the 0.16 um poly-contact metal (V1.c,
   V1.c1), latch-up spacing in the 32 um PMOS (LU.a), metal2 stubs under
   minimum area and via1 and via2 without their 0.05 um enclosure at the
   rail stacks. The poly contacts are strapped, metal1 patches carry the
   vias, an n-tap ring surrounds XM35 and XM60, and the stubs are 0.75 um.


11.7 Jumpers between abutted inverters
   A Metal2 jumper from one inv_1's Y pin to the next cell's A pin in the
   PFD's set path ran 0.15 um past its riser, which left 0.2025 um to the
   next cell's via against the 0.21 um Metal2 spacing (M2.b). The links now
   leave from the Ylow pin and stop at their riser.

11.8 Rows inside the routing bus
   The kit rows' rail taps put 0.5 um metal3 pads outside the rails, and the
   gate tap of the widened M57 reached above its row, so LVS found vss on
   enb, bupb and bdn and dump on upoffb. The DN switches in the bus also
   stood more than 20 um from a substrate tie (LU.b). Each row in the bus
   is now fitted between two lines with its pads, taps and n-well counted,
   and a substrate tie strip runs under the quad's vss line.

11.9 Metal5 plates of neighbouring MIMs
   The pump's MIMs stood 1.5 um apart in their shelves, and each bottom
   plate's Metal5 reaches 0.6 um past its MIM, so plates wider than 10 um
   faced each other 0.3 um apart over runs of 27 to 29 um, against the
   0.6 um of M5.f. The kit's rule deck does not report two wide lines, so
   the DRC run of ``signoff run signoff/cp.toml`` passed. The MIMs now
   stand 1.8 um apart, and ``tests/test_wide_space.py`` checks the rule.
