* TNULL core stage linearity
* core I stage alone (code 0), tank nodes driven at 2.4 GHz

.param fosc=2.4e9 amp=0.4 iunit=3u

* tail reference, ten units like the core's, fed by the bench
iref vdd vref {10*iunit}
xref vref vref vrs 0 sg13_lv_nmos w=1.5u l=1u ng=10
xrsw vrs vdd 0 0 sg13_lv_nmos w=3u l=0.13u ng=10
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
vip ip0 0 dc {vdd} sin({vdd} {amp/2} {fosc} 0 0 0)
vin in0 0 dc {vdd} sin({vdd} {-amp/2} {fosc} 0 0 0)
vqp qp0 0 dc {vdd} sin({vdd} {amp/2} {fosc} 0 0 90)
vqn qn0 0 dc {vdd} sin({vdd} {-amp/2} {fosc} 0 0 90)
rip ip0 ip 1
rin in0 in 1
rqp qp0 qp 1
rqn qn0 qn 1

xdut ip in qp qn vtail en b0 b1 b2 b3 b4 b5 0 tnull_core

.control
* fundamental over cycles 10 to 14 at 2.4 GHz
let first = vector(3)
let third = vector(3)
let quad = vector(3)
let idc = vector(3)
let k = 0
foreach a 0.36 0.40 0.44
  alterparam amp = $a
  reset
  save i(vip) i(vin) i(vdd)
  tran 2.5p 5.8333n 0 2.5p
  let idiff = i(vin) - i(vip)
  let wt = 2*pi*2.4e9*time
  let c1 = idiff*sin(wt)
  let s1 = idiff*cos(wt)
  let c3 = idiff*sin(3*wt)
  let s3 = idiff*cos(3*wt)
  meas tran ic1 integ c1 from=4.1667n to=5.8333n
  meas tran is1 integ s1 from=4.1667n to=5.8333n
  meas tran ic3 integ c3 from=4.1667n to=5.8333n
  meas tran is3 integ s3 from=4.1667n to=5.8333n
  let isum = i(vip) + i(vin)
  meas tran isup avg isum from=4.1667n to=5.8333n
  let first[k] = -ic1/1.6667e-9
  let quad[k] = is1/1.6667e-9
  let third[k] = 2/1.6667e-9*sqrt(ic3^2+is3^2)
  let idc[k] = -isup
  let k = k + 1
end

* compression and harmonics at 0.4 V
let kappa = 1 - ln(first[2]/first[0])/ln(0.44/0.36)
let g_ms = 1e3*first[1]/0.4
let b_ms = 1e3*quad[1]/0.4
let hd3_db = 20*log10(third[1]/first[1])
let tail_ma = 1e3*idc[1]
echo "kappa = $&kappa"
echo "g_ms = $&g_ms"
echo "b_ms = $&b_ms"
echo "hd3_db = $&hd3_db"
echo "tail_ma = $&tail_ma"
.endc
.end
