* tnull_core with an orbit's larger member last
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
Cw0 qn en 30f
Cw1 in en 30f
Cw2 qp en 30f
Cw3 ip en 30.1f
Cw4 ip vtail 4f
Cw5 qp vtail 4f
Cw6 in vtail 4f
Cw7 qn vtail 5f
.ends tnull_core
