Supply pushing on the drawn core
================================

On the extracted core the push bench gave 414.4 ppm from 1.14 to 1.26 V at the
typical corner (code 33, CI run), against the specification's 400 ppm and the
schematic core's 299.8 ppm at code 50. A gate resistor of 2.6 um that raised
the code to 45 gave 528.2 ppm (recorded run).

Cause
-----

The amplitude loop regulates the amplitude to a difference of taps on an rppd
string from vdd, so the amplitude follows the supply. The two points of the push
bench settled at 0.3729 and 0.4169 V, 11.8 % apart for a supply step of 10.5 %,
because the detector's rectification takes about 17 mV off the tap difference.
The frequency follows the amplitude by 33.3 and 36.6 ppm for each percent at
1.14 and 1.26 V (two block runs at each supply), and the product is the whole of
the pushing. The drain junctions on the tank nodes, which do follow vdd, add
little.

The sensitivity to amplitude was traced with the push bench's block runs and
search at the typical corner on copies of the extracted netlist, each with one
group of wiring capacitors removed or scaled:

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - Searched code
     - ppm for each percent at 1.14 and 1.26 V
   * - As drawn
     - 33
     - 33.3 and 36.6
   * - Bits' source lines without their 471 fF
     - 35
     - 31.8 and 34.1 (push 413.0 ppm)
   * - Pair drains with the schematic's junction areas
     - 34
     - 32.2 and 35.4
   * - Tank nodes without their 199 fF to the source lines
     - 39
     - 31.1 and 33.9
   * - Coupling gate lines without their 176 fF
     - 28
     - 32.3 and 35.1
   * - Core sources without their 193 fF to vss
     - 37
     - 28.4 and 31.3
   * - Core sources without the 42 fF between sp and sn
     - 36
     - 30.1 and 33.4
   * - Core sources with half of their 463 fF
     - 39
     - 26.3 and 29.1
   * - Core sources without their 463 fF
     - 41
     - 17.0 and 18.8
   * - Schematic core, before the layout
     - 50
     - 23.7 and 24.4

The core's sp and sn lines (121 and 131 fF each) run the length of the tail
row, because the core's tail and pair fingers are spread over the whole block
for matching. At 2.4 GHz this capacitance bypasses part of the 245 ohm
degeneration, so the core's current leads its drive by an angle that changes
as the stage compresses, and the frequency follows the amplitude. The same
capacitance lowers the searched code.

Fix
---

A sink of 8 uA, four units of the bias mirror, now pulls on the detector's tap,
and the string is resized so that the typical tap difference is 166 mV. About
23 % of the difference then comes from the sink's current through the string
and does not follow vdd. The amplitude moves by about 0.85 % for each percent of
supply instead of 1.12 %. The sink's share follows the res corner, which brings
the slow corner's tap difference back to that of the plain divider (163.3 mV)
and lowers the fast corner's by 7 % (DC runs of the string and bias alone).
Shortening the core's source lines would remove the cause, but the
common-centroid tail row sets their length.

A first sizing kept the typical tap difference at the plain divider's 172 mV.
It put 3.5 % more amplitude on the slow corner, whose core tail is already in
triode at 70 C, and the slow corner's drift grew to -174.0 and +177.1 ppm while
two of its trim points did not settle within 2 ppm (recorded run). The final
sizing lowers the typical tap difference to 166 mV, so that the slow corner
keeps its former tap difference.

Outcome
-------

Recorded runs on the extracted core with the sink:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Drift at 0 and 70 C
     - Other rows
   * - typ
     - 32
     - -67.0 and -144.7 ppm
     - pushing 324.4 ppm
   * - slow
     - 10
     - -133.7 and +97.0 ppm
     -
   * - fast
     - 43
     - -165.4 and -137.7 ppm
     - amplitudes 384.7 and 388.5 mV, start-up 1,361 ns, a start from
       the wrong mode recovers to 88.1 degrees

The fast corner's worst drift fell from -191.9 ppm with the plain divider,
because its amplitude is lower.
