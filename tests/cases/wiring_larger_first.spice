* tnull_core with an orbit's larger member first
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
Cw0 ip vtail 5f
Cw1 qp vtail 4f
Cw2 in vtail 4f
Cw3 qn vtail 4f
Cw4 ip en 30f
Cw5 qp en 30f
Cw6 in en 30f
Cw7 qn en 30.1f
.ends tnull_core
