# TNULL 2.4 GHz reference oscillator

TNULL is a crystal-less 2.4 GHz frequency reference macro for the transceiver
of a short-range radio on IHP SG13G2. Two identical LC tanks run in quadrature,
each driven by a degenerated NMOS cross-coupled pair and coupled to the other
through a binary-weighted array. A 6-bit code sets the ratio m of coupling to
core current from 0 to 0.4 and with it the phase at which each tank runs. At
the code where that phase equals the tank's temperature null, the frequency no
longer follows the inductor's series loss, so one trim at room temperature
holds the frequency from 0 to 70 C. An amplitude loop holds each tank at
0.4 V differential peak, and a small SystemVerilog block (tnull_trim) finds the
code in production by counting the frequency against a 20 MHz clock at room
temperature and 10 K warmer.

The analog macro is tnull_macro: the oscillator tnull_osc with its two tank
buffers, and the output divider tnull_div. The core (both pairs and both
coupling arrays) is drawn and every figure below is simulated on its extracted
netlist. The tanks, the amplitude loop, the bias, the buffers and the divider
are schematic cells with estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd_div | supply | 1.2 V supply of the tank buffers and the divider |
| run | input | count enable; while it is low the prescaler stops and holds |
| clk16 | output | tank frequency divided by 16, CMOS on vdd_div |
| pre[3:0] | output | prescaler state, counting up |
| quad_ok | output | high while Q leads I |
| vdd | supply | 1.2 V supply, also the inductors' centre taps |
| vss | supply | ground |
| en | input | enable, active high (with en low the bias, the loop and the tails are off) |
| ibias | input | 10 uA bias current into the macro |
| b5..b0 | input | trim code, b5 the most significant bit (code 32 is mid-scale) |
| ip, in | output | tank I, differential, at vdd on average |
| qp, qn | output | tank Q, which leads tank I by 90 degrees |

The trim logic tnull_trim runs on the bench clock and is placed beside the
macro:

| Pin | Direction | Function |
|---|---|---|
| clk | input | 20 MHz trim clock |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a search when the logic is idle |
| count[23:0] | input | the oscillator's cycle count, held on each sample request by the output divider's prescaler and counter (not built yet, so the benches take it from the model) |
| sample | output | requests a held count (two clock periods high) |
| heat | output | asks for the tanks to be heated by 10 K while high (the benches drive a thermal model of 10 us from it) |
| code[5:0] | output | trim code, drives b5..b0 |
| done | output | set when the search has returned a code |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.14 to 1.26 V (1.2 V ±5 %) |
| Supply vdd_div | 1.14 to 1.26 V, at the corner's vdd in every figure |
| Temperature | 0 to 70 C |
| Bias current ibias | 10 uA |
| Trim clock | 20 MHz |
| Load on ip, in, qp, qn | the tanks' own 1.60 pF MIMs, with 20 fF of wiring on each node and the amplitude detector's inputs in the figures |

The figures are given at three corners. Typical is tt at 1.2 V and 27 C, slow
is ss at 1.14 V and 0 C with resistors and MIMs at their worst case, and fast
is ff at 1.26 V and 70 C with resistors and MIMs at their best case.

## Performance

Every figure comes from the CI run of `signoff run` on revision 6fb0bee (the
clean-clone run of `.ci/run` on 21 December 2026), except where the Run column
names another run. The CI run on revision 9a6b286 printed the same value for
every row, the flow and phase-noise rows included. View names what was simulated: "extracted core" is the
drawn core's extracted netlist with the schematic tanks, loop and bias, and
"model" is the Verilog-A model of the oscillator on the block runs of the same
bench and corner. These figures were measured before the tank buffers and
the divider were added; the section "Output divider" gives the recorded runs
with them, and the supply current row now sums vdd and vdd_div (3.37 mA at
typ with the divider running).

