* TNULL oscillator top
.subckt tnull_osc vdd vss en ibias b0 b1 b2 b3 b4 b5 ip in qp qn vdd_div nbias oip oin oqp oqn

* amplitude loop and bias first: a mismatch sample draws its numbers in this
* order, and a block run of the loop then needs no other cell placed before it
xaac ip in qp qn vtail nbias en vdd vss tnull_aac
xbias ibias en nbias vdd vss tnull_bias

* tanks
xtanki ip in vdd vss tnull_tank
xtankq qp qn vdd vss tnull_tank

* core
xcore ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss tnull_core

* buffers into the divider, on vdd_div
* placed last, so that a mismatch sample draws the oscillator's numbers as before
xbufi ip in oip oin en nbias vdd_div vss tnull_buf
xbufq qp qn oqp oqn en nbias vdd_div vss tnull_buf

* estimated wire loads
* tank nodes: 120 um of Metal5 from the inductor taps to the core and detector, 0.17 fF/um
xwip ip vss cparasitic c=20f
xwin in vss cparasitic c=20f
xwqp qp vss cparasitic c=20f
xwqn qn vss cparasitic c=20f
* nbias: 100 um of Metal2
xwbias nbias vss cparasitic c=10f
.ends tnull_osc
