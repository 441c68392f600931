.. ------------------------------------------------------------------ design_review.rst
.. Review findings, their fixes and coverage

===============
 Design review
===============

The plan was reviewed before design work by reviewers who had only the
requirement and the plan. The table below keeps each finding with its
failing case, its severity, the fix taken and the test or run that covers it.
Rows whose test does not exist yet name their entry in ``signoff/pending``.

1. Findings on the plan
=======================

The findings below come from the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A settled noiseless loop holds a constant static offset, so a trim
       that waits for the sampler's sign to change never starts, LCK never
       rises and the adaptive section is never engaged.
     - high
     - The trim starts after two matching count windows, steps one code a
       window against the majority sign, stops at the first reversal and
       flags an end code.
     - ``logic`` bench cases trim_fixed_offset (5% mismatch, no noise: the
       trim steps 8 to 5 and stops at the first reversal) and trim_end_code
       (25% mismatch stops at code 0 with its status bit set).
   * - R2
     - A 70 MHz bank step against a 105 MHz band span leaves no third of
       overlap at low gain, and a plain binary search can land outside the
       reach of the tuning range.
     - high
     - A 45 MHz bank step, a binary search over 512 reference cycles, then
       the found code and its neighbour compared over 1024 cycles, and a
       preset switch to mid-swing on the filter.
     - ``tuning`` bench at every corner (band_overlap and the band edges);
       ``logic`` bench cases band_edge_low_gain (target midway between two
       bands with Kvco 30% low) and band_end_target (target past the end
       band, whose status bit is set).
   * - R3
     - With R3 at 2 k and C3 at 2.7 pF the third pole loads C2, so the
       second pole falls and the margin drops to 43 deg at high loop gain.
     - high
     - R3 4.7 k with C3 0.82 pF, the same 29.5 MHz with the varactor load.
     - ``make filter-ac``, an .ac run of the loop filter and adaptive section
       loaded by the oscillator's own varactors. At typical it prints a
       third pole of 30.3 MHz and an adaptive pole of 29.8 MHz (schematic).
       It also puts the second pole at 6.8 MHz rather than 10.6 MHz, because
       the plan's figure leaves out the R3 branch, so the model must carry
       the whole network. The ``model`` bench fits the whole network at
       every corner.
   * - R4
     - A channel change kept the old band code, so the oscillator could not
       reach 5.952 GHz and LCK never returned.
     - high
     - A band and a trim code for each channel, both loaded on a channel
       write, and a band search restarted after four windows out of lock.
     - ``logic`` bench cases channel_change_in_lock,
       channel_change_in_standby and drift_restart.
   * - R5
     - In lock the div edge sits at the window's closing reference edge, so
       an exact binary count reads 255, 256 or 257 at random.
     - medium
     - Gray-coded div counter through two flops, a count within one is a
       match, loss of lock at two or more.
     - ``logic`` bench case aperture (div edges on the reference edge with
       3 ps rms of seeded jitter: LCK holds for 40 windows).
   * - R6
     - Icp and Kvco spreads budgeted one at a time allow the crossover to
       fall under 1.2 MHz and the ten-cycle correction to 14%.
     - high
     - The product Icp times Kvco is budgeted at both lock points, Kvco is
       held within 1.3 to 1 over the middle of the swing, and the pump has a
       2-bit gain input.
     - ``model`` bench at every corner: the rows take the worst of both
       channels and both window ends, and the bench prints the margin and
       crossover at 0.65 and 1.75 times each lock point's Icp times Kvco.
       The low end holds (57.0 deg or more), the high end does not (38.1 deg
       at slow), so the case stays pending (``review_r6_gain``).
   * - R7
     - A tuning bench on a bare tank misses 30 to 40 fF a side of prescaler
       and output buffer load, so the top band edge is optimistic.
     - medium
     - Every bench that runs the oscillator loads the tank with the
       prescaler driving the counter and the output buffer driving 50 fF a
       side.
     - ``tuning`` bench and ``loop`` bench decks (benches/tuning.py and
       benches/lock.py).
   * - R8
     - The first CPU budget did not add up, so CI would have taken over
       40 minutes on 8 cores.
     - medium
     - The loop run starts 260 to 300 ps from lock and runs 0.6 us, the
       pfdcp bench runs with the oscillator disabled, and the settle run
       emits div edges from a phase accumulator.
     - The ``loop`` bench prints its own CPU time (cpu_min), which is in
       the README.

