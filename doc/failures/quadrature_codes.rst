Quadrature error at the drawn core's codes
==========================================

On the extracted core the quad bench gave a sigma of 2.08 degrees over 20
samples at the typical corner (codes 26 to 35, CI run on revision 57fd170),
against the specification's 1.5 degrees and the schematic core's 0.64 degrees
at codes 47 to 53.

Cause
-----

Each sample is trimmed on its own mismatch, and the error's sensitivity to the
tanks' mismatch grows as (1 + m^2)/m^2, 2.2 times from m = 0.32 to 0.21. The
drawn core lowered the searched codes, mainly through the capacitance of the
core's source lines (see the note "Supply pushing on the drawn core"). The
samples keep their order from one attempt to the next, so the error follows the
mismatch draw and not the search.

Attempts
--------

A longer coupling gate resistor lags the coupling further and raises the codes.
Each attempt below has the reference sink of the amplitude loop. The quad bench
ran at the typical corner, and the trim bench at the corners that the table
names, on the extracted core (recorded runs unless named).

.. list-table::
   :header-rows: 1

   * - Gate resistors
     - Lag at code 63 (typ)
     - Codes of the samples
     - Sigma
     - Other rows
   * - 1.55 um (the design)
     - 6.6 degrees
     - 26 to 34
     - 2.27 degrees
     - all drift rows met (CI run on revision c63c510)
   * - 1.85 um
     - 9.4 degrees
     - 28 to 37
     - 1.62 degrees
     - slow: the trim point at 27 C did not settle within 2 ppm, drift
       -179.1 and +153.7 ppm; fast: -179.9 and -152.3 ppm; pushing 335.4 ppm
   * - 2.6 um
     - 15.8 degrees
     - 36 to 46
     - 1.25 degrees
     - the lag misses the core's coupling_lag row (3 to 10 degrees); fast:
       code 54, drift -122.3 and -261.2 ppm

Outcome
-------

The row stays open. A longer resistor meets it only with a lag outside the
core's own row and a fast corner whose drift misses its row.
Shorter core source lines would raise the codes without the lag (code 41 at the
typical corner with the core sources' wiring removed from the netlist), but the
common-centroid tail row sets their length.

Review of the first drawing
---------------------------

A review of the extracted netlist found two causes that the attempts above did
not reach:

- The systematic part of the error (a mean of -2.85 degrees) came from one
  unpaired capacitance of 4.20 fF between ip and qp, where the feed risers of
  the two tanks ran side by side, against 0.06, 0.01 and 0.06 fF on its images
  under the coupling's rotation. With that capacitor removed the osc bench ran
  at 89.5 to 90.0 degrees instead of 88.1 at the typical corner.
- The random part was set by the core stages' own mismatch, most of it by the
  degeneration resistor of 0.59 by 4 um (a decomposition of the forecast netlist
  with mismatch on one group at a time: 0.81 degree from the resistors, 0.27
  from the core's tails, 0.18 from the MIMs, about 0.25 from the arrays). The
  core's phase follows its current and degeneration, so their mismatch between
  the tanks moved each sample's null by a sigma of 2.8 codes.

Second drawing
--------------

The core was drawn again (see "Layout of the core" in the README): the halves
are images of each other under the rotation, with p and n swapped inside each
half, the feeds cross in a shielded channel, and the degeneration resistor is
12 by 2.03 um, ten times the area at the same resistance. The searched codes
rose to 44, 25 and 52 (typ, slow, fast), a spread of 27 codes, and the quad
bench gave a sigma of 0.51 degree over 20 samples with a mean of -0.13 degree
(CI run on revision f99b05d), so the row is met. With the amplitude loop and
bias placed first in the top level, each seed draws other numbers for each
device, and the CI run on revision a0cba27 gave 0.71 degree with a mean of
-0.12 degree.

