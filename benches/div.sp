* TNULL divider alone at half the regulated amplitude

.param freq=2.2e9 drive=0.1 rtank=377
* The deck runs on a step of at most 10 ps, which must resolve the CMOS edges.
* Gear, because the trapezoidal rule's step collapsed at a 2.6 GHz run edge in
* the retiming latch's tail; the deck reads counts, flags and AC admittances,
* which its damping does not move.
.option reltol=1e-3 method=gear

* supplies
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd_div}
ven en 0 {vdd}

* bias current with a mirror's output resistance
ibench vdd ibias 10u
rbench ibias 0 10meg
cbench ibias 0 200f
xbias ibias en nbias vdd 0 tnull_bias

* tank nodes around vdd, each behind half the tank's parallel resistance at resonance
* Q leads I by 90 degrees, then lags it by 90, and then leads and lags it by
* 30 and by 150 degrees, the edges of the samplers' 30 degree band.
.param t1=130n t2=260n t3=320n t4=380n t5=440n stop=1
bsip sip 0 v = {vdd} + {drive}*(time < {stop} ? 1 : 0)*sin(2*pi*{freq}*time)
bsin sin 0 v = {vdd} - {drive}*(time < {stop} ? 1 : 0)*sin(2*pi*{freq}*time)
bsqp sqp 0 v = {vdd} + {drive}*(time < {stop} ? 1 : 0)*sin(2*pi*{freq}*time + pi/180*(time < {t1} ? 90 : time < {t2} ? -90 : time < {t3} ? 30 : time < {t4} ? -30 : time < {t5} ? 150 : -150))
bsqn sqn 0 v = {vdd} - {drive}*(time < {stop} ? 1 : 0)*sin(2*pi*{freq}*time + pi/180*(time < {t1} ? 90 : time < {t2} ? -90 : time < {t3} ? 30 : time < {t4} ? -30 : time < {t5} ? 150 : -150))
vaip sip aip dc 0 ac 0
vain sin ain dc 0 ac 0
vaqp sqp aqp dc 0 ac 0
vaqn sqn aqn dc 0 ac 0
rip aip ip {rtank}
rin ain in {rtank}
rqp aqp qp {rtank}
rqn aqn qn {rtank}

* buffers and divider, with the wire loads of the macro
xbufi ip in oip oin en nbias vdd_div 0 tnull_buf
xbufq qp qn oqp oqn en nbias vdd_div 0 tnull_buf
xwoip oip 0 cparasitic c=6f
xwoin oin 0 cparasitic c=6f
xwoqp oqp 0 cparasitic c=6f
xwoqn oqn 0 cparasitic c=6f
xdiv oip oin oqp oqn en nbias run vdd_div 0 clk16 pre0 pre1 pre2 pre3 quad_ok tnull_div

* run from a logic output, 100 ps edges through 1 kohm
* Each gate lasts exactly 200 periods and opens a quarter period after a rising
* crossing of tank I, at the same phase as it closes, so the divider must count
* exactly 200 whatever its retiming latency.
.param gate=200 open_a={(floor(20n*freq)+0.25)/freq} open_b={(floor(150n*freq)+0.25)/freq}
vrun rund 0 pwl(0 0 {open_a} 0 {open_a+100p} {vdd_div} {open_a+gate/freq} {vdd_div} {open_a+gate/freq+100p} 0
+ {open_b} 0 {open_b+100p} {vdd_div} {open_b+gate/freq} {vdd_div} {open_b+gate/freq+100p} 0)
rrun rund run 1k
crun run 0 5f

* logic inputs
cclk16 clk16 0 5f
cpre0 pre0 0 5f
cpre1 pre1 0 5f
cpre2 pre2 0 5f
cpre3 pre3 0 5f
cquad quad_ok 0 5f

.control
set num_threads=1

