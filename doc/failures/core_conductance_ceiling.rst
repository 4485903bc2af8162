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

Fix
---

The fix belongs to the core. Its conductance must follow the loss with a
small change of vtail over 0 to 70 C, for example with less degeneration or
wider tails, so that its bias and susceptance stay nearly constant. After a
change, check the block-run table that the trim bench prints: the change per
10 mV of vtail at 70 C should stay close to the 27 C value, and the search
should land inside the code range. The fix is open.
