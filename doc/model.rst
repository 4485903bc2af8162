Oscillator model and trim search
================================

The trim of a part follows production: the trim logic (logic/tnull_trim.sv)
sets a code, counts the oscillator's cycles over a gate of the 20 MHz bench
clock at room temperature and again after heating by 10 K, and keeps the code
whose count moves least. In the benches the logic runs in Icarus under
ngspice's d_cosim and counts the cycles of the Verilog-A model
(model/tnull_osc.va), whose table comes from block runs of the same bench at
the same corner. The transistor points of the trim, push and quad benches then
run the whole oscillator at the code that the logic returns.

Model
-----

The model solves one tank with its core for the frequency at which the net
susceptance is zero:

.. code-block:: text

   B_tank(w) + w C_core + B_coupling - B_harmonic(w) = 0

- The tank is the tank block run's lumped inductor and MIMs. The differential
  mode sees both inductor halves (L_half, r_half) and both MIMs in series; a
  node alone sees its MIM and the common-mode inductance of the coupled halves
  (L_common, r_common), which sets the even harmonics' load.
- r(T) = r(27 C) (1 + tc1 dT + tc2 dT^2) and C(T) likewise, with the
  coefficients fitted through the tank's block runs at 0, 27 and 70 C (the top
  metal's 3.8e-3 /K and the MIM's 3.6e-6 /K with its 2e-9 /K^2).
- C_core is the core's susceptance at code 0 over the drive frequency, the
  capacitance of its devices, wires and the detector's inputs.
- B_coupling is the coupling current's share of the core's susceptance at the
  regulated amplitude, which the amplitude loop holds where the core's
  conductance balances the tank's loss. It carries the coupling lag and the
  core stages' own phase.
- B_harmonic is the harmonic shift: the core's harmonic currents (d2, d3
  differential and c2, c3 common mode, in S^2 of the fundamental's drive) flow
  into the tank's impedance at their own frequency, and their reactive power
  moves the fundamental.

A secant iteration from the tank's own resonance solves the equation to a part
in 1e-14 within eight steps. The model integrates its frequency into a cycle
count, holds the count while its sample input is high, and gives the held
count modulo 2^24 as 24 bits at 0 or vdd. It emits no carrier.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - temperature
     - in
     - die temperature, 1 V for each degree C
   * - b[5:0]
     - in
     - code bits, 0 or vdd
   * - sample
     - in
     - tracks the count while high, holds it from its fall
   * - fout
     - out
     - frequency in GHz, for sweeps
   * - q[23:0]
     - out
     - held count modulo 2^24, 0 or vdd

OpenVAF lists a bus's nodes from index 0, so an instance names b0 to b5 and
q0 to q23 in that order.

Table
-----

benches/lib/table.tcl writes the model's table as an include file of Verilog-A
from the block runs, and the bench compiles the model on it with OpenVAF (under
a second). The core's block runs are made at codes 0, 1, 2, 4, 8, 16, 32 and
63. The six stages of each array are in parallel and their admittances add, so
each field of the core at any code is

.. code-block:: text

   F(code) = F0 + sum over the set bits of w_k + bend * code^2

solved exactly through the eight runs at each temperature, and linear between
the temperatures of the runs. The bend carries what the balance under the loop
adds with m (12 nS for each code squared in the coupling susceptance at the
typical corner); each bit's weight carries its own wiring, which gives bit 0
16 % more coupling for each unit than bit 5 there (search bench, CI run on
73acf9d). The balance of these runs is held to 5e-5 of the tank's loss, because a
bit's weight is the difference of two balanced runs: one count of a gate is
about 0.2 uS of susceptance. `make model`
compiles the model on the typical corner's table of the logic bench into
build/model/.

Trim logic
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - bench clock, 20 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a search while the logic is idle
   * - count[23:0]
     - in
     - held cycle count
   * - sample
     - out
     - high for 2 periods to take a count
   * - heat
     - out
     - heater on
   * - code[5:0]
     - out
     - trial code, and the result once done is high
   * - done
     - out
     - search finished

For each bit from the MSB down the logic sets the trial code, waits 1,000
periods (five thermal time constants of 10 us), takes a room gate of 4,400
periods between the falls of two sample pulses, heats, waits again, takes a
warm gate and stops heating. It clears the bit when the warm count exceeds the
room count. It then compares the result and the next code with gates of 8,800
periods and keeps the smaller difference, the result on a tie. Every gate
difference is taken modulo 2^24, because the count wraps every 7 ms. One count
of a 4,400-period gate is 1.98 ppm at the slow corner's 2.29 GHz and one code
moves the difference by about 5 counts, so the longer final gates halve the
chance of keeping the farther of two codes near their midpoint. A search takes
5.2 ms of simulated time.

Benches
-------

The search deck (benches/search_logic.sp) feeds the clock from 50 ohm with
1 ns edges, turns heat into temperature through a thermal RC of 10 us, and
starts the count so that its wrap falls inside the first warm gate. It runs
with backward Euler steps (see "Held counts that moved after the hold
closed"). A search costs about 2.3 million steps, about 2.5 CPU-minutes, most
of it the co-simulation's own cost at each of the 22 to 24 steps that every
clock period takes.

The logic bench runs the reset test in Icarus, which fails on any unknown
output after reset, and searches the model of each corner's table in
tests/cases/ (the typical one with the count clear of its wrap, the slow and
fast ones with the wrap inside the first warm gate). Each case passes when the logic returns the code of
smallest slope that a direct sweep of the model finds, or a neighbour whose
slope lies within two counts of a 4,400-period gate of it. The search bench
makes the block runs at 27 and 37 C and the search alone, and its figure
carries the rows on the window of searched codes.

Model error budget
------------------

The trim bench compares the model's change from 27 C to 0 C and to 70 C at
the searched code with the transistor points', and prints the error in parts
whose magnitudes must add to under 80 ppm:

- amplitude: the points' amplitude offset from the loop's plane, which the
  block runs assume, times the frequency's sensitivity to amplitude (under
  20 ppm, because the fast corner moves 45 to 57 ppm for each percent);
- table: the table's fit at the searched code against a model compiled on
  that code's own block runs;
- settling: the points' residuals and amplitude bounds;
- rest: the model on the code's own runs against the transistors, less the
  amplitude part.

The table and rest parts can be of opposite sign: the code's own runs carry
their own balance and drive errors, so they are a second estimate of the
core, not the truth.
