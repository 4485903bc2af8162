* tnull_core with known wiring sums
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
X1 ip in xcorei_sp vss sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
Rfloat0 net_1_2 0 1e15
Cw0 ip vss 2f
Cw1 qp vss 2e-15
Cw2 in vss 0.002p
Cw3 qn vss
+ 2.0e-15
Cw4 ip xcorei_sp 1f
Cw5 xcorei_sp ip 0.5f
Cw6 xcorei_sp vss 30f
Cw7 ip in 10f
Cw8 qp qn 10f
Cw9 ip en 0.03f
.ends tnull_core
