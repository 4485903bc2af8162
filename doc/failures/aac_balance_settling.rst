Amplitude loop balance read before the detector settled
=======================================================

The first amplitude loop testbench read the detector error 25 ns after the drive
started and 28 ns after enable. It printed a balance amplitude of 378 mV at the
typical corner, while the settled error gave 329 mV with the same circuit.

Cause
-----

Each detector gate is fed from its tap through a 47 kohm resistor and carries the
38 fF coupling capacitor, and the four gates share the tap of the reference string.
With a 240 kohm string the tap adds about 60 kohm, so the gates settle with a time
constant near 13 ns after enable and after every change of amplitude. The hold
capacitor of 0.3 pF with a 2 uA bleed added a 6 ns pole of its own. The error was
still moving by several millivolts when it was read.

Fix
---

The string was lowered to 60 kohm (20 uA), the hold capacitor to 0.15 pF and the
bleed raised to 4 uA, which brings both time constants near 5 ns and 1.5 ns. The
testbench now enables the loop 24 ns before the drive starts, holds the first
amplitude for 17.5 ns and the second for 12.5 ns, and takes the error over the
last six periods of each. A run with each amplitude held for 30 ns agrees with it
within about 1 mV of error, which is about 3 mV of amplitude.
