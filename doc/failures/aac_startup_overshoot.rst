Envelope overshoot of 100 % at start-up
=======================================

The first complete loop (OTA tail of 6 uA, about 1.6 V/us on vtail across the
start-up window) was run with the whole oscillator at the typical corner from
enable, with seeded tank noise. The envelope rose to 786 mV and settled at 393 mV,
an overshoot of 100 %. vtail reached 0.62 V against its regulated 0.52 V.

Cause
-----

Drive-power runs of the core and tanks give the start-up window at the typical
corner. The small-signal threshold is at vtail = 0.474 V and a 0.4 V amplitude is
held at 0.514 V, so the window is only 40 mV wide. Above the threshold the
envelope grows at about 1.3 per ns for every volt of excess vtail, so it needs
more than 100 ns to grow from the noise floor (0.3 mV) to 0.4 V. At 1.6 V/us vtail
runs far past the window before the detector sees any amplitude, and the OTA then
needs tens of nanoseconds to pull it back.

Fix
---

The OTA tail was lowered to 0.7 uA, which slews vtail at 0.25 to 0.38 V/us across
0.45 to 0.55 V. A source follower, biased from a stack that holds a replica of four
core tail fingers at 0.5 uA each, lifts vtail to about 100 mV below the threshold
within tens of ns. The follower carries only 0.4 uA at that level, and its current
falls by a factor e for every 40 mV above it, so it draws a few nA at the
regulated point. The OTA mirror uses 0.3/8 um devices, whose gate voltage is close
to vtail, because the 1/2 um mirror of the first try left 8 mV of systematic
offset (376 mV instead of 400 mV) at the lower tail current.

The same run at the typical corner then gave an overshoot of 17 % (473 mV peak) and
90 % of the amplitude 619 ns after enable. The margin to the 20 % limit is small.
The slow corner slews vtail faster (0.38 V/us), and the fast corner starts from a
lower precharge level, so both remain to be checked in the whole-oscillator
testbench.
