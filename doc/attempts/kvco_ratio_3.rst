.. ------------------------------------------------------------------ kvco_ratio_3.rst
.. Oscillator gain spread, third attempt

=========================================
 Oscillator gain spread, third attempt
=========================================

The built design has three sections per side: 80 um with its gate at 0.88
of vdd and a coupling capacitor of a quarter of its maximum, 16 um at 0.74
and 10 um at 0.42 with couplings of five times. The tuning bench defines
the lock window from the measured bands and prints the spread of the slope
inside it. The figures below are from the tuning bench on the schematic,
one run a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Largest over smallest slope
     - Slope at the preset
   * - tt
     - 0.413 to 0.719 V
     - 1.90
     - 199 MHz/V
   * - slow
     - 0.381 to 0.704 V
     - 1.88
     - 212 MHz/V
   * - fast
     - 0.435 to 0.750 V
     - 1.85
     - 176 MHz/V

The window is centred on the preset, the middle of the buffer's swing (0.58
V at typical). Every section's step in capacitance lies below about 0.7 V,
because a gate biased higher would pass 1.32 V with its swing at the fast
corner, so the slope falls beyond 0.7 V at every corner. The upper section
is sized so that a band still reaches half a bank step plus the count
resolution above its preset frequency at slow, which lifts the slope at
the centre to about 200 MHz/V.

A preset near 0.45 V would put the window over 0.25 to 0.65 V, where the
first attempt's two sections alone held 138 to 152 MHz/V.