2. Findings of the second review
================================

The cases below were found by a second reading of the plan. Each held for
the plan as written. S2 is covered by the cycles bench. The parts that the
others test are not built yet, so their rule is kept here and the case is
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After start-up on 5.76 GHz, a write to 5.952 GHz loads that channel's
       band code and a trim code that was never searched. With 14% pump
       mismatch and a 250 ps reset, the offset is about 35 ps.
     - high
     - A trim-valid bit per channel, cleared by reset and by a new band
       search. While it is clear, the trim search runs after the two
       matching windows and before LCK rises.
     - ``logic`` bench cases startup_search, channel_change_in_lock and
       channel_change_in_standby (channel 1's trim search runs before LCK).
   * - S2
     - No transistor run divides by 31. A late mc at the slow corner would
       give 30 with S = 1, and the loop would lock 192 MHz off with LCK
       high.
     - high
     - The cycles bench runs at N = 31 and 5.952 GHz at every corner and
       checks 31 oscillator cycles per reference cycle. The loop run stays
       at N = 30.
     - ``cycles`` bench at tt, slow and fast (count_corners, counted_corners);
       ``benches/divider_check.spice`` divides by 31 at every corner as well.
   * - S3
     - In standby the reference runs and div is held, so the PFD latches
       UP. On wake a div edge just before a reference edge only clears it,
       and the loop sees a whole cycle of error.
     - high
     - A PFD reset, held in standby and released with div_rstb just after
       a reference edge, with the pump enabled then.
     - ``make check-cp_check`` (UP and DN held under 0.3 mV with the
       reference running, first UP pulse after release equal to the reset
       overlap), ``logic`` bench case standby_wake (div_rstb and pfd_rstb
       rise together at a reference edge), and the ``relock`` bench, which
       models that release.
   * - S4
     - Offset and spur measured only at mid-swing, where the pump matches
       best, pass while a lock voltage that the band search allows leaves
       the UP source 0.28 V of headroom.
     - medium
     - The pfdcp bench runs at the lowest and highest lock voltages that
       the band search allows at each corner, trims at each and reports the
       worst offset and spur.
     - ``pfdcp`` bench at tt, slow and fast under 8 mismatch samples: it
       finds both ends of the lock window from its own band runs, trims at
       each and prints vlock_low_v, vlock_high_v, offset_low_ps,
       offset_high_ps, spur_low_dbc and spur_high_dbc beside the worst.

3. Review of the first transistor loop
======================================

The first loop locked at typical on 373 transistors and was then reviewed
by reading every leaf, the top level, the benches and the measurement code,
with short block runs. The table below gives each finding with the fix taken
and the run or test that shows it. Figures are from schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Shown by
   * - T1
     - The pump's enable parked its mirror gates at the rails, so its
       currents took about 105 ns to settle after cp_en rose, and the
       cycles run measured that start-up kick.
     - The bias stays on while the pump is disabled, and en steers both
       sources to the dump node. While exactly one source is steered to
       out, boost tails of about 0.3 mA are switched into both dump
       amplifiers so that the dump node stays near out, and the amplifiers'
       standing tails hang on copies of pbias and nbias filtered through
       100 kOhm. Every transistor bench enables the pump with the PFD held
       in reset before the step, and the cycles bench takes its correction
       against a control run whose pump stays off.
     - ``make check-cp_check CORNER=tt|slow|fast``: UP within 1% in 1.61,
       1.82 and 1.55 ns and DN in 1.53, 1.14 and 1.54 ns (tt, slow, fast),
       checked out to 12 ns, with at most 0.4% of drift from 6 to 12 ns.
       The ``cycles`` bench with its control run, and
       ``tests/test_drivers.py`` (overshoot and wrong-sign cases).
   * - T2
     - The oscillator was voltage-limited with its tail in triode, and
       thin-oxide devices saw up to 1.59 V.
     - The tail was cut to 1.25 mA, the varactor gates and bank plates are
       biased from taps below vdd, and the output buffer's gates from a
       replica.
     - ``tuning`` bench at every corner (swing_pp_v 1.26, 1.14, 1.37 V;
       tail_min_v 0.26, 0.17, 0.36 V; vstress_v 1.24, 1.20, 1.29 V) and the
       ``outbuf`` bench (vstress_v at most 1.26 V over 8 samples at fast).
   * - T3
     - UP and DN sources of different lengths matched at 0.6 V only, and
       the mismatch left the trim range at the fast corner.
     - Sources of equal length (1 um unit fingers) with wide-swing
       cascodes, and references built from the same unit fingers.
     - ``make check-cp_check`` at every corner: mismatch at code 8 from 0.28
       to 0.9 V is +4.4 to +1.0% (tt), +7.0 to -3.6% (slow) and +3.4 to
       +0.8% (fast), inside the trim's -12.5 to +15.3%.
   * - T4
     - The UP and DN drivers differed by one stage, leaving both switches
       of a pair open for 36 to 47 ps at every turn-off.
     - The pump drives all four switch gates through equal three-stage
       paths, and the PFD hands each pair over one stage apart. The last
       stages of the dump gates are skewed (UP pull-up 6.3 um, DN pull-down
       1.2 um), so each dump switch opens after its out switch has closed
       and closes before it opens.
     - ``make check-cp_check``: the switches of a pair overlap by 20.0,
       34.0 and 11.5 ps on the UP side and 4.5, 15.7 and 5.2 ps on the DN
       side (tt, slow, fast), and are never both open.
   * - T5
     - The hold switch's PMOS junction leaked 0.5 nA at 105 C, so C1 would
       drift about 90 mV in 10 ms of standby.
     - A CMOS T-switch whose middle node and C1-side PMOS well follow C1 in
       standby.
     - ``signoff sim signoff/solaf.toml hold --corner C --at temp=105``:
       39, 39 and 78 pA and 6.8, 6.3 and 14.8 mV in 10 ms (tt, slow,
       fast). The ``relock`` bench takes the droop from its own 10 ms run.
   * - T6
     - The whole-loop run ended while still settling and ran engaged from
       the start, so the change from bypassed to engaged was never run on
       transistors.
     - The ``settle`` bench starts bypassed from a phase step, a source
       standing in for LCK raises engage at cycle 100, and it runs 200
       cycles. The README says beside the whole-loop figure that its run
       is fixed-length.
     - ``settle`` bench at every corner (engage_hit_ps, phase_error_ps).
   * - T7
     - The bench arithmetic hid overshoot, missing edges, negative power and
       codes out of order.
     - Edges paired by reference cycle with slips counted, a signed
       correction, power held positive, overlap between adjacent codes in
       code order.
     - ``tests/test_measure.py`` and ``tests/test_drivers.py`` (every bench
       driver, and the outbuf deck's duty on 45, 50 and 55% waveforms).
   * - T8
     - The tuning bench read each band while the tank's bias still settled.
     - Two settling runs give the bias, and every reading starts from it.
     - ``tuning`` bench (settle_error_mhz -0.9, +0.4 and -5.3 MHz against
       its 30 ns run at tt, slow and fast).
   * - T9
     - The schematics had no wires.
     - Every leaf is drawn with the signal flow left to right, matched
       pairs mirrored, mirrors grouped and wires on the signal path. The
       counter reads in count order, one row for the divide by 3, one for
       the divide by 5 and one for the modulus control, with every TSPC
       flip-flop drawn alike. The prescaler's four CML latches sit in one
       row with their pairs mirrored and the clock rails wired under them.
       The adaptive section reads bias, buffer amplifier, output stage, RC
       pole and switches, with its two folded branches as mirrored columns.
     - ``xschem/*.sch``. Each redrawn netlist has the same sorted device
       lines as the one simulated before, and netgen matched the two
       uniquely (bias, sampler, adaptive, prescaler and counter).
   * - T10
     - The output buffer's 200 to 1 mirror spread its current from 3.5 to
       5.1 mA under mismatch.
     - Two mirror stages of large devices. Every block's standby current
       is in the datasheet, section 3.
     - ``signoff sim signoff/solaf.toml outbuf_mirror --samples 8``: 4.23
       to 4.41 mA from a fixed reference (-1.0 to +3.2%).
   * - V1
     - An NMOS-only hold switch has too little gate drive at slow.
     - The CMOS T-switch of T5.
     - ``hold`` bench: 223 Ohm at slow, 105 C over 0.28 to 0.86 V, under the
       340 Ohm (5% of R1); ``make filter-ac`` counts the switch.
   * - V2
     - Kvco spread over the lock window let the crossover fall under the
       bandwidth row.
     - Three varactor sections with spread gate bias; the model rows take
       the worst of both channels and both window ends.
     - ``tuning`` bench (kvco_ratio) and ``model`` bench. Not met: the
       ratio is 1.85 to 1.90 against 1.3, three attempts in
       ``doc/attempts/kvco_ratio_1.rst`` to ``kvco_ratio_3.rst``. Kvco came
       out near 200 MHz/V, so the pump runs at gain code 0 (300 uA).
   * - V3
     - A cascoded pump left UP out of saturation at the window's ends at
       slow.
     - Wide-swing cascodes sized for 0.35 V.
     - ``make check-cp_check CORNER=slow``: UP falls 3.1% from 0.6 to
       0.86 V, DN 3.4% from 0.6 to 0.3 V.
   * - V4
     - A steady half-count error a window never dropped LCK.
     - Loss of lock when the signed count errors of the last eight windows
       sum to two; a loss soon after engage counts toward the search
       restart.
     - ``logic`` bench case half_count_error.

4. Findings of the review of the drawn blocks
=============================================

A third review read the drawn PFD and pump, their extracted netlists, the
model, the bench drivers and the logic, and ran short block runs. A
reading of the plan with its fixes followed (X rows). The table below keeps
the rows that the drawn blocks, the trim and the CI budget answer.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The drawn pump's switch drivers were wired through a 64-net metal3
       channel (up to 93 fF a net), so at slow a coincident-edge pulse
       never moved the UP switches and the extracted pump netted -25 fC a
       cycle.
     - high
     - The pump is redrawn as a spine: the UP switch pair over the DN
       pair with out and dump as short straps, the cascodes in columns
       beside them, the last stages beside the switches, and the UP,
       trim and DN arrays in common centroid with dummies. Every device
       takes its width and finger count from the schematic netlist. Bias,
       dump amplifier and kit driver stages still share one bus, so the
       cell is 21,398 um2 with 2,287 fF of wiring against about 8,000 and
       400, gup carries 10.3 fF, and the dump paths do not swing at slow
       (``review_w1_pump_spine`` and ``review_x1_dump_drivers``).
     - ``signoff run signoff/cp.toml``: SIGNOFF PASS, UP-finger fault
       caught; driver nets 3.1 to 10.3 fF (``signoff extract``).
       ``make check-cp_check_drawn CORNER=tt|fast``: charge a cycle at
       coincident edges -3.68 and +0.03 fC against -5.86 and -0.70 fC for
       the schematic, no pair both open (least margin 2.07 ps, UP rise at
       fast); at slow the dump paths never swing and the schematic nets
       -25.6 fC (extracted -10.6).
   * - W2
     - The offset and spur rows ran on a pump schematic without wiring.
     - high
     - The pump's layout key is in ``signoff/solaf.toml`` beside the PFD's,
       so pfdcp, cycles, settle, model, relock and the whole-loop run
       simulate both extracted blocks.
     - Every row of ``signoff/solaf.toml`` in the clean-clone CI run of
       commit 6976bd8: offset after trim 7.9 to 14.6, 3.4 to 17.2 and 2.6
       to 11.3 ps at tt, slow and fast, spur -110.4, -113.7 and -100.0 dBc
       at worst, model against the settle run 2.0, 18.4 and 14.3%, and
       every other row met before still met. Only the five flow rows
       stand in ``signoff/pending``.
   * - W3
     - The sampler, a sense amplifier against a DC reference, decided
       about 14 ps off at slow, and the trim step of 10.8 to 14.8 ps a code
       let the kept code sit one large step past the reversal.
     - high
     - A symmetric arbiter: ref and div through matched transistor
       buffers into a cross-coupled NAND latch, a metastability filter,
       and a flop clocked about 1 ns after ref through an rppd-MIM delay,
       whose output the logic reads. The UP out-gate first stage is a
       nand2_2, so both UP switches are never open together at an UP edge,
       and the trim fingers are 9 um against 12.56 um for the fixed
       fingers, about 1.4% of the UP current a code. One code moves the
       offset by 7.1 to 14.3 ps on the extracted pump, over the 5 to 8 ps
       planned (``review_w3_trim_step``).
     - ``make check-sampler_check CORNER=tt|slow|fast``: decision point
       -0.43, -0.65 and -0.32 ps on the bit the logic reads, and
       ``signoff sim signoff/solaf.toml sampler --corner slow --samples 8``:
       -2.69 to +0.79 ps, sigma 1.29 ps (schematic). ``pfdcp`` bench in
       the clean-clone CI run of commit 6976bd8 (extracted PFD and pump, 8
       samples a corner): offset after trim at most 14.6, 17.2 and 11.3 ps,
       least codes to spare 4 (``doc/attempts/offset_trimmed_3.rst``).
   * - W4
     - The drawn PFD's reset overlap sat within 2% of both ends of 150 to
       300 ps, because gate delays spread 1.9 to 1 over the corners.
     - high
     - The reset delay is an rppd-MIM RC sensed by an inv_8, and each
       output takes its flop's Q_N through seven inverters, so the set path
       slows with the gates at slow.
     - ``signoff run signoff/pfd.toml`` in the clean-clone CI run
       (extracted): 219.3, 238.5 and 197.9 ps at tt, slow and fast, and
       189.6 to 264.3 ps over 8 mismatch samples at each corner (stretch
       row reset_overlap_mismatch, 180 to 270 ps).
   * - W11
     - Five wrong figure-pickers passed the tests, and the spur tests built
       their input from the inverse of the formula under test.
     - serious
     - The pickers of the pfdcp, settle and relock benches are small
       functions with tests of unequal values in both orders, and the spur
       is checked against the sideband of a synthesised FM carrier.
     - ``tests/test_pickers.py`` and ``tests/test_fm_spur.py``. Each of the
       five wrong pickers, planted by hand in a scratch copy, failed at
       least one test.
   * - W12
     - The pump's block bench fed an ideal 20 uA, and the whole-loop
       bench printed no drift over its last cycles.
     - medium
     - The pump's block bench takes its reference from the bias cell,
       whose schematic ``signoff/cp.toml`` includes. The loop bench prints
       last_drift_ps beside its error.
     - ``signoff run signoff/cp.toml``; ``loop`` bench.
   * - W13
     - The pump drew 569 uA in standby, its sources running into the dump
       node.
     - medium
     - Not built. A cut with the mirror and cascode gates held on MIM
       drooped in a long standby (failure 6.29), and a cut with the
       references running kicked the gates and slowed relock at slow to
       2885 ns (failure 6.30), so both were withdrawn and the sources still
       run into the dump node (``review_w13_standby``).
     - ``make check-cp_check_drawn``: 569, 585 and 573 uA at tt, slow and
       fast (extracted). ``signoff sim signoff/solaf.toml relock --corner
       slow --schematic`` with each cut: the pump still moving 150 ns after
       en, and 2885 ns.
   * - W14
     - The clean-clone CI took 126 minutes against CI's 120.
     - high
     - The plant's pulse pairs run on a 10 ps step ceiling (a quarter of
       their CPU), the band search runs only the codes near the channels,
       the whole-loop bench takes its lock point from the plant, the pfdcp
       trim runs a passing code once (X5), and the drawn blocks are signed
       off on one core each beside the synthesizer. Each bench's time-out
       follows its CPU time with every core busy. Inside a bench the runs
       that need nothing from each other run side by side, and every bench
       but the whole-loop one runs at niceness 5 (failure 4.11).
     - The clean-clone CI runs of commits 994eb18, a123c61, 6976bd8 and
       9d9e8fa took 72, 56, 64 and 59 minutes of wall time on 8 cores, the
       setup included, with the extracted pump in every loop bench (README,
       section 1, with the CPU of each bench). With the drawn pump and
       sampler that of commit a7add32 took 127 minutes, and that of commit
       aa74cab, with the benches' runs side by side, 110.
   * - X1
     - A dump gate derived from its out gate through an inverter breaks
       before it makes.
     - medium
     - Each switch gate has its own last stage, three stages from the PFD on
       the out and dump paths alike, skewed so that dump closes before out
       opens.
     - ``make check-cp_check_drawn``: both-open times -7.0 to -25.7 ps at
       tt and -2.1 to -17.6 ps at fast (extracted). At slow the dump paths
       do not swing within a coincident-edge pulse, so no both-open time
       is measured there (``review_x1_dump_drivers``). Five driver
       variants on the schematic with the drawn wiring did not swing them
       either (``doc/attempts/dump_drivers_1.rst``).
   * - X2
     - A NAND-latch arbiter holds its decision only while both inputs are
       high, so a flop clocked at the reference edge reads it while it
       resolves.
     - high
     - A flop clocked 0.79 to 1.38 ns after ref (fast to slow) captures the
       latch through a metastability filter and holds the bit for the
       cycle.
     - The sampler check deck measures the decision point on that flop's
       output as the logic's first synchroniser reads it.
   * - X4
     - Cascode gates parked at a rail come back slowly at a wake.
     - medium
     - The cascodes are not parked on a held copy of their bias, because
       the standby cut is withdrawn (``review_w13_standby``), so their gates
       never leave their bias. The logic raises cp_en four logic clocks
       (83 ns) before pfd_rstb (``rtl/solaf_sequencer.sv``, WAKE_HOLD).
     - ``make check-cp_check_drawn``: UP and DN within 1% of their current
       2.13 and 1.12 ns after en at tt, 2.79 and 9.48 ns at slow
       (extracted), inside the 83 ns. A wake with the logic is not
       simulated.
   * - X5
     - The fixes as first written cost more CPU than CI has.
     - high
     - In the pfdcp bench a code on the trim's way gets one run, whose
       charge gives its zero-charge offset, and the sampler's reads already
       made decide its sign there; only the start and kept codes are
       settled in full. The plant's pulse pairs run on a 10 ps step
       ceiling, the band search runs only the codes near the channels, and
       the loop bench takes its lock point from the plant.
     - ``tests/test_pfdcp.py`` (trim on a scripted pump keeps the
       sequencer's code with one run a passing code); CPU table in the
       README.

5. Findings at the corner crossings
===================================

The rows below come from block runs at the crossings of the supply and
temperature ranges and from a reading of the datasheet's pin loads.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - At slow and -40 C codes 10 to 15 did not start and the dividers
       miscounted.
     - high
     - Wider NMOS pair, faster mode control and counter flops.
     - ``codes`` bench rows at slow and -40 C.
   * - Y2
     - The logic's flops hung on div move the sampler's decision, so the
       trimmed offset reaches 36 ps.
     - medium
     - div drives at most 10 fF beyond the PFD and sampler.
     - Datasheet, sections 2 and 7.
