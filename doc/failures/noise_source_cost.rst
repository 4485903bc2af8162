Tank noise source slowed the oscillator bench fourfold
=====================================================

The first oscillator bench drew its tank noise from a random current source with a
new sample every 20 ps. A run of 0.5 us from enable took 9 minutes of CPU.

Cause
-----

Every new sample of the source is a breakpoint. The simulator shortens the step
and restarts the integration at each one, so a sample on every step cost four
Newton solutions for each accepted point.

Fix
---

The source now holds each sample for 200 ps. Its level is sized from the noise
run so that its density at 2.4 GHz, 2 sigma^2 T sinc^2(f T), equals the tank's
thermal current noise. The run costs 1.45 times a run without the source.

Later change
------------

Held for 200 ps, the source still cuts the step: after each breakpoint
ngspice restarts with one backward-Euler step of a tenth of the step, then 4,
8 and 16 ps, so the osc bench takes 228,822 steps where its 20 ps grid needs
176,000. The kickback bench, which reads only a frequency difference after
start-up, now drives its tanks with a band of tones (benches/tank_tones.sp),
which set no breakpoints. The osc bench keeps the random source, because its
start-up overshoot is not resolved on a plain 20 ps grid (see "Start-up
overshoot and the time step").
