Amplitude loop rang at 70 C
===========================

With the first revision of tnull_aac, which regulated to about 0.25 V at
70 C, the trim bench's transistor point at 70 C (typical corner, code 0) did
not settle within 900 ns. Its frequency swung by about ±25 ppm with a period
of about 320 ns, and each half period was about 0.68 of the one before, so
two consecutive 40 ns windows never agreed within 2 ppm. The amplitude swung
between 0.23 V and 0.28 V while vtail moved by only 5 mV. The points at 0 C
and 27 C settled in 160 ns and 220 ns.

The current revision, which regulates to about 0.37 V at 70 C, settles the
same point in 180 ns.

Cause
-----

At 70 C the core is close to its conductance ceiling (see the note on the
frequency rising with temperature), so its conductance changes little with
its amplitude. The tank's envelope then integrates with little loss, and
together with the OTA, which integrates on the vtail node, the loop has two
integrators and little damping. The ringing corresponds to a damping factor
of about 0.12, or a phase margin near 12 degrees.

Fix
---

The loop was revised. Because the cause in the core remains, keep an eye on
the settling residuals that the trim bench prints for the 70 C point at the
slow and fast corners. If the ringing returns, the core needs more headroom
at 70 C, or the loop needs a zero that gives it 60 degrees of phase margin.
