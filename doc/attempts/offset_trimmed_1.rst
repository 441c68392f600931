.. ------------------------------------------------------------------ offset_trimmed_1.rst
.. Static offset after trim, first attempt

==========================================
 Static offset after trim, first attempt
==========================================

The first pfdcp bench trimmed the schematic pump against the extracted PFD
with the first sampler, a sense amplifier that compared div, delayed by a
buffer and 12 fF, with a DC reference. The trim step was one 12 um by 1 um
finger of the UP source (about 2% of its current), and the logic keeps the
code at which it first sees the sampler's majority sign reverse.

In the clean-clone CI run of commit 3809267 the offset after trim over 8
mismatch samples was 3.4 to 27.1 ps at tt, 11.4 to 44.4 ps at slow and 5.0
to 18.5 ps at fast (``pfdcp`` bench, extracted PFD, pump schematic), against
the specification's 25 ps. Before trim it was 15.8 to 39.0, 21.6 to 39.8
and 11.7 to 39.0 ps.

The sampler's majority sign reversed 20 to 40 ps toward div late in the
failing samples, so the trim walked past the zero, and one code moved the
offset by 10.8 to 14.8 ps, so the kept code, one step past the reversal,
added up to a whole step (``doc/failures.rst``, 6.22).
