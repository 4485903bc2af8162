Block runs of the loop read before the OTA settled
==================================================

The trim bench's block runs put the regulated amplitude at 0.436 V where the
whole circuit settled at 0.398 V (typical corner, code 32, first circuit). With
the resized core the same gap was 7 %: the block runs gave 0.4424 V at a vtail
of 0.4993 V, and a transistor point of the whole circuit started from that state
settled at 0.4132 V and 0.4918 V after 600 ns (typical corner, code 32, 27 C,
scratch runs of the trim bench's code).

Cause
-----

Each block run of the loop holds vtail with a source and reads the loop's output
current 30 ns after the tank drive starts. The hold node settles within a few
nanoseconds, but the OTA's mirror and source nodes run at 0.18 uA a side and
settle with a time constant of about 18 ns. The same run at 0.4424 V read
-1.3 nA after 32 ns and -54.9 nA after 150 ns. At a loop gain of 1.42 uA for
each volt of amplitude, the unsettled current moved the loop's plane by about
7 % of the amplitude.

A common-mode second harmonic at the tank nodes, which the four single-ended
detectors would see, was ruled out. The whole circuit carries 0.55 mV of it
on each node, and 1.5 mV of differential third harmonic, both too small to
move the detectors' peaks by more than 0.5 %.

Fix
---

The loop's block runs now settle for 120 ns before the current is read. A
transistor point started from the new block runs settled at 0.4054 V against
0.4046 V on the block runs' plane, 0.2 % apart (typical corner, code 45,
27 C, 500 ns). The trim bench prints this comparison for every point as
point_*_plane_error_pct.
