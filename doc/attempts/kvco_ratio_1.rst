.. ------------------------------------------------------------------ kvco_ratio_1.rst
.. Oscillator gain spread, first attempt

=========================================
 Oscillator gain spread, first attempt
=========================================

The single varactor pair (gates at 1.08 V) was split into two sections per
side, 16 um each, with their gates at 0.345 and 0.74 of vdd and coupling
capacitors of five times the varactor's maximum. Ten points of band 7 from
0.15 to 1.05 V were run at typical, 3 ns each, on the schematic, with the
tank started at its common mode.

The slope held between 138 and 152 MHz/V from 0.15 to 0.55 V, then fell to
115, 78 and 32 MHz/V around 0.6, 0.7 and 0.8 V. Over 0.38 to 0.78 V the
largest over the smallest slope is about 4.7. The upper section cannot be
biased higher, because its gate, with 0.27 V of swing on it, would pass
1.32 V at the fast corner.
