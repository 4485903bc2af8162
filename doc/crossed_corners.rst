Crossed corners
===============

The locked corners pair the slow process with 0 C and the fast process with
70 C. The specification's ranges allow the other crossings as well, so the
benches were run at them with `make crossed`, outside CI. The first runs were
each block's shortest bench:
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
README).

All crossings on the second drawing
-----------------------------------

`make crossed` now runs the trim, osc, loop, aac and stage benches at each
crossing. The recorded runs below ran them side by side on the second drawing
(`signoff sim benches/crossed.toml` with the crossing's corner and settings):
the osc, loop, aac and stage benches at ss, 1.14 V, 70 C, at ff, 1.14 V, 70 C
and at tt with res/cap wcs; the loop, aac and stage benches at ff, 1.26 V, 0 C
and at tt with res/cap bcs, whose osc runs are the two above; and the trim
bench at those two. The trim bench was not run at the other three crossings.

=============================  ======  =======  =======  =======  =========  ======
Crossing                       Stage   HD3      Loop     vtail    Crossover  Phase
                               kappa            balance                      margin
=============================  ======  =======  =======  =======  =========  ======
ss, 1.14 V, 70 C               0.151   -32 dB   371 mV   0.551 V  0.99 MHz   80 deg
ff, 1.26 V, 0 C                0.603   -20 dB   397 mV   0.358 V  0.94 MHz   85 deg
ff, 1.14 V, 70 C               0.429   -24 dB   356 mV   0.375 V  0.62 MHz   86 deg
tt, 1.2 V, 27 C, res/cap wcs   0.253   -28 dB   393 mV   0.460 V  1.02 MHz   83 deg
tt, 1.2 V, 27 C, res/cap bcs   0.545   -21 dB   376 mV   0.434 V  0.75 MHz   86 deg
=============================  ======  =======  =======  =======  =========  ======

The whole oscillator at code 32 (osc bench):

=============================  ========  =========  =========  =======  =======  ===========
Crossing                       Start-up  Overshoot  Amplitude  Current  Tail     Phase from
                                                    I and Q             margin   enable and
                                                                                 wrong mode
=============================  ========  =========  =========  =======  =======  ===========
ss, 1.14 V, 70 C               1,483 ns  32.7 %     367, 365   4.30 mA  67 mV    89.55, 90.13
ff, 1.14 V, 70 C               973 ns    0.14 %     356, 354   2.34 mA  371 mV   90.14, 90.22
tt, 1.2 V, 27 C, res/cap wcs   850 ns    23.2 %     391, 389   3.21 mA  268 mV   90.12, 90.34
=============================  ========  =========  =========  =======  =======  ===========

The loop balances within the amplitude rows at every crossing and keeps 80
degrees of phase margin or more, and the three crossings above recover from the
wrong mode at code 32. Two figures miss the specification's limits at the
crossings where the core is most linear: the envelope overshoots by 32.7 % at
ss, 1.14 V, 70 C and by 23.2 % at tt with res/cap wcs, against 20 %. Both are
listed in signoff/pending, as is the locked slow corner's overshoot, which
runs of the whole macro with finer steps show above 20 % as well.

The trim bench searches a part at room temperature and starts it from the
wrong mode at its searched code and the crossing's temperature:

- ff, 1.26 V, 0 C: code 52, as at the fast corner, whose part it is. The start
  from the wrong mode at code 52 and 0 C stays in it (-90.32 degrees), so a
  trimmed fast part started in the wrong mode when cold keeps it; this stays in
  signoff/pending.
- tt, res/cap bcs: code 52, drift -130.5 and -126.3 ppm at 0 and 70 C, the
  model within 20.0 ppm of the transistors; the start from the wrong mode at
  code 52 reaches the wanted mode (89.92 degrees), where code 32 did not.

