* TNULL divider kickback against its dummy load

.param code=32 ten=20n
* Both oscillators sit in one deck, so that they share every time step and
* the integration's phase error drops out of their difference.
.option reltol=1e-3

* supplies
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd_div}
vbench bench 0 {vdd}
ibench_a bench ibias_a 10u
rbench_a ibias_a 0 10meg
ibench_b bench ibias_b 10u
rbench_b ibias_b 0 10meg

* enable and code bits
ven enable 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren enable en 200
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* oscillator A with the divider's dummy, as the trim, push and quad benches run it
.include circuits/tnull_osc.sp
xosc_a vdd 0 en ibias_a b0 b1 b2 b3 b4 b5 ip_a in_a qp_a qn_a vdd_div nbias_a oip_a oin_a oqp_a oqn_a tnull_osc
xload_a oip_a oin_a oqp_a oqn_a vdd_div 0 tnull_div_load

* oscillator B in the whole macro, gate open after 1 us
.include circuits/tnull_macro.sp
xtop_b vdd vdd_div 0 en ibias_b b0 b1 b2 b3 b4 b5 run clk16 pre0 pre1 pre2 pre3 quad_ok ip_b in_b qp_b qn_b tnull_macro
vrun rund 0 pwl(0 0 1u 0 1.0001u {vdd_div})
rrun rund run 1k
cclk16 clk16 0 5f
cpre0 pre0 0 5f
cpre1 pre1 0 5f
cpre2 pre2 0 5f
cpre3 pre3 0 5f
cquad quad_ok 0 5f

* the same start on both, from tones at about the tanks' thermal current noise
.include benches/tank_tones.sp
xnoisei_a ip_a in_a tank_tones r=1.41421356
xnoiseq_a qp_a qn_a tank_tones r=1.73205081
xnoisei_b ip_b in_b tank_tones r=1.41421356
xnoiseq_b qp_b qn_b tank_tones r=1.73205081

.control
set num_threads=1
save v(ip_a) v(in_a) v(ip_b) v(in_b)
tran 20p 3.02u 0 20p
let steps = length(time)
echo "steps = $&steps"
let vi_a = v(ip_a) - v(in_a)
let vi_b = v(ip_b) - v(in_b)

* frequency of each in two windows of 200 periods, and their difference
foreach start 2.5u 2.75u
  meas tran ta0 when vi_a=0 rise=1 from=$start
  meas tran ta1 when vi_a=0 rise=201 from=$start
  meas tran tb0 when vi_b=0 rise=1 from=$start
  meas tran tb1 when vi_b=0 rise=201 from=$start
  let period_a = (ta1 - ta0)/200
  let period_b = (tb1 - tb0)/200
  let freq_ghz = 1e-9*tan(pi*20p/period_a)/(pi*20p)
  let kickback_ppm = 1e6*(period_a/period_b - 1)
  echo "freq_ghz = $&freq_ghz"
  echo "kickback_ppm = $&kickback_ppm"
end
.endc
.end
