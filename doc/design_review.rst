Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case,
and the plan was fixed before the circuits were drawn up. A second set of cases,
found later by reading the plan and the specification, is listed after it.
A review of the first circuit and a review of the revised plan followed, and
their findings are listed next. The last column names the bench and corner that
covers each finding and the figure it gave. The rows S1 and D1 give the
extracted core's figures from the CI run of `make test` on revision c63c510, and
G3 those of the CI run on revision 57fd170. The other rows give the schematic
core's figures from the CI run of revision 7b479c4, before the core was drawn,
unless the row names a recorded run. A last set of findings, on the drawn core,
follows them.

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
     - aac bench at every corner (recorded run): the loop balances at 398.6,
       378.7 and 420.8 mV (typ, slow, fast). Amplitude rows in the osc bench:
       397.2, 374.3 and 418.9 mV.
   * - R2
     - A plain pair at 0.2 V overdrive switches fully at 0.28 V and compresses by
       40 % at 0.4 V.
     - blocker
     - Split tails with rhigh degeneration between the sources, 38.5 kohm
       divided by the units of each stage.
     - stage bench at every corner (recorded run), at the tail current that
       balances the tank's loss: compression 0.45, 0.43 and 0.45, third
       harmonic -23.1, -23.7 and -22.9 dB (typ, slow, fast). The aim of 0.3
       is not met (see F1 and the pending list).
   * - R3
     - With hard-limiting stages the quadrature error from MIM and tail mismatch
       is 2.3 degrees or more, against 1.5 degrees.
     - serious
     - Linear stages, single-ended MIMs of 1,116 um2 each, tail fingers of
       0.3/1 um, and a coupling lag that raises the null m.
     - quad bench, 20 samples at typ, each trimmed on its own mismatch:
       sigma 0.64 degrees.
   * - R4
     - Once the stages compress more than the wanted mode's 4 % gain advantage,
       both quadrature modes are stable and the noise seed picks one.
     - serious
     - Linear stages and a gate resistor of 1.6 kohm into each coupling array,
       which lags the coupling current.
     - osc bench at every corner, second run from a forced wrong mode
       (vtail at its regulated value, Q lagging I for 15 ns): 90.0 and 90.1
       degrees at typ and slow, -90.0 degrees at fast (not met, in the
       pending list with its attempts), against 90.8, 90.4 and 90.7 from
       enable.
   * - R5
     - With nearly square currents the harmonic frequency shift has a slope of
       -1.75 to -3.1 ppm/K, which a model fed by sinusoidal block runs misses.
     - blocker
     - Linear stages, and the Verilog-A model carries the harmonic shift
       from the harmonic currents of its block runs, odd ones into the
       differential and even ones into the common-mode impedance of the tank.
     - trim bench at every corner: model_error_ppm, with its parts printed
       (see "Oscillator model and trim search").
   * - R6
     - The CI run cost 360 to 710 CPU-minutes, and one trim run passed the
       30-minute limit of a single run.
     - blocker
     - Transistor points start near their settled state, every bench prints its
       time steps, and the oscillator bench holds each tank noise sample for
       200 ps so that it does not cut every step.
     - Every bench prints its steps. osc: about 228,800 steps a corner, about
       20 CPU-minutes. trim: 28.6, 21.3 and 31.8 CPU-minutes (typ, slow,
       fast). push: 20.6 CPU-minutes. quad: about 150,000 steps and 5.6 to
       7.3 CPU-minutes a sample. CI took 2,085 s of wall time on eight
       cores.
   * - R7
     - A frequency window read while the amplitude still settles is up to about
       110 ppm off.
     - serious
     - Each transistor point is accepted only when two consecutive windows agree
       within 2 ppm and the amplitude still to settle leaves under 2 ppm (G5),
       and prints both.
     - trim bench at every corner: residuals within 0.36 ppm, amplitude
       bounds within 1.07 ppm. Recorded run with the points' step halved to
       2.5 ps (`make halving`, typ): the drift moved by 0.4 and 0.7 ppm.
   * - R8
     - The OTA slews vtail across the start-up window faster than the oscillation
       can grow, so the envelope overshoots by 40 to 75 %.
     - serious
     - The OTA's output current sets a slew of about 3 V/us or less on the tail
       gates.
     - osc bench at every corner: overshoot 0.09, 5.1 and 0.58 %, 90 % of
       the amplitude 774, 752 and 992 ns after enable (typ, slow, fast).
       aac bench (recorded run): vtail slews at 0.28, 0.29 and 0.25 V/us.
   * - R9
     - The plan called m = 0.206 the crossing, where 2 r C omega gives 0.202, and
       the search's vertex at 32 C misses the stretch row for about a third of
       null positions.
     - minor
     - The table was corrected. The trim logic keeps the 10 C warming and
       the smallest slope, and the stretch rows are printed as they fall.
     - trim bench: model_drift_max_ppm and model_drift_min_ppm are
       printed as stretch rows at every corner.
   * - R10
     - Pulling the hold node low while en is low lets each DC-coupled detector
       conduct from vdd in idle.
     - minor
     - In idle the string, the bias and vtail are off and no device conducts
       from vdd.
     - osc bench, transient before enable: idle current 0.069, 0.002 and
       2.74 uA (typ, slow, fast). The fast corner's figure is the
       subthreshold leakage of the core tails at 70 C with vtail at ground.
   * - R11
     - A 24-bit count wraps every 7 ms, and a subtraction in the wrong width
       would pass every bench.
     - minor
     - The trim logic takes every gate difference in 24 bits.
     - logic bench: two of its three cases start the count so that the wrap
       falls inside the first warm gate; the planted fault count_width
       (the difference in 25 bits) fails both (recorded run on a patched
       copy: codes 32 against 25 and 52).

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
     - The core is drawn (layout/tnull_core.tcl), and every bench of the whole
       oscillator, the trim bench's block runs among them, simulates its
       extracted netlist with each device's fingers merged. See the notes
       "Drawn core with heavy source, drain and gate lines" and "Search refined
       near its code on the drawn core".
     - trim bench on the extracted core: searched codes 32, 10 and 43 (typ,
       slow, fast) against 50, 37 and 54 on the schematic core; drift -67.0 and
       -144.7 ppm (typ), -133.7 and +97.0 ppm (slow), -165.4 and -137.7 ppm
       (fast) at 0 and 70 C. On the extracted core the quadrature error's
       sigma (2.27 degrees) misses its row, which is in the pending list, and
       the supply pushing needed the fix of D1.
   * - S2
     - A run from enable of exactly 2 us cannot report a start-up time above
       2 us, because an envelope that is still rising is taken as final.
     - serious
     - The oscillator bench runs 3 us from enable and takes the regulated
       amplitude from its last 20 ns window. It gives no amplitude unless that
       window agrees within 1 % with the one before it and with the one 0.5 us
       earlier, so the amplitude rows fail unmeasured while the envelope
       still moves.
     - osc bench at every corner: settle_pct 0.03, 0.04 and 0.38 %,
       start-up 774, 752 and 992 ns.
   * - S3
     - The osc bench's 20 ps step hides the slow corner's start-up overshoot,
       which exceeds 20 % at finer steps.
     - serious
     - The documents give that overshoot as missed.
     - Not covered; listed as osc_startup_step in signoff/pending.

