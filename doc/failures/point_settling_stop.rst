Transistor point stopped before its amplitude settled
=====================================================

With the tank buffers in tnull_osc, `signoff sim signoff/tnull_osc.toml trim
--corner typ` failed its own acceptance: the point at 0 C stopped at 680 ns
with 2.52e-4 V of amplitude still to settle, which at 39.7 ppm for each
percent of amplitude bounds the frequency within 2.58 ppm against the bench's
2 ppm. The points at 27 and 70 C met it (0.58 and 0.37 ppm).

Cause
-----

Each point stops inside ngspice once two checks in a row, 20 ns apart, find
the frequency and the envelope settled. The envelope there is a peak-to-peak
measure on 5 ps steps, and its estimate of the amplitude still to come jumped
between 0.8 and 12 ppm from one check to the next in that run. Two checks
in a row under 1 ppm were a chance, and the Fourier amplitudes that the bench
reads afterwards gave 2.58 ppm.

Fix
---

A point now stops after three checks in a row agree. The rule is the same for
the trim, push and quad benches, and a point runs at least 20 ns longer.
