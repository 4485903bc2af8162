Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case,
and the plan was fixed before the circuits were drawn up. A second set of cases,
found later by reading the plan and the specification, is listed after it.
The last column names the bench and corner that covers each finding and the
figure it gave. Figures come from the schematic (first-cut transistors, no
layout) unless the row says otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tank nodes peak at vdd + 0.2 V, so a detector coupled in DC holds its
       hold node above any replica taken from a divider of vdd, and the loop never
       lets the oscillator start.
     - blocker
     - The detector gates are AC-coupled onto a tap of an rppd string from vdd,
       and the replica sits on a higher tap of the same string.
     - aac bench at every corner: the loop balances at 398.9, 378.6 and
       421.5 mV (typ, slow, fast). Amplitude rows in the osc bench: 398.1,
       370.1 and 417.5 mV.
   * - R2
     - A plain pair at 0.2 V overdrive switches fully at 0.28 V and compresses by
       40 % at 0.4 V.
     - blocker
     - Split tails with rppd degeneration between the sources, 126 kohm divided
       by the units of each stage.
     - stage bench at every corner, at the tail current that balances the
       tank's loss: compression 0.13, 0.22 and 0.07, third harmonic -31.9,
       -28.2 and -36.1 dB (typ, slow, fast).
   * - R3
     - With hard-limiting stages the quadrature error from MIM and tail mismatch
       is 2.3 degrees or more, against 1.5 degrees.
     - serious
     - Linear stages, single-ended MIMs of 1,056 um2 each, tail fingers of
       0.15/1 um, and a coupling lag that raises the null m.
     - quad bench, 20 samples at typ. The first mismatch run (2 samples)
       gave no figure, because the search returned code 0, where the tanks
       are not coupled. The row is in the pending list.
   * - R4
     - Once the stages compress more than the wanted mode's 4 % gain advantage,
       both quadrature modes are stable and the noise seed picks one.
     - serious
     - Linear stages and a gate resistor of 1.35 kohm into each coupling array,
       which lags the coupling current.
     - osc bench at every corner, second run from a forced wrong mode
       (vtail at its regulated value, Q lagging I for 15 ns): 89.9 degrees
       at all three corners, against 90.1, 89.5 and 90.2 from enable.
   * - R5
     - With nearly square currents the harmonic frequency shift has a slope of
       -1.75 to -3.1 ppm/K, which a model fed by sinusoidal block runs misses.
     - blocker
     - Linear stages, and the first-cut model carries the harmonic shift from the
       harmonic currents of its block runs.
     - trim bench at every corner: the model follows the transistors
       within 48.6 ppm at typ (code 0) and 135.8 ppm at fast (code 45); at
       slow the core reaches no balance at 70 C. The harmonic shift is
       carried from the block runs' harmonic currents. The model row is in
       the pending list.
   * - R6
     - The CI run cost 360 to 710 CPU-minutes, and one trim run passed the
       30-minute limit of a single run.
     - blocker
     - Transistor points start near their settled state, every bench prints its
       time steps, and the oscillator bench holds each tank noise sample for
       200 ps so that it does not cut every step.
     - Every bench prints its steps. osc: 228,830 steps a corner, about
       20 CPU-minutes. trim: 415,592 steps, 15.9 CPU-minutes at typ. push:
       276,005 steps, 9.8 CPU-minutes. quad: about 80,000 steps and 4.2
       CPU-minutes a sample. The wall time of the whole run is recorded by
       .ci/run.
   * - R7
     - A frequency window read while the amplitude still settles is up to about
       110 ppm off.
     - serious
     - Each transistor point is accepted only when two consecutive windows agree
       within 2 ppm, and prints its settling residual.
     - trim bench at typ: residuals of -1.70, +1.22 and -1.70 ppm at 0,
       27 and 70 C. push bench: +0.51 and +1.67 ppm. The run with the step
       halved is not made yet and is in the pending list.
   * - R8
     - The OTA slews vtail across the start-up window faster than the oscillation
       can grow, so the envelope overshoots by 40 to 75 %.
     - serious
     - The OTA's output current sets a slew of about 3 V/us or less on the tail
       gates.
     - osc bench at every corner: overshoot 9.2, 12.5 and 0.1 %, 90 % of
       the amplitude 814, 920 and 881 ns after enable (typ, slow, fast).
       aac bench: vtail slews at 0.17, 0.26 and 0.15 V/us.
   * - R9
     - The plan called m = 0.206 the crossing, where 2 r C omega gives 0.202, and
       the search's vertex at 32 C misses the stretch row for about a third of
       null positions.
     - minor
     - The table was corrected. The search keeps the 10 C warming and the
       smallest slope, and the stretch rows are printed as they fall.
     - trim bench: model_drift_max_ppm and model_drift_min_ppm are
       printed as stretch rows at every corner.
   * - R10
     - Pulling the hold node low while en is low lets each DC-coupled detector
       conduct from vdd in idle.
     - minor
     - In idle the string, the bias and vtail are off and no device conducts
       from vdd.
     - osc bench, transient before enable: idle current 0.016, 0.0002
       and 1.08 uA (typ, slow, fast).
   * - R11
     - A 24-bit count wraps every 7 ms, and a subtraction in the wrong width
       would pass every bench.
     - minor
     - Count differences are taken modulo 2^24.
     - The Tcl search takes count differences modulo 2^24 and its own
       tests (tests/search.test) start the count near the wrap. The logic
       bench case is not built yet.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The drift rows are judged on the schematic core while the specification
       asks for the extracted core. Layout capacitance at the degenerated sources
       and coupling gates moves the null by codes that the search would not see.
     - serious
     - Not built yet. When the core is drawn, the trim bench must take the
       extracted core for its block runs and for its transistor points at every
       corner.
     - Both drift rows stay in the pending list until then.
   * - S2
     - A run from enable of exactly 2 us cannot report a start-up time above
       2 us, because an envelope that is still rising is taken as final.
     - serious
     - The oscillator bench runs 3 us from enable and takes the regulated
       amplitude from its last 20 ns window. It gives no amplitude unless that
       window agrees within 1 % with the one before it and with the one 0.5 us
       earlier, so the amplitude rows fail unmeasured while the envelope
       still moves.
     - osc bench at every corner: settle_pct 0.09, 0.05 and 0.15 %,
       start-up 814, 920 and 881 ns.
