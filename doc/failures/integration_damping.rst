Oscillator damped by the integration method
===========================================

A run of both tanks and the core with a fixed tail voltage gave an amplitude of
101 mV instead of 477 mV when the maximum step was raised from 10 ps to 20 ps
with the second-order Gear method. The frequency moved by 0.7 %.

Cause
-----

The Gear method adds numerical loss to a high-Q resonator, and the loss grows
quickly with the step. At 21 steps a period it was comparable with the tank's own
loss, so the oscillator nearly stopped.

Fix
---

The configuration uses the trapezoidal method, which adds no loss. It only
lowers the simulated frequency by a known amount, which the oscillator bench
removes with f = tan(pi f' h)/(pi h). With that correction, runs at 10 ps and
20 ps give the same frequency within 40 ppm and the same amplitude within 0.1 %.
