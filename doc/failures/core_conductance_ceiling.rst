Frequency rises with temperature at every code
==============================================

The trim bench at the typical corner (schematic cells) finds that the
frequency rises from 27 C to 37 C at every code, so the search returns code 0
and the drift cannot be trimmed. The whole circuit at code 0 changes by
+30 ppm at 0 C and by +1,097 ppm at 70 C against 27 C, which misses the
±200 ppm limit. The model predicts +45 ppm and +1,145 ppm, so the block runs
carry the effect.

Cause
-----

The tank's parallel loss rises by 16 % from 27 C to 70 C. The degenerated
core stages are close to their conductance ceiling there, so the amplitude
loop must raise vtail a long way to follow the loss. The block runs at code 0
show it. The fourth column is the change of the core's conductance for 10 mV
more vtail, as a share of the tank's loss.

===========  =========  =================  =========  ================
Temperature  vtail (V)  Core current (mA)  Per 10 mV  Susceptance (mS)
===========  =========  =================  =========  ================
0 C          0.500      2.12               3.9 %      1.18
27 C         0.540      2.82               2.1 %      1.16
70 C         0.695      5.62               0.8 %      1.08
===========  =========  =================  =========  ================

The core's capacitive susceptance falls by 7 % as its bias moves, which
raises the frequency by about 3,000 ppm at 70 C, twice the tank's own fall
of about 1,500 ppm. Because a larger coupling ratio makes the frequency rise
faster, the null would need a negative code.

The same block runs show the susceptance falling by about 0.3 mS for every mS
that the conductance rises, which is a phase lead of about 17 degrees in the
degenerated stage. The capacitance at the split sources (the pair's gate-source
capacitance and the drains of the 315 tail fingers) against the 400 ohm
degeneration gives that lead.

At code 0 the coupling is off, so the two tanks are not locked, and the quad
bench stops with no figure.

Fix
---

The fix belongs to the core. Its conductance must follow the loss with a
small change of vtail over 0 to 70 C, for example with less degeneration or
wider tails, so that its bias and susceptance stay nearly constant. After a
change, check the block-run table that the trim bench prints: the change per
10 mV of vtail at 70 C should stay close to the 27 C value, and the search
should land inside the code range.

One attempt put a 400 ohm rppd in series with each gate of the core pairs, to
cancel the lead with a defined lag. The core's susceptance then stayed within
1 % from 0 C to 37 C and the search moved to code 33, but the gate network's
loss raised the core current at 27 C from 2.9 mA to 5.7 mA and at 70 C the
core no longer reached the tank's loss (trim bench, typical corner, block
runs). The attempt was taken back.

The core was then resized. Each stage now has 157 units of 0.15/0.13 um pair
fingers and 0.3/1 um tail fingers, 245 ohm of rhigh degeneration (its
resistance falls as the tank's loss rises), no series switch, and a 1.6 kohm
coupling gate resistor (see the note "Core stage compression against the drift's curvature and the wanted mode"). In the
trim bench of the CI run the search lands at code 50, 37 and 54 (typical, slow,
fast), the core's own susceptance changes by +24.1, -10.1 and +34.8 uS from 0
to 70 C, and at 70 C the core's conductance follows vtail with 0.67, 0.57 and
0.76 of its sensitivity at 27 C (block runs of the schematic cells).
