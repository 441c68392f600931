.. ------------------------------------------------------------------ offset_trimmed_2.rst
.. Static offset after trim, second attempt

===========================================
 Static offset after trim, second attempt
===========================================

The sampler became a symmetric arbiter: ref and div through matched
transistor buffers into a cross-coupled NAND latch, a metastability filter,
and a kit flop clocked about 1 ns after ref through an rppd-MIM delay, whose
output the logic reads. Its decision point on that bit is -0.43, -0.65 and
-0.32 ps at tt, slow and fast, and -2.69 to +0.79 ps over 8 mismatch
samples at slow (``make check-sampler_check`` and ``signoff sim
signoff/solaf.toml sampler --samples 8``, schematic). The PFD's reset delay
became an rppd-MIM RC, and the drawn pump, with its drivers beside the
switches, went into the bench. The trim step was left at about 1.85% a
code.

In the clean-clone CI run of commit 994eb18 (``pfdcp`` bench, extracted PFD
and pump, 8 mismatch samples a corner) the offset after trim was 6.9 to
22.2 ps at tt, 4.5 to 25.2 ps at slow and 7.0 to 14.6 ps at fast, against the
specification's 25 ps, and before trim 28.5 to 42.5, 22.0 to 42.9 and
26.5 to 43.3 ps. No sample ended at an end code, and every one kept four
codes or more to spare.

The sampler's error is gone, so what is left is the step itself. The logic
keeps the code at which it sees the reversal, so the offset after trim lies
anywhere within one step of zero, and one code moves the offset by 15 to
25 ps at slow (sample 2 went from -25.9 ps at code 8 to +25.2 ps at code 5).
The next attempt is the finer step that the plan asks for, 5 to 8 ps of
offset a code, with the range still holding every sample.