| Row | Limit | typ | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| Drift from 0 to 70 C after trim, highest | within ±200 ppm | -57.9 ppm | -17.1 ppm | -123.8 ppm | extracted core | trim bench |
| Drift from 0 to 70 C after trim, lowest | within ±200 ppm | -73.8 ppm | -71.3 ppm | -136.4 ppm | extracted core | trim bench |
| Searched code | | 43 | 25 | 52 | model and trim logic | trim bench |
| Supply pushing, 1.14 to 1.26 V at 27 C, after trim | under 400 ppm | 328.6 ppm | | | extracted core | push bench |
| Start-up from enable to 90 % of the amplitude | under 2 us | 675 ns | 712 ns | 865 ns | extracted core | osc bench |
| Quadrature error, sigma over 20 mismatch samples at the searched code | under 1.5 degrees | 0.709 degree | | | extracted core | quad bench |
| Differential amplitude, tank I | 340 to 460 mV | 384.3 mV | 375.8 mV | 390.2 mV | extracted core | osc bench |
| Differential amplitude, tank Q | 340 to 460 mV | 382.6 mV | 374.3 mV | 388.3 mV | extracted core | osc bench |
| Supply current at code 32 | under 6 mA | 2.39 mA | | | extracted core | osc bench |
| Frequency at code 32 | 2.352 to 2.448 GHz | 2.3927 GHz | 2.2969 GHz | 2.5027 GHz | extracted core | osc bench |
| Phase of Q against I, from enable | 85 to 95 degrees | 89.77 degrees | 89.82 degrees | 89.37 degrees | extracted core | osc bench |
| Phase of Q against I, from the wrong mode | 85 to 95 degrees | 89.82 degrees | 90.01 degrees | 89.55 degrees | extracted core | osc bench |
| Envelope overshoot after enable | under 20 % | 0.04 %, start-up not resolved | missed | 0.09 %, start-up not resolved | extracted core | osc bench (typ, fast) |
| Model against transistors, change from 27 C | under 80 ppm | 4.9 ppm | 6.2 ppm | 5.8 ppm | model and extracted core | trim bench |
| Trim logic bench | no failed case | 0 failed | | | trim logic and model | logic bench |
| Setup slack of the trim logic, 5 % derate | 0 ns or more | | 28.54 ns | 32.22 ns | routed logic | flow bench |
| Hold slack of the trim logic, 5 % derate | 0 ns or more | | 0.379 ns | 0.130 ns | routed logic | flow bench |
| Routing and antenna violations of the trim logic | none | 0 | | | routed logic | flow bench |

The envelope overshoot is missed at the slow corner. Runs of the whole macro
from enable with steps finer than the osc bench's 20 ps overshoot by more than
20 % there, at 0 and 70 C, because vtail passes its regulated value before the
envelope has grown from the noise. The typical and fast figures come from the
osc bench, which does not resolve the start-up at its 20 ps step (listed as
osc_startup_step).

The slowest start-up of the allowed corners is at ss, 1.14 V and 70 C with
resistors and MIMs at their worst case, where the crossed run of the osc bench
at code 32, on the second drawing without the buffers and the divider, gave
1,483 ns (see "Crossed corners" in doc/). At the slow corner's searched code
and with the divider running, the start-up there comes close to the limit of
2 us.

The frequency, supply current, pushing and quadrature rows are judged at the
typical corner only, as the specification states them. The slow and fast
frequencies are given for reference. The flow's slow and fast figures use the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries, which lie
beyond the macro's own corners. They come from recorded runs of
`signoff sim signoff/tnull_osc.toml flow` with the flow configuration of
revision 4930a85, which gave the same figures in four runs, on the constraints
described under "Trim logic".

The project adds these rows:

| Row | Limit | typ | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| Phase of Q against I, both starts at code 32 | 89 to 91 degrees | 89.77 and 89.82 | 89.82 and 90.01 | 89.37 and 89.55 | extracted core | osc bench |
| Phase after a wrong-mode start at the searched code | 85 to 95 degrees | 89.97 degrees | 89.91 degrees | 89.97 degrees | extracted core | trim bench |
| Searched code at the typical corner | 36 to 47 | 43 | | | model and trim logic | search bench |
| Searched code | 24 or more, 56 or less at fast | 43 | 25 | 52 | model and trim logic | trim bench |
| Drift from 0 to 70 C on the model, highest and lowest (stretch) | within ±120 ppm | +0.8 and -71.2 ppm | +4.9 and -65.1 ppm | +0.6 and -138.6 ppm (missed) | model | trim bench |
| Coupling step from code 31 to 32, sigma over 20 samples (stretch) | under 0.5 LSB | 0.65 LSB (missed) | | | extracted core | step bench |
| Phase noise at 100 kHz offset, estimate (stretch) | none | -94.4 dBc/Hz | -95.6 dBc/Hz | -92.8 dBc/Hz | extracted core, .noise | see "Phase noise" |
| Phase noise at 1 MHz offset, estimate (stretch) | none | -114.4 dBc/Hz | -115.6 dBc/Hz | -112.8 dBc/Hz | extracted core, .noise | see "Phase noise" |

