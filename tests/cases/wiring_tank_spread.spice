* tnull_core with two orbits between tank nodes
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
Cw0 ip qp 4.3f
Cw1 in qp 4f
Cw2 in qn 4f
Cw3 ip qn 4f
Cw4 in ip 50f
Cw5 qn qp 50.1f
.ends tnull_core
