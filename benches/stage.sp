* TNULL core stage linearity
* core I stage alone (code 0), tank nodes driven at 2.4 GHz

.param amp=0.4 iunit=2u

* tail reference, ten units like the core's, fed by the bench
iref vdd vref {10*iunit}
xref vref vref 0 0 sg13_lv_nmos w=4u l=0.75u ng=10
rtail vref vtail 10k
ctail vtail 0 1p

vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0

* tank nodes driven in quadrature through 1 ohm
vip ip0 0 dc {vdd} sin({vdd} {amp/2} 2.4g 0 0 0)
vin in0 0 dc {vdd} sin({vdd} {-amp/2} 2.4g 0 0 0)
vqp qp0 0 dc {vdd} sin({vdd} {amp/2} 2.4g 0 0 90)
vqn qn0 0 dc {vdd} sin({vdd} {-amp/2} 2.4g 0 0 90)
rip ip0 ip 1
rin in0 in 1
rqp qp0 qp 1
rqn qn0 qn 1

xdut ip in qp qn vtail en b0 b1 b2 b3 b4 b5 0 tnull_core

* spare tank for its loss at 2.4 GHz
xtank tp tn vdd 0 tnull_tank
itank tp tn dc 0 ac 1

.control
set steps_total = 0

* find the tank's loss conductance
ac lin 1 2.4g 2.4g
let gac = real(-1/v(tp,tn))
set gtank_value = $&gac

* keep the search's vectors in the constant plot, which every later plot can read
setplot const
let gtank = $gtank_value
let gtank_ms = 1e3*gtank
echo "gtank_ms = $&gtank_ms"

* find the tail current at which the stage's in-phase conductance at 0.4 V balances the tank
* Each pass drives the stage, reads the fundamental over cycles 10 to 14, and
* takes a secant step in the log of the unit current.
let unit = vector(2)
let cond = vector(2)
let first = vector(3)
let quadrature = vector(3)
let third = vector(3)
let k = 0
let pass = 0
while pass < 6
  if pass = 0
    let now = 1.5e-6
  end
  if pass = 1
    let now = 3e-6
  end
  if pass > 1
    * hold the current once balanced, because two equal points leave no slope
    let now = unit[1]
    if abs(cond[1]/gtank - 1) > 1e-6
      let slope = (cond[1] - cond[0])/(ln(unit[1]) - ln(unit[0]))
      let now = unit[1]*exp((gtank - cond[1])/slope)
      let now = min(max(now, 0.5e-6), 8e-6)
    end
  end
  alterparam iunit = $&now
  alterparam amp = 0.4
  reset
  save i(vip) i(vin)
  tran 2.5p 5.8333n 0 2.5p
  let steps_run = length(time)
  set steps_total = "$steps_total + $&steps_run"
  let idiff = i(vin) - i(vip)
  let wt = 2*pi*2.4e9*time
  let c1 = idiff*sin(wt)
  meas tran ic1 integ c1 from=4.1667n to=5.8333n
  let g = -ic1/1.6667e-9/0.4
  if pass = 0
    let unit[0] = now
    let cond[0] = g
  else
    if pass > 1
      let unit[0] = unit[1]
      let cond[0] = cond[1]
    end
    let unit[1] = now
    let cond[1] = g
  end
  let pass = pass + 1
end
let balance_ua = 1e6*unit[1]
let balance_error_pct = 100*(cond[1]/gtank - 1)
echo "unit_current_ua = $&balance_ua"
echo "balance_error_pct = $&balance_error_pct"

* compression and harmonics at the balance current
foreach a 0.36 0.40 0.44
  alterparam amp = $a
  reset
  save i(vip) i(vin)
  tran 2.5p 5.8333n 0 2.5p
  let steps_run = length(time)
  set steps_total = "$steps_total + $&steps_run"
  let idiff = i(vin) - i(vip)
  let isum = -(i(vip) + i(vin))
  let wt = 2*pi*2.4e9*time
  let c1 = idiff*sin(wt)
  let s1 = idiff*cos(wt)
  let c3 = idiff*sin(3*wt)
  let s3 = idiff*cos(3*wt)
  meas tran ic1 integ c1 from=4.1667n to=5.8333n
  meas tran is1 integ s1 from=4.1667n to=5.8333n
  meas tran ic3 integ c3 from=4.1667n to=5.8333n
  meas tran is3 integ s3 from=4.1667n to=5.8333n
  meas tran isup avg isum from=4.1667n to=5.8333n
  let first[k] = -ic1
  let quadrature[k] = is1
  let tail = 1e3*isup
  let third[k] = sqrt(ic3^2 + is3^2)
  let k = k + 1
end
let kappa = 1 - ln(first[2]/first[0])/ln(0.44/0.36)
let hd3_db = 20*log10(third[1]/first[1])
let tail_ma = tail
echo "kappa = $&kappa"

* susceptance into the core at 0.4 V, capacitive when positive
let b_ms = 1e3*quadrature[1]/1.6667e-9/0.4
echo "b_ms = $&b_ms"
echo "hd3_db = $&hd3_db"
echo "tail_ma = $&tail_ma"
let steps = $steps_total
echo "steps = $&steps"
.endc
.end
