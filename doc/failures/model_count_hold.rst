Held counts that moved after the hold closed
============================================

The first search of the trim logic on the model returned code 32 on the slow
corner's table, where a direct sweep of the same model puts the smallest slope
at code 26. The logic's first trial read 506,762 counts in the room gate and
506,281 in the warm gate at code 32, against 506,249.4 and 506,284.4 from the
model's own frequency at 27 and 37 C, so it kept bit 5.

Cause
-----

The model holds its cycle count on a node that relaxes to the count while
sample is high. With a time constant of 1 ps and steps of 0.1 to 10 ns, the
trapezoidal rule rang on each jump to a new count and left the held value
thousands of cycles off. With 5 ns the ringing was gone, but the second gate
of each pair still read 3 to 5 counts short, also with the temperature held
still: the trapezoidal rule carries the count's slope of the last step into
the first step after the hold closes, and that step's length differs from
one sample to the next.

Fix
---

- The hold tracks the count with a lag of 5 ns, which 100 ns of sample
  settle to a thousandth of a cycle.
- The search deck (benches/search_logic.sp) integrates with backward Euler
  steps (gear, maxord=1), which carry no slope across a step. Both gates then
  read the model's own counts within one: 506,250 and 506,285 on the slow
  corner's table, with the count's wrap inside the warm gate.
