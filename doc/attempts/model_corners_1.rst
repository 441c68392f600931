.. ------------------------------------------------------------------ model_corners_1.rst
.. Model against the settle run, first attempt

=============================================
 Model against the settle run, first attempt
=============================================

The settle bench ran the PFD, pump, sampler, filter and adaptive section on
transistors with a fitted phase accumulator, and the model took the pump's
UP and DN currents from DC sweeps of its output at gain code 1 (400 uA),
the reset overlap from a short transient, and the filter from the .ac fit.
``signoff sim signoff/solaf.toml settle --corner C`` on the schematic gave a
model_error_pct of 11.0% at tt, 31.1% at slow and 23.7% at fast, against
the specification's 20%.

At slow the transistor loop's error crossed zero at about cycle 23 and the
model's at about 16, and the transistors settled about 37 ps more positive
(+27 against -10 ps). The worst cycle was 18 (transistors +59 ps, model
-25 ps).