Findings on the first circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The core's susceptance fell as the loop raised vtail, so the frequency
       rose with temperature at every code, the search returned code 0 and the
       drift reached +1,097 ppm at 70 C (typ).
     - blocker
     - Core stages of 157 units (pair fingers 0.15/0.13 um, tail fingers
       0.3/1 um, no series switch), 245 ohm of rhigh degeneration whose
       resistance falls as the tank's loss rises, coupling bits switched at
       their tail gates, and a 1.6 kohm coupling gate resistor.
     - trim bench's block runs at the searched code: codes 50, 37 and 54
       (typ, slow, fast); the core's own susceptance changes by +24.1,
       -10.1 and +34.8 uS from 0 to 70 C and bends by 1.14, 3.97 and
       -0.14 uS. The slow corner's curvature misses the budget of 2 uS and
       is in the pending list. Drift rows met at every corner.
   * - F2
     - At 70 C the loop ran out of range: vtail reached 0.69 V and the
       amplitude fell 12.7 % below the loop's plane (typ, code 0).
     - serious
     - Same as F1.
     - trim bench: at 70 C the core's conductance follows vtail with 0.67,
       0.57 and 0.76 of its sensitivity at 27 C; the balances at the searched
       code are checked against the loop's plane and redone where they miss
       it by more than 0.5 %.
   * - F3
     - The block runs' loop balanced at 0.436 V where the whole circuit
       settled at 0.398 V.
     - serious
     - The cause was the loop's block runs, read 30 ns after the drive
       started while the OTA's mirror and source nodes settle with about
       18 ns for each factor of e; they now settle for 120 ns. The
       common-mode second harmonic at the tank nodes was measured at
       0.55 mV and ruled out.
     - trim bench: each point's amplitude against the block runs' plane,
       -0.61 to +0.01 % at every corner. Recorded osc runs at the searched
       code 50 at 0, 27 and 70 C (typ) settled at 401.4, 397.4 and
       389.9 mV against the points' 400.6, 397.0 and 389.8 mV, and moved by
       -12 and -75 ppm from 27 C against the points' -27.7 and -75.5 ppm.
       The osc bench reads its frequency over 100 ns at 20 ps steps and
       prints it to about 4 ppm.
   * - F4
     - The quad bench searched each sample's code on block runs that drew
       other mismatch numbers than the sample's transient.
     - serious
     - Every block run of the quad bench places all cells of the top level in
       its order, the cells not driven tied to ground, so that it draws the
       same numbers as the transient.
     - quad bench: the threshold shift of the core I tail reads the same in
       a block run and in the transient of every sample; sigma 0.64 degrees
       over 20 samples.
   * - F5
     - The crossed corners (fast and cold, for example) were run by no bench.
     - serious
     - Each block's shortest bench was run at the crossings, and the whole
       oscillator at ff, 1.26 V and 0 C.
     - Recorded runs (`make crossed`, see "Crossed corners" in doc/): the
       loop balances within 370 to 428 mV at every crossing. A start from
       the wrong mode stays in it at ff, 1.26 V, 0 C and at tt with bcs
       resistors and capacitors, which is in the pending list.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The study's 12 um pair cannot carry a one-unit least significant bit,
       and a 0.15 x 0.25 um tail mismatches the code 31 to 32 step by 0.6 to
       0.8 LSB.
     - serious
     - 157 units with 0.15/0.13 um pair fingers, sized with the arrays
       attached; tail fingers of 0.3/1 um.
     - step bench, 20 samples at typ (a stretch row of the project's own):
       the step from code 31 to 32 has a sigma of 0.54 LSB, just over the aim
       of 0.5 LSB, which the susceptance budget kept from more tail area.
   * - G2
     - The study's tail margin left out the core's series switch and the
       larger swing at 0.46 V.
     - serious
     - The core stages lost their series switch; each coupling bit is
       switched at its tail gates by a transmission gate.
     - osc bench: tail margin over the model's saturation voltage of 293,
       156 and 411 mV (typ, slow, fast). trim bench at the slow corner's
       70 C point: 19.1 mV at 0.36 V of amplitude, against the aim of 50 mV
       at 0.46 V, which is in the pending list.
   * - G3
     - The drawn core's locked row compares DC tail currents, which extraction
       of capacitance alone never changes.
     - serious
     - The ratio deck (benches/ratio.sp) also prints the fundamental coupling
       admittance of each array. The core's configuration holds the I and Q
       arrays to within 0.5 % and 0.5 degree of each other at code 63 and at
       the typical corner's searched code, and the coupling's lag behind its
       drive to 3 to 10 degrees, around the 5.8 to 7.0 degrees that the
       schematic core was designed with. The planted layout fault (the shield
       over the bits' source lines drawn without its mirror in the Q half) is
       aimed at those rows.
     - ratio deck on the extracted core at every corner: m 0.401, 0.401 and
       0.401 (typ, slow, fast); the arrays differ by -0.14 to -0.16 % and
       -0.03 to -0.04 degree; lag 6.6, 6.0 and 6.6 degrees. With the planted
       fault the arrays part by 0.63 and 0.75 degree at the searched code
       (typ, slow).
   * - G4
     - The envelope's time constant is 2Q/(omega kappa), not 2Q/omega, so the
       envelope pole falls as the stages grow more linear.
     - minor
     - The loop bench builds the loop gain with the envelope pole at each
       corner's kappa.
     - Recorded loop runs (`make loop`, see "Amplitude loop stability" in
       doc/): crossover 0.67, 0.81 and 0.54 MHz with 86, 85 and 87 degrees
       of phase margin (typ, slow, fast).
   * - G5
     - Waiting for the amplitude to settle to 0.13 % at every point would
       cost 3 to 6 CPU-minutes a point.
     - serious
     - A point is accepted when the amplitude still to settle, extrapolated
       from three windows, times the frequency's sensitivity to amplitude
       (from two block runs balanced at 5 % apart) leaves under 2 ppm.
     - trim bench: sensitivities of 7 to 26 ppm for each percent, amplitude
       bounds within 1.07 ppm at every point, points of 72,000 to 220,000
       steps.


Findings on the drawn core
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The amplitude follows vdd by 1.12 % for each percent, and on the
       extracted core the frequency follows the amplitude by 33 to 37 ppm for
       each percent, because the core's long source lines bypass part of its
       degeneration. The supply pushing reaches 414.4 ppm at code 33 (typ).
     - serious
     - An 8 uA sink from the bias mirror pulls on the detector's tap of the
       reference string, so that about 23 % of the tap difference does not
       follow vdd. The amplitude then moves by 0.85 % for each percent of
       supply, and the tap difference is 163, 166 and 169 mV at the slow,
       typical and fast corners. See the note "Supply pushing on the drawn
       core".
     - push bench at typ: 324.4 ppm at code 32. osc bench: amplitudes of
       380.9, 373.3 and 384.7 mV (tank I; typ, slow, fast). trim bench: the
       drift rows of S1.


Findings on the drawn core and the plan revised after it
--------------------------------------------------------

The first drawing (681 by 58 um, one common-centroid tail row for each tank)
was reviewed by reading its extracted netlist and the logs of a CI run, and the
plan revised after that review was reviewed again by hand calculation. The core
was then drawn again, compact and symmetric. Figures below come from recorded
runs of `signoff sim` on the second drawing at the revision that the README's
results name, and from `make layout` for the wiring.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The first drawing held 4.20 fF between ip and qp against 0.06, 0.01 and
       0.06 fF on its images under the coupling's rotation (qp-in, in-qn,
       qn-ip), from the order of the coupling feed risers. With that one
       capacitor removed the osc bench at typ ran at 89.5 to 90.0 degrees
       instead of 88.1.
     - serious
     - The Q half is the mirror image of the I half with each net renamed by
       the rotation, and each half is its own mirror image with p and n
       swapped. The feeds cross between the halves in a channel of Metal3
       tracks with grounded lines between them, each gate line has a stub
       under a feed so that every rotation group meets the same crossings,
       and the core's crossovers run between grounded Metal5 lines.
     - `make layout`: no capacitance between the tanks above 0.05 fF except
       ip-in and qp-qn (13.29 and 13.35 fF, within 0.2 fF of each other). The
       project row on the osc bench's phase, 89 to 91 degrees from enable and
       from the wrong mode: 89.77 to 89.82 degrees at typ, 89.93 to 90.64 at slow and 89.46 to 90.26 at fast (recorded runs).
   * - H2
     - Each split source of the core carried 121 to 131 fF of wiring and each
       tank node 169 to 174 fF, which added about 6 degrees of lead to the
       core stage, lowered the searched codes to 32, 10 and 43 and doubled the
       frequency's sensitivity to amplitude.
     - serious
     - Each stage's tails sit beside its pair, the resistors lie across the
       p and n sides in the middle, and the block measures 157 by 107 um. The
       core's pair keeps its 0.15 um fingers, because wide fingers moved the
       null to code 26 (see "Wide pair fingers in the compact core"), so its
       pads carry more wiring than the budget.
     - `make layout`: 69.3 fF on each core split source (aim 40), 93.9 fF on
       each tank node (aim 80), 15.0 fF on each source of bit 5 (aim 8.2); the unmet
       aims are in signoff/pending. trim bench: codes 44, 25 and 52 (typ, slow, fast), a spread of 27 codes.
   * - H3
     - The osc rows ran at code 32 at every corner, but a part is trimmed to
       its corner's code. At the slow corner's code 10 the osc bench gave 83.6
       degrees from enable and stayed in the wrong mode from the wrong-mode
       start.
     - serious
     - The null codes are raised into a window (J2), and the trim bench starts
       the whole circuit from the wrong mode at its searched code for 0.5 us
       from the block runs' state.
     - trim bench, project row wrong_mode_trimmed (85 to 95 degrees): 89.91 degrees at slow (code 25) and 89.97 at fast (code 52), recorded runs; the typical corner is run by CI.
   * - H4
     - The inductor's halves carried no mutual coupling, so the common mode
       resonated at the carrier and the model's common-mode harmonic term had
       the wrong size and sign.
     - minor
     - The halves couple with k = 0.7, each 1.47 nH, so that the differential
       mode sees 5 nH and Q = 10 and the common mode resonates near 5.7 GHz.
       The tank's block run measures both modes, and the model takes each.
       The datasheet states the tank that its figures assume.
     - trim bench at typ on the first compact drawing: code 26 with the
       coupled and with uncoupled halves, so the coupling moved the null by
       less than a code. Frequency row: 2.3927 GHz at code 32 at typ (osc bench, recorded run).
   * - H5
     - The quadrature budget had no measured decomposition. On the forecast
       of the compact core the core stages' own mismatch set most of the
       error (1.45 of 1.13 degrees in all), most of it from the 2.4 um^2
       degeneration resistor (0.81 degree).
     - serious
     - The core's degeneration is 12 by 2.03 um of rhigh (24 um^2, ten times
       the area, the same 245 ohm and temperature coefficient). The quad bench
       takes a mismatch group (`make decomposition`), with mismatch switched
       off on every other device.
     - quad bench at typ: a sigma of 0.71 degree over 20 samples with a mean of -0.12 degree (CI run on revision a0cba27; 0.51 and -0.13 with the earlier order of the top level, CI run on f99b05d). Decomposition after the top level's order changed (`make decomposition`, samples 1 to 10, recorded run): tank MIMs 0.21 degree, core degeneration rhigh 0.27, core tails 0.29, core pairs 0.09, coupling arrays 0.34, the rest 0.01, all devices 0.84 with a mean of -0.22; the groups' root-sum-square is 0.57. A device with its mismatch switched off draws no number, so a group's samples are other parts than the whole run's and are compared with it only as a spread; two of the whole run's samples (+1.55 and -1.63 degrees) were not taken apart further.
   * - H6
     - The plan fixed a floor plan instead of the wiring that the design can
       afford.
     - minor
     - The plan states budgets on extracted wiring and a symmetry rule, and
       the layout script chooses the floor plan.
     - `make layout` prints the budgets and the rotation groups.
   * - J1
     - At the slow corner at 70 C the core tail ran 24.8 mV into triode; 50 mV
       at 0.46 V needed 2.2 times the tail's W/L.
     - serious
     - The aim is 50 mV at the slow corner's own amplitude. Every tail finger
       is 0.4/0.75 um, 1.6 times the W/L of 0.3/1 um at the same area.
     - trim bench at slow, point at 70 C: 61.5 mV of margin at the slow corner's point at 70 C (code 25), 303 and 481 mV at typ and fast.
   * - J2
     - The susceptance budget no longer held the codes in a window; the
       first drawing spread them over 33 codes.
     - serious
     - The budget is a window of searched codes: 24 or more at every corner,
       56 or less at fast, 36 to 47 at typ, the spread within 32. The trim
       bench prints the code that the trim logic returns on the model, and
       two project rows judge it; the search bench's row judges the typical
       code.
     - trim bench (CI run on 73acf9d): 43, 25 and 52 (typ, slow, fast), a
       spread of 27 codes; search bench at typ: 43.
   * - J3
     - A planted fault on a model figure reruns its row's bench at every
       corner of the row, and the trim bench costs 16 to 38 CPU-minutes a
       corner.
     - serious
     - The search bench holds the block runs at 27 and 37 C and the search
       alone. The planted fault tank_loss_tc (the inductor's top-metal
       coefficient typed as 3.8e-4) is caught by the project row
       code_window_typ, which runs at the typical corner only.
     - CI: the faults check; the search bench prints its steps.
   * - J4
     - At the fast corner the frequency moves 45 to 57 ppm for each percent
       of amplitude, and 33 to 44 ppm of the model's error there were not
       explained on the first drawing.
     - serious
     - The trim bench prints the model's error in parts whose magnitudes
       must add to under 80 ppm: the amplitude offset of the points from the
       loop's plane times their sensitivity (under 20 ppm), the table's fit
       between codes against a model on the searched code's own runs, the
       points' settling, and the rest between that model and the
       transistors.
     - trim bench at every corner: model_amplitude_ppm, model_table_ppm,
       model_settling_ppm, model_rest_ppm and their sum model_parts_ppm
       beside model_error_ppm. CI run on 73acf9d (typ, slow, fast): errors
       4.9, 6.2 and 5.8 ppm, parts adding to 35.5, 29.0 and 39.5 ppm,
       amplitude parts 2.8, 1.8 and 12.6 ppm.
   * - J7
     - 4,200 gate periods give 2.08 ppm a count at 2.29 GHz, and the final
       comparison can keep the farther of two codes.
     - minor
     - The logic's gates are 4,400 periods (1.98 ppm a count at 2.29 GHz)
       and its final comparison uses 8,800.
     - logic bench: it prints each case's count resolution.
   * - J5
     - The tail drains and pair sources of one side need 30 to 50 fF of strap
       unless each side's fingers are grouped.
     - minor
     - Each side's fingers are grouped in rows beside their own stage.
     - `make layout`: the core's tails and pairs put 69.3 fF on each split
       source, 26.4 fF of it to its own tank node through the pair's pads.
   * - J6
     - The rotation swaps p and n inside each tank, which a mirror of the
       halves alone does not give (3.0 and 4.4 fF on the first drawing's gate
       lines).
     - minor
     - Each half is its own mirror image with p and n swapped.
     - `make layout`: ip-gbp 4.45 fF against 4.47, 4.45 and 4.47 on its
       images; of 14 printed groups 13 meet their tolerance, and the one that
       does not spreads by 0.023 fF over 0.068 to 0.091 fF (listed).
   * - J8
     - Coupled halves change the common-mode resonance, the shorter lines
       raise the frequency unless the MIMs are resized, and the decomposition
       should decide the quadrature sizing.
     - minor
     - k = 0.7 keeps the common-mode resonance near 5.7 GHz, the MIMs are
       32.5 um a side, and the decomposition is recorded (H5). The model
       takes the tank's differential and common-mode inductance from the
       tank's block runs in each mode.
     - Frequency row: 2.3927 GHz at code 32 at typ (osc bench, recorded run).


