Regulated amplitude followed vtail at the slow corner
=====================================================

With the resized core, the loop's regulated amplitude moved by 3.9 V for each
volt of vtail at the slow corner, against 0.23 V/V at the typical corner, and
the block runs' amplitude fell from 0.417 V at 0 C to 0.356 V at 70 C (slow
corner, code 32, block runs of the schematic cells). A DC run of the loop with
vtail held and no tank drive gave 4.3, 1.0, 0.34 and 0.19 uA into vtail at
0.35, 0.45, 0.55 and 0.65 V.

Cause
-----

Two parts of tnull_aac loaded vtail. The precharge follower still replicated
four tail fingers of the old core (0.15/1 um at 0.5 uA), so near the slow
corner's balance (0.56 to 0.62 V) it still carried a few hundred nA, and its
conductance outweighed the OTA's. The detector tap at 0.48 of vdd put the OTA's
common source only 0.71 to 0.78 V above ground, so the hold-side PMOS left
saturation above about 0.6 V of vtail.

Fix
---

The follower's stack now replicates nine tail fingers of 0.3/1 um at 0.22 uA,
and a 0.6/2 um device on the OTA mirror pulls the follower's gate down once the
mirror carries half the OTA tail, so the follower is off at every regulated
point. The taps moved to 0.62 and 0.766 of vdd (the 0.143 of vdd between them,
which sets the amplitude, is unchanged), which puts the OTA's common source
0.18 V above vtail = 0.7 V on the slow corner. The regulated amplitude now moves
by 0.035 V for each volt of vtail at every corner and temperature.

Two steps on the way made start-up slower. A release of 40 mirror units already
took about 1 uA of the follower's 2 uA stack at enable, because hold starts only
0.1 V below the replica, and start-up at the fast corner went from 1.34 to
1.47 us. With the taps raised but the OTA tail left at 0.35 uA, the last part of
the amplitude's rise was set by the loop's bandwidth, and start-up took 1.18 us
(slow) and 1.34 us (fast). The release was cut to eight units and the OTA tail
doubled to 0.7 uA, which brought start-up to 0.8 to 0.97 us with an overshoot
under 0.1 % (osc bench, schematic, with the first resized core).
