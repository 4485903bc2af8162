* Trim search of tnull_trim on the oscillator model
* The run folder holds the compiled model (tnull_osc.osdi) and the compiled
* logic (tnull_trim.vvp). The stop covers six bits of two 4,400-period gates
* and the final two codes of two 8,800-period gates, each gate after 1,000
* periods of settling.
.param count_start=0

* bench clock, 20 MHz with 1 ns edges from 50 ohm
vclock clock_source 0 pulse(0 1.2 20n 1n 1n 24n 50n)
rclock clock_source clock 50

* reset released at 200 ns, start from 400 to 600 ns
vreset reset 0 pwl(0 0 200n 0 201n 1.2)
vstart start 0 pwl(0 0 400n 0 401n 1.2 600n 1.2 601n 0)

* thermal RC from the heat output, 27 C idle and 37 C heated, tau 10 us
bheating heating 0 v=27+10*v(heat)/1.2
rthermal heating temperature 10k
cthermal temperature 0 1n

* oscillator model, its bus nodes from index 0
nmodel temperature b0 b1 b2 b3 b4 b5 sample frequency q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 tnull_osc
.model tnull_osc tnull_osc count_start={count_start}

* trim logic in Icarus, its vectors most significant bit first
ainputs [clock reset start q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [dclock dreset dstart d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_digital
.model to_digital adc_bridge in_low=0.5 in_high=0.7
alogic [dclock dreset dstart d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [ddone dheat dsample dc5 dc4 dc3 dc2 dc1 dc0] null trim
.model trim d_cosim simulation="ivlng" sim_args=["./tnull_trim.vvp"]
aoutputs [ddone dheat dsample dc5 dc4 dc3 dc2 dc1 dc0] [done heat sample b5 b4 b3 b2 b1 b0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

.control
set num_threads=1
* backward Euler, so that no step carries the count's slope past the hold
option method=gear maxord=1
pre_osdi tnull_osc.osdi
save done b0 b1 b2 b3 b4 b5 temperature
tran 10n 5.25m 0 10n
let steps = length(time)
echo steps_run = $&steps
meas tran done_level find v(done) at=5.25m
meas tran b0_level find v(b0) at=5.25m
meas tran b1_level find v(b1) at=5.25m
meas tran b2_level find v(b2) at=5.25m
meas tran b3_level find v(b3) at=5.25m
meas tran b4_level find v(b4) at=5.25m
meas tran b5_level find v(b5) at=5.25m
echo run_complete
.endc
.end
