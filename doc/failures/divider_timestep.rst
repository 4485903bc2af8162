Divider bench stopped by a collapsed time step
==============================================

In the CI run on a clean clone of 79353cc the div bench stopped in its
2.6 GHz transient with "Timestep too small" at the typical corner at 0 C
(151.0 ns, node xdiv.xpre.xretime.tail, about 0.9 ns after run's second
rising edge) and at the slow corner at 0 C (101.5 ns, node xdiv.xpre.cvd,
4.4 ns after run's first falling edge). A run that stops voids every row of
the bench at that corner, so the divider's rows had no figure there.

Cause
-----

The deck ran on the trapezoidal rule, which the sign-off header sets for
every deck. Where the retiming latch or the CML to CMOS stage switches hard
while run crosses, the rule rings on the small capacitances of the tail and
mirror nodes, and the step shrinks until ngspice gives up. The same deck with
only the 2.6 GHz transient, run by hand at the typical corner at 0 C, stopped
at the same instant (51,288 steps).

Fix
---

The div deck sets Gear integration. Run by hand as above, it finished with
63,914 steps, counted both gates exactly and read quad_ok right in every
phase. The deck reads counts, flags and AC admittances, which the damping of
the Gear rule does not move; the osc deck, whose frequency relies on the
trapezoidal rule's known phase error at a fixed step, keeps it.
