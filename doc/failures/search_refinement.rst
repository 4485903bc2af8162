Search refined near its code on the drawn core
==============================================

On the drawn core, the trim bench's model at the slow corner put a drift of
-175 and +182 ppm at 0 and 70 C on the code that the search returned (code 11,
model sweep with the code's own block runs, recorded run on the first drawn
core). The search reads the model between codes 0, 32 and 63, and the drawn
arrays' coupling does not follow a smooth curve between them, so the model that
the search used and the one that the sweep used parted at the searched code.

Attempt
-------

The bench added block runs at the searched code to the model and searched
again, until the search returned a code that the model held. On the final drawn
core (recorded runs of the trim bench) this gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - First-pass search
     - Refined search
   * - typ
     - code 33, drift -90.9 and -107.1 ppm
     - code 33 (the same)
   * - slow
     - code 10, drift -135.5 and +97.3 ppm, model error 17.0 ppm
     - code 7, drift -6.0 and -108.0 ppm, model error 3.8 ppm
   * - fast
     - code 43, drift -149.8 and -191.9 ppm, model error 53.3 ppm
     - code 42, drift -115.5 and -244.4 ppm, model error 56.2 ppm

The drift is given at 0 and 70 C against 27 C at the transistor points.

Outcome
-------

The refined model agreed no better with the transistors at the fast corner,
where the whole circuit settles 0.45 % lower in amplitude at 70 C than the block
runs' plane (about 20 ppm at 45 ppm for each percent), and the one code that it
moved took the drift past the row's limit. The bench searches on the first-pass
model again. The model's agreement at the fast corner is the part to improve,
and the Verilog-A model that replaces the Tcl model takes it up.
