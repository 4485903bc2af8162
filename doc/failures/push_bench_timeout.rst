Push bench given up in CI
=========================

The CI run on revision f99b05d ended with the supply pushing not measured:
signoff gave up the push bench after its 40 minutes. The same bench, run alone
at the typical corner, gave 331.4 ppm in about 24 minutes.

Cause
-----

In CI every bench starts together. The push bench's two transistor points ran
beside the trim benches, the osc decks and the quad bench's samples, which now
cost 10 to 14 CPU-minutes each against 6.6 to 8.6 on the first drawing, so
the points ran past 40 minutes of wall time. The fast corner's trim bench took
57 of its 60 minutes in the same run.

Fix
---

The push bench has 60 minutes and the trim bench 75 before signoff gives them
up; the benches' work, counted in steps and samples, is unchanged. The quad
bench's cost per sample was cut next (see "Quadrature samples that simulated
the core at ground"), and the CI run on revision a0cba27 measured the pushing
(331.3 ppm) in 3,225 s of wall time.
