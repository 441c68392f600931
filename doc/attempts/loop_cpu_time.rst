.. ------------------------------------------------------------------ loop_cpu_time.rst
.. CPU time of the whole-loop run

=============================
 CPU time of the whole loop
=============================

The whole-loop run holds 373 transistors (the plan counted about 300) and
takes about 185,000 time points for 0.65 us at 50 steps per oscillator
cycle. A 4 ns profile of the loop deck at typical (ngspice ``rusage all``,
one thread, machine lightly loaded) gave 3.3 Newton iterations per time
point and 90 % of the time in device evaluation, about 9 us per PSP device
and iteration. The options below were tried on that same 4 ns profile.

.. list-table::
   :header-rows: 1

   * - Change
     - Transient time
     - Note
   * - none
     - 20.7 s
     - 4091 iterations, 1236 time points (machine loaded)
   * - ``.option klu``
     - 20.1 s
     - factor time halves, but it is 8 % of the total
   * - ``.option bypass=1``
     - 24.2 s
     - the PSP devices are evaluated every iteration all the same
   * - ``.option reltol=3e-3``
     - 19.5 s
     - 7 % fewer iterations; not kept, because it loosens every node
   * - ``.option vntol=1e-5 abstol=1e-10``
     - 21.7 s
     - no gain

None of these reaches the 30 minutes aimed at. What is left is fewer
devices (the two kit flip-flops of the PFD hold 68, the counter 79) or
fewer steps per cycle, which the project keeps at 50 for the oscillator's
frequency.
