Drawn core with heavy source, drain and gate lines
==================================================

The first drawn core passed DRC and LVS, but its extracted netlist put 190 fF of
wiring on the I core stage's sp node, 270 fF on each tank node (123 fF of it
between ip and in) and 73 to 94 fF on each coupling gate line. The schematic
core carries about 80 fF of device capacitance on each split source and about
5 fF on each gate line. Those figures are the sums of the wiring capacitors in
the netlist that `signoff extract` wrote for that layout.

Cause
-----

The first floor plan stacked every line in one band above the tail row: the
sixteen source lines at 1 um pitch, then a single pair row 420 um long with its
drain and gate lines side by side above it. Every tail stub to an sn line crossed
all the sp lines, the core's sp and sn lines ran 600 um next to each other, and
the pair row's length set the length of the drain and gate lines. The coupling
bits' source lines ran from their tail blocks near the axis to pair blocks and
resistors up to 100 um away.

Fix
---

The layout script now draws:

- the core's sp line under the tail row and its sn line over it, so that the
  tail row lies between them;
- the core's pairs in two outer rows just above the core's lines, and the bits'
  pairs in a centre row over the bits' tail blocks, each row with its drain lines
  above it and the ip and in lines 1.4 um apart;
- the bits' source lines between the core's sn line and the centre row, shielded
  from the core's sn line by a grounded line, because the arrays are wired in
  opposite senses and a coupling to the core's sources unbalanced them
  (1.03 % and -0.66 degree between the I and Q couplings without the shield,
  0.32 % and -0.10 degree with it, ratio deck at the typical corner);
- the coupling gate lines 0.2 um wide and 2 um from every other line.

This brought the I core stage's sp node to 121 fF, each tank node to 174 fF
(51 fF between ip and in) and each gate line to 46 fF. The gate lines still
carry about ten times the gates' capacitance, and with the 1.6 kohm gate
resistors the coupling lagged its drive by 38 degrees at code 63 against the
6.6 degrees that the schematic core was designed with. The ratio deck gave 9.8
and 1.6 degrees with 1.5 and 0.75 um of rppd. The tank MIMs shrank from 33.4 to
31.2 um a side, because the drawn core adds 1.62 mS of susceptance at 2.4 GHz
against its schematic (an AC run of the core alone at code 32 and vtail 0.55 V,
typical corner).

The whole oscillator then ran at 86.4 degrees of quadrature from enable at the
typical corner (osc bench), against 90.8 on the schematic. The coupling's
symmetry maps ip to qp, qp to in, in to qn and qn to ip, so the quadrature holds
only when all four tank nodes, and the p and n sides of every stage, carry the
same load. The mirror image gave each tank the other's load, but in each half
the in line lay nearer the pair rows than the ip line, and the gate line of the
A devices ran next to ip. The ip and in lines now swap places between the left
and right outer rows, the centre row's lines run in the order ga, in, ip, gb,
and the gate resistors are 1.55 um long (about 0.5 kohm, 6.6 degrees of lag at
the typical corner). The quadrature from enable is 87.3, 87.5 and 87.2 degrees
at the typical, slow and fast corners (osc bench on the extracted core, recorded
runs). What remains comes from the core's sp line lying under the tail row and
its sn line over it (121 against 131 fF) and from the bits' sp and sn lines
(66 against 52 fF for bit 5).

Later finding
-------------

A review of the extracted netlist found that the remaining error did not come
from the core's sp and sn lines, which the mirror gives both tanks alike, but
from 4.20 fF between ip and qp where the coupling feed risers of the two tanks
ran side by side (qn, qp, ip, in at 0.5 um for about 40 um). The rotation that
the coupling applies maps ip to qp, qp to in, in to qn and qn to ip, and the
images of that capacitance held 0.06, 0.01 and 0.06 fF. With the one capacitor
removed from the netlist, the osc bench ran at 89.5 to 90.0 degrees instead of
88.1 at the typical corner. The second drawing keeps the tanks' feeds apart
with grounded lines between them, draws each half as its own mirror image with
p and n swapped, and `make layout` prints every group of capacitances that the
rotation maps onto each other.

