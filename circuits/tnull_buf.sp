* TNULL tank buffer
.subckt tnull_buf p n op on en nbias vdd_div vss

* input coupling
* 3.6x3.6 um, 19 fF, about four times the pair's gate, so the gate sees 0.8 of the tank swing
xcp p gp cap_cmim w=3.6u l=3.6u
xcn n gn cap_cmim w=3.6u l=3.6u
* 150 kohm gate feeds, about 8 uS at the tank node and a 50 MHz corner with the coupling cap
xrgp vb gp vss rhigh w=0.5u l=51u
xrgn vb gn vss rhigh w=0.5u l=51u

* bias reference from nbias
* Every current follows the bench reference and the gate bias is a diode's
* voltage, so nothing on the tank side follows vdd_div. A tail set by a
* resistor from vdd_div and a gate bias divided from it moved the input
* capacitance by 0.08 fF from 1.14 to 1.26 V (22 ppm of frequency).
* one unit finger of 1/2 um, 2 uA; off while en is low, where nbias is clamped
xrefn pref nbias vss vss sg13_lv_nmos w=1u l=2u
* two PMOS units of 2/2 um as the diode, 1 uA each
xrefp pref pref vdd_div vdd_div sg13_lv_pmos w=4u l=2u ng=2
* ten units, 10 uA into the tail's diode
xrefs ref pref vdd_div vdd_div sg13_lv_pmos w=20u l=2u ng=10
* five unit fingers of 1/2 um at 2 uA each
xdiode ref ref vss vss sg13_lv_nmos w=5u l=2u ng=5

* gate bias
* five PMOS units, 5 uA
xvbs vb pref vdd_div vdd_div sg13_lv_pmos w=10u l=2u ng=5
* 0.5/8 um diode, 0.83 to 1.0 V over the corners, which keeps the tail 0.24 to 0.36 V in saturation
xvbd vb vb vss vss sg13_lv_nmos w=0.5u l=8u
* 10x10 um, 0.15 pF, holds vb against the gates' 2f current
xcb vb vss cap_cmim w=10u l=10u

* pair
* 4/0.13 um, about 1.2 mS at 80 uA a side
xmp on gp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn op gn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
* 80 unit fingers of 1/2 um, 160 uA
xtail tail ref vss vss sg13_lv_nmos w=80u l=2u ng=80

* loads
* 2.5 kohm, 0.4 V of full differential swing and the output 0.2 V below vdd_div
xrlp vdd_div op vss rppd w=1u l=9.6u
xrln vdd_div on vss rppd w=1u l=9.6u
.ends tnull_buf
