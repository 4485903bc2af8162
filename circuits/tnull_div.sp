* TNULL output divider
.subckt tnull_div ip in qp qn en nbias run vdd_div vss clk16 pre0 pre1 pre2 pre3 quad_ok

* prescaler on buffer I, a replica of its clock input on buffer Q
xpre ip in run en nbias vdd_div vss clk16 pre0 pre1 pre2 pre3 tnull_div_prescaler
xclockload qp qn vdd_div vss tnull_div_clock_load

* quadrature flag
xquad ip in qp qn en nbias vdd_div vss quad_ok tnull_div_quad
.ends tnull_div


* CML latch, transparent while ckp is high
.subckt tnull_div_cml_latch dp dn ckp ckn qp qn hold tail nbias vdd_div vss

* clock pair
* 4/0.13 um, low overdrive, so 0.1 V differential peak steers most of the tail
xcktrack track ckp tail vss sg13_lv_nmos w=4u l=0.13u
xckhold hold ckn tail vss sg13_lv_nmos w=4u l=0.13u

* track pair
* 1/0.13 um, small drain load on the outputs
xtrackp qn dp track vss sg13_lv_nmos w=1u l=0.13u
xtrackn qp dn track vss sg13_lv_nmos w=1u l=0.13u

* hold pair
* 2.5/0.13 um, loop gain well above 1 at 25 uA a side
xholdp qn qp hold vss sg13_lv_nmos w=2.5u l=0.13u
xholdn qp qn hold vss sg13_lv_nmos w=2.5u l=0.13u

* loads
* 7 kohm, 0.35 V of swing at 50 uA; the stage free-runs near 1.3 GHz, so it divides
* down to 0.1 V of clock at 2.6 GHz
xloadp vdd_div qp vss rppd w=0.5u l=14u
xloadn vdd_div qn vss rppd w=0.5u l=14u

* tail
* 25 unit fingers of 1/2 um from nbias, 50 uA
xtail tail nbias vss vss sg13_lv_nmos w=25u l=2u ng=25
.ends tnull_div_cml_latch

* run retiming latch, transparent while ckp is high
.subckt tnull_div_retime run ckp ckn stop go nbias vdd_div vss

* clock pair
* 4/0.13 um, steers the 140 uA tail
xcktrack track ckp tail vss sg13_lv_nmos w=4u l=0.13u
xckhold hold ckn tail vss sg13_lv_nmos w=4u l=0.13u

* run complement
* 0.3/0.15/0.13 um, trip point near half of vdd_div
xinvp runb run vdd_div vdd_div sg13_lv_pmos w=0.3u l=0.13u
xinvn runb run vss vss sg13_lv_nmos w=0.15u l=0.13u

* track pair
* 1/0.13 um, fully switched by the rail-to-rail run
xtrackrun stop run track vss sg13_lv_nmos w=1u l=0.13u
xtrackrunb go runb track vss sg13_lv_nmos w=1u l=0.13u

* hold pair
* 1/0.13 um, loop gain of about 3 with the 5.7 kohm loads
xholdp stop go hold vss sg13_lv_nmos w=1u l=0.13u
xholdn go stop hold vss sg13_lv_nmos w=1u l=0.13u

* loads
* 5.7 kohm, 0.8 V of swing at 140 uA; go settles in about 60 ps, inside the 190 ps clock
* phase at 2.6 GHz
xloads vdd_div stop vss rppd w=0.5u l=11u
xloadg vdd_div go vss rppd w=0.5u l=11u

* tail
* 70 unit fingers of 1/2 um from nbias, 140 uA
xtail tail nbias vss vss sg13_lv_nmos w=70u l=2u ng=70
.ends tnull_div_retime

* static toggle stage, q toggles on the falling edge of c
.subckt tnull_div_toggle c cb q qb vdd_div vss

* master, transparent while c is high
* 0.8/0.13 um gate, passes q onto the master node
xtgmn m c q vss sg13_lv_nmos w=0.8u l=0.13u
xtgmp m cb q vdd_div sg13_lv_pmos w=0.8u l=0.13u
* 0.6/1.5/0.13 um, drives the slave node through the slave gate
xmasn mb m vss vss sg13_lv_nmos w=0.6u l=0.13u
xmasp mb m vdd_div vdd_div sg13_lv_pmos w=1.5u l=0.13u
* 0.15/0.6 um keeper, under a fifth of the gates' drive, so every write wins
xkeepmn m mb vss vss sg13_lv_nmos w=0.15u l=0.6u
xkeepmp m mb vdd_div vdd_div sg13_lv_pmos w=0.15u l=0.6u

