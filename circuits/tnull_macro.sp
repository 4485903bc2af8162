* TNULL reference macro top
.subckt tnull_macro vdd vdd_div vss en ibias b0 b1 b2 b3 b4 b5 run clk16 pre0 pre1 pre2 pre3 quad_ok ip in qp qn

* oscillator with its buffers
xosc vdd vss en ibias b0 b1 b2 b3 b4 b5 ip in qp qn vdd_div nbias oip oin oqp oqn tnull_osc

* divider
xdiv oip oin oqp oqn en nbias run vdd_div vss clk16 pre0 pre1 pre2 pre3 quad_ok tnull_div

* estimated wire loads
* buffer outputs: 40 um of Metal3 to the divider, 0.15 fF/um
xwoip oip vss cparasitic c=6f
xwoin oin vss cparasitic c=6f
xwoqp oqp vss cparasitic c=6f
xwoqn oqn vss cparasitic c=6f
.ends tnull_macro
