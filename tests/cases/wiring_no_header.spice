* capacitors without a subcircuit
Cw0 ip vss 2f
Cw1 qp vss 2f
