CI time of the searches in co-simulation
========================================

The CI run on 73acf9d took 5,384 s of wall time, against 2,861 s on
revision c17ed5a, once every bench took its code from the trim logic's search
on the model. The fast corner's trim bench took about 80 of its 90 minutes.

Cause
-----

- A search is 104,000 periods of the 20 MHz bench clock. ngspice cuts its step
  at each corner of the clock's pulse, so each period takes 22 to 24 steps,
  2.3 to 2.8 million in a search, and d_cosim adds about 20 us of CPU time and
  its thread handshake to every step: about 2.2 CPU-minutes a search, plus
  system time. A run holds 32 searches, 20 of them in the quad bench.
- The block runs at eight codes instead of three, held to a tighter balance
  (see "Bit weights from loosely balanced runs"), and their checks of the
  loop's plane.

Fix so far
----------

- Codes whose vtails lie within 15 mV share one check of the loop's plane (10
  checks became 4 in the slow corner's search bench).
- The final comparison uses gates of 8,800 periods, not 17,600.
- The logic bench runs its three cases side by side, and the search bench runs
  at the typical corner only.

The model solves its frequency with eight secant steps instead of sixty
halvings. A search ran at about 99 us a step with the halvings and 64 us with
the secant steps, in recorded runs that also differed in the hold and in the
number of threads, so that share is not measured alone.
The co-simulation's own cost is not cut yet: clock edges of 5 and 12.5 ns
took only 18 and 26 % of the steps off a clock-only deck.