* Vectors made before the first analysis belong to the constant plot, which
* every later plot sees, so the values carried from one analysis to the next
* are made here.
let half = 0
let steps = 0
let changes = 0
let cnode = 1.78e-12
let omega = 2*pi*2.4e9
let mean_c = vector(3)
let supplies = vector(3)
let c_sum = 0
let c_low = 0
let c_high = 0
let s = 0
let freqs = vector(2)
let freqs[0] = 2.2e9
let freqs[1] = 2.6e9
let k = 0
while k < 2
  let f = freqs[k]
  alterparam freq = $&f
  reset
  save v(ip) v(in) v(run) v(clk16) v(pre0) v(pre1) v(pre2) v(pre3) v(quad_ok) i(vdiv) v(vdd_div)
  tran 10p 500n 0 10p
  let steps = steps + length(time)
  meas tran level_div avg v(vdd_div) from=10n to=20n
  let half = level_div/2
  echo "frequency_ghz = $&f"

  * divider current with run high
  let open_a = (floor(20n*f) + 0.25)/f
  let close_a = open_a + 200/f
  meas tran idiv_run avg i(vdiv) from=$&open_a to=$&close_a
  let div_current_ma = -1e3*idiv_run
  echo "div_current_ma = $&div_current_ma"

  * gate A in the wanted order, gate B in the wrong order
  let vi = v(ip) - v(in)
  let last = length(time) - 1
  let before = last - 1
  let later = time[1,$&last]
  let high16 = v(clk16) gt half
  let positive_i = vi gt 0
  foreach start 20n 150n
    let open = (floor($start*f) + 0.25)/f
    let close = open + 200/f
    let read0 = open - 5n
    let read1 = close + 10n
    meas tran p0a find v(pre0) at=$&read0
    meas tran p1a find v(pre1) at=$&read0
    meas tran p2a find v(pre2) at=$&read0
    meas tran p3a find v(pre3) at=$&read0
    meas tran p0b find v(pre0) at=$&read1
    meas tran p1b find v(pre1) at=$&read1
    meas tran p2b find v(pre2) at=$&read1
    meas tran p3b find v(pre3) at=$&read1
    let pre_before = (p0a gt half) + 2*(p1a gt half) + 4*(p2a gt half) + 8*(p3a gt half)
    let pre_after = (p0b gt half) + 2*(p1b gt half) + 4*(p2b gt half) + 8*(p3b gt half)
    let inside_divider = (later gt read0) and (later lt read1)
    let inside_gate = (later gt open) and (later lt close)
    let falls16 = high16[0,$&before]*(1 - high16[1,$&last])*inside_divider
    let rises_i = (1 - positive_i[0,$&before])*positive_i[1,$&last]*inside_gate
    let count_divider = 16*floor(mean(falls16)*length(falls16) + 0.5) + pre_after - pre_before
    let count_cycles = floor(mean(rises_i)*length(rises_i) + 0.5)
    let count_error = count_divider - count_cycles
    echo "count_cycles = $&count_cycles"
    echo "count_error = $&count_error"
  end

  * quad_ok over the last 20 ns of each phase
  foreach window 110n 300n 420n
    let w1 = $window + 20n
    meas tran quad_min min v(quad_ok) from=$window to=$&w1
    let quad_lead = quad_min gt half
    echo "quad_lead = $&quad_lead"
  end
  foreach window 240n 360n 480n
    let w1 = $window + 20n
    meas tran quad_max max v(quad_ok) from=$window to=$&w1
    let quad_lag = quad_max gt half
    echo "quad_lag = $&quad_lag"
  end
  let k = k + 1
end

* hold of pre[3:0] for 10 us with run low
* A short gate leaves the prescaler in a definite state. The tanks run on for
* about 200 ns with the gate shut and then stop, so that the rest of the hold can
* take long steps under the simulator's own error control. The latches are
* static, so only leakage can move them there.
alterparam freq = 2.4e9
alterparam open_a = 20e-9
alterparam open_b = 1
alterparam stop = 300e-9
reset
save v(pre0) v(pre1) v(pre2) v(pre3)
tran 1n 10.2u
let steps = steps + length(time)
let limit = 0.2*half
foreach bit pre0 pre1 pre2 pre3
  meas tran held_min min v($bit) from=0.15u to=10.2u
  meas tran held_max max v($bit) from=0.15u to=10.2u
  let swing = held_max - held_min
  let changes = changes + (swing gt limit)
end
let hold_changes = changes
echo "hold_changes = $&hold_changes"
echo "steps = $&steps"

* input admittance of each tank node at 2.4 GHz, and its change with vdd_div
* A tank node of 1.78 pF moves the frequency by -dC/(2 C) for a change dC on
* every node.
save v(ip) v(in) v(qp) v(qn) i(vaip) i(vain) i(vaqp) i(vaqn)
let supplies[0] = 2*half
let supplies[1] = 1.14
let supplies[2] = 1.26
let s = 0
while s < 3
  let supply = supplies[s]
  alter vdiv dc = $&supply
  let c_sum = 0
  let c_low = 1
  let c_high = 0
  foreach node ip in qp qn
    alter vaip acmag = 0
    alter vain acmag = 0
    alter vaqp acmag = 0
    alter vaqn acmag = 0
    alter va$node acmag = 1
    ac lin 1 2.4g 2.4g
    let y = i(va$node)/v($node)
    let c_node = imag(y)/omega
    let g_node = real(y)
    let c_sum = c_sum + c_node
    let c_low = min(c_low, c_node)
    let c_high = max(c_high, c_node)
    if s eq 0
      let cin_ff = 1e15*c_node
      let gin_us = 1e6*g_node
      echo "cin_ff = $&cin_ff"
      echo "gin_us = $&gin_us"
    end
  end
  let mean_c[s] = c_sum/4
  if s eq 0
    let cin_spread_ff = 1e15*(c_high - c_low)
    echo "cin_spread_ff = $&cin_spread_ff"
  end
  let s = s + 1
end
let vdd_div_ppm = 1e6*abs(mean_c[2] - mean_c[1])/(2*cnode)
echo "vdd_div_ppm = $&vdd_div_ppm"
.endc
.end