The drawn core's own configuration judges its design rules, its LVS, its
extraction and its coupling (ratio bench on the extracted core, with the tank
nodes driven at 0.4 V in quadrature):

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Coupling ratio m at code 63 | 0.38 to 0.42 | 0.399 | 0.399 | 0.400 |
| I against Q coupling gain, code 63 and code 43 | within ±0.5 % | -0.05 and -0.05 % | -0.05 and -0.05 % | -0.04 and -0.05 % |
| I against Q coupling phase, code 63 and code 43 | within ±0.5 degree | -0.15 and -0.15 degree | -0.16 and -0.16 degree | -0.14 and -0.14 degree |
| Coupling lag at code 63 | 3 to 10 degrees | 7.1 degrees | 8.0 degrees | 5.6 degrees |

The core draws 2.54 mA at code 63 and 27 C and 3.20 mA at code 63 and 70 C in
the trim bench's block runs at the typical corner (core alone, at the
regulated amplitude), against 2.34 mA at code 32 and 27 C. The loop and the
bias add about 0.05 mA.

![Frequency change against temperature at the searched code](drift.png)

The plot shows the frequency change from 27 C at each corner's searched code:
the transistor points of the whole circuit at 0, 27 and 70 C, and the model's
sweep in steps of 5 K (trim bench).

![Start-up envelope](startup.png)

The envelope is the peak of each tank's differential voltage in 20 ns windows
after enable at code 32 (osc bench, whose 20 ps step does not resolve the
overshoot).

![Quadrature error over the mismatch samples](quadrature.png)

Each mismatch sample is trimmed by the trim logic on its own model and then
run as a whole circuit at its searched code (quad bench).

## Output divider

tnull_macro holds the oscillator with its two tank buffers (tnull_osc) and the
output divider (tnull_div) on the separate supply vdd_div. A retimed gate
passes whole tank I cycles while run is high into a CML divide-by-2 and three
static CMOS divide-by-2 stages. pre[3:0] counts up, clk16 (pre[3]) falls at the
wrap from 15 to 0, and the count over a gate is 16 times clk16's falling edges
plus the change of pre[3:0]. While run is low the prescaler holds its state.
Two master-slave CML samplers give quad_ok, high while Q leads I.

