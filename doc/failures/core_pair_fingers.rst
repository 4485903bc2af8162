Wide pair fingers in the compact core
====================================

The compact core was first drawn with each core pair as 16 fingers of
1.475/0.13 um, the same 23.6 um as the schematic's 157 fingers of 0.15 um.
`make layout` then printed 40.6 fF of wiring on each split source of the core
and 43.6 fF on each tank node, but the trim bench at the typical corner searched
code 26, against the aim of 40.

Cause
-----

The trim bench was run at the typical corner on copies of that extracted
netlist, each with one change, and read up to its searched code:

==========================================================  ============
Copy                                                        Code
==========================================================  ============
as drawn (16 fingers of 1.475 um)                           26
wiring capacitors on the core's split sources removed       28
inductor halves uncoupled (k = 0, 2.5 nH each)              26
pair as 157 fingers of 0.15 um, the drawn wiring kept       42
==========================================================  ============

The null follows the pair's finger width, not the source wiring. The kit's
model gives narrow fingers their own threshold and mobility: in DC runs at a
length of 0.75 um and the same bias, 8 fingers of 7.07 um carried 20 % more
current than 157 fingers of 0.36 um of the same total width, and the ratio of
the two moved by about 11 % between the slow and fast corners. The stage's
gain, and its change with temperature under the amplitude loop, therefore
differ between the wide and the narrow pair. The pair's own runs were not
repeated at 0.13 um.

Fix
---

The core pair keeps one 0.15/0.13 um finger a unit, folded into four rows of
39 and 40 fingers beside its tails. Its many narrow source and drain pads carry
more wiring: 85.7 fF on each split source and 115.4 fF on each tank node at
first, and 69.3 and 93.9 fF after the drain strap was moved 0.47 um away from
the source strap and the source pads were grown upwards. On the first of those
drawings the trim bench searched code 37 at the typical corner with the first
gate resistors (1.55 um) and the tails of 0.4/0.75 um, and also code 37 with
tails of 0.3/1 um, so the tails do not move the null. With gate resistors of
2.1 um (7.1 degrees of lag at code 63) the searched codes are 44, 25 and 52 at
the typical, slow and fast corners.

The same DC runs showed why the tail fingers of every stage stay one unit: the
current of 157 unit fingers against one wide device moved by 11 % over the
corners, which would have taken the coupling ratio at code 63 out of its row.
