Divider misses at the slow and fast corners
===========================================

The first cut of tnull_div counts exactly and reads quad_ok right at the
typical corner at 0 and 70 C. The div bench, run at every corner on it,
finds two misses:

- At the slow corner at 2.6 GHz, with the tanks at 0.2 V differential peak,
  gates of exactly 200 cycles count +1 and -1 at 0 C and -2 and -2 at 70 C.
  At 2.2 GHz every gate counts exactly.
- At the fast corner at 70 C, quad_ok reads low with Q leading I by 30 and by
  150 degrees. It reads right at 90 degrees and in every lagging case.

Cause
-----

Not found yet. The gates of the div bench open and close at the same phase
of tank I, so a retiming latency that is the same at both ends cannot give a
count error; a latency that differs between run's rising and falling edge by
more than the period left over at 2.6 GHz, or a cycle that the CML stage
misses at 0.21 V of buffer swing, can. The samplers' master latches track for
half a cycle, and at the fast corner and 70 C their decision moves past 30
degrees of the clock's crossing.

Fix
---

Open, and listed in signoff/pending. The next steps are a phase sweep of
run's edges at the slow corner at 2.6 GHz, which tells the two causes apart,
and a shorter tracking time or a faster regeneration in the samplers.
