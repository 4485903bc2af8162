* The cells of a bench, the amplitude loop not drawn yet
* tnull_tank
.subckt tnull_tank p n vdd vss
lp vdd lossp 2.5n
rp lossp p 3.77
ln vdd lossn 2.5n
rn lossn n 3.77
xcp p vss cap_cmim w=31.6u l=31.6u
xcn n vss cap_cmim w=31.6u l=31.6u
.ends tnull_tank
* tnull_core
.subckt tnull_core_stage dp dn gp gn vtail sw vss units=2
xpp dp gp sp vss sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}
xpn dn gn sn vss sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}
.ends tnull_core_stage
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
xcorei ip in in ip vtail en vss tnull_core_stage units=315
xcoreq qp qn qn qp vtail en vss tnull_core_stage units=315
.ends tnull_core
* tnull_bias
.subckt tnull_bias ibias en nbias vdd vss
xdiode ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=5
.ends tnull_bias
