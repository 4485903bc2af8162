* TNULL core
* One unit is one finger of each device on each side of a stage. The core stages
* have 157 units and coupling bit k has 2^k, so full scale is 63/157 = 0.401.

* one degenerated stage with a split tail
.subckt tnull_core_stage dp dn gp gn gate vss units=1 rl=25.91u rw=1u
* pair fingers 0.15/0.13 um, the smallest finger, so that bit 0 is one unit
* The core's stage keeps them too: with 16 fingers of 1.475 um its phase moved
* the typical corner's null from code 42 to 26 (trim bench, same drawn wiring).
xpp dp gp sp vss sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}
xpn dn gn sn vss sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}
* degeneration, 38.5 kohm/units, 245 ohm in the core stage at 27 C
* rhigh falls by 0.23 %/K, so the stage's ceiling of 2/R rises with the tank's loss
* and the loop moves the bias, and with it the stage's phase, less from 0 to 70 C.
* A larger resistor bends the drift near the ceiling at the slow corner, and a
* smaller one lets the stage compress until the wrong quadrature mode holds at
* the fast corner.
xrd sp sn vss rhigh w={rw} l={rl}
* tail fingers 0.4/0.75 um, 1.6 times the W/L of 0.3/1 um at the same area, for
* 50 mV of saturation margin at the slow corner's amplitude with the same
* matching; every stage keeps the same finger, because the ratio of unit
* currents between narrow and wide fingers moves by 10 % over the corners
xtp sp gate vss vss sg13_lv_nmos w={units*0.4u} l=0.75u ng={units}
xtn sn gate vss vss sg13_lv_nmos w={units*0.4u} l=0.75u ng={units}
.ends tnull_core_stage

* tail gate switch of one coupling bit
* The gate line sees vtail while the bit is set and vss while it is clear, so
* that no switch sits in series with a tail. The inverter runs from en.
.subckt tnull_core_switch bit gate vtail en vss
xinvp bitb bit en en sg13_lv_pmos w=0.3u l=0.13u
xinvn bitb bit vss vss sg13_lv_nmos w=0.15u l=0.13u
* transmission gate, because an NMOS alone nears its threshold at vtail = 0.65 V on the slow corner
xpassn vtail bit gate vss sg13_lv_nmos w=1u l=0.13u
xpassp vtail bitb gate en sg13_lv_pmos w=1u l=0.13u
xpull gate bitb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tnull_core_switch

* coupling array of six binary-weighted stages
.subckt tnull_core_array dp dn gp gn g0 g1 g2 g3 g4 g5 vss
* degeneration lengths at w = 1 um, fitted in a DC run of the kit's rhigh with its head resistance
x0 dp dn gp gn g0 vss tnull_core_stage units=1 rl=25.91u
x1 dp dn gp gn g1 vss tnull_core_stage units=2 rl=12.90u
x2 dp dn gp gn g2 vss tnull_core_stage units=4 rl=6.397u
x3 dp dn gp gn g3 vss tnull_core_stage units=8 rl=3.144u
x4 dp dn gp gn g4 vss tnull_core_stage units=16 rl=1.518u
x5 dp dn gp gn g5 vss tnull_core_stage units=32 rl=0.704u
.ends tnull_core_array

.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss

* cross-coupled pairs, about 0.5 mA a side at the regulated amplitude
* The degeneration is 12 by 2.03 um of rhigh (245 ohm, as 4 by 0.59 um), ten
* times the area, because its mismatch set most of the quadrature error.
xcorei ip in in ip vtail vss tnull_core_stage units=157 rl=2.03u rw=12u
xcoreq qp qn qn qp vtail vss tnull_core_stage units=157 rl=2.03u rw=12u

* coupling gate resistors
* 2.1 um of rppd (about 0.65 kohm) lags the coupling with the array's gate lines
* (about 22 fF drawn) by 7.1 degrees at code 63 (ratio bench, typical corner),
* which gives the wanted mode (Q leads I) its loop-gain margin over the other
* and raises the null code by about a code a degree. A larger lag moves the
* null above code 56 at the fast corner.
xrbp qn gbp vss rppd w=1u l=2.1u
xrbn qp gbn vss rppd w=1u l=2.1u
xrdp ip gdp vss rppd w=1u l=2.1u
xrdn in gdn vss rppd w=1u l=2.1u

* bit switches, shared by both arrays
xs0 b0 g0 vtail en vss tnull_core_switch
xs1 b1 g1 vtail en vss tnull_core_switch
xs2 b2 g2 vtail en vss tnull_core_switch
xs3 b3 g3 vtail en vss tnull_core_switch
xs4 b4 g4 vtail en vss tnull_core_switch
xs5 b5 g5 vtail en vss tnull_core_switch

* cell b, Q into I, same sense
xcellb ip in gbp gbn g0 g1 g2 g3 g4 g5 vss tnull_core_array
* cell d, I into Q, inverted
xcelld qp qn gdp gdn g0 g1 g2 g3 g4 g5 vss tnull_core_array
.ends tnull_core
