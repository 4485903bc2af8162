Core stage compressed at the regulated amplitude
================================================

The first core stages had 300 ohm of degeneration. The stage bench at the typical
corner showed that a core stage gives the tank's loss conductance (1.32 mS) at
0.4 V only at a tail of 1.03 mA, where its compression is 0.45 and its third
harmonic is at -17 dB. The limit set for the design is a compression of 0.3.

Cause
-----

With light degeneration the stage's small-signal conductance is far above the
tank's loss at the planned tail current. The amplitude loop then lowers the tail
until the pair starts to switch, and the stage limits the amplitude instead of
the loop.

Fix
---

The degeneration was raised to 400 ohm for the core (126 kohm divided by the
units of each stage). The stage now balances the tank at 1.36 mA with a
compression of 0.13 at the typical corner, 0.22 at the slow corner and 0.07 at
the fast corner (stage bench, schematic).

On the second drawing the core's degeneration is 245 ohm for each stage, set
with the coupling's lag and the null codes (see "Core stage compression against
the drift's curvature and the wanted mode"), and the stage bench gives a
compression of 0.408, 0.378 and 0.432 at the typical, slow and fast corners
(recorded runs on the extracted core), above the aim of 0.3; the row stays in
signoff/pending.
