* TNULL core
* One unit is one finger of each device on each side of a stage. The core stages
* have 315 units and coupling bit k has 2^(k+1), so full scale is 126/315 = 0.4.

* one degenerated stage with a split tail
.subckt tnull_core_stage dp dn gp gn vtail sw vss units=2 rl=123.76u rw=0.5u
* pair fingers 0.15/0.13 um, 3 uA each at 0.95 mA in the core stage
xpp dp gp sp vss sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}
xpn dn gn sn vss sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}
* degeneration, 126 kohm/units, keeps the stage linear at 0.4 V differential peak
xrd sp sn vss rppd w={rw} l={rl}
* tail fingers 0.15/1 um, long for matching of the coupling ratio
xtp sp vtail tail vss sg13_lv_nmos w={units*0.15u} l=1u ng={units}
xtn sn vtail tail vss sg13_lv_nmos w={units*0.15u} l=1u ng={units}
* shared series switch, fingers 0.3/0.13 um for both sides, about 25 mV drop
xsw tail sw vss vss sg13_lv_nmos w={units*0.6u} l=0.13u ng={2*units}
.ends tnull_core_stage

* coupling array of six binary-weighted stages
.subckt tnull_core_array dp dn gp gn vtail b0 b1 b2 b3 b4 b5 vss
* degeneration lengths at w = 0.5 um give 126 kohm/units with the kit's head resistance
x0 dp dn gp gn vtail b0 vss tnull_core_stage units=2 rl=123.76u
x1 dp dn gp gn vtail b1 vss tnull_core_stage units=4 rl=61.75u
x2 dp dn gp gn vtail b2 vss tnull_core_stage units=8 rl=30.73u
x3 dp dn gp gn vtail b3 vss tnull_core_stage units=16 rl=15.23u
x4 dp dn gp gn vtail b4 vss tnull_core_stage units=32 rl=7.477u
x5 dp dn gp gn vtail b5 vss tnull_core_stage units=64 rl=3.601u
.ends tnull_core_array

.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss

* cross-coupled pairs, 0.95 mA a side at the regulated amplitude
xcorei ip in in ip vtail en vss tnull_core_stage units=315 rl=5.962u rw=4u
xcoreq qp qn qn qp vtail en vss tnull_core_stage units=315 rl=5.962u rw=4u

* coupling gate resistors
* about 25 degrees of lag with the array's gate capacitance near mid-scale, which
* gives the wanted mode (Q leads I) about 20 % more loop gain than the other
xrbp qn gbp vss rppd w=1u l=5u
xrbn qp gbn vss rppd w=1u l=5u
xrdp ip gdp vss rppd w=1u l=5u
xrdn in gdn vss rppd w=1u l=5u

* cell b, Q into I, same sense
xcellb ip in gbp gbn vtail b0 b1 b2 b3 b4 b5 vss tnull_core_array
* cell d, I into Q, inverted
xcelld qp qn gdp gdn vtail b0 b1 b2 b3 b4 b5 vss tnull_core_array
.ends tnull_core
