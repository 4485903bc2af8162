# TNULL reference oscillator

TNULL is a crystal-less 2.4 GHz frequency reference macro for the transceiver of
a short-range radio on IHP SG13G2. Two identical LC tanks run in quadrature. Each
tank is driven by its own degenerated NMOS cross-coupled pair and receives a
current from the other tank through a binary-weighted coupling array. The 6-bit
code sets the ratio m of coupling to core current from 0 to 0.4, which moves
each tank's phase to the point where its impedance-phase curves for different
temperatures cross. At that code the frequency no longer depends on the
inductor's series loss, which is the tank's main thermal element, so one trim at
room temperature holds the frequency over 0 to 70 C.

The core's degeneration resistors are rhigh, whose resistance falls by 0.23 % for
each kelvin. The stages' conductance ceiling therefore rises with the tank's
loss, and the amplitude loop moves the tail bias, and with it the stages' phase,
less from 0 to 70 C.

```
        vdd ──┬──────────────────────────┬──
        ┌─────┴─────┐              ┌─────┴─────┐
        │ tank I    │              │ tank Q    │   tnull_tank: L with r(T), cap_cmim
        └─────┬─────┘              └─────┬─────┘
   ip, in ────┼─────────┬──────┬─────────┼──── qp, qn
        ┌─────┴─────────┴──────┴─────────┴─────┐
        │ tnull_core: I and Q pairs,           │◄── b5..b0, en
        │ coupling Q into I and I into Q (inv.)│
        └──────────────────┬───────────────────┘
                           │ vtail
        ┌──────────────────┴──────────┐   ┌────────────┐
        │ tnull_aac: peak detector,   │◄──│ tnull_bias │◄── ibias, en
        │ replica and 5T OTA          │   └─────┬──────┘
        └─────────────────────────────┘         │ nbias
   ip, in ─┤MIM├─ tnull_buf I ─┐  vdd_div        │
   qp, qn ─┤MIM├─ tnull_buf Q ─┤         ┌───────┴────────────────────────────┐
                               └────────►│ tnull_div: run latch, clock gate,  │◄── run
                                         │ CML ÷2, static CMOS ÷8             │──► clk16, pre[3:0]
                                         │ I/Q samplers                       │──► quad_ok
                                         └────────────────────────────────────┘
```

The macro's top is tnull_macro (circuits/tnull_macro.sp). It holds tnull_osc,
the oscillator with its two tank buffers, and tnull_div, the output divider.
The buffers and the divider run on their own supply, vdd_div, so that the
divider's switching current never flows in vdd, the inductors' centre tap.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V, the oscillator and the inductors' centre taps |
| vdd_div | supply | 1.2 V, the buffers and the divider |
| vss | supply | ground |
| en | input | enable, active high |
| ibias | input | 10 uA bias current |
| b5..b0 | input | trim code, b5 the most significant bit |
| run | input | count enable from the logic's 20 MHz domain; while it is low the prescaler stops and holds its state |
| clk16 | output | the tank frequency divided by 16 (about 150 MHz), CMOS on vdd_div |
| pre[3:0] | output | the prescaler's state, which counts up and wraps from 15 to 0 on the falling edge of clk16 |
| quad_ok | output | high while Q leads I, the wanted mode |
| ip, in, qp, qn | analog | tank nodes, for test |

## Output divider

Each tank drives its own buffer (tnull_buf) through a 19 fF MIM on each node.
The buffer is a resistively loaded NMOS pair on vdd_div, biased from the bench
reference, and its gate bias is a diode's voltage, so that the load it puts on
the tank does not follow vdd_div. Buffer I clocks the prescaler and buffer Q
drives a replica of the prescaler's clock input, so both buffers, and all four
tank nodes, see the same load.

A CML latch clocked by buffer I retimes run, which comes from the 20 MHz
domain, and its output steers the first divider stage's master latch between
tracking and holding, so the prescaler sees only whole cycles. The first stage
is a CML divide-by-2. A CML-to-CMOS converter and three static CMOS
divide-by-2 stages follow. Each stage toggles on the falling edge of the one
before, so pre[3:0] counts up and clk16 (pre[3]) falls at the wrap from 15 to
0. The stages keep their state in static latches, so pre[3:0] holds while run
is low. The number of tank cycles over a gate is 16 times the falling edges of
clk16 plus the change of pre[3:0], modulo 16 for the bits.

