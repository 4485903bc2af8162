* tnull_core with a garbled capacitor
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
Cw0 ip vss 2f
Cw1 qp vss 2.0.1f
Cw2 in vss 2f
Cw3 qn vss 2f
.ends tnull_core
