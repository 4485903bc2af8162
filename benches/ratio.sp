* TNULL coupling ratio and I/Q balance
* tank nodes driven at 0.4 V in quadrature at 2.4 GHz through 50 ohm, vtail from a bench bias

* code 43 is the searched code of the typical corner on the extracted core (search bench)
.param code=43
* balancing unit current from the stage bench at the typical corner (extracted core), held at every corner
.param iunit=3.6374u

* tail reference, ten units like the core's, fed by the bench
iref vdd vref {10*iunit}
xref vref vref 0 0 sg13_lv_nmos w=4u l=0.75u ng=10
rtail vref vtail 10k
ctail vtail 0 1p

vdd vdd 0 {vdd}
ven en 0 {vdd}

* code bits from the trim register
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* drive envelope, a raised cosine over the first 4 cycles
* Start every tank node at vdd, because the source nodes of the bits that are
* off float, and a drive that starts at its peak charges them unevenly between
* the arrays for many cycles.
benv env 0 v = 0.5 - 0.5*cos(pi*min(time*2.4e9/4, 1))

* tank nodes in quadrature through 50 ohm, Q leading I
bip ip0 0 v = vdd + 0.2*v(env)*sin(2*pi*2.4e9*time)
bin in0 0 v = vdd - 0.2*v(env)*sin(2*pi*2.4e9*time)
bqp qp0 0 v = vdd + 0.2*v(env)*cos(2*pi*2.4e9*time)
bqn qn0 0 v = vdd - 0.2*v(env)*cos(2*pi*2.4e9*time)
rip ip0 ip 50
rin in0 in 50
rqp qp0 qp 50
rqn qn0 qn 50

* core current sense
vsense vssc 0 0

xdut ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vssc tnull_core

.control
set steps_total = 0

* read cycles 10 to 20
let t_start = 10/2.4e9
let t_stop = 20/2.4e9
let scale = 2/(t_stop - t_start)

* fundamentals at the searched code, code 0 and code 63
* Currents are taken as the core delivers them to the drives, as it would to
* the tank, so that each array's admittance lies near the positive real axis.
let ii_cos = vector(3)
let ii_sin = vector(3)
let iq_cos = vector(3)
let iq_sin = vector(3)
let vi_cos = vector(3)
let vi_sin = vector(3)
let vq_cos = vector(3)
let vq_sin = vector(3)
let supply = vector(3)
let k = 0
while k < 3
  if k = 1
    alterparam code = 0
  end
  if k = 2
    alterparam code = 63
  end
  reset
  save i(bip) i(bin) i(bqp) i(bqn) v(ip) v(in) v(qp) v(qn) i(vsense)
  tran 1p $&t_stop 0 1p
  let steps_run = length(time)
  set steps_total = "$steps_total + $&steps_run"
  let wt = 2*pi*2.4e9*time
  let ii = (i(bip) - i(bin))/2
  let iq = (i(bqp) - i(bqn))/2
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let ii_c = ii*cos(wt)
  let ii_s = ii*sin(wt)
  let iq_c = iq*cos(wt)
  let iq_s = iq*sin(wt)
  let vi_c = vi*cos(wt)
  let vi_s = vi*sin(wt)
  let vq_c = vq*cos(wt)
  let vq_s = vq*sin(wt)
  let icore = i(vsense)
  meas tran ii_c_int integ ii_c from=$&t_start to=$&t_stop
  meas tran ii_s_int integ ii_s from=$&t_start to=$&t_stop
  meas tran iq_c_int integ iq_c from=$&t_start to=$&t_stop
  meas tran iq_s_int integ iq_s from=$&t_start to=$&t_stop
  meas tran vi_c_int integ vi_c from=$&t_start to=$&t_stop
  meas tran vi_s_int integ vi_s from=$&t_start to=$&t_stop
  meas tran vq_c_int integ vq_c from=$&t_start to=$&t_stop
  meas tran vq_s_int integ vq_s from=$&t_start to=$&t_stop
  meas tran icore_avg avg icore from=$&t_start to=$&t_stop
  let ii_cos[k] = ii_c_int
  let ii_sin[k] = ii_s_int
  let iq_cos[k] = iq_c_int
  let iq_sin[k] = iq_s_int
  let vi_cos[k] = vi_c_int
  let vi_sin[k] = vi_s_int
  let vq_cos[k] = vq_c_int
  let vq_sin[k] = vq_s_int
  let supply[k] = icore_avg
  let k = k + 1
end

* phasors of x = re(X exp(j wt)), one per run
let ii_ph = scale*(ii_cos - j(ii_sin))
let iq_ph = scale*(iq_cos - j(iq_sin))
let vi_ph = scale*(vi_cos - j(vi_sin))
let vq_ph = scale*(vq_cos - j(vq_sin))

* coupling to core tail current at code 63
let m_full = supply[2]/supply[1] - 1
echo "m_full = $&m_full"

* array admittances at code 63 and at the searched code
* Scale the code 0 current to each run's own node voltage before taking the
* difference, because through 50 ohm the coupling current turns the node
* voltage by about 3 degrees, and the core's own admittance would follow it.
let yb_full = (ii_ph[2] - ii_ph[1]*vi_ph[2]/vi_ph[1])/vq_ph[2]
let yd_full = (iq_ph[2] - iq_ph[1]*vq_ph[2]/vq_ph[1])/vi_ph[2]
let yb_code = (ii_ph[0] - ii_ph[1]*vi_ph[0]/vi_ph[1])/vq_ph[0]
let yd_code = (iq_ph[0] - iq_ph[1]*vq_ph[0]/vq_ph[1])/vi_ph[0]

* I/Q balance, array b against array d inverted
let iq_gain_full_pct = 100*(mag(yb_full)/mag(yd_full) - 1)
let iq_phase_full_deg = 180/pi*ph(yb_full/(-yd_full))
let iq_gain_code_pct = 100*(mag(yb_code)/mag(yd_code) - 1)
let iq_phase_code_deg = 180/pi*ph(yb_code/(-yd_code))
echo "iq_gain_full_pct = $&iq_gain_full_pct"
echo "iq_phase_full_deg = $&iq_phase_full_deg"
echo "iq_gain_code_pct = $&iq_gain_code_pct"
echo "iq_phase_code_deg = $&iq_phase_code_deg"

* coupling lag of array b behind its gate drive
let lag_full_deg = -180/pi*ph(yb_full)
let lag_code_deg = -180/pi*ph(yb_code)
echo "lag_full_deg = $&lag_full_deg"
echo "lag_code_deg = $&lag_code_deg"

let steps = $steps_total
echo "steps = $&steps"
.endc
.end