Two identical master-slave CML samplers give quad_ok. One takes Q at the
rising edge of I and the other takes I at the rising edge of Q, each through
its own coupling capacitors, so that each buffer drives one sampler's clock
and the other's data. quad_ok is high when the first reads high and the
second low, which is the wanted mode.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at each
corner with its plots. The table below gives each row of the specification
with its worst value over the typical, slow and fast corners. The figures come
from the CI run of `signoff run` on revision 6fb0bee, whose benches take their
code from the trim logic's search on the Verilog-A model, except the flow's,
which come from recorded runs of `signoff sim signoff/tnull_osc.toml flow`.
The CI run on revision 9a6b286 printed the same value for every row, the flow's
and the phase-noise estimate's included.
Every bench simulates the extracted core (the drawn tnull_core with its wiring
capacitance) with the schematic tanks, amplitude loop and bias; signoff's
table calls that view "schematic", because those three cells are not drawn. A
row that is not met is listed, with its reason, in signoff/pending.

These figures were measured before the tank buffers joined tnull_osc and the
osc bench ran the whole macro. The buffers now load the tanks in every bench,
so every figure moves a little; the table after this one gives the figures of
recorded runs with them, and a CI run prints every row.

| Row | Limit | Worst value | Corner | View | Run |
|---|---|---|---|---|---|
| Drift from 0 to 70 C after trim | within ±200 ppm | -136.4 ppm at 70 C, code 52 (typ -57.9 and -73.8 at code 43, slow -17.1 and -71.3 at code 25, fast -123.8 at 0 C) | fast | extracted core | trim bench |
| Supply pushing, 1.14 to 1.26 V | under 400 ppm | 328.6 ppm (code 43) | typ | extracted core | push bench |
| Start-up to 90 % of the amplitude | under 2 us | 865 ns at fast (typ 675, slow 712), all at code 32; the slowest allowed corner, ss, 1.14 V, 70 C, gave 1,483 ns (code 32, second drawing, no buffers or divider) | | extracted core | osc bench; ss, 1.14 V, 70 C from `make crossed` |
| Quadrature error, sigma over mismatch | under 1.5 degrees | 0.709 degree over 20 samples, mean -0.11 degree, errors -1.56 to +1.55 degrees, codes 42 to 47 | typ | extracted core | quad bench |
| Differential amplitude, tank I | 340 to 460 mV | 375.8 mV at slow, 390.2 mV at fast (typ 384.3) | | extracted core | osc bench |
| Differential amplitude, tank Q | 340 to 460 mV | 374.3 mV at slow, 388.3 mV at fast (typ 382.6) | | extracted core | osc bench |
| Supply current at code 32 | under 6 mA | 2.39 mA | typ | extracted core | osc bench |
| Frequency at code 32 | 2.352 to 2.448 GHz | 2.3927 GHz | typ | extracted core | osc bench |
| Phase of Q against I, from enable and from the wrong mode | 85 to 95 degrees (project: 89 to 91) | 89.37 degrees at fast, 90.01 at slow (typ 89.77 and 89.82) | | extracted core | osc bench |
| Envelope overshoot after enable | under 20 % | missed at slow; typ 0.04 and fast 0.09 % from the osc bench, which does not resolve the start-up | | extracted core | osc bench (typ, fast) |
| Model against transistors | under 80 ppm | 6.2 ppm at slow (typ 4.9, fast 5.8) | | Verilog-A model and extracted core | trim bench |
| Drift on the model (stretch) | within ±120 ppm | -138.6 ppm at fast (not met; typ -71.2, slow -65.1) | | Verilog-A model | trim bench |
| Logic bench | no failed case | 0 failed: reset test, and the search on the typical, slow and fast tables returned codes 43, 25 and 52, each the code of smallest slope | | trim logic and Verilog-A model | logic bench |
| Setup slack of the trim logic, 5 % derate | 0 ns or more | 28.54 ns at the slow library (fast 32.22) | | routed logic | flow bench |
| Hold slack of the trim logic, 5 % derate | 0 ns or more | 0.130 ns at the fast library (slow 0.379) | | routed logic | flow bench |
| Routing and antenna violations of the trim logic | none | 0 | | routed logic | flow bench |
| Phase noise at 1 MHz offset (stretch, estimate) | | -112.8 dBc/Hz at fast (typ -114.4, slow -115.6); at 100 kHz -92.8 (typ -94.4, slow -95.6) | | extracted core, .noise at the searched code's balance | noise part of the trim bench on the CI run's block runs |

