* tnull_core without its tank nodes
.subckt tnull_core vtail en b0 b1 b2 b3 b4 b5 vss
Cw0 vtail vss 2f
Cw1 en vss 1f
.ends tnull_core
