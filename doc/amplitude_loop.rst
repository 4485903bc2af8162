Amplitude loop stability
========================

The amplitude loop has one integrator, the OTA's output current into the tail
gates (vtail), and the tank's envelope as its second pole. The envelope follows
the core's conductance with a time constant of 2C/(kappa G), where kappa is the
core's compression at the held vtail, so the envelope pole moves with the
corner's kappa. The OTA's mirror and source nodes add a pole near 10 MHz, and
the loop's own output conductance puts the integrator's pole at a few tens of
kHz.

The loop bench (`make loop`) builds this loop gain from block runs of the
schematic cells at code 32 and the corner's temperature: the loop's output
current for each volt of amplitude, the core's conductance against vtail at its
balance, kappa from two drives 5 % apart at the held vtail, the capacitance on
vtail from a small-signal run, and the OTA's time constant from the settling of
its output current. The crossover and phase margin follow from that product.

============  =====  =============  =========  ==========  ===========  =========  ============
Corner        kappa  Envelope pole  C(vtail)   OTA tau     Loop gain    Crossover  Phase margin
============  =====  =============  =========  ==========  ===========  =========  ============
typ, 27 C     0.50   61 MHz         1.98 pF    14.9 ns     2.14 uA/V    0.67 MHz   86 degrees
slow, 0 C     0.33   37 MHz         1.96 pF    14.2 ns     2.22 uA/V    0.81 MHz   85 degrees
fast, 70 C    0.62   87 MHz         2.01 pF    17.3 ns     1.98 uA/V    0.54 MHz   87 degrees
============  =====  =============  =========  ==========  ===========  =========  ============

The crossover sits well below the envelope pole at every corner, so the loop
behaves as an integrator with about 85 degrees of phase margin. The plan aimed
for a crossover of 1 to 5 MHz. The loop stays near 0.5 to 0.8 MHz, because the
OTA's slew must stay near 0.3 V/us for the start-up overshoot. Start-up ends
within 1 us at the locked corners at code 32 and takes longest at ss, 1.14 V
and 70 C (see the datasheet). The osc bench's envelope overshoot after enable
is the loop's time-domain check (see the README).