* slave, transparent while c is low
* 0.8/0.13 um gate, passes the master inverter onto the slave node
xtgsn s cb mb vss sg13_lv_nmos w=0.8u l=0.13u
xtgsp s c mb vdd_div sg13_lv_pmos w=0.8u l=0.13u
* 0.8/1.6/0.13 um, drives qb, the output inverter and the next stage's cb
xslvn qb s vss vss sg13_lv_nmos w=0.8u l=0.13u
xslvp qb s vdd_div vdd_div sg13_lv_pmos w=1.6u l=0.13u
* 0.15/0.6 um keeper, same as the master keeper
xkeepsn s qb vss vss sg13_lv_nmos w=0.15u l=0.6u
xkeepsp s qb vdd_div vdd_div sg13_lv_pmos w=0.15u l=0.6u

* output
* 1.5/3/0.13 um, drives 10 fF of load, the next stage and the master gate in about 40 ps;
* the loop through both gates must settle within the 370 ps half period of pre0 at ss
xoutn q qb vss vss sg13_lv_nmos w=1.5u l=0.13u
xoutp q qb vdd_div vdd_div sg13_lv_pmos w=3u l=0.13u
.ends tnull_div_toggle

* prescaler
.subckt tnull_div_prescaler ip in run en nbias vdd_div vss clk16 pre0 pre1 pre2 pre3
* en is not used inside: every current comes from nbias, which is clamped while en is low.

* clock coupling
* The buffer's 1.0 V common mode leaves the clock pairs no headroom, so the clock is
* AC-coupled and rebiased near 0.8 V.
* 6x6 um, 55 fF, about three times the clock gates, so they see 0.75 of the buffer swing
xccp ip ckp cap_cmim w=6u l=6u
xccn in ckn cap_cmim w=6u l=6u
* 100 kohm, a 30 MHz corner with the coupling cap
xrckp ckbias ckp vss rhigh w=0.5u l=34u
xrckn ckbias ckn vss rhigh w=0.5u l=34u

* run retiming, transparent while the clock is low
xretime run ckn ckp stop go nbias vdd_div vss tnull_div_retime
* The clock bias is the common mode of the retiming latch, 0.4 V below vdd_div,
* tapped between its outputs; it follows the tail current and is vdd_div while en is low.
* 2 x 100 kohm, 4 uA between the outputs
xrbiass stop ckbias vss rhigh w=0.5u l=34u
xrbiasg go ckbias vss rhigh w=0.5u l=34u

* CML divide-by-2
xmaster sn sp ckp ckn mp mn mhold mtail nbias vdd_div vss tnull_div_cml_latch
xslave mp mn ckn ckp sp sn shold stail nbias vdd_div vss tnull_div_cml_latch

* master gate
* The freeze inverter pulls down to the master tail, not to vss, which moves its trip point
* to the middle of the swing of go and keeps the steal device fully off while run is high.
* The retiming latch lets part of a run edge through while it holds, but that never reaches
* the trip point, so freeze changes only while the master holds.
* 1.5/0.13 um pull-up, 0.5/0.13 um pull-down, trip point near 0.8 V; small, because the
* pull-down empties freeze into the master tail
xfreezep freeze go vdd_div vdd_div sg13_lv_pmos w=1.5u l=0.13u
xfreezen freeze go mtail vss sg13_lv_nmos w=0.5u l=0.13u
* 1.5/0.13 um; with vdd_div on its gate, 0.3 V above the clock peaks, it takes 90 % of the
* master tail from the 4 um clock device
xsteal mhold freeze mtail vss sg13_lv_nmos w=1.5u l=0.13u