The figures below come from recorded runs of `signoff sim
signoff/tnull_osc.toml div` at each corner (schematic buffers and divider,
driven from sources behind 377 ohm at 0.2 V differential peak, the limit of
the divider's sensitivity), on the divider with the faster CML to CMOS stage
and the quad_ok comparator of 1/1 um pairs. Each temperature is one run.

| Row | Limit | typ 0 / 70 C | slow 0 / 70 C | fast 0 / 70 C |
|---|---|---|---|---|
| Count error over gates of exactly 200 cycles, 2.2 and 2.6 GHz, both orders | 0 | 0 / 0 | 0, and +1 and -1 at 2.6 GHz (missed) / 0 | 0 / 0 |
| quad_ok with Q leading by 30, 90, 150 degrees | high | high / high | high / high | high / high |
| quad_ok with Q lagging by 30, 90, 150 degrees | low | low / low | low / low | low / low |
| Bits of pre[3:0] that move over 10 us with run low | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Capacitance on each tank node at 2.4 GHz | under 15 fF | 5.67 to 5.69 fF / 5.64 to 5.65 | 5.75 to 5.78 / 5.71 to 5.73 | 5.56 to 5.58 / 5.53 to 5.54 |
| Conductance on each tank node at 2.4 GHz | under 13 uS | 5.84 to 6.24 uS / 6.02 to 6.39 | 6.02 to 6.44 / 6.06 to 6.45 | 5.96 to 6.29 / 6.27 to 6.59 |
| Spread of that capacitance over the four nodes | under 0.2 fF | 0.015 / 0.013 fF | 0.028 / 0.028 fF | 0.015 / 0.012 fF |
| Frequency change from the buffers over vdd_div of 1.14 to 1.26 V | under 20 ppm | 5.4 / 5.2 ppm | 2.2 / 2.1 ppm | 7.0 / 7.1 ppm |
| Current from vdd_div, gate open, 2.2 and 2.6 GHz | | 0.95 to 0.99 mA | 0.87 to 0.92 mA | 1.01 to 1.06 mA |

The admittance is small-signal, at the operating point, and the frequency
change takes 1.78 pF for each tank node.

In the whole macro (osc bench, recorded runs of `signoff sim
signoff/tnull_osc.toml osc` at code 32, extracted core with the schematic
buffers and divider), a gate that run opens for about 1,000 tank cycles after
start-up gives:

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Count of the gate against tank I's own cycles | within ±1 | -1 of 999 | +1 of 959 | 0 of 1,044 |
| clk16's period in tank periods | 16 | 16.000 | 16.000 | 16.000 |
| quad_ok from enable, in the wrong mode and after recovering | high, low, high | right | right | right |
| Supply current, vdd and vdd_div, gate open | under 6 mA at typ | 3.37 mA | 3.37 mA | 3.55 mA |
| Current from vdd_div, gate open | under 1 mA at typ | 0.97 mA | 0.89 mA | 1.06 mA |
| Start-up to 90 % of the amplitude | under 2 us | 775 ns | 811 ns | 957 ns |

These start-up figures are at code 32 and the locked corners. The slowest
allowed corner, ss, 1.14 V and 70 C, is given under "Performance".

The trim, push and quad benches run tnull_osc with a load model of the
divider's input on the buffers (tnull_div_load). `make kickback` compares the
frequency with that model and with the whole divider in one deck. Its
recorded run at typ and code 43 gives 11.9 ppm between them in both of its
windows, against a budget of 2 ppm, and the item is listed as open.

## Trim procedure

Trim a part once, at room temperature, with the trim logic:

1. Hold en high and let the amplitude settle (2 us is enough at the locked
   corners, and more must be allowed at ss, 1.14 V and 70 C, see
   "Performance").
2. Pulse rst_n low, then assert start for one clock period.
3. Wait for done (5.2 ms at the 20 MHz clock), then store code[5:0] in the
   part's trim memory and drive b5..b0 from it.

For each bit from b5 down, the logic sets the trial code and measures the
frequency twice: once at room temperature and once with heat asserted. Each
measurement waits 1,000 clock periods (50 us) for the temperature to settle,
requests a held count, waits 4,400 periods (220 us) and requests another. The
difference of the two counts, taken modulo 2^24 because the count wraps every
7 ms, is the frequency in counts of 1.98 ppm at 2.29 GHz. If the warm count
exceeds the room count, m is too large and the bit is cleared. After b0 the
logic measures the result and the next code with gates of 8,800 periods and
keeps the one whose count moves less, the result on a tie.

| Step | Clock periods | Time at 20 MHz |
|---|---|---|
| One measurement, 4,400-period gate | 5,406 | 270 us |
| One bit (room and warm) | 10,812 | 541 us |
| Six bits | 64,872 | 3.24 ms |
| Final comparison of two codes with 8,800-period gates | 39,224 | 1.96 ms |
| Whole search | 104,096 | 5.20 ms |

The settling time of 1,000 periods is five time constants of the benches'
thermal model (10 us). A part whose heater and tanks settle more slowly needs
a longer settling span (parameter SETTLE_PERIODS of tnull_trim). The search
returns the code of smallest temperature slope of the oscillator between 27
and 37 C, which the benches check against a direct sweep of the model at
every corner.

## Tank

The figures assume this tank, which lies outside the drawn core:

| Quantity | Value |
|---|---|
| Differential inductance | 5.0 nH, centre-tapped at vdd (two halves of 1.47 nH with a coupling of 0.7) |
| Series loss | 7.54 ohm differential at 27 C, temperature coefficient 3.8e-3 /K (top metal) |
| Quality factor | 10 at 2.4 GHz |
| Common-mode resonance | near 5.7 GHz, clear of the second harmonic |
| Capacitors | one cap_cmim of 32.5 by 32.5 um (1.60 pF) from each node to vss |
| Total differential capacitance | 0.89 pF at the typical corner with the core, the detector and the wiring |

A different inductor moves the temperature null and with it the searched
code, so the figures hold only for this tank.

## Phase noise

The phase noise is an estimate. ngspice has no periodic noise analysis, so
the trim bench holds the four tank nodes at the supply and vtail at the value
that the block runs balance at the searched code and the corner's
temperature, runs .noise at the oscillation frequency, and reads the
differential noise current into tank I from the tanks' loss and from every
device of the core, the amplitude loop and the bias. The tank's phase-noise
relation, L(df) = S / (4 C^2 A^2 (2 pi df)^2) with the noise density S, the
tank's capacitance C and its differential amplitude A, then gives the phase
noise of one tank. Before the estimate, the bench checks that the kit's rhigh
and rppd resistors give their 4kTR in .noise (within 0.1 % at each corner).

| Figure | typ | slow | fast |
|---|---|---|---|
| Searched code and temperature | 43, 27 C | 25, 0 C | 52, 70 C |
| Noise current of the tanks' loss | 4.68 pA/rtHz | 4.44 pA/rtHz | 5.14 pA/rtHz |
| Noise current with the core, loop and bias | 8.21 pA/rtHz | 7.59 pA/rtHz | 9.11 pA/rtHz |
| Noise factor over the tank's loss | 3.08 | 2.93 | 3.14 |
| Tank Q at the oscillation frequency | 10.2 | 10.7 | 9.3 |
| Phase noise at 100 kHz | -94.4 dBc/Hz | -95.6 dBc/Hz | -92.8 dBc/Hz |
| Phase noise at 1 MHz | -114.4 dBc/Hz | -115.6 dBc/Hz | -112.8 dBc/Hz |

These figures come from the noise part of the trim bench (benches/lib/noise.tcl)
run on the block runs of the trim bench in the CI run on 6fb0bee, at each
corner. The estimate leaves out the flicker noise that the tail up-converts,
the amplitude loop's noise on vtail, the variation of the devices' noise over
the cycle (the devices are taken at the balanced zero crossing, where a tank's
phase is most sensitive), and the effect of the quadrature coupling on the two
tanks' phase noise.

## Trim logic

tnull_trim goes through the kit's stock OpenROAD flow (flow/config.mk,
`make flow`) with the kit's slow and fast cell libraries in one session and a
hold margin of 0.1 ns, and is then timed at each corner alone with the flow's
extracted parasitics. It holds 1,183 cells (112 flip-flops) in 15,089 um^2 on
a die of 221.6 by 221.6 um.

