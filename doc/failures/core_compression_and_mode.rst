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

The core now has 245 ohm of rhigh degeneration, whose resistance falls as the
tank's loss rises, and a 1.6 kohm rppd coupling gate resistor. In the CI run the
search lands at code 50, 37 and 54 (typical, slow, fast), the drift rows are met
at the typical and slow corners, and a start from the wrong mode recovers at the
typical and slow corners. Kappa is 0.45 (typical) and the own susceptance bends
by 1.1 uS (typical) and 4.0 uS (slow), so the kappa aim and the slow corner's
curvature budget are still missed.

Wrong mode at the fast corner
-----------------------------

At the fast corner (ff, 1.26 V, 70 C, rhigh at bcs) the osc bench's start from
the wrong mode at code 32 stays in it (-90.0 degrees). The wanted mode wins a
start only when the lag's in-phase share of the coupling, about m sin(theta),
exceeds a quarter of the stages' compression. At code 32 (m = 0.2) and kappa
near 0.5 that needs a lag of about 40 degrees, which moves the fast corner's
null above full scale. The attempts, each a start of the whole circuit from the
wrong mode at code 32 with vtail at the fast corner's regulated 0.437 V, run
for 500 ns, with the stage bench's kappa at the fast corner and the search on
block runs (schematic):

=============================================  ==========  ===========  ===========
Core                                           Fast kappa  Wrong mode   Search code
=============================================  ==========  ===========  ===========
245 ohm rhigh, 1.6 kohm rppd (CI run)          0.45        stays        54 at fast
245 ohm rhigh, 1.8 kohm rppd                   0.45        stays        56 at fast
250 ohm rhigh, 1.7 kohm rppd                   0.44        stays        55 at fast
255 ohm rhigh, 1.6 kohm rppd                   0.42        stays        53 at fast
300 ohm rhigh, 1.35 kohm rppd                  0.32        not run      0 at slow
330 ohm rhigh, 1.35 kohm rppd                  0.26        not run      0 at slow
400 ohm rhigh, 1.35 kohm rppd                  0.14        not run      0 at slow
300 ohm rhigh, 0.5/1 um tails                  0.32        not run      14 at slow
=============================================  ==========  ===========  ===========

A stage linear enough for the fast corner (300 ohm and more) runs near its
ceiling at the slow corner at 70 C, where the rhigh is at wcs and the mobility
low. Its susceptance then falls with temperature faster than the coupling can
correct, and the slow corner's null leaves the code range (model drift of +310
to +690 ppm at the search's code). Wider tails do not help, because the
ceiling is the degeneration's, not the tail's. The fast corner's wrong-mode run
therefore stays in signoff/pending with its best figure, -89.997 degrees. A
core whose least significant bit does not force a 157-finger pair, or a mode
selection that does not trade against the null, would be needed to close it.
