* TNULL tank
.subckt tnull_tank p n vdd vss

* inductor halves, centre tap at vdd
* The halves of a centre-tapped spiral of this size couple with k near 0.7.
* Each half is 2.5 nH/(1 + k), so that the differential mode sees 5 nH and,
* with 7.54 ohm of series loss, Q = 10 at 2.4 GHz. The common mode sees
* 2.5 nH (1 - k)/(1 + k) a node, which puts its resonance near 5.7 GHz, clear
* of the second harmonic (k = 0.6 would put it on 4.8 GHz). ln runs from its
* loss end to the tap, so that differential currents add their fluxes.
lp vdd lossp 1.4706n
rp lossp p 3.77 topmetal2
ln lossn vdd 1.4706n
rn lossn n 3.77 topmetal2
khalves lp ln 0.7
.model topmetal2 r tc1=3.8e-3 tnom=27

* single-ended MIMs, four times the area of one differential MIM for half the mismatch
* 1.60 pF each, which puts code 32 near 2.40 GHz with the extracted core, the
* detector and the wire loads
xcp p vss cap_cmim w=32.5u l=32.5u
xcn n vss cap_cmim w=32.5u l=32.5u
.ends tnull_tank