The constraints assume the macro's wrapper: the 20 MHz clock arrives with
1 ns edges, inputs come from registers of the host on the same clock 15 ns
after its edge at the latest (start and rst_n may change right after the
edge, the held count stays steady for a few periods around each read),
outputs go to registers on the same clock that need them 15 ns before the
edge, and every cell and net delay carries a 5 % derate. The reset asserts
asynchronously and its release is timed by the flip-flops' recovery and
removal checks. The flow's `make lvs` fails as installed and is not run.

## Layout

![Drawn core](tnull_core_layout.png)

The core measures 157 by 107 um inside its ptap guard ring (layout/tnull_core.tcl, `make layout`).

![Trim logic](tnull_trim_layout.png)

The routed trim logic from the flow's final GDS (`make flow` and `make plots`).

## Open items

Every binding row above is met except the envelope overshoot at the slow
corner. Two stretch rows, which gate nothing, are
missed: the model's drift at the fast corner (-138.6 ppm against ±120 ppm) and
the coupling step (0.65 LSB against 0.5 LSB). These items stay open in
signoff/pending:

| Item | What is open |
|---|---|
| output_divider | The logic around the divider (count, reference output, mode guard) is not built, and the buffers and the divider are not drawn. |
| divider_count | The divider alone miscounts by one cycle a gate at the slow corner, 0 C and 2.6 GHz with the tanks at half amplitude. |
| crossed_divider | The crossed corners have not been run with the divider. |
| macro_bench_cost | The osc bench takes 228,822 steps a corner, because its tank noise cuts the step every 200 ps, and CI takes longer than 45 minutes. |
| osc_startup_step | The envelope overshoot at the slow corner misses 20 % in runs of the whole macro from enable with steps finer than the osc bench's. The osc bench does not resolve it at its 20 ps step (51, 14 and 8.5 % at 20, 10 and 5 ps at the slow corner with tones as the noise). |
| divider_kickback | The whole divider moves the frequency by 11.9 ppm against its load model, over the budget of 2 ppm. |
| core_stage_compression | One core stage compresses with kappa 0.408, 0.378 and 0.432 at the typical, slow and fast corners, against the design's aim of 0.3. |
| crossed_wrong_mode | A start from the wrong mode stays in it at ff, 1.26 V and 0 C (at code 32 and at the searched code 52) and at tt with resistors and MIMs at their best case (at code 32). A start from enable reaches the wanted mode at every crossed corner. |
| crossed_overshoot | The envelope overshoots by 32.7 % at ss, 1.14 V and 70 C and by 23.2 % at tt with resistors and MIMs at their worst case, against 20 %. |
| core_source_wiring | The drawn core carries 69.3 fF on each split source against an aim of 40 fF and 93.9 fF on each tank node against 80 fF. |
| rotation_orbit_ip_gbn | One group of capacitances on the tank nodes that the quadrature rotation maps onto each other spreads by 0.023 fF, more than 1 % of its largest member. |

The crossed corners are combinations of process, supply and temperature
beyond the three locked corners (see "Crossed corners" in doc/).

## Plots and their sources

| Plot | Generator | Input |
|---|---|---|
| drift.png, startup.png, quadrature.png | doc/plots.tcl | a sign-off run's build/signoff/tnull_osc (here the CI run on 6fb0bee) |
| tnull_core_layout.png | doc/layout_png.py | build/layout/tnull_core.gds from `make layout` |
| tnull_trim_layout.png | doc/layout_png.py | the flow's 6_final.gds from `make flow` |
