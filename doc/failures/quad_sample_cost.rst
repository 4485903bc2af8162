Quadrature samples that simulated the core at ground
====================================================

On the second drawing each sample of the quad bench cost 10 to 14 minutes in
the CI run on revision f99b05d, against 6.6 to 8.6 on the first drawing, and
the run took 4,507 s of wall time against 2,085 s before the core was drawn.

Cause
-----

A mismatch sample draws its numbers in the order in which the cells are
placed, so every block run of a sample placed all the cells of the top level,
those it does not simulate with their ports at ground, to draw the same
numbers as the whole circuit. The core came before the amplitude loop in the
top level, so each of the sample's eight runs of the loop also carried the
whole extracted core at ground: its devices are evaluated at every one of the
run's 12,246 steps, although nothing moves in them. One such run, taken from
a sample of the quad bench and run alone, took 36 s with the core at ground
and 10 s without it. The compact core's extracted netlist holds more devices
and nodes than the first drawing's, which is why the cost rose with it.

Fix
---

- The top level places the amplitude loop and its bias first, then the tanks
  and the core.
- A block run places at ground only the cells that come before its last live
  one, since a cell placed after it draws after it (test instances-3). The
  runs of the loop now hold the loop and bias alone, and the core's runs the
  tanks at ground before the core, as before.
- The quad bench's transient runs 200 ns instead of 400 ns: its phase settles
  within the first 40 ns window from the block runs' state (a sample held its
  phase within 0.002 degree from 40 to 400 ns), and the lock check still reads
  the last two windows.

A run of two samples (`signoff sim signoff/tnull_osc.toml quad --corner typ
--samples 2 -j 2`, with the 400 ns transient) took 6.8 CPU-minutes a sample
after the change, and the 70 samples of a recorded run of `make decomposition`
(200 ns transients, seven runs side by side on eight cores) took 4.6 to 5.9
CPU-minutes each, a median of 5.3. The order of the top level changes which device draws which
number at a seed, so the samples' errors differ from the earlier runs' at the
same seeds.

The CI run on revision a0cba27 took 3,225 s of wall time. Its quad samples took
3.3 to 6.8 minutes each beside the other benches, and its longest bench was the
fast corner's trim bench, 49.1 minutes from the run's start.
