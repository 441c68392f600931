.. ------------------------------------------------------------------ offset_trimmed_3.rst
.. Static offset after trim, third attempt

==========================================
 Static offset after trim, third attempt
==========================================

Three changes went into the pump. The UP out-gate first stage became a
nand2_2, so both UP switches are never open together at an UP edge, which
had moved the offset at code 8 by 23 to 25 ps over the lock window at tt.
The trim fingers became 9 um against 12.56 um for the fixed fingers, so a
code is about 1.4% of the UP current with the current at code 8 unchanged.
The pump was redrawn as a spine, its driver nets 3.1 to 10.3 fF against up
to 19.2 fF before.

On the schematic (``signoff sim signoff/solaf.toml pfdcp --schematic``, 2
samples a corner) one code moved the offset by 4.8 to 7.2 ps at tt and
fast and 1.2 to 8.8 ps at slow, and the offset at code 8 moved 8.6 to
19.7 ps between the lowest and highest lock voltage, where it had moved 23
to 25 ps at tt.

In the clean-clone CI run of commit 6976bd8 (``pfdcp`` bench, extracted PFD
and pump, 8 mismatch samples a corner) the offset after trim was 7.9 to
14.6 ps at tt, 3.4 to 17.2 ps at slow and 2.6 to 11.3 ps at fast, against
the specification's 25 ps, and before trim 10.5 to 29.8, 13.5 to 32.6 and
13.8 to 30.5 ps. One code moved the offset by 7.9 to 13.8, 7.1 to 14.3 and
8.5 to 10.8 ps, the kept codes lay between 4 and 11, and every sample kept
four codes or more to spare. The row is met at every corner. The step is
still over the 5 to 8 ps a code of the plan, because the dump amplifiers'
error and the slow dump paths add to it (``doc/failures.rst``, 6.32 and
6.33).
