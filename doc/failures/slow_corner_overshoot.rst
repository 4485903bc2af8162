Envelope overshoot at the slow corner
=====================================

With an OTA tail of 0.7 uA the oscillator bench gave an envelope overshoot of 17 %
at the typical corner but 30.4 % at the slow corner, against a limit of 20 %.

Cause
-----

At the slow corner the tail gates need a higher voltage, and the OTA slews them
at 0.38 V/us instead of 0.28 V/us across the start-up window. vtail passed its
regulated value further before the envelope had grown.

Fix
---

The OTA tail was lowered to 0.45 uA, which gave 20.1 % at the slow corner, and
then to 0.35 uA. With 0.35 uA the oscillator bench gives 9.2 %, 12.5 % and 0.1 %
of overshoot at the typical, slow and fast corners, and 90 % of the amplitude
0.81, 0.92 and 0.88 us after enable (schematic).
