.. ------------------------------------------------------------------ dump_drivers_1.rst
.. Dump-switch drivers at slow, first set of variants

=====================================================
 Dump-switch drivers at slow, first set of variants
=====================================================

The review row X1 asks for the out and dump gates of each switch pair to
be driven by separate last stages of equal depth, skewed so that the dump
switch closes before the out switch opens. At slow the UP and DN dump
gates of the drawn pump do not swing on a coincident-edge pulse
(``doc/failures.rst``, 6.33).

The runs were scratch copies of the switch-timing transient of
``benches/cp_check.spice`` (coincident ref and div edges, third edge read,
a switch taken as off once its gate is within 0.35 V of its source node),
on the pump schematic with the extracted wiring of each driver net from
``build/extracted/cp.spice`` added as a capacitor to ground, and the PFD
schematic. The variants were made by editing the pump netlist; none was
committed. That stand-in reproduces the drawn pump at slow: gup peaks at
8 mV and gdnb falls only to 1.11 V, where the extracted pump gives 6 mV
and 1.02 V.

What the runs show at slow: up is 240 ps wide at the pump, and the out
path (nand2_2, inv_4, inv_8) takes 245 ps from up to gupb, whose low time
is 160 ps. upb is 170 ps wide and dips only to 0.15 to 0.19 V, because
the PFD hands it over an inverter later at the start and an inverter and
a gate earlier at the end. Every stage takes about 65 ps with edges of
about 100 ps, so a dump window nested inside the out window has under
100 ps to swing a 70 fF gate.

================================================  ==========  ==========  ===================================
Variant                                           gup, slow   gdnb, slow  Other corners
================================================  ==========  ==========  ===================================
As drawn (schematic and wiring)                   0.008 V     1.109 V     both-open at most -4.1 ps at fast
inv_2 then nand2_2 on upb; nand2_2 on dn          0.089 V     0.547 V     DN both-open +2.9 ps at tt
as above, last dump stages 1.7 times wider        0.073 V     0.378 V     DN both-open +10.1 ps at tt
last stage interlocked with the out gate          0.040 V     1.090 V     UP both-open +23.7 ps at fast
pass-gate copy of the out path's first stage      0.023 V     1.015 V     out gates lose their pulse at slow
every driver a size up, PFD outputs a size up     0.005 V     1.109 V     DN both-open +26.4 ps at tt
================================================  ==========  ==========  ===================================

None opens a dump switch at slow. The out path itself is at its limit
there: any load added to upon, uponb or dnon costs the out gates their
pulse. A fix has to shorten the out path or speed its stages without
loading the PFD's outputs, and give the dump path an input as wide as
up, which means the PFD's hand-over and the pump's drivers together.
The row stays in ``signoff/pending`` (``review_x1_dump_drivers``).
