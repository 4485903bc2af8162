* TNULL bias
.subckt tnull_bias ibias en nbias vdd vss

* enable inverter
* minimum devices, they drive one switch gate
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference diode
* five unit fingers of 1/2 um, 2 uA each from the 10 uA input
xdiode ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=5

* gate switch and idle clamp
* the switch carries no DC current, so nbias equals the diode voltage
* 1/0.13 um passes the nbias line charge within a few ns of enable
xpass ibias en nbias vss sg13_lv_nmos w=1u l=0.13u
* 0.5/0.13 um holds nbias at vss against leakage while en is low
xclamp nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tnull_bias
