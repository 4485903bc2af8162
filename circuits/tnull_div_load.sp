* TNULL divider input load
.subckt tnull_div_load oip oin oqp oqn vdd_div vss

* The benches that run tnull_osc without the divider hang this load on the
* buffers: the divider's input admittance at 2.4 GHz from a small-signal run
* at the typical corner, plus the macro's 6 fF of wire on each output, as a
* series RC so that it draws no DC current. It is a simulation model only and
* is never drawn.
* oip: 30.5 fF and 16.9 uS
rip oip lip 80.0
cip lip vss 30.50f
* oin: 30.4 fF and 21.3 uS
rin oin lin 101.5
cin lin vss 30.42f
* oqp: 29.8 fF and 17.5 uS
rqp oqp lqp 86.8
cqp lqp vss 29.80f
* oqn: 29.6 fF and 21.0 uS
rqn oqn lqn 105.0
cqn lqn vss 29.69f
.ends tnull_div_load
