Tank buffers whose load followed vdd_div
========================================

The first tank buffer took its tail current from an rhigh resistor on vdd_div
and its gate bias from an rhigh divider of vdd_div. Small-signal runs of the
buffer at 2.4 GHz with vdd_div at 1.14 and 1.26 V (the div bench's admittance
part, and a sweep of the buffer alone) moved the capacitance that it puts on
each tank node by 0.08 fF at the slow corner and 70 C, which moves the
frequency by 22 to 25 ppm against the budget of 20 ppm.

Cause
-----

The tail current followed vdd_div by about 18 % over the range, and at the
slow corner and 70 C the gate bias of 0.58 of vdd_div left the tail 80 mV of
drain voltage, in triode, so that the pair's operating point and its Miller
capacitance moved with the supply. Raising the divided bias to 0.66 of vdd_div
or cascoding the pair moved the figure by as much in the other direction at
the fast corner (up to -92 ppm in the sweep).

Fix
---

Every current of the buffer now comes from nbias through a PMOS mirror, and
the gate bias is the voltage of a 0.5/8 um diode fed by that mirror (0.83 to
1.0 V over the corners), which keeps the tail 0.24 to 0.36 V in saturation.
Nothing on the tank side then follows vdd_div: the div bench gives 5.5, 2.2
and 7.0 ppm at 0 C at the typical, slow and fast corners.
