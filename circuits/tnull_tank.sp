* TNULL tank
.subckt tnull_tank p n vdd vss

* inductor halves, centre tap at vdd
* 5 nH differential with 7.54 ohm series loss gives Q = 10 at 2.4 GHz
lp vdd lossp 2.5n
rp lossp p 3.77 topmetal2
ln vdd lossn 2.5n
rn lossn n 3.77 topmetal2
.model topmetal2 r tc1=3.8e-3 tnom=27

* single-ended MIMs, four times the area of one differential MIM for half the mismatch
* 1.47 pF each, which puts code 32 at 2.40 GHz with the extracted core, the detector
* and the wire loads; the drawn core adds 0.21 pF to each node against its schematic
xcp p vss cap_cmim w=31.2u l=31.2u
xcn n vss cap_cmim w=31.2u l=31.2u
.ends tnull_tank
