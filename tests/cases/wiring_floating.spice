* tnull_core with floating pieces that differ in name between the halves
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
X1 ip in xcorei_sp vss sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
Rfloat0 net_upper 0 1e15
Rfloat1 net_lower 0 1e15
Cw0 ip vss 2f
Cw1 qp vss 2f
Cw2 in vss 2f
Cw3 qn vss 2f
Cw4 ip net_upper 0.5f
Cw5 in net_upper 0.5f
Cw6 qp net_lower 0.5f
Cw7 qn net_lower 0.4f
.ends tnull_core
