* TNULL amplitude loop
.subckt tnull_aac ip in qp qn vtail nbias en vdd vss

* enable inverter
* minimum devices, they drive three switch gates
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference string, 76 kohm at w = 0.5 um, 22 uA from vdd
* the low string impedance lets the detector gates settle within 5 ns of an amplitude step
* 8/0.13 um switch, about 0.5 kohm, so its corner spread moves the tap ratio by under 0.3 %
xswitch top enb vdd vdd sg13_lv_pmos w=8u l=0.13u
* upper part, replica tap at 0.764 of vdd
xrtop top tapr vss rppd w=0.5u l=24.5u
* middle part, 0.106 of vdd between the taps, plus 39 mV from the sink
xrmid tapr tapb vss rppd w=0.5u l=14.26u
* lower part, detector tap at 0.625 of vdd, which puts the OTA's common source 0.17 V
* above vtail = 0.7 V on the slow corner and keeps the hold-side PMOS in saturation
xrbot tapb vss vss rppd w=0.5u l=108u
* sink, four mirror units of 1/2 um, 8 uA from nbias
* The sink's share of the tap difference does not follow vdd, so the amplitude moves by
* 0.85 % for each percent of supply instead of 1.12 %. That share rises with the res
* corner, so the tap difference is 163, 166 and 169 mV at the slow, typical and fast
* corners, against 163, 172 and 181 mV from a plain divider.
xsink tapb nbias vss vss sg13_lv_nmos w=4u l=2u ng=4

* input coupling
* 5x5 um, 38 fF, light on the 1.78 pF tank node and several times the detector gate
xcip ip gip cap_cmim w=5u l=5u
xcin in gin cap_cmim w=5u l=5u
xcqp qp gqp cap_cmim w=5u l=5u
xcqn qn gqn cap_cmim w=5u l=5u
* 47 kohm gate feeds, 90 MHz corner with the coupling cap and 0.8 % of the tank conductance
xrgip tapb gip vss rhigh w=0.5u l=16u
xrgin tapb gin vss rhigh w=0.5u l=16u
xrgqp tapb gqp vss rhigh w=0.5u l=16u
xrgqn tapb gqn vss rhigh w=0.5u l=16u

* peak detector
* 2/0.25 um, short for speed at 2.4 GHz, 0.5 um2 for a few mV of threshold spread, 4 uA average
xdip vdd gip hold vss sg13_lv_nmos w=2u l=0.25u
xdin vdd gin hold vss sg13_lv_nmos w=2u l=0.25u
xdqp vdd gqp hold vss sg13_lv_nmos w=2u l=0.25u
xdqn vdd gqn hold vss sg13_lv_nmos w=2u l=0.25u
* 10x10 um, 0.15 pF, ripple about 3 mV at 9.6 GHz and a hold pole near 100 MHz at 4 uA
xchold hold vss cap_cmim w=10u l=10u
* two unit fingers of 1/2 um from nbias, 4 uA
xbleed hold nbias vss vss sg13_lv_nmos w=2u l=2u ng=2

* replica, matched to one detector with its feed, bleed and capacitor
xrgrep tapr grep vss rhigh w=0.5u l=16u
xdrep vdd grep rep vss sg13_lv_nmos w=2u l=0.25u
xcrep rep vss cap_cmim w=10u l=10u
xbleedrep rep nbias vss vss sg13_lv_nmos w=2u l=2u ng=2

* OTA tail bias
* unit 1/2 um mirror of nbias, 2 uA into the PMOS diode
xpbiasn pbias nbias vss vss sg13_lv_nmos w=1u l=2u
* two PMOS units of 2/2 um, so that one unit carries 1 uA
xpbiasp pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2
* 0.5/0.13 um pulls the PMOS gates to vdd while en is low
xpbiasoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 0.7 of a PMOS unit, 0.7 uA, which slews the tail gates at about 0.3 V/us and
* brings the amplitude to 90 % within 0.3 us of the oscillation's start
xtail source pbias vdd vdd sg13_lv_pmos w=1.4u l=2u

* OTA pair and mirror
* 2/2 um at 0.35 uA, about 6 uS, which puts the loop crossover near 0.7 MHz
* hold drives the output side, so a larger amplitude lowers vtail
xpairrep mirror rep source source sg13_lv_pmos w=2u l=2u
xpairhold vtail hold source source sg13_lv_pmos w=2u l=2u
* 0.3/8 um at 0.35 uA, 0.4 to 0.5 V, close to vtail, so both halves see the same drain voltage
xmirrorin mirror mirror vss vss sg13_lv_nmos w=0.3u l=8u
xmirrorout vtail mirror vss vss sg13_lv_nmos w=0.3u l=8u

* vtail precharge
* The follower lifts vtail quickly to where a core tail finger carries 0.22 uA, 0.14 to
* 0.27 V below the regulated vtail, and fades by e for every 31 to 39 mV above it.
* two PMOS units, 2 uA into the stack
xpresource pretop pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2
* five follower fingers of 0.5/0.5 um, so the follower carries 0.4 uA at the end of precharge
xprelevel pretop pretop pretail vss sg13_lv_nmos w=2.5u l=0.5u ng=5
* nine core tail fingers of 0.4/0.75 um, the core's unit, 0.22 uA each
xpretail pretail pretail vss vss sg13_lv_nmos w=3.6u l=0.75u ng=9
* one follower finger, tens of uA into vtail at enable
xprefollow vdd pretop vtail vss sg13_lv_nmos w=0.5u l=0.5u
* 0.5/0.13 um holds the follower gate at vss while en is low
xpreoff pretop enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* precharge release
* The release pulls the follower gate down once the amplitude nears its target, so that
* the follower adds no conductance to vtail at any regulated point, wherever vtail sits.
* 0.6/2 um, eight mirror units, 2.8 uA against the stack's 2 uA when the mirror carries
* half the OTA tail, and 0.3 uA while hold is still 0.1 V below the replica
xprerelease pretop mirror vss vss sg13_lv_nmos w=0.6u l=2u

* idle clamp
* 1/0.13 um discharges the tail gates within 10 ns of disable
xclamp vtail enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends tnull_aac
