* tnull_core, extracted by Magic
.subckt tnull_core ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss
X0 vss vtail xcorei_sp vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=1u pre_layout=0
X1 xcorei_sp vtail vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=57f ps=0.68u w=0.3u l=1u pre_layout=0
X2 vss vtail xcorei_sp vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=1u pre_layout=0
X3 ip in xcorei_sp vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
X4 xcorei_sp xcorei_sn vss rhigh l=0.59u w=4u
Rfloat0 net_1_2 0 1e15
Cw0 ip in 1.5e-15
Cw1 net_1_2 ip 2e-16
.ends tnull_core
