.. ------------------------------------------------------------------ kvco_ratio_2.rst
.. Oscillator gain spread, second attempt

==========================================
 Oscillator gain spread, second attempt
==========================================

A third, upper section was added (40 um, gate at 0.9 of vdd) with a coupling
capacitor of half its varactor's maximum, so that its gates swing less and
can sit higher. The same ten-point run of band 7 at typical (schematic)
gave 145 to 237 MHz/V up to 0.65 V and 46 MHz/V around 0.8 V, a spread of
about 5 over 0.38 to 0.78 V. The upper gates reached 1.32 V at typical at
the top of the swing, where the varactor's low capacitance raises the
coupling ratio, so the section had to come down further.