With the buffers and the divider, recorded runs of `signoff sim
signoff/tnull_osc.toml BENCH --corner C` on the schematic buffers and divider
(the osc bench's on the divider with the faster CML to CMOS stage and the
quad_ok comparator of 1/1 um pairs) gave the figures below (osc bench: the whole macro at code 32; trim and search
benches: tnull_osc with its buffers and the divider's load model).

| Row | Limit | typ | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| Searched code | 24 or more, typ 36 to 47, fast 56 or less | 43 | 25 | 53 | model and trim logic | search bench (the earlier buffer, with its own bias) |
| Drift from 0 to 70 C after trim | within ±200 ppm | -58.1 and -65.6 ppm | | | extracted core | trim bench |
| Model against transistors | under 80 ppm | 8.9 ppm | | | model and extracted core | trim bench |
| Phase after a wrong-mode start at the searched code | 85 to 95 degrees | 89.97 degrees | | | extracted core | trim bench |
| Count of the gated divider against tank I's cycles over about 1,000 cycles, whole macro | within ±1 | -1 of 999 | +1 of 959 | 0 of 1,044 | extracted core, schematic buffers and divider | osc bench |
| clk16's period in tank periods | 16 | 16.000 | 16.000 | 16.000 | extracted core, schematic buffers and divider | osc bench |
| quad_ok from enable, in the wrong mode and after recovering | high, low, high | right | right | right | extracted core, schematic buffers and divider | osc bench |
| Supply current, vdd and vdd_div, gate open, code 32 | under 6 mA at typ | 3.37 mA | 3.37 mA | 3.55 mA | extracted core, schematic buffers and divider | osc bench |
| Current from vdd_div | under 1 mA at typ | 0.97 mA | 0.89 mA | 1.06 mA | extracted core, schematic buffers and divider | osc bench |
| Frequency at code 32 | 2.352 to 2.448 GHz at typ | 2.3953 GHz | 2.2992 GHz | 2.5057 GHz | extracted core, schematic buffers and divider | osc bench |
| Differential amplitude, tanks I and Q | 340 to 460 mV | 384.3 and 382.1 mV | 375.3 and 373.6 mV | 390.1 and 388.1 mV | extracted core, schematic buffers and divider | osc bench |
| Start-up to 90 % of the amplitude, code 32 | under 2 us | 775 ns | 811 ns | 957 ns | extracted core, schematic buffers and divider | osc bench |
| Envelope overshoot | under 20 % | 0.12 %, start-up not resolved | missed | 0.11 %, start-up not resolved | extracted core, schematic buffers and divider | osc bench (typ, fast) |
| Phase of Q against I, from enable and from the wrong mode | 85 to 95 degrees (project: 89 to 91) | 89.54 and 89.79 | 90.42 and 90.01 | 90.37 and 90.03 | extracted core, schematic buffers and divider | osc bench |

The envelope overshoot misses 20 % at the slow corner in runs of the whole
macro from enable with finer steps, and the osc bench does not resolve it at
its 20 ps step (listed as osc_startup_step). The start-up rows are at code 32
and the locked corners. At ss, 1.14 V and 70 C, the slowest allowed corner,
the start-up at the slow corner's searched code with the divider running comes
close to the limit of 2 us.

The divider alone (div bench at 0 and 70 C, see the datasheet for each
figure) counts gates of exactly 200 cycles without a miss and reads quad_ok
right in both orders at every corner and temperature, except at the slow
corner, 0 C and 2.6 GHz, where its two gates count +1 and -1 (listed in
signoff/pending). On every tank node the buffers put 5.5 to 5.8 fF and 5.8 to
6.6 uS at 2.4 GHz, equal within 0.029 fF, and move the frequency by 2.1 to
7.1 ppm over vdd_div of 1.14 to 1.26 V. The whole divider moves the frequency
by 11.9 ppm against the load model that the trim, push and quad benches use
(`make kickback`, typ, code 43), over its budget of 2 ppm (listed).

The divider's CML tails, about 220 unit fingers, hang on the bias line nbias,
so that line now charges more slowly after enable, and the start-up at the
typical corner rose from 675 to 775 ns. A local mirror in the divider, as the
buffers have, would keep nbias light.

The drawn core's own configuration, `signoff run signoff/tnull_core.toml`,
judges DRC, LVS and extraction and the rows of the ratio bench (CI run on
6fb0bee, with the coupling's balance at code 43, the typical corner's searched
code):

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Coupling ratio m at code 63 (locked) | 0.38 to 0.42 | 0.399 | 0.399 | 0.400 |
| I against Q coupling gain, code 63 and code 43 | within ±0.5 % | -0.05 and -0.05 % | -0.05 and -0.05 % | -0.04 and -0.05 % |
| I against Q coupling phase, code 63 and code 43 | within ±0.5 degree | -0.15 and -0.15 degree | -0.16 and -0.16 degree | -0.14 and -0.14 degree |
| Coupling lag at code 63 | 3 to 10 degrees | 7.1 degrees | 8.0 degrees | 5.6 degrees |

Both planted faults of the core are caught in recorded runs of the ratio bench
at the typical corner on patched copies: bit 4 drawn and netlisted with 32
units gives m = 0.500, and the feed channel's grounded lines drawn in the I half
only part the couplings by -1.81 degrees at code 44 (the ratio bench now runs
at code 43, the typical corner's searched code).

The whole oscillator's configuration carries two planted faults, each caught
in a recorded run on a patched copy and in the CI run on 73acf9d: the inductor's top-metal coefficient
typed as 3.8e-4 moves the search bench's typical code from 43 to 63, out of
the row code_window_typ (36 to 47), and the trim logic's gate difference taken
in 25 bits returns code 32 in the logic bench's two cases whose count wraps
inside a gate, against 25 and 52.

The trim bench's block runs at the searched code give the core's budgets. The
core's own susceptance is its susceptance less the coupling current's share,
which follows the core's conductance and is what trims the tank.

| Figure | Aim | typ | slow | fast |
|---|---|---|---|---|
| Searched code (trim logic on the model) | 24 or more, at typ 36 to 47, at fast 56 or less | 43 | 25 | 52 |
| Searched code of the first-cut Tcl search (CI run on c17ed5a) | | 44 | 25 | 52 |
| Own susceptance change, 0 to 70 C | within ±40 uS | +14.3 uS | -28.3 uS | +33.7 uS |
| Own susceptance curvature | under 2 uS | 0.86 uS | 1.53 uS | -1.17 uS |
| Tail margin over saturation at 70 C | at least 50 mV | 302.4 mV | 61.6 mV | 481.2 mV |
| Phase after a wrong-mode start at the searched code | 85 to 95 degrees | 89.97 degrees | 89.91 degrees | 89.97 degrees |

The logic's search returns the code of smallest temperature slope of its
model. It agrees with the first-cut Tcl search at the slow and fast corners
and lies one code below it at the typical one: the Tcl model read the core
between codes 0, 32 and 63 and the searched code's own runs, where the table
now takes each bit's own runs. The model's slope there is -1.2 counts of a
4,400-period gate at code 43 and +2.2 at code 44, and a model compiled on
code 43's own block runs gives +0.8 (trim bench), so the two codes lie within
the table's part of the model's error.

The model's error against the transistors comes in parts (trim bench; see
"Oscillator model and trim search" in doc/):

| Part, worst of 0 and 70 C | typ | slow | fast |
|---|---|---|---|
| Amplitude offset from the loop's plane (under 20 ppm) | 2.8 ppm | 1.8 ppm | 12.6 ppm |
| Table's fit against the code's own runs | 13.6 ppm | 14.9 ppm | 5.2 ppm |
| Points' settling | 2.0 ppm | 2.0 ppm | 1.8 ppm |
| Rest, model on the code's own runs against the transistors | 19.2 ppm | 10.8 ppm | 19.9 ppm |
| Sum of the parts at the worse temperature (under 80 ppm) | 35.5 ppm | 29.0 ppm | 39.5 ppm |
| Model's error | 4.9 ppm | 6.2 ppm | 5.8 ppm |

The fast corner's error of 48 and 55 ppm on the first drawing, of which the
plane explained 4 and 22 ppm, is now 5.8 ppm: its amplitude part is 12.6 ppm
at 70 C, where the point ran 0.26 % below the loop's plane (0.03 % at 27 C), and the rest is
-19.9 ppm. The table and rest parts take opposite signs at every corner: the
code's own runs carry their own balance and drive errors, so the model on
the table lies nearer the transistors than the model on those runs.

The quad bench's 20 samples in the CI run on revision f99b05d gave a sigma of
0.51 degree with a mean of -0.13 degree. The top level now places the amplitude
loop and bias before the tanks and the core (see "Quadrature samples that
simulated the core at ground"), so each seed gives each device another number:
the CI run on revision a0cba27 gave a sigma of 0.71 degree over the 20
samples, with a mean of -0.12 degree, errors from -1.63 to +1.55 degrees and
searched codes from 42 to 46. With each sample searched by the trim logic on
its own model, the CI run on 73acf9d gave 0.709 degree, a mean of -0.11
degree and codes from 42 to 47. A recorded run of `make decomposition` (samples
1 to 10, 200 ns transients) gave:

| Mismatch on | Mean | Sigma | Share of the whole run's variance |
|---|---|---|---|
| Tank MIMs | -0.10 degree | 0.21 degree | 6 % |
| Core degeneration rhigh | +0.13 degree | 0.27 degree | 11 % |
| Core tails | +0.07 degree | 0.29 degree | 12 % |
| Core pairs | -0.01 degree | 0.09 degree | 1 % |
| Coupling arrays | -0.06 degree | 0.34 degree | 17 % |
| Amplitude loop, bias and the rest | -0.03 degree | 0.01 degree | 0 % |
| All devices | -0.22 degree | 0.84 degree | 100 % |

The groups' root-sum-square is 0.57 degree against the whole run's 0.84. A
device with its mismatch switched off draws no number, so a group's samples
are other parts than the whole run's, and with ten samples the true sigma
lies between 0.69 and 1.83 times the sample's at 95 % confidence; two of the
whole run's ten samples (seeds 1 and 2, +1.55 and -1.63 degrees, with 0.1 and 3.7 % between
the tanks' amplitudes) lie beyond anything a group gave, and were not taken
apart further. A rerun of seed 2's transient at half the step gave the same
phase within 0.004 degree, and its rising, falling and fundamental phases agree,
so the error is not the integration's or a distorted zero crossing. The
first drawing gave a sigma of 2.27 degrees with a mean of -2.85 degrees, most
of the mean from one unpaired capacitance between the tanks and most of the
spread from the core's degeneration resistor, which is now ten times its area
(see "Quadrature error at the drawn core's codes").

The whole oscillator draws 2.39 mA at code 32 at the typical corner. The
recorded runs were made one bench at a time beside others on eight cores, so
their times are not CI's. The recorded runs of the amplitude loop's stability
in doc/ were made on the schematic core; the crossed corners' block benches
and whole-oscillator runs were repeated on the second drawing, with the trim
bench at two of the crossings (see "Crossed corners" in doc/).

## Layout of the core

tnull_core is drawn by layout/tnull_core.tcl, a Magic script that places the
kit's sg13_lv_nmos, sg13_lv_pmos, rhigh and rppd devices from their generators
and wires them. The block measures 157 by 107 um inside a ptap guard ring, with
every port labelled on metal in the top cell. `make layout` builds
build/layout/tnull_core.gds, adds the EXTBlock and nSD layers that Magic leaves
out of its resistors (layout/resistor_layers.py), extracts it with
`signoff extract` and merges each device's parallel fingers
(layout/merge.tcl). Every bench of both configurations simulates that netlist,
which holds the schematic's 86 transistors with the layout's wiring capacitance.

![Drawn core](doc/tnull_core_layout.png)

The coupling maps ip to qp, qp to in, in to qn and qn to ip, and the
quadrature holds only where every capacitance on a tank node equals its image
under that rotation. The drawing gives it in two steps. The Q half lies below
the horizontal axis as the mirror image of the I half, with each net renamed by
the rotation, and each half is the mirror image of itself about the vertical
axis, with its p side (ip, the split sources sp and the gate line gbp) on the
left and its n side on the right. Every degeneration resistor lies across the
vertical axis between its stage's sp and sn. From the horizontal axis outwards
each half holds:

| Band | Content |
|---|---|
| feed channel | the four coupling gate resistors across the horizontal axis, each tank line's feed and each coupling gate line on its own Metal3 track, grounded lines between the tracks |
| bit bands | for each bit (two rows for bit 5) its pair and its tail row side by side, their sources on one strap to the resistor in the centre |
| crossovers | the core's cross-coupled gates, each tank line to the other side's pair on Metal5, between two grounded lines |
| core pairs | four rows of 0.15/0.13 um fingers, drains on a strap to the tank line, sources on a spine in the centre |
| core tails | six rows of 0.4/0.75 um fingers beside the core's resistor, drains on the same spine |
| gate lines | vtail and the six switched tail gates on Metal2, fed by spines at the outer ends |

The tank lines and the coupling gate lines run on Metal4 from the feed channel
up the inner edge of the pair rows. The bit switches sit at the right end,
where risers join the two halves' gate lines.

`make layout` then prints the wiring capacitance (layout/wiring.tcl). It gives
the total of each split source, tank node and coupling gate line against its aim,
and the spread of every group of capacitances on the tank nodes that the
rotation maps onto each other, within 0.2 fF between tanks and within 1 % of the
largest member elsewhere. An aim that is not met is reported and does not stop
the build, and signoff/pending lists it.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is in signoff/pending. |
| ngspice 45 | Every simulation, with the kit's OSDI models. |
| IHP SG13G2 under `PDK_ROOT` | Device models (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim). |
| tclsh 8.6 with tcllib | The command benches, the model's table, the layout's netlist merge and the project's own tests. |
| OpenVAF | Compiles the Verilog-A model on each bench's table. |
| Icarus Verilog (with libvvp) | Runs the trim logic under ngspice's d_cosim, and its reset test. |
| Yosys | Synthesises the trim logic (`make logic`, and in the flow). |
| OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD | Places and routes the trim logic on the kit's cells, and times it at the slow and fast corners (flow bench). |
| ImageMagick 7 (`magick`) | Draws the datasheet's curve plots (`make plots`). |
| Magic 8.3 | Draws the core from layout/tnull_core.tcl with the kit's device generators. |
| KLayout's Python module (`$PYTHON_EXE`) | Adds the resistor layers that Magic leaves out of its GDS, and plots the layout. |
| GNU make | The entry points below. |

`.ci/run` installs tclsh, tcllib and make from Debian's packages and the klayout
module from PyPI where they are missing. ngspice, Magic, the kit and signoff must
already be installed.

## Getting started

| Command | What it does |
|---|---|
| `make sim` | Runs the whole macro from enable at the typical corner and prints its figures (`CORNER=slow` or `fast` for the others). It prints nothing while ngspice runs: 228,822 time steps, which took 17 minutes at each corner in a recorded run of the three corners side by side (about 18 minutes at the typical corner alone beside four other runs); before the divider it took 8.4 minutes on one core. |
| `make kickback` | Runs the kickback bench at the typical corner at code 43 (`KICKBACK_CODE=N` for another) into build/kickback. |
| `make model` | Compiles the Verilog-A model on the typical corner's table of the logic bench into build/model/tnull_osc.osdi. |
| `make logic` | Runs the trim logic's reset test in Icarus and synthesises it in Yosys. |
| `make layout` | Draws the core into build/layout/tnull_core.gds, extracts it with `signoff extract` and merges each device's parallel fingers into build/layout/tnull_core.spice, the netlist that every bench simulates. |
| `make test` | Runs what CI runs: the project's own tests, the layout, then `signoff run` on every configuration in signoff/, then prints signoff/pending. |
| `make flow` | Runs the trim logic through the stock OpenROAD flow into build/flow and prints its slack at the slow and fast corners and its violations, as the flow bench does. |
| `make plots` | Writes the layout plots of the core and of the routed logic (after `make layout` and `make flow`) and the datasheet's curve plots from a sign-off run in build/signoff/tnull_osc. |
| `make stage`, `make aac`, `make loop` | Run the block benches of one core stage, of the amplitude loop's balance and of the loop's stability at every corner. |
| `make -j 5 crossed` | Runs the trim, osc, loop, aac and stage benches at each crossed corner: the searched code and the wrong-mode start at it, both starts of the whole oscillator at code 32, and the blocks (see "Crossed corners" in doc/). |
| `make halving` | Runs the trim bench at the typical corner with the transistor points' step halved to 2.5 ps. |
| `make decomposition` | Runs the quad bench at the typical corner with mismatch on all devices and then on one group at a time (`SAMPLES=10` by default, the same seeds for each), and prints each group's mean and sigma of error_deg with their root-sum-square against the whole run's sigma. |

## Benches

Every bench runs through `signoff` at the typical, slow and fast corners of the
locked limits (tt at 1.2 V and 27 C, ss at 1.14 V and 0 C, ff at 1.26 V and 70 C,
with the kit's resistor and MIM corners) and prints its number of time steps.

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| osc | deck | The whole macro (tnull_macro, with the divider on transistors) at code 32 for 3 us from enable, with seeded tank noise, a gate of 1,000 tank cycles opened by run through 1 kohm after start-up, then 0.5 us from a forced wrong-mode state | freq_ghz, phase_deg (both runs), amp_i_mv, amp_q_mv, startup_ns, overshoot_pct, idd_ma (vdd and vdd_div), idd_div_ma, count_cycles, count_divider, count_error, clk16_ratio, quad_ok_enable, quad_ok_wrong, quad_ok_recovered, idle_ua, settle_pct, vtail_v, tail_vds_min_mv, tail_margin_mv |
| div | deck | The buffers and the divider alone, driven from sources behind 377 ohm (half the tank's parallel resistance) at 0.2 V differential peak, at 2.2 and 2.6 GHz: a gate of exactly 200 cycles with Q leading and one with Q lagging, then Q leading and lagging by 30 and 150 degrees; 10 us of hold with run low; the tank nodes' admittance at 2.4 GHz at vdd_div of the corner, 1.14 and 1.26 V. It runs at 0 and 70 C at every corner. | count_error, quad_lead, quad_lag, hold_changes, cin_ff, gin_us, cin_spread_ff, vdd_div_ppm, div_current_ma |
| kickback | deck | Two whole oscillators in one deck, sharing every time step: one with the divider's load model (as the trim, push and quad benches run it) and one in the whole macro with the gate open, at the code given with `--at code=N`, 3 us from enable | freq_ghz, kickback_ppm (two windows) |
| trim | Tcl | Block runs of the tank, core and amplitude loop at codes 0, 1, 2, 4, 8, 16, 32 and 63, the Verilog-A model on their table, the trim logic's search on it, block runs at the searched code with the core's susceptance budget, the model's slopes and sweep, the phase-noise estimate from .noise at the searched code's balance at the corner's temperature, the whole oscillator at the searched code at 0, 27 and 70 C, and 0.5 us of it at the corner's temperature from the block runs' state with Q lagging I | drift_max_ppm, drift_min_ppm, model_error_ppm and its parts (model_amplitude_ppm, model_table_ppm, model_settling_ppm, model_rest_ppm, model_parts_ppm), model_drift_max_ppm, model_drift_min_ppm, phase_noise_100k_dbc, phase_noise_1m_dbc (with noise_tank_pa, noise_total_pa, noise_factor, tank_q), code, susceptance_own_change_us, susceptance_own_curvature_us, vtail_sensitivity_ratio, wrong_mode_phase_deg, wrong_mode_steps, and for each point its frequency, settling residual, amplitude bound, plane error and tail margin |
| push | Tcl | Block runs at 27 and 37 C and the trim logic's search on the model, then the whole oscillator at 1.14 and 1.26 V | push_ppm |
| quad | Tcl | For each of 20 mismatch samples, the block runs, the model on their table and the trim logic's search on it, then a short run of the whole oscillator | error_deg |
| search | Tcl | Block runs at 27 and 37 C, the model on their table and the trim logic's search on it | code |
| logic | Tcl, no corners | The trim logic's reset test in Icarus, and its search on the model of each corner's table in tests/cases/, against the code of smallest slope of a direct sweep | failures |
| stage | deck | One core stage driven at 0.4 V differential peak, at the tail current that balances the tank's loss | kappa, b_ms, hd3_db, tail_ma |
| aac | deck | The amplitude loop alone, loaded by the core and tanks, with stepped drive amplitudes | amp_balance_mv, vtail_balance_v, idle_ua, slew_v_per_us |
| loop | Tcl | Block runs at code 32 and the corner's temperature, and the amplitude loop's gain built from them (see "Amplitude loop stability" in doc/) | crossover_mhz, phase_margin_deg, kappa, envelope_pole_mhz |
| flow | Tcl, no corners | The trim logic through the stock OpenROAD flow, then OpenSTA on the routed block with the slow and then the fast Liberty and a 5 % derate | setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns, violations |
| step | deck | The core's tank nodes driven at 0.4 V in quadrature, the coupling current at codes 0, 31, 32 and 63 | step_lsb |
| ratio | deck (core configuration) | The extracted core's tank nodes driven at 0.4 V in quadrature through 50 ohm, vtail from a bench bias, at codes 0, 63 and the typical corner's searched code | m_full, iq_gain_full_pct, iq_phase_full_deg, iq_gain_code_pct, iq_phase_code_deg, lag_full_deg, lag_code_deg |

The oscillator bench uses trapezoidal steps of exactly 20 ps, because the Gear
method damps the tank. The trapezoidal rule lowers the simulated frequency by a
known amount, which the bench removes before it prints freq_ghz.

A transistor point of the trim and push benches starts from the state that its
own block runs give (tank amplitude, vtail and hold node) and runs at 5 ps
steps. It is accepted when two consecutive 40 ns windows agree within 2 ppm and
the amplitude still to settle, extrapolated from three windows, times the
frequency's sensitivity to amplitude leaves under 2 ppm as well. The
sensitivity comes from two block runs balanced at the point's amplitude and at
5 % more. The loop's block runs settle for 120 ns before they are read
(see the note "Block runs of the loop read before the OTA settled").

The trim bench's wrong-mode run starts from the state of the point at the
corner's temperature with the Q tank's kick reversed, so that Q lags I by a
quarter period. It runs for 0.5 us at twice the points' step (10 ps), without
a settling check, in the same batch as the points, and its phase is read over
the last 40 ns window. A run that ends in the wrong mode reads near -90 degrees.

The quad bench's block runs place the cells of the top level in its order up
to the last one that a run drives, with those it does not drive tied to
ground, so that they draw the same mismatch numbers as the sample's transient.
The bench prints the threshold shift of one core tail device from a block run
and from the transient, and fails unless they agree.

## Project layout

| Folder | Content |
|---|---|
| circuits/ | One subcircuit a file, with the reason for each size beside the device. tnull_macro.sp is the macro's top and tnull_osc.sp the oscillator's, which the benches include; tnull_div_load.sp is the load model of the divider's input that the benches without the divider hang on the buffers. |
| layout/ | tnull_core.tcl, the Magic script that draws the core, with resistor_layers.py and merge.tcl, the two steps after it, and wiring.tcl, which reports the merged netlist's wiring capacitance. |
| model/ | tnull_osc.va, the Verilog-A model of the tanks and the core, with temperature as an input (see "Oscillator model and trim search" in doc/). |
| logic/ | tnull_trim.sv, the trim logic, with its d_cosim wrapper and its reset test. |
| flow/ | The stock OpenROAD flow's configuration of tnull_trim, its constraints, and flow.tcl, the flow bench. |
| benches/ | ngspice decks and the Tcl command benches, with their shared code in benches/lib/, and crossed.toml, the crossed corners that `make crossed` runs outside CI. |
| signoff/ | The configurations of the whole oscillator (kind models) and of the drawn core (kind analog), the copies of the locked limits, and the pending list. |
| tests/ | The project's own tests of its measurement, model, phase-noise, record-reading and layout code, with inputs in tests/cases/, and the planted faults in tests/faults/. |
| doc/ | The datasheet with its plots and their generators, the design review table, the oscillator model and trim search, the amplitude loop's stability, the crossed corners, and a note for each design failure met. |