Findings on the plan beyond the specification
---------------------------------------------

The plan's sections on the output divider, the logic around it, the second
supply and the next drawn blocks were reviewed before the divider was built.
The last column names the bench that covers each finding with the figure of
its recorded run. K1 and K2 are on the logic's count and its run output, which
are not built yet; the logic's bench will cover them, and here only the
divider's own part of each is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A ripple chain whose stages toggle on the rising edge of the stage
       before counts down, and a counter on clk16's rising edge then steps at
       the wrap from 0 to 15, so a joined count errs by up to 30 a gate.
     - serious
     - Each divide-by-2 stage toggles on the falling edge of the one before,
       so pre[3:0] counts up and clk16 falls at the wrap from 15 to 0.
     - The logic's counter and its case at all 16 residues belong to the
       logic's bench, not built yet. The divider's part: the osc bench counts
       16 falling edges of clk16 plus the change of pre[3:0] against tank I's
       own cycles, -1 over 999 cycles at typ (recorded run); the div bench counts
       gates of exactly 200 cycles without a miss at every corner at 0 and
       70 C, except at the slow corner at 0 C and 2.6 GHz, where it counts
       +1 and -1 (listed).
   * - K2
     - run low in idle and after done leaves the radio with no reference.
     - serious
     - run is high in idle, after done and in normal operation.
     - The logic's bench, not built yet. The divider runs while run is high:
       the osc bench's clk16 is 16.000 tank periods at typ (recorded run).
   * - K3
     - A standard-cell flip-flop's setup time puts the sequence check's
       threshold where the wanted mode sits.
     - serious
     - Two master-slave CML samplers, each through its own coupling
       capacitors, decide within 30 degrees of their clock's crossing.
     - div bench: quad_ok high with Q leading by 30, 90 and 150 degrees and
       low with it lagging by the same, at 2.2 and 2.6 GHz, every corner, 0
       and 70 C; right in every case (recorded runs). osc bench: quad_ok high from enable and low while the
       tanks run in the wrong mode, then high again, at typ (recorded run). The guard's case of a stuck-low
       quad_ok belongs to the logic's bench.
   * - K4
     - The whole divider in every transistor point would multiply the trim,
       push and quad benches' cost by about 2.7.
     - serious
     - Those benches run tnull_osc with its buffers and a load model of the
       divider's input (tnull_div_load); the whole divider runs in the osc
       bench, and one run compares the two.
     - `make kickback` (kickback bench at typ, code 43, recorded run): the
       whole divider moves the frequency by 11.9 ppm against the load model,
       over the budget of 2 ppm (listed). The osc bench takes 228,822 steps a
       corner, with or without the divider, because its tank noise cuts the
       step every 200 ps (listed).
   * - K5
     - The locked slow corner is cold, so it says nothing about the divider
       at ss and 70 C, its slowest case.
     - moderate
     - The divider's rows run at 0 and 70 C at every corner.
     - div bench, every row with `at = {temp = [0, 70]}`.
   * - K6
     - The cut in the core's curvature at the fast corner was understated.
     - moderate
     - The targets are cuts in the core's own curvature at the search's
       vertex.
     - Not built yet; the trim bench's drift rows and the model's stretch
       rows print the figures.
   * - K7
     - The supply current row read vdd alone and left out the divider.
     - moderate
     - The row sums vdd and vdd_div, and the locked corners carry vdd_div.
     - osc bench at typ (recorded run): 3.37 mA from vdd and vdd_div, of
       which 0.97 mA from vdd_div.
