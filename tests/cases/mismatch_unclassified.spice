* Cells whose core holds a switch on a core split source
.subckt tnull_tank p n vdd vss
xcp p vss cap_cmim w=31.2u l=31.2u
.ends tnull_tank
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
X1 vss vtail xcorei_sn vss sg13_lv_nmos w=4.71e-05 l=1u ng=157
X2 xcorei_sp en xcorei_sn vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
.ends tnull_core
.subckt tnull_aac ip in qp qn vtail nbias en vdd vss
.ends tnull_aac
.subckt tnull_bias ibias en nbias vdd vss
.ends tnull_bias
