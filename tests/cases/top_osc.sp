* top level for the wire-load parser
.subckt tnull_osc vdd vss en ibias b0 b1 b2 b3 b4 b5 ip in qp qn
xtanki ip in vdd vss tnull_tank
xtankq qp qn vdd vss tnull_tank
xcore ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss tnull_core
xaac ip in qp qn vtail nbias en vdd vss tnull_aac
xbias ibias en nbias vdd vss tnull_bias
* loads
xwip ip vss cparasitic c=20f
xwtail vtail vss cparasitic c=30f
+ w=1u
.ends tnull_osc
.subckt other a b
xwother a b cparasitic c=1p
.ends other
