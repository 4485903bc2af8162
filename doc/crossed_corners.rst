Crossed corners
===============

The locked corners pair the slow process with 0 C and the fast process with
70 C. The specification's ranges allow the other crossings as well, so each
block's shortest bench was run once at them with `make crossed`, outside CI:
the stage bench (one core stage at the tail current that balances the tank's
loss), the aac bench (the amplitude loop's balance with the core and tanks as
its load) and the loop bench (the loop gain from block runs). The whole
oscillator was run at the fast process and 0 C, the crossing where the core
compresses most. The table and the first osc runs are from the schematic cells,
before the core was drawn.

=============================  ==========  =======  ============  =========  =========  ============
Crossing                       Stage       HD3      Loop balance  vtail      Crossover  Phase margin
                               kappa                amplitude
=============================  ==========  =======  ============  =========  =========  ============
ss, 1.14 V, 70 C               0.17        -31 dB   370 mV        0.623 V    0.83 MHz   82 degrees
ff, 1.26 V, 0 C                0.66        -19 dB   428 mV        0.414 V    0.83 MHz   86 degrees
ff, 1.14 V, 70 C               0.45        -23 dB   376 mV        0.445 V    0.53 MHz   87 degrees
tt, 1.2 V, 27 C, res/cap wcs   0.29        -27 dB   396 mV        0.510 V    0.88 MHz   84 degrees
tt, 1.2 V, 27 C, res/cap bcs   0.59        -20 dB   403 mV        0.492 V    0.65 MHz   87 degrees
=============================  ==========  =======  ============  =========  =========  ============

The loop balances within the amplitude rows (340 to 460 mV) at every crossing,
and the loop keeps more than 80 degrees of phase margin.

The osc bench at ff, 1.26 V and 0 C started in 592 ns with 1 % of overshoot, ran
at 2.519 GHz and drew 1.94 mA, with 474 mV of tail margin. Two of its figures
miss. A start from the wrong mode stayed in the wrong mode (-90.2 degrees), and
the envelope was still 1.03 % from its end at 3 us, so the bench gave no
amplitude. The core stage compresses most at this crossing (kappa 0.66), where
the fast process and the cold rhigh meet, and the coupling's lag, which is set
for the locked fast corner, no longer gives the wanted mode enough gain over
the other. A 400 ns start of the whole circuit from the wrong mode at code 32,
with typical transistors and the bcs resistors and capacitors, stayed in the
wrong mode as well (-90.0 degrees), where the stage's kappa is 0.59. More lag
would move the locked fast corner's null above code 56. Both cases are listed
in signoff/pending.

Extracted core
--------------

The two osc runs were repeated on the extracted core with the amplitude loop's
reference sink (`signoff sim benches/crossed.toml osc` at the fast corner with
temp=0 and at passive_bcs, recorded runs on revision c63c510). Both start from
enable into the wanted mode (87.3 degrees) and settle within 0.1 %, at 397.1
and 374.7 mV (tank I) in 793 and 1,093 ns. A start from the wrong mode still
stays in it (-95.0 and -94.3 degrees), so both cases stay in signoff/pending.

Second drawing
--------------

The two osc runs were repeated on the second drawing of the core
(`signoff sim benches/crossed.toml osc` at the fast corner with temp=0 and at
passive_bcs, recorded runs). Both start from enable into the wanted mode (89.8
and 89.5 degrees) in 502 and 711 ns and settle at 401.1 and 378.8 mV (tank I),
with 0.09 and 0.11 % of overshoot. A start from the wrong mode at code 32 still
stays in it (-90.9 and -90.7 degrees), so both cases stay in signoff/pending.
At the locked corners the trim bench starts the whole circuit from the wrong
mode at each corner's own searched code, and those starts recover (see the
README). The block benches at the crossings and the osc bench at the other
three crossings were not rerun on the second drawing.