* CML to CMOS
* The first half period after the gate opens can be 80 ps short, so the stage must pass
* a 300 ps pulse whole at ss and 70 C; at half this current pre0 gave a 0.8 V runt there
* that the first toggle missed.
* 2/0.13 um pair, 3/0.13 um mirror, 120 uA tail of 60 unit fingers; the tail current
* sets the slew of cvo, and the small mirror keeps its pole well above 2.6 GHz
xcvp cvd sp cvs vss sg13_lv_nmos w=2u l=0.13u
xcvn cvo sn cvs vss sg13_lv_nmos w=2u l=0.13u
xcvmd cvd cvd vdd_div vdd_div sg13_lv_pmos w=3u l=0.13u
xcvmo cvo cvd vdd_div vdd_div sg13_lv_pmos w=3u l=0.13u
xcvtail cvs nbias vss vss sg13_lv_nmos w=60u l=2u ng=60
* 2/0.13 um and 0.6/0.13 um, trip point near 0.63 V, inside the 0.3 to 1.1 V swing of cvo;
* a weaker NMOS would center it but slows pre0b, the first stage's clock
xcvip pre0b cvo vdd_div vdd_div sg13_lv_pmos w=2u l=0.13u
xcvin pre0b cvo vss vss sg13_lv_nmos w=0.6u l=0.13u
* 2/4/0.13 um, drives pre0 and the first stage
xcvop pre0 pre0b vdd_div vdd_div sg13_lv_pmos w=4u l=0.13u
xcvon pre0 pre0b vss vss sg13_lv_nmos w=2u l=0.13u

* static divide-by-8
xdiv1 pre0 pre0b pre1 pre1b vdd_div vss tnull_div_toggle
xdiv2 pre1 pre1b pre2 pre2b vdd_div vss tnull_div_toggle
xdiv3 pre2 pre2b pre3 pre3b vdd_div vss tnull_div_toggle
* clk16 is the top bit itself
vclk16 clk16 pre3 0
.ends tnull_div_prescaler

* replica of the prescaler clock inputs for buffer Q
.subckt tnull_div_clock_load ip in vdd_div vss

* coupling and bias, as in the prescaler
* 6x6 um, 55 fF
xccp ip ckp cap_cmim w=6u l=6u
xccn in ckn cap_cmim w=6u l=6u
* 100 kohm, to vdd_div because the replica has no clock bias of its own
xrckp vdd_div ckp vss rhigh w=0.5u l=34u
xrckn vdd_div ckn vss rhigh w=0.5u l=34u

* clock gates
* The prescaler hangs 12 um of clock devices on each side, switching between saturation
* and cut-off. Without a bias current the replica cannot hold their drains and sources at
* the same levels, so one device in inversion stands in for them.
* 11/0.13 um, matches buffer Q to buffer I within 1 degree and 4 % at 2.4 GHz
xgatep vss ckp vss vss sg13_lv_nmos w=11u l=0.13u ng=2
xgaten vss ckn vss vss sg13_lv_nmos w=11u l=0.13u ng=2
.ends tnull_div_clock_load


* master-slave CML sampler
.subckt tnull_div_sampler ckp ckn dp dn op on vb nbias vdd_div vss

* input coupling
* Couple clock and data through equal caps, so that each buffer output carries
* the same load whichever sampler input it drives. The data gates then sit at
* vdd_div, which leaves the clock pair and tail their headroom.
* 4x4 um, 24 fF, four times the clock gates
xccp ckp ckgp cap_cmim w=4u l=4u
xccn ckn ckgn cap_cmim w=4u l=4u
xcdp dp dgp cap_cmim w=4u l=4u
xcdn dn dgn cap_cmim w=4u l=4u
* 100 kohm gate feeds, a 70 MHz corner with the coupling caps
xrcp vb ckgp vss rhigh w=0.5u l=30u
xrcn vb ckgn vss rhigh w=0.5u l=30u
xrdp vdd_div dgp vss rhigh w=0.5u l=30u
xrdn vdd_div dgn vss rhigh w=0.5u l=30u

* master, tracks while the clock is low
* 3/0.13 um clock pair, three quarters of the tail
xmcd mcd ckgn cs vss sg13_lv_nmos w=3u l=0.13u ng=2
xmcl mcl ckgp cs vss sg13_lv_nmos w=3u l=0.13u ng=2
* 1/0.13 um data pair, a small gate behind the coupling cap
xmdp mon dgp mcd vss sg13_lv_nmos w=1u l=0.13u
xmdn mop dgn mcd vss sg13_lv_nmos w=1u l=0.13u
* 2/0.13 um latch, loop gain 1.7 on the whole master current. A wider latch
* decides early at the slow corner, because the lag of the loads then dominates.
xmlp mon mop mcl vss sg13_lv_nmos w=2u l=0.13u
xmln mop mon mcl vss sg13_lv_nmos w=2u l=0.13u
* 5 kohm loads, 0.26 V of swing at 52 uA
xrmp vdd_div mop vss rppd w=0.5u l=9.6u
xrmn vdd_div mon vss rppd w=0.5u l=9.6u

