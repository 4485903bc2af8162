Core stage compression against the drift's curvature and the wanted mode
=======================================================================

The first resize of the core (157 units, pair fingers 0.15/0.13 um, 200 ohm of
degeneration, tails of 0.3/1 um, a 600 ohm coupling gate resistor) met the
susceptance budget's change and put the search at code 43, but three other
figures were missed. One core stage compressed with a kappa of 0.57 at 0.4 V
(stage bench, typical corner), against the aim of 0.3 or less. The core's own
susceptance bent by 3.1 uS about the straight line from 0 to 70 C, against
2 uS. A start from the wrong mode (Q lagging I, vtail at its regulated value)
stayed in the wrong mode, so the phase row read -89.9 degrees in every osc
run at every corner.

Cause
-----

The least significant bit needs one pair finger of 0.15 um, so a core stage
holds at least 157 fingers, twice the pair of the plan's stage study. At the
same current the larger pair has more transconductance, so the loop settles at
about 0.96 mA a stage, where the signal current of 0.53 mA (peak) nearly
switches the pair. A 10 degree lag gave the wanted mode about 10 % more loop
gain than the other, which is less than the compression, so both modes held.

The knobs pull against each other. A longer pair or more degeneration lowers
kappa but bends the drift more, because the stage then sits nearer its
conductance ceiling, and the coupling arrays' larger gates weaken the coupling
current's share, which pushes the null above full scale. More lag makes the
wanted mode win and straightens the drift, but costs codes as well.

Attempts
--------

All figures are from the typical corner on the schematic: block runs of the
core (curvature), the stage bench (kappa), a 400 ns start of the whole circuit
from the wrong mode, and the search on the first-cut Tcl model fed by full
block runs (search code).

=============================================  =====  =========  ======  ==========
Core                                           kappa  Curvature  Search  Wrong mode
=============================================  =====  =========  ======  ==========
200 ohm, pair 0.15/0.13 um, 600 ohm rppd       0.57   3.1 uS     43      stays
200 ohm, pair 0.15/0.13 um, 1.35 kohm rppd     0.57   1.9 uS     55      stays
200 ohm, pair 0.15/0.13 um, 2 kohm rppd        0.57   1.9 uS     63      recovers
200 ohm, pair 0.15/0.26 um, 600 ohm rppd       0.29   5.1 uS     55      recovers
200 ohm, pair 0.15/0.13 um, 1.7 kohm rhigh     0.57   3.1 uS     51      recovers
230 ohm, pair 0.15/0.13 um, 1.35 kohm rppd     0.49   3.9 uS     48      recovers
=============================================  =====  =========  ======  ==========

The curvature is that of the own susceptance at code 43 with the amplitude held
at 0.404 V, except in the rows with a 2 kohm rppd, a 1.7 kohm rhigh and 230 ohm,
which give the total susceptance at code 32 under the loop. The search code of
the 1.35 kohm rppd row comes from block runs that still read the loop 30 ns
after the drive started (see the note on the loop's block runs). The search
code of the 2 kohm row is at full scale, and the 0.15/0.26 um pair reaches code
63 at the fast corner, so neither can be trimmed at every corner.

Fix
---

The core now has 230 ohm of degeneration and a 1.35 kohm rppd coupling gate
resistor. A start from the wrong mode recovers at the typical, slow and fast
corners, and the search lands at code 48 (typical) and 54 (fast). Kappa
(0.49) and the curvature (3.9 uS at code 32, typical) still miss their aims.
The drift rows are what the curvature budget protects, and their figures are
in the README. Note that the core's bend is opposite to the tank's own
parabola, so part of it cancels in the drift.
