Bit weights from loosely balanced runs
======================================

The model's table takes each bit's weight as the difference of two balanced
block runs. With the balance held to 5e-4 of the tank's loss, the model's
slope on the slow corner's table rose by 0.5 counts of a 4,400-period gate from
code 25 to 26 and by 7.9 from 26 to 27, against about 5.5 for every code, and
at the typical corner a model on code 43's own runs read -5.7 counts where the
table read -1.5 (recorded runs of the search and trim benches).

Cause
-----

A balance within 5e-4 leaves up to 0.65 uS of the core's conductance
unbalanced, which moves its susceptance by about 0.2 uS, and one count of a
gate is about 0.2 uS. The small bits' weights are differences of that size,
and each temperature's runs carry their own error.

Fix
---

The balance is held to 5e-5 of the loss in every bench, the quad bench's
samples included. The core's runs are cheap, so this costs a few CPU-minutes a
bench. In the CI run on 73acf9d the model on code 43's own runs reads +0.8
counts against the table's -1.2. The steps of the table's slope between
neighbouring codes stay uneven (6.2 and 3.4 counts from 42 to 44 at typ), and
the trim bench prints what the fit leaves as the table part of the model's
error.
