* TNULL coupling step from code 31 to 32
* tank nodes driven at 0.4 V in quadrature at 2.4 GHz, vtail held at its typical balance

.param code=0 vtail=0.5

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtl vtail 0 {vtail}

* code bits from the trim register
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* tank nodes in quadrature through 1 ohm, Q leading I
vip ip0 0 dc {vdd} sin({vdd} 0.2 2.4g 0 0 0)
vin in0 0 dc {vdd} sin({vdd} -0.2 2.4g 0 0 0)
vqp qp0 0 dc {vdd} sin({vdd} 0.2 2.4g 0 0 90)
vqn qn0 0 dc {vdd} sin({vdd} -0.2 2.4g 0 0 90)
rip ip0 ip 1
rin in0 in 1
rqp qp0 qp 1
rqn qn0 qn 1

xdut ip in qp qn vtail en b0 b1 b2 b3 b4 b5 0 tnull_core

.control
set steps_total = 0

* quadrature current into tank I at codes 0, 31, 32 and 63
* The coupling current from Q is in quadrature with the I voltage, so the
* cosine part of the I current over cycles 3 to 5 is read.
let quadrature = vector(4)
let k = 0
foreach c 0 31 32 63
  alterparam code = $c
  reset
  save i(vip) i(vin)
  tran 2.5p 2.0833n 0 2.5p
  let steps_run = length(time)
  set steps_total = "$steps_total + $&steps_run"
  let idiff = i(vin) - i(vip)
  let c1 = idiff*cos(2*pi*2.4e9*time)
  meas tran iq integ c1 from=0.8333n to=2.0833n
  let quadrature[k] = iq/1.25e-9
  let k = k + 1
end

* one step in units of the mean step from code 0 to 63
let lsb = (quadrature[3] - quadrature[0])/63
let step_lsb = (quadrature[2] - quadrature[1])/lsb
let lsb_ua = 1e6*lsb
echo "lsb_ua = $&lsb_ua"
echo "step_lsb = $&step_lsb"
let steps = $steps_total
echo "steps = $&steps"
.endc
.end
