.. ------------------------------------------------------------------ model_corners_2.rst
.. Model against the settle run, second attempt

==============================================
 Model against the settle run, second attempt
==============================================

With Kvco near 200 MHz/V, the pump was moved to gain code 0 (300 uA) in the
benches and in the logic's reset value, and the model took its currents at
that code. ``signoff sim signoff/solaf.toml settle --corner C --out
build/lead/settle_C`` on the schematic gave a model_error_pct of 8.6% at
tt, 25.2% at slow and 17.3% at fast. The settled errors were 10.1, 21.3 and
3.4 ps on transistors against 10.8, 13.3 and 6.8 ps in the model, so the gap
at slow is still a slower transistor loop that settles more positive. The
pump's charge for each PFD pulse, against its DC current times the pulse
width, is the next suspect.
