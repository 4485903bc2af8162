* Cells with a flat core, one device of each mismatch group
.subckt tnull_tank p n vdd vss
lp vdd p 2.5n
xcp p vss cap_cmim w=31.2u l=31.2u
.ends tnull_tank
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
X1 vss vtail xcorei_sn vss sg13_lv_nmos w=4.71e-05 l=1u ng=157
X2 in ip xcorei_sn vss sg13_lv_nmos w=2.355e-05 l=0.13u ng=157
X3 xcoreq_sp xcoreq_sn vss rhigh l=0.59u w=4u
X4 vss g5 xcelld_x5_sp vss sg13_lv_nmos w=9.6e-06 l=1u ng=32
X5 qn gdn xcelld_x4_sn vss sg13_lv_nmos w=2.4e-06 l=0.13u ng=16
X6 gbp qn vss rppd l=1.55u w=1u
X7 g4 b4 vtail vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
+ mm_ok=1
C1 xcorei_sn vss 1f
.ends
.subckt tnull_aac ip in qp qn vtail nbias en vdd vss
xchold hold vss cap_cmim w=10u l=10u
.ends tnull_aac
.subckt tnull_bias ibias en nbias vdd vss
xdiode ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=5
.ends tnull_bias
