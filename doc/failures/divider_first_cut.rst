Divider misses at the slow and fast corners
===========================================

The first cut of tnull_div counted exactly and read quad_ok right at the
typical corner at 0 and 70 C. The div bench, run at every corner on it,
found two misses:

- At the slow corner at 2.6 GHz, with the tanks at 0.2 V differential peak,
  gates of exactly 200 cycles counted +1 and -1 at 0 C and -2 and -2 at 70 C.
  At 2.2 GHz every gate counted exactly.
- At the fast corner at 70 C, quad_ok read low with Q leading I by 30 and by
  150 degrees. It read right at 90 degrees and in every lagging case.

Count at the slow corner
------------------------

The waveforms of the 2.6 GHz gates at the slow corner (div deck cut to its
2.6 GHz transient, prescaler nodes saved) show two causes, both in the
timing of the master gate.

- When run rises, the retiming latch and the freeze inverter release the
  master about 100 ps into its tracking phase instead of while it holds. The
  master then flips only part way, and the CML stage's first half period is
  300 ps instead of 385 ps. At 70 C the CML to CMOS stage turned that pulse
  into a 110 ps runt of 0.8 V on pre0, which the first static stage missed,
  so pre[3:0] lost two counts.
- At 0 C the gate's closing edge reaches the master late enough that one more
  half period passes (201 edges of the CML output in the first gate), and in
  the second gate, which starts in the other state of the CML stage, the
  first short half period is lost in the converter (199 edges of pre0).

Attempts, each run as the div deck's two transients at the slow corner at 0
and 70 C, and at the fast corner at 70 C and the typical corner at 0 C:

1. First cut (above).
2. Freeze inverter two and three times wider, to release the master sooner.
   Twice as wide left -2 and -2 at 70 C. Three times as wide counted exactly
   at the slow corner but gave -1 and -1 at the typical corner at 2.6 GHz and
   +1 at the slow corner at 2.2 GHz, so it was not kept.
3. CML to CMOS stage at twice the current (120 uA) and its inverters twice as
   wide, so that a short first half period reaches pre0 whole. This is the
   design now. At 70 C every gate counts exactly; at 0 C the gates still count
   +1 and -1. The same with the freeze inverter twice as wide gave 0 and 0 at
   0 C but -1 and -1 at 70 C.

The count at the slow corner and 0 C stays in signoff/pending. The next step
is a master gate whose timing does not depend on where run's edge falls in
the clock cycle: retime run in a master-slave pair, so that go changes only
at the start of the master's hold phase, and drive the steal device from a
stage fast enough to settle within that half period at ss.

quad_ok at the fast corner and 70 C
-----------------------------------

A deck that turns Q's phase against I slowly (1 degree a ns, from -60 to 240
degrees) shows where each sampler and quad_ok switch. Both samplers decide
within 16 degrees of their clock's crossing at every corner, so the samplers
were not at fault. At the fast corner and 70 C, though, their outputs swing
only 50 to 60 mV at 30 degrees (260 to 300 mV at the typical corner), and the
comparator's 0.3/4 um pairs, in strong inversion, needed about 100 mV to
steer the sense node. quad_ok rose only at 52 and 61 degrees of lead (2.2 and
2.6 GHz) and fell at 153 and 146 degrees.

Fix: comparator pairs of 1/1 um, near weak inversion. On the same sweep
quad_ok rises at 25 and 29 degrees at the fast corner and 70 C and at 8 to 10
degrees at the typical and slow corners. A stronger slave latch (0.6/0.5 um)
doubled the samplers' swing but gave them enough hysteresis to hold quad_ok
high to 201 degrees at the typical corner, so it was not kept. The div bench
then read quad_ok right in every phase at every corner at 0 and 70 C.
