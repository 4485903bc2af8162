* Cells with a hierarchical core whose stage serves both the core and an array
.subckt tnull_tank p n vdd vss
xcp p vss cap_cmim w=31.2u l=31.2u
.ends tnull_tank
.subckt tnull_core_stage dp dn gp gn gate vss units=1
xpp dp gp sp vss sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}
xrd sp sn vss rhigh w=1u l=1u
xtp sp gate vss vss sg13_lv_nmos w={units*0.3u} l=1u ng={units}
.ends tnull_core_stage
.subckt tnull_core_array dp dn gp gn g0 vss
x0 dp dn gp gn g0 vss tnull_core_stage units=1
.ends tnull_core_array
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
xcorei ip in in ip vtail vss tnull_core_stage units=157
xrbp qn gbp vss rppd w=1u l=1.55u
xcellb ip in gbp gbn g0 vss tnull_core_array
.ends tnull_core
.subckt tnull_aac ip in qp qn vtail nbias en vdd vss
.ends tnull_aac
.subckt tnull_bias ibias en nbias vdd vss
.ends tnull_bias
