* TNULL oscillator from enable and from the wrong mode

.param code=32 ten=20n en0=0 vtail0=0 kick=0 inoise=1u

* Trapezoidal steps of exactly 20 ps keep the tank free of numerical damping.
* The loose reltol keeps every step at 20 ps, so the known phase error of the
* rule can be taken out of the frequency below.
.option reltol=1e-3

* supply through the package and bond-wire resistance
vdd vsup 0 {vdd}
rsup vsup vdd 0.2

* bias current with a mirror's output resistance
vbench bench 0 {vdd}
ibench bench ibias 10u
rbench ibias 0 10meg
cbench ibias 0 200f

* enable with a 100 ps edge through a driver's resistance
ven enable 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+100p} {vdd})
ren enable en 200

* code bits from the trim register
vb0 b0d 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3d 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4d 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5d 0 {vdd*(floor(code/32)-2*floor(code/64))}
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k
rb4 b4d b4 1k
rb5 b5d b5 1k

.include circuits/tnull_osc.sp
xosc vdd 0 en ibias b0 b1 b2 b3 b4 b5 ip in qp qn tnull_osc

* next stage, a divider input on each output
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f

* tank noise, seeded, sized by the noise run below
ini ip in dc 0 trrandom(2 200p 0 {inoise})
inq qp qn dc 0 trrandom(2 200p 0 {inoise})

* wrong-mode start, vtail at its regulated value and a drive with Q lagging I,
* released after 15 ns
.ic v(xosc.vtail)={vtail0}
bki ip in i = {kick}*(time < 15n ? cos(2*pi*2.4e9*time) : 0)
bkq qp qn i = {kick}*(time < 15n ? cos(2*pi*2.4e9*time - pi/2) : 0)

* spare tank for the noise run
xnoise np nn vdd 0 tnull_tank
inz np nn dc 0 ac 1

* copy of one side of the core tail, for its saturation voltage at the regulated vtail
xtailcopy copyd copyg 0 0 sg13_lv_nmos w=62.8u l=0.75u ng=157
vcopyd copyd 0 0.3
vcopyg copyg 0 0

.control

* size the tank noise from its thermal noise at 2.4 GHz
* A held sample of 200 ps has a density of 2 sigma^2 T sinc^2(f T) at f. A
* shorter sample would put a breakpoint on every step and cost four times more.
noise v(np,nn) inz lin 1 2.4g 2.4g
let density = inoise_spectrum
let hold = sin(pi*0.48)/(pi*0.48)
let sigma = density/(hold*sqrt(2*200e-12))
let noise_pa = 1e12*density
echo "noise_pa = $&noise_pa"
alterparam inoise = $&sigma

* run from enable
reset
* the extracted core is flat, so its I stage's sp net is xcorei_sp
save v(ip) v(in) v(qp) v(qn) i(vdd) v(xosc.vtail) v(xosc.xcore.xcorei_sp)
tran 20p 3.02u 0 20p
let steps1 = length(time)
set steps_enable = $&steps1
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let supply = -i(vdd)

* idle current before enable
meas tran idle avg supply from=5n to=19n
let idle_ua = 1e6*idle
echo "idle_ua = $&idle_ua"

* envelope in 20 ns windows
let nwin = 150
let env_i = vector(150)
let env_q = vector(150)
let k = 0
while k < nwin
  let w0 = 20n + k*20n
  let w1 = w0 + 20n
  meas tran peak_i max vi from=$&w0 to=$&w1
  meas tran peak_q max vq from=$&w0 to=$&w1
  let env_i[k] = peak_i
  let env_q[k] = peak_q
  let k = k + 1
end

* regulated amplitude from the last window, which must agree within 1 % with
* the one before it and with the one 0.5 us earlier
let final_i = env_i[149]
let final_q = env_q[149]
let settle_i = max(abs(env_i[149]/env_i[148] - 1), abs(env_i[149]/env_i[124] - 1))
let settle_q = max(abs(env_q[149]/env_q[148] - 1), abs(env_q[149]/env_q[124] - 1))
let settle_pct = 100*max(settle_i, settle_q)
echo "settle_pct = $&settle_pct"
if settle_pct < 1
  let amp_i_mv = 1e3*final_i
  let amp_q_mv = 1e3*final_q
  echo "amp_i_mv = $&amp_i_mv"
  echo "amp_q_mv = $&amp_q_mv"
else
  echo "the envelope had not settled within 1 % at 3 us, so no amplitude is given"
end

* start-up to 90 % of the regulated amplitude, and overshoot
let target_i = 0.9*final_i
let target_q = 0.9*final_q
meas tran ton_i when vi=$&target_i cross=1 from=20n
meas tran ton_q when vq=$&target_q cross=1 from=20n
let startup_ns = 1e9*(max(ton_i, ton_q) - 20n)
echo "startup_ns = $&startup_ns"
let over_i = vecmax(env_i)/final_i - 1
let over_q = vecmax(env_q)/final_q - 1
let overshoot_pct = 100*max(max(over_i, over_q), 0)
echo "overshoot_pct = $&overshoot_pct"

* frequency, phase and current over the last 100 ns
meas tran t0 when vi=0 rise=1 from=2.92u
meas tran t1 when vi=0 rise=201 from=2.92u
meas tran tq when vq=0 rise=1 from=2.92u
let period = (t1 - t0)/200

* remove the trapezoidal rule's phase error, f = tan(pi f' h)/(pi h)
let freq_ghz = 1e-9*tan(pi*20p/period)/(pi*20p)
echo "freq_ghz = $&freq_ghz"
let lead = (t0 - tq)/period
let lead = lead - floor(lead)
let phase_deg = 360*lead
if phase_deg > 180
  let phase_deg = phase_deg - 360
end
echo "phase_deg = $&phase_deg"
meas tran isup avg supply from=2.92u to=3.02u
let idd_ma = 1e3*isup
echo "idd_ma = $&idd_ma"

* regulated tail voltage
meas tran vtail_end avg v(xosc.vtail) from=2.92u to=3.02u
let vtail_v = vtail_end
echo "vtail_v = $&vtail_v"

* lowest drain-source voltage of the core tail, and its margin over the
* saturation voltage that the kit's model gives at the regulated vtail
meas tran vdsmin min v(xosc.xcore.xcorei_sp) from=2.92u to=3.02u
let tail_vds_min_mv = 1e3*vdsmin
echo "tail_vds_min_mv = $&tail_vds_min_mv"
set vdsmin_value = $&vdsmin
set vtail_value = $&vtail_end

* run from a forced wrong mode
alterparam kick = 0.3m
alterparam en0 = 1
alterparam vtail0 = $&vtail_end
reset
save v(ip) v(in) v(qp) v(qn)
tran 20p 0.5u 0 20p
let steps2 = length(time)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran t0 when vi=0 rise=1 from=0.45u
meas tran t1 when vi=0 rise=101 from=0.45u
meas tran tq when vq=0 rise=1 from=0.45u
let period = (t1 - t0)/100
let lead = (t0 - tq)/period
let lead = lead - floor(lead)
let phase_deg = 360*lead
if phase_deg > 180
  let phase_deg = phase_deg - 360
end
echo "phase_deg = $&phase_deg"

let steps = $steps_enable + steps2
echo "steps = $&steps"

* saturation voltage of the tail copy at the regulated vtail
alter vcopyg dc = $vtail_value
op
let tail_vdss = @n.xtailcopy.nsg13_lv_nmos[vdss]
let tail_margin_mv = 1e3*($vdsmin_value - tail_vdss)
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
