TNULL amplitude loop testbench

.param ten=100n trf=2u rforce=1e12
.param amp1=0.38 amp2=0.42

* supplies
vdd vdd 0 {vdd}
vtank vtank 0 {vdd}
vbench bench 0 {vdd}

* bias current with a mirror's output resistance and pad capacitance
ibench bench ibias 10u
rbench ibias 0 10meg
cbench ibias 0 200f

* enable with a 1 ns edge through a gate driver's resistance
ven enable 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren enable en 1k

* code 32
vb5 b5 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* tank drive, differential peak amplitude on node amp, Q leads I by 90 degrees
vamp amp 0 pwl(0 0 {trf} 0 {trf+0.5n} {amp1} {trf+17.5n} {amp1} {trf+18n} {amp2})
bip ipx 0 v = {vdd} + 0.5*v(amp)*sin(2*pi*2.4e9*time)
bin inx 0 v = {vdd} - 0.5*v(amp)*sin(2*pi*2.4e9*time)
bqp qpx 0 v = {vdd} + 0.5*v(amp)*cos(2*pi*2.4e9*time)
bqn qnx 0 v = {vdd} - 0.5*v(amp)*cos(2*pi*2.4e9*time)
vmip ipx ip 0
vmin inx in 0
vmqp qpx qp 0
vmqn qnx qn 0

* blocks, with the tanks and the core as the real loads
xaac ip in qp qn vtail nbias en vdd 0 tnull_aac
xbias ibias en nbias vdd 0 tnull_bias
xcore ip in qp qn vtail en b0 b1 b2 b3 b4 b5 0 tnull_core
xtanki ip in vtank 0 tnull_tank
xtankq qp qn vtank 0 tnull_tank
xwtail vtail 0 cparasitic c=30f
xwbias nbias 0 cparasitic c=10f

* vtail forcing, open unless rforce is lowered
* vtail steps from 0.40 to 0.70 V by 0.05 V, 3.125 ns apiece
vforce force 0 pwl(0 0.40
+ {trf+3.125n} 0.40 {trf+3.2n} 0.45 {trf+6.25n} 0.45 {trf+6.325n} 0.50 {trf+9.375n} 0.50 {trf+9.45n} 0.55
+ {trf+12.5n} 0.55 {trf+12.575n} 0.60 {trf+15.625n} 0.60 {trf+15.7n} 0.65 {trf+18.75n} 0.65 {trf+18.825n} 0.70)
rforce force vtail {rforce}

.control
set num_threads=1
let steps = 0

* run enable from idle without drive, loop free
save v(vtail) i(vdd)
tran 2n 2400n
let steps = steps + length(time)
meas tran idle_a avg i(vdd) from=50n to=95n
let idle_ua = -idle_a*1e6
* take the slew across the start-up window of the core
meas tran tlow when v(vtail)=0.45 rise=1
meas tran thigh when v(vtail)=0.55 rise=1
let slew_v_per_us = 0.1/(thigh-tlow)/1e6
echo "idle_ua = $&idle_ua"
echo "slew_v_per_us = $&slew_v_per_us"

* run two drive amplitudes with the loop free
* the drive starts 24 ns after enable, so that the detector gates have settled, and the
* time step is left to the truncation error, which holds it near 12 ps once the drive runs
alterparam ten=1n
alterparam trf=25n
reset
save v(vtail) i(vdd) v(xaac.hold) v(xaac.rep)
tran 0.1n 55n
let steps = steps + length(time)

* find the drive amplitude where hold meets replica
let error = v(xaac.hold) - v(xaac.rep)
meas tran error1 avg error from=40n to=42.5n
meas tran error2 avg error from=52.5n to=55n
let error1_mv = error1*1000
let error2_mv = error2*1000
let amp_balance = 0.38 + 0.04*error1/(error1 - error2)
let amp_balance_mv = amp_balance*1000
echo "error1_mv = $&error1_mv"
echo "error2_mv = $&error2_mv"
echo "amp_balance_mv = $&amp_balance_mv"
meas tran iaac_a avg i(vdd) from=45n to=55n
let iaac_ua = -iaac_a*1e6
echo "iaac_ua = $&iaac_ua"

* run the core and tanks at that amplitude with vtail forced in steps
alterparam trf=5n
alterparam rforce=1
alterparam amp1=$&amp_balance
alterparam amp2=$&amp_balance
reset
save i(vmip) i(vmin) i(vmqp) i(vmqn) v(ip) v(in) v(qp) v(qn) v(vtank)
tran 0.1n 26.875n
let steps = steps + length(time)

* average the drive power over the last five periods of each vtail step
let power = (v(ip)-v(vtank))*i(vmip) + (v(in)-v(vtank))*i(vmin) + (v(qp)-v(vtank))*i(vmqp) + (v(qn)-v(vtank))*i(vmqn)
meas tran power1 avg power from=6.0417n to=8.125n
meas tran power2 avg power from=9.1667n to=11.25n
meas tran power3 avg power from=12.2917n to=14.375n
meas tran power4 avg power from=15.4167n to=17.5n
meas tran power5 avg power from=18.5417n to=20.625n
meas tran power6 avg power from=21.6667n to=23.75n
meas tran power7 avg power from=24.7917n to=26.875n
let power_uw = 1e6*vector(7)
let power_uw[0] = 1e6*power1
let power_uw[1] = 1e6*power2
let power_uw[2] = 1e6*power3
let power_uw[3] = 1e6*power4
let power_uw[4] = 1e6*power5
let power_uw[5] = 1e6*power6
let power_uw[6] = 1e6*power7
echo "drive power in uW from vtail 0.40 to 0.70 V by 0.05 V: $&power_uw"

* interpolate vtail where the drive power first turns negative
let vtail_balance_v = 0
let index = 1
while index < 7
  if vtail_balance_v eq 0
    if power_uw[index] < 0
      let vtail_balance_v = 0.35 + 0.05*index + 0.05*power_uw[index-1]/(power_uw[index-1] - power_uw[index])
    end
  end
  let index = index + 1
end
echo "vtail_balance_v = $&vtail_balance_v"
echo "steps = $&steps"
.endc
.end
