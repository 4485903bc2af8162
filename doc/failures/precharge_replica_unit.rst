Precharge replica of the old tail unit
======================================

With the tail fingers changed from 0.3/1 um to 0.4/0.75 um, the first osc run
of the compact core at the typical corner overshot its envelope by 21.5 %,
against the specification's 20 % and 0.07 % on the first drawing (recorded
run on the first compact drawing).

Cause
-----

The amplitude loop's precharge lifts vtail to where a replica of nine core
tail fingers carries 0.22 uA each. The replica was still drawn as 0.3/1 um
fingers, so the precharge level no longer followed the core's tails: at that
vtail the new tails, with 1.6 times the W/L, carried more current than the
release expects, and the envelope overshot.

Fix
---

The replica is nine fingers of the new unit (3.6/0.75 um), and the benches'
own copies of the tail (the osc bench's saturation copy and the ratio and
stage benches' references) follow it too. The osc bench then gave 0.05 %,
10.3 % and 0.09 % of overshoot at the typical, slow and fast corners (recorded
runs on the second drawing).
