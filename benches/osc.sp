* TNULL macro from enable and from the wrong mode

.param code=32 ten=20n en0=0 vtail0=0 kick=0 inoise=1u

* Trapezoidal steps of exactly 20 ps keep the tank free of numerical damping.
* The loose reltol keeps every step at 20 ps, so the known phase error of the
* rule can be taken out of the frequency below.
.option reltol=1e-3

* supplies through the package and bond-wire resistance
vdd vsup 0 {vdd}
rsup vsup vdd 0.2
vdiv vsupdiv 0 {vdd_div}
rsupdiv vsupdiv vdd_div 0.2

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
.include circuits/tnull_macro.sp
xtop vdd vdd_div 0 en ibias b0 b1 b2 b3 b4 b5 run clk16 pre0 pre1 pre2 pre3 quad_ok ip in qp qn tnull_macro

* run from a logic output of the 20 MHz domain, 100 ps edges through 1 kohm
* The gate opens after start-up for about 1,000 tank cycles and closes before
* the frequency window, so that pre[3:0] is read while it holds.
vrun rund 0 pwl(0 0 2.4u 0 2.4001u {vdd_div} 2.82u {vdd_div} 2.8201u 0)
rrun rund run 1k
crun run 0 5f

* logic inputs on the divider's outputs
cclk16 clk16 0 5f
cpre0 pre0 0 5f
cpre1 pre1 0 5f
cpre2 pre2 0 5f
cpre3 pre3 0 5f
cquad quad_ok 0 5f

* tank noise, seeded, sized by the noise run below
ini ip in dc 0 trrandom(2 200p 0 {inoise})
inq qp qn dc 0 trrandom(2 200p 0 {inoise})

* wrong-mode start, vtail at its regulated value and a drive with Q lagging I,
* released after 15 ns
.ic v(xtop.xosc.vtail)={vtail0}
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

* Vectors made before the first analysis belong to the constant plot, which
* the later plots see, so the logic threshold that the wrong-mode run reads
* is made here.
let half = 0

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
save v(ip) v(in) v(qp) v(qn) i(vdd) i(vdiv) v(xtop.xosc.vtail) v(xtop.xosc.xcore.xcorei_sp) v(vdd_div) v(run) v(clk16) v(pre0) v(pre1) v(pre2) v(pre3) v(quad_ok)
tran 20p 3.02u 0 20p
let steps1 = length(time)
set steps_enable = $&steps1
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let supply = -i(vdd) - i(vdiv)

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

* divider supply, for the logic threshold
meas tran level_div avg v(vdd_div) from=2.45u to=2.8u
let half = level_div/2

* quad_ok from 100 ns after the start-up point to the end
let quad_from = max(ton_i, ton_q) + 100n
meas tran quad_low min v(quad_ok) from=$&quad_from to=3.02u
let quad_ok_enable = quad_low gt half
echo "quad_ok_enable = $&quad_ok_enable"

* count of the gated divider against tank I's own cycles
* The gate opens and closes at the midpoints of the run source's edges. The
* divider's count is pre[3:0]'s change plus 16 for each falling edge of clk16,
* the prescaler's wrap from 15 to 0.
meas tran pre0_before find v(pre0) at=2.39u
meas tran pre1_before find v(pre1) at=2.39u
meas tran pre2_before find v(pre2) at=2.39u
meas tran pre3_before find v(pre3) at=2.39u
meas tran pre0_after find v(pre0) at=2.9u
meas tran pre1_after find v(pre1) at=2.9u
meas tran pre2_after find v(pre2) at=2.9u
meas tran pre3_after find v(pre3) at=2.9u
let pre_before = (pre0_before gt half) + 2*(pre1_before gt half) + 4*(pre2_before gt half) + 8*(pre3_before gt half)
let pre_after = (pre0_after gt half) + 2*(pre1_after gt half) + 4*(pre2_after gt half) + 8*(pre3_after gt half)
let last = length(time) - 1
let before = last - 1
let high16 = v(clk16) gt half
let positive_i = vi gt 0
let later = time[1,$&last]
let inside_divider = (later gt 2.39u) and (later lt 2.9u)
let inside_gate = (later gt 2.40005u) and (later lt 2.82005u)
let falls16 = high16[0,$&before]*(1 - high16[1,$&last])*inside_divider
let rises_i = (1 - positive_i[0,$&before])*positive_i[1,$&last]*inside_gate
let count_divider = 16*floor(mean(falls16)*length(falls16) + 0.5) + pre_after - pre_before
let count_cycles = floor(mean(rises_i)*length(rises_i) + 0.5)
let count_error = count_divider - count_cycles
echo "count_cycles = $&count_cycles"
echo "count_divider = $&count_divider"
echo "count_error = $&count_error"

* clk16 against 16 tank periods over 20 of its periods inside the gate
meas tran c16a when v(clk16)=$&half fall=2 from=2.45u
meas tran c16b when v(clk16)=$&half fall=22 from=2.45u
meas tran tia when vi=0 rise=1 from=$&c16a
meas tran tib when vi=0 rise=1 from=$&c16b
let clk16_ratio = ((c16b - c16a)/20)/((tib - tia)/320)
echo "clk16_ratio = $&clk16_ratio"

* supply currents with the divider running
meas tran isup_run avg supply from=2.45u to=2.8u
meas tran idiv_run avg i(vdiv) from=2.45u to=2.8u
let idd_ma = 1e3*isup_run
let idd_div_ma = -1e3*idiv_run
echo "idd_ma = $&idd_ma"
echo "idd_div_ma = $&idd_div_ma"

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

* regulated tail voltage
meas tran vtail_end avg v(xtop.xosc.vtail) from=2.92u to=3.02u
let vtail_v = vtail_end
echo "vtail_v = $&vtail_v"

* lowest drain-source voltage of the core tail, and its margin over the
* saturation voltage that the kit's model gives at the regulated vtail
meas tran vdsmin min v(xtop.xosc.xcore.xcorei_sp) from=2.92u to=3.02u
let tail_vds_min_mv = 1e3*vdsmin
echo "tail_vds_min_mv = $&tail_vds_min_mv"
set vdsmin_value = $&vdsmin
set vtail_value = $&vtail_end

* run from a forced wrong mode
alterparam kick = 0.3m
alterparam en0 = 1
alterparam vtail0 = $&vtail_end
reset
save v(ip) v(in) v(qp) v(qn) v(quad_ok)
tran 20p 0.5u 0 20p
let steps2 = length(time)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* quad_ok while the tanks still run in the wrong mode, 10 to 30 ns after the
* drive ends (they turn near 90 ns at typical), and after they recover
meas tran quad_wrong_high max v(quad_ok) from=25n to=45n
let quad_ok_wrong = quad_wrong_high lt half
echo "quad_ok_wrong = $&quad_ok_wrong"
meas tran quad_recovered_low min v(quad_ok) from=0.45u to=0.5u
let quad_ok_recovered = quad_recovered_low gt half
echo "quad_ok_recovered = $&quad_ok_recovered"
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
