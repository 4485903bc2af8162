Start-up overshoot and the time step
====================================

Driving the osc bench's tanks with a band of tones instead of the random
source took its steps from 228,822 to 176,040 a corner, but the envelope
overshoot after enable rose from 0.12 to 8.8 % at the typical corner and
from 9.4 to 50.8 % at the slow corner, against the specification's 20 %.

Cause
-----

The overshoot is not resolved on a 20 ps grid. The deck was cut to the first
1.4 us from enable at the slow corner and run with smaller steps. The
envelope's peak over its final value was:

=======================  ======  ======  ======
Tank noise               20 ps   10 ps   5 ps
=======================  ======  ======  ======
band of tones            51 %    14 %    8.5 %
random, held 200 ps      9.4 %           12 %
=======================  ======  ======  ======

The peak detector conducts only near the tank's peaks, about 20 steps a
cycle at 20 ps, and during the fast growth of the start-up it reads the
amplitude low, so the loop lets the tanks overshoot. The random source's
restarts at every breakpoint put short steps in each 200 ps, which happens
to bring the 20 ps run close to the 5 ps one at the slow corner.

Fix
---

The osc bench keeps the random source at 20 ps, the bench that the
recorded figures come from. A bench that resolves the start-up needs steps
of 5 ps or less while the tanks grow, about four times the steps of that
part of the run, and is listed in signoff/pending (osc_startup_step).