* slave, tracks while the clock is high
* 1/0.13 um clock pair, a quarter of the tail
xscd scd ckgp cs vss sg13_lv_nmos w=1u l=0.13u
xscl scl ckgn cs vss sg13_lv_nmos w=1u l=0.13u
* 0.5/0.13 um data pair, a light load on the master
xsdp on mop scd vss sg13_lv_nmos w=0.5u l=0.13u
xsdn op mon scd vss sg13_lv_nmos w=0.5u l=0.13u
* 0.3/1 um latch, in strong inversion, so that the little current it keeps
* in the track phase gives it little gain and hysteresis
xslp on op scl vss sg13_lv_nmos w=0.3u l=1u
xsln op on scl vss sg13_lv_nmos w=0.3u l=1u
* 40 kohm loads, the latch needs them to hold at the fast corner and 70 C
xrsp vdd_div op vss rhigh w=0.5u l=12u
xrsn vdd_div on vss rhigh w=0.5u l=12u

* tail
* 35 unit fingers of 1/2 um from nbias, 70 uA
xtail cs nbias vss vss sg13_lv_nmos w=35u l=2u ng=35
.ends tnull_div_sampler

.subckt tnull_div_quad ip in qp qn en nbias vdd_div vss quad_ok

* samplers, Q at the rising edge of I and I at the rising edge of Q
xlead ip in qp qn lead_p lead_n vb nbias vdd_div vss tnull_div_sampler
xlag qp qn ip in lag_p lag_n vb nbias vdd_div vss tnull_div_sampler

* clock bias
* Set vb at 0.64 of vdd_div, so that the tail keeps 0.18 V at the slow corner
* and 0 C. About 4 uA while en is high.
xrbt vdd_div vb vss rhigh w=0.5u l=33u
xrbb vb vsw vss rhigh w=0.5u l=58u
* 1/0.13 um switch, off while en is low
xsw vsw en vss vss sg13_lv_nmos w=1u l=0.13u

* flag
* Compare each slave's outputs with a pair, and pull sense low while lead is
* low or lag is high. The mirror returns half the current of the good side, so
* a single bad side still wins.
* 1/1 um pairs, near weak inversion, so that the 50 mV that the samplers give at 30 degrees
* at the fast corner and 70 C still steers them; 0.3/4 um pairs needed about 100 mV there
xcmplead sense lead_n cmp vss sg13_lv_nmos w=1u l=1u
xcmpleadb good lead_p cmp vss sg13_lv_nmos w=1u l=1u
xcmplag sense lag_p cmp vss sg13_lv_nmos w=1u l=1u
xcmplagb good lag_n cmp vss sg13_lv_nmos w=1u l=1u
* one unit finger of 1/2 um from nbias, 2 uA
xcmptail cmp nbias vss vss sg13_lv_nmos w=1u l=2u
* 1/0.5 um diode and 0.5/0.5 um output, half of the good current
xmirdio good good vdd_div vdd_div sg13_lv_pmos w=1u l=0.5u
xmirout sense good vdd_div vdd_div sg13_lv_pmos w=0.5u l=0.5u

* level
* 1/0.13 um, well above the sink with sense at 0.6 V and off with sense at vdd_div
xpusense wrong_mode sense vdd_div vdd_div sg13_lv_pmos w=1u l=0.13u
* 1/4 um from nbias, 1 uA
xsink wrong_mode nbias vss vss sg13_lv_nmos w=1u l=4u
* 0.5/0.13 um holds quad_ok low while en is low
xpuen wrong_mode en vdd_div vdd_div sg13_lv_pmos w=0.5u l=0.13u
* 1/0.13 um and 0.5/0.13 um inverter, drives the 10 fF of the logic
xinvp quad_ok wrong_mode vdd_div vdd_div sg13_lv_pmos w=1u l=0.13u
xinvn quad_ok wrong_mode vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tnull_div_quad
