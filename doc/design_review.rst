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
     - Logic bench cases, not built yet (pending ``review_r1_trim_start``).
   * - R2
     - A 70 MHz bank step against a 105 MHz band span leaves no third of
       overlap at low gain, and a plain binary search can land outside the
       reach of the tuning range.
     - high
     - A 45 MHz bank step, a binary search over 512 reference cycles, then
       the found code and its neighbour compared over 1024 cycles, and a
       preset switch to mid-swing on the filter.
     - ``tuning`` bench at every corner (band_overlap and the band edges);
       the search cases of the logic bench are not built yet (pending
       ``review_r2_search``).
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
       the whole network. The model rows at every corner are not built yet.
   * - R4
     - A channel change kept the old band code, so the oscillator could not
       reach 5.952 GHz and LCK never returned.
     - high
     - A band and a trim code for each channel, both loaded on a channel
       write, and a band search restarted after four windows out of lock.
     - Logic bench case, not built yet (pending ``review_r4_channel``).
   * - R5
     - In lock the div edge sits at the window's closing reference edge, so
       an exact binary count reads 255, 256 or 257 at random.
     - medium
     - Gray-coded div counter through two flops, a count within one is a
       match, loss of lock at two or more.
     - Logic bench case, not built yet (pending ``review_r5_aperture``).
   * - R6
     - Icp and Kvco spreads budgeted one at a time allow the crossover to
       fall under 1.2 MHz and the ten-cycle correction to 14%.
     - high
     - The product Icp times Kvco is budgeted at both lock points, Kvco is
       held within 1.3 to 1 over the middle of the swing, and the pump has a
       2-bit gain input.
     - Model rows and the cycles bench at every corner, not built yet
       (pending ``review_r6_gain``).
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
     - Logic bench case, not built yet (pending ``review_s1_trim_valid``).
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
     - relock bench and logic case, not built yet (pending
       ``review_s3_pfd_reset``).
   * - S4
     - Offset and spur measured only at mid-swing, where the pump matches
       best, pass while a lock voltage that the band search allows leaves
       the UP source 0.28 V of headroom.
     - medium
     - The pfdcp bench runs at the lowest and highest lock voltages that
       the band search allows at each corner, trims at each and reports the
       worst offset and spur.
     - pfdcp bench, not built yet (pending ``review_s4_lock_voltage``).
